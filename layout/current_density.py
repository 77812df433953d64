"""Writes doc/current-density.md from the layout script's parameters and the core's recorded peak currents."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET_DBM = 3.0

# SG13G2 Process Specification, Maximum Current Densities
NARROW = {"metal1": (0.16, 0.36, 0.36), "metal2": (0.2, 0.3, 0.6), "metal3": (0.2, 0.3, 0.6),
          "metal4": (0.2, 0.3, 0.6), "metal5": (0.2, 0.3, 0.6)}
PER_UM = {"metal1": 1.0, "metal2": 2.0, "metal3": 2.0, "metal4": 2.0, "metal5": 2.0, "topmetal1": 15.0}
PER_CUT = {"contact": 0.3, "via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "topvia1": 1.4}

# cut arrays as Magic writes them: border, size, spacing, and spacing in large arrays
CUTS = {"contact": (0.0, 0.16, 0.18, 0.18), "via1": (0.005, 0.19, 0.22, 0.29), "via2": (0.005, 0.19, 0.22, 0.29),
        "via3": (0.005, 0.19, 0.22, 0.29), "via4": (0.005, 0.19, 0.22, 0.29), "topvia1": (0.1, 0.42, 0.42, 0.42)}
LARGE_ARRAY = 1.42

# the kit generator's stripes: contacts and via1 start 0.07 in from the diffusion ends
DIFFUSION_SURROUND = 0.07
STRIPE_METAL1 = 0.26
STRIPE_METAL2 = 0.2
LANDING_MARGIN = 0.05

# SG13G2 Layout Rules, Antenna Rules
ANTENNA_PLAIN = 200
ANTENNA_DIODE = 20000
DIODE_LEAST_UM2 = 0.16
# bottom plate of each 36 um cap_cmim in output_coupling, with its 0.6 um of Metal5 around the MIM
PLATE_UM2 = (36 + 2 * 0.6) ** 2
# gate metal of one side in the core at 15af151: two 0.5 um M2 lines over the
# row, two M3 ties between them, M1 stubs and the generator's straps
BEFORE_GATE_METAL_UM2 = {"main": 55.4, "aux": 88.6}

CURRENTS = ("pout_dbm", "main_finger_ma", "cas_finger_ma", "low_p_ma", "low_n_ma", "pin_vss_ma", "pin_dp_ma",
            "pin_dn_ma", "pin_vcas2_ma", "pin_gmp_ma", "pin_gmn_ma", "pin_gap_ma", "pin_gan_ma")


class InputError(ValueError):
    """A layout script or current record that the table can't be made from."""


def parameters(text):
    """Literal top-level `set` values of a Tcl script, as name or name(key) -> list of words."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^set (\w+(?:\(\w+\))?)\s+(.+?)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        if "[" in value or "$" in value:
            continue
        if value.startswith("{") and value.endswith("}"):
            value = value[1:-1]
        elif value.startswith('"') and value.endswith('"'):
            value = value[1:-1]
        found[name] = value.split()
    return found


class Script:
    """Numbers read from the layout script, failing on any that is missing or not a number."""

    def __init__(self, text):
        self.values = parameters(text)

    def words(self, name):
        if name not in self.values:
            raise InputError(f"the layout script sets no {name}")
        return self.values[name]

    def number(self, name, index=None):
        words = self.words(name)
        if index is None and len(words) != 1:
            raise InputError(f"{name} holds {len(words)} words, not one number")
        word = words[0 if index is None else index]
        try:
            value = float(word)
        except ValueError:
            raise InputError(f"{name} holds {word!r}, not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{name} is not finite")
        return value

    def span(self, name):
        low, high = self.number(name, 0), self.number(name, 1)
        if high <= low or len(self.words(name)) != 2:
            raise InputError(f"{name} is not a span low high")
        return high - low

    def device(self, row):
        words = self.words(f"device({row})")
        if len(words) % 2:
            raise InputError(f"device({row}) is not a list of keys and values")
        table = dict(zip(words[::2], words[1::2]))
        try:
            return {key: float(table[key]) for key in ("w", "l", "ng", "rows")}
        except (KeyError, ValueError) as error:
            raise InputError(f"device({row}) lacks a number for {error}") from None


def read_currents(text):
    """The record's `name = value` lines; comments and blank lines aside, anything else fails."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match:
            raise InputError(f"line {number} of the current record is not `name = value`: {line}")
        name, value = match.groups()
        if name in found:
            raise InputError(f"{name} appears twice in the current record")
        try:
            found[name] = float(value)
        except ValueError:
            raise InputError(f"{name} = {value} is not a number") from None
        if not math.isfinite(found[name]):
            raise InputError(f"{name} is not finite")
    missing = [name for name in CURRENTS if name not in found]
    if missing:
        raise InputError(f"the current record lacks {', '.join(missing)}")
    return found


def scaled(currents):
    """Currents raised to exactly 3 dBm when the drive search landed short of it; the DC share is scaled too."""
    factor = max(1.0, 10 ** ((TARGET_DBM - currents["pout_dbm"]) / 20))
    return {name: value * factor if name.endswith("_ma") else value for name, value in currents.items()}, factor


def wire_limit(layer, width):
    if layer in NARROW:
        low, high, absolute = NARROW[layer]
        if width < low:
            raise InputError(f"{width} um of {layer} is under its least width")
        if width <= high:
            return absolute
    return PER_UM[layer] * width


def cut_count(layer, length, width=None):
    """Cuts in a via area, as many as fit along each side with the border and spacing of its array."""
    border, size, spacing, large_spacing = CUTS[layer]
    width = size + 2 * border if width is None else width
    if min(length, width) >= LARGE_ARRAY:
        spacing = large_spacing
    count = 1
    for side in (length, width):
        count *= math.floor((side - 2 * border + spacing) / (size + spacing) + 1e-9)
    if count < 1:
        raise InputError(f"a {layer} area of {length} by {width} um holds no cut")
    return count


def wire(name, layer, width, current):
    return {"name": name, "layer": layer, "size": f"{width:g} um", "current": current,
            "limit": wire_limit(layer, width)}


def cuts(name, layer, count, current):
    return {"name": name, "layer": layer, "size": f"{count} cut{'s' if count > 1 else ''}", "current": current,
            "limit": count * PER_CUT[layer]}


def conductors(script, currents):
    """Each conductor with its peak current in mA and its limit."""
    main = script.device("main")
    cas = script.device("cas")
    lv_finger = main["w"] / main["ng"]
    hv_finger = cas["w"] / cas["ng"]
    lv_stripe = 2 * currents["main_finger_ma"]
    hv_stripe = 2 * currents["cas_finger_ma"]
    side = max(currents["low_p_ma"], currents["low_n_ma"])
    drain = max(currents["pin_dp_ma"], currents["pin_dn_ma"])
    vss = currents["pin_vss_ma"]
    vcas2 = currents["pin_vcas2_ma"]

    lv_contacts = cut_count("contact", lv_finger - 2 * DIFFUSION_SURROUND)
    lv_vias = cut_count("via2", script.span("via_span(lv)"))
    hv_contact_length = hv_finger - 2 * DIFFUSION_SURROUND
    hv_contacts = cut_count("contact", hv_contact_length)
    cover = script.number("hv_via1_cover") / 100
    source_cuts = cut_count("via2", script.span("via_span(hv_source)"))
    drain_cuts = cut_count("via2", script.span("via_span(hv_drain)"))
    via5_width, via5_height = script.number("drain_via5", 0), script.number("drain_via5", 1)
    strap = script.number("drain_strap_width")
    vss_pad = script.number("vss_pad_width")
    riser = script.number("source_riser_width")

    def landing(layer, bus, width=0.2):
        return cut_count(layer, script.span(bus) - 2 * LANDING_MARGIN, width)

    rows = [
        cuts("lv stripe contacts (main)", "contact", lv_contacts, lv_stripe),
        wire("lv stripe M1, beyond the last via1", "metal1", STRIPE_METAL1, lv_stripe / lv_contacts),
        cuts("lv stripe via1 (main)", "via1", lv_vias, lv_stripe),
        wire("lv stripe M2, between via1 and via2", "metal2", STRIPE_METAL2, lv_stripe / lv_vias),
        cuts("lv stripe via2 (main)", "via2", lv_vias, lv_stripe),
        wire("lv riser, each of two a stripe", "metal3", script.number("lv_riser_width"), lv_stripe / 2),
        cuts("lv source riser landing on vss_low", "via3",
             cut_count("via3", script.number("lv_source_landing") - 2 * LANDING_MARGIN), lv_stripe / 2),
        cuts("lv drain riser landing on sp or sn", "via3", landing("via3", "bus(sp)"), lv_stripe / 2),
        wire("vss_low bus, each half", "metal4", script.span("bus(vss_low)"), vss / 2),
        wire("sp and sn buses, each half", "metal4", min(script.span("bus(sp)"), script.span("bus(sn)")), side / 2),
        cuts("vss pad landing on its vss_low", "via4",
             cut_count("via4", vss_pad - 2 * LANDING_MARGIN, script.span("bus(vss_low)") - 2 * LANDING_MARGIN),
             vss / 2),
        wire("vss pin pads, each half", "metal5", vss_pad, vss / 2),
        cuts("cascode stripe contacts", "contact", hv_contacts, hv_stripe),
        wire("cascode stripe M1, beyond via1", "metal1", STRIPE_METAL1, (1 - cover) * hv_stripe),
        cuts("cascode stripe via1", "via1", cut_count("via1", cover * hv_contact_length), hv_stripe),
        wire("cascode stripe M2, to the via2 half", "metal2", STRIPE_METAL2, hv_stripe / 2),
        cuts("cascode source via2, via3 and via4, each", "via2", source_cuts, hv_stripe),
        wire("cascode source M3 and M4 pads", "metal3", script.number("hv_riser_width"), hv_stripe),
        wire("cascode source riser", "metal5", riser, hv_stripe),
        cuts("cascode source landing on sp or sn", "via4", landing("via4", "bus(sp)", riser - 2 * LANDING_MARGIN),
             hv_stripe),
        cuts("cascode drain via2", "via2", drain_cuts, hv_stripe),
        wire("cascode drain riser, over its via2", "metal3", script.number("hv_riser_width"), hv_stripe),
        wire("cascode drain riser, above", "metal3", script.number("hv_wide_riser"), hv_stripe),
        cuts("cascode drain landing on dp or dn", "via3", landing("via3", "bus(inner)"), hv_stripe),
        wire("dp and dn buses, each half", "metal4", min(script.span("bus(inner)"), script.span("bus(outer)")),
             drain / 2),
        cuts("dp and dn strap landing on M5", "via4",
             cut_count("via4", strap - 2 * LANDING_MARGIN, script.span("bus(inner)") - 2 * LANDING_MARGIN),
             drain / 2),
        cuts("dp and dn strap landing on TopMetal1", "topvia1", cut_count("topvia1", via5_height, via5_width),
             drain / 2),
        wire("dp and dn straps, each half", "topmetal1", strap, drain / 2),
        wire("dp and dn pins, each way", "topmetal1", strap, drain / 2),
        wire("cascode gate line, each row", "metal1", script.number("cas_gate_width"), vcas2 / 2),
        cuts("vcas2 via1 to via4, each, each row", "via1",
             cut_count("via1", script.number("vcas2_drop_height") - 0.2), vcas2 / 2),
        cuts("vcas2 TopVia1, each row", "topvia1", 1, vcas2 / 2),
        wire("vcas2 strap and pin", "topmetal1", script.number("vcas2_strap_width"), vcas2),
    ]
    line = script.span("gate_line")
    for pin in ("gmp", "gmn", "gap", "gan"):
        rows.append(wire(f"{pin} line and pin", "metal2", line, currents[f"pin_{pin}_ma"]))
    rows.append(wire("gate stubs, one unit's share", "metal2", script.number("gate_stub_width"),
                     max(currents[f"pin_{pin}_ma"] for pin in ("gmp", "gmn", "gap", "gan")) / 2))
    for row in rows:
        row["ratio"] = row["current"] / row["limit"]
    return rows


# The core at 15af151 with the same currents: one riser a stripe, each bus carrying a whole side.
BEFORE = (
    ("sp_low and sn_low buses", "metal4", 1.5, "side"),
    ("sp_high and sn_high buses", "metal4", 1.5, "side"),
    ("dp and dn buses at their end pins", "metal4", 2.5, "drain"),
    ("lv riser, one a stripe", "metal3", 0.26, "stripe"),
    ("vss label, M1 to M3 stacked", "stack", 1.0, "vss"),
)


def before(currents):
    amounts = {"side": max(currents["low_p_ma"], currents["low_n_ma"]),
               "drain": max(currents["pin_dp_ma"], currents["pin_dn_ma"]),
               "stripe": 2 * currents["main_finger_ma"], "vss": currents["pin_vss_ma"]}
    rows = []
    for name, layer, width, amount in BEFORE:
        if layer == "stack":
            limit = sum(wire_limit(level, width) for level in ("metal1", "metal2", "metal3"))
        else:
            limit = wire_limit(layer, width)
        rows.append({"name": name, "layer": layer, "size": f"{width:g} um", "current": amounts[amount],
                     "limit": limit, "ratio": amounts[amount] / limit})
    return rows


def gate_metal(script, row):
    """Metal area on one gate net inside the core, in um2: its line, stubs and both straps of its units."""
    device = script.device(row)
    fingers = device["ng"] / device["rows"] / 2
    pitch = device["l"] + script.number("contact_pitch")
    span = fingers * pitch
    stubs = max(2, int(span / 3.0))
    line = script.span("gate_line")
    strap_m2 = script.number("lv_metal2_half") - script.number("lv_strap_m2_low")
    strap_m1 = script.number("lv_strap_m1_high") - script.number("lv_strap_m2_low")
    length = _line_length(script, row)
    stub_length = script.number("gate_line", 1) - script.number("lv_strap_m2_low")
    return (length * line + 2 * stubs * script.number("gate_stub_width") * stub_length
            + 2 * 2 * span * (strap_m2 + strap_m1))


def _line_length(script, row):
    """Length of one gate line: the units it spans, their gaps and the run out to its pin."""
    device = script.device(row)
    order = script.words(f"order({row})")
    pitch = device["l"] + script.number("contact_pitch")
    fingers = device["ng"] / device["rows"] / order.count("A")
    edge = script.number("diffusion_edge")
    gap = script.number("unit_gap")
    active = [unit for unit in order[1:-1]]
    widths = [fingers * pitch + 2 * edge for _ in active]
    span = sum(widths) + gap * (len(active) - 1)
    dummy = script.number("dummy_fingers") * pitch + 2 * edge
    return span + gap + dummy + gap + script.number("antenna_offset") + script.number("gate_pin_length") / 2


def antennas(script):
    rows = []
    diode = script.number("antenna(w)") * script.number("antenna(l)")
    for row, pins in (("main", "gmp, gmn"), ("aux", "gap, gan")):
        device = script.device(row)
        gate = device["w"] * device["l"]
        core = gate_metal(script, row)
        rows.append({"gates": pins, "gate": gate, "core": core, "ratio": (PLATE_UM2 + core) / gate,
                     "plate_only": PLATE_UM2 / gate, "diode": diode,
                     "before": (PLATE_UM2 + BEFORE_GATE_METAL_UM2[row]) / gate})
    return rows


def fmt(value):
    return f"{value:.3g}" if value < 10 else f"{value:.1f}"


def document(script_path, record_path, script, currents, factor, header):
    rows = conductors(script, currents)
    old = before(currents)
    worst = max(rows, key=lambda row: row["ratio"])
    worst_old = max(old, key=lambda row: row["ratio"])
    out = ["# Current density of the output core", ""]
    out.append(f"Generated by layout/current_density.py from the parameters of {script_path} and the peak "
               f"currents in {record_path}. Change those and run "
               f"`python3 layout/current_density.py` again rather than editing this file.")
    out.append("")
    out.append("Every conductor of the core must carry its peak current at 3 dBm output at ff_hot_high "
               "(code 7, DS on) within the maximum current densities of the SG13G2 Process Specification, "
               "section Maximum Current Densities. Those limits hold for DC at 105 C, so we hold the peak "
               "of the RF swing to them and leave the average well inside.")
    out.append("")
    out.append("The peak currents come from a transient of the whole circuit with the extracted core, "
               "recorded as follows:")
    out.append("")
    out.extend(f"    {line}" for line in header)
    out.append("")
    if factor > 1.0:
        out.append(f"The drive search landed at {currents['pout_dbm']:.3f} dBm, so every current below is "
                   f"raised by {factor:.4f} to 3 dBm, DC share included.")
        out.append("")
    out.append("| Peak current | mA |")
    out.append("|---|---|")
    for name in CURRENTS[1:]:
        out.append(f"| {name[:-3]} | {currents[name]:.3f} |")
    out.append("")
    out.append("The core is mirrored about the main and auxiliary row. Each lv stripe has a riser up and a "
               "riser down into identical halves, so each riser carries half of its stripe, and each half "
               "of the core carries half of every bus, strap and pin current. A stripe inside a unit "
               "serves the two fingers beside it. Contacts, via1 and via2 cover the same length of an lv stripe, so its M1 and M2 "
               "carry no more than one cut's share along it. Every row below uses the larger of the p and n "
               "currents.")
    out.append("")
    out.append("| Conductor | Layer | Width or cuts | Peak (mA) | Limit (mA) | Ratio |")
    out.append("|---|---|---|---|---|---|")
    for row in rows:
        out.append(f"| {row['name']} | {row['layer']} | {row['size']} | {row['current']:.3f} | "
                   f"{row['limit']:.3f} | {row['ratio']:.2f} |")
    out.append("")
    out.append(f"The worst ratio is {worst['ratio']:.2f}, on the {worst['name']}. The core at 15af151 ran to "
               f"{worst_old['ratio']:.2f} with the same currents, on the {worst_old['name']}:")
    out.append("")
    out.append("| Conductor at 15af151 | Layer | Width | Peak (mA) | Limit (mA) | Ratio |")
    out.append("|---|---|---|---|---|---|")
    for row in old:
        out.append(f"| {row['name']} | {row['layer']} | {row['size']} | {row['current']:.3f} | "
                   f"{row['limit']:.3f} | {row['ratio']:.2f} |")
    out.append("")
    out.append("## Antennas")
    out.append("")
    out.append(f"Each gate line ends outside the core on the Metal5 bottom plate of a 36 um cap_cmim, "
               f"{PLATE_UM2:.0f} um2 with its surround. The SG13G2 Layout Rules, section Antenna Rules, allow a "
               f"metal to gate area ratio of {ANTENNA_PLAIN} without a protection diode and {ANTENNA_DIODE} with "
               f"one, so every gate line carries a kit diode inside the core. Each is a dpantenna whose well "
               f"sits on vcas2, because the gates go below ground at power-up and with DS off, where the "
               f"dantenna model stalls ngspice. The ratio below counts the plate and the core's own gate "
               f"metal, and any route between them adds to it. The core at 15af151 had no diode, so "
               f"its ratio stood against the limit of {ANTENNA_PLAIN} with little left for that route.")
    out.append("")
    out.append("| Gates | Gate (um2) | Plate alone | With core metal | At 15af151, no diode | "
               "Limit without diode | Limit with diode | Diode area (um2) |")
    out.append("|---|---|---|---|---|---|---|---|")
    for row in antennas(script):
        out.append(f"| {row['gates']} | {row['gate']:.2f} | {row['plate_only']:.0f} | {row['ratio']:.0f} | "
                   f"{row['before']:.0f} | {ANTENNA_PLAIN} | {ANTENNA_DIODE} | {row['diode']:.2f} "
                   f"(least {DIODE_LEAST_UM2}) |")
    out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--script", default="layout/output_stage.tcl")
    parser.add_argument("--currents", default="results/core_currents.txt")
    parser.add_argument("--output", default="doc/current-density.md")
    options = parser.parse_args(argv)
    try:
        script = Script(Path(options.script).read_text())
        text = Path(options.currents).read_text()
        currents, factor = scaled(read_currents(text))
        header = [line[1:].strip() for line in text.splitlines() if line.startswith("#")]
        Path(options.output).write_text(document(options.script, options.currents, script, currents, factor,
                                                 header))
    except (OSError, InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
