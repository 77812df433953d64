"""Two tones at 2.42 and 2.46 GHz through the whole circuit, from -12 to 0 dBm a tone, for the record."""

import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from molpad import compress, gmsweep, measure, model_bench, stress

TARGETS_DBM = (-12, -10, -8, -6, -4, -2, 0)
WORKERS = 4
RUN_ERRORS = (RuntimeError, ValueError, OSError)


def label(target_dbm):
    """Name of a point in printed figures and folders (m12 for -12 dBm)."""
    return f"m{-target_dbm:g}" if target_dbm < 0 else f"{target_dbm:g}"


def figures(powers):
    """Weaker tone, worse product and the single-point intercept of one two-tone point."""
    worse = "low" if powers["im3_low"] >= powers["im3_high"] else "high"
    return {
        "tone_dbm": min(powers["low"], powers["high"]),
        "im3_dbm": powers[f"im3_{worse}"],
        "im3_side": worse,
        "im3_dbc": measure.im3_dbc(powers),
        "oip3_dbm": measure.oip3_dbm(powers),
    }


def drive(small, target_dbm):
    """EMF of each tone that lands it near target_dbm at the load, at the small-drive gain."""
    return small["emf"] * 10 ** ((target_dbm - small["pout_dbm"]) / 20)


def small_drive(folder, environment):
    folder.mkdir(parents=True, exist_ok=True)
    run = compress.Transient(folder, environment)
    small = run("on", compress.SMALL_EMF)
    return {"emf": compress.SMALL_EMF, "pout_dbm": small["pout_dbm"], "gain_db": small["gain_db"]}


def two_tone_point(folder, environment, target_dbm, emf):
    """One transient in its own folder. A run that fails comes back with its reason under "failed"."""
    point = {"target_dbm": target_dbm, "emf": emf}
    start = time.monotonic()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        bench = stress.Stress(folder, environment)
        times, vout, waveforms, idd, idd2 = bench.run(
            "twotone", ((emf, stress.LOW), (emf, stress.HIGH)), stress.TWO_TONE_STOP)
        window = times >= times[-1] - stress.BEAT
        point["powers"] = measure.two_tone(times, vout, stress.LOW, stress.HIGH)
        point["peaks"] = stress.class_peaks(waveforms, bench.devices, window)
        point["idd_op_ma"], point["idd2_op_ma"] = idd, idd2
    except RUN_ERRORS as error:
        point["failed"] = f"{type(error).__name__}: {error}"
    point["seconds"] = time.monotonic() - start
    return point


def measure_points(folder, environment, small, workers=WORKERS):
    """Every target at once on the worker pool, in target order. No point is dropped."""
    points = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {target: pool.submit(two_tone_point, folder / f"point_{label(target)}", environment,
                                       target, drive(small, target))
                   for target in TARGETS_DBM}
        for target, future in futures.items():
            try:
                points[target] = future.result()
            except Exception as error:
                # A worker that dies takes its point's reason with it, so the point is kept as failed here.
                points[target] = {"target_dbm": target, "failed": f"{type(error).__name__}: {error}"}
    return [points[target] for target in TARGETS_DBM]


def model_points(folder, environment, points):
    """The model's IM3 and intercept at each measured tone power, from the model bench's own runs."""
    folder.mkdir(parents=True, exist_ok=True)
    chain = model_bench.build(gmsweep.Deck(folder, environment)).knee
    found = []
    for point in points:
        if "failed" in point:
            found.append(None)
            continue
        powers = chain.two_tone(chain.tone_drive(figures(point["powers"])["tone_dbm"]))
        found.append({"im3_dbm": max(powers["im3_low"], powers["im3_high"]), "oip3_dbm": measure.oip3_dbm(powers)})
    return found


def printed(record):
    """The figures as signoff reads them, name = number, and one line for each failed point."""
    lines = []
    if "gain_db" in record["small"]:
        lines.append(f"gain_small_db = {record['small']['gain_db']:.4f}")
    for point in record["points"]:
        name = label(point["target_dbm"])
        if "failed" in point:
            lines.append(f"point {name} failed: {point['failed']}")
            continue
        result = figures(point["powers"])
        lines.append(f"tone_{name}_dbm = {result['tone_dbm']:.4f}")
        lines.append(f"im3_{name}_dbc = {result['im3_dbc']:.4f}")
        lines.append(f"oip3_{name}_dbm = {result['oip3_dbm']:.4f}")
        for key, peak in point["peaks"].items():
            lines.append(f"{key}_peak_{name}_v = {peak['volts']:.4f}")
        lines.append(f"over_rating_{name} = {0 if stress.within_ratings(point) else 1}")
    lines.append(f"points_failed = {sum('failed' in point for point in record['points'])}")
    return lines


def main():
    environment = dict(os.environ)
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    start = time.monotonic()
    record = {
        "corner": environment.get("SIGNOFF_CORNER", ""),
        "temp": float(environment["SIGNOFF_TEMP"]),
        "vdd": float(environment["SIGNOFF_VDD"]),
        "vdd2": float(environment["SIGNOFF_VDD2"]),
        "code": int(float(environment.get("SIGNOFF_CODE", "7"))),
        "tones_hz": [stress.LOW, stress.HIGH],
        "settle_s": stress.SETTLE,
        "window_s": stress.BEAT,
        "targets_dbm": list(TARGETS_DBM),
        "workers": WORKERS,
    }

    try:
        record["small"] = small_drive(folder / "small", environment)
    except RUN_ERRORS as error:
        record["small"] = {"failed": f"{type(error).__name__}: {error}"}
    if "failed" in record["small"]:
        reason = f"no small-drive gain to set the drive from ({record['small']['failed']})"
        record["points"] = [{"target_dbm": target, "failed": reason} for target in TARGETS_DBM]
    else:
        record["points"] = measure_points(folder, environment, record["small"])
    try:
        record["model"] = model_points(folder / "model", environment, record["points"])
    except RUN_ERRORS as error:
        record["model"] = {"failed": f"{type(error).__name__}: {error}"}
    record["seconds"] = time.monotonic() - start

    (folder / "twotone.json").write_text(json.dumps(record, indent=1))
    for line in printed(record):
        print(line)
    failed = any("failed" in point for point in record["points"]) or "failed" in record["model"]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
