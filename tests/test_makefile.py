import subprocess

import pytest

from molpad.bench import ROOT


def make(*arguments):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


@pytest.mark.parametrize("gain", ["9", "-1", "1.5", "7 7", "x", "07", ""])
def test_a_bad_gain_is_refused_before_any_run(gain):
    done = make("sim", f"GAIN={gain}")
    assert done.returncode != 0
    assert f"GAIN={gain} is not a gain code" in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert not (ROOT / "build" / "sim" / f"tt_code_{gain}").exists()


@pytest.mark.parametrize("target", ["sim", "compress", "twotone", "model"])
def test_a_corner_outside_the_configuration_is_refused(target):
    done = make(target, "CORNER=nokit")
    assert done.returncode != 0
    assert "CORNER=nokit is not a corner of signoff/molpad.toml" in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert not (ROOT / "build" / "twotone" / "nokit").exists()
