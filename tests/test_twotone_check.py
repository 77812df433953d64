import math

import numpy as np
import pytest

from molpad import measure, model_bench, twotone_check
from molpad.bench import BiasError

F1, F2 = 2.42e9, 2.46e9
SPACING = F2 - F1
TONE = 0.3
STOP = 34.44e-9


def simulator_time(seed=3):
    """Steps of 2 ps with some shorter ones scattered in, as ngspice takes them."""
    generator = np.random.default_rng(seed)
    steps = np.full(17300, 2e-12)
    shorter = generator.choice(steps.size, 60, replace=False)
    steps[shorter] = generator.uniform(0.04e-12, 1.9e-12, shorter.size)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= STOP]


def two_tones(time, im3=1e-3, im5=1e-4, lines=()):
    wave = TONE * np.cos(2 * np.pi * F1 * time) + TONE * np.cos(2 * np.pi * F2 * time + 0.3)
    wave += im3 * np.cos(2 * np.pi * (2 * F1 - F2) * time + 1.0) + im3 * np.cos(2 * np.pi * (2 * F2 - F1) * time + 2.0)
    wave += im5 * np.cos(2 * np.pi * (3 * F1 - 2 * F2) * time) + im5 * np.cos(2 * np.pi * (3 * F2 - 2 * F1) * time)
    for amplitude, freq in lines:
        wave += amplitude * np.cos(2 * np.pi * freq * time + 0.7)
    return wave


def floor_dbc(time, wave):
    return measure.two_tone_floor(time, wave, F1, F2)["dbm"] - measure.dbm(TONE)


# floor frequencies

def test_floor_frequencies_carry_no_product_up_to_order_100():
    frequencies = measure.floor_frequencies(F1, F2)
    assert len(frequencies) == 15
    for freq in frequencies:
        assert measure.product_order(freq, F1, F2) is None
        # half-integer multiples of the spacing, like the tones and every odd-order product
        assert (freq / SPACING) % 1 == pytest.approx(0.5)


def test_floor_frequencies_keep_clear_of_dc_and_second_order_products():
    for freq in measure.floor_frequencies(F1, F2):
        for line in (0.0, SPACING, 2 * F1, F1 + F2, 2 * F2):
            assert abs(freq - line) >= 5 * SPACING


def test_product_orders_near_the_carrier():
    assert measure.product_order(F1, F1, F2) == 1
    assert measure.product_order(2 * F1 - F2, F1, F2) == 3
    assert measure.product_order(3 * F2 - 2 * F1, F1, F2) == 5
    # whole multiples of the spacing near the carrier are reached only above order 100
    for freq in (2.36e9, 2.40e9, 2.44e9, 2.48e9, 2.52e9):
        assert measure.product_order(freq, F1, F2) is None
        assert measure.product_order(freq, F1, F2, most=130) > 100


# floor reading

@pytest.mark.parametrize("planted_dbc", [-100.0, -110.0])
def test_floor_reads_a_planted_line(planted_dbc):
    time = simulator_time()
    line = (TONE * 10 ** (planted_dbc / 20), 114.5 * SPACING)
    assert floor_dbc(time, two_tones(time, lines=[line])) == pytest.approx(planted_dbc, abs=0.3)
    assert measure.two_tone_floor(time, two_tones(time, lines=[line]), F1, F2)["freq"] == pytest.approx(4.58e9)


def test_floor_does_not_see_the_tones_or_odd_order_products():
    time = simulator_time()
    assert floor_dbc(time, two_tones(time)) < -135.0
    assert floor_dbc(time, two_tones(time, im3=3e-2, im5=3e-3)) < -135.0


def test_floor_does_not_see_the_products_of_a_compressing_stage():
    time = simulator_time()
    wave = 0.5 * np.tanh(two_tones(time, im3=0.0, im5=0.0) / 0.5)
    assert measure.im3_dbc(measure.two_tone(time, wave, F1, F2)) > -40.0
    assert floor_dbc(time, wave) < -130.0


def test_floor_sees_a_second_order_product_only_through_its_spread():
    time = simulator_time()
    wave = two_tones(time, lines=[(TONE * 1e-3, F1 + F2)])
    assert -95.0 < floor_dbc(time, wave) < -84.0


def test_floor_shares_the_window_of_two_tone():
    time = simulator_time()
    # a settling step long before the last beat must not reach either reading
    wave = two_tones(time, lines=[(TONE * 1e-5, 114.5 * SPACING)]) + np.where(time < 5e-9, 0.2, 0.0)
    assert floor_dbc(time, wave) == pytest.approx(-100.0, abs=0.3)
    assert measure.two_tone(time, wave, F1, F2) == measure.two_tone(time, two_tones(
        time, lines=[(TONE * 1e-5, 114.5 * SPACING)]), F1, F2)


# printed figures and exit status

def point(tone_dbm=-20.0, im3_dbc=-80.0, floor=-130.0, lower=20.0, knee=None):
    oip3 = tone_dbm - im3_dbc / 2
    return {"tone_dbm": tone_dbm, "im3_dbc": im3_dbc, "floor_dbc": floor, "oip3_dbm": oip3,
            "model_knee_dbm": lower if knee is None else knee, "model_fourier_dbm": lower, "model_dbm": lower,
            "excess_db": lower - oip3}


def printed(lines):
    found = {}
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            found[words[0]] = float(words[2])
    return found


def test_figures_take_the_lower_chain_against_the_transistors():
    powers = {"low": -20.0, "high": -20.2, "im3_low": -100.0, "im3_high": -101.0}
    result = twotone_check.figures(powers, {"dbm": -150.2, "freq": 4.58e9},
                                   {"knee": 20.5, "fourier": 19.5, "lower": 19.5})
    assert result["tone_dbm"] == pytest.approx(-20.2)
    assert result["im3_dbc"] == pytest.approx(-79.8)
    assert result["floor_dbc"] == pytest.approx(-130.0)
    assert result["oip3_dbm"] == pytest.approx(19.7)
    assert result["excess_db"] == pytest.approx(-0.2)


def test_excess_is_the_larger_of_the_two_points():
    lines, status = twotone_check.report({-20.0: point(lower=19.0), 0.0: point(tone_dbm=0.0, im3_dbc=-50.0, lower=25.3)})
    values = printed(lines)
    assert status == 0
    assert values["excess_m20_db"] == pytest.approx(-1.0)
    assert values["excess_0_db"] == pytest.approx(0.3)
    assert values["excess_db"] == pytest.approx(0.3)


def test_every_figure_is_printed_by_point():
    lines, _ = twotone_check.report({-20.0: point(knee=20.4), 0.0: point(tone_dbm=0.0, im3_dbc=-50.0)})
    names = set(printed(lines))
    for name in ("m20", "0"):
        for stem in ("tone_{}_dbm", "im3_{}_dbc", "floor_{}_dbc", "oip3_{}_dbm", "model_knee_{}_dbm",
                     "model_fourier_{}_dbm", "model_{}_dbm", "excess_{}_db"):
            assert stem.format(name) in names
    assert printed(lines)["model_knee_m20_dbm"] == pytest.approx(20.4)


@pytest.mark.parametrize("floor, passes", [(-100.0, True), (-100.5, True), (-99.9, False), (-90.0, False)])
def test_im3_must_stand_20_db_above_the_floor(floor, passes):
    lines, status = twotone_check.report({-20.0: point(im3_dbc=-80.0, floor=floor), 0.0: point(tone_dbm=0.0, im3_dbc=-50.0)})
    assert (status == 0) == passes
    assert ("excess_db" in printed(lines)) == passes
    plain = [line for line in lines if line.startswith("point m20 failed")]
    assert len(plain) == (0 if passes else 1)
    if not passes:
        assert "floor" in plain[0]


def test_a_failed_point_fails_the_bench():
    lines, status = twotone_check.report({-20.0: {"failed": "RuntimeError: ngspice failed"},
                                          0.0: point(tone_dbm=0.0, im3_dbc=-50.0)})
    assert status == 1
    assert "point m20 failed: RuntimeError: ngspice failed" in lines
    assert "excess_db" not in printed(lines)
    assert "excess_0_db" in printed(lines)


def test_a_bias_error_in_a_transient_comes_back_as_a_failed_point(monkeypatch, tmp_path):
    def fails(folder, environment, emf):
        raise BiasError("vdd draws 3.000 mA, outside 50 to 150% of its 20.0 mA budget")

    monkeypatch.setattr(twotone_check, "transient", fails)
    monkeypatch.setattr(twotone_check, "ProcessPoolExecutor", InlinePool)
    found = twotone_check.run_points(tmp_path, {}, Built())
    assert all("BiasError" in outcome["failed"] for outcome in found.values())
    lines, status = twotone_check.report(twotone_check.model_figures(Built(), found))
    assert status == 1


@pytest.mark.parametrize("error", [BiasError("vdd2 draws 2.000 mA, outside 50 to 150% of its 12.1 mA budget"),
                                   RuntimeError("ngspice failed")])
def test_the_model_failing_fails_the_bench(monkeypatch, tmp_path, capsys, error):
    def build(deck):
        raise error

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(model_bench, "build", build)
    assert twotone_check.main() == 1
    text = capsys.readouterr().out
    assert "excess_db" not in text
    assert str(error) in text


def test_the_model_failing_at_one_tone_fails_the_bench(monkeypatch):
    def intercepts(built, tone_dbm):
        raise measure.MeasureError("the drive search found no bracket")

    monkeypatch.setattr(model_bench, "intercepts_at", intercepts)
    powers = {"low": -20.0, "high": -20.0, "im3_low": -100.0, "im3_high": -100.0}
    found = twotone_check.model_figures(Built(), {-20.0: (powers, {"dbm": -150.0, "freq": 4.58e9}),
                                                  0.0: (powers, {"dbm": -150.0, "freq": 4.58e9})})
    lines, status = twotone_check.report(found)
    assert status == 1
    assert "excess_db" not in printed(lines)


def test_drive_lands_the_tone_at_the_ac_gain():
    emf = twotone_check.drive(Built(load=2.0), 0.0)
    assert measure.dbm(2.0 * emf) == pytest.approx(0.0, abs=1e-9)
    assert twotone_check.label(-20.0) == "m20" and twotone_check.label(0.0) == "0"


class Corner:
    def __init__(self, load):
        self.load = load


class Built:
    def __init__(self, load=2.0):
        self.corner = Corner(load)


class InlinePool:
    """Runs each job at once in this process, in place of the worker pool."""

    def __init__(self, max_workers):
        self.workers = max_workers

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def submit(self, function, *arguments):
        return Done(function, arguments)


class Done:
    def __init__(self, function, arguments):
        try:
            self.value, self.error = function(*arguments), None
        except Exception as error:
            self.value, self.error = None, error

    def result(self):
        if self.error is not None:
            raise self.error
        return self.value
