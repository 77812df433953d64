import shutil
from pathlib import Path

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
