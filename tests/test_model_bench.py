import math

import numpy as np
import pytest

from molpad import gmsweep, measure, model, model_bench, search

# A corner whose couplings all differ, so that a coupling taken from the wrong
# stage or the wrong node moves the core's gate amplitude.
CORNER = gmsweep.Corner(levels={}, gains_db=[0.0] * 8, gate=0.4, tank=0.7, main=1.0, aux=0.3, drain=2.0, load=3.0)
GAIN_G1 = 0.02
CORE_G1 = 0.05
SWING = np.linspace(-0.5, 0.5, 1001)
LOAD_PER_AMPERE = CORNER.load / (CORE_G1 * CORNER.main)


def cubic_sweep(g1, gm3):
    return model.Sweep(SWING, g1 * SWING + gm3 * SWING ** 3 / 6)


def core_gate(load_volts, gm3, tones):
    """Core gate amplitude of each tone at which each gives load_volts out, the least positive root.

    One tone a through g1·v + gm3·v³/6 gives g1·a + gm3·a³/8, and each of two
    tones a gives g1·a + 3·gm3·a³/8.
    """
    cubic = {1: gm3 / 8, 2: 3 * gm3 / 8}[tones]
    roots = np.roots([cubic, 0.0, CORE_G1, -load_volts / LOAD_PER_AMPERE])
    return min(root.real for root in roots if abs(root.imag) < 1e-12 and root.real > 0)


def cubic_intercept_dbm(tone_dbm, gm3):
    """Single-point intercept of two equal tones through a linear gain stage and a cubic core.

    Each product of two tones a through g1·v + gm3·v³/6 is gm3·a³/8, and the
    load takes tones and products at the same volts per ampere.
    """
    tone = model.peak(tone_dbm)
    product = LOAD_PER_AMPERE * abs(gm3) * core_gate(tone, gm3, 2) ** 3 / 8
    return measure.dbm(math.sqrt(tone ** 3 / product))


def bench_built(knee_gm3, fourier_gm3):
    """Both of the bench's chains on the synthetic corner, the knee chain from a Stage, the other from a swept cubic."""
    first = model.Stage(GAIN_G1)
    knee = model_bench.chain(CORNER, first, model.Stage(CORE_G1, gm3=knee_gm3))
    fourier = model_bench.chain(CORNER, first, model.SweptStage(cubic_sweep(CORE_G1, fourier_gm3)))
    return model_bench.Built(CORNER, (first, knee.second), knee, fourier, (0.0,) * 5, (0.0,) * 5, {})


# the bench's chain

def test_bench_chain_takes_the_corner_couplings():
    chain = model_bench.chain(CORNER, model.Stage(GAIN_G1), model.Stage(CORE_G1))
    assert chain.k_in == CORNER.gate
    assert chain.k_mid == pytest.approx(CORNER.main / (GAIN_G1 * CORNER.gate), rel=1e-12)
    assert chain.k_out == pytest.approx(CORNER.load / (CORE_G1 * CORNER.main), rel=1e-12)
    assert chain.small_gain == pytest.approx(CORNER.load, rel=1e-12)
    assert chain.output(0.01) == pytest.approx(CORNER.load * 0.01, rel=1e-12)


@pytest.mark.parametrize("tone_dbm", [-20.0, -6.0, 0.0])
def test_bench_chain_intercept_of_a_cubic_sweep(tone_dbm):
    built = bench_built(-0.3, -0.6)
    found = model_bench.intercepts_at(built, tone_dbm)
    assert found["knee"] == pytest.approx(cubic_intercept_dbm(tone_dbm, -0.3), abs=1e-6)
    assert found["fourier"] == pytest.approx(cubic_intercept_dbm(tone_dbm, -0.6), abs=1e-6)
    assert found["lower"] == pytest.approx(cubic_intercept_dbm(tone_dbm, -0.6), abs=1e-6)


def test_intercepts_take_the_lower_chain_at_each_power():
    # the compressing knee chain falls with power and the expanding Fourier
    # chain rises, so the lower of the two changes sides within the range
    built = bench_built(-0.3, 0.33)
    powers = np.arange(-20.0, 0.1, 4.0)
    knee = np.array([cubic_intercept_dbm(power, -0.3) for power in powers])
    fourier = np.array([cubic_intercept_dbm(power, 0.33) for power in powers])
    assert np.any(knee < fourier) and np.any(fourier < knee)

    found = model_bench.intercepts(built, -20.0, 0.0, 4.0)
    assert found["powers"] == pytest.approx(powers, abs=1e-12)
    assert found["knee"] == pytest.approx(knee, abs=1e-6)
    assert found["fourier"] == pytest.approx(fourier, abs=1e-6)
    assert found["lower"] == pytest.approx(np.minimum(knee, fourier), abs=1e-6)
    assert found["oip3_dbm"] == pytest.approx(np.min(np.minimum(knee, fourier)), abs=1e-6)
    assert found["gap_db"] == pytest.approx(np.max(np.abs(knee - fourier)), abs=1e-6)


# agreement at 3 dBm out

def test_agreement_against_the_large_drive_gain():
    gm3 = -0.3
    built = bench_built(gm3, gm3)
    tone = model.peak(search.TARGET_DBM)
    drive = core_gate(tone, gm3, 1) / CORNER.main
    gain3 = 20 * math.log10(2 * tone / drive)

    small, large = {"gain_db": 12.0}, {"gain_db": 15.0}
    agreed = model_bench.agreement(built.knee, small, large)
    assert agreed["gain3_model_db"] == pytest.approx(gain3, abs=1e-9)
    assert agreed["change_model_db"] == pytest.approx(20 * math.log10(tone / (CORNER.load * drive)), abs=1e-9)
    assert agreed["agree_db"] == pytest.approx(abs(gain3 - 15.0), abs=1e-9)
    assert agreed["gain3_tran_db"] == 15.0
    assert agreed["change_tran_db"] == pytest.approx(3.0, abs=1e-12)


# dynamic term

@pytest.mark.parametrize("per_volt2_db, per_volt2_deg", [(2.5, 0.0), (-1.2, -40.0)])
def test_dynamic_factor(per_volt2_db, per_volt2_deg):
    factor = model_bench.dynamic_factor(per_volt2_db, per_volt2_deg)
    amplitude = np.array([0.0, 0.1, 0.3])
    assert 20 * np.log10(np.abs(factor(amplitude))) == pytest.approx(per_volt2_db * amplitude ** 2, abs=1e-12)
    assert np.degrees(np.angle(factor(amplitude))) == pytest.approx(per_volt2_deg * amplitude ** 2, abs=1e-12)

    stage = model.Stage(CORE_G1, gm3=-0.3, extra=factor)
    expected = ((CORE_G1 * 0.3 - 0.3 * 0.3 ** 3 / 8) * 10 ** (per_volt2_db * 0.09 / 20)
                * np.exp(1j * np.radians(per_volt2_deg) * 0.09))
    assert stage.fundamental(0.3) == pytest.approx(expected, rel=1e-12)


def synthetic_block(g1, gm3, per_volt2_db, per_volt2_deg, amplitudes=(0.02, 0.16)):
    """Input and output phasors of a block whose gm is a cubic curve's times the term, at a phase of 30 degrees."""
    def swept(amplitude):
        return g1 + gm3 * amplitude ** 2 / 8

    turn = np.exp(1j * np.radians(30.0))
    return [(turn * a, turn * a * swept(a) * 10 ** (per_volt2_db * a ** 2 / 20)
             * np.exp(1j * np.radians(per_volt2_deg) * a ** 2)) for a in amplitudes]


@pytest.mark.parametrize("per_volt2_db, per_volt2_deg", [(1.5, 20.0), (-0.8, -300.0), (0.0, 0.0)])
def test_dynamic_term_of_a_synthetic_block(monkeypatch, per_volt2_db, per_volt2_deg):
    gm3 = -0.4
    core = cubic_sweep(CORE_G1, gm3)
    small, large = 0.02, 0.16
    block = synthetic_block(CORE_G1, gm3, per_volt2_db, per_volt2_deg, (small, large))
    deck, corner = object(), object()

    def block_points(given_deck, given_corner):
        assert given_deck is deck and given_corner is corner
        return block

    monkeypatch.setattr(model_bench, "block_points", block_points)
    term, phase, block_db, swept_db, gate = model_bench.dynamic_term(deck, corner, core)
    swept_change = 20 * math.log10((CORE_G1 + gm3 * large ** 2 / 8) / (CORE_G1 + gm3 * small ** 2 / 8))
    assert term == pytest.approx(per_volt2_db, abs=1e-9)
    assert phase == pytest.approx(per_volt2_deg, abs=1e-9)
    assert swept_db == pytest.approx(swept_change, abs=1e-10)
    assert block_db == pytest.approx(swept_change + per_volt2_db * (large ** 2 - small ** 2), abs=1e-10)
    assert gate == pytest.approx(large, rel=1e-12)


# the whole build on the synthetic corner, with its runs replaced

def test_build_carries_each_term_on_its_own_stage(monkeypatch):
    gain_gm3, core_gm3 = -0.05, -0.3
    gain_term, core_term = (-2.0, -30.0), (1.5, 10.0)
    swept = {"gain_stage": cubic_sweep(GAIN_G1, gain_gm3), "core_sum": cubic_sweep(CORE_G1, core_gm3)}
    monkeypatch.setattr(gmsweep, "corner_run", lambda deck: CORNER)
    monkeypatch.setattr(gmsweep, "sweeps", lambda deck, corner: swept)
    monkeypatch.setattr(model_bench, "block_points", lambda deck, corner: synthetic_block(CORE_G1, core_gm3, *core_term))
    monkeypatch.setattr(model_bench, "gain_points",
                        lambda deck, corner: synthetic_block(GAIN_G1, gain_gm3, *gain_term, (0.01, 0.08)))
    built = model_bench.build(None)

    assert built.corner is CORNER and built.swept is swept
    assert built.term[:2] == pytest.approx(core_term, abs=1e-9)
    assert built.gain[:2] == pytest.approx(gain_term, abs=1e-9)
    first, second = built.stages

    def factor(term, amplitude):
        return 10 ** (term[0] * amplitude ** 2 / 20) * np.exp(1j * np.radians(term[1]) * amplitude ** 2)

    assert first.extra(0.2) == pytest.approx(factor(gain_term, 0.2), rel=1e-12)
    assert second.extra(0.2) == pytest.approx(factor(core_term, 0.2), rel=1e-12)
    assert (first.g1, first.gm3) == pytest.approx((GAIN_G1, gain_gm3), rel=1e-9)
    assert (second.g1, second.gm3) == pytest.approx((CORE_G1, core_gm3), rel=1e-9)
    assert (built.knee.first, built.knee.second) == (first, second)
    assert built.knee.small_gain == pytest.approx(CORNER.load, rel=1e-9)

    # one tone through both cubic curves, each stage with its own term
    for emf in (0.05, 0.2):
        gate = CORNER.gate * emf
        middle = (GAIN_G1 * gate + gain_gm3 * gate ** 3 / 8) * factor(gain_term, gate)
        main = CORNER.main / (GAIN_G1 * CORNER.gate) * abs(middle)
        drain = (CORE_G1 * main + core_gm3 * main ** 3 / 8) * factor(core_term, main)
        assert built.fourier.output(emf) == pytest.approx(LOAD_PER_AMPERE * abs(drain), rel=1e-9)
