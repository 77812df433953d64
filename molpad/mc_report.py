"""Writes the section of results/mc.md on the mismatch of the model and compress at ss and ss_hot."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

# figures of the record, by bench
FIGURES = {"model": ("oip3_dbm",), "compress": ("comp_db", "ds_gain_db")}
TITLES = {"oip3_dbm": "OIP3, model (dBm)", "comp_db": "Compression at 3 dBm (dB)",
          "ds_gain_db": "DS benefit (dB)"}
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
GROUP = re.compile(r"^(\w+) (\S+)(?: \S+=\S+)*( mismatch)?: (.*)$")


def printed(text):
    """Every 'name = number' line of a log, the last value of each name."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                continue
    return values


def last_line(path):
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else ""


def run_folders(folder, bench, corner):
    """The nominal run folder and each sample's, as {sample or 0: path}.

    signoff names them CORNER_code_C for the nominal run and CORNER_code_C_sample_N.
    """
    pattern = re.compile(rf"{re.escape(corner)}(?:_code_[\d.]+)?(?:_sample_(\d+))?")
    found = {}
    for path in sorted((Path(folder) / "spec" / bench).glob("*")):
        match = pattern.fullmatch(path.name)
        if path.is_dir() and match:
            found[int(match[1] or 0)] = path
    return found


def read_run(path, names):
    """The figures of one run, or the reason it has none."""
    log = path / "command.log" if path else None
    if log is None or not log.is_file():
        return {"failed": f"no run{'' if path is None else f' ({path} holds no command.log)'}"}
    values = printed(log.read_text(errors="replace"))
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        said = last_line(log)
        return {"failed": f"no {', '.join(missing)}" + (f": {said}" if said else "")}
    return {name: values[name] for name in names}


def first_current(path):
    """The first idd_ma that a deck's log printed, or None."""
    if path is None or not path.is_file():
        return None
    return printed_first(path.read_text(errors="replace"), "idd_ma")


def printed_first(text, name):
    for line in text.splitlines():
        match = VALUE.match(line)
        if match and match[1] == name:
            try:
                return float(match[2])
            except ValueError:
                return None
    return None


def same_chip(folder, corners, samples):
    """How many samples give the same supply current in the model's AC run and in compress's first transient.

    Both decks place the whole circuit alone, so one seed should draw one chip in both.
    Returns (agreeing, compared).
    """
    agreeing = compared = 0
    for corner in corners:
        model, compress = run_folders(folder, "model", corner), run_folders(folder, "compress", corner)
        for sample in range(1, samples + 1):
            pair = [first_current(runs[sample] / name if sample in runs else None)
                    for runs, name in ((model, "ac.log"), (compress, "tran01_on.log"))]
            if None in pair:
                continue
            compared += 1
            agreeing += math.isclose(*pair, rel_tol=1e-6)
    return agreeing, compared


def collect(folder, corners, samples):
    """runs[bench][corner] = {"nominal": run, "samples": [run, ...]}, every asked run present."""
    runs = {}
    for bench, names in FIGURES.items():
        for corner in corners:
            folders = run_folders(folder, bench, corner)
            runs.setdefault(bench, {})[corner] = {
                "nominal": read_run(folders.get(0), names),
                "samples": [read_run(folders.get(sample), names) for sample in range(1, samples + 1)],
            }
    return runs


def spread(values):
    """Mean, sigma (n - 1), least and largest, with None where too few values stand."""
    if not values:
        return None, None, None, None
    sigma = statistics.stdev(values) if len(values) > 1 else None
    return statistics.fmean(values), sigma, min(values), max(values)


def cell(value, places=3):
    return "" if value is None else f"{value:.{places}f}"


def spread_table(runs, corners):
    lines = ["| Figure | Corner | Nominal | Mean | Sigma | Least | Largest | Samples with a figure |",
             "|---|---|---|---|---|---|---|---|"]
    for bench, names in FIGURES.items():
        for name in names:
            for corner in corners:
                found = runs[bench][corner]
                values = [run[name] for run in found["samples"] if "failed" not in run]
                nominal = found["nominal"].get(name)
                mean, sigma, low, high = spread(values)
                lines.append(f"| {TITLES[name]} | {corner} | {cell(nominal)} | {cell(mean)} | {cell(sigma)} | "
                             f"{cell(low)} | {cell(high)} | {len(values)} of {len(found['samples'])} |")
    return lines


def sample_table(runs, corners, samples):
    titles = [f"{TITLES[name]}, {corner}" for bench, names in FIGURES.items() for name in names for corner in corners]
    lines = ["| Sample | " + " | ".join(titles) + " |", "|---" * (len(titles) + 1) + "|"]
    for sample in range(samples):
        cells = []
        for bench, names in FIGURES.items():
            for name in names:
                for corner in corners:
                    run = runs[bench][corner]["samples"][sample]
                    cells.append("failed" if "failed" in run else cell(run[name]))
        lines.append(f"| {sample + 1} | " + " | ".join(cells) + " |")
    return lines


def counted(text):
    """The failed runs that signoff sim counted in each group it printed, by (bench, corner, sampled)."""
    found = {}
    for line in text.splitlines():
        match = GROUP.match(line)
        if not match:
            continue
        bench, corner, sampled, rest = match[1], match[2], bool(match[3]), match[4]
        many = re.match(r"(\d+) of (\d+) runs failed", rest)
        found[(bench, corner, sampled)] = int(many[1]) if many else 0 if re.match(r"[A-Za-z_]\w*=", rest) else 1
    return found


def failures(runs, signoff_counts=None):
    """(bench, corner, sample or None for the nominal run, reason) of each run with no figure.

    A group where signoff sim counted more failed runs than the logs show is
    listed too, with sample "all", so no run that signoff voided passes here.
    """
    found = []
    for bench, corners in runs.items():
        for corner, both in corners.items():
            if "failed" in both["nominal"]:
                found.append((bench, corner, None, both["nominal"]["failed"]))
            found += [(bench, corner, index, run["failed"]) for index, run in enumerate(both["samples"], start=1)
                      if "failed" in run]
            for sampled, group in ((False, [both["nominal"]]), (True, both["samples"])):
                seen = sum("failed" in run for run in group)
                said = (signoff_counts or {}).get((bench, corner, sampled), 0)
                if said > seen:
                    found.append((bench, corner, "all" if sampled else None,
                                  f"signoff sim counted {said} failed runs where the logs show {seen}"))
    return found


def name(sample):
    return {None: "the nominal run", "all": "the samples"}.get(sample, f"sample {sample}")


def render(runs, corners, samples, commit, command, status, text, chips=(0, 0)):
    out = ["", f"## Model and compression at {' and '.join(corners)}", ""]
    out += [f"The describing-function model (oip3_dbm) and compress (comp_db, ds_gain_db) ran at "
            f"{' and '.join(corners)} with {samples} fixed-seed mismatch samples each, and once with no mismatch "
            "for the nominal figure, in one run of signoff sim. iaux is the difference of two mirrored currents, "
            "so mismatch of either mirror moves the auxiliary gate, and these samples show how far that moves "
            f"OIP3 and the compression. Written by make mc at commit {commit} with this command:", ""]
    out += ["```", command, "```", ""]
    out += spread_table(runs, corners)
    agreeing, compared = chips
    out += ["", "The sigma is that of the samples (n - 1) and leaves out any sample that failed.", ""]
    out += ["Every deck that ngspice reads draws its mismatch from the seed device by device, in the order of its "
            "instances. compress and the model's operating-point and AC run place the whole circuit alone, so at "
            "one seed they draw the same chip, and a compress sample is one chip through all its transients. The "
            f"supply current of the model's AC run and of compress's first transient agree at {agreeing} of the "
            f"{compared} samples where both ran. The model's DC sweeps and its block run place cells on their own, "
            "so they draw other values from the same statistics. The bias levels that the sweeps hold, the "
            "auxiliary gate among them, come from the AC run and so from the sample's own chip.", ""]
    out += sample_table(runs, corners, samples)
    out.append("")
    found = failures(runs, counted(text))
    if found:
        out += [f"{len(found)} runs or groups failed:", ""]
        out += [f"- {bench} at {corner}, {name(sample)}: {why}" for bench, corner, sample, why in found]
    else:
        out.append("Every sample and every nominal run gave its figures.")
    out += ["", f"signoff sim exited {status}, and printed:", "", "```", text.rstrip(), "```", ""]
    return "\n".join(out)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--status", type=int, required=True, help="the exit status of signoff sim")
    parser.add_argument("--printed", required=True, help="what signoff sim printed")
    options = parser.parse_args(arguments)
    corners = [name for name in options.corners.split(",") if name]
    if not corners or options.samples < 2:
        print("mc_report: needs a corner and two samples or more", file=sys.stderr)
        return 1
    try:
        text = Path(options.printed).read_text(errors="replace")
    except OSError as error:
        print(f"mc_report: can't read {options.printed}: {error.strerror}", file=sys.stderr)
        return 1
    runs = collect(options.folder, corners, options.samples)
    if all("failed" in run for corner in runs["model"].values() for run in [corner["nominal"], *corner["samples"]]) \
            and all("failed" in run for corner in runs["compress"].values() for run in [corner["nominal"], *corner["samples"]]):
        print(f"mc_report: no run under {options.folder} gave a figure", file=sys.stderr)
        return 1
    chips = same_chip(options.folder, corners, options.samples)
    sys.stdout.write(render(runs, corners, options.samples, options.commit, options.command, options.status, text,
                            chips))
    return 2 if failures(runs, counted(text)) else 0


if __name__ == "__main__":
    sys.exit(main())
