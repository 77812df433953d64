"""Mode conversion of the extracted core with one twin group of its wiring capacitors at a time."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

TWIN = {"gmp": "gmn", "gmn": "gmp", "gap": "gan", "gan": "gap", "sp": "sn", "sn": "sp", "dp": "dn", "dn": "dp",
        "vcas2": "vcas2", "vss": "vss"}
CAPACITOR = re.compile(r"^(c\w*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
FIGURE = re.compile(r"^(cm_dm_pct|cm_dm_deg)\s*=\s*(\S+)")


class ContributionError(RuntimeError):
    """A run folder or deck output the contributions can't be taken from."""


def value_farads(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)\w*", text, re.I)
    if match is None:
        raise ContributionError(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def orbit(first, second):
    """Name of the twin group of a capacitor between two nets, the p member first.

    A twin group is a capacitor and its mirror between the twin nets, such as
    gmp-vss with gmn-vss or dp-sn with dn-sp.
    """
    for net in (first, second):
        if net not in TWIN:
            raise ContributionError(f"net {net} has no twin")
    pair = tuple(sorted((first, second)))
    mirror = tuple(sorted((TWIN[first], TWIN[second])))
    members = sorted({pair, mirror}, key=lambda nets: (sum(net.endswith("n") for net in nets), nets))
    return " / ".join("-".join(nets) for nets in members)


def wiring(lines):
    """Index of each core wiring capacitor line, with its group and value."""
    found, inside = [], False
    for index, line in enumerate(lines):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == "output_stage"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("c"):
            match = CAPACITOR.match(line.strip())
            if match is None:
                raise ContributionError(f"capacitor line not understood: {line}")
            _, first, second, value = match.groups()
            found.append((index, orbit(first.lower(), second.lower()), (first.lower(), second.lower()),
                          value_farads(value)))
    if not found:
        raise ContributionError("no wiring capacitor in the core")
    return found


def run(folder):
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if done.returncode != 0 or set(figures) != {"cm_dm_pct", "cm_dm_deg"}:
        raise ContributionError(f"the deck in {folder} printed no mode conversion")
    return figures


def copy_with(source, target, spiceinit, lines, keep):
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    shutil.copy(source / "run.sp", target / "run.sp")
    shutil.copy(spiceinit, target / ".spiceinit")
    text = [line for index, line in enumerate(lines) if index in keep]
    (target / "cells.spice").write_text("\n".join(text) + "\n")


def main(argv=None):
    """Copies signoff's mode_conversion run of one corner, keeps one twin group of capacitors in each copy and reruns it."""
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="signoff's mode_conversion folder of one corner")
    parser.add_argument("--out", type=Path, required=True, help="folder for the scratch copies")
    parser.add_argument("--spiceinit", type=Path, default=Path("build/signoff/output_stage/spice/.spiceinit"))
    parser.add_argument("--top", type=int, default=12, help="groups to print, largest first")
    options = parser.parse_args(argv)

    for name in ("run.sp", "cells.spice"):
        if not (options.run / name).is_file():
            raise ContributionError(f"{options.run / name} is missing")
    if not options.spiceinit.is_file():
        raise ContributionError(f"{options.spiceinit} is missing")
    lines = (options.run / "cells.spice").read_text().splitlines()
    capacitors = wiring(lines)
    others = set(range(len(lines))) - {index for index, *_ in capacitors}

    groups = {}
    for index, group, nets, farads in capacitors:
        groups.setdefault(group, []).append((index, nets, farads))

    copy_with(options.run, options.out / "all", options.spiceinit, lines, set(range(len(lines))))
    total = run(options.out / "all")
    copy_with(options.run, options.out / "none", options.spiceinit, lines, others)
    bare = run(options.out / "none")

    rows = []
    for number, (group, members) in enumerate(sorted(groups.items())):
        folder = options.out / f"group{number:02d}"
        copy_with(options.run, folder, options.spiceinit, lines, others | {index for index, _, _ in members})
        figures = run(folder)
        by_pair = {}
        for _, nets, farads in members:
            key = "-".join(sorted(nets))
            by_pair[key] = by_pair.get(key, 0.0) + farads
        rows.append((figures["cm_dm_pct"], figures["cm_dm_deg"], group, by_pair))

    print(f"all wiring capacitors: {total['cm_dm_pct']:.4f} % at {total['cm_dm_deg']:.1f} deg")
    print(f"devices alone: {bare['cm_dm_pct']:.2e} %")
    print("| Group | Capacitance (fF) | Alone (%) | Phase (deg) |")
    print("|---|---|---|---|")
    for percent, degrees, group, by_pair in sorted(rows, reverse=True)[:options.top]:
        values = " / ".join(f"{1e15 * by_pair.get(name.strip(), 0.0):.2f}" for name in group.split("/"))
        print(f"| {group} | {values} | {percent:.4f} | {degrees:.0f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ContributionError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
