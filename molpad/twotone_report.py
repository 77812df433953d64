"""Writes results/twotone.md and results/twotone.csv from the two-tone run."""

import argparse
import csv
import io
import json
import math
import sys
from pathlib import Path

from molpad.stress import CLASSES, LV_RATING, HV_RATING, within_ratings
from molpad.twotone import figures

POWER_KEYS = ("low", "high", "im3_low", "im3_high")
SIDES = {"low": "2.38 GHz", "high": "2.50 GHz"}


class ReportError(RuntimeError):
    """A two-tone run that is missing or unreadable."""


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is {value!r}, not a finite number")
    return value


def check(record):
    """Raise ValueError, KeyError or TypeError unless the record holds every point it was asked for."""
    for key in ("vdd", "vdd2", "temp", "code", "workers", "settle_s", "window_s", "seconds"):
        number(record[key], key)
    if not isinstance(record["corner"], str) or not record["corner"]:
        raise ValueError("the run names no corner")
    low, high = (number(tone, "a tone") for tone in record["tones_hz"])
    if not 0 < low < high:
        raise ValueError(f"tones {low} and {high} Hz are not in order")
    if "failed" not in record["small"]:
        number(record["small"]["gain_db"], "the small-drive gain")

    targets = [point["target_dbm"] for point in record["points"]]
    if not targets or targets != record["targets_dbm"]:
        raise ValueError(f"points at {targets} dBm, where the run asked for {record['targets_dbm']}")
    for point in record["points"]:
        if "failed" in point:
            if not isinstance(point["failed"], str):
                raise TypeError(f"the reason of the point at {point['target_dbm']} dBm is not text")
            continue
        for key in POWER_KEYS:
            number(point["powers"][key], f"{key} at {point['target_dbm']} dBm")
        for key, *_ in CLASSES:
            number(point["peaks"][key]["volts"], f"the {key} peak at {point['target_dbm']} dBm")
            number(point["peaks"][key]["rating"], f"the {key} rating")


def model_columns(record):
    """The model's IM3 and intercept a point, as extra columns; a model that failed gives its reason."""
    found = record["model"]
    if isinstance(found, dict):
        raise ReportError(f"the model did not run: {found['failed']}")
    if len(found) != len(record["points"]):
        raise ValueError(f"{len(found)} model points for {len(record['points'])} two-tone points")
    im3 = [None if value is None else number(value["im3_dbm"], "a model IM3") for value in found]
    intercept = [None if value is None else number(value["oip3_dbm"], "a model intercept") for value in found]
    return [("model_im3_dbm", im3), ("model_oip3_dbm", intercept)]


def load(folder):
    """The one twotone.json under folder, checked."""
    paths = sorted(Path(folder).glob("**/twotone.json"))
    if not paths:
        raise ReportError(f"the run under {folder} stopped before it measured any point (no twotone.json)")
    if len(paths) != 1:
        raise ReportError(f"{len(paths)} twotone.json files under {folder}, not one")
    try:
        record = json.loads(paths[0].read_text())
        check(record)
    except (OSError, ValueError, KeyError, TypeError, IndexError) as error:
        raise ReportError(f"{paths[0]}: {error!r}") from None
    return record


def volts(peak):
    mark = " (over)" if peak["volts"] >= peak["rating"] else ""
    return f"{peak['volts']:.3f}{mark}"


def rows(record, extra=()):
    """Header and one row of cells a point. extra adds columns as (title, values), one value a point or None."""
    for title, values in extra:
        if len(values) != len(record["points"]):
            raise ReportError(f"column {title!r} has {len(values)} values for {len(record['points'])} points")
    titles = ["Tone target (dBm)", "Tones at the load (dBm)", "IM3 (dBm)", "IM3 (dBc)", "OIP3 (dBm)"]
    titles += [f"{name} (V)" for _, name, *_ in CLASSES]
    titles += ["Within ratings"] + [title for title, _ in extra]

    table = []
    for index, point in enumerate(record["points"]):
        cells = [f"{point['target_dbm']:g}"]
        if "failed" in point:
            reason = point["failed"].replace("|", "\\|")
            cells += [f"failed: {reason}"] + [""] * (len(titles) - len(extra) - 2)
        else:
            powers = point["powers"]
            result = figures(powers)
            cells += [f"{powers['low']:.2f}, {powers['high']:.2f}",
                      f"{result['im3_dbm']:.2f} at {SIDES[result['im3_side']]}",
                      f"{result['im3_dbc']:.2f}", f"{result['oip3_dbm']:.2f}"]
            cells += [volts(point["peaks"][key]) for key, *_ in CLASSES]
            cells.append("yes" if within_ratings(point) else "no")
        cells += ["" if values[index] is None else f"{values[index]:.2f}" for _, values in extra]
        table.append(cells)
    return titles, table


def markdown_table(titles, table):
    lines = ["| " + " | ".join(titles) + " |", "|" + "---|" * len(titles)]
    lines += ["| " + " | ".join(cells) + " |" for cells in table]
    return lines


def render(record, commands, commit, extra=()):
    points = record["points"]
    failed = [point for point in points if "failed" in point]
    low, high = record["tones_hz"]
    out = ["<!-- Generated by make twotone (molpad/twotone_report.py); edit the generator, not this file. -->",
           "# Two-tone record", ""]
    out += [f"Two equal tones at {low / 1e9:g} and {high / 1e9:g} GHz drive the whole circuit at code {record['code']} "
            f"with DS on, at the {record['corner']} corner ({record['vdd']:g} V and {record['vdd2']:g} V, "
            f"{record['temp']:g} C). The output core is the netlist extracted from its layout and every other block "
            "is its schematic, as signoff/molpad.toml gives them."]
    if "failed" in record["small"]:
        out[-1] += f" The small-drive run failed ({record['small']['failed']}), so no two-tone point ran."
    else:
        out[-1] += (f" A small single tone at 2.44 GHz gives the gain ({record['small']['gain_db']:.2f} dB), and "
                    "the drive of each point is set from it so that each tone lands near its target. The table "
                    "gives the powers measured at the 100 ohm load. Each point is one transient, read over one "
                    f"whole {1e9 * record['window_s']:.0f} ns beat after {1e9 * record['settle_s']:.1f} ns of "
                    "settling.")
    out += ["", f"Written on commit {commit} by:", ""]
    out += [f"    {command}" for command in commands]
    out += [""]
    out += markdown_table(*rows(record, extra))
    out += ["", "IM3 is the larger of the two third-order products and its dBc is taken against the weaker tone. "
            "OIP3 is the single-point intercept P + (P - P_IM3)/2 on that worse side. Each peak is the largest of "
            "|vds|, |vgd|, |vgs|, drain to bulk and source to bulk over the devices of a class in the window, "
            f"against the ratings of {LV_RATING} V (sg13_lv) and {HV_RATING} V (sg13_hv). A peak at or above its "
            "rating is marked (over), and its point is not within ratings.", ""]
    if failed:
        out.append(f"{len(failed)} of the {len(points)} points failed, and their rows give the reason.")
    else:
        out.append(f"Every one of the {len(points)} points ran.")
    timed = [point["seconds"] for point in points if "seconds" in point and "failed" not in point]
    out[-1] += f" The run took {record['seconds'] / 60:.1f} min of wall time on {record['workers']} workers"
    out[-1] += f", and a two-tone point {sum(timed) / len(timed) / 60:.1f} min on average." if timed else "."
    out.append("")
    return "\n".join(out)


def csv_text(record, commands, commit, extra=()):
    """One row a point, with blank figures for a failed point."""
    stream = io.StringIO()
    stream.write(f"# Generated by make twotone (molpad/twotone_report.py) at {record['corner']} on commit {commit}: "
                 f"{'; '.join(commands)}\n")
    writer = csv.writer(stream, lineterminator="\n")
    peak_keys = [key for key, *_ in CLASSES]
    writer.writerow(["corner", "target_dbm", "low_dbm", "high_dbm", "im3_low_dbm", "im3_high_dbm", "tone_dbm",
                     "im3_dbm", "im3_dbc", "oip3_dbm"] + [f"{key}_peak_v" for key in peak_keys] + ["within_ratings"]
                    + [title for title, _ in extra] + ["failed"])
    for index, point in enumerate(record["points"]):
        row = [record["corner"], f"{point['target_dbm']:g}"]
        if "failed" in point:
            row += [""] * (9 + len(peak_keys))
        else:
            powers, result = point["powers"], figures(point["powers"])
            row += [f"{powers[key]:.4f}" for key in POWER_KEYS]
            row += [f"{result['tone_dbm']:.4f}", f"{result['im3_dbm']:.4f}"]
            row += [f"{result['im3_dbc']:.4f}", f"{result['oip3_dbm']:.4f}"]
            row += [f"{point['peaks'][key]['volts']:.4f}" for key in peak_keys]
            row.append("yes" if within_ratings(point) else "no")
        row += ["" if values[index] is None else f"{values[index]:.4f}" for _, values in extra]
        row.append(point.get("failed", ""))
        writer.writerow(row)
    return stream.getvalue()


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--command", action="append", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--markdown", required=True)
    parser.add_argument("--csv", required=True)
    options = parser.parse_args(arguments)
    try:
        record = load(options.folder)
        extra = model_columns(record)
        titles = {"model_im3_dbm": "Model IM3 (dBm)", "model_oip3_dbm": "Model OIP3 (dBm)"}
        texts = {options.markdown: render(record, options.command, options.commit,
                                          [(titles[name], values) for name, values in extra]),
                 options.csv: csv_text(record, options.command, options.commit, extra)}
    except (ReportError, ValueError) as error:
        print(f"twotone_report: {error}, so {options.markdown} and {options.csv} were left as they were",
              file=sys.stderr)
        return 1
    for path, text in texts.items():
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
