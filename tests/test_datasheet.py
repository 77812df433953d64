import hashlib
import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from matplotlib import image

from molpad import datasheet, plots

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt", "ss", "ss_hot", "ff", "ff_hot_high"]


@pytest.fixture
def table():
    values = datasheet.read_values(CASES / "values.csv")
    return datasheet.row_table(datasheet.read_rows(), values, CORNERS)


# values.csv and the row table

def test_values_keep_corner_and_condition():
    values = datasheet.read_values(CASES / "values.csv")
    assert len(values) == 19
    assert (values[0].row, values[0].corner, values[0].condition, values[0].value) == ("gain", "tt", "code=7", 19.5)
    assert values[11].unit == "" and values[11].condition == "code=0"


def test_worst_of_a_min_row_in_both_orders(table):
    assert table["rollett_k"]["tt"].value == 1900
    assert table["rollett_k"]["tt"].condition == "code=7"
    assert table["rollett_k"]["ss"].value == 2900


def test_worst_of_a_max_row_in_both_orders(table):
    assert table["startup"]["tt"].value == 0.59
    assert table["startup"]["ss"].value == 0.82


def test_worst_of_a_two_sided_row_on_either_side(table):
    assert table["step"]["tt"].value == 2.3
    assert table["step"]["ss"].value == 1.65


def test_one_value_a_corner_and_corners_without_values(table):
    assert table["gain"]["ss"].value == 15.25
    assert table["compression"]["tt"].value == 0.02
    assert "ff" not in table["compression"]
    assert table["oip3"] == {}


def test_steps_need_seven_a_corner():
    values = datasheet.read_values(CASES / "values.csv")
    with pytest.raises(datasheet.DatasheetError, match="3 steps"):
        datasheet.steps_by_corner(values, CORNERS)


def test_missing_values_raise(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit\ngain,tt code=7,19.5,dB\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\ngain,tt code=7,nineteen,dB,schematic\n",
    "row,where,value,unit,netlist\ngain,tt code=7,19.5,dB\n",
    "row,where,value,unit,netlist\ngain,tt code=7,nan,dB,schematic\n",
    "row,where,value,unit,netlist\ngain,,19.5,dB,schematic\n",
])
def test_garbled_values_raise(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_unknown_row_or_corner_raises(tmp_path):
    for line in ("gainx,tt code=7,19.5,dB,schematic", "gain,nokit code=7,19.5,dB,schematic"):
        path = tmp_path / "values.csv"
        path.write_text(f"row,where,value,unit,netlist\n{line}\n")
        with pytest.raises(datasheet.DatasheetError):
            datasheet.row_table(datasheet.read_rows(), datasheet.read_values(path), CORNERS)


def test_status_of_met_open_and_stretch_rows():
    report = {"checks": {"spec": {
        "items": [{"name": "gain", "status": "pass"},
                  {"name": "oip3", "status": "fail", "pending": "not built: no model"}],
        "notes": ["stretch row s22_stretch, missed on the schematic: -2.7 dB (at most -10)",
                  "stretch row oip3_stretch, not measured: there is no [[bench]] named model yet"]}}}
    pending = {"s22_stretch": "three attempts", "oip3_stretch": "not built: no model"}
    status = datasheet.read_status(report, pending)
    assert status == {"gain": ("met", ""), "oip3": ("open", "not built: no model"),
                      "s22_stretch": ("not met", "three attempts"), "oip3_stretch": ("not built", "no model")}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_status({"checks": {}}, pending)


def test_mismatch_sigmas_from_the_record():
    line = " ".join(f"step{step}_db=1.9..2.0(sigma 0.0{step})," for step in range(1, 8))
    text = f"    signoff sim signoff/molpad.toml steps --corner tt --samples 30\n\nsteps tt mismatch: {line}\n"
    sigmas, samples = datasheet.mismatch_sigmas(text, "mc.md")
    assert samples == 30 and sigmas[1] == 0.01 and sigmas[7] == 0.07
    with pytest.raises(datasheet.DatasheetError):
        datasheet.mismatch_sigmas(text.replace("step7", "stepx"), "mc.md")


# plot readers

def test_gm1_reader():
    run, columns = plots.read_gm1(CASES / "gm1.csv")
    assert "written by hand" in run.command
    assert columns["swing_v"][2] == 0.10
    assert columns["sum_s"][4] == 0.0425


def test_twotone_reader_by_header():
    run, columns = plots.read_twotone(CASES / "twotone.csv")
    assert columns["tone_dbm"][1] == -14.02
    assert columns["im3_dbm"][2] == -28.0
    assert columns["model_im3_dbm"][0] == -61.5


def test_twotone_corners_stay_apart(tmp_path):
    lines = (CASES / "twotone.csv").read_text().splitlines()
    rows = [lines[0], lines[1] + ",corner"] + [line + (",tt" if index < 2 else ",ss") for index, line in enumerate(lines[2:])]
    path = tmp_path / "twotone.csv"
    path.write_text("\n".join(rows) + "\n")
    run, columns = plots.read_twotone(path)
    assert columns["corner"] == ["tt", "tt", "ss", "ss"]
    plots.plot_im3(run, columns, tmp_path / "im3.png")
    assert (tmp_path / "im3.png").is_file()


def test_twotone_reader_leaves_out_failed_rows(tmp_path):
    path = tmp_path / "twotone.csv"
    path.write_text("# synthetic two-tone record, written by hand\n"
                    "corner,target_dbm,tone_dbm,im3_dbm,model_im3_dbm,failed\n"
                    "tt,-20,-20.05,-102.1,-101.5,\n"
                    "tt,0,,,,BiasError: vdd2 draws 5.000 mA\n"
                    "ss,-20,-20.10,-100.0,,\n"
                    "ff,,,,,signoff left no run folder of it\n")
    run, columns = plots.read_twotone(path)
    assert list(columns["tone_dbm"]) == [-20.05, -20.10]
    assert columns["model_im3_dbm"][0] == -101.5 and np.isnan(columns["model_im3_dbm"][1])
    assert columns["corner"] == ["tt", "ss"]
    assert columns["left_out"] == ["tt 0: BiasError: vdd2 draws 5.000 mA", "ff: signoff left no run folder of it"]
    plots.plot_im3(run, columns, tmp_path / "im3.png")
    assert (tmp_path / "im3.png").is_file()
    sentence = datasheet.twotone_sentence(columns, run)
    assert "at tt, ss, each corner in its own colour" in sentence
    assert "2 failed rows of the record are not drawn" in sentence
    assert "The model has no figure at 1 of the points drawn" in sentence


@pytest.mark.parametrize("row, reason", [
    ("tt,0,,,,BiasError: vdd2 draws 5.000 mA", "no point that ran"),
    ("tt,0,-0.1,,-40.0,", "im3_dbm"),
])
def test_twotone_reader_refuses_a_record_it_cannot_draw(tmp_path, row, reason):
    path = tmp_path / "twotone.csv"
    path.write_text("# synthetic two-tone record, written by hand\n"
                    "corner,target_dbm,tone_dbm,im3_dbm,model_im3_dbm,failed\n" + row + "\n")
    with pytest.raises(plots.PlotError, match=reason):
        plots.read_twotone(path)


@pytest.mark.parametrize("reader, column", [
    (plots.read_gm1, "aux_s"), (plots.read_gm1, "swing_v"),
    (plots.read_twotone, "model_im3_dbm"), (plots.read_twotone, "im3_dbm"),
])
def test_missing_column_raises(tmp_path, reader, column):
    name = "gm1.csv" if reader is plots.read_gm1 else "twotone.csv"
    lines = (CASES / name).read_text().splitlines()
    header = lines[1].split(",")
    index = header.index(column)
    cut = [lines[0]] + [",".join(cell for position, cell in enumerate(line.split(",")) if position != index)
                        for line in lines[1:]]
    path = tmp_path / name
    path.write_text("\n".join(cut) + "\n")
    with pytest.raises(plots.PlotError, match=column):
        reader(path)


def test_plot_inputs_that_are_missing_or_garbled_raise(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_gm1(tmp_path / "gm1.csv")
    path = tmp_path / "gm1.csv"
    path.write_text((CASES / "gm1.csv").read_text().replace("0.0390", "x"))
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_gm1(path)
    path.write_text("\n".join((CASES / "gm1.csv").read_text().splitlines()[1:]) + "\n")
    with pytest.raises(plots.PlotError, match="comment"):
        plots.read_gm1(path)


def test_compression_curve_needs_both_modes(tmp_path):
    folder = tmp_path / "spec" / "compression_curve" / "tt_code_7"
    folder.mkdir(parents=True)
    rows = ["mode,pout_dbm,compression_db", "on,-15,0", "on,3,-0.02", "off,-15,0", "off,3,0.36"]
    (folder / "compression_curve.csv").write_text("\n".join(rows) + "\n")
    curves = plots.read_compression_curve(tmp_path)
    assert list(curves["off"][1]) == [0, 0.36]
    (folder / "compression_curve.csv").write_text("\n".join(rows[:3]) + "\n")
    with pytest.raises(plots.PlotError, match="DS off"):
        plots.read_compression_curve(tmp_path)


def test_gain_curves_need_every_code(tmp_path):
    folder = tmp_path / "spec" / "gain_curves" / "tt"
    folder.mkdir(parents=True)
    for code in plots.CODES:
        (folder / f"gain_code_{code}").write_text(f"1.5e9 {code}\n2.44e9 {code + 1}\n3.5e9 {code}\n")
    curves = plots.read_gain_curves(tmp_path)
    assert curves[7][0][1] == 2.44 and curves[7][1][1] == 8
    (folder / "gain_code_3").unlink()
    with pytest.raises(plots.PlotError, match="gain_code_3"):
        plots.read_gain_curves(tmp_path)


def test_plot_is_small(tmp_path):
    run, columns = plots.read_gm1(CASES / "gm1.csv")
    plots.plot_gm1(run, columns, tmp_path / "gm1.png")
    height, width = image.imread(tmp_path / "gm1.png").shape[:2]
    assert (width, height) == (640, 400)


def test_run_file_needs_command_and_commit(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_run(tmp_path)
    (tmp_path / "run.txt").write_text("signoff sim benches/datasheet.toml gain_curves --corner tt\n")
    with pytest.raises(plots.PlotError, match="commit"):
        plots.read_run(tmp_path)
    (tmp_path / "run.txt").write_text("signoff sim benches/datasheet.toml gain_curves --corner tt\nabc1234\n")
    assert str(plots.read_run(tmp_path)) == "`signoff sim benches/datasheet.toml gain_curves --corner tt` at commit abc1234"


# figures for integration

SPARAMS_LOG = """\
Circuit: * run at tt, 1.2 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
idd_ma = 1.8809179436e+01
idd2_ma = 1.1683705630e+01
No. of Data Rows : 376
gain_db             =  {gain}
s11_db              =  {s11}
s22_db              =  -3.718286e+00
zout_r_2400_ohm     =  4.869066e+02
zout_x_2400_ohm     =  1.021574e+02
zout_r_2480_ohm     =  3.886151e+02
zout_x_2480_ohm     =  -1.427058e+02
k_min = 1.9679e+03
"""

COMPRESS_LOG = """\
gain3_db = 19.74
pout_dbm = 3.0207
power_mw = 56.137
idd_op_ma = 18.809
idd2_op_ma = 11.684
drive_dbm = -16.72
idd_3dbm_ma = 19.05
idd2_3dbm_ma = 13.31
transients = 5
"""

STRESS = """\
# Device stress

Generated by molpad/stress_report.py from `make stress` on commit abc1234.

Commands:

    signoff sim benches/crossings.toml stress --corner tt,ff -j 4 --out build/stress/sweep

## Summary

| Corner | 1 dB compression (dBm) | Output main and auxiliary at rating (dBm) | Output cascodes at rating (dBm) | Gain-stage fingers and cascodes at rating (dBm) | Largest crest factor at 3 dBm (dB) |
|---|---|---|---|---|---|
| ff | 13.59 | not reached | 6.15 | 4.82 | 1.82 |
| ff_hot_high | 10.47 | not reached | 6.92 | 3.29 | 0.29 |
| ss | 12.00 | not reached | not reached | not reached | no limit found |
| ss_hot | 11.00 | not reached | below 3 | 3.50 | none |
"""


@pytest.fixture
def spec(tmp_path):
    folder = tmp_path / "spec"
    for name, code, log in (("tt_code_0", 0, "run.log"), ("tt_code_7.0", 7, "run.log")):
        (folder / "sparams" / name).mkdir(parents=True)
        values = {"gain": "6.237e+00", "s11": "-1.103543e+01"} if code == 0 else {"gain": "19.72", "s11": "-1.076612e+01"}
        (folder / "sparams" / name / log).write_text(SPARAMS_LOG.format(**values))
    (folder / "compress" / "tt_code_7").mkdir(parents=True)
    (folder / "compress" / "tt_code_7" / "command.log").write_text(COMPRESS_LOG)
    return folder


def test_figures_of_each_code_from_their_own_run(spec):
    assert datasheet.bench_figure(spec, "sparams", "tt", 0, ["s11_db"]) == [-11.03543]
    assert datasheet.bench_figure(spec, "sparams", "tt", 7, ["s11_db"]) == [-10.76612]
    assert datasheet.bench_figure(spec, "compress", "tt", 7, ["idd_3dbm_ma", "idd2_3dbm_ma"]) == [19.05, 13.31]
    assert datasheet.bench_cell(spec, "sparams", "tt", 7, ("zout_r_2480_ohm", "zout_x_2480_ohm")) == "388.6 - j142.7"
    assert datasheet.bench_cell(spec, "sparams", "tt", 7, ("zout_r_2400_ohm", "zout_x_2400_ohm")) == "486.9 + j102.2"


def test_a_missing_run_or_figure_is_missing_and_not_a_number(spec):
    with pytest.raises(datasheet.Missing, match="no sparams run at ss code 7"):
        datasheet.bench_figure(spec, "sparams", "ss", 7, ["s11_db"])
    with pytest.raises(datasheet.Missing, match="no compress run at tt code 0"):
        datasheet.bench_figure(spec, "compress", "tt", 0, ["drive_dbm"])
    with pytest.raises(datasheet.Missing, match="printed no zout_x_2440_ohm"):
        datasheet.bench_figure(spec, "sparams", "tt", 7, ["zout_x_2440_ohm"])
    cell = datasheet.bench_cell(spec, "sparams", "ss_hot", 0, ("s11_db",))
    assert cell.startswith("missing (") and not re.search(r"\d\.\d", cell)


@pytest.mark.parametrize("line", ["s11_db = -1.1e+01x", "s11_db = nan", "s11_db = -9.0"])
def test_a_garbled_log_fails(spec, line):
    path = spec / "sparams" / "tt_code_0" / "run.log"
    path.write_text(path.read_text().replace("k_min = 1.9679e+03", line))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_figure(spec, "sparams", "tt", 0, ["s11_db"])


def test_rated_power_is_the_least_over_the_classes():
    rated = datasheet.rated_power(STRESS, "stress.md")
    assert rated["ff"] == "4.82 dBm (Gain-stage fingers and cascodes)"
    assert rated["ff_hot_high"] == "3.29 dBm (Gain-stage fingers and cascodes)"
    assert rated["ss"] == "not reached up to 1 dB compression (12.00 dBm)"
    assert rated["ss_hot"] == "below 3 dBm (Output cascodes)"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rated_power(STRESS.replace("| 4.82 |", "| 4,82 |"), "stress.md")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rated_power(STRESS.replace(" at rating (dBm)", ""), "stress.md")


def core_report(path, area, digest=None):
    source = Path(datasheet.ROOT / "cells" / "output_stage.spice")
    digest = digest or hashlib.sha256(source.read_bytes()).hexdigest()
    path.write_text(json.dumps({"verdict": "PASS", "figures": {"output_stage.area_um2": area},
                                "inputs": {"cells/output_stage.spice": digest}}))
    return path


def test_core_area_from_its_own_report(tmp_path):
    area, run = datasheet.core_area(core_report(tmp_path / "report.json", 4100.4704))
    assert area == 4100.4704 and "signoff run signoff/output_stage.toml" in run and "verdict PASS" in run
    with pytest.raises(datasheet.Missing, match="missing"):
        datasheet.core_area(tmp_path / "absent.json")
    with pytest.raises(datasheet.Missing, match="another version"):
        datasheet.core_area(core_report(tmp_path / "report.json", 4100.4704, "0" * 64))
    for garbled in ("{", json.dumps({"figures": {"output_stage.area_um2": "4100"}})):
        (tmp_path / "report.json").write_text(garbled)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.core_area(tmp_path / "report.json")


def test_integration_section_names_its_runs(spec, tmp_path):
    report = core_report(tmp_path / "report.json", 4100.4704)
    text = "\n".join(datasheet.integration_section(spec, ["tt", "ss"], "`signoff run signoff/molpad.toml` on abc1234",
                                                   STRESS, Path("results/stress.md"),
                                                   datasheet.core_figure(report)))
    row = next(line for line in text.splitlines() if line.startswith("| Available source power"))
    assert row.split(" | ")[2:] == ["-16.72", "missing (no compress run at ss code 7)", "A |"]
    assert "| ff_hot_high | 3.29 dBm (Gain-stage fingers and cascodes) |" in text
    assert "| tt | missing (the summary has no sweep at tt) |" in text
    assert "4100 um2 (run C)" in text
    assert "- A: `signoff run signoff/molpad.toml` on abc1234" in text
    assert "on commit abc1234" in text and "--corner tt,ff -j 4" in text
    (tmp_path / "report.json").unlink()
    text = "\n".join(datasheet.integration_section(spec, ["tt"], "run A", STRESS, Path("results/stress.md"),
                                                   datasheet.core_figure(tmp_path / "report.json")))
    assert "output_stage.area_um2): missing (" in text


def test_model_rows_read_both_benches_and_say_what_is_missing(tmp_path):
    model_log = tmp_path / "model" / "tt_code_7" / "command.log"
    check_log = tmp_path / "twotone_check" / "tt_code_7" / "command.log"
    for path in (model_log, check_log):
        path.parent.mkdir(parents=True)
    model_log.write_text("oip3_dbm = 18.15\noip3_knee_dbm = 18.2\noip3_fourier_dbm = 18.15\ngap_db = 0.07\n"
                         "oip3_whole_chain_dbm = 20.58\n")
    check_log.write_text("oip3_m20_dbm = 21.09\noip3_0_dbm = 23.95\nexcess_db = -2.93\n")
    rows = datasheet.model_table_rows(tmp_path, ["tt", "ss"])
    assert rows[0] == ("tt", "18.15", "18.20", "18.15", "0.07", "20.58", "21.09 / 23.95", "-2.93")
    assert rows[1][0] == "ss" and "no model run at ss code 7" in rows[1][-1]


def test_rows_carry_the_codes_at_which_they_hold():
    rows = {row.name: row for row in datasheet.read_rows()}
    assert rows["oip3"].code == "7" and rows["compression"].code == "7"
    assert rows["rollett_k"].code == "0, 7"
    assert rows["step"].code == ""
    assert rows["model_excess"].code == "7"
