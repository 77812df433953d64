"""The datasheet's plots, from the curve runs, the gm sweep and the two-tone record."""

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CODES = range(8)
MODES = {"on": "DS on", "off": "auxiliary gates grounded"}
FREQ_GHZ = 2.44
TARGET_DBM = 3.0
SIZE_INCHES = (6.4, 4.0)
DPI = 100

GM1_COLUMNS = ("swing_v", "main_s", "aux_s", "sum_s")
TWOTONE_COLUMNS = ("tone_dbm", "im3_dbm", "model_im3_dbm")
CURVE_COLUMNS = ("mode", "pout_dbm", "compression_db")

NAMES = {"gain": "gain.png", "compression": "compression.png", "gm1": "gm1.png", "im3": "im3.png"}


class PlotError(RuntimeError):
    """An input of a plot that is missing or can't be read."""


@dataclass(frozen=True)
class Run:
    """The command and the commit that made a file, or a sentence that names both."""

    command: str
    commit: str = ""

    def __str__(self):
        return f"`{self.command}` at commit {self.commit}" if self.commit else self.command


# readers

def read_run(folder):
    """The run.txt that make curves leaves beside a run: the command, then the commit."""
    path = Path(folder) / "run.txt"
    if not path.is_file():
        raise PlotError(f"{path} is missing; make curves writes it")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise PlotError(f"{path} must hold the command and the commit, one a line")
    return Run(*lines)


def read_table(path, needed, text_columns=()):
    """A CSV read by its header, after any leading comment lines.

    Returns (comments, columns), with every needed column as a float array
    and every text column that the header holds as a list of strings.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    comments = []
    while lines and lines[0].lstrip().startswith("#"):
        comments.append(lines.pop(0).lstrip("# ").strip())
    rows = list(csv.reader(line for line in lines if line.strip()))
    if len(rows) < 2:
        raise PlotError(f"{path} holds no rows under a header")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in needed if name not in header]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)} (header: {', '.join(header)})")
    columns = {}
    for name in [*needed, *(name for name in text_columns if name in header and name not in needed)]:
        index = header.index(name)
        cells = []
        for number, row in enumerate(rows[1:], 2):
            if len(row) != len(header):
                raise PlotError(f"{path} line {number + len(comments)}: {len(row)} fields under {len(header)} names")
            cells.append(row[index].strip())
        if name in text_columns:
            columns[name] = cells
            continue
        try:
            values = np.array([float(cell) for cell in cells])
        except ValueError:
            raise PlotError(f"{path}: column {name} holds a value that is not a number") from None
        if not np.all(np.isfinite(values)):
            raise PlotError(f"{path}: column {name} holds a value that is not finite")
        columns[name] = values
    return comments, columns


def read_gain_curves(folder):
    """Frequency in GHz and gain in dB at every code, from the run folder of gain_curves."""
    runs = sorted(Path(folder).glob("spec/gain_curves/*/"))
    if len(runs) != 1:
        raise PlotError(f"{folder}: expected one run of gain_curves, found {len(runs)}")
    curves = {}
    for code in CODES:
        path = runs[0] / f"gain_code_{code}"
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise PlotError(f"{path}: {error}") from None
        if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
            raise PlotError(f"{path}: expected two finite columns and many rows, found {data.shape}")
        curves[code] = (data[:, 0] / 1e9, data[:, 1])
    return curves


def read_compression_curve(folder):
    """Output power and compression of each mode, from the run folder of compression_curve."""
    paths = sorted(Path(folder).glob("spec/compression_curve/*/compression_curve.csv"))
    if len(paths) != 1:
        raise PlotError(f"{folder}: expected one compression_curve.csv, found {len(paths)}")
    _, columns = read_table(paths[0], CURVE_COLUMNS, text_columns=("mode",))
    modes = np.array(columns["mode"])
    curves = {}
    for mode in MODES:
        chosen = modes == mode
        if np.count_nonzero(chosen) < 2:
            raise PlotError(f"{paths[0]}: fewer than two points with DS {mode}")
        order = np.argsort(columns["pout_dbm"][chosen])
        curves[mode] = (columns["pout_dbm"][chosen][order], columns["compression_db"][chosen][order])
    return curves


def read_gm1(path):
    """gm1 against gate swing from make gmsweep, and the run its first comment line names."""
    comments, columns = read_table(path, GM1_COLUMNS)
    if not comments:
        raise PlotError(f"{path} has no first comment line naming its run")
    return Run(comments[0]), columns


def read_twotone(path):
    """Tone and IM3 output powers of the two-tone record and of the model, and the record's run.

    A corner column, where the record has one, keeps each corner's points apart.
    A row with a reason under failed has no figures, so it is left out and
    named under "left_out". A blank model IM3 (the model failed there) reads
    as nan and is not drawn.
    """
    comments, cells = read_table(path, (), text_columns=(*TWOTONE_COLUMNS, "corner", "target_dbm", "failed"))
    missing = [name for name in TWOTONE_COLUMNS if name not in cells]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    if not comments:
        raise PlotError(f"{path} has no first comment line naming its run")
    count = len(cells["tone_dbm"])
    reasons = cells.get("failed", [""] * count)
    kept = [index for index in range(count) if not reasons[index]]
    if not kept:
        raise PlotError(f"{path} holds no point that ran")

    def numbers(name, blank=None):
        values = []
        for index in kept:
            text = cells[name][index]
            try:
                value = blank if text == "" and blank is not None else float(text)
            except ValueError:
                raise PlotError(f"{path}: column {name} holds a value that is not a number") from None
            if not (math.isfinite(value) or text == ""):
                raise PlotError(f"{path}: column {name} holds a value that is not finite")
            values.append(value)
        return np.array(values)

    columns = {"tone_dbm": numbers("tone_dbm"), "im3_dbm": numbers("im3_dbm"),
               "model_im3_dbm": numbers("model_im3_dbm", blank=math.nan)}
    if "corner" in cells:
        columns["corner"] = [cells["corner"][index] for index in kept]
    where = [" ".join(filter(None, (cells.get(name, [""] * count)[index] for name in ("corner", "target_dbm"))))
             for index in range(count)]
    columns["left_out"] = [f"{where[index] or 'a row'}: {reasons[index]}" for index in range(count) if reasons[index]]
    # a trial run says on a later comment line that it was cut, and that goes with its name
    return Run("; ".join(comments)), columns


# plots

def _figure():
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.grid(True, alpha=0.3)
    return figure, axes


def _save(figure, run, path):
    figure.text(0.01, 0.01, str(run).replace("`", ""), fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_gain(curves, run, path):
    figure, axes = _figure()
    for code in CODES:
        frequency, gain = curves[code]
        axes.plot(frequency, gain, label=f"code {code}")
    axes.axvline(FREQ_GHZ, color="0.5", linestyle=":")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("Gain at every code, tt, extracted core")
    axes.legend(fontsize=7, ncol=2, loc="lower center")
    _save(figure, run, path)


def plot_compression(curves, run, path):
    figure, axes = _figure()
    for mode, label in MODES.items():
        power, compression = curves[mode]
        axes.plot(power, compression, marker="o", label=label)
    axes.axvline(TARGET_DBM, color="0.5", linestyle=":")
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_xlabel("Output power (dBm)")
    axes.set_ylabel("Compression (dB), negative is expansion")
    axes.set_title("Single tone at 2.44 GHz, code 7, tt, extracted core")
    axes.legend(fontsize=8)
    _save(figure, run, path)


def plot_gm1(run, columns, path, corner=""):
    figure, axes = _figure()
    swing = columns["swing_v"] * 1e3
    for name, label in (("main_s", "main"), ("aux_s", "auxiliary"), ("sum_s", "sum")):
        axes.plot(swing, columns[name] * 1e3, label=label)
    axes.set_xlabel("Gate swing (mV)")
    axes.set_ylabel("gm1 (mS)")
    axes.set_title("gm1 of one side of the output core" + (f", {corner}" if corner else ""))
    axes.legend(fontsize=8)
    _save(figure, run, path)


def plot_im3(run, columns, path):
    figure, axes = _figure()
    corners = np.array(columns.get("corner", [""] * len(columns["tone_dbm"])))
    for index, corner in enumerate(dict.fromkeys(corners)):
        chosen = corners == corner
        order = np.argsort(columns["tone_dbm"][chosen])
        tone = columns["tone_dbm"][chosen][order]
        colour = f"C{index}"
        suffix = f", {corner}" if corner else ""
        axes.plot(tone, columns["im3_dbm"][chosen][order], marker="o", linestyle="", color=colour,
                  label=f"two-tone transient{suffix}")
        axes.plot(tone, columns["model_im3_dbm"][chosen][order], color=colour, label=f"model{suffix}")
    axes.set_xlabel("Output power a tone (dBm)")
    axes.set_ylabel("IM3 output power (dBm)")
    axes.set_title("IM3 of two tones at 2.42 and 2.46 GHz")
    axes.legend(fontsize=7, ncol=2)
    _save(figure, run, path)


def write_all(curves_folder, gm1_path, twotone_path, output):
    """Every plot, or an error naming the first input that is missing."""
    output = Path(output)
    gain_run = read_run(Path(curves_folder) / "gain")
    compression_run = read_run(Path(curves_folder) / "compression")
    gain = read_gain_curves(Path(curves_folder) / "gain")
    compression = read_compression_curve(Path(curves_folder) / "compression")
    gm1_run, gm1 = read_gm1(gm1_path)
    twotone_run, twotone = read_twotone(twotone_path)

    plot_gain(gain, gain_run, output / NAMES["gain"])
    plot_compression(compression, compression_run, output / NAMES["compression"])
    plot_gm1(gm1_run, gm1, output / NAMES["gm1"], Path(gm1_path).parent.name)
    plot_im3(twotone_run, twotone, output / NAMES["im3"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curves", default="build/curves", help="folder of the curve runs")
    parser.add_argument("--gm1", default="build/gmsweep/tt/gm1.csv")
    parser.add_argument("--twotone", default="results/twotone.csv")
    parser.add_argument("--output", default="doc")
    parser.add_argument("--only", choices=("gain", "compression"), action="append",
                        help="draw only these curve plots, which need no gm sweep or two-tone record")
    arguments = parser.parse_args(argv)
    try:
        if arguments.only:
            curves = Path(arguments.curves)
            for name in arguments.only:
                run = read_run(curves / name)
                if name == "gain":
                    plot_gain(read_gain_curves(curves / name), run, Path(arguments.output) / NAMES[name])
                else:
                    plot_compression(read_compression_curve(curves / name), run, Path(arguments.output) / NAMES[name])
        else:
            write_all(arguments.curves, arguments.gm1, arguments.twotone, arguments.output)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
