import json
import math

import numpy as np
import pytest

from molpad import measure, search, stress, stress_report

NETLIST = """\
* output_stage: two sides
.subckt output_stage gmp gmn gap gan dp dn vcas2 vss
xmainp sp gmp vss vss sg13_lv_nmos w=60u l=0.13u ng=30 ; a comment
xauxp sp gap vss vss sg13_lv_nmos w=100u
+ l=0.13u ng=50
xcasp dp vcas2 sp vss sg13_hv_nmos w=320u l=0.45u ng=32 $ and another
cw_sp sp vss 100f
.ends output_stage
.subckt gain_stage inp n1p g1 vcas_gain vdd vss
xfinger0p drain0p inp vss vss sg13_lv_nmos w=48u l=0.2u ng=12
xtank0p n1p vcas_gain drain0p vss sg13_hv_nmos w=96u l=0.45u ng=12
xdump1p vdd off1 drain0p vss sg13_hv_nmos w=24u l=0.45u ng=3
xinvp1 pin1b g1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpulloff1 off1 g1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xlatchoff1 off1 on1 vcas_gain vcas_gain sg13_hv_pmos w=0.5u l=1u ng=1
.ends gain_stage
.subckt constant_gm_bias vdd vdd2 vss vcas_gain
xrail_source vcas_gain rail_p vdd2 vdd2 sg13_hv_pmos w=8u l=0.5u ng=2
xrail_level rail_mid rail_mid vss vss sg13_lv_nmos w=3u l=0.2u
.ends constant_gm_bias
.subckt molpad inp inn outp outn g1 g2 g3 g4 g5 g6 g7 dsen vdd vdd2 vss
xbias vdd vdd2 vss vcas_gain constant_gm_bias
xgain inp n1p g1 vcas_gain vdd vss gain_stage
xout gmp gmn gap gan dp dn vcas2 vss output_stage
.ends molpad
"""

KEYS = [key for key, *_ in stress.CLASSES]


def by_name(devices):
    return {device.name: device for device in devices}


def test_devices_resolve_through_both_levels():
    found = by_name(stress.devices(NETLIST))
    assert set(found) == {"xout.xmainp", "xout.xauxp", "xout.xcasp", "xgain.xfinger0p", "xgain.xtank0p", "xgain.xdump1p",
                          "xgain.xinvp1", "xgain.xpulloff1", "xgain.xlatchoff1", "xbias.xrail_source", "xbias.xrail_level"}
    assert found["xout.xmainp"].terminals == ("v(xdut.xout.sp)", "v(xdut.gmp)", None, None)
    assert found["xout.xcasp"].group == "output_hv"
    assert found["xout.xcasp"].terminals == ("v(xdut.dp)", "v(xdut.vcas2)", "v(xdut.xout.sp)", None)
    assert found["xgain.xfinger0p"].terminals == ("v(xdut.xgain.drain0p)", "v(inp)", None, None)
    assert found["xgain.xtank0p"].terminals == ("v(xdut.n1p)", "v(xdut.vcas_gain)", "v(xdut.xgain.drain0p)", None)
    assert found["xbias.xrail_source"].terminals == ("v(xdut.vcas_gain)", "v(xdut.xbias.rail_p)", "v(vdd2)", "v(vdd2)")


@pytest.mark.parametrize("name, group", [
    ("xgain.xfinger0p", "gain_lv"), ("xgain.xtank0p", "gain_hv"), ("xgain.xdump1p", "gain_hv"),
    ("xgain.xinvp1", "driver_lv"), ("xgain.xpulloff1", "driver_hv"), ("xgain.xlatchoff1", "driver_hv"),
    ("xbias.xrail_source", "bias_hv"), ("xbias.xrail_level", "bias_lv"),
])
def test_each_device_falls_in_its_class(name, group):
    assert by_name(stress.devices(NETLIST))[name].group == group


def test_every_class_carries_the_rating_of_its_devices():
    ratings = {key: rating for key, _, _, models, _, rating in stress.CLASSES}
    for key, _, _, models, _, rating in stress.CLASSES:
        assert rating == (stress.HV_RATING if all("_hv_" in model for model in models) else stress.LV_RATING)
        assert all(("_hv_" in model) == ("_hv_" in models[0]) for model in models)
    assert ratings["gain_hv"] == 3.3 and ratings["gain_lv"] == 1.5


def test_netlist_without_a_class_fails():
    with pytest.raises(stress.NetlistError):
        stress.devices(NETLIST.replace("sg13_hv_nmos", "sg13_lv_nmos"))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("vss sg13_hv_nmos w=2u", "vss sg13_lv_nmos w=2u").replace("sg13_hv_pmos w=0.5u", "sg13_lv_pmos w=0.5u"),
    lambda text: text.replace("xbias vdd vdd2 vss vcas_gain constant_gm_bias\n", ""),
    lambda text: text.replace("xgain inp n1p g1 vcas_gain vdd vss gain_stage", "xgain inp n1p g1 vdd vss gain_stage"),
])
def test_netlist_missing_a_new_class_or_its_port_fails(edit):
    with pytest.raises(stress.NetlistError):
        stress.devices(edit(NETLIST))


def test_netlist_with_a_short_instance_fails():
    with pytest.raises(stress.NetlistError):
        stress.devices(NETLIST.replace("xout gmp gmn gap gan dp dn vcas2 vss", "xout gmp gmn gap gan dp dn vss"))


def test_netlist_without_the_top_cell_fails():
    with pytest.raises(stress.NetlistError):
        stress.devices(NETLIST.replace(".subckt molpad", ".subckt other"))


TIME = np.linspace(0, 16 / 2.44e9, 4001)
WINDOW = np.ones(TIME.size, dtype=bool)


def sine(offset, amplitude):
    return offset + amplitude * np.sin(2 * np.pi * 2.44e9 * TIME)


def test_peak_of_a_known_swing():
    device = stress.Device("x", "output_hv", ("d", "g", "s", None))
    waveforms = {"d": sine(2.75, 0.5), "g": np.full(TIME.size, 1.8), "s": sine(0.6, -0.05)}
    volts, pair = stress.device_peak(waveforms, device, WINDOW)
    assert pair == "db"
    assert volts == pytest.approx(3.25, abs=1e-3)


def test_gate_to_bulk_counts():
    device = stress.Device("x", "driver_hv", ("d", "g", "s", "b"))
    ground = np.zeros(TIME.size)
    waveforms = {"d": ground, "g": np.full(TIME.size, 1.6), "s": ground, "b": np.full(TIME.size, -0.3)}
    volts, pair = stress.device_peak(waveforms, device, WINDOW)
    assert pair == "gb"
    assert volts == pytest.approx(1.9)


def test_a_negative_voltage_counts_by_its_magnitude():
    device = stress.Device("x", "gain_lv", ("d", "g", "s", None))
    waveforms = {"d": np.full(TIME.size, 0.2), "g": np.full(TIME.size, -1.4), "s": np.full(TIME.size, 0.1)}
    volts, pair = stress.device_peak(waveforms, device, WINDOW)
    assert pair == "gd"
    assert volts == pytest.approx(1.6, abs=1e-9)


def test_a_missing_waveform_fails():
    device = stress.Device("x", "gain_lv", ("d", "g", None, None))
    with pytest.raises(measure.MeasureError):
        stress.device_peak({"d": sine(1.0, 0.1)}, device, WINDOW)


def test_a_waveform_that_is_not_finite_fails():
    device = stress.Device("x", "gain_lv", ("d", "g", None, None))
    broken = sine(1.0, 0.1)
    broken[10] = math.nan
    with pytest.raises(measure.MeasureError):
        stress.device_peak({"d": broken, "g": sine(0.5, 0.0)}, device, WINDOW)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_worse_device_of_a_class_counts_in_both_orders(order):
    swings = {"a": 0.3, "b": 0.45}
    devices = [stress.Device(name, group, (name, None, None, None)) for name in order for group in KEYS]
    waveforms = {name: sine(1.0, swings[name]) for name in swings}
    worst = stress.class_peaks(waveforms, devices, WINDOW)
    for group in KEYS:
        assert worst[group]["device"] == "b"
        assert worst[group]["volts"] == pytest.approx(1.45, abs=1e-3)
    assert worst["output_hv"]["rating"] == 3.3
    assert worst["gain_hv"]["rating"] == 3.3
    assert worst["bias_lv"]["rating"] == 1.5


def test_a_class_without_devices_fails():
    devices = [stress.Device("a", "output_lv", ("a", None, None, None))]
    with pytest.raises(measure.MeasureError):
        stress.class_peaks({"a": sine(1.0, 0.1)}, devices, WINDOW)


def test_reaches_interpolates_between_points_in_any_order():
    points = [{"x": 5.0, "y": 3.35}, {"x": 3.0, "y": 3.2}, {"x": 4.0, "y": 3.25}]
    assert stress.reaches(points, "x", lambda point: point["y"], 3.3) == pytest.approx(4.5)


def test_peak_at_an_envelope_power_between_points():
    points = [{"pout_dbm": 7.0, "peaks": peaks(1.0, 3.6, 1.6)}, {"pout_dbm": 5.0, "peaks": peaks(1.0, 3.4, 1.5)}]
    assert stress.peak_at(points, "output_hv", 6.5) == pytest.approx(3.55)
    with pytest.raises(measure.MeasureError):
        stress.peak_at(points, "output_hv", 7.5)


def test_reaches_gives_none_when_over_at_the_start_or_never_reached():
    points = [{"x": 3.0, "y": 3.35}, {"x": 4.0, "y": 3.5}]
    assert stress.reaches(points, "x", lambda point: point["y"], 3.3) is None
    assert stress.reaches(points, "x", lambda point: point["y"], 4.0) is None


def peaks(output_lv, output_hv, gain_lv, **others):
    volts = {key: 0.5 for key in KEYS} | {"output_lv": output_lv, "output_hv": output_hv, "gain_lv": gain_lv} | others
    return {key: {"volts": volts[key], "rating": rating, "device": key, "pair": "db"}
            for key, _, _, _, _, rating in stress.CLASSES}


def sweep_points(hv, gain, **others):
    return [{"pout_dbm": 3.0 + step, "gain_db": 20.0 - 0.3 * step,
             "peaks": peaks(0.9, hv[step], gain[step], **{key: values[step] for key, values in others.items()})}
            for step in range(len(hv))]


@pytest.mark.parametrize("hv, gain, others, first, group", [
    ((3.2, 3.25, 3.35, 3.5, 3.6), (1.40, 1.45, 1.47, 1.48, 1.55), {}, 4.5, "output_hv"),
    ((3.2, 3.25, 3.28, 3.29, 3.4), (1.40, 1.45, 1.55, 1.56, 1.6), {}, 4.5, "gain_lv"),
    ((3.2, 3.25, 3.28, 3.29, 3.29), (1.40, 1.45, 1.47, 1.48, 1.49), {"gain_hv": (1.4, 1.5, 1.6, 3.2, 3.4)}, 6.5, "gain_hv"),
    ((3.2, 3.25, 3.28, 3.29, 3.29), (1.40, 1.45, 1.47, 1.48, 1.49), {"bias_lv": (1.3, 1.35, 1.4, 1.45, 1.55)}, 6.5, "bias_lv"),
])
def test_summary_names_the_first_class_to_reach_its_rating(hv, gain, others, first, group):
    result = stress.summary({"gain_db": 20.0}, sweep_points(hv, gain, **others), {})
    assert result["first_rating_dbm"] == pytest.approx(first)
    assert result["first_rating_class"] == group
    assert result["crest_db"] == pytest.approx(first - 3.0)
    assert result["p1db_dbm"] == pytest.approx(3.0 + 1 / 0.3)


def test_summary_of_a_sweep_that_starts_over_a_rating():
    result = stress.summary({"gain_db": 20.0}, sweep_points((3.35, 3.4, 3.5, 3.6, 3.7), (1.4, 1.45, 1.55, 1.6, 1.6)), {})
    assert result["over_at_start"] == ["output_hv"]
    assert result["first_rating_dbm"] is None
    assert result["crest_db"] is None


def rapp(drive_db, gain_db, saturation_dbm, smoothness=2.0):
    linear = 10 ** ((drive_db + gain_db) / 10)
    limit = 10 ** (saturation_dbm / 10)
    return 10 * math.log10(linear / (1 + (linear / limit) ** smoothness) ** (1 / smoothness))


def synthetic_single(saturation_dbm, hv_at_3dbm=3.2):
    def single(emf):
        pout = rapp(20 * math.log10(emf), 20.0, saturation_dbm)
        load_volts = math.sqrt(2 * measure.LOAD_OHM * 1e-3 * 10 ** (pout / 10))
        swing = 10 ** ((pout - 3.0) / 20)
        return {"emf": emf, "pout_dbm": pout, "gain_db": measure.gain_db(load_volts, emf),
                "peaks": peaks(0.9, 2.75 + (hv_at_3dbm - 2.75) * swing, 1.3)}
    return single


def test_sweep_runs_to_the_compression_point():
    single = synthetic_single(12.0)
    small = single(0.01)
    points = stress.sweep(single, small)
    compression = [small["gain_db"] - point["gain_db"] for point in points]
    assert points[0]["pout_dbm"] == pytest.approx(3.0, abs=0.05)
    assert compression[-1] >= 1.0 > compression[-2]
    steps = np.diff([20 * math.log10(point["emf"]) for point in points])
    assert steps[0] == pytest.approx(stress.FINE_STEP_DB)
    assert steps[-1] == pytest.approx(stress.COARSE_STEP_DB)


def test_sweep_to_a_set_power_stops_at_the_first_point_past_it():
    single = synthetic_single(12.0)
    small = single(0.01)
    points = stress.sweep(single, small, top_dbm=6.5)
    powers = [point["pout_dbm"] for point in points]
    assert powers[-1] >= 6.5 > powers[-2]
    result = stress.summary(small, points, None)
    assert result["p1db_dbm"] is None
    assert result["rating_dbm"]["output_hv"] == pytest.approx(3.0 + 20 * math.log10(0.55 / 0.45), abs=0.05)
    steps = np.diff([20 * math.log10(point["emf"]) for point in points])
    within = [point["peaks"]["output_hv"]["volts"] < 3.3 for point in points[:-1]]
    assert list(steps) == pytest.approx([stress.FINE_STEP_DB if inside else stress.COARSE_STEP_DB for inside in within])


def test_sweep_to_a_set_power_that_is_never_reached_fails():
    single = synthetic_single(5.0)
    with pytest.raises(search.SearchError):
        stress.sweep(single, single(0.01), most_steps=6, top_dbm=12.0)


def test_sweep_that_never_compresses_fails():
    single = synthetic_single(60.0)
    with pytest.raises(search.SearchError):
        stress.sweep(single, single(0.01), most_steps=6)


def corner_result(corner, with_sweep):
    point = {"pout_dbm": 3.0, "comp_db": 0.0, "peaks": peaks(0.9, 3.2, 1.4), "idd_op_ma": 18.0, "idd2_op_ma": 12.0}
    result = {"corner": corner, "sweep": with_sweep, "points": [point], "small_gain_db": 20.0, "vdd": 1.2,
              "vdd2": 2.5, "budgets_ma": [18.6, 12.1]}
    if with_sweep:
        result["points"].append(point | {"pout_dbm": 7.0, "comp_db": 0.2, "peaks": peaks(1.0, 3.5, 1.6)})
        result |= {"p1db_dbm": 13.0, "first_rating_dbm": 4.2, "first_rating_class": "output_hv",
                   "rating_dbm": {key: None for key in KEYS} | {"output_hv": 4.2, "gain_lv": 5.0},
                   "over_at_start": [], "crest_db": 1.2,
                   "two_tone": {"low_dbm": 0.0, "high_dbm": 0.0, "pep_dbm": 5.0, "peaks": peaks(0.95, 3.4, 1.5)}}
    return result


def write_runs(folder, corners, skip=(), unswept=()):
    for corner in corners:
        if corner in skip:
            continue
        path = folder / corner
        path.mkdir(parents=True)
        (path / "stress.json").write_text(json.dumps(corner_result(corner, corner not in unswept)))


def test_report_holds_every_corner_and_marks_a_peak_over_its_rating(tmp_path):
    write_runs(tmp_path, stress_report.CORNERS)
    text = stress_report.render(stress_report.load([tmp_path]), ["make stress"], "abc1234")
    assert "commit abc1234" in text
    for corner in stress_report.CORNERS:
        assert f"| {corner} |" in text
    assert "3.400 (over)" in text
    assert "1.500 (over)" in text
    assert "| 3.400 (over) | 3.350 |" in text


def test_report_without_a_corner_fails(tmp_path):
    write_runs(tmp_path, stress_report.CORNERS, skip=("ss_bcs",))
    with pytest.raises(stress_report.ReportError):
        stress_report.load([tmp_path])


def test_report_of_a_corner_held_at_3_dbm_alone_fails(tmp_path):
    write_runs(tmp_path, stress_report.CORNERS, unswept=("ss_hot",))
    with pytest.raises(stress_report.ReportError, match="ss_hot"):
        stress_report.load([tmp_path])


def test_summary_gives_every_corner_its_rating_powers(tmp_path):
    write_runs(tmp_path, stress_report.CORNERS)
    text = stress_report.render(stress_report.load([tmp_path]), ["make stress"], "abc1234")
    summary = text.split("## Summary")[1].split("## Single tone")[0]
    for corner in stress_report.CORNERS:
        assert f"| {corner} | 13.00 | not reached | 4.20 | 5.00 |" in summary
        assert f"## Single tone at {corner}\n" in text


def test_report_of_a_garbled_run_fails(tmp_path):
    write_runs(tmp_path, stress_report.CORNERS)
    (tmp_path / "tt" / "stress.json").write_text('{"corner": "tt", "points": [')
    with pytest.raises(stress_report.ReportError):
        stress_report.load([tmp_path])


def partial_result(corner, top_dbm=6.5):
    result = corner_result(corner, False)
    result["points"].append(result["points"][0] | {"pout_dbm": 6.6, "comp_db": 0.05, "peaks": peaks(0.95, 3.25, 1.45)})
    return result | {"top_dbm": top_dbm, "p1db_dbm": None, "first_rating_dbm": None, "first_rating_class": None,
                     "rating_dbm": {key: None for key in KEYS}, "over_at_start": [], "crest_db": None}


def test_report_gives_a_sweep_to_a_set_power_its_own_rows(tmp_path):
    write_runs(tmp_path, stress_report.CORNERS, unswept=("ss_bcs",))
    extra = tmp_path / "extra" / "ss_bcs"
    extra.mkdir(parents=True)
    (extra / "stress.json").write_text(json.dumps(partial_result("ss_bcs")))
    found = stress_report.load([tmp_path])
    assert found["ss_bcs"]["top_dbm"] == 6.5
    text = stress_report.render(found, ["make stress"], "abc1234")
    row = next(line for line in text.splitlines() if line.startswith("| ss_bcs | above 6.60 |"))
    assert row.endswith("| at least 3.60 |")
    assert "## Single tone at ss_bcs" in text


def test_report_of_a_run_without_a_new_class_fails(tmp_path):
    write_runs(tmp_path, stress_report.CORNERS)
    path = tmp_path / "ff" / "stress.json"
    result = json.loads(path.read_text())
    del result["points"][1]["peaks"]["gain_hv"]
    path.write_text(json.dumps(result))
    with pytest.raises(stress_report.ReportError):
        stress_report.load([tmp_path])
