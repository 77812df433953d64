"""Model bench: the describing-function model at one corner against its own transistor drive search."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from molpad import compress, gmsweep, measure, model, search
from molpad.bench import BiasError

# The core's block runs at the tank amplitude of 3 dBm out and at an eighth of
# it. The gain stage's runs at the peak of two tones of 0 dBm each, the top of
# the intercept figure, and at an eighth of that.
BLOCK_SMALL = 0.125
GAIN_BLOCK_PEAK = math.sqrt(2)
LOWEST_DBM, HIGHEST_DBM, POWER_STEP_DB = -20.0, 0.0, 0.5
TABLE_DBM = np.arange(LOWEST_DBM, HIGHEST_DBM + 0.1, 2.0)


def _phasors(path, count):
    """Fundamental phasors of a block run's waveforms, one side's share of each difference."""
    time, *waves = measure.read_columns(path, count + 1)
    return tuple(measure.tone(time, wave, compress.FREQ, compress.PERIODS) / 2 for wave in waves)


def block_points(deck, corner):
    """Main-gate voltage and drain-current phasors of the core block, small drive first.

    The core runs with its gate coupling and balun, the tank nodes driven from
    a source at the tank amplitude of 3 dBm out and at an eighth of it.
    """
    points = []
    for label, share in (("small", BLOCK_SMALL), ("large", 1.0)):
        tank = share * corner.emf3 * corner.tank
        deck.run("model_block.sp", f"block_{label}", data=f"block_{label}.txt", tank=f"{tank:.6g}",
                 level_tank=f"{corner.levels['level_tank']:.6g}")
        points.append(_phasors(deck.folder / f"block_{label}.txt", 2))
    return points


def gain_points(deck, corner):
    """Gate and tank voltage phasors of the gain stage in the whole circuit, small drive first."""
    points = []
    for label, share in (("small", BLOCK_SMALL), ("large", 1.0)):
        emf = share * GAIN_BLOCK_PEAK * corner.emf3
        deck.run("model_gain_block.sp", f"gain_block_{label}", data=f"gain_block_{label}.txt", emf=f"{emf:.6g}")
        points.append(_phasors(deck.folder / f"gain_block_{label}.txt", 2))
    return points


def block_term(points, sweep):
    """Gain (dB/V²) and phase (degrees/V²) that a block adds beyond its DC-swept curve.

    points are the block's input and output phasors at a small and a large
    drive. A swept curve has no phase, so the block's whole phase change is
    dynamic. Returns both terms, the block's own gain change, the swept curve's
    at the same amplitudes, and the large input amplitude.
    """
    (small_in, small_out), (large_in, large_out) = points
    ratio = (large_out / large_in) / (small_out / small_in)
    small, large = abs(small_in), abs(large_in)
    block_db = 20 * math.log10(abs(ratio))
    swept = sweep.fundamental(np.array([small, large])) / np.array([small, large])
    swept_db = 20 * math.log10(swept[1] / swept[0])
    span = large ** 2 - small ** 2
    return (block_db - swept_db) / span, math.degrees(np.angle(ratio)) / span, block_db, swept_db, large


def dynamic_term(deck, corner, core):
    """The core's term from its block run: tank nodes from a source, gate to drain current."""
    return block_term(block_points(deck, corner), core)


def gain_term(deck, corner, gain_stage):
    """The gain stage's term from the whole circuit at one tone, gate to tank.

    The tank and the core's gates load the stage as in use, so the term holds
    what the DC sweep can't: the cascode and finger drains at 2.44 GHz and the
    tank's rails moving with the drive.
    """
    return block_term(gain_points(deck, corner), gain_stage)


def dynamic_factor(per_volt2_db, per_volt2_deg=0.0):
    """Complex gain factor 10^(d·A²/20)·exp(jφ·A²) of a block term."""
    def factor(amplitude):
        square = np.asarray(amplitude, dtype=float) ** 2
        return 10 ** (per_volt2_db * square / 20) * np.exp(1j * math.radians(per_volt2_deg) * square)
    return factor


def chain(corner, first, second):
    """Both stages cascaded with the AC run's couplings and small-signal gain."""
    k_mid = corner.main / (first.g1 * corner.gate)
    k_out = corner.load / (second.g1 * corner.main)
    return model.Chain(first, second, corner.gate, k_mid, k_out, gain=corner.load)


@dataclass
class Built:
    """The model at one corner: both chains and what they were made from."""

    corner: gmsweep.Corner
    stages: tuple
    knee: model.Chain       # knee terms and the damped bias-point term
    fourier: model.Chain    # exact Fourier result of the swept curves
    term: tuple             # the core's block term
    gain: tuple             # the gain stage's block term
    swept: dict


def build(deck):
    """Everything the model needs at one corner, from its own runs."""
    corner = gmsweep.corner_run(deck)
    swept = gmsweep.sweeps(deck, corner)
    term = dynamic_term(deck, corner, swept["core_sum"])
    gain = gain_term(deck, corner, swept["gain_stage"])
    extras = (dynamic_factor(*gain[:2]), dynamic_factor(*term[:2]))
    first, second = gmsweep.stages(corner, swept, *extras)
    exact = (model.SweptStage(swept["gain_stage"], extra=extras[0]), model.SweptStage(swept["core_sum"], extra=extras[1]))
    return Built(corner, (first, second), chain(corner, first, second), chain(corner, *exact), term, gain, swept)


def intercepts_at(built, tone_dbm):
    """Bounded intercepts (dBm) of both chains at one output tone power, and the lower."""
    knee = built.knee.bound_intercept(tone_dbm)
    fourier = built.fourier.bound_intercept(tone_dbm)
    return {"knee": knee, "fourier": fourier, "lower": min(knee, fourier)}


def intercepts(built, low=LOWEST_DBM, high=HIGHEST_DBM, step=POWER_STEP_DB):
    """Both chains' bounded intercepts over the tone powers, the lower at each, its least and the widest gap.

    The whole chain's own intercept, which credits the stages' cancellation,
    is kept beside them for the record.
    """
    powers = np.arange(low, high + step / 2, step)
    found = [intercepts_at(built, power) for power in powers]
    knee = np.array([point["knee"] for point in found])
    fourier = np.array([point["fourier"] for point in found])
    lower = np.minimum(knee, fourier)
    whole = np.minimum(built.knee.intercepts(low, high, step)[1], built.fourier.intercepts(low, high, step)[1])
    return {"powers": powers, "knee": knee, "fourier": fourier, "lower": lower, "whole": whole,
            "oip3_dbm": float(np.min(lower)), "gap_db": float(np.max(np.abs(knee - fourier)))}


def at_3dbm(path):
    drive = path.drive(search.TARGET_DBM)
    return measure.gain_db(path.output(drive), drive), path.gain_change_db(drive)


def agreement(path, small, large):
    """The model's gain and gain change at 3 dBm out against the transistors' compressed gain there."""
    gain3, change = at_3dbm(path)
    return {"agree_db": abs(gain3 - large["gain_db"]), "gain3_model_db": gain3, "change_model_db": change,
            "gain3_tran_db": large["gain_db"], "change_tran_db": large["gain_db"] - small["gain_db"]}


def label(power_dbm):
    """Name of a tone power in printed figures and folders (m12 for -12 dBm)."""
    return f"m{-power_dbm:g}" if power_dbm < 0 else f"{power_dbm:g}"


def table(built, found):
    """Compression and bounded IM3 of the model against power, for make model."""
    lines = ["tone out (dBm)  tone in (dBm)  IM3 out (dBm)  IM3 (dBc)  knee chain (dBm)  Fourier chain (dBm)  "
             "lower (dBm)  whole chain (dBm)  gain change at twice the power (dB)"]
    for tone_dbm in TABLE_DBM:
        index = int(np.argmin(np.abs(found["powers"] - tone_dbm)))
        path = built.knee if found["knee"][index] <= found["fourier"][index] else built.fourier
        emf = path.tone_drive(tone_dbm)
        available = 10 * math.log10(emf ** 2 / 8 / 100 / 1e-3)
        single = path.drive(tone_dbm + 3.0)
        im3_dbc = -2 * (found["lower"][index] - tone_dbm)
        lines.append(f"{tone_dbm:14.1f}  {available:13.2f}  {tone_dbm + im3_dbc:13.2f}  {im3_dbc:9.2f}  "
                     f"{found['knee'][index]:16.2f}  {found['fourier'][index]:19.2f}  {found['lower'][index]:11.2f}  "
                     f"{found['whole'][index]:17.2f}  {path.gain_change_db(single):34.4f}")
    return lines


def main():
    environment = os.environ
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    deck = gmsweep.Deck(folder, environment)
    try:
        built = build(deck)
    except BiasError as error:
        print(f"{error}, so no figures")
        return 0
    corner, (first, second), term, swept = built.corner, built.stages, built.term, built.swept
    found = intercepts(built)
    gain3_fourier, change_fourier = at_3dbm(built.fourier)

    # transistors, the compress code's own drive search with DS on
    run = compress.Transient(folder, environment)
    small, large = compress.measure_mode(run, "on")
    agreed = agreement(built.knee, small, large)

    # gain steps from the unit counts, and their mismatch from the kit's Pelgrom
    # coefficients; a threshold shift moves a segment's gm by gm2/gm1 per volt
    segment = swept["gain_stage"]
    sensitivity = float(np.interp(0.0, segment.swing, np.gradient(segment.gm1, segment.swing))) / first.g1
    steps_model = model.nominal_steps_db()
    sigmas = model.step_sigmas_db(model.segment_areas(), sensitivity)
    steps_ac = np.diff(corner.gains_db)
    lines = [
        f"oip3_dbm = {found['oip3_dbm']:.5g}",
        f"oip3_knee_dbm = {np.min(found['knee']):.5g}",
        f"oip3_fourier_dbm = {np.min(found['fourier']):.5g}",
        f"gap_db = {found['gap_db']:.5g}",
        f"oip3_whole_chain_dbm = {np.min(found['whole']):.5g}",
        f"agree_db = {agreed['agree_db']:.5g}",
        f"gain3_model_db = {agreed['gain3_model_db']:.5g}",
        f"gain3_tran_db = {agreed['gain3_tran_db']:.5g}",
        f"gain_ac_db = {corner.gains_db[-1]:.5g}",
        f"gain_small_tran_db = {small['gain_db']:.5g}",
        f"change_model_db = {agreed['change_model_db']:.5g}",
        f"change_tran_db = {agreed['change_tran_db']:.5g}",
        f"pout_tran_dbm = {large['pout_dbm']:.5g}",
        f"gain3_fourier_db = {gain3_fourier:.5g}",
        f"change_fourier_db = {change_fourier:.5g}",
        f"dynamic_db_per_v2 = {term[0]:.5g}",
        f"dynamic_deg_per_v2 = {term[1]:.5g}",
        f"block_expansion_db = {term[2]:.5g}",
        f"block_swept_db = {term[3]:.5g}",
        f"block_gate_v = {term[4]:.5g}",
        f"gain_term_db_per_v2 = {built.gain[0]:.5g}",
        f"gain_term_deg_per_v2 = {built.gain[1]:.5g}",
        f"gain_block_expansion_db = {built.gain[2]:.5g}",
        f"gain_block_swept_db = {built.gain[3]:.5g}",
        f"gain_block_gate_v = {built.gain[4]:.5g}",
        f"transients = {run.count}",
    ]
    for power, knee, fourier in zip(found["powers"], found["knee"], found["fourier"]):
        if np.any(np.isclose(power, TABLE_DBM)):
            name = label(power)
            lines += [f"oip3_knee_{name}_dbm = {knee:.5g}", f"oip3_fourier_{name}_dbm = {fourier:.5g}",
                      f"gap_{name}_db = {knee - fourier:.5g}"]
    lines += gmsweep.stage_lines("gain", first) + gmsweep.stage_lines("core", second)
    lines.append(f"segment_gm2_over_gm1 = {sensitivity:.5g}")
    for index, (step, nominal, sigma) in enumerate(zip(steps_ac, steps_model, sigmas), start=1):
        lines += [f"step{index}_ac_db = {step:.5g}", f"step{index}_model_db = {nominal:.5g}",
                  f"step{index}_sigma_model_db = {sigma:.5g}"]
    for line in lines:
        print(line)

    report = ["Model at " + environment.get("SIGNOFF_CORNER", "?") + ", code " + deck.fixed["code"], ""]
    report += table(built, found)
    (folder / "model_table.txt").write_text("\n".join(report) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
