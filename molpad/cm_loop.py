"""Common-mode ring-down of the whole circuit after a kick, with bond-wired supplies and on-chip decoupling."""

import math
import os
import re
import sys
from pathlib import Path
from string import Template

import numpy as np

from molpad import measure, search
from molpad.bench import ROOT, BiasError, check_budget, run_deck
from molpad.compress import FREQ, PERIODS, SMALL_EMF

KICK_A = 1e-3
KICK_LENGTH = 0.1e-9
BUMP_V = 0.05
IDLE_KICK = 1e-9
IDLE_STOP = 26e-9
TONE_KICK = 16e-9
TONE_STOP = 41e-9
GRID = 1e-12
SPLIT_HZ = 5e9
FLOOR_RATIO = 20
LEAST_FLOOR = 1e-6
COLUMNS = 5


class LoopError(RuntimeError):
    """A response the ring-down can't be read from."""


def flattened_top(text):
    """The body of .subckt molpad with its vss port on node 0 and every other net kept by name."""
    lines, body, ports = text.splitlines(), None, None
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", "molpad"]:
            ports, body = words[2:], []
        elif body is not None and words[:1] == [".ends"]:
            break
        elif body is not None:
            body.append(line)
    else:
        raise LoopError("no complete .subckt molpad")
    if "vss" not in ports:
        raise LoopError("molpad has no vss port")
    return "\n".join(re.sub(r"(?<=\s)vss(?=\s|$)", "0", line) for line in body)


# Both transforms pad the record to twice its length, so its end does not wrap onto its start.
def band(time, value, low_pass):
    size = 2 * value.size
    spectrum = np.fft.rfft(value, size)
    freqs = np.fft.rfftfreq(size, time[1] - time[0])
    spectrum[(freqs >= SPLIT_HZ) if low_pass else (freqs < SPLIT_HZ)] = 0
    return np.fft.irfft(spectrum, size)[:value.size], freqs, np.abs(spectrum)


def envelope(value):
    size = 2 * value.size
    weights = np.zeros(size)
    weights[0] = 1
    weights[1:size // 2] = 2
    weights[size // 2] = 1
    return np.abs(np.fft.ifft(np.fft.fft(value, size) * weights))[:value.size]


def ring_down(time, response, floor, low_pass):
    """Frequency, decay and cycles to 10% of one band of a kick response on a uniform grid.

    The response is split at 5 GHz, below for the supply resonance and above
    for the cascode loop near 10 GHz. The decay is a straight-line fit to the
    logarithm of the band's envelope from its peak to its last point above 10%.
    """
    signal, freqs, magnitude = band(time, response, low_pass)
    freq = float(freqs[np.argmax(magnitude)])
    shape = envelope(signal)
    trim = max(1, int(0.02 * shape.size))
    inner = slice(trim, shape.size - trim)
    top = trim + int(np.argmax(shape[inner]))
    peak = float(shape[top])
    if not peak > FLOOR_RATIO * floor:
        return {"peak_mv": 1e3 * peak, "freq_ghz": freq / 1e9, "quiet": True}
    above = np.flatnonzero(shape[top:shape.size - trim] >= 0.1 * peak)
    last = top + int(above[-1])
    if last >= shape.size - trim - int(0.1 * shape.size):
        return {"peak_mv": 1e3 * peak, "freq_ghz": freq / 1e9, "decays": False}
    span = slice(top, last + 1)
    slope = np.polyfit(time[span], np.log(shape[span]), 1)[0]
    if not slope < 0:
        return {"peak_mv": 1e3 * peak, "freq_ghz": freq / 1e9, "decays": False}
    return {"peak_mv": 1e3 * peak, "freq_ghz": freq / 1e9, "decays": True, "tau_ns": -1e9 / slope,
            "cycles_to_10pct": (time[last] - time[top]) * freq}


def interpolation_error(time, value, start):
    """Largest error of straight lines between the simulator's points after start, h^2/8 times the curvature."""
    steps = np.diff(time)
    slopes = np.diff(value) / steps
    curvature = np.abs(np.diff(slopes)) / ((steps[:-1] + steps[1:]) / 2)
    errors = np.maximum(steps[:-1], steps[1:]) ** 2 / 8 * curvature
    return float(np.max(errors[time[1:-1] >= start]))


def kick_response(reference, kicked, start):
    """The kicked run less the reference on a 1 ps grid from start, and the floor under which it can't be read.

    The floor is the larger of the runs' difference before the kick and the
    error of interpolating both onto one grid once the kick has passed.
    """
    end = min(reference[0][-1], kicked[0][-1])
    grid = np.arange(start, end, GRID)
    response = np.interp(grid, kicked[0], kicked[1]) - np.interp(grid, reference[0], reference[1])
    before = np.arange(max(reference[0][0], kicked[0][0], start - 1e-9), start, GRID)
    if before.size < 10:
        raise LoopError("no quiet stretch before the kick to read the floor from")
    floor = float(np.max(np.abs(np.interp(before, kicked[0], kicked[1]) - np.interp(before, reference[0], reference[1]))))
    settled = start + KICK_LENGTH
    floor = max(floor, interpolation_error(*reference, settled) + interpolation_error(*kicked, settled), LEAST_FLOOR)
    return grid, response, floor


class Loop:
    """The kick deck at the corner signoff sets."""

    def __init__(self, folder, environment):
        self.folder = Path(folder)
        self.template = Template((ROOT / "benches" / "cm_loop_tran.sp").read_text())
        self.fixed = {
            "header": environment["SIGNOFF_HEADER"],
            "netlist": environment["SIGNOFF_NETLIST"],
            "root": str(ROOT),
            "code": environment.get("SIGNOFF_CODE", "7"),
            "top": flattened_top((ROOT / "cells" / "molpad.spice").read_text()),
        }
        self.count = 0

    def run(self, label, emf=0.0, kick=0.0, bump=0.0, tkick=IDLE_KICK, stop=IDLE_STOP):
        self.count += 1
        name = f"loop{self.count:02d}_{label}"
        data = self.folder / f"{name}.txt"
        text = run_deck(self.folder, name, self.template.substitute(
            self.fixed, data=data.name, emf=f"{emf:.6g}", kick=f"{kick:.6g}", bump=f"{bump:.6g}",
            tkick=f"{tkick:.6g}", stop=f"{stop:.6g}"))
        currents = dict(re.findall(r"^(idd_ma|idd2_ma) = (\S+)", text, re.M))
        if len(currents) != 2:
            raise LoopError("the deck printed no operating-point supply currents")
        check_budget(float(currents["idd_ma"]), float(currents["idd2_ma"]))
        time, vout, vcm, _, _ = measure.read_columns(data, COLUMNS)
        return time, vout, vcm

    def pout(self, emf):
        time, vout, _ = self.run("drive", emf=emf, tkick=TONE_KICK, stop=TONE_KICK)
        return measure.dbm(measure.amplitude(time, vout, FREQ, PERIODS))


def cases(loop):
    """Kick responses: a current pulse and a vdd2 bump at idle, and a current pulse at 3 dBm out."""
    found = {}
    idle = loop.run("idle")
    pulse = loop.run("idle_pulse", kick=KICK_A)
    bump = loop.run("idle_bump", bump=BUMP_V)
    found["idle_pulse"] = kick_response((idle[0], idle[2]), (pulse[0], pulse[2]), IDLE_KICK)
    found["idle_bump"] = kick_response((idle[0], idle[2]), (bump[0], bump[2]), IDLE_KICK)

    small = loop.pout(SMALL_EMF)
    first_db = 20 * math.log10(SMALL_EMF) + search.TARGET_DBM - small
    drive_db, _, _ = search.find_drive(lambda drive: (loop.pout(10 ** (drive / 20)), None), first_db)
    emf = 10 ** (drive_db / 20)
    tone = loop.run("tone", emf=emf, tkick=TONE_KICK, stop=TONE_STOP)
    kicked = loop.run("tone_pulse", emf=emf, kick=KICK_A, tkick=TONE_KICK, stop=TONE_STOP)
    found["tone_pulse"] = kick_response((tone[0], tone[2]), (kicked[0], kicked[2]), TONE_KICK)
    return found, emf


def main():
    environment = os.environ
    loop = Loop(Path(environment.get("SIGNOFF_DIR", ".")), environment)
    try:
        found, emf = cases(loop)
    except BiasError as error:
        print(f"{error}, so no figures")
        return 1
    print(f"tone_emf_v = {emf:.5g}")
    settled = True
    for case, (time, response, floor) in found.items():
        print(f"{case}_floor_mv = {1e3 * floor:.4g}")
        for name, low_pass in (("supply", True), ("loop", False)):
            result = ring_down(time, response, floor, low_pass)
            for key, value in result.items():
                if isinstance(value, bool):
                    value = int(value)
                print(f"{case}_{name}_{key} = {value:.4g}")
            settled = settled and result.get("decays", True)
    print(f"rings_down = {int(settled)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
