"""Gain change against output power at 2.44 GHz, with DS on and with the auxiliary gates grounded."""

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from molpad.compress import MODES, SMALL_EMF, Transient

# drive above the small-drive EMF, in dB
DRIVES_DB = (0, 9, 14, 16, 18, 20, 22, 24)
CURVE = "compression_curve.csv"
COLUMNS = ("mode", "emf_v", "pout_dbm", "gain_db", "compression_db", "power_mw")


def sweep(run, mode, drives_db=DRIVES_DB):
    """One mode's points, the first at the small drive that the others are referred to."""
    points = []
    for drive_db in drives_db:
        emf = SMALL_EMF * 10 ** (drive_db / 20)
        figures = run(mode, emf)
        points.append({"mode": mode, "emf_v": emf, "pout_dbm": figures["pout_dbm"],
                       "gain_db": figures["gain_db"], "power_mw": figures["power_mw"]})
    small = points[0]["gain_db"]
    for point in points:
        # positive is compression, negative expansion
        point["compression_db"] = small - point["gain_db"]
    return points


def main():
    environment = os.environ
    folder = Path(environment.get("SIGNOFF_DIR", "."))

    # one transient at a time in each mode, so two ngspice runs at once
    runs = {mode: Transient(folder, environment) for mode in MODES}
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {mode: pool.submit(sweep, runs[mode], mode) for mode in MODES}
        curves = {mode: future.result() for mode, future in futures.items()}

    with open(folder / CURVE, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        for mode in MODES:
            writer.writerows(curves[mode])

    for mode in MODES:
        for index, point in enumerate(curves[mode], 1):
            print(f"pout_{mode}_{index}_dbm = {point['pout_dbm']:.4f}")
            print(f"comp_{mode}_{index}_db = {point['compression_db']:.4f}")
    print(f"transients = {sum(run.count for run in runs.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
