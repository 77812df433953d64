"""Gain at code 7 of the whole circuit with one group of the extracted core's wiring capacitors taken out at a time."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from molpad.mode_contributions import CAPACITOR, ContributionError, value_farads

GATES = {"gmp", "gmn", "gap", "gan"}
SOURCES = {"sp", "sn"}
DRAINS = {"dp", "dn"}
GROUPS = (
    ("p to n gate", lambda a, b: {a, b} in ({"gmp", "gmn"}, {"gap", "gan"})),
    ("gate to gate, same side", lambda a, b: {a, b} in ({"gmp", "gap"}, {"gmn", "gan"})),
    ("gate to gate, other side", lambda a, b: {a, b} in ({"gmp", "gan"}, {"gmn", "gap"})),
    ("gate to vss", lambda a, b: {a, b} & GATES and {a, b} & {"vss"}),
    ("gate to source", lambda a, b: {a, b} & GATES and {a, b} & SOURCES),
    ("gate to drain and vcas2", lambda a, b: {a, b} & GATES and {a, b} & (DRAINS | {"vcas2"})),
    ("source to vss", lambda a, b: {a, b} & SOURCES and {a, b} & {"vss"}),
    ("sp to sn", lambda a, b: {a, b} == SOURCES),
    ("source to vcas2", lambda a, b: {a, b} & SOURCES and {a, b} & {"vcas2"}),
    ("drain to source", lambda a, b: {a, b} & DRAINS and {a, b} & SOURCES),
    ("drain to vss", lambda a, b: {a, b} & DRAINS and {a, b} & {"vss"}),
    ("dp to dn", lambda a, b: {a, b} == DRAINS),
    ("drain to vcas2", lambda a, b: {a, b} & DRAINS and {a, b} & {"vcas2"}),
    ("vcas2 to vss", lambda a, b: {a, b} == {"vcas2", "vss"}),
)
GAIN = re.compile(r"^row gain, \w+ on the schematic: (\S+) dB")


def group_of(first, second):
    for name, test in GROUPS:
        if test(first, second):
            return name
    raise ContributionError(f"a capacitor from {first} to {second} fits no group")


def wiring(lines):
    """Index, group and value of each wiring capacitor of the core."""
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower().startswith("c"):
            match = CAPACITOR.match(line.strip())
            if match is None:
                raise ContributionError(f"capacitor line not understood: {line}")
            _, first, second, value = match.groups()
            found.append((index, group_of(first.lower(), second.lower()), value_farads(value)))
    if not found:
        raise ContributionError("no wiring capacitor in the extraction")
    return found


def gain(folder, name, lines, keep, corner):
    """Gain of one copy of the extraction, run through a scratch configuration that names it as the core's."""
    netlist = folder / f"{name}.spice"
    netlist.write_text("\n".join(line for index, line in enumerate(lines) if index in keep) + "\n")
    config = folder / f"{name}.toml"
    config.write_text(f'include = "signoff/molpad.toml"\n\n[[cell]]\nname = "output_stage"\n'
                      f'layout = "build/layout/output_stage.gds"\nextracted = "{netlist}"\n')
    done = subprocess.run(["signoff", "sim", str(config), "sparams", "--corner", corner, "--at", "code=7",
                           "--out", str(folder / f"{name}_{corner}")], capture_output=True, text=True)
    for line in done.stdout.splitlines():
        match = GAIN.match(line.strip())
        if match:
            return float(match.group(1))
    raise ContributionError(f"no gain row from the copy {name} at {corner}; see {folder / (name + '_' + corner)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction", type=Path, help="the core's extraction, build/extracted/output_stage.spice")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--corner", action="append", required=True)
    options = parser.parse_args(argv)
    if not options.extraction.is_file():
        raise ContributionError(f"{options.extraction} is missing")
    options.out.mkdir(parents=True, exist_ok=True)
    lines = options.extraction.read_text().splitlines()
    capacitors = wiring(lines)
    everything = set(range(len(lines)))
    totals = {}
    for _, group, farads in capacitors:
        totals[group] = totals.get(group, 0.0) + farads

    print("| Capacitors taken out | Total (fF) | " + " | ".join(f"Gain at {corner} (dB)" for corner in options.corner)
          + " |")
    print("|---|---|" + "---|" * len(options.corner))
    reference = {corner: gain(options.out, "all", lines, everything, corner) for corner in options.corner}
    print("| none | | " + " | ".join(f"{reference[corner]:.3f}" for corner in options.corner) + " |")
    whole = sum(totals.values())
    for number, (group, _) in enumerate(GROUPS):
        if group not in totals:
            continue
        members = [index for index, name, _ in capacitors if name == group]
        # signoff takes no copy with under half of Magic's wiring, so a larger
        # group is taken out one capacitor at a time and the steps are summed
        parts = [members] if totals[group] < whole / 2 else [[index] for index in members]
        figures = []
        for corner in options.corner:
            steps = [gain(options.out, f"without{number:02d}_{part:02d}", lines, everything - set(indices), corner)
                     - reference[corner] for part, indices in enumerate(parts)]
            figures.append(sum(steps))
        label = group if len(parts) == 1 else f"{group}, one capacitor at a time, summed"
        print(f"| {label} | {1e15 * totals[group]:.1f} | " + " | ".join(f"{value:+.3f}" for value in figures) + " |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ContributionError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
