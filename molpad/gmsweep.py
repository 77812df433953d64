"""DC gm sweeps of the gain stage and of one side of the output core at a corner's own bias."""

import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from molpad import measure, model, search
from molpad.bench import ROOT, BiasError, check_budget, run_deck

GAIN_REACH, GAIN_STEP = 0.2, 0.0005
CORE_REACH, CORE_STEP = 0.6, 0.001

# The knee fit spans 1.6 times the gate amplitude at 3 dBm out, a little past
# the 1.41 times that the two-tone envelope reaches at 0 dBm a tone. No knee
# comes nearer the bias than one tone at -20 dBm, the lowest power of the
# intercept figure, because nearer knees only stand in for the bias-point gm3.
# The damping is fitted over the tones of the intercept figure, with 1 dB more
# at the top for the compression of the drive.
FIT_SPAN = 1.6
LOWEST_TONE_DBM = -20.0
HIGHEST_TONE_DBM = 0.0
TONE_MARGIN_DB = 1.0


class Deck:
    """ngspice runs of the bench's deck templates, in the bench folder."""

    def __init__(self, folder, environment):
        self.folder = Path(folder)
        self.fixed = {
            "header": environment["SIGNOFF_HEADER"],
            "netlist": environment["SIGNOFF_NETLIST"],
            "root": str(ROOT),
            "code": environment.get("SIGNOFF_CODE", "7"),
        }

    def run(self, template, name, **values):
        text = Template((ROOT / "benches" / template).read_text()).substitute(self.fixed, **values)
        return run_deck(self.folder, name, text)


def printed(text, name):
    """Every value that ngspice printed as 'name = value', in order."""
    values = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            values.append(float(words[2]))
    if not values:
        raise RuntimeError(f"the run printed no {name}")
    return values


LEVELS = ("bias_gain", "bias_main", "bias_aux", "bias_cascode", "level_tank", "level_drain")


@dataclass
class Corner:
    """Operating point and 2.44 GHz AC couplings of the whole circuit at one corner."""

    levels: dict     # V, named as in LEVELS
    gains_db: list   # AC gain at codes 0 to 7
    gate: float      # per-side amplitudes (V) for 1 V of differential source EMF
    tank: float
    main: float
    aux: float
    drain: float
    load: float      # differential load voltage for 1 V of EMF

    @property
    def emf3(self):
        """Source EMF amplitude for 3 dBm out at the small-signal gain."""
        return model.peak(search.TARGET_DBM) / self.load

    @property
    def emf_lowest(self):
        """Source EMF amplitude of one tone at the lowest power of the intercept figure."""
        return model.peak(LOWEST_TONE_DBM) / self.load

    def tones(self, coupling):
        """Amplitudes of one tone at a stage input over the powers of the intercept figure."""
        top = model.peak(HIGHEST_TONE_DBM + TONE_MARGIN_DB) / self.load
        return coupling * np.geomspace(self.emf_lowest, top, model.DAMPING_TONES)


def corner_run(deck):
    text = deck.run("model_ac.sp", "ac")
    check_budget(printed(text, "idd_ma")[0], printed(text, "idd2_ma")[0])
    levels = {name: printed(text, name)[0] for name in LEVELS}
    gains = printed(text, "gain")
    if len(gains) != 8:
        raise RuntimeError(f"the AC run printed {len(gains)} gains, not 8")
    couplings = {name: printed(text, name)[-1] for name in ("gate", "tank", "main", "aux", "drain", "load")}
    return Corner(levels, gains, **couplings)


def sweeps(deck, corner):
    """The gain stage's p side, and the core's p side with both gates, the main alone and the auxiliary alone.

    Each stage's drain follows its load line, the AC run's drain amplitude per
    volt of gate in antiphase, because a drain held fixed hides the distortion
    of a finger or cascode that the swing pushes towards triode.
    """
    deck.run("model_sweep.sp", "sweep", aux_ratio=f"{corner.aux / corner.main:.6g}",
             tank_ratio=f"{corner.tank / corner.gate:.6g}", drain_ratio=f"{corner.drain / corner.main:.6g}",
             gain_reach=GAIN_REACH, gain_step=GAIN_STEP, core_reach=CORE_REACH, core_step=CORE_STEP,
             **{name: f"{value:.6g}" for name, value in corner.levels.items()})
    found = {}
    for name in ("gain_stage", "core_sum", "core_main", "core_aux"):
        swing, current = measure.read_columns(deck.folder / f"{name}.txt", 2)
        found[name] = model.Sweep(swing, current)
    return found


def stages(corner, swept, gain_extra=None, core_extra=None):
    """Knee stages of the gain stage and the core, each with its block term when given."""
    made = []
    for name, coupling, term in (("gain_stage", corner.gate, gain_extra), ("core_sum", corner.main, core_extra)):
        made.append(model.Stage.from_sweep(swept[name], corner.tones(coupling), extra=term,
                                           reach=FIT_SPAN * corner.emf3 * coupling,
                                           nearest=corner.emf_lowest * coupling))
    return tuple(made)


def stage_lines(name, stage):
    lines = [f"gm1_{name}_s = {stage.g1:.5g}", f"gm3_{name} = {stage.gm3:.5g}"]
    if stage.beta is not None:
        lines.append(f"damping_{name}_v = {stage.corner:.5g}")
        lines.append(f"beta_{name} = {stage.beta:.5g}")
    for index, knee in enumerate(stage.knees, start=1):
        lines.append(f"{name}_knee{index}_v = {knee.voltage:.5g}")
        lines.append(f"{name}_knee{index}_k = {knee.strength:.5g}")
    return lines


def write_curves(folder, corner_name, swept):
    """gm1 of the core's main, auxiliary and sum against the main-gate swing, as CSV and a plot."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    swing = swept["core_sum"].swing
    columns = [swept[name].gm1 for name in ("core_main", "core_aux", "core_sum")]
    table = np.column_stack([swing] + columns)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    np.savetxt(folder / "gm1.csv", table, delimiter=",", fmt="%.6g", comments="",
               header=f"# gm1 of one side of the output core, written by make gmsweep CORNER={corner_name} "
                      f"at commit {commit}\nswing_v,main_s,aux_s,sum_s")

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for column, label in zip(columns, ("main", "auxiliary", "sum")):
        axes.plot(swing, 1e3 * column, label=label)
    axes.set_xlabel("main-gate swing from the bias (V)")
    axes.set_ylabel("gm1 (mS)")
    axes.set_title(f"Output core, one side, {corner_name}")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(folder / "gm1.png")
    plt.close(figure)


def main():
    environment = os.environ
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    deck = Deck(folder, environment)
    try:
        corner = corner_run(deck)
    except BiasError as error:
        print(f"{error}, so no figures")
        return 0
    swept = sweeps(deck, corner)
    first, second = stages(corner, swept)
    write_curves(folder, environment.get("SIGNOFF_CORNER", "?"), swept)

    for line in stage_lines("gain", first) + stage_lines("core", second):
        print(line)
    print()
    print("swing (V)   gm1 main (mS)   gm1 aux (mS)   gm1 sum (mS)")
    for value in np.arange(-0.3, 0.301, 0.05):
        index = int(np.argmin(np.abs(swept["core_sum"].swing - value)))
        row = [1e3 * swept[name].gm1[index] for name in ("core_main", "core_aux", "core_sum")]
        print(f"{value:+9.2f}   {row[0]:13.3f}   {row[1]:12.3f}   {row[2]:12.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
