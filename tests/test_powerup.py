import numpy as np
import pytest

from molpad import measure, powerup


def first_order(time, final, start, tau):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def test_settling_of_a_first_order_rise():
    time = np.linspace(0, 20e-6, 20001)
    current = first_order(time, 10e-3, 1e-6, 0.5e-6)
    settle, final = powerup.settle_time(time, current, 1e-6, 20e-6)
    assert final == pytest.approx(10e-3, rel=1e-4)
    assert settle == pytest.approx(0.5e-6 * np.log(50), abs=2e-9)


def test_settling_from_zero_against_the_ramped_value():
    time = np.linspace(0, 20e-6, 20001)
    current = first_order(time, 10e-3, 2e-6, 1e-6)
    settle, reached = powerup.settle_from_zero(time, current, 10e-3, 20e-6)
    assert reached
    assert settle == pytest.approx(2e-6 + 1e-6 * np.log(50), abs=2e-9)


def test_a_core_that_never_starts_gives_a_lower_bound():
    time = np.linspace(0, 20e-6, 20001)
    current = first_order(time, 10e-3, 17e-6, 1e-6)
    settle, reached = powerup.settle_from_zero(time, current, 10e-3, 20e-6)
    assert not reached
    assert settle == 20e-6


def test_a_current_still_moving_fails():
    time = np.linspace(0, 20e-6, 20001)
    current = first_order(time, 10e-3, 18e-6, 1e-6)
    with pytest.raises(measure.MeasureError):
        powerup.settle_time(time, current, 1e-6, 20e-6)


def test_missing_run_fails(tmp_path):
    (tmp_path / "powerup_times.txt").write_text("1.1e-06 1.61e-05 0.02 2e-05\n")
    with pytest.raises(measure.MeasureError):
        powerup.main(tmp_path)


def test_short_times_file_fails(tmp_path):
    (tmp_path / "powerup_times.txt").write_text("1.1e-06 1.61e-05\n")
    with pytest.raises(measure.MeasureError):
        powerup.main(tmp_path)
