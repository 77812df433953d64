"""Facts that the benches and their scripts share."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.spice"


class BiasError(RuntimeError):
    """A supply current outside 50 to 150% of its budget: the bias is not where it should be."""


def budgets():
    """The idle supply budgets in mA, (vdd, vdd2), as the bench fixture gives them."""
    found = {}
    for line in FIXTURE.read_text().splitlines():
        if line.startswith(".csparam"):
            name, value = line.split()[1].split("=")
            found[name] = float(value)
    try:
        return found["idd_budget_ma"], found["idd2_budget_ma"]
    except KeyError as missing:
        raise RuntimeError(f"{FIXTURE} has no budget {missing}") from None


def check_budget(idd_ma, idd2_ma):
    """Raise BiasError unless both supply currents lie within 50 to 150% of their budgets."""
    for current, budget, name in zip((idd_ma, idd2_ma), budgets(), ("vdd", "vdd2")):
        if not 0.5 * budget < current < 1.5 * budget:
            raise BiasError(f"{name} draws {current:.3f} mA, outside 50 to 150% of its {budget} mA budget")


def run_deck(folder, name, text):
    """Write and run one ngspice deck in folder; returns its printed text.

    A failed run, an error in either stream or an operating point that fell
    back to a transient one raises, so no figure is read from it.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    notes = folder / f"{name}.err"
    # ngspice's notes (gmin stepping and the like) go to stderr, and sharing one
    # file with stdout can split a printed line, so each stream has its own.
    with open(log, "w") as output, open(notes, "w") as errors:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=errors)
    text = log.read_text(errors="replace")
    both = text + notes.read_text(errors="replace")
    if done.returncode != 0 or "Transient op" in both or any(word in both for word in ("Error", "error:", "Timestep too small")):
        raise RuntimeError(f"ngspice failed or fell back to a transient operating point; see {log} and {notes}")
    return text
