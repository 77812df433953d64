import re
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "output_stage.tcl"


def finger_orders(text):
    orders = dict(re.findall(r'^set order\((\w+)\)\s+"([^"]*)"', text, re.M))
    if not orders:
        raise ValueError("no finger order found in the layout script")
    return orders


def check_row(order):
    """Raises ValueError unless the row is common-centroid with a dummy at each end."""
    units = order.split()
    if len(units) < 3 or units[0] != "D" or units[-1] != "D":
        raise ValueError(f"{order!r} lacks a dummy at an end")
    if set(units) - {"A", "B", "D"}:
        raise ValueError(f"{order!r} holds an unknown unit")
    places = {side: [i for i, unit in enumerate(units) if unit == side] for side in "AB"}
    if not places["A"] or len(places["A"]) != len(places["B"]):
        raise ValueError(f"{order!r} gives the sides unequal unit counts")
    if sum(places["A"]) != sum(places["B"]):
        raise ValueError(f"{order!r} gives the sides different centroids")


def test_script_rows_are_common_centroid():
    orders = finger_orders(SCRIPT.read_text())
    assert set(orders) == {"main", "aux", "cas"}
    for order in orders.values():
        check_row(order)


@pytest.mark.parametrize("order", ["D A B B A D", "D A B B A A B B A D", "D B A A B D"])
def test_good_rows_pass(order):
    check_row(order)


@pytest.mark.parametrize(
    "order",
    [
        "D A A B B D",  # side by side, centroids 1.5 apart
        "A B B A D",  # no dummy on the left
        "D A B B A",  # no dummy on the right
        "D A B B D",  # one side short of a unit
        "D D",  # no active unit
    ],
)
def test_bad_rows_fail(order):
    with pytest.raises(ValueError):
        check_row(order)


def test_script_without_orders_fails():
    with pytest.raises(ValueError):
        finger_orders("set unit_gap 0.6\n")
