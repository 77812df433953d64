"""Peak currents of the output core's pins and devices at 3 dBm delivered, for its current-density table."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from molpad import compress, measure
from molpad.bench import BiasError

CORE = "output_stage"
PINS = ("gmp", "gmn", "gap", "gan", "dp", "dn", "vcas2", "vss")
COMPRESS_COLUMNS = 11

# device groups by model and the net that tells the side
GROUPS = {
    ("sg13_lv_nmos", "gmp"): "main_p",
    ("sg13_lv_nmos", "gmn"): "main_n",
    ("sg13_lv_nmos", "gap"): "aux_p",
    ("sg13_lv_nmos", "gan"): "aux_n",
    ("sg13_hv_nmos", "dp"): "cas_p",
    ("sg13_hv_nmos", "dn"): "cas_n",
}
GROUPS_MODEL = {group: model for (model, _), group in GROUPS.items()}
UPPER = {"sg13_lv_nmos": ("sp", "sn"), "sg13_hv_nmos": ("dp", "dn")}


class ProbeError(ValueError):
    """A core netlist that the probes can't be put into."""


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def core_devices(text):
    """Every kit transistor of the core as (instance, group, fingers); dummies and diodes are left out.

    Magic names either diffusion of a finger its drain. PSP's ids is the channel
    current from the higher diffusion whichever way round the device is named,
    so no sign is needed.
    """
    found, inside = [], False
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == CORE
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(plain) != 5:
                continue
            drain, gate, source, _, model = plain
            if model not in ("sg13_lv_nmos", "sg13_hv_nmos"):
                continue
            if {drain, gate, source} == {"vss"}:
                continue
            upper = UPPER[model]
            side_net = gate if model == "sg13_lv_nmos" else (drain if drain in upper else source)
            group = GROUPS.get((model, side_net))
            if group is None or (drain in upper) == (source in upper):
                raise ProbeError(f"{words[0]} fits no device group: {line}")
            fingers = int(float(values.get("ng", "1")))
            found.append((words[0], group, fingers))
    if not found:
        raise ProbeError(f"no transistor of .subckt {CORE} found")
    missing = set(GROUPS.values()) - {device[1] for device in found}
    if missing:
        raise ProbeError(f"no device of group {', '.join(sorted(missing))}")
    return found


def probed(text):
    """The netlist with a 0 V source in series with every pin of the core, each named vpin_PIN."""
    pattern = re.compile(rf"^\.subckt\s+{CORE}\s+(.*)$", re.I | re.M)
    match = pattern.search(text)
    if match is None:
        raise ProbeError(f"no .subckt {CORE}")
    pins = match.group(1).split()
    if tuple(pin.lower() for pin in pins) != PINS:
        raise ProbeError(f".subckt {CORE} has pins {' '.join(pins)}, not {' '.join(PINS)}")
    header = f".subckt {CORE} " + " ".join(f"{pin}_pin" for pin in PINS)
    sources = "".join(f"\nvpin_{pin} {pin}_pin {pin} 0" for pin in PINS)
    return text[:match.start()] + header + sources + text[match.end():]


def vectors(devices):
    """ngspice vectors of the pin currents, into the core, and of each device's channel current."""
    pins = [f"i(v.xdut.xout.vpin_{pin})" for pin in PINS]
    channels = [f"@n.xdut.xout.{name}.n{GROUPS_MODEL[group]}[ids]" for name, group, _ in devices]
    return pins, channels


def peaks(time, pins, channels, devices, window):
    """Peak magnitudes in mA over the window: each pin, each group's total, and one finger of each row."""
    found = {}
    for pin, current in zip(PINS, pins):
        found[f"pin_{pin}_ma"] = 1e3 * float(np.max(np.abs(current[window])))
    totals, finger = {}, {}
    for (_, group, fingers), current in zip(devices, channels):
        totals[group] = totals.get(group, 0.0) + current
        row = group.split("_")[0]
        finger[row] = max(finger.get(row, 0.0), float(np.max(np.abs(current[window]))) / fingers)
    for group, current in sorted(totals.items()):
        found[f"{group}_ma"] = 1e3 * float(np.max(np.abs(current[window])))
    for side in "pn":
        lower = totals[f"main_{side}"] + totals[f"aux_{side}"]
        found[f"low_{side}_ma"] = 1e3 * float(np.max(np.abs(lower[window])))
    for row, value in sorted(finger.items()):
        found[f"{row}_finger_ma"] = 1e3 * value
    for name, value in found.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"{name} is not finite")
    return found


class Probe(compress.Transient):
    """The compress transient with the core's pins and devices probed."""

    deck = "core_currents_tran.sp"

    def __init__(self, folder, environment):
        super().__init__(folder, environment)
        text = Path(environment["SIGNOFF_NETLIST"]).read_text()
        self.devices = core_devices(text)
        netlist = self.folder / "probed_cells.spice"
        netlist.write_text(probed(text))
        self.fixed["netlist"] = str(netlist)
        self.pins, self.channels = vectors(self.devices)
        self.columns = COMPRESS_COLUMNS + len(self.pins) + len(self.channels)

    def __call__(self, mode, emf):
        if mode != "on":
            raise ValueError("the core currents are taken with DS on")
        columns, idd, idd2 = self.simulate(mode, emf=f"{emf:.6g}", currents=" ".join(self.pins + self.channels))
        result = compress.figures(columns[:COMPRESS_COLUMNS], emf, self.vdd, self.vdd2)
        time = columns[0]
        window = time >= time[-1] - compress.PERIODS / compress.FREQ
        pins = columns[COMPRESS_COLUMNS:COMPRESS_COLUMNS + len(self.pins)]
        channels = columns[COMPRESS_COLUMNS + len(self.pins):]
        result["currents"] = peaks(time, pins, channels, self.devices, window)
        result["emf"] = emf
        return result | {"idd_op_ma": idd, "idd2_op_ma": idd2}


def main():
    environment = os.environ
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    run = Probe(folder, environment)
    try:
        _, large = compress.measure_mode(run, "on")
    except BiasError as error:
        print(f"{error}, so no figures")
        return 1
    print(f"pout_dbm = {large['pout_dbm']:.4f}")
    print(f"emf_v = {large['emf']:.5g}")
    for name, value in large["currents"].items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
