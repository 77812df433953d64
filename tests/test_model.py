import math

import numpy as np
import pytest
from scipy.special import iv

from molpad import measure, model
from molpad.model import Knee

KNEES = (Knee(0.11, 0.9), Knee(-0.23, -0.4), Knee(0.31, -1.5))
G1 = 0.05


# references the model no longer carries

def knee_current(knees, swing):
    """Current of a knee set alone, K/2·(v - V)² beyond each knee on the side away from the bias."""
    swing = np.asarray(swing, dtype=float)
    total = np.zeros_like(swing)
    for knee in knees:
        V, K = knee.voltage, knee.strength
        if V >= 0:
            total += np.where(swing > V, K / 2 * (swing - V) ** 2, 0.0)
        else:
            total -= np.where(swing < V, K / 2 * (swing - V) ** 2, 0.0)
    return total


def knee_device(knees, swing):
    return G1 * swing + 0.01 * swing ** 2 + knee_current(knees, swing)


def harmonic(current, amplitude, order, points=3000):
    """Signed cosine amplitude of one harmonic of current(A cos θ), by the midpoint rule."""
    theta = 2 * math.pi * (np.arange(points) + 0.5) / points
    samples = current(np.asarray(amplitude, dtype=float)[..., None] * np.cos(theta))
    return 2 * np.mean(samples * np.cos(order * theta), axis=-1)


def knee_third(knees, amplitude):
    """Third harmonic of a knee set, (2/15π)·K·(A² - V²)^(5/2)/A³ for each knee below A.

    The paper's Eq. (4) prints 4/15π, twice the Fourier amplitude.
    """
    total = 0.0
    for knee in knees:
        if amplitude > abs(knee.voltage):
            total += 2 / (15 * math.pi) * knee.strength * (amplitude ** 2 - knee.voltage ** 2) ** 2.5 / amplitude ** 3
    return total


def knee_fundamental(knees, amplitude):
    """Fundamental of a knee set, (K·A²/π)(s - s³/3 - c·θ0) with c = |V|/A, s = sin θ0 and θ0 = acos(c)."""
    amplitude = np.asarray(amplitude, dtype=float)
    total = np.zeros_like(amplitude)
    for knee in knees:
        engaged = amplitude > abs(knee.voltage)
        reach = np.where(engaged, amplitude, 1.0)
        c = np.where(engaged, abs(knee.voltage) / reach, 1.0)
        s = np.sqrt(1 - c ** 2)
        total += np.where(engaged, knee.strength * reach ** 2 / math.pi * (s - s ** 3 / 3 - c * np.arccos(c)), 0.0)
    return total


def two_tone_grid(current, tone, points=512):
    """One tone and the (2, -1) product of current(a cos θ1 + a cos θ2), summed over a grid of both phases."""
    theta = 2 * math.pi * np.arange(points) / points
    swing = tone * (np.cos(theta)[:, None] + np.cos(theta)[None, :])
    coefficient = np.fft.fft2(current(swing)) / points ** 2
    return 2 * coefficient[1, 0].real, 2 * coefficient[2, -1].real


# knees and single tones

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

    assert model.single_tone(cubic, amplitude) == pytest.approx(G1 * amplitude + gm3 * amplitude ** 3 / 8, rel=1e-12)
    third = harmonic(cubic, amplitude, 3)
    assert third == pytest.approx(gm3 * amplitude ** 3 / 24, rel=1e-9)

    stage = model.Stage(G1, gm3=gm3)
    assert stage.fundamental(amplitude) == pytest.approx(harmonic(cubic, amplitude, 1), rel=1e-12)
    assert stage.fundamental(amplitude) / (G1 * amplitude) == pytest.approx(1 + gm3 * amplitude ** 2 / (8 * G1), rel=1e-12)

    # IM3 of two tones of amplitude a each, from the grid and from the envelope
    assert two_tone_grid(cubic, amplitude)[1] == pytest.approx(3 * third, rel=1e-9)
    assert model.two_tone_envelope(stage.fundamental, amplitude)["im3_low"] == pytest.approx(3 * third, rel=1e-9)


def test_one_knee_at_half_the_amplitude():
    knees, amplitude = (Knee(0.1, 2.0),), 0.2
    change = model.knee_fundamental(knees, amplitude)
    third = knee_third(knees, amplitude)
    assert change / third == pytest.approx(1.9387, abs=1e-3)

    assert change == pytest.approx(harmonic(lambda swing: knee_current(knees, swing), amplitude, 1), rel=1e-6)
    assert third == pytest.approx(harmonic(lambda swing: knee_current(knees, swing), amplitude, 3), rel=1e-6)
    assert change == pytest.approx(model.single_tone(lambda swing: knee_current(knees, swing), amplitude), rel=1e-6)


def test_knee_fundamental_on_both_sides_of_the_bias():
    amplitude = np.linspace(0.01, 0.45, 23)
    assert model.knee_fundamental(KNEES, amplitude) == pytest.approx(knee_fundamental(KNEES, amplitude),
                                                                     rel=1e-12, abs=1e-15)
    assert model.knee_fundamental(KNEES, amplitude) == pytest.approx(
        harmonic(lambda swing: knee_current(KNEES, swing), amplitude, 1), rel=1e-6, abs=1e-12)


def test_two_tones_engage_a_knee_from_half_its_voltage():
    knees = (Knee(0.1, 2.0),)
    tone = 0.07
    assert knee_third(knees, tone) == 0.0
    assert model.knee_fundamental(knees, tone) == 0.0
    assert abs(harmonic(lambda swing: knee_device(knees, swing), tone, 3)) < 1e-15

    im3 = two_tone_grid(lambda swing: knee_device(knees, swing), tone)[1]
    assert im3 > 1e-2 * G1 * tone
    envelope = model.two_tone_envelope(model.Stage(G1, knees).fundamental, tone)
    assert envelope["im3_low"] == pytest.approx(im3, rel=1e-6)


def test_exponential_device_against_bessel_functions():
    scale, slope = 1e-4, 0.026
    swing = np.arange(-0.2, 0.2 + 5e-4, 1e-3)
    sweep = model.Sweep(swing, scale * np.exp(swing / slope))
    stage = model.SweptStage(sweep)
    for amplitude in (0.02, 0.05, 0.1):
        assert sweep.fundamental(amplitude) == pytest.approx(2 * scale * iv(1, amplitude / slope), rel=1e-6)
        assert stage.fundamental(amplitude) == pytest.approx(2 * scale * iv(1, amplitude / slope), rel=1e-6)
        assert harmonic(sweep.current_at, amplitude, 3) == pytest.approx(2 * scale * iv(3, amplitude / slope), rel=1e-6)
    assert stage.g1 == pytest.approx(scale / slope, rel=1e-4)
    assert stage.gm3 == pytest.approx(scale / slope ** 3, rel=2e-3)


def test_two_knees_in_both_orders():
    near, far = Knee(-0.08, 0.6), Knee(0.15, -1.1)
    amplitude = np.linspace(0.02, 0.3, 15)
    straight = model.Stage(G1, (near, far), gm3=0.3, corner=0.1, beta=3.0)
    swapped = model.Stage(G1, (far, near), gm3=0.3, corner=0.1, beta=3.0)
    assert straight.knees == swapped.knees == (near, far)
    assert np.array_equal(straight.fundamental(amplitude), swapped.fundamental(amplitude))
    for tone in (0.05, 0.1):
        assert (model.two_tone_envelope(straight.fundamental, tone)
                == model.two_tone_envelope(swapped.fundamental, tone))


def test_grid_and_envelope_agree_for_a_knee_set():
    stage = model.Stage(G1, KNEES)
    for tone in (0.05, 0.1, 0.2):
        tone_grid, im3_grid = two_tone_grid(lambda swing: knee_device(KNEES, swing), tone)
        envelope = model.two_tone_envelope(stage.fundamental, tone)
        assert envelope["low"] == pytest.approx(tone_grid, rel=1e-6)
        assert envelope["im3_low"] == pytest.approx(im3_grid, rel=1e-6)
        assert envelope["im3_high"] == pytest.approx(im3_grid, rel=1e-6)


# damping of the bias-point term

@pytest.mark.parametrize("beta", [1.5, 3.0, 5.5])
def test_damping_at_its_corner(beta):
    corner, gm3 = 0.09, -0.7
    assert model.damping(corner, corner, beta) == pytest.approx(2.0, rel=1e-15)
    assert model.damping(2 * corner, corner, beta) == pytest.approx(1 + 2 ** beta, rel=1e-14)
    assert model.damping(corner / 2, corner, beta) == pytest.approx(1 + 2 ** -beta, rel=1e-14)
    assert model.damping(0.0, corner, beta) == 1.0

    undamped = gm3 * corner ** 3 / 8
    assert model.damped_fundamental(gm3, corner) == pytest.approx(undamped, rel=1e-15)
    assert model.damped_fundamental(gm3, corner, corner, beta) == pytest.approx(undamped / 2, rel=1e-14)
    assert model.damped_fundamental(gm3, 2 * corner, corner, beta) == pytest.approx(
        8 * undamped / (1 + 2 ** beta), rel=1e-14)


def test_stage_fundamental_is_damped():
    corner, beta, gm3 = 0.09, 3.0, -0.7
    knees = (Knee(0.06, 0.5), Knee(-0.12, 0.8))
    stage = model.Stage(G1, knees, gm3, corner, beta)
    amplitude = np.array([corner / 2, corner, 2 * corner])
    expected = (G1 * amplitude + knee_fundamental(knees, amplitude)
                + gm3 * amplitude ** 3 / 8 / np.array([1 + 2 ** -beta, 2, 1 + 2 ** beta]))
    assert stage.fundamental(amplitude) == pytest.approx(expected, rel=1e-12)
    assert stage.fundamental(corner) / (G1 * corner) == pytest.approx(1 + gm3 * corner ** 2 / 16 / G1
                                               + knee_fundamental(knees, corner) / (G1 * corner), rel=1e-12)

    # two tones a each through the damped cubic alone, φ-averaged by a separate rule
    plain = model.Stage(G1, gm3=gm3, corner=corner, beta=beta)
    phi = 2 * math.pi * np.arange(1000) / 1000
    for tone in (corner / 4, corner / 2, corner):
        envelope = tone * np.abs(1 + np.exp(1j * phi))
        damped = gm3 * envelope ** 2 / 8 / (1 + (envelope / corner) ** beta)
        im3 = tone * np.mean(damped * (1 + np.exp(1j * phi)) * np.exp(1j * phi)).real
        assert model.two_tone_envelope(plain.fundamental, tone)["im3_low"] == pytest.approx(im3, rel=1e-6)


def test_damping_needs_both_its_corner_and_beta():
    with pytest.raises(model.ModelError):
        model.Stage(G1, gm3=0.3, beta=3.0)
    with pytest.raises(model.ModelError):
        model.Stage(G1, gm3=0.3, corner=0.1)


# damping fit against a fundamental written out in closed form

FIT_KNEES = (Knee(0.12, -0.5), Knee(-0.2, 0.3))
FIT_TONES = np.geomspace(0.02, 0.15, 9)


def closed_fundamental(knees, gm3, corner, beta):
    def fundamental(amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        return (G1 * amplitude + knee_fundamental(knees, amplitude)
                + gm3 * amplitude ** 3 / 8 / (1 + (amplitude / corner) ** beta))
    return fundamental


def envelope_im3(fundamental, tone, points=1000):
    phi = 2 * math.pi * np.arange(points) / points
    envelope = tone * (1 + np.exp(1j * phi))
    magnitude = np.abs(envelope)
    safe = np.where(magnitude > 0, magnitude, 1.0)
    output = np.where(magnitude > 0, fundamental(safe) / safe, 0.0) * envelope
    return np.mean(output * np.exp(1j * phi)).real


@pytest.mark.parametrize("knees, gm3, corner, beta", [
    (FIT_KNEES, 0.4, 0.09, 3.5),
    ((), -0.4, 0.09, 3.5),
    ((Knee(0.15, -0.8),), 0.6, 0.06, 2.5),
])
def test_damping_fit_recovers_its_corner_and_beta(knees, gm3, corner, beta):
    exact = closed_fundamental(knees, gm3, corner, beta)
    found_corner, found_beta = model.fit_damping(knees, gm3, exact, FIT_TONES)
    assert found_corner == pytest.approx(corner, rel=1e-4)
    assert found_beta == pytest.approx(beta, abs=1e-3)

    # IM3 of the fitted stage within 0.01 dB of the closed form's at every tone
    stage = model.Stage(G1, knees, gm3, found_corner, found_beta)
    for tone in FIT_TONES:
        fitted = model.two_tone_envelope(stage.fundamental, tone)["im3_low"]
        assert 20 * math.log10(abs(fitted / envelope_im3(exact, tone))) == pytest.approx(0.0, abs=0.01)


@pytest.mark.xfail(strict=True, reason="fit_damping returns β pinned at its upper bound instead of raising, "
                                       "so a damping that the fit can't reach passes as fitted")
def test_damping_fit_refuses_a_beta_beyond_its_range():
    exact = closed_fundamental(FIT_KNEES, 0.4, 0.09, 20.0)
    with pytest.raises(model.ModelError):
        model.fit_damping(FIT_KNEES, 0.4, exact, FIT_TONES)


def test_damping_fit_raises_on_bad_input():
    exact = closed_fundamental(FIT_KNEES, 0.4, 0.09, 3.5)
    with pytest.raises(model.ModelError):
        model.fit_damping(FIT_KNEES, 0.0, exact, FIT_TONES)
    with pytest.raises(model.ModelError):
        model.fit_damping(FIT_KNEES, 0.4, exact, FIT_TONES[:2])
    with pytest.raises(model.ModelError):
        model.fit_damping(FIT_KNEES, 0.4, lambda amplitude: np.full(np.shape(amplitude), np.nan), FIT_TONES)


def test_extra_gain_factor():
    plain = model.Stage(G1, KNEES)
    damped = model.Stage(G1, KNEES, extra=lambda amplitude: 1 - 0.5 * amplitude)
    assert damped.fundamental(0.2) == pytest.approx(0.9 * plain.fundamental(0.2), rel=1e-12)


# chains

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


# Both stages of this chain are nonlinear and the couplings and the AC gain all
# differ, so a coupling used in the wrong place, a scale taken twice or a gain
# left out each move the tones and products by well over a dB.
FIRST = dict(g1=0.02, gm3=-0.3)
SECOND = dict(g1=0.04, gm3=0.5, knees=(Knee(0.15, -0.6), Knee(-0.2, 0.4)))
K_IN, K_MID, K_OUT, AC_GAIN = 0.4, 150.0, 60.0, 2.2


def first_curve(swing):
    return FIRST["g1"] * swing + FIRST["gm3"] * swing ** 3 / 6


def second_curve(swing):
    return SECOND["g1"] * swing + SECOND["gm3"] * swing ** 3 / 6 + knee_current(SECOND["knees"], swing)


def mixed_chain():
    first = model.Stage(FIRST["g1"], gm3=FIRST["gm3"])
    second = model.Stage(SECOND["g1"], SECOND["knees"], SECOND["gm3"])
    return model.Chain(first, second, K_IN, K_MID, K_OUT, gain=AC_GAIN)


def output_scale():
    """Load volts per ampere of the second stage, set so that the small-signal gain is the AC gain."""
    return AC_GAIN / (K_IN * FIRST["g1"] * K_MID * SECOND["g1"])


def first_zone(samples):
    """Lines n1·ω1 + n2·ω2 with n1 + n2 = ±1 of a waveform on a grid of both tone phases, an ideal band-pass."""
    points = samples.shape[0]
    order = np.rint(np.fft.fftfreq(points) * points)
    keep = np.abs(order[:, None] + order[None, :]) == 1
    return np.fft.ifft2(np.fft.fft2(samples) * keep).real


def band_passed_tones(emf, points=512):
    """Two tones of EMF amplitude emf each through both memoryless curves, band-passed after each, in dBm."""
    theta = 2 * math.pi * np.arange(points) / points
    source = emf * (np.cos(theta)[:, None] + np.cos(theta)[None, :])
    middle = first_zone(first_curve(K_IN * source))
    load = output_scale() * first_zone(second_curve(K_MID * middle))
    coefficient = np.fft.fft2(load) / points ** 2
    lines = {"low": (1, 0), "high": (0, 1), "im3_low": (2, -1), "im3_high": (-1, 2)}
    return {key: measure.dbm(2 * abs(coefficient[index])) for key, index in lines.items()}


def band_passed_output(emf):
    middle = harmonic(first_curve, K_IN * emf, 1)
    return output_scale() * harmonic(second_curve, K_MID * middle, 1)


@pytest.mark.parametrize("emf", [0.05, 0.12])
def test_chain_against_band_passed_curves(emf):
    chain = mixed_chain()
    assert chain.small_gain == pytest.approx(AC_GAIN, rel=1e-15)

    expected = band_passed_tones(emf)
    powers = chain.two_tone(emf)
    for key in expected:
        assert powers[key] == pytest.approx(expected[key], abs=1e-5)

    assert chain.output(emf) == pytest.approx(band_passed_output(emf), rel=1e-7)
    assert chain.gain_change_db(emf) == pytest.approx(20 * math.log10(band_passed_output(emf) / (AC_GAIN * emf)),
                                                      abs=1e-6)


def test_chain_gain_is_the_ac_gain_at_small_drive():
    chain = mixed_chain()
    emf = 1e-4
    assert chain.output(emf) == pytest.approx(AC_GAIN * emf, rel=1e-5)
    assert measure.dbm(chain.output(chain.drive(-40.0))) == pytest.approx(-40.0, abs=1e-6)
    assert chain.drive(-40.0) == pytest.approx(model.peak(-40.0) / AC_GAIN, rel=1e-4)


# gain steps and mismatch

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


# bad sweeps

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
        sweep.fundamental(0.31)
    with pytest.raises(model.ModelError):
        model.SweptStage(sweep).fundamental(0.31)


def test_bound_adds_the_stages_products_in_magnitude():
    # the two products cancel in the whole chain and add in the bound
    chain = model.Chain(model.Stage(1.0, gm3=0.004), model.Stage(1.0, gm3=-0.004), k_in=1.0, k_mid=1.0, k_out=1.0)
    tone = model.peak(-20.0)
    bound = -20.0 + (-20.0 - measure.dbm(2 * 0.004 * tone ** 3 / 8)) / 2
    assert chain.bound_intercept(-20.0) == pytest.approx(bound, abs=0.01)
    assert chain.intercepts(-20.0, -20.0)[1][0] > bound + 20

    alone = chain.alone(1)
    assert alone.first.gm3 == 0 and alone.second is chain.second and alone.small_gain == chain.small_gain


def test_damping_fit_out_of_evaluations_keeps_its_last_point(monkeypatch):
    exact = closed_fundamental(FIT_KNEES, 0.4, 0.09, 3.5)
    monkeypatch.setattr(model, "DAMPING_EVALUATIONS", 2)
    corner, beta = model.fit_damping(FIT_KNEES, 0.4, exact, FIT_TONES)
    assert math.isfinite(corner) and model.BETA_LOW <= beta <= model.BETA_HIGH
