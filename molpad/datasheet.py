"""Writes doc/datasheet.md from the last sign-off runs, the recorded results and the curve runs."""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from molpad import configuration, plots
from molpad.bench import ROOT

LIMITS = ROOT / "signoff" / "molpad.limits.toml"
CONFIG = ROOT / "signoff" / "molpad.toml"
PENDING = ROOT / "signoff" / "pending"
TOP = ROOT / "cells" / "molpad.spice"
README = ROOT / "README.md"
BALUN = ROOT / "cells" / "output_balun.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
RESULTS = ROOT / "results"
CORE_PICTURE = "output_stage.png"
GENERATOR = "molpad/datasheet.py"
HEADER = ["row", "where", "value", "unit", "netlist"]
SIGNOFF_COMMAND = "signoff run signoff/molpad.toml"
CORE_COMMAND = "signoff run signoff/output_stage.toml"
CORE_AREA = "output_stage.area_um2"
STRESS_CONFIG = "benches/crossings.toml"
STRETCH_AT_CROSSING = "oip3_stretch_ff_wcs"
CODE_SENTENCE = ("Compression and OIP3 are held at code 7. Below it the gain stage takes a larger input for the same "
                 "output, so the compression at 3 dBm out grows and the intercept falls as the code falls, and at "
                 "code 0 at ss_hot both fail the limits that hold at code 7.")


class DatasheetError(RuntimeError):
    """An input of the datasheet that is missing, garbled or from another run."""


class Missing(Exception):
    """A figure whose input is missing. The datasheet prints its reason in place of a number."""


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    condition: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    low: float | None
    high: float | None
    unit: str
    bench: str
    stretch: bool = False
    codes: tuple = ()

    @property
    def code(self):
        """The gain codes at which the row holds, as the limits give them."""
        return ", ".join(str(code) for code in self.codes)

    @property
    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{number(self.low)} to {number(self.high)}{unit}"
        if self.low is not None:
            return f"at least {number(self.low)}{unit}"
        return f"at most {number(self.high)}{unit}"


def number(value):
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


# sign-off run

def read_values(path):
    """Every value of a spec/values.csv, in its order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run `{SIGNOFF_COMMAND}` first")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or [name.strip() for name in lines[0]] != HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(HEADER)}")
    values = []
    for line_number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER):
            raise DatasheetError(f"{path} line {line_number}: {len(line)} fields, not {len(HEADER)}")
        row, where, text, unit, netlist = (field.strip() for field in line)
        corner = re.match(r"[A-Za-z0-9_]+", where)
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not row or corner is None or not math.isfinite(value) or not netlist:
            raise DatasheetError(f"{path} line {line_number}: can't read {','.join(line)}")
        values.append(Value(row, corner.group(), where[corner.end():].strip(" ,"), value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_rows(limits=LIMITS, config=CONFIG):
    """The specification's rows from the lock, then the project's own from its configuration."""
    rows = []
    for path, own in ((limits, False), (config, True)):
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            about = spec.get("about", spec["name"]) + (" (the project's own row)" if own else "")
            codes = tuple(sorted(configuration.row_codes(spec) or ()))
            rows.append(Row(spec["name"], about, spec.get("min"), spec.get("max"),
                            spec.get("unit", ""), spec["figure"].split(".")[0], spec.get("stretch", False), codes))
    return rows


def read_corners(limits=LIMITS, config=CONFIG):
    """The corners of the lock and of the project's configuration, in that order."""
    corners = []
    for path in (limits, config):
        corners += tomllib.loads(Path(path).read_text()).get("corner", [])
    return corners


def margin(row, value):
    """Distance inside the row's limits; negative outside."""
    return min(sign * (value - bar) for sign, bar in ((1, row.low), (-1, row.high)) if bar is not None)


def worst(row, values):
    """The value of the list that lies nearest its limit, or furthest outside it."""
    if not values:
        raise DatasheetError(f"row {row.name}: no value to choose from")
    return min(values, key=lambda value: margin(row, value.value))


def row_table(rows, values, corners):
    """Worst value of every row at every corner: {row: {corner: Value}}."""
    known_rows = {row.name: row for row in rows}
    table = {row.name: {} for row in rows}
    grouped = {}
    for value in values:
        if value.row not in known_rows:
            raise DatasheetError(f"values.csv has row {value.row}, which the limits file does not hold")
        if value.corner not in corners:
            raise DatasheetError(f"values.csv has corner {value.corner}, which no configuration defines")
        grouped.setdefault((value.row, value.corner), []).append(value)
    for (name, corner), found in grouped.items():
        table[name][corner] = worst(known_rows[name], found)
    return table


def extracted_cells(values_path):
    """Blocks that the run simulated from their layout, from the netlists folder beside spec/."""
    folder = Path(values_path).resolve().parent.parent / "netlists"
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing, so the blocks simulated from layout are unknown")
    return sorted(path.name[:-len(".spice")] for path in folder.glob("*.spice") if not path.name.endswith(".schematic.spice"))


def source(row, found, extracted):
    """Model, schematic or extracted layout, as the run's netlists give it."""
    if row.bench == "model":
        return "model"
    kinds = {value.netlist for value in found}
    if not kinds:
        return ""
    if kinds == {"layout"}:
        return "extracted layout"
    if kinds == {"schematic"}:
        # signoff writes schematic when any block of the bench is schematic
        return "extracted core" if extracted else "schematic"
    raise DatasheetError(f"row {row.name}: netlists {', '.join(sorted(kinds))}")


def read_status(report, pending):
    """What the run said of every row, as (word, reason), the reason of an open row from the pending list."""
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise DatasheetError("report.json has no spec check")
    status = {}
    for item in spec.get("items", []):
        if item["status"] == "pass":
            status[item["name"]] = ("met", "")
        elif item.get("pending"):
            status[item["name"]] = ("open", item["pending"])
        else:
            status[item["name"]] = ("failed", item.get("text", ""))
    for note in spec.get("notes", []):
        found = re.match(r"stretch row (\S+), ([^:]+):", note)
        if not found:
            continue
        name, words = found.groups()
        word = "met" if words.startswith("met") else "not met" if words.startswith("missed") else "not built"
        reason = "" if word == "met" else pending.get(name, "")
        status[name] = (word, reason.removeprefix(f"{word}: "))
    return status


def read_pending(path=PENDING):
    """Rows of signoff/pending by their last key part."""
    rows = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key.split(":")[-1]] = reason.strip()
    return rows


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
    return done.stdout.strip()


def run_commit(report):
    """The commit of the sources that the run read, checked against the working tree.

    Built inputs such as the GDS are left out, because Magic stamps each one
    with its time and make layout rebuilds them from tracked scripts.
    """
    inputs = report.get("inputs")
    if not inputs:
        raise DatasheetError("report.json names no inputs, so its run can't be tied to a commit")
    tracked = set(git("ls-files").splitlines())
    changed = []
    for name, digest in inputs.items():
        path = (ROOT / name).resolve()
        relative = str(path.relative_to(ROOT))
        if relative not in tracked:
            continue
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(relative)
    if changed:
        raise DatasheetError(f"the sign-off run read other versions of {', '.join(changed)}; run `{SIGNOFF_COMMAND}` again")
    return git("describe", "--always", "--dirty")


# recorded results

def tables(text):
    """Markdown tables of a text as (heading, header, rows)."""
    found, heading, current = [], "", None
    for line in text.splitlines():
        if line.startswith("#"):
            heading = line.lstrip("# ").strip()
        if line.startswith("|"):
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if current is None:
                current = (heading, cells, [])
                found.append(current)
            elif not all(set(cell) <= set("-: ") for cell in cells):
                current[2].append(dict(zip(current[1], cells)))
        else:
            current = None
    return found


def table_with(text, column, path):
    for heading, header, rows in tables(text):
        if column in header:
            return header, rows
    raise DatasheetError(f"{path} has no table with a column {column}")


def run_sentence(text, path):
    """The sentence of a record that names its commit, and the commands it lists."""
    prose = [" ".join(line.strip() for line in paragraph.splitlines())
             for paragraph in re.split(r"\n\s*\n", re.sub(r"```.*?```", "", text, flags=re.S))
             if paragraph.strip() and not re.match(r"\s*(#|\||    )", paragraph)]
    sentences = [sentence for paragraph in prose for sentence in re.split(r"(?<=[.:])\s+(?=[A-Z])", paragraph)]
    named = [sentence.strip() for sentence in sentences if "commit" in sentence]
    if not named:
        raise DatasheetError(f"{path} names no commit")
    commands = [line.strip() for line in text.splitlines() if re.match(r" {4}(signoff|make|python)", line)]
    return named[0], list(dict.fromkeys(commands))


def mismatch_sigmas(text, path):
    """Sigma of each step from the mismatch line of results/mc.md."""
    line = next((line for line in text.splitlines() if re.match(r"\S+ \S+ mismatch:", line)), None)
    if line is None:
        raise DatasheetError(f"{path} has no mismatch line")
    sigmas = {int(step): float(sigma) for step, sigma in re.findall(r"step(\d)_db=[^(]*\(sigma ([0-9.eE+-]+)\)", line)}
    samples = re.search(r"--samples (\d+)", text)
    if sorted(sigmas) != list(range(1, 8)) or samples is None:
        raise DatasheetError(f"{path}: expected the sigma of steps 1 to 7 and the sample count")
    return sigmas, int(samples.group(1))


def twotone_sentence(columns, run):
    """What the IM3 plot shows, with the corners of the record and the points left out."""
    corners = list(dict.fromkeys(columns.get("corner", [])))
    where = f"at {', '.join(corners)}, each corner in its own colour" if corners else "at the corner of the record"
    sentence = (f"IM3 against output power a tone, from the two-tone transient record (results/twotone.csv) and "
                f"from the describing-function model at the same tone power, {where}. The record says: {run}.")
    left_out = columns.get("left_out", [])
    if left_out:
        sentence += (f" {len(left_out)} failed rows of the record are not drawn ({'; '.join(left_out)}), and "
                     "results/twotone.md gives their reasons.")
    blank = int(sum(value != value for value in columns["model_im3_dbm"]))
    if blank:
        sentence += f" The model has no figure at {blank} of the points drawn, where it failed."
    return sentence


def steps_by_corner(values, corners):
    """The seven steps at each corner, in the order the steps bench printed them."""
    steps = {}
    for value in values:
        if value.row == "step":
            steps.setdefault(value.corner, []).append(value.value)
    for corner, found in steps.items():
        if len(found) != 7:
            raise DatasheetError(f"values.csv has {len(found)} steps at {corner}, not 7")
    return {corner: steps[corner] for corner in corners if corner in steps}


# figures for integration

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# (figure, unit, bench, code, printed names); two names are the real and imaginary part
INTEGRATION_FIGURES = (
    ("S11 at 2.44 GHz, code 0", "dB", "sparams", 0, ("s11_db",)),
    ("S11 at 2.44 GHz, code 7", "dB", "sparams", 7, ("s11_db",)),
    ("Output impedance at 2.40 GHz, code 7", "ohm", "sparams", 7, ("zout_r_2400_ohm", "zout_x_2400_ohm")),
    ("Output impedance at 2.48 GHz, code 7", "ohm", "sparams", 7, ("zout_r_2480_ohm", "zout_x_2480_ohm")),
    ("Available source power for 3 dBm out, code 7", "dBm", "compress", 7, ("drive_dbm",)),
    ("vdd current at 3 dBm out, code 7", "mA", "compress", 7, ("idd_3dbm_ma",)),
    ("vdd2 current at 3 dBm out, code 7", "mA", "compress", 7, ("idd2_3dbm_ma",)),
    ("vdd current at idle, code 7", "mA", "compress", 7, ("idd_op_ma",)),
    ("vdd2 current at idle, code 7", "mA", "compress", 7, ("idd2_op_ma",)),
)


def run_log(spec, bench, corner, code):
    """The log of one bench run in the spec folder of a signoff run: run.log of a deck, command.log of a command."""
    folder = Path(spec) / bench
    prefix = f"{corner}_code_"
    found = []
    for path in folder.glob(f"{prefix}*"):
        try:
            if float(path.name[len(prefix):]) == code:
                found.append(path)
        except ValueError:
            continue
    if not found:
        raise Missing(f"no {bench} run at {corner} code {code}")
    if len(found) > 1:
        raise DatasheetError(f"{len(found)} {bench} runs at {corner} code {code} under {folder}")
    for name in ("run.log", "command.log"):
        if (found[0] / name).is_file():
            return found[0] / name
    raise Missing(f"{found[0]} holds no run.log or command.log")


def log_figures(path):
    """Every 'name = number' line of a bench log, by name."""
    figures = {}
    for line_number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {line_number}: {text!r} under {name} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {line_number}: {name} is {text}")
        if figures.get(name, value) != value:
            raise DatasheetError(f"{path} prints {name} twice, as {number(figures[name])} and {number(value)}")
        figures[name] = value
    return figures


def bench_figure(spec, bench, corner, code, names):
    """The named figures of one run, in order."""
    path = run_log(spec, bench, corner, code)
    figures = log_figures(path)
    absent = [name for name in names if name not in figures]
    if absent:
        raise Missing(f"the {bench} run at {corner} code {code} printed no {', '.join(absent)}")
    return [figures[name] for name in names]


MODEL_COLUMNS = ("oip3_dbm at code 7", "Knee chain (dBm)", "Fourier chain (dBm)", "Widest gap (dB)", "Whole chain (dBm)",
                 "Transistors at -20 / 0 dBm a tone (dBm)", "excess_db")


def model_table_rows(spec, corner_names):
    """The model's chains and its excess over the transistors at each corner, from one signoff run."""
    rows = []
    for corner in corner_names:
        try:
            chains = bench_figure(spec, "model", corner, 7, ("oip3_dbm", "oip3_knee_dbm", "oip3_fourier_dbm",
                                                              "gap_db", "oip3_whole_chain_dbm"))
            check = bench_figure(spec, "twotone_check", corner, 7, ("oip3_m20_dbm", "oip3_0_dbm", "excess_db"))
        except Missing as reason:
            rows.append((corner, *(["missing"] * (len(MODEL_COLUMNS) - 1)), f"missing ({reason})"))
            continue
        rows.append((corner, *(f"{value:.2f}" for value in chains), f"{check[0]:.2f} / {check[1]:.2f}",
                     f"{check[2]:+.2f}"))
    return rows


def impedance(real, imaginary):
    sign = "-" if imaginary < 0 else "+"
    return f"{real:.1f} {sign} j{abs(imaginary):.1f}"


def bench_cell(spec, bench, corner, code, names):
    try:
        values = bench_figure(spec, bench, corner, code, names)
    except Missing as reason:
        return f"missing ({reason})"
    return impedance(*values) if len(values) == 2 else f"{values[0]:.2f}"


def rated_power(text, path):
    """Least output power at which a device reaches its rating, by corner, from the stress summary."""
    header, rows = table_with(text, "1 dB compression (dBm)", path)
    suffix = " at rating (dBm)"
    classes = [name for name in header if name.endswith(suffix)]
    if not classes or "Corner" not in header:
        raise DatasheetError(f"{path}: the summary has no corner or no class at its rating")
    rated = {}
    for row in rows:
        reached = []
        for name in classes:
            cell = row.get(name, "")
            if cell == "not reached":
                continue
            if cell.startswith("below "):
                reached.append((-math.inf, f"{cell} dBm", name[:-len(suffix)]))
                continue
            try:
                reached.append((float(cell), f"{float(cell):.2f} dBm", name[:-len(suffix)]))
            except ValueError:
                raise DatasheetError(f"{path}: {cell!r} under {name!r} is not a power") from None
        if reached:
            _, power, device = min(reached)
            rated[row["Corner"]] = f"{power} ({device})"
        else:
            rated[row["Corner"]] = f"not reached up to 1 dB compression ({row['1 dB compression (dBm)']} dBm)"
    return rated


def core_area(path):
    """Area of the drawn core and the run that gave it, from the report of its own signoff run."""
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path} is missing; run `{CORE_COMMAND}`")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    area = report.get("figures", {}).get(CORE_AREA)
    if area is None:
        raise Missing(f"{path} gives no {CORE_AREA}")
    if isinstance(area, bool) or not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
        raise DatasheetError(f"{path}: {CORE_AREA} is {area!r}")
    try:
        commit = run_commit(report)
    except DatasheetError as error:
        raise Missing(f"{path} is from another version of the sources ({error})") from None
    return area, f"`{CORE_COMMAND}` (verdict {report.get('verdict', '')}) on the sources of commit {commit}"


def core_figure(core_report):
    """The core's area as printed, and its run. Read before the plots are rewritten, which marks the tree dirty."""
    try:
        area, core_run = core_area(core_report)
    except Missing as reason:
        return f"missing ({reason})", f"`{CORE_COMMAND}`"
    return f"{area:.0f} um2", core_run


def integration_section(spec, corners, signoff_run, stress_text, stress_path, core):
    """Lines of the section that gives the figures an integrator asks for, each with its run."""
    lines = ["## Figures for integration", ""]
    lines.append("Each figure names its run in the Run column, and a figure whose run is missing says why in "
                 "place of a number. The output impedance is differential, at outp and outn with the input "
                 "port terminated in 100 ohm. The available source power is that of the 100 ohm differential "
                 "source in the compression bench at its 3 dBm landing run with DS on.")
    lines.append("")
    rows = []
    for title, unit, bench, code, names in INTEGRATION_FIGURES:
        rows.append((title, unit, *(bench_cell(spec, bench, corner, code, names) for corner in corners), "A"))
    lines.append(markdown_table(("Figure", "Unit", *corners, "Run"), rows))
    lines.append("")

    stress_sentence, stress_commands = run_sentence(stress_text, stress_path)
    rated = rated_power(stress_text, stress_path)
    stress_corners = configuration.corner_names(STRESS_CONFIG)
    lines.append("Rated output power, the least single-tone output power at code 7 at which a device reaches "
                 "its rating, from the summary of results/stress.md (run B):")
    lines.append("")
    lines.append(markdown_table(("Corner", "Rated output power (device class)"),
                                [(corner, rated.get(corner, f"missing (the summary has no sweep at {corner})"))
                                 for corner in stress_corners]))
    lines.append("")
    area_text, core_run = core
    lines.append(f"Area of the drawn core (output_stage, {CORE_AREA}): {area_text} (run C).")
    lines.append("")
    lines.append("Runs:")
    lines.append("")
    lines.append(f"- A: {signoff_run}")
    lines.append(f"- B: results/stress.md. {stress_sentence} Its commands: "
                 + ", ".join(f"`{command}`" for command in stress_commands) + ".")
    lines.append(f"- C: {core_run}")
    lines.append("")
    return lines


# design files

def top_ports(path=TOP):
    found = re.search(r"^\.subckt\s+molpad\s+(.+)$", Path(path).read_text(), re.M)
    if not found:
        raise DatasheetError(f"{path} has no .subckt molpad line")
    return found.group(1).split()


def block_diagram(path=README):
    found = re.search(r"```\n(.*?)```", Path(path).read_text(), re.S)
    if not found:
        raise DatasheetError(f"{path} has no block diagram")
    return found.group(1).rstrip("\n")


def spice_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith(".param"):
            params |= dict(re.findall(r"(\w+)=(\S+)", line))
    return params


def engineering(text, unit):
    value = float(text)
    for scale, prefix in ((1e-9, "n"), (1e-12, "p"), (1, "")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def ranges(corners):
    """Least, typical and greatest supply and temperature over the corners."""
    typical = next((corner for corner in corners if corner["name"] == "tt"), None)
    if typical is None:
        raise DatasheetError("no corner tt")

    def spread(get):
        every = [get(corner) for corner in corners]
        return min(every), get(typical), max(every)

    return {
        "vdd": spread(lambda corner: corner["vdd"]),
        "vdd2": spread(lambda corner: corner["params"]["vdd2"]),
        "temp": spread(lambda corner: corner["temp"]),
    }


# writing

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def port_rows(ports, supplies):
    vdd, vdd2 = supplies["vdd"][1], supplies["vdd2"][1]
    described = {
        "inp": ("input", "RF input, positive side"),
        "inn": ("input", "RF input, negative side"),
        "outp": ("output", "RF output, positive end of the balun secondary"),
        "outn": ("output", "RF output, negative end of the balun secondary"),
        "dsen": ("static input", "High turns DS on. Low grounds the auxiliary gates and turns off the replica current"),
        "vdd": ("supply", f"{vdd:g} V, gain stage and bias"),
        "vdd2": ("supply", f"{vdd2:g} V, output stage, balun centre tap and cascode bias"),
        "vss": ("ground", "Ground and substrate"),
    }
    for bit in range(1, 8):
        described[f"g{bit}"] = ("static input", f"Gain code, high at code {bit} and above")
    if set(ports) != set(described):
        raise DatasheetError(f"the ports of molpad ({' '.join(ports)}) differ from those described here")
    return [(f"`{port}`", *described[port]) for port in ports]


def write(args):
    # before the plots are rewritten, which would mark the tree dirty
    commit = git("describe", "--always", "--dirty")
    values_path = Path(args.values)
    values = read_values(values_path)
    report_path = values_path.parent.parent / "report.json"
    if not report_path.is_file():
        raise DatasheetError(f"{report_path} is missing beside {values_path}")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path}: {error}") from None
    signoff_commit = run_commit(report)
    signoff_run = (f"`{SIGNOFF_COMMAND}` (signoff {report.get('version', '')}, verdict {report.get('verdict', '')}) "
                   f"on the sources of commit {signoff_commit}")
    core = core_figure(args.core_report)
    rows = read_rows()
    corners = read_corners()
    corner_names = [corner["name"] for corner in corners]
    table = row_table(rows, values, corner_names)
    extracted = extracted_cells(values_path)
    pending = read_pending()
    status = read_status(report, pending)
    supplies = ranges(corners)

    mc_path, stress_path = (RESULTS / name for name in ("mc.md", "stress.md"))
    for path in (mc_path, stress_path):
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
    mc_text, stress_text = (path.read_text() for path in (mc_path, stress_path))
    sigmas, samples = mismatch_sigmas(mc_text, mc_path)
    steps = steps_by_corner(values, corner_names)

    # plots first, so a missing input stops everything
    output = Path(args.output)
    plots.write_all(args.curves, args.gm1, args.twotone, output.parent)
    curves = Path(args.curves)
    gain_run, compression_run = plots.read_run(curves / "gain"), plots.read_run(curves / "compression")
    gm1_run, _ = plots.read_gm1(args.gm1)
    twotone_run, twotone = plots.read_twotone(args.twotone)
    gain_curves = plots.read_gain_curves(curves / "gain")
    compression = plots.read_compression_curve(curves / "compression")
    picture_commit = git("log", "-1", "--format=%h", "--", f"doc/{CORE_PICTURE}")
    if not picture_commit:
        raise DatasheetError(f"doc/{CORE_PICTURE} is not committed")

    text = []
    add = text.append
    add(f"Generated by {GENERATOR} (`make datasheet`) at commit {commit}. "
        "Edit the generator and its inputs, not this file.")
    add("")
    add("# molpad datasheet")
    add("")
    add("molpad is a 2.44 GHz power-amplifier driver hard macro on IHP SG13G2. A pseudo-differential "
        f"cascode gain stage on vdd sets the gain in eight codes, 2 dB apart, by steering matched unit "
        f"fingers between its tank and the supply. A pseudo-differential output stage on vdd2 drives a "
        "100 ohm differential load through a balun, and is linearized by large-signal derivative "
        "superposition (DS): its main devices run in strong inversion at a low idle current, and "
        "auxiliary devices in subthreshold give back the gm that the mains lose at the crest of the swing. "
        "A constant-gm bias sets the currents, and a replica of the auxiliary device sets the auxiliary "
        "gates so that they follow their own threshold over process and temperature. The gain code is a "
        "set of static pins, so molpad holds no logic.")
    add("")
    add("```")
    add(block_diagram())
    add("```")
    add("")

    add("## Ports")
    add("")
    add(markdown_table(("Port", "Direction", "Description"), port_rows(top_ports(), supplies)))
    add("")
    add("Code k drives g1 to gk high and the others low, so code 0 holds every gain pin low.")
    add("")

    add("## Operating conditions")
    add("")
    condition_rows = [
        ("vdd", *(f"{value:g}" for value in supplies["vdd"]), "V"),
        ("vdd2", *(f"{value:g}" for value in supplies["vdd2"]), "V"),
        ("Temperature", *(f"{value:g}" for value in supplies["temp"]), "C"),
    ]
    add(markdown_table(("Condition", "Least", "Typical", "Greatest", "Unit"), condition_rows))
    add("")
    add("Every figure below is given at these corners, as signoff/molpad.limits.toml and "
        "signoff/molpad.toml define them:")
    add("")
    corner_rows = [(corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['params']['vdd2']:g}",
                    f"{corner['temp']:g}", corner.get("res", "typical")) for corner in corners]
    add(markdown_table(("Corner", "Devices", "vdd (V)", "vdd2 (V)", "Temperature (C)", "Passives"), corner_rows))
    add("")

    add("## Performance")
    add("")
    add(f"Each figure is the worst of its row at that corner, from `{SIGNOFF_COMMAND}` "
        f"(signoff {report.get('version', '')}, verdict {report.get('verdict', '')}) on the sources of "
        f"commit {signoff_commit}. The extracted core is {', '.join(extracted) or 'no block'} simulated from "
        "its layout with capacitance, and every other block schematic with its estimated wire loads. "
        "A blank cell is a corner at which the row is not held.")
    add("")
    performance, reasons = [], []
    for row in rows:
        found = table[row.name]
        cells = []
        for corner in corner_names:
            value = found.get(corner)
            if value is None:
                cells.append("")
            elif len({item.condition for item in values if item.row == row.name and item.corner == corner}) > 1:
                cells.append(f"{number(value.value)} ({value.condition.replace('=', ' ')})")
            else:
                cells.append(number(value.value))
        if not found:
            cells = ["not built"] + [""] * (len(corner_names) - 1)
        row_status = status.get(row.name)
        if row_status is None:
            raise DatasheetError(f"report.json gives no status for row {row.name}")
        word, reason = row_status
        performance.append((row.about + (" (stretch)" if row.stretch else ""), row.code, row.limit, *cells,
                            source(row, list(found.values()), extracted), word))
        if reason:
            reasons.append(f"- {row.name} ({word}): {reason}")
    add(markdown_table(("Row", "Code", "Limit", *corner_names, "Source", "Status"), performance))
    add("")
    add(CODE_SENTENCE)
    add("")
    if reasons:
        add("The rows that are not met or not built stand in signoff/pending, and no release is cut while a "
            "binding row does. A stretch row gates nothing. Their reasons, as the pending list gives them:")
        add("")
        text.extend(reasons)
        add("")

    add("## Linearity model")
    add("")
    add("OIP3 is signed at code 7 with DS on, on the describing-function model, whose stages' third-order "
        "products are added in magnitude, so it credits no cancellation between the gain stage and the core. The "
        "knee chain and the exact Fourier chain are bounded alike and the lower is the figure. The whole chain, "
        "which credits the cancellation, is given for reference. The excess is the model over the transistors' "
        "two-tone intercept at -20 and 0 dBm a tone at code 7 (bench twotone_check, the project's own row at most "
        f"0.5 dB). All from the same run ({signoff_run}).")
    add("")
    add(markdown_table(("Corner", *MODEL_COLUMNS), model_table_rows(values_path.parent, corner_names)))
    add("")

    add("## Gain steps")
    add("")
    sentence, commands = run_sentence(mc_text, mc_path)
    add(f"Each step at 2.44 GHz, from the same run. The sigma is that of {samples} fixed-seed mismatch "
        f"samples at tt, from results/mc.md. {sentence}")
    add("")
    add("\n".join(f"    {command}" for command in commands))
    add("")
    step_rows = [(f"{step}", *(f"{steps[corner][step - 1]:.3f}" for corner in steps), f"{sigmas[step]:.4f}")
                 for step in range(1, 8)]
    add(markdown_table(("Step", *(f"{corner} (dB)" for corner in steps), "Sigma at tt (dB)"), step_rows))
    add("")

    add("## Curves")
    add("")
    points = {code: gain_curves[code][1][abs(gain_curves[code][0] - plots.FREQ_GHZ).argmin()] for code in (0, 7)}
    add(f"Gain against frequency at every code, at tt on the extracted core. At 2.44 GHz the curves give "
        f"{points[7]:.2f} dB at code 7 and {points[0]:.2f} dB at code 0. From {gain_run}.")
    add("")
    add(f"![Gain at every code]({plots.NAMES['gain']})")
    add("")
    add("Compression against output power with DS on and with the auxiliary gates grounded, at code 7 and tt "
        "on the extracted core. Each mode is referred to its own gain at the smallest drive, and a negative "
        f"figure is expansion. From {compression_run}.")
    add("")
    (power_on, change_on), (power_off, change_off) = compression["on"], compression["off"]
    if len(power_on) != len(power_off):
        raise DatasheetError("the compression curve has unequal point counts in its two modes")
    curve_rows = [(f"{a:.2f}", f"{b:.3f}", f"{c:.2f}", f"{d:.3f}")
                  for a, b, c, d in zip(power_on, change_on, power_off, change_off)]
    add(markdown_table(("DS on, output (dBm)", "DS on, compression (dB)", "Grounded, output (dBm)",
                        "Grounded, compression (dB)"), curve_rows))
    add("")
    add(f"![Compression against output power]({plots.NAMES['compression']})")
    add("")
    add(f"gm1 of the main device, the auxiliary device and their sum against the gate swing, from a DC sweep "
        f"of one side of the output core at {Path(args.gm1).parent.name}. The drain follows the AC run's load line "
        f"in antiphase to the gate, so at the largest swings it falls so low that the current drops with it and "
        f"gm1 turns negative. The record says: {gm1_run}.")
    add("")
    add(f"![gm1 against gate swing]({plots.NAMES['gm1']})")
    add("")
    add(twotone_sentence(twotone, twotone_run))
    add("")
    add(f"![IM3 against output power]({plots.NAMES['im3']})")
    add("")
    add(f"The drawn output core, from `make plots` and committed in {picture_commit}.")
    add("")
    add(f"![Drawn output core]({CORE_PICTURE})")
    add("")

    def record_section(title, lead, record, path):
        sentence, commands = run_sentence(record, path)
        add(f"## {title}")
        add("")
        add(f"{lead} {sentence}")
        add("")
        add("\n".join(f"    {command}" for command in commands))
        add("")

    record_section("Absolute limits", "No device may see more than its rating on any terminal pair, including the "
                   "bulk. The table gives the output power at which each device class first reaches its rating, "
                   "from results/stress.md.", stress_text, stress_path)
    header, rating_rows = table_with(stress_text, "Rating (V)", stress_path)
    add(markdown_table(header, [[row[name] for name in header] for row in rating_rows]))
    add("")
    header, summary_rows = table_with(stress_text, "1 dB compression (dBm)", stress_path)
    add(markdown_table(header, [[row[name] for name in header] for row in summary_rows]))
    add("")
    header, single_rows = table_with(stress_text, "Within rating", stress_path)
    inside = [row[header[0]] for row in single_rows if row["Within rating"] == "yes"]
    outside = [row[header[0]] for row in single_rows if row["Within rating"] != "yes"]
    add(f"At 3 dBm single tone every device is within its rating at {', '.join(inside) or 'no corner'}"
        + (f", and not at {', '.join(outside)}." if outside else "."))
    add("")

    add("## Crossings")
    add("")
    crossings = tomllib.loads((ROOT / STRESS_CONFIG).read_text()).get("corner", [])
    if not crossings:
        raise DatasheetError(f"{STRESS_CONFIG} defines no crossing")
    named = "; ".join(f"{corner['name']} ({corner['process']} devices, {corner['temp']:g} C, vdd {corner['vdd']:g} V "
                      f"and vdd2 {corner['params']['vdd2']:g} V, {corner.get('res', 'typical')} passives)"
                      for corner in crossings)
    stretch = pending.get(STRETCH_AT_CROSSING)
    if stretch is None:
        raise DatasheetError(f"signoff/pending has no row {STRETCH_AT_CROSSING}")
    add(f"The specification's ranges also allow crossings that CI does not run ({STRESS_CONFIG}): {named}. "
        "ff at 85 C with high supplies is CI's fifth corner, ff_hot_high. The crossing runs in "
        "results/crossings.md were made before the redrawn core and the hv tank cascodes, so their figures are "
        "not those of this circuit. Since then only the stress sweep (Absolute limits, above) and the model "
        "bench at ff_wcs have been run at the crossings. signoff/pending holds the OIP3 stretch row at ff_wcs: "
        f"{stretch}.")
    add("")

    text.extend(integration_section(values_path.parent, corner_names, signoff_run, stress_text, stress_path, core))

    add("## Integration")
    add("")
    balun = spice_params(BALUN)
    pin_resistor = re.search(r"^rpin1\s+\S+\s+\S+\s+(\S+)", FIXTURE.read_text(), re.M)
    if pin_resistor is None or not {"lpri", "lsec", "kpair"} <= set(balun):
        raise DatasheetError("the balun's windings or the fixture's pin resistor can't be read")
    add("Supply decoupling. molpad holds no decoupling between vdd, vdd2 and vss of its own, and every bench "
        "feeds both supplies from stiff sources. The stage tanks return to vdd and the balun's primary centre "
        "tap to vdd2, so both carry RF current at 2.44 GHz, and each needs decoupling next to the macro that "
        "holds its impedance well below that of the tanks. The bias nodes are decoupled inside molpad.")
    add("")
    add(f"The balun. output_balun is a lumped model of the balun that the chip must supply: a primary of "
        f"{engineering(balun['lpri'], 'H')} centre-tapped to vdd2, a secondary of {engineering(balun['lsec'], 'H')} "
        f"with its centre tap on vss, a coupling factor of {float(balun['kpair']):g} and windings of Q 10. "
        "A balun that departs from it detunes the output tank and moves the gain, the compression and S22.")
    add("")
    add(f"Gain code pins. g1 to g7 and dsen are static CMOS inputs at vdd levels, and the benches drive each "
        f"through {pin_resistor.group(1)} ohm as from a CMOS output. Each pin steers one segment of unit "
        "fingers, and the steps are those of the thermometer code, so molpad expects no other pattern. "
        "dsen stays high in normal operation.")
    add("")

    output.write_text("\n".join(text))
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", default="build/signoff/molpad/spec/values.csv")
    parser.add_argument("--core-report", default="build/signoff/output_stage/report.json")
    parser.add_argument("--curves", default="build/curves")
    parser.add_argument("--gm1", default="build/gmsweep/tt/gm1.csv")
    parser.add_argument("--twotone", default="results/twotone.csv")
    parser.add_argument("--output", default="doc/datasheet.md")
    arguments = parser.parse_args(argv)
    try:
        print(f"wrote {write(arguments)}")
    except (DatasheetError, plots.PlotError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
