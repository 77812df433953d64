import math

import numpy as np
import pytest

from molpad import measure

F1, F2 = 2.42e9, 2.46e9


def two_tone_wave(tones, im3_low, im3_high, step=2e-12, span=100e-9):
    time = np.arange(0.0, span, step)
    low, high = tones
    wave = (low * np.cos(2 * np.pi * F1 * time) + high * np.cos(2 * np.pi * F2 * time)
            + im3_low * np.cos(2 * np.pi * (2 * F1 - F2) * time) + im3_high * np.cos(2 * np.pi * (2 * F2 - F1) * time))
    return time, wave


def test_dbm_of_three_dbm_tone():
    assert measure.dbm(0.6320) == pytest.approx(3.0, abs=0.01)


def test_gain_counts_twice_the_load_voltage():
    assert measure.gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert measure.gain_db(1.0, 1.0) == pytest.approx(6.0206, abs=1e-3)


def test_tone_amplitude_on_an_uneven_step():
    generator = np.random.default_rng(7)
    time = np.cumsum(generator.uniform(0.5e-12, 3e-12, 8000))
    wave = 0.3 + 0.25 * np.sin(2 * np.pi * 2.44e9 * time + 0.4) + 0.05 * np.sin(2 * np.pi * 4.88e9 * time)
    assert measure.amplitude(time, wave, 2.44e9, 16) == pytest.approx(0.25, rel=2e-4)


def test_known_im3_and_oip3():
    tone, im3 = 0.1, 0.001
    powers = measure.two_tone(*two_tone_wave((tone, tone), im3, im3), F1, F2)
    assert measure.im3_dbc(powers) == pytest.approx(-40.0, abs=0.02)
    assert measure.oip3_dbm(powers) == pytest.approx(measure.dbm(tone) + 20.0, abs=0.02)


@pytest.mark.parametrize("im3_low, im3_high", [(0.001, 0.002), (0.002, 0.001)])
def test_the_worse_product_counts_in_both_orders(im3_low, im3_high):
    powers = measure.two_tone(*two_tone_wave((0.1, 0.1), im3_low, im3_high), F1, F2)
    assert measure.im3_dbc(powers) == pytest.approx(20 * math.log10(0.002 / 0.1), abs=0.02)


@pytest.mark.parametrize("tones", [(0.1, 0.08), (0.08, 0.1)])
def test_the_weaker_tone_counts_in_both_orders(tones):
    powers = measure.two_tone(*two_tone_wave(tones, 0.001, 0.001), F1, F2)
    assert measure.im3_dbc(powers) == pytest.approx(20 * math.log10(0.001 / 0.08), abs=0.02)
    assert measure.oip3_dbm(powers) == pytest.approx(measure.dbm(0.08) - measure.im3_dbc(powers) / 2, abs=0.01)


def test_swapped_tones_give_the_same_intercept():
    straight = measure.two_tone(*two_tone_wave((0.1, 0.09), 0.001, 0.0015), F1, F2)
    swapped = measure.two_tone(*two_tone_wave((0.09, 0.1), 0.0015, 0.001), F1, F2)
    assert measure.oip3_dbm(straight) == pytest.approx(measure.oip3_dbm(swapped), abs=0.01)


def test_intercept_of_low_power_asymptotes():
    drive = np.array([-40.0, -35.0, -30.0])
    assert measure.intercept_dbm(drive, drive + 12.0, 3 * drive + 12.0 - 2 * 20.0) == pytest.approx(32.0, abs=1e-9)


def cubic_output(amplitude, a1=4.0, a3=2.0, step=1e-12):
    time = np.arange(0.0, 16e-9, step)
    drive = amplitude * np.cos(2 * np.pi * 2.44e9 * time)
    return time, a1 * drive - a3 * drive ** 3


def test_known_compression_of_a_cubic():
    small, large = 0.01, 0.4
    gains = [measure.gain_db(measure.amplitude(*cubic_output(x), 2.44e9, 16), x) for x in (small, large)]
    expected = 20 * math.log10(4.0 * large / (4.0 * large - 0.75 * 2.0 * large ** 3)) - 20 * math.log10(
        4.0 * small / (4.0 * small - 0.75 * 2.0 * small ** 3))
    assert measure.compression_db(*gains) == pytest.approx(expected, abs=1e-3)
    assert expected == pytest.approx(0.537, abs=1e-3)


@pytest.mark.parametrize("small, large", [(18.0, 17.4), (17.4, 18.0)])
def test_compression_is_a_magnitude_either_way(small, large):
    assert measure.compression_db(small, large) == pytest.approx(0.6)


def test_truncated_waveform_fails():
    time, wave = cubic_output(0.1)
    with pytest.raises(measure.MeasureError):
        measure.amplitude(time[:3000], wave[:3000], 2.44e9, 16)


def test_garbled_waveform_fails():
    time, wave = cubic_output(0.1)
    wave[500] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.amplitude(time, wave, 2.44e9, 16)
    time, wave = cubic_output(0.1)
    time[900] = time[899]
    with pytest.raises(measure.MeasureError):
        measure.amplitude(time, wave, 2.44e9, 16)


def test_coarse_waveform_fails():
    time = np.arange(0.0, 16e-9, 50e-12)
    with pytest.raises(measure.MeasureError):
        measure.amplitude(time, np.sin(2 * np.pi * 2.44e9 * time), 2.44e9, 16)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "cut.txt").write_text("1e-12 0.1 0.2\n2e-12 0.1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "cut.txt", 3)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "empty.txt", 3)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt", 3)


def test_no_tone_fails():
    with pytest.raises(measure.MeasureError):
        measure.dbm(0.0)
    with pytest.raises(measure.MeasureError):
        measure.gain_db(0.1, 0.0)


def test_two_tone_reads_the_last_beat_on_an_uneven_step():
    generator = np.random.default_rng(11)
    time = np.cumsum(generator.uniform(0.5e-12, 2.5e-12, 24000))
    wave = (0.1 * np.cos(2 * np.pi * F1 * time) + 0.09 * np.cos(2 * np.pi * F2 * time + 0.5)
            + 0.001 * np.cos(2 * np.pi * (2 * F1 - F2) * time + 1.0) + 0.002 * np.cos(2 * np.pi * (2 * F2 - F1) * time))
    # direct correlation over the last 25 ns, 64 points a period of twice the higher tone
    count = 64 * 123
    grid = time[-1] - 25e-9 + 25e-9 * np.arange(count) / count
    samples = np.interp(grid, time, wave)
    powers = measure.two_tone(time, wave, F1, F2)
    for key, freq in (("low", F1), ("high", F2), ("im3_low", 2 * F1 - F2), ("im3_high", 2 * F2 - F1)):
        expected = measure.dbm(abs(2.0 * np.mean(samples * np.exp(-2j * np.pi * freq * grid))))
        assert powers[key] == pytest.approx(expected, abs=1e-9)
    assert measure.im3_dbc(powers) == pytest.approx(20 * math.log10(0.002 / 0.09), abs=0.05)
