"""Where the output core parts from its DC-swept curve: short transients that each remove one mechanism."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from molpad import compress, gmsweep, measure, model_bench
from molpad.bench import BiasError

LOW_FREQ = (1e8, 1e9)

BALUN = """vvdd2 vdd2 0 {vdd2}
xbalun dp dn outp outn vdd2 0 output_balun
rload outp outn 100
cw_dp dp 0 30f
cw_dn dn 0 30f"""
FIXED = """vdp dp 0 ${level}
vdn dn 0 ${level}"""
RESISTOR = """vfeed feed 0 ${level}
lfeedp feed dp 100u
lfeedn feed dn 100u
rloadp dp mid ${half}
rloadn dn mid ${half}
cmid mid 0 100n"""


def tones(path, freq, columns):
    """Per-side fundamental amplitudes of every column after the time column."""
    data = measure.read_columns(path, columns + 1)
    return [measure.amplitude(data[0], column, freq, compress.PERIODS) / 2 for column in data[1:]]


def change_db(small, large):
    """Change of a transfer ratio from small to large drive, each as (input, output)."""
    return 20 * math.log10((large[1] / large[0]) / (small[1] / small[0]))


class Core:
    """The core from gate sources at the corner's bias, with one kind of drain load."""

    def __init__(self, deck, corner):
        self.deck, self.corner = deck, corner
        self.count = 0

    def run(self, main, load, freq=compress.FREQ):
        self.count += 1
        name = f"core{self.count:02d}"
        levels = self.corner.levels
        aux = main * self.corner.aux / self.corner.main
        self.deck.run("dynamic_core.sp", name, data=f"{name}.txt", freq=f"{freq:.6g}", main=f"{main:.6g}",
                      aux=f"{aux:.6g}", load=load, step=f"{1 / freq / 200:.4g}",
                      stop=f"{(compress.PERIODS + 10) / freq:.4g}",
                      bias_main=f"{levels['bias_main']:.6g}", bias_aux=f"{levels['bias_aux']:.6g}",
                      bias_cascode=f"{levels['bias_cascode']:.6g}")
        gate, current, drain = tones(self.deck.folder / f"{name}.txt", freq, 3)
        return gate, current, drain

    def change(self, amplitudes, load, freq=compress.FREQ):
        small, large = (self.run(main, load, freq) for main in amplitudes)
        return change_db(small[:2], large[:2]), large


def main():
    environment = os.environ
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    deck = gmsweep.Deck(folder, environment)
    try:
        corner = gmsweep.corner_run(deck)
    except BiasError as error:
        print(f"{error}, so no figures")
        return 0
    swept = gmsweep.sweeps(deck, corner)
    level = corner.levels["level_drain"]
    rows = []

    # whole circuit at the small-signal drive for 3 dBm and an eighth of it
    whole = compress.Transient(folder, environment)
    found = []
    for share in (model_bench.BLOCK_SMALL, 1.0):
        columns, _, _ = whole.simulate("whole", dsen=1, emf=f"{share * corner.emf3:.6g}")
        time = columns[0]
        tone = [measure.amplitude(time, side_p - side_n, compress.FREQ, compress.PERIODS) / 2
                for side_p, side_n in ((columns[4], columns[5]), (columns[6], columns[7]))]
        found.append((share * corner.emf3, tone[1], tone[0]))
    (emf_s, tank_s, drain_s), (emf_l, tank_l, drain_l) = found
    rows.append(("whole_gain_stage_db", "whole circuit, gain stage (source to tank)", change_db((emf_s, tank_s), (emf_l, tank_l))))
    rows.append(("whole_core_db", "whole circuit, core (tank to drain)", change_db((tank_s, drain_s), (tank_l, drain_l))))

    # core with coupling and balun from a tank-node source, as the model bench runs it
    block = [tuple(abs(phasor) for phasor in point) for point in model_bench.block_points(deck, corner)]
    rows.append(("tank_source_db", "tank nodes from a source (gate to drain current)", change_db(*block)))
    amplitudes = (block[0][0], block[1][0])

    # core from gate sources with the same main-gate amplitudes
    core = Core(deck, corner)
    balun_db, balun_large = core.change(amplitudes, BALUN)
    resistance = 2 * balun_large[2] / balun_large[1]
    resistor = RESISTOR.replace("${level}", f"{level:.6g}").replace("${half}", f"{resistance / 2:.6g}")
    fixed = FIXED.replace("${level}", f"{level:.6g}")
    rows.append(("gate_sources_balun_db", "gates from sources, balun", balun_db))
    rows.append(("gate_sources_resistor_db", f"gates from sources, {resistance:.0f} ohm load", core.change(amplitudes, resistor)[0]))
    rows.append(("gate_sources_held_db", "gates from sources, drains held", core.change(amplitudes, fixed)[0]))
    for freq in sorted(LOW_FREQ, reverse=True):
        rows.append((f"held_{freq / 1e6:.0f}mhz_db", f"drains held, {freq / 1e9:g} GHz", core.change(amplitudes, fixed, freq)[0]))
    rows.append((f"resistor_{LOW_FREQ[0] / 1e6:.0f}mhz_db", f"{resistance:.0f} ohm load, {LOW_FREQ[0] / 1e9:g} GHz", core.change(amplitudes, resistor, LOW_FREQ[0])[0]))

    # the swept curve's describing function at the same amplitudes
    fundamentals = swept["core_sum"].fundamental(np.array(amplitudes))
    rows.append(("swept_curve_db", "DC-swept curve, Fourier", change_db((amplitudes[0], fundamentals[0]), (amplitudes[1], fundamentals[1]))))

    print(f"main-gate amplitude {amplitudes[1]:.4f} V at 3 dBm out, {amplitudes[0]:.4f} V small")
    print(f"gate_large_v = {amplitudes[1]:.5g}")
    for _, label, value in rows:
        print(f"{value:+8.4f} dB  {label}")
    for name, _, value in rows:
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
