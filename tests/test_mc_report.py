import re
import statistics

import pytest

from molpad import mc_report

CORNERS = ["ss", "ss_hot"]
OIP3 = {"ss": [18.0, 18.6, 17.7], "ss_hot": [20.1, 19.2, 21.0]}
COMP = {"ss": [0.20, 0.35, 0.05], "ss_hot": [-0.10, 0.15, 0.30]}
PRINTED = """model ss code=7.0: oip3_dbm=18.13, agree_db=0.1
model ss code=7.0 mismatch: oip3_dbm=17.7..18.6(sigma 0.46), agree_db=0.1..0.2(sigma 0.05)
compress ss code=7.0: comp_db=0.2, ds_gain_db=0.5
compress ss code=7.0 mismatch: comp_db=0.05..0.35(sigma 0.15), ds_gain_db=0.4..0.6(sigma 0.1)
model ss_hot code=7.0: oip3_dbm=20.5
model ss_hot code=7.0 mismatch: oip3_dbm=19.2..21(sigma 0.9)
compress ss_hot code=7.0: comp_db=0.1, ds_gain_db=0.6
compress ss_hot code=7.0 mismatch: comp_db=-0.1..0.3(sigma 0.2), ds_gain_db=0.5..0.7(sigma 0.1)
row oip3, met on the schematic: 17.7 dBm (at least 15) at ss
Not a sign-off.
"""


def log(folder, text, current=None, deck=None):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    if current is not None:
        (folder / deck).write_text(f"Circuit: x\nidd_ma = {current}\nidd2_ma = 11.0\n")


@pytest.fixture
def run(tmp_path):
    """Three samples a corner, all good."""
    for corner in CORNERS:
        spec = tmp_path / "spec"
        log(spec / "model" / f"{corner}_code_7.0", "oip3_dbm = 18.13\nagree_db = 0.1\n", 12.0, "ac.log")
        log(spec / "compress" / f"{corner}_code_7.0", "comp_db = 0.2\nds_gain_db = 0.5\n", 12.0, "tran01_on.log")
        for index in range(3):
            sample = f"{corner}_code_7.0_sample_{index + 1}"
            current = 13.0 + index
            log(spec / "model" / sample, f"oip3_dbm = {OIP3[corner][index]}\nagree_db = 0.1\n", current, "ac.log")
            log(spec / "compress" / sample, f"comp_db = {COMP[corner][index]}\nds_gain_db = {0.5 + index / 10}\n",
                current, "tran01_on.log")
    return tmp_path


def arguments(folder, printed, samples=3):
    return [str(folder), "--corners", "ss,ss_hot", "--samples", str(samples), "--commit", "abc1234",
            "--command", "signoff sim signoff/molpad.toml model compress --corner ss,ss_hot", "--status", "0",
            "--printed", str(printed)]


def test_runs_are_found_by_corner_and_sample(run):
    runs = mc_report.collect(run, CORNERS, 3)
    assert runs["model"]["ss"]["nominal"] == {"oip3_dbm": 18.13}
    assert [sample["oip3_dbm"] for sample in runs["model"]["ss_hot"]["samples"]] == OIP3["ss_hot"]
    assert runs["compress"]["ss"]["samples"][2] == {"comp_db": 0.05, "ds_gain_db": pytest.approx(0.7)}


def test_spread_of_known_samples(run):
    lines = mc_report.spread_table(mc_report.collect(run, CORNERS, 3), CORNERS)
    row = next(line for line in lines if line.startswith("| OIP3, model (dBm) | ss |")).split(" | ")
    assert row[2:8] == ["18.130", f"{statistics.fmean(OIP3['ss']):.3f}", f"{statistics.stdev(OIP3['ss']):.3f}",
                        "17.700", "18.600", "3 of 3 |"]


def test_a_failed_sample_stays_with_its_reason(run):
    folder = run / "spec" / "model" / "ss_hot_code_7.0_sample_2"
    (folder / "command.log").write_text("vdd2 draws 5.000 mA, outside 50 to 150% of its budget, so no figures\n")
    runs = mc_report.collect(run, CORNERS, 3)
    assert runs["model"]["ss_hot"]["samples"][1]["failed"] == (
        "no oip3_dbm: vdd2 draws 5.000 mA, outside 50 to 150% of its budget, so no figures")
    lines = mc_report.spread_table(runs, CORNERS)
    row = next(line for line in lines if line.startswith("| OIP3, model (dBm) | ss_hot |")).split(" | ")
    assert row[4] == f"{statistics.stdev([20.1, 21.0]):.3f}" and row[7] == "2 of 3 |"
    text = mc_report.render(runs, CORNERS, 3, "abc1234", "signoff sim x", 1, PRINTED)
    assert "- model at ss_hot, sample 2: no oip3_dbm: vdd2 draws" in text
    assert "| 2 | 18.600 | failed |" in text


def test_a_missing_run_stays_as_failed(run):
    runs = mc_report.collect(run, CORNERS, 4)
    assert runs["compress"]["ss"]["samples"][3] == {"failed": "no run"}
    assert ("compress", "ss", 4, "no run") in mc_report.failures(runs)


def test_a_group_that_signoff_voided_fails_here_too(run):
    runs = mc_report.collect(run, CORNERS, 3)
    said = PRINTED.replace("compress ss code=7.0 mismatch: comp_db=0.05..0.35(sigma 0.15), ds_gain_db=0.4..0.6(sigma 0.1)",
                           "compress ss code=7.0 mismatch: 1 of 3 runs failed: the command of bench compress printed: "
                           "Error: x")
    counts = mc_report.counted(said)
    assert counts[("compress", "ss", True)] == 1 and counts[("model", "ss_hot", False)] == 0
    assert mc_report.failures(runs, counts) == [
        ("compress", "ss", "all", "signoff sim counted 1 failed runs where the logs show 0")]
    nominal = mc_report.counted("model ss code=7.0: the command of bench model exited with 1: x\n")
    assert nominal == {("model", "ss", False): 1}


def test_the_same_chip_in_the_model_and_compress(run):
    assert mc_report.same_chip(run, CORNERS, 3) == (6, 6)
    (run / "spec" / "compress" / "ss_code_7.0_sample_1" / "tran01_on.log").write_text("idd_ma = 99.0\n")
    (run / "spec" / "model" / "ss_code_7.0_sample_2" / "ac.log").unlink()
    assert mc_report.same_chip(run, CORNERS, 3) == (4, 5)


def test_a_clean_run_writes_its_section(run, tmp_path, capsys):
    printed = tmp_path / "printed.txt"
    printed.write_text(PRINTED)
    assert mc_report.main(arguments(run, printed)) == 0
    text = capsys.readouterr().out
    assert text.startswith("\n## Model and compression at ss and ss_hot")
    assert "commit abc1234" in text and "signoff sim signoff/molpad.toml model compress" in text
    assert "agree at 6 of the 6 samples" in text
    assert "Every sample and every nominal run gave its figures." in text
    assert "signoff sim exited 0, and printed:" in text and "row oip3, met" in text


def test_commands_stay_out_of_the_steps_sentence(run, tmp_path, capsys):
    printed = tmp_path / "printed.txt"
    printed.write_text(PRINTED)
    mc_report.main(arguments(run, printed))
    text = capsys.readouterr().out
    assert not any(line.startswith("    signoff") for line in text.splitlines())
    # the datasheet takes the steps' sigmas from the first line of this form in results/mc.md
    assert not any(re.match(r"\S+ \S+ mismatch:", line) for line in text.splitlines())


def test_a_failed_sample_ends_in_two(run, tmp_path, capsys):
    printed = tmp_path / "printed.txt"
    printed.write_text(PRINTED)
    (run / "spec" / "compress" / "ss_code_7.0").joinpath("command.log").write_text("Traceback\nRuntimeError: x\n")
    assert mc_report.main(arguments(run, printed)) == 2
    assert "compress at ss, the nominal run: no comp_db, ds_gain_db: RuntimeError: x" in capsys.readouterr().out


def test_no_figure_at_all_writes_nothing(tmp_path, capsys):
    printed = tmp_path / "printed.txt"
    printed.write_text("")
    assert mc_report.main(arguments(tmp_path, printed)) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no run" in captured.err


def test_one_sample_is_refused(run, tmp_path):
    printed = tmp_path / "printed.txt"
    printed.write_text(PRINTED)
    assert mc_report.main(arguments(run, printed, samples=1)) == 1
