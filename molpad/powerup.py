"""Settling time and tone gain of the power-up bench, from the files that benches/powerup.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

from molpad import measure
from molpad.bench import BiasError, check_budget

FREQ = 2.44e9
PERIODS = 8
SETTLE_BAND = 0.02


def last_outside(current, final, window):
    """Index of the last sample in window that lies outside 2% of final, or None."""
    outside = window & (np.abs(current - final) > SETTLE_BAND * final)
    return np.flatnonzero(outside)[-1] if np.any(outside) else None


def settle_time(time, current, ramp_end, quiet_end):
    """Last time after the ramp that the current lies outside 2% of its value at quiet_end."""
    final = measure.mean(time[time <= quiet_end], current[time <= quiet_end], 0.5e-6)
    if not final > 0:
        raise measure.MeasureError(f"the supply current ends at {final!r} A")
    last = last_outside(current, final, (time > ramp_end) & (time <= quiet_end))
    if last is None:
        return 0.0, final
    if time[last] > quiet_end - 1e-6:
        raise measure.MeasureError("the current is still moving at the end of the quiet time")
    return float(time[last + 1] - ramp_end), final


def settle_from_zero(time, current, final, end):
    """Time after which the current stays within 2% of final, and whether it got there by end."""
    last = last_outside(current, final, np.ones(len(time), dtype=bool))
    if last is None:
        return 0.0, True
    if last == len(time) - 1:
        return float(end), False
    return float(time[last + 1]), True


def main(folder):
    folder = Path(folder)
    times = np.loadtxt(folder / "powerup_times.txt", ndmin=1)
    if times.size != 4:
        raise measure.MeasureError("powerup_times.txt must hold ramp end, tone start, EMF and hold end")
    ramp_end, tone_start, emf, hold_end = times

    slow = measure.read_columns(folder / "powerup_slow.txt", 4)
    slow_idd, slow_idd2 = slow[2][-1], slow[3][-1]
    held_time, _, held_idd, held_idd2 = measure.read_columns(folder / "powerup_held.txt", 4)

    settles, gains, healthy = [], [], True
    for order in ("vdd_first", "vdd2_first"):
        time, vout, idd, idd2 = measure.read_columns(folder / f"powerup_{order}.txt", 4)
        settle_vdd, final_idd = settle_time(time, idd, ramp_end, tone_start)
        settle_vdd2, final_idd2 = settle_time(time, idd2, ramp_end, tone_start)
        print(f"{order}: idd {final_idd * 1e3:.3f} mA, idd2 {final_idd2 * 1e3:.3f} mA after the ramps")
        try:
            check_budget(final_idd * 1e3, final_idd2 * 1e3)
        except BiasError as error:
            print(f"{order}: {error}")
            healthy = False
        for final, reached, name in ((final_idd, slow_idd, "vdd"), (final_idd2, slow_idd2, "vdd2")):
            if abs(reached - final) > SETTLE_BAND * final:
                print(f"slow ramp: {name} current {reached * 1e3:.3f} mA never reached {final * 1e3:.3f} mA")
                healthy = False
        settles.append(max(settle_vdd, settle_vdd2))
        tone = measure.amplitude(time, vout, FREQ, PERIODS)
        gains.append(measure.gain_db(tone, emf))

    # From the zero-current state the supplies stand from t=0, so settling counts
    # from there, against the currents that the ramped runs settled to.
    held = []
    for current, final, name in ((held_idd, final_idd, "vdd"), (held_idd2, final_idd2, "vdd2")):
        settle, reached = settle_from_zero(held_time, current, final, hold_end)
        if not reached:
            print(f"zero-current start: the {name} current is not within 2% of {final * 1e3:.3f} mA "
                  f"by {hold_end * 1e6:.1f} us, so settle_us is a lower bound")
        held.append(settle)
    print(f"zero-current start: settled after {max(held) * 1e6:.3f} us")
    settles.append(max(held))

    if not healthy:
        print("the bias is not at its operating point, so no figures")
        return 0
    for settle in settles:
        print(f"settle_us = {settle * 1e6:.4f}")
    for gain in gains:
        print(f"gain_db = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
