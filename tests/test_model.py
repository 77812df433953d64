import math

import numpy as np
import pytest
from scipy.special import iv

from molpad import measure, model
from molpad.model import Knee

KNEES = (Knee(0.11, 0.9), Knee(-0.23, -0.4), Knee(0.31, -1.5))
G1 = 0.05


def knee_device(knees, swing):
    return G1 * swing + 0.01 * swing ** 2 + model.knee_current(knees, swing)


def test_knees_of_a_known_piecewise_linear_gm1():
    swing = np.linspace(-0.5, 0.5, 401)
    fit = model.Sweep(swing, knee_device(KNEES, swing)).knees()
    assert [knee.voltage for knee in fit.knees] == pytest.approx([0.11, -0.23, 0.31], abs=1e-3)
    assert [knee.strength for knee in fit.knees] == pytest.approx([0.9, -0.4, -1.5], rel=0.01)
    assert fit.g1 == pytest.approx(G1, rel=1e-3)


@pytest.mark.parametrize("gm3", [0.4, -0.4])
def test_cubic(gm3):
    amplitude = 0.1

    def cubic(swing):
        return G1 * swing + gm3 * swing ** 3 / 6

    fundamental, third = model.single_tone(cubic, amplitude)
    assert third == pytest.approx(gm3 * amplitude ** 3 / 24, rel=1e-9)
    assert fundamental - G1 * amplitude == pytest.approx(gm3 * amplitude ** 3 / 8, rel=1e-9)

    stage = model.Stage(G1, gm3=gm3)
    assert stage.third(amplitude) == pytest.approx(third, rel=1e-9)
    assert stage.gain(amplitude) == pytest.approx(1 + gm3 * amplitude ** 2 / (8 * G1), rel=1e-12)

    # IM3 of two tones of amplitude a each, from the grid and from the envelope
    assert model.two_tone_grid(cubic, amplitude)[1] == pytest.approx(3 * third, rel=1e-9)
    assert model.two_tone_envelope(stage.fundamental, amplitude)["im3_low"] == pytest.approx(3 * third, rel=1e-9)


def test_one_knee_at_half_the_amplitude():
    knees, amplitude = (Knee(0.1, 2.0),), 0.2
    change = model.knee_fundamental(knees, amplitude)
    third = model.knee_third(knees, amplitude)
    assert change / third == pytest.approx(1.9387, abs=1e-3)

    fundamental, fourier_third = model.single_tone(lambda swing: model.knee_current(knees, swing), amplitude)
    assert change == pytest.approx(fundamental, rel=1e-6)
    assert third == pytest.approx(fourier_third, rel=1e-6)


def test_two_tones_engage_a_knee_from_half_its_voltage():
    knees = (Knee(0.1, 2.0),)
    tone = 0.07
    assert model.knee_third(knees, tone) == 0.0
    assert abs(model.single_tone(lambda swing: knee_device(knees, swing), tone)[1]) < 1e-15

    im3 = model.two_tone_grid(lambda swing: knee_device(knees, swing), tone)[1]
    assert im3 > 1e-2 * G1 * tone
    envelope = model.two_tone_envelope(model.Stage(G1, knees).fundamental, tone)
    assert envelope["im3_low"] == pytest.approx(im3, rel=1e-6)


def test_exponential_device_against_bessel_functions():
    scale, slope = 1e-4, 0.026
    swing = np.arange(-0.2, 0.2 + 5e-4, 1e-3)
    sweep = model.Sweep(swing, scale * np.exp(swing / slope))
    stage = model.SweptStage(sweep)
    for amplitude in (0.02, 0.05, 0.1):
        assert stage.fundamental(amplitude) == pytest.approx(2 * scale * iv(1, amplitude / slope), rel=1e-6)
        assert stage.third(amplitude) == pytest.approx(2 * scale * iv(3, amplitude / slope), rel=1e-6)
    assert stage.g1 == pytest.approx(scale / slope, rel=1e-4)
    assert stage.gm3 == pytest.approx(scale / slope ** 3, rel=2e-3)


def test_two_knees_in_both_orders():
    near, far = Knee(-0.08, 0.6), Knee(0.15, -1.1)
    amplitude = np.linspace(0.02, 0.3, 15)
    straight = model.Stage(G1, (near, far), gm3=0.3, beta=3.0)
    swapped = model.Stage(G1, (far, near), gm3=0.3, beta=3.0)
    assert straight.v1 == swapped.v1 == -0.08
    assert np.array_equal(straight.fundamental(amplitude), swapped.fundamental(amplitude))
    assert np.array_equal(straight.third(amplitude), swapped.third(amplitude))


def test_grid_and_envelope_agree_for_a_knee_set():
    stage = model.Stage(G1, KNEES)
    for tone in (0.05, 0.1, 0.2):
        tone_grid, im3_grid = model.two_tone_grid(lambda swing: knee_device(KNEES, swing), tone)
        envelope = model.two_tone_envelope(stage.fundamental, tone)
        assert envelope["low"] == pytest.approx(tone_grid, rel=1e-6)
        assert envelope["im3_low"] == pytest.approx(im3_grid, rel=1e-6)
        assert envelope["im3_high"] == pytest.approx(im3_grid, rel=1e-6)


def test_beta_fit_recovers_its_beta():
    knees, gm3 = (Knee(0.08, -0.5), Knee(-0.15, 0.3)), 0.4
    amplitudes = model.beta_amplitudes(0.08)
    target = model.combined_third(knees, gm3, 3.5, amplitudes)
    assert model.fit_beta(knees, gm3, amplitudes, target) == pytest.approx(3.5, abs=1e-4)
    with pytest.raises(model.ModelError):
        model.fit_beta(knees, gm3, amplitudes, model.combined_third(knees, gm3, 20.0, amplitudes))


def test_extra_gain_factor():
    plain = model.Stage(G1, KNEES)
    damped = model.Stage(G1, KNEES, extra=lambda amplitude: 1 - 0.5 * amplitude)
    assert damped.fundamental(0.2) == pytest.approx(0.9 * plain.fundamental(0.2), rel=1e-12)


def cubic_chain(gm3, where):
    cubic, linear = model.Stage(1.0, gm3=gm3), model.Stage(1.0)
    stages = (cubic, linear) if where == "first" else (linear, cubic)
    return model.Chain(*stages, k_in=1.0, k_mid=1.0, k_out=1.0)


@pytest.mark.parametrize("where", ["first", "second"])
@pytest.mark.parametrize("gm3", [0.04, -0.04])
def test_chain_of_one_cubic_stage(gm3, where):
    chain = cubic_chain(gm3, where)
    emf = 1.5
    assert chain.gain_change_db(emf) == pytest.approx(20 * math.log10(1 + gm3 * emf ** 2 / 8), abs=1e-9)

    powers = chain.two_tone(emf)
    assert powers["low"] == pytest.approx(measure.dbm(emf + 3 * gm3 * emf ** 3 / 8), abs=1e-6)
    assert powers["im3_low"] == pytest.approx(measure.dbm(abs(gm3) * emf ** 3 / 8), abs=1e-6)
    assert powers["im3_high"] == pytest.approx(powers["im3_low"], abs=1e-6)

    assert measure.dbm(chain.output(chain.drive(3.0))) == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("gm3", [0.004, -0.004])
def test_intercept_of_a_pure_cubic(gm3):
    # OIP3 amplitude g1·sqrt(4·g1/(3·|gm3|/6)) is 44.7 V, 40 dBm, so compression
    # at 0 dBm a tone moves the single-point intercept by under 0.005 dB
    textbook = measure.dbm(math.sqrt(8 / abs(gm3)))
    powers, intercepts = cubic_chain(gm3, "second").intercepts()
    assert powers[0] == -20.0 and powers[-1] == 0.0 and powers.size == 41
    assert intercepts == pytest.approx(np.full(41, textbook), abs=0.01)
    assert cubic_chain(gm3, "second").intercept_dbm() == pytest.approx(np.min(intercepts), abs=1e-9)


def test_nominal_steps():
    steps = model.nominal_steps_db()
    assert steps[0] == pytest.approx(20 * math.log10(15 / 12), abs=1e-12)
    totals = [12, 15, 19, 24, 30, 38, 48, 60]
    assert steps == pytest.approx([20 * math.log10(b / a) for a, b in zip(totals, totals[1:])], abs=1e-12)


def test_step_sigma_from_the_segments():
    mismatch = (0.0039, 0.005)
    areas = model.segment_areas()
    sigmas = model.step_sigmas_db(areas, 8.0, mismatch=mismatch)
    assert model.step_sigmas_db(4 * areas, 8.0, mismatch=mismatch) == pytest.approx(sigmas / 2, rel=1e-12)

    # equal sigma per unit area gives u_k/(S_k·S_(k-1)) for the variance of the ratio
    unit = math.hypot(8.0 * 0.0039, 0.005) / math.sqrt(4.0 * 0.2)
    assert sigmas[0] == pytest.approx(20 / math.log(10) * unit * math.sqrt(3 / (15 * 12)), rel=1e-12)


def test_kit_mismatch_parameters():
    assert model.kit_mismatch() == (0.0039, 0.005)
    with pytest.raises(model.ModelError):
        model.kit_mismatch(kit="nokit")


SWING = np.linspace(-0.3, 0.3, 61)


@pytest.mark.parametrize("swing, current", [
    (None, None),
    ([], []),
    (SWING, np.where(SWING > 0.1, np.nan, SWING)),
    (SWING[::-1], SWING),
    (SWING[:10], SWING[:10]),
    (SWING, SWING[:-1]),
    (SWING, ["x"] * SWING.size),
    (np.vstack([SWING, SWING]), np.vstack([SWING, SWING])),
    (SWING + 0.5, SWING),
])
def test_bad_sweep_raises(swing, current):
    with pytest.raises(measure.MeasureError):
        model.Sweep(swing, current)
    with pytest.raises(measure.MeasureError):
        model.fit_knees(swing, current)


def test_missing_or_garbled_sweep_file_raises(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.Sweep.read(tmp_path / "missing.txt", bias=0.6)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.5 1e-3\n0.6 oops\n0.7 3e-3\n")
    with pytest.raises(measure.MeasureError):
        model.Sweep.read(garbled, bias=0.6)


def test_amplitude_beyond_the_sweep_raises():
    sweep = model.Sweep(SWING, G1 * SWING)
    with pytest.raises(model.ModelError):
        sweep.harmonics(0.31)
