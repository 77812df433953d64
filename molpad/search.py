"""Secant search of the source drive for a delivered output power."""

import math

TARGET_DBM = 3.0
TOLERANCE_DB = 0.05
MOST_RUNS = 5


class SearchError(RuntimeError):
    """The drive search did not land within tolerance in its allowed runs."""


def find_drive(deliver, first_db, target_dbm=TARGET_DBM, tolerance_db=TOLERANCE_DB, most_runs=MOST_RUNS):
    """Find the drive (dB of source EMF) at which deliver(drive_db) returns target_dbm.

    deliver runs one transient and returns (delivered dBm, anything else to keep).
    The first step assumes a slope of 1 dB/dB; later steps are secants. Returns
    (drive_db, delivered_dbm, kept) of the landing run, or raises SearchError
    after most_runs transients.
    """
    tried = []
    drive = first_db
    for _ in range(most_runs):
        delivered, kept = deliver(drive)
        if not math.isfinite(delivered):
            raise SearchError(f"drive {drive:.3f} dB delivered {delivered!r} dBm")
        tried.append((drive, delivered))
        if abs(delivered - target_dbm) <= tolerance_db:
            return drive, delivered, kept
        if len(tried) == 1:
            slope = 1.0
        else:
            (last_drive, last_out), (drive_before, out_before) = tried[-1], tried[-2]
            slope = (last_out - out_before) / (last_drive - drive_before) if last_drive != drive_before else 0.0
            if not slope > 0.05:
                # A flat or falling curve gives no secant to follow, so step as if linear.
                slope = 1.0
        drive = drive + (target_dbm - delivered) / slope
    runs = ", ".join(f"{drive:.3f} dB -> {out:.3f} dBm" for drive, out in tried)
    raise SearchError(f"no drive delivered {target_dbm} +- {tolerance_db} dBm in {most_runs} transients: {runs}")
