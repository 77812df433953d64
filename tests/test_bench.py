import pytest

from molpad import bench

PRINTS = """\
divider that prints its middle
v1 top 0 1
r1 top middle 1k
r2 middle 0 3k
.control
op
print v(middle)
.endc
.end
"""


def test_a_clean_run_returns_what_it_printed(tmp_path):
    text = bench.run_deck(tmp_path, "divider", PRINTS)
    value = next(line for line in text.splitlines() if line.startswith("v(middle)"))
    assert float(value.split("=")[1]) == pytest.approx(0.75)
    assert (tmp_path / "divider.log").is_file() and (tmp_path / "divider.err").is_file()


def test_an_error_in_the_deck_raises(tmp_path):
    with pytest.raises(RuntimeError):
        bench.run_deck(tmp_path, "broken", PRINTS.replace("r2 middle 0 3k", "r2 middle 0 threek"))
