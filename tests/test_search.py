import math

import numpy as np
import pytest

from molpad import compress, measure, search


def rapp(drive_db, gain_db, saturation_dbm, smoothness=2.0):
    """Delivered dBm of a soft limiter, a curve that compresses like an amplifier."""
    linear = 10 ** ((drive_db + gain_db) / 10)
    limit = 10 ** (saturation_dbm / 10)
    return 10 * math.log10(linear / (1 + (linear / limit) ** smoothness) ** (1 / smoothness))


class Synthetic:
    """Stands in for the transient: each mode has its own gain and compression."""

    def __init__(self, curves):
        self.curves = curves
        self.calls = 0

    def __call__(self, mode, emf):
        self.calls += 1
        drive_db = 20 * math.log10(emf)
        gain, saturation = self.curves[mode]
        pout = rapp(drive_db, gain, saturation)
        load_volts = math.sqrt(2 * measure.LOAD_OHM * 1e-3 * 10 ** (pout / 10))
        return {"pout_dbm": pout, "gain_db": measure.gain_db(load_volts, emf)}


def test_search_lands_on_a_compressive_curve():
    calls = []

    def deliver(drive_db):
        calls.append(drive_db)
        out = rapp(drive_db, 18.0, 9.0)
        return out, out

    drive, out, _ = search.find_drive(deliver, first_db=-15.0)
    assert abs(out - 3.0) <= 0.05
    assert len(calls) <= 5


def test_search_that_cannot_converge_fails_after_five_runs():
    calls = []

    def deliver(drive_db):
        calls.append(drive_db)
        return min(drive_db + 18.0, 2.0), None

    with pytest.raises(search.SearchError):
        search.find_drive(deliver, first_db=-15.0)
    assert len(calls) == 5


def test_search_stops_on_a_broken_run():
    with pytest.raises(search.SearchError):
        search.find_drive(lambda drive_db: (math.nan, None), first_db=-15.0)


CURVES = {"on": (18.0, 12.0), "off": (17.0, 7.0)}


@pytest.mark.parametrize("order", [("on", "off"), ("off", "on")])
def test_each_mode_against_its_own_small_gain_in_both_orders(order):
    run = Synthetic(CURVES)
    results = {mode: compress.measure_mode(run, mode) for mode in order}
    figures = compress.summarise(results)
    assert figures["gain_small_db"] - figures["gain_small_off_db"] == pytest.approx(1.0, abs=0.01)
    assert abs(figures["pout_dbm"] - 3.0) <= 0.05 and abs(figures["pout_off_dbm"] - 3.0) <= 0.05
    assert figures["comp_off_db"] > figures["comp_db"] > 0
    assert figures["ds_gain_db"] == pytest.approx(figures["comp_off_db"] - figures["comp_db"])


def test_swapped_modes_swap_the_sign_of_the_benefit():
    straight = compress.summarise({mode: compress.measure_mode(Synthetic(CURVES), mode) for mode in ("on", "off")})
    swapped_curves = {"on": CURVES["off"], "off": CURVES["on"]}
    swapped = compress.summarise({mode: compress.measure_mode(Synthetic(swapped_curves), mode) for mode in ("on", "off")})
    assert straight["ds_gain_db"] > 0.3
    assert swapped["ds_gain_db"] == pytest.approx(-straight["ds_gain_db"], abs=0.03)


# drive and supply currents at the 3 dBm point

def test_available_power_of_the_source():
    # 2 V peak behind 100 ohm gives 5 mW into a matched load
    assert compress.available_dbm(2.0) == pytest.approx(10 * math.log10(5.0), abs=1e-9)
    assert compress.available_dbm(0.2) == pytest.approx(10 * math.log10(0.05), abs=1e-9)
    with pytest.raises(measure.MeasureError):
        compress.available_dbm(0.0)


def waveforms(out_peak, idd, idd2, ripple=0.004, count=4000):
    """The eleven columns of compress_tran.sp for a clean tone and supplies with a ripple at the tone."""
    time = np.linspace(0, 16e-9, count)
    tone = np.sin(2 * math.pi * compress.FREQ * time)
    flat = np.ones_like(time)
    return (time, out_peak * tone, idd + ripple * tone, idd2 - ripple * tone, 2.5 + tone, 2.5 - tone,
            1.2 + 0.1 * tone, 1.2 - 0.1 * tone, 0.6 + 0.2 * tone, 0.6 - 0.2 * tone, 1.9 * flat)


def test_figures_at_a_known_tone():
    figures = compress.figures(waveforms(math.sqrt(0.2), 0.0196, 0.0118), 0.3, 1.2, 2.5)
    assert figures["drive_dbm"] == pytest.approx(10 * math.log10(0.1125), abs=1e-9)
    assert figures["pout_dbm"] == pytest.approx(0.0, abs=0.01)
    assert figures["drive_dbm"] == pytest.approx(figures["pout_dbm"] - figures["gain_db"], abs=1e-9)
    assert figures["idd_ma"] == pytest.approx(19.6, abs=0.01)
    assert figures["idd2_ma"] == pytest.approx(11.8, abs=0.01)
    assert figures["power_mw"] == pytest.approx(1.2 * 19.6 + 2.5 * 11.8, abs=0.02)


def test_swapped_supplies_swap_their_currents():
    straight = compress.figures(waveforms(math.sqrt(0.2), 0.0196, 0.0118), 0.3, 1.2, 2.5)
    swapped = compress.figures(waveforms(math.sqrt(0.2), 0.0118, 0.0196), 0.3, 1.2, 2.5)
    assert (swapped["idd_ma"], swapped["idd2_ma"]) == pytest.approx((straight["idd2_ma"], straight["idd_ma"]), abs=1e-3)


def test_a_short_waveform_fails():
    columns = [column[:200] for column in waveforms(math.sqrt(0.2), 0.0196, 0.0118)]
    with pytest.raises(measure.MeasureError):
        compress.figures(columns, 0.3, 1.2, 2.5)
