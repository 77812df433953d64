"""Single-tone compression at 3 dBm delivered, with DS on and with the auxiliary gates grounded.

Each mode gets a small-drive transient and a drive search to 3 dBm, and its
compression is taken against its own small-drive gain. Runs under signoff as a
command bench: the kit's models come from $SIGNOFF_HEADER and the leaf cells
from $SIGNOFF_NETLIST.
"""

import math
import os
import sys
from pathlib import Path
from string import Template

from molpad import measure, search
from molpad.bench import ROOT, BiasError, check_budget, run_deck

FREQ = 2.44e9
PERIODS = 16
SMALL_EMF = 0.016
SOURCE_OHM = 100.0
MODES = {"on": 1, "off": 0}


def available_dbm(emf_peak, source_ohm=SOURCE_OHM):
    """Available power of a sine source of this peak EMF behind source_ohm, in dBm."""
    if not emf_peak > 0:
        raise measure.MeasureError(f"no drive ({emf_peak!r} V)")
    return 10.0 * math.log10(emf_peak ** 2 / (8.0 * source_ohm) / 1e-3)


def measure_mode(run, mode, small_emf=SMALL_EMF):
    """Small-drive run, then the search to 3 dBm. run(mode, emf) returns a dict of one transient's figures."""
    small = run(mode, small_emf)
    first_db = 20 * math.log10(small_emf) + search.TARGET_DBM - small["pout_dbm"]

    def deliver(drive_db):
        figures = run(mode, 10 ** (drive_db / 20))
        return figures["pout_dbm"], figures

    _, _, large = search.find_drive(deliver, first_db)
    return small, large


def summarise(results):
    """Figures of both modes. results maps 'on' and 'off' to (small, large)."""
    on_small, on_large = results["on"]
    off_small, off_large = results["off"]
    comp_on = measure.compression_db(on_small["gain_db"], on_large["gain_db"])
    comp_off = measure.compression_db(off_small["gain_db"], off_large["gain_db"])
    return {
        "gain_small_db": on_small["gain_db"],
        "gain_small_off_db": off_small["gain_db"],
        "gain3_db": on_large["gain_db"],
        "gain3_off_db": off_large["gain_db"],
        "comp_db": comp_on,
        "comp_off_db": comp_off,
        "ds_gain_db": comp_off - comp_on,
        "pout_dbm": on_large["pout_dbm"],
        "pout_off_dbm": off_large["pout_dbm"],
    }


class Transient:
    """One ngspice transient of the whole circuit at the corner signoff sets."""

    deck = "compress_tran.sp"
    columns = 11

    def __init__(self, folder, environment):
        self.folder = Path(folder)
        self.template = Template((ROOT / "benches" / self.deck).read_text())
        self.fixed = {
            "header": environment["SIGNOFF_HEADER"],
            "netlist": environment["SIGNOFF_NETLIST"],
            "root": str(ROOT),
            "code": environment.get("SIGNOFF_CODE", "7"),
        }
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.vdd2 = float(environment["SIGNOFF_VDD2"])
        self.count = 0

    def __call__(self, mode, emf):
        columns, idd, idd2 = self.simulate(mode, dsen=MODES[mode], emf=f"{emf:.6g}")
        return figures(columns, emf, self.vdd, self.vdd2) | {"idd_op_ma": idd, "idd2_op_ma": idd2}

    def simulate(self, label, **values):
        """Run the deck once with these values filled in; returns its columns and both operating currents in mA."""
        self.count += 1
        name = f"tran{self.count:02d}_{label}"
        data = self.folder / f"{name}.txt"
        text = run_deck(self.folder, name, self.template.substitute(self.fixed, data=data.name, **values))
        idd, idd2 = operating_currents(text)
        check_budget(idd, idd2)
        return measure.read_columns(data, self.columns), idd, idd2


def operating_currents(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("idd_ma", "idd2_ma") and words[1] == "=":
            found[words[0]] = float(words[2])
    if len(found) != 2:
        raise RuntimeError("the transient deck printed no operating-point supply currents")
    return found["idd_ma"], found["idd2_ma"]


def figures(columns, emf, vdd, vdd2):
    """One transient's figures. Columns as compress_tran.sp writes them."""
    time, vout, idd, idd2, drain_p, drain_n, tank_p, tank_n, source_p, source_n, cascode_gate = columns
    span = PERIODS / FREQ
    window = time >= time[-1] - span
    tone = measure.amplitude(time, vout, FREQ, PERIODS)
    sources = (source_p[window], source_n[window])
    supply, supply2 = measure.mean(time, idd, span), measure.mean(time, idd2, span)
    return {
        "pout_dbm": measure.dbm(tone),
        "gain_db": measure.gain_db(tone, emf),
        "drive_dbm": available_dbm(emf),
        "idd_ma": 1e3 * supply,
        "idd2_ma": 1e3 * supply2,
        "power_mw": 1e3 * (vdd * supply + vdd2 * supply2),
        "main_vd_min_v": min(side.min() for side in sources),
        "lv_vds_peak_v": max(side.max() for side in sources),
        "hv_drain_peak_v": max(drain_p[window].max(), drain_n[window].max()),
        "hv_vds_peak_v": max((drain_p - source_p)[window].max(), (drain_n - source_n)[window].max()),
        "hv_vdg_peak_v": max((drain_p - cascode_gate)[window].max(), (drain_n - cascode_gate)[window].max()),
        "gain_cascode_vdg_peak_v": max(tank_p[window].max(), tank_n[window].max()),
    }


def main():
    environment = os.environ
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    run = Transient(folder, environment)
    try:
        results = {mode: measure_mode(run, mode) for mode in MODES}
    except BiasError as error:
        print(f"{error}, so no figures")
        return 0
    summary = summarise(results)
    on_large = results["on"][1]
    summary |= {key: on_large[key] for key in on_large if key.endswith("_v")}
    summary["power_mw"] = on_large["power_mw"]
    summary["idd_op_ma"], summary["idd2_op_ma"] = on_large["idd_op_ma"], on_large["idd2_op_ma"]
    summary["drive_dbm"] = on_large["drive_dbm"]
    summary["idd_3dbm_ma"], summary["idd2_3dbm_ma"] = on_large["idd_ma"], on_large["idd2_ma"]
    summary["transients"] = run.count
    for name, value in summary.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
