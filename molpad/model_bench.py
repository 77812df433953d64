"""Model bench: the describing-function model at one corner against its own transistor drive search."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from molpad import compress, gmsweep, measure, model, search
from molpad.bench import BiasError

# the dynamic-term block runs at the 3 dBm tank amplitude and at an eighth of it
BLOCK_SMALL = 0.125
TABLE_DBM = np.arange(-20.0, 0.1, 2.0)


def block_points(deck, corner):
    """Main-gate and drain-current amplitudes of the core block, small drive first.

    The core runs with its gate coupling and balun, the tank nodes driven from
    a source at the tank amplitude of 3 dBm out and at an eighth of it.
    """
    points = []
    for label, share in (("small", BLOCK_SMALL), ("large", 1.0)):
        tank = share * corner.emf3 * corner.tank
        deck.run("model_block.sp", f"block_{label}", data=f"block_{label}.txt", tank=f"{tank:.6g}",
                 level_tank=f"{corner.levels['level_tank']:.6g}")
        time, gate, current = measure.read_columns(deck.folder / f"block_{label}.txt", 3)
        points.append(tuple(measure.amplitude(time, wave, compress.FREQ, compress.PERIODS) / 2
                            for wave in (gate, current)))
    return points


def dynamic_term(deck, corner, core):
    """Gain change of the core per V² of main-gate amplitude beyond its DC-swept curve, in dB/V².

    Returns the term, the block's own expansion, the swept curve's at the same
    amplitudes, and the large main-gate amplitude.
    """
    (small, small_out), (large, large_out) = block_points(deck, corner)
    block_db = 20 * math.log10((large_out / large) / (small_out / small))
    swept = core.harmonics(np.array([small, large]))[0] / np.array([small, large])
    swept_db = 20 * math.log10(swept[1] / swept[0])
    return (block_db - swept_db) / (large ** 2 - small ** 2), block_db, swept_db, large


def dynamic_factor(per_volt2_db):
    def factor(amplitude):
        return 10 ** (per_volt2_db * np.asarray(amplitude, dtype=float) ** 2 / 20)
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
    term: tuple
    swept: dict


def build(deck):
    """Everything the model needs at one corner, from its own runs."""
    corner = gmsweep.corner_run(deck)
    swept = gmsweep.sweeps(deck, corner)
    term = dynamic_term(deck, corner, swept["core_sum"])
    extra = dynamic_factor(term[0])
    first, second = gmsweep.stages(corner, swept, extra)
    exact = (model.SweptStage(swept["gain_stage"]), model.SweptStage(swept["core_sum"], extra=extra))
    return Built(corner, (first, second), chain(corner, first, second), chain(corner, *exact), term, swept)


def intercepts_at(built, tone_dbm):
    """Single-point intercepts (dBm) of both chains at one output tone power, and the lower."""
    knee = measure.oip3_dbm(built.knee.two_tone(built.knee.tone_drive(tone_dbm)))
    fourier = measure.oip3_dbm(built.fourier.two_tone(built.fourier.tone_drive(tone_dbm)))
    return {"knee": knee, "fourier": fourier, "lower": min(knee, fourier)}


def at_3dbm(path):
    drive = path.drive(search.TARGET_DBM)
    return measure.gain_db(path.output(drive), drive), path.gain_change_db(drive)


def table(corner, path):
    """Compression and IM3 of the model against input power, for make model."""
    lines = ["tone out (dBm)  tone in (dBm)  IM3 out (dBm)  IM3 (dBc)  intercept (dBm)  gain change at twice the power (dB)"]
    for tone_dbm in TABLE_DBM:
        emf = path.tone_drive(tone_dbm)
        powers = path.two_tone(emf)
        available = 10 * math.log10(emf ** 2 / 8 / 100 / 1e-3)
        single = path.drive(tone_dbm + 3.0)
        lines.append(f"{tone_dbm:14.1f}  {available:13.2f}  {max(powers['im3_low'], powers['im3_high']):13.2f}  "
                     f"{measure.im3_dbc(powers):9.2f}  {measure.oip3_dbm(powers):15.2f}  {path.gain_change_db(single):21.4f}")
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
    corner, (first, second), eq8, fourier, term, swept = (built.corner, built.stages, built.knee, built.fourier,
                                                          built.term, built.swept)
    gain3_model, change_model = at_3dbm(eq8)
    gain3_fourier, change_fourier = at_3dbm(fourier)

    # transistors, the compress code's own drive search with DS on
    run = compress.Transient(folder, environment)
    small, large = compress.measure_mode(run, "on")

    # gain steps from the unit counts, and their mismatch from the kit's Pelgrom
    # coefficients; a threshold shift moves a segment's gm by gm2/gm1 per volt
    segment = swept["gain_stage"]
    sensitivity = float(np.interp(0.0, segment.swing, np.gradient(segment.gm1, segment.swing))) / first.g1
    steps_model = model.nominal_steps_db()
    sigmas = model.step_sigmas_db(model.segment_areas(), sensitivity)
    steps_ac = np.diff(corner.gains_db)
    lines = [
        f"oip3_dbm = {eq8.intercept_dbm():.5g}",
        f"agree_db = {abs(gain3_model - large['gain_db']):.5g}",
        f"gain3_model_db = {gain3_model:.5g}",
        f"gain3_tran_db = {large['gain_db']:.5g}",
        f"gain_ac_db = {corner.gains_db[-1]:.5g}",
        f"gain_small_tran_db = {small['gain_db']:.5g}",
        f"change_model_db = {change_model:.5g}",
        f"change_tran_db = {large['gain_db'] - small['gain_db']:.5g}",
        f"pout_tran_dbm = {large['pout_dbm']:.5g}",
        f"oip3_fourier_dbm = {fourier.intercept_dbm():.5g}",
        f"gain3_fourier_db = {gain3_fourier:.5g}",
        f"change_fourier_db = {change_fourier:.5g}",
        f"dynamic_db_per_v2 = {term[0]:.5g}",
        f"block_expansion_db = {term[1]:.5g}",
        f"block_swept_db = {term[2]:.5g}",
        f"block_gate_v = {term[3]:.5g}",
        f"transients = {run.count}",
    ]
    lines += gmsweep.stage_lines("gain", first) + gmsweep.stage_lines("core", second)
    lines.append(f"segment_gm2_over_gm1 = {sensitivity:.5g}")
    for index, (step, nominal, sigma) in enumerate(zip(steps_ac, steps_model, sigmas), start=1):
        lines += [f"step{index}_ac_db = {step:.5g}", f"step{index}_model_db = {nominal:.5g}",
                  f"step{index}_sigma_model_db = {sigma:.5g}"]
    for line in lines:
        print(line)

    report = ["Model at " + environment.get("SIGNOFF_CORNER", "?") + ", code " + deck.fixed["code"], ""]
    report += table(corner, eq8)
    (folder / "model_table.txt").write_text("\n".join(report) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
