"""Writes the two-tone record of every corner run, as markdown and CSV, from the twotone bench's runs."""

import argparse
import csv
import io
import json
import math
import re
import sys
from pathlib import Path

from molpad.stress import CLASSES, LV_RATING, HV_RATING, within_ratings
from molpad.twotone import CUT_VARIABLE, figures

POWER_KEYS = ("low", "high", "im3_low", "im3_high")
MODEL_KEYS = ("knee", "fourier", "lower", "im3_dbm")
SIDES = {"low": "2.38 GHz", "high": "2.50 GHz"}


class ReportError(RuntimeError):
    """A two-tone run that is missing or unreadable."""


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is {value!r}, not a finite number")
    return value


def reason(value, name):
    if not isinstance(value, str) or not value:
        raise TypeError(f"the reason of {name} is not text")


# one corner's run

def check_model(record):
    model = record["model"]
    number(model["seconds"], "the model's time")
    if "failed" in model:
        reason(model["failed"], "the model's stop")
        return
    number(model["least_dbm"], "the model's least intercept")
    number(model["least_at_dbm"], "the tone power of the model's least intercept")
    found = model["points"]
    if len(found) != len(record["points"]):
        raise ValueError(f"{len(found)} model points for {len(record['points'])} two-tone points")
    for point, beside in zip(record["points"], found):
        where = f"the model at {point['target_dbm']} dBm"
        if "failed" in point:
            if beside is not None:
                raise ValueError(f"{where} has figures where the two-tone point failed")
            continue
        if "failed" in beside:
            reason(beside["failed"], where)
            continue
        for key in MODEL_KEYS:
            number(beside[key], f"{where}, {key}")
        if beside["chain"] not in ("knee", "fourier") or beside["lower"] != min(beside["knee"], beside["fourier"]):
            raise ValueError(f"{where} does not take the lower of its two chains")


def check(record):
    """Raise ValueError, KeyError or TypeError unless the record holds every point it was asked for."""
    for key in ("vdd", "vdd2", "temp", "code", "workers", "settle_s", "window_s", "seconds"):
        number(record[key], key)
    if not isinstance(record["corner"], str) or not record["corner"]:
        raise ValueError("the run names no corner")
    low, high = (number(tone, "a tone") for tone in record["tones_hz"])
    if not 0 < low < high:
        raise ValueError(f"tones {low} and {high} Hz are not in order")
    if "failed" in record["small"]:
        reason(record["small"]["failed"], "the small-drive run's stop")
    else:
        number(record["small"]["gain_db"], "the small-drive gain")

    targets, asked, full = ([point["target_dbm"] for point in record["points"]], record["targets_dbm"],
                            record["full_targets_dbm"])
    if not targets or targets != asked:
        raise ValueError(f"points at {targets} dBm, where the run asked for {asked}")
    if [target for target in full if target in asked] != asked:
        raise ValueError(f"points at {asked} dBm are not among the bench's {full}")
    if (asked != full) != bool(record["cut"]):
        raise ValueError(f"the run asked for {asked} of {full} dBm and its cut reads {record['cut']!r}")
    for point in record["points"]:
        if "failed" in point:
            reason(point["failed"], f"the point at {point['target_dbm']} dBm")
            continue
        number(point["seconds"], f"the time of the point at {point['target_dbm']} dBm")
        for key in POWER_KEYS:
            number(point["powers"][key], f"{key} at {point['target_dbm']} dBm")
        for key, *_ in CLASSES:
            number(point["peaks"][key]["volts"], f"the {key} peak at {point['target_dbm']} dBm")
            number(point["peaks"][key]["rating"], f"the {key} rating")
    check_model(record)


def load(path):
    """One corner's twotone.json, checked."""
    try:
        record = json.loads(Path(path).read_text())
        check(record)
    except (OSError, ValueError, KeyError, TypeError, IndexError) as error:
        raise ReportError(f"{path}: {error!r}") from None
    return record


def last_line(path):
    if not path.is_file():
        return ""
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1] if lines else ""


def collect(folder, corners):
    """Each corner's record, or the reason it has none, in the order of corners.

    signoff runs the bench of corner X in spec/twotone/X (X_code_N with a code set).
    """
    found = []
    runs = Path(folder) / "spec" / "twotone"
    for corner in corners:
        pattern = re.compile(rf"{re.escape(corner)}(_code_\d+)?")
        folders = [path for path in sorted(runs.glob("*")) if path.is_dir() and pattern.fullmatch(path.name)]
        if len(folders) != 1:
            words = "no run folder" if not folders else f"{len(folders)} run folders"
            found.append({"corner": corner, "failed": f"signoff left {words} of it under {runs}"})
            continue
        path = folders[0] / "twotone.json"
        if not path.is_file():
            said = last_line(folders[0] / "command.log")
            found.append({"corner": corner, "failed": "the run stopped before it wrote twotone.json"
                          + (f" ({said})" if said else f", and {folders[0]}/command.log says nothing")})
            continue
        try:
            record = load(path)
        except ReportError as error:
            found.append({"corner": corner, "failed": f"unreadable run: {error}"})
            continue
        if record["corner"] != corner:
            found.append({"corner": corner, "failed": f"{path} holds the run of {record['corner']}"})
            continue
        found.append({"corner": corner, "record": record})
    return found


# figures of a corner

def beside(record, index):
    """The model at point index, or None where either the point or the whole model failed."""
    return record["model"].get("points", [None] * len(record["points"]))[index]


def excess(record, index):
    point, model = record["points"][index], beside(record, index)
    if "failed" in point or not model or "failed" in model:
        return None
    return model["lower"] - figures(point["powers"])["oip3_dbm"]


def least(record):
    """The transistors' least intercept over the points that ran, and its target, or None."""
    run = [(figures(point["powers"])["oip3_dbm"], point["target_dbm"]) for point in record["points"]
           if "failed" not in point]
    return min(run) if run else None


def failures(record):
    """Every failed point and model point of a corner, as (target or None, words)."""
    found = [(point["target_dbm"], f"the point failed: {point['failed']}")
             for point in record["points"] if "failed" in point]
    if "failed" in record["small"]:
        found.insert(0, (None, f"the small-drive run failed: {record['small']['failed']}"))
    if "failed" in record["model"]:
        found.append((None, f"the model failed: {record['model']['failed']}"))
    for index, point in enumerate(record["points"]):
        model = beside(record, index)
        if model and "failed" in model:
            found.append((point["target_dbm"], f"the model failed: {model['failed']}"))
    return found


def cell(value, places=2):
    return "" if value is None else f"{value:.{places}f}"


def escaped(text):
    return text.replace("|", "\\|")


def volts(peak):
    mark = " (over)" if peak["volts"] >= peak["rating"] else ""
    return f"{peak['volts']:.3f}{mark}"


# markdown

def markdown_table(titles, table):
    lines = ["| " + " | ".join(titles) + " |", "|" + "---|" * len(titles)]
    lines += ["| " + " | ".join(cells) + " |" for cells in table]
    return lines


def intercept_rows(record):
    titles = ["Tone target (dBm)", "Tones at the load (dBm)", "IM3 (dBm)", "IM3 (dBc)", "OIP3 (dBm)",
              "Model OIP3, knee (dBm)", "Model OIP3, Fourier (dBm)", "Model OIP3 (dBm)", "Model IM3 (dBm)",
              "Excess (dB)", "Time (min)"]
    table = []
    for index, point in enumerate(record["points"]):
        cells = [f"{point['target_dbm']:g}"]
        if "failed" in point:
            table.append(cells + [f"failed: {escaped(point['failed'])}"] + [""] * (len(titles) - 2))
            continue
        powers, result = point["powers"], figures(point["powers"])
        cells += [f"{powers['low']:.2f}, {powers['high']:.2f}", f"{result['im3_dbm']:.2f} at {SIDES[result['im3_side']]}",
                  f"{result['im3_dbc']:.2f}", f"{result['oip3_dbm']:.2f}"]
        model = beside(record, index)
        if model and "failed" in model:
            cells += [f"model failed: {escaped(model['failed'])}", "", "", "", ""]
        elif model:
            cells += [cell(model["knee"]), cell(model["fourier"]), cell(model["lower"]), cell(model["im3_dbm"]),
                      f"{excess(record, index):+.2f}"]
        else:
            cells += [""] * 5
        table.append(cells + [f"{point['seconds'] / 60:.1f}"])
    return titles, table


def peak_rows(record):
    titles = ["Tone target (dBm)"] + [f"{name} (V)" for _, name, *_ in CLASSES] + ["Within ratings"]
    table = []
    for point in record["points"]:
        if "failed" in point:
            continue
        table.append([f"{point['target_dbm']:g}"] + [volts(point["peaks"][key]) for key, *_ in CLASSES]
                     + ["yes" if within_ratings(point) else "no"])
    return titles, table


def corner_summary(entry):
    """One row of the table of corners."""
    if "failed" in entry:
        return [entry["corner"], f"failed: {escaped(entry['failed'])}", "", "", "", "", ""]
    record = entry["record"]
    points = record["points"]
    ran = sum("failed" not in point for point in points)
    lowest = least(record)
    model = record["model"]
    model_least = None if "failed" in model else model["least_dbm"]
    gaps = [value for value in (excess(record, index) for index in range(len(points))) if value is not None]
    return [entry["corner"], f"{ran} of {len(points)}",
            "" if lowest is None else f"{lowest[0]:.2f} at {lowest[1]:g}",
            "model failed" if model_least is None else f"{model_least:.2f} at {model['least_at_dbm']:g}",
            "" if lowest is None or model_least is None else f"{model_least - lowest[0]:+.2f}",
            f"{max(gaps):+.2f}" if gaps else "", f"{record['seconds'] / 60:.1f}"]


def corner_section(entry):
    out = [f"## {entry['corner']}", ""]
    if "failed" in entry:
        return out + [f"This corner has no record, because {entry['failed']}.", ""]
    record = entry["record"]
    words = (f"At {record['vdd']:g} V and {record['vdd2']:g} V, {record['temp']:g} C, code {record['code']}.")
    if "failed" in record["small"]:
        words += f" The small-drive run failed ({record['small']['failed']}), so no two-tone point ran."
    else:
        words += f" The small-drive gain is {record['small']['gain_db']:.2f} dB."
    out += [words, ""]
    out += markdown_table(*intercept_rows(record))
    out.append("")
    peaks = peak_rows(record)
    if peaks[1]:
        out += ["Device peaks in the window of each point:", ""]
        out += markdown_table(*peaks)
        out.append("")

    lowest, model = least(record), record["model"]
    if lowest is None:
        words = "No point ran, so the transistors give no least intercept."
    else:
        words = (f"The transistors' least intercept over the points that ran is {lowest[0]:.2f} dBm "
                 f"(at {lowest[1]:g} dBm a tone).")
    if "failed" in model:
        words += f" The model stopped ({model['failed']}), so it has no figure here."
    else:
        low, high, _ = model["span_dbm"]
        words += (f" The model's least, over {low:g} to {high:g} dBm a tone, is {model['least_dbm']:.2f} dBm "
                  f"(at {model['least_at_dbm']:g} dBm)")
        words += "." if lowest is None else f", {model['least_dbm'] - lowest[0]:+.2f} dB from the transistors'."
    out.append(words)
    found = failures(record)
    if found:
        out += ["", f"Failed at {entry['corner']}:", ""]
        out += [f"- {'' if target is None else f'{target:g} dBm: '}{words}" for target, words in found]
    timed = [point["seconds"] for point in record["points"] if "failed" not in point]
    words = (f"The corner took {record['seconds'] / 60:.1f} min of wall time, with the points on {record['workers']} "
             f"workers and the model's own runs ({model['seconds'] / 60:.1f} min) beside them.")
    if timed:
        words += f" A two-tone point took {sum(timed) / len(timed) / 60:.1f} min on average."
    out += ["", words, ""]
    return out


def render(found, commands, commit):
    records = [entry["record"] for entry in found if "record" in entry]
    out = ["<!-- Generated by make twotone (molpad/twotone_report.py); edit the generator, not this file. -->",
           "# Two-tone record", ""]
    words = ("Two equal tones drive the whole circuit with DS on, and each corner of the run gets a section "
             "below. The output core is the netlist extracted from its layout and every other block is its "
             "schematic, as signoff/molpad.toml gives them.")
    if records:
        record = records[0]
        low, high = record["tones_hz"]
        words = (f"Two equal tones at {low / 1e9:g} and {high / 1e9:g} GHz drive the whole circuit at code "
                 f"{record['code']} with DS on, and each corner of the run gets a section below. The output core is "
                 "the netlist extracted from its layout and every other block is its schematic, as "
                 "signoff/molpad.toml gives them. A small single tone at 2.44 GHz gives the gain, and the drive of "
                 "each point is set from it so that each tone lands near its target. The powers are measured at "
                 f"the 100 ohm load. Each point is one transient, read over one whole "
                 f"{1e9 * record['window_s']:.0f} ns beat after {1e9 * record['settle_s']:.1f} ns of settling.")
    out += [words, ""]
    words = ("Beside each point stands the describing-function model at the same measured tone power, built at "
             "the corner from its own runs as the model bench builds it. Its two chains (knee terms and the exact "
             "Fourier result of the swept curves) give one single-point intercept each, with the gain stage's and "
             "the core's third-order products added in magnitude, and the model's figure is the lower. The model's "
             "IM3 is the one that this intercept gives at the tone power. The excess is the model's intercept less the "
             "transistors' at the same point, so a positive excess means the model reads above the transistors.")
    out += [words, ""]
    out += [f"Written on commit {commit} by:", ""]
    out += [f"    {command}" for command in commands]
    out.append("")
    cuts = sorted({record["cut"] for record in records if record["cut"]})
    if cuts:
        record = next(record for record in records if record["cut"])
        kept = [f"{value:g}" for value in record["targets_dbm"]]
        kept = kept[0] if len(kept) == 1 else f"{', '.join(kept[:-1])} and {kept[-1]}"
        out += [f"This run was cut to the points at {kept} dBm a tone by {CUT_VARIABLE}={cuts[0]}, so it is a "
                f"trial of the bench and not the full record of {len(record['full_targets_dbm'])} points.", ""]

    titles = ["Corner", "Points run", "Transistors' least OIP3 (dBm) at target", "Model's least OIP3 (dBm) at tone",
              "Model less transistors (dB)", "Largest excess at a point (dB)", "Wall time (min)"]
    out += markdown_table(titles, [corner_summary(entry) for entry in found])
    out.append("")
    broken = [entry["corner"] for entry in found if "failed" in entry or failures(entry["record"])]
    if broken:
        out.append(f"Something failed at {', '.join(broken)}, and the section of each says what.")
    else:
        out.append("Every point and the model ran." if len(found) == 1
                   else f"Every point and the model ran at each of the {len(found)} corners.")
    out.append("")
    out += ["IM3 is the larger of the two third-order products and its dBc is taken against the weaker tone. "
            "OIP3 is the single-point intercept P + (P - P_IM3)/2 on that worse side, with P the weaker tone. "
            "Each peak is the largest of |vds|, |vgd|, |vgs|, drain to bulk and source to bulk over the devices "
            f"of a class in the window, against the ratings of {LV_RATING} V (sg13_lv) and {HV_RATING} V (sg13_hv). "
            "A peak at or above its rating is marked (over), and its point is not within ratings.", ""]
    for entry in found:
        out += corner_section(entry)
    return "\n".join(out)


# CSV

def csv_text(found, commands, commit):
    """One row a point, with blank figures where a point failed, and one row for a corner with no record."""
    stream = io.StringIO()
    stream.write(f"# Generated by make twotone (molpad/twotone_report.py) on commit {commit}: {'; '.join(commands)}\n")
    cuts = [entry["record"]["cut"] for entry in found if "record" in entry and entry["record"]["cut"]]
    if cuts:
        stream.write(f"# cut by {CUT_VARIABLE}={cuts[0]}, a trial of the bench and not the full record\n")
    writer = csv.writer(stream, lineterminator="\n")
    peak_keys = [key for key, *_ in CLASSES]
    figures_header = (["low_dbm", "high_dbm", "im3_low_dbm", "im3_high_dbm", "tone_dbm", "im3_dbm", "im3_dbc",
                       "oip3_dbm"] + [f"{key}_peak_v" for key in peak_keys] + ["within_ratings", "seconds"])
    model_header = ["model_knee_oip3_dbm", "model_fourier_oip3_dbm", "model_oip3_dbm", "model_chain", "model_im3_dbm",
                    "excess_db"]
    writer.writerow(["corner", "target_dbm"] + figures_header + model_header + ["failed", "model_failed"])
    for entry in found:
        if "failed" in entry:
            writer.writerow([entry["corner"], ""] + [""] * (len(figures_header) + len(model_header))
                            + [entry["failed"], ""])
            continue
        record = entry["record"]
        for index, point in enumerate(record["points"]):
            row = [entry["corner"], f"{point['target_dbm']:g}"]
            if "failed" in point:
                writer.writerow(row + [""] * (len(figures_header) + len(model_header)) + [point["failed"], ""])
                continue
            powers, result = point["powers"], figures(point["powers"])
            row += [f"{powers[key]:.4f}" for key in POWER_KEYS]
            row += [f"{result[key]:.4f}" for key in ("tone_dbm", "im3_dbm", "im3_dbc", "oip3_dbm")]
            row += [f"{point['peaks'][key]['volts']:.4f}" for key in peak_keys]
            row += ["yes" if within_ratings(point) else "no", f"{point['seconds']:.0f}"]
            model = beside(record, index)
            if model and "failed" not in model:
                row += [cell(model[key], 4) for key in ("knee", "fourier", "lower")]
                row += [model["chain"], cell(model["im3_dbm"], 4), cell(excess(record, index), 4), "", ""]
            else:
                stop = model["failed"] if model else record["model"].get("failed", "")
                row += [""] * len(model_header) + ["", stop]
            writer.writerow(row)
    return stream.getvalue()


def broken(found):
    return any("failed" in entry or failures(entry["record"]) for entry in found)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--corners", required=True, help="every corner the run was asked for, with commas")
    parser.add_argument("--command", action="append", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--markdown", required=True)
    parser.add_argument("--csv", required=True)
    options = parser.parse_args(arguments)
    corners = [name for name in options.corners.split(",") if name]
    if not corners:
        print("twotone_report: no corner was named", file=sys.stderr)
        return 1
    found = collect(options.folder, corners)
    if not any("record" in entry for entry in found):
        for entry in found:
            print(f"twotone_report: {entry['corner']}: {entry['failed']}", file=sys.stderr)
        print(f"twotone_report: no corner of {options.folder} has a record, so {options.markdown} and {options.csv} "
              "were left as they were", file=sys.stderr)
        return 1
    texts = {options.markdown: render(found, options.command, options.commit),
             options.csv: csv_text(found, options.command, options.commit)}
    for path, text in texts.items():
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
    if broken(found):
        print(f"twotone_report: {options.markdown} lists what failed", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
