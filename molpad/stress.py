"""Peak device voltages against their ratings, from 3 dBm to the 1 dB compression point and with two tones."""

import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from molpad import compress, measure, search
from molpad.bench import ROOT, BiasError, budgets
from molpad.compress import FREQ, PERIODS

LOW, HIGH = 2.42e9, 2.46e9
SINGLE_STOP = 16e-9
SETTLE = SINGLE_STOP - PERIODS / FREQ
BEAT = 1 / (HIGH - LOW)
TWO_TONE_STOP = SETTLE + BEAT
START_DBM = 3.0
FINE_STEP_DB = 0.5
COARSE_STEP_DB = 1.0
MOST_STEPS = 30
TONE_DBM = 0.0

LV_RATING = 1.5
HV_RATING = 3.3

# device classes (key, title, block, models, instance prefixes, rating)
LV = ("sg13_lv_nmos", "sg13_lv_pmos")
HV = ("sg13_hv_nmos", "sg13_hv_pmos")
CLASSES = (
    ("output_lv", "Output main and auxiliary", "output_stage", ("sg13_lv_nmos",), ("x",), LV_RATING),
    ("output_hv", "Output cascodes", "output_stage", ("sg13_hv_nmos",), ("x",), HV_RATING),
    ("gain_lv", "Gain-stage fingers", "gain_stage", ("sg13_lv_nmos",), ("xfinger",), LV_RATING),
    ("gain_hv", "Gain-stage tank and dump cascodes", "gain_stage", ("sg13_hv_nmos",), ("xtank", "xdump"), HV_RATING),
    ("driver_lv", "Pin inverters", "gain_stage", LV, ("xinv",), LV_RATING),
    ("driver_hv", "Level-shift latches", "gain_stage", HV, ("xpull", "xlatch"), HV_RATING),
    ("bias_lv", "Bias and cascode rails, lv devices", "constant_gm_bias", LV, ("x",), LV_RATING),
    ("bias_hv", "Bias and cascode rails, hv devices", "constant_gm_bias", HV, ("x",), HV_RATING),
)

# top instance as the stress deck places it
TOP = ("xdut", "molpad", ("inp", "inn", "outp", "outn", "g1", "g2", "g3", "g4", "g5", "g6", "g7",
                          "dsen", "vdd", "vdd2", "0"))

PAIRS = (("ds", "d", "s"), ("gd", "g", "d"), ("gs", "g", "s"), ("db", "d", "b"), ("sb", "s", "b"), ("gb", "g", "b"))


class NetlistError(ValueError):
    """A netlist that does not hold the devices the stress record needs."""


@dataclass(frozen=True)
class Device:
    name: str
    group: str
    terminals: tuple


def subcircuits(text):
    """Every .subckt of a SPICE text as name -> (ports, [(instance, nodes, model)])."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found.setdefault(words[1], (ports, []))
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise NetlistError(f"instance line without nodes and a cell: {line}")
            current[1].append((words[0], tuple(plain[:-1]), plain[-1]))
    return found


def vector(net):
    return None if net == "0" else f"v({net})"


def level(waveforms, terminal):
    if terminal is None:
        return 0.0
    if terminal not in waveforms:
        raise measure.MeasureError(f"no waveform of {terminal}")
    return np.asarray(waveforms[terminal])


def bind(cells, cell, nodes, instance):
    """The port-to-net map of one instance of cell, and the cell's contents."""
    if cell not in cells:
        raise NetlistError(f"no .subckt {cell}")
    ports, inner = cells[cell]
    if len(nodes) != len(ports):
        raise NetlistError(f"{instance} connects {len(nodes)} nets to the {len(ports)} ports of {cell}")
    return dict(zip(ports, nodes)), inner


def devices(text):
    """The stressed devices of the netlist text, each with its terminal vectors (None for ground)."""
    cells = subcircuits(text)
    top_name, top_cell, top_nets = TOP
    outer, blocks = bind(cells, top_cell, top_nets, top_name)

    found = []
    for key, _, block, models, prefixes, _ in CLASSES:
        members = []
        for instance, nodes, cell in blocks:
            if cell != block:
                continue
            upper, inner = bind(cells, block, nodes, instance)

            def resolve(net):
                if net in upper:
                    middle = upper[net]
                    return outer.get(middle, f"{top_name}.{middle}")
                return f"{top_name}.{instance}.{net}"

            for name, terminals, device_model in inner:
                if device_model in models and name.startswith(prefixes):
                    if len(terminals) != 4:
                        raise NetlistError(f"{name} in {block} has {len(terminals)} terminals, not 4")
                    members.append(Device(f"{instance}.{name}", key, tuple(vector(resolve(net)) for net in terminals)))
        if not members:
            raise NetlistError(f"no {' or '.join(models)} device found for the class {key}")
        found.extend(members)
    return found


def device_peak(waveforms, device, window):
    """Largest terminal-pair voltage of one device in the window, as (volts, pair)."""
    terminals = dict(zip("dgsb", device.terminals))
    best = (-1.0, "")
    for label, first, second in PAIRS:
        one, two = terminals[first], terminals[second]
        if one == two:
            continue
        difference = level(waveforms, one) - level(waveforms, two)
        peak = float(np.max(np.abs(difference[window])))
        if not math.isfinite(peak):
            raise measure.MeasureError(f"{device.name} has a voltage that is not finite")
        if peak > best[0]:
            best = (peak, label)
    return best


def class_peaks(waveforms, device_list, window):
    """Worst device of each class: key -> {"volts", "device", "pair", "rating"}."""
    ratings = {key: rating for key, _, _, _, _, rating in CLASSES}
    worst = {}
    for device in device_list:
        volts, pair = device_peak(waveforms, device, window)
        if device.group not in worst or volts > worst[device.group]["volts"]:
            worst[device.group] = {"volts": volts, "device": device.name, "pair": pair, "rating": ratings[device.group]}
    missing = set(ratings) - set(worst)
    if missing:
        raise measure.MeasureError(f"no device of class {', '.join(sorted(missing))}")
    return worst


def reaches(points, x_key, y_of, limit):
    """First x at which y_of(point) reaches limit, by straight lines between points ordered by x.

    Returns None when the first point is already at or over the limit, or when no
    point reaches it.
    """
    if len(points) < 1:
        raise measure.MeasureError("no points to search")
    ordered = sorted(points, key=lambda point: point[x_key])
    if y_of(ordered[0]) >= limit:
        return None
    for before, after in zip(ordered, ordered[1:]):
        low, high = y_of(before), y_of(after)
        if high >= limit:
            share = (limit - low) / (high - low)
            return before[x_key] + share * (after[x_key] - before[x_key])
    return None


def peak_at(points, key, power):
    """A class's peak at an output power, by straight lines between the sweep's points."""
    powers = [point["pout_dbm"] for point in points]
    if not min(powers) <= power <= max(powers):
        raise measure.MeasureError(f"{power:.2f} dBm lies outside the sweep")
    ordered = sorted(points, key=lambda point: point["pout_dbm"])
    return float(np.interp(power, [point["pout_dbm"] for point in ordered],
                           [point["peaks"][key]["volts"] for point in ordered]))


class Stress(compress.Transient):
    """The stress deck, with every terminal of the stressed devices saved."""

    deck = "stress_tran.sp"

    def __init__(self, folder, environment):
        super().__init__(folder, environment)
        self.devices = devices(Path(environment["SIGNOFF_NETLIST"]).read_text() + (ROOT / "cells" / "molpad.spice").read_text())
        self.vectors = sorted({terminal for device in self.devices for terminal in device.terminals if terminal})
        self.columns = 2 + len(self.vectors)

    def run(self, label, tones, stop):
        (emf_low, low), (emf_high, high) = tones
        columns, idd, idd2 = self.simulate(
            label, emf_low=f"{emf_low:.6g}", emf_high=f"{emf_high:.6g}", low=f"{low:.6g}", high=f"{high:.6g}",
            stop=f"{stop:.6g}", nodes=" ".join(self.vectors))
        time, vout = columns[0], columns[1]
        waveforms = dict(zip(self.vectors, columns[2:]))
        return time, vout, waveforms, idd, idd2

    def single(self, emf):
        time, vout, waveforms, idd, idd2 = self.run("tone", ((emf, FREQ), (0.0, FREQ)), SINGLE_STOP)
        window = time >= time[-1] - PERIODS / FREQ
        tone = measure.amplitude(time, vout, FREQ, PERIODS)
        return {"emf": emf, "pout_dbm": measure.dbm(tone), "gain_db": measure.gain_db(tone, emf),
                "peaks": class_peaks(waveforms, self.devices, window), "idd_op_ma": idd, "idd2_op_ma": idd2}

    def two_tone(self, emf):
        time, vout, waveforms, idd, idd2 = self.run("twotone", ((emf, LOW), (emf, HIGH)), TWO_TONE_STOP)
        window = time >= time[-1] - BEAT
        powers = measure.two_tone(time, vout, LOW, HIGH)
        tone_dbm = (powers["low"] + powers["high"]) / 2
        return {"emf": emf, "tone_dbm": tone_dbm, "low_dbm": powers["low"], "high_dbm": powers["high"],
                "pep_dbm": tone_dbm + 20 * math.log10(2), "peaks": class_peaks(waveforms, self.devices, window),
                "idd_op_ma": idd, "idd2_op_ma": idd2}


def drive_to(run, small, target_dbm, key):
    """Search the drive at which run(emf)[key] is target_dbm, from the small-drive run; returns (drive dB, figures)."""
    first_db = 20 * math.log10(small["emf"]) + target_dbm - small["pout_dbm"]

    def deliver(drive_db):
        figures = run(10 ** (drive_db / 20))
        return figures[key], figures

    drive_db, _, figures = search.find_drive(deliver, first_db, target_dbm=target_dbm)
    return drive_db, figures


def within_ratings(point):
    return all(peak["volts"] < peak["rating"] for peak in point["peaks"].values())


def sweep(single, small, most_steps=MOST_STEPS, top_dbm=None):
    """The drive to 3 dBm, then up in steps until the gain has fallen 1 dB below the small-drive gain.

    Steps are fine until the first class reaches its rating, and coarse after.
    With top_dbm the sweep ends at the first point at or above that output
    power instead. single(emf) returns one transient's figures. Returns the
    points in order.
    """
    def done(point):
        if top_dbm is not None:
            return point["pout_dbm"] >= top_dbm
        return small["gain_db"] - point["gain_db"] >= 1.0

    drive_db, point = drive_to(single, small, START_DBM, "pout_dbm")
    points = [point]
    for _ in range(most_steps):
        if done(points[-1]):
            return points
        drive_db += FINE_STEP_DB if within_ratings(points[-1]) else COARSE_STEP_DB
        points.append(single(10 ** (drive_db / 20)))
    if done(points[-1]):
        return points
    if top_dbm is not None:
        raise search.SearchError(f"the output reached only {points[-1]['pout_dbm']:.2f} dBm in {most_steps} steps")
    raise search.SearchError(f"the gain fell only {small['gain_db'] - points[-1]['gain_db']:.3f} dB "
                             f"in {most_steps} steps")


def summary(small, points, two_tone_point):
    """Compression point, first rating reached and crest-factor room, from the sweep."""
    for point in points:
        point["comp_db"] = small["gain_db"] - point["gain_db"]
    ratings = {key: rating for key, _, _, _, _, rating in CLASSES}
    start = points[0]["peaks"]
    over_at_start = sorted(key for key in ratings if start[key]["volts"] >= ratings[key])
    rating_dbm = {key: reaches(points, "pout_dbm", lambda point, key=key: point["peaks"][key]["volts"], ratings[key])
                  for key in ratings}
    reached = sorted((power, key) for key, power in rating_dbm.items() if power is not None)
    first_dbm, first_class = (None, None) if over_at_start or not reached else reached[0]
    return {
        "small_gain_db": small["gain_db"],
        "p1db_dbm": reaches(points, "pout_dbm", lambda point: point["comp_db"], 1.0),
        "first_rating_dbm": first_dbm,
        "first_rating_class": first_class,
        "over_at_start": over_at_start,
        "rating_dbm": rating_dbm,
        "crest_db": None if first_dbm is None else first_dbm - START_DBM,
        "points": points,
        "two_tone": two_tone_point,
    }


def measure_corner(stress, with_sweep=True, top_dbm=None):
    small = stress.single(compress.SMALL_EMF)
    if not with_sweep:
        _, point = drive_to(stress.single, small, START_DBM, "pout_dbm")
        point["comp_db"] = small["gain_db"] - point["gain_db"]
        return {"small_gain_db": small["gain_db"], "points": [point]}
    if top_dbm is not None:
        return summary(small, sweep(stress.single, small, top_dbm=top_dbm), None) | {"top_dbm": top_dbm}
    points = sweep(stress.single, small)
    _, two_tone_point = drive_to(stress.two_tone, small, TONE_DBM, "tone_dbm")
    return summary(small, points, two_tone_point)


def printed(result):
    """The figures as signoff reads them, name = number."""
    lines = []
    start = result["points"][0]
    lines.append(f"pout_start_dbm = {start['pout_dbm']:.4f}")
    for key in start["peaks"]:
        lines.append(f"{key}_peak_start_v = {start['peaks'][key]['volts']:.4f}")
    for name in ("p1db_dbm", "first_rating_dbm", "crest_db"):
        if name in result and result[name] is not None:
            lines.append(f"{name} = {result[name]:.3f}")
    if result.get("two_tone"):
        for key, peak in result["two_tone"]["peaks"].items():
            lines.append(f"{key}_peak_two_tone_v = {peak['volts']:.4f}")
    return lines


def main():
    environment = os.environ
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    with_sweep = environment.get("SIGNOFF_SWEEP", "1") not in ("0", "0.0")
    top = environment.get("SIGNOFF_TOP")
    stress = Stress(folder, environment)
    try:
        result = measure_corner(stress, with_sweep, None if top is None else float(top))
    except BiasError as error:
        print(f"{error}, so no figures")
        return 1
    result |= {"corner": environment.get("SIGNOFF_CORNER", ""), "vdd": stress.vdd, "vdd2": stress.vdd2,
               "budgets_ma": budgets(), "transients": stress.count, "sweep": with_sweep and top is None}
    (folder / "stress.json").write_text(json.dumps(result, indent=1))
    for line in printed(result):
        print(line)
    print(f"transients = {stress.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
