"""Facts that the benches and their scripts share."""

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
