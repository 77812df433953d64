import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("current_density", ROOT / "layout" / "current_density.py")
current_density = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(current_density)

RECORD = """\
# a test record
pout_dbm = 3.0
main_finger_ma = 0.4
cas_finger_ma = 0.5
low_p_ma = 10.0
low_n_ma = 12.0
pin_vss_ma = 16.0
pin_dp_ma = 14.0
pin_dn_ma = 13.0
pin_vcas2_ma = 0.8
pin_gmp_ma = 0.4
pin_gmn_ma = 0.4
pin_gap_ma = 0.6
pin_gan_ma = 0.6
"""


def by_name(rows):
    return {row["name"]: row for row in rows}


def test_script_parameters_and_generated_table():
    script = current_density.Script((ROOT / "layout" / "output_stage.tcl").read_text())
    currents = current_density.read_currents((ROOT / "results" / "core_currents.txt").read_text())
    rows = current_density.conductors(script, currents)
    assert all(row["ratio"] < 1 for row in rows)


# lv stripe: 2 um fingers hold 6 contacts and 4 via cuts over 1.63 um
@pytest.mark.parametrize("layer, length, count", [
    ("contact", 1.86, 6),
    ("via2", 1.63, 4),
    ("via3", 4.9, 12),
    ("via4", 4.9, 100),
    ("topvia1", 3.2, 4),
])
def test_cut_counts(layer, length, count):
    width = length if count == 100 else None
    assert current_density.cut_count(layer, length, width) == count


def test_known_answer():
    script = current_density.Script("""\
set device(main) {class lv w 60 l 0.13 ng 30 rows 1}
set device(cas) {class hv w 320 l 0.45 ng 32 rows 2}
set via_span(lv) {-0.815 0.815}
set via_span(hv_source) {-4.8 0.05}
set via_span(hv_drain) {-0.05 4.8}
set hv_via1_cover 75
set drain_via5 {1.5 3.2}
set drain_strap_width 2.2
set vss_pad_width 5.0
set source_riser_width 0.6
set lv_riser_width 0.26
set lv_source_landing 0.72
set bus(vss_low) {3.2 8.2}
set bus(sp) {8.7 13.2}
set bus(sn) {13.7 18.2}
set bus(inner) {33.8 37.8}
set bus(outer) {38.3 42.3}
set hv_riser_width 0.5
set hv_wide_riser 0.6
set cas_gate_width 0.6
set vcas2_drop_height 0.81
set vcas2_strap_width 1.64
set gate_line {2.0 2.6}
set gate_stub_width 0.4
""")
    currents = current_density.read_currents(RECORD)
    rows = by_name(current_density.conductors(script, currents))
    riser = rows["lv riser, each of two a stripe"]
    assert riser["current"] == pytest.approx(0.4)
    assert riser["limit"] == pytest.approx(0.6)
    bus = rows["sp and sn buses, each half"]
    assert bus["current"] == pytest.approx(6.0)
    assert bus["limit"] == pytest.approx(9.0)
    landing = rows["dp and dn strap landing on TopMetal1"]
    assert landing["size"] == "8 cuts"
    assert landing["ratio"] == pytest.approx(7.0 / 11.2)


def test_currents_below_3_dbm_are_raised():
    currents = current_density.read_currents(RECORD.replace("pout_dbm = 3.0", "pout_dbm = 2.9"))
    raised, factor = current_density.scaled(currents)
    assert factor == pytest.approx(10 ** (0.1 / 20))
    assert raised["pin_dp_ma"] == pytest.approx(14.0 * factor)


def test_missing_current_fails():
    with pytest.raises(current_density.InputError, match="lacks pin_vss_ma"):
        current_density.read_currents(RECORD.replace("pin_vss_ma = 16.0\n", ""))


@pytest.mark.parametrize("line", ["pin_vss_ma: 16.0", "pin_vss_ma = sixteen", "pin_vss_ma = nan"])
def test_garbled_current_fails(line):
    with pytest.raises(current_density.InputError):
        current_density.read_currents(RECORD.replace("pin_vss_ma = 16.0", line))


def test_repeated_current_fails():
    with pytest.raises(current_density.InputError, match="twice"):
        current_density.read_currents(RECORD + "pin_vss_ma = 16.0\n")


def test_missing_parameter_fails():
    script = current_density.Script("set lv_riser_width 0.26\n")
    with pytest.raises(current_density.InputError, match="sets no device"):
        current_density.conductors(script, current_density.read_currents(RECORD))


@pytest.mark.parametrize("text", ["set lv_riser_width wide\n", "set lv_riser_width {0.26 0.3}\n"])
def test_garbled_parameter_fails(text):
    with pytest.raises(current_density.InputError):
        current_density.Script(text).number("lv_riser_width")


def test_computed_lines_are_not_read():
    script = current_density.Script("set core_width [expr {$x + 1}]\n    set nested 1\n")
    with pytest.raises(current_density.InputError):
        script.number("core_width")
    with pytest.raises(current_density.InputError):
        script.number("nested")
