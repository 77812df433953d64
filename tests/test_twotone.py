import copy
import csv
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from molpad import plots, twotone, twotone_report
from molpad.stress import CLASSES

CORNERS = ["tt", "ss", "ss_hot", "ff", "ff_hot_high"]
TARGETS = [-20, -6, 0]


# synthetic records

def powers(tone, im3_low, im3_high):
    return {"low": tone + 0.1, "high": tone, "im3_low": im3_low, "im3_high": im3_high}


def peaks(over=False):
    found = {key: {"volts": 0.5 * rating, "device": "xdut.x1", "pair": "ds", "rating": rating}
             for key, *_, rating in CLASSES}
    if over:
        found["output_hv"]["volts"] = 3.35
    return found


def model(knee, fourier, im3):
    return {"knee": knee, "fourier": fourier, "lower": min(knee, fourier),
            "chain": "knee" if knee <= fourier else "fourier", "im3_dbm": im3}


def record(corner, temp=27.0):
    """Three points at -20, -6 and 0 dBm a tone, each with the model beside it."""
    return {
        "corner": corner, "temp": temp, "vdd": 1.2, "vdd2": 2.5, "code": 7,
        "tones_hz": [2.42e9, 2.46e9], "settle_s": 9.4e-9, "window_s": 25e-9,
        "targets_dbm": TARGETS, "full_targets_dbm": TARGETS, "cut": "", "workers": 3,
        "small": {"emf": 0.016, "pout_dbm": -17.0, "gain_db": 18.0},
        "points": [
            # intercepts -20 - (-104 + 20)/2 = 22, -6 - (-62 + 6)/2 = 22, 0 - (-41)/2 = 20.5
            {"target_dbm": -20, "emf": 0.02, "powers": powers(-20.0, -104.0, -110.0), "peaks": peaks(),
             "idd_op_ma": 19.0, "idd2_op_ma": 11.0, "seconds": 90.0},
            {"target_dbm": -6, "emf": 0.1, "powers": powers(-6.0, -70.0, -62.0), "peaks": peaks(),
             "idd_op_ma": 19.0, "idd2_op_ma": 11.0, "seconds": 96.0},
            {"target_dbm": 0, "emf": 0.2, "powers": powers(0.0, -41.0, -45.0), "peaks": peaks(over=True),
             "idd_op_ma": 19.0, "idd2_op_ma": 11.0, "seconds": 102.0},
        ],
        "model": {"least_dbm": 20.0, "least_at_dbm": -1.5, "span_dbm": [-20.0, 0.0, 0.5], "seconds": 150.0,
                  "points": [model(22.5, 21.8, -103.6), model(22.4, 22.9, -62.8), model(21.0, 20.2, -40.4)]},
        "seconds": 420.0,
    }


def write(folder, corner, found, name=None):
    path = folder / "spec" / "twotone" / (name or corner)
    path.mkdir(parents=True)
    (path / "twotone.json").write_text(json.dumps(found))
    return path


@pytest.fixture
def run(tmp_path):
    """tt clean, ss with a failed point, ss_hot with a failed model, ff never run, ff_hot_high stopped early."""
    write(tmp_path, "tt", record("tt"))

    ss = record("ss", temp=-40.0)
    ss["points"][2] = {"target_dbm": 0, "emf": 0.2, "failed": "BiasError: vdd2 draws 5.000 mA", "seconds": 4.0}
    ss["model"]["points"][2] = None
    write(tmp_path, "ss", ss, "ss_code_7")

    hot = record("ss_hot", temp=85.0)
    hot["model"] = {"failed": "RuntimeError: the knee fit found no knee", "seconds": 40.0}
    write(tmp_path, "ss_hot", hot)

    stopped = tmp_path / "spec" / "twotone" / "ff_hot_high"
    stopped.mkdir(parents=True)
    (stopped / "command.log").write_text("Traceback (most recent call last):\nOSError: ngspice not found\n")
    return tmp_path


def table_row(text, corner, target):
    section = text.split(f"\n## {corner}\n")[1].split("\n## ")[0]
    return next(line for line in section.splitlines() if line.startswith(f"| {target} |")).split(" | ")


def rows_of(text):
    return list(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))


# figures of a point

def test_known_intercept_of_one_point():
    result = twotone.figures({"low": -12.0, "high": -12.0, "im3_low": -80.0, "im3_high": -90.0})
    assert result["im3_dbc"] == pytest.approx(-68.0)
    assert result["oip3_dbm"] == pytest.approx(22.0)
    assert result["im3_side"] == "low"


@pytest.mark.parametrize("found, side, im3_dbm", [
    ({"low": -6.2, "high": -5.9, "im3_low": -74.0, "im3_high": -71.0}, "high", -71.0),
    ({"low": -5.9, "high": -6.2, "im3_low": -71.0, "im3_high": -74.0}, "low", -71.0),
])
def test_the_worse_side_counts_in_both_orders(found, side, im3_dbm):
    result = twotone.figures(found)
    assert result["im3_side"] == side
    assert result["im3_dbm"] == im3_dbm
    assert result["tone_dbm"] == -6.2
    assert result["im3_dbc"] == pytest.approx(-64.8)
    assert result["oip3_dbm"] == pytest.approx(26.2)


def test_point_labels():
    assert [twotone.label(target) for target in twotone.TARGETS_DBM] == [
        "m20", "m16", "m12", "m10", "m8", "m6", "m4", "m2", "0"]


# targets and workers

def test_every_target_without_a_cut():
    assert twotone.targets({}) == (-20, -16, -12, -10, -8, -6, -4, -2, 0)


def test_a_cut_keeps_the_order_of_the_bench():
    assert twotone.targets({twotone.CUT_VARIABLE: "0,-20"}) == (-20, 0)
    assert twotone.targets({twotone.CUT_VARIABLE: "-20 -16"}) == (-20, -16)


@pytest.mark.parametrize("text", ["-14", "-20,-20", "x", ","])
def test_a_cut_outside_the_bench_is_refused(text):
    with pytest.raises(ValueError):
        twotone.targets({twotone.CUT_VARIABLE: text})


def test_workers():
    assert twotone.workers({}) == twotone.WORKERS
    assert twotone.workers({twotone.WORKERS_VARIABLE: "2"}) == 2
    with pytest.raises(ValueError):
        twotone.workers({twotone.WORKERS_VARIABLE: "0"})


# the model beside a point

class Line:
    """A chain whose intercept is the same at every tone power."""

    def __init__(self, intercept):
        self.intercept = intercept

    def tone_drive(self, tone_dbm):
        return tone_dbm

    def two_tone(self, tone_dbm):
        im3 = 3 * tone_dbm - 2 * self.intercept
        return {"low": tone_dbm, "high": tone_dbm, "im3_low": im3, "im3_high": im3 - 3.0}

    def bound_intercept(self, tone_dbm):
        powers = self.two_tone(self.tone_drive(tone_dbm))
        return tone_dbm + (tone_dbm - max(powers["im3_low"], powers["im3_high"])) / 2


@pytest.mark.parametrize("knee, fourier, chain", [(21.0, 22.0, "knee"), (22.5, 20.5, "fourier")])
def test_the_model_takes_the_lower_chain_and_its_im3(knee, fourier, chain):
    built = SimpleNamespace(knee=Line(knee), fourier=Line(fourier))
    found = twotone.model_point(built, -10.0)
    assert found["knee"] == pytest.approx(knee) and found["fourier"] == pytest.approx(fourier)
    assert found["lower"] == pytest.approx(min(knee, fourier))
    assert found["chain"] == chain
    assert found["im3_dbm"] == pytest.approx(-30.0 - 2 * min(knee, fourier))


def test_the_model_skips_a_failed_point_and_keeps_its_own_stop():
    built = SimpleNamespace(knee=Line(21.0), fourier=Line(22.0))
    points = [{"target_dbm": -20, "failed": "RuntimeError: x"},
              {"target_dbm": 0, "powers": powers(0.0, -42.0, -44.0)}]
    found = twotone.model_points(built, points)
    assert found[0] is None and found[1]["lower"] == pytest.approx(21.0)

    class Stuck(Line):
        def tone_drive(self, tone_dbm):
            raise RuntimeError("the search did not converge")

    found = twotone.model_points(SimpleNamespace(knee=Stuck(21.0), fourier=Line(22.0)), points)
    assert found[1] == {"failed": "RuntimeError: the search did not converge"}


def test_the_model_least_spans_minus_20_to_0_dbm():
    found = twotone.model_least(SimpleNamespace(knee=Line(21.0), fourier=Line(20.5)))
    assert found["least_dbm"] == pytest.approx(20.5)
    assert found["span_dbm"] == [-20.0, 0.0, 0.5]


def test_printed_figures_carry_the_excess():
    lines = twotone.printed(record("tt"))
    assert "model_oip3_m20_dbm = 21.8000" in lines
    assert "excess_m20_db = -0.2000" in lines
    assert "model_oip3_least_dbm = 20.0000" in lines
    assert lines[-1] == "points_failed = 0"


# the record of every corner

def test_each_corner_is_found_or_has_its_reason(run):
    found = twotone_report.collect(run, CORNERS)
    assert [entry["corner"] for entry in found] == CORNERS
    assert [("record" in entry) for entry in found] == [True, True, True, False, False]
    assert "signoff left no run folder of it" in found[3]["failed"]
    assert "stopped before it wrote twotone.json (OSError: ngspice not found)" in found[4]["failed"]


def test_report_has_a_section_a_corner_and_a_table_of_corners(run):
    text = twotone_report.render(twotone_report.collect(run, CORNERS), ["make twotone"], "abc1234")
    for corner in CORNERS:
        assert f"\n## {corner}\n" in text
    assert "commit abc1234" in text
    summary = next(line for line in text.splitlines() if line.startswith("| tt |")).split(" | ")
    assert summary[1:6] == ["3 of 3", "20.50 at 0", "20.00 at -1.5", "-0.50", "+0.40"]
    assert "Something failed at ss, ss_hot, ff, ff_hot_high" in text


def test_report_puts_the_model_beside_each_point(run):
    text = twotone_report.render(twotone_report.collect(run, CORNERS), ["make twotone"], "abc1234")
    row = table_row(text, "tt", -20)
    assert row[1:5] == ["-19.90, -20.00", "-104.00 at 2.38 GHz", "-84.00", "22.00"]
    assert row[5:11] == ["22.50", "21.80", "21.80", "-103.60", "-0.20", "1.5 |"]
    assert table_row(text, "tt", 0)[9] == "-0.30"
    section = text.split("\n## tt\n")[1].split("\n## ")[0]
    assert "least intercept over the points that ran is 20.50 dBm (at 0 dBm a tone)" in section
    assert "The model's least, over -20 to 0 dBm a tone, is 20.00 dBm (at -1.5 dBm), -0.50 dB" in section
    assert "3.350 (over)" in section and "| 0 |" in section


def test_report_keeps_a_failed_point_with_its_reason(run):
    found = twotone_report.collect(run, CORNERS)
    text = twotone_report.render(found, ["make twotone"], "abc1234")
    assert "failed: BiasError: vdd2 draws 5.000 mA" in table_row(text, "ss", 0)[1]
    assert "- 0 dBm: the point failed: BiasError" in text
    rows = [row for row in rows_of(twotone_report.csv_text(found, ["make twotone"], "abc1234")) if row["corner"] == "ss"]
    assert [row["target_dbm"] for row in rows] == ["-20", "-6", "0"]
    assert rows[2]["failed"].startswith("BiasError") and rows[2]["oip3_dbm"] == ""
    assert rows[1]["model_oip3_dbm"] == "22.4000" and rows[1]["excess_db"] == "0.4000"


def test_report_keeps_a_failed_model_with_its_reason(run):
    found = twotone_report.collect(run, CORNERS)
    text = twotone_report.render(found, ["make twotone"], "abc1234")
    section = text.split("\n## ss_hot\n")[1].split("\n## ")[0]
    assert "The model stopped (RuntimeError: the knee fit found no knee)" in section
    assert table_row(text, "ss_hot", -6)[4] == "22.00"
    assert table_row(text, "ss_hot", -6)[5] == ""
    summary = next(line for line in text.splitlines() if line.startswith("| ss_hot |")).split(" | ")
    assert summary[3] == "model failed"
    rows = [row for row in rows_of(twotone_report.csv_text(found, ["make twotone"], "abc1234"))
            if row["corner"] == "ss_hot"]
    assert all(row["model_oip3_dbm"] == "" and row["model_failed"].startswith("RuntimeError") for row in rows)
    assert all(row["oip3_dbm"] for row in rows)


def test_a_corner_with_no_record_is_kept(run):
    found = twotone_report.collect(run, CORNERS)
    text = twotone_report.render(found, ["make twotone"], "abc1234")
    assert "This corner has no record, because the run stopped before it wrote twotone.json" in text
    rows = rows_of(twotone_report.csv_text(found, ["make twotone"], "abc1234"))
    missing = [row for row in rows if row["corner"] == "ff"]
    assert len(missing) == 1 and missing[0]["target_dbm"] == "" and "no run folder" in missing[0]["failed"]


def test_the_csv_has_a_corner_column_and_names_its_run(run):
    text = twotone_report.csv_text(twotone_report.collect(run, CORNERS), ["make twotone", "signoff sim x"], "abc1234")
    assert text.splitlines()[0].startswith("# Generated by make twotone")
    assert "abc1234" in text.splitlines()[0] and "signoff sim x" in text.splitlines()[0]
    rows = rows_of(text)
    assert [row["corner"] for row in rows] == ["tt"] * 3 + ["ss"] * 3 + ["ss_hot"] * 3 + ["ff", "ff_hot_high"]
    assert float(rows[0]["im3_dbm"]) == pytest.approx(float(rows[0]["tone_dbm"]) + float(rows[0]["im3_dbc"]), abs=2e-4)
    assert rows[2]["within_ratings"] == "no" and rows[0]["within_ratings"] == "yes"
    assert rows[0]["model_chain"] == "fourier" and rows[1]["model_chain"] == "knee"


def test_the_make_target_gets_a_failure_after_the_record_is_written(run, tmp_path):
    markdown, table = tmp_path / "out" / "twotone.md", tmp_path / "out" / "twotone.csv"
    status = twotone_report.main([str(run), "--corners", ",".join(CORNERS), "--command", "make twotone",
                                  "--commit", "abc1234", "--markdown", str(markdown), "--csv", str(table)])
    assert status == 2
    assert "## ff_hot_high" in markdown.read_text() and table.is_file()


def test_a_clean_run_ends_in_zero(run, tmp_path):
    markdown, table = tmp_path / "twotone.md", tmp_path / "twotone.csv"
    status = twotone_report.main([str(run), "--corners", "tt", "--command", "make twotone CORNER=tt",
                                  "--commit", "abc1234", "--markdown", str(markdown), "--csv", str(table)])
    assert status == 0
    assert "Every point and the model ran." in markdown.read_text()


def test_no_record_at_all_leaves_the_files(tmp_path, capsys):
    markdown, table = tmp_path / "twotone.md", tmp_path / "twotone.csv"
    markdown.write_text("kept\n")
    status = twotone_report.main([str(tmp_path), "--corners", "tt,ss", "--command", "make twotone",
                                  "--commit", "abc1234", "--markdown", str(markdown), "--csv", str(table)])
    assert status == 1
    assert "left as they were" in capsys.readouterr().err
    assert markdown.read_text() == "kept\n" and not table.exists()


def test_a_cut_run_says_so(tmp_path):
    cut = record("tt")
    cut["full_targets_dbm"] = list(twotone.TARGETS_DBM)
    cut["cut"] = "-20,-6,0"
    write(tmp_path, "tt", cut)
    found = twotone_report.collect(tmp_path, ["tt"])
    assert "record" in found[0]
    text = twotone_report.render(found, ["make twotone CORNER=tt"], "abc1234")
    assert "cut to the points at -20, -6 and 0 dBm a tone by TWOTONE_TARGETS=-20,-6,0" in text
    assert "not the full record of 9 points" in text
    assert "# cut by TWOTONE_TARGETS" in twotone_report.csv_text(found, ["make twotone CORNER=tt"], "abc1234")


def damaged(change):
    found = copy.deepcopy(record("tt"))
    change(found)
    return found


@pytest.mark.parametrize("change", [
    lambda found: found["points"].pop(1),
    lambda found: found["points"][0]["powers"].update(im3_high=float("nan")),
    lambda found: found["points"][0]["powers"].update(im3_high="-71"),
    lambda found: found["points"][0]["peaks"].pop("output_hv"),
    lambda found: found.update(full_targets_dbm=list(twotone.TARGETS_DBM)),
    lambda found: found.update(cut="-20"),
    lambda found: found["model"]["points"].pop(),
    lambda found: found["model"]["points"][0].update(lower=22.5),
    lambda found: found["model"].pop("least_dbm"),
], ids=["dropped point", "nan", "text", "peak class", "silent cut", "cut without points", "short model",
        "model not the lower", "no model least"])
def test_a_garbled_corner_is_kept_as_failed(tmp_path, change):
    write(tmp_path, "tt", damaged(change))
    found = twotone_report.collect(tmp_path, ["tt"])
    assert "record" not in found[0] and found[0]["failed"].startswith("unreadable run")


def test_a_half_written_file_is_kept_as_failed(tmp_path):
    path = write(tmp_path, "tt", record("tt")) / "twotone.json"
    path.write_text(path.read_text()[:200])
    assert "unreadable run" in twotone_report.collect(tmp_path, ["tt"])[0]["failed"]


def test_a_record_of_another_corner_is_refused(tmp_path):
    write(tmp_path, "ss", record("tt"))
    assert "holds the run of tt" in twotone_report.collect(tmp_path, ["ss"])[0]["failed"]


def test_corner_names_that_share_a_start_stay_apart(tmp_path):
    write(tmp_path, "ss", record("ss"))
    write(tmp_path, "ss_hot", record("ss_hot"))
    found = twotone_report.collect(tmp_path, ["ss", "ss_hot"])
    assert [entry["record"]["corner"] for entry in found] == ["ss", "ss_hot"]


def test_the_datasheet_reads_the_record(run, tmp_path):
    path = tmp_path / "twotone.csv"
    path.write_text(twotone_report.csv_text(twotone_report.collect(run, CORNERS), ["make twotone"], "abc1234"))
    _, columns = plots.read_twotone(path)
    assert columns["corner"] == ["tt"] * 3 + ["ss"] * 2 + ["ss_hot"] * 3
    assert len(columns["left_out"]) == 3
    assert list(columns["model_im3_dbm"][:3]) == [-103.6, -62.8, -40.4]
