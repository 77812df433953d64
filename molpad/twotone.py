"""Two tones at 2.42 and 2.46 GHz through the whole circuit, from -20 to 0 dBm a tone, beside the model."""

import json
import os
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from molpad.model_bench import label
from molpad import compress, gmsweep, measure, model_bench, stress

TARGETS_DBM = (-20, -16, -12, -10, -8, -6, -4, -2, 0)
WORKERS = 3
RUN_ERRORS = (RuntimeError, ValueError, OSError)

# the model's least intercept is taken over the same span as the model bench's oip3_dbm
MODEL_SPAN_DBM = np.arange(-20.0, 0.25, 0.5)

# A short run for trying the bench, never for the record: its targets are kept
# in twotone.json beside the full list, and the report says the run was cut.
CUT_VARIABLE = "TWOTONE_TARGETS"
WORKERS_VARIABLE = "TWOTONE_WORKERS"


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


def targets(environment):
    """The tone targets of this run: every one of TARGETS_DBM unless the run was cut."""
    text = environment.get(CUT_VARIABLE, "").strip()
    if not text:
        return TARGETS_DBM
    chosen = tuple(float(word) for word in text.replace(",", " ").split())
    unknown = [value for value in chosen if value not in TARGETS_DBM]
    if not chosen or unknown or len(set(chosen)) != len(chosen):
        raise ValueError(f"{CUT_VARIABLE}={text!r} must name distinct points of {list(TARGETS_DBM)}")
    return tuple(target for target in TARGETS_DBM if target in chosen)


def workers(environment):
    text = environment.get(WORKERS_VARIABLE, "").strip()
    count = int(text) if text else WORKERS
    if count < 1:
        raise ValueError(f"{WORKERS_VARIABLE}={text!r} is not a worker count")
    return count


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


def measure_points(folder, environment, small, chosen, count):
    """Every target at once on the worker pool, in target order. No point is dropped."""
    points = {}
    with ProcessPoolExecutor(max_workers=count) as pool:
        futures = {target: pool.submit(two_tone_point, folder / f"point_{label(target)}", environment,
                                       target, drive(small, target))
                   for target in chosen}
        for target, future in futures.items():
            try:
                points[target] = future.result()
            except Exception as error:
                # A worker that dies takes its point's reason with it, so the point is kept as failed here.
                points[target] = {"target_dbm": target, "failed": f"{type(error).__name__}: {error}"}
    return [points[target] for target in chosen]


# model beside the transistors

def model_point(built, tone_dbm):
    """Both chains' intercepts at one output tone power, and the IM3 that the lower one bounds."""
    found = model_bench.intercepts_at(built, tone_dbm)
    lower = "knee" if found["knee"] <= found["fourier"] else "fourier"
    return found | {"chain": lower, "im3_dbm": 3 * tone_dbm - 2 * found["lower"]}


def model_least(built):
    """The least intercept of the lower chain over MODEL_SPAN_DBM, and the tone power where it falls."""
    lower = [model_bench.intercepts_at(built, tone)["lower"] for tone in MODEL_SPAN_DBM]
    index = int(np.argmin(lower))
    return {"least_dbm": float(lower[index]), "least_at_dbm": float(MODEL_SPAN_DBM[index]),
            "span_dbm": [float(MODEL_SPAN_DBM[0]), float(MODEL_SPAN_DBM[-1]),
                         float(MODEL_SPAN_DBM[1] - MODEL_SPAN_DBM[0])]}


class ModelRun(threading.Thread):
    """The model bench's own runs at this corner, beside the two-tone points.

    Its ngspice runs go one at a time, so the corner holds one process more
    than the pool has workers.
    """

    def __init__(self, folder, environment):
        super().__init__(daemon=True)
        self.folder, self.environment = folder, environment
        self.built, self.result = None, {}

    def run(self):
        start = time.monotonic()
        try:
            self.folder.mkdir(parents=True, exist_ok=True)
            self.built = model_bench.build(gmsweep.Deck(self.folder, self.environment))
            self.result = model_least(self.built)
        except Exception as error:
            # Any stop of the model, a bias outside its band or a search that can't converge, goes into the record.
            self.built, self.result = None, {"failed": f"{type(error).__name__}: {error}"}
        self.result["seconds"] = time.monotonic() - start


def model_points(built, points):
    """The model at each measured tone power, None for a point that failed and a reason where the model did."""
    found = []
    for point in points:
        if "failed" in point:
            found.append(None)
            continue
        try:
            found.append(model_point(built, figures(point["powers"])["tone_dbm"]))
        except RUN_ERRORS as error:
            found.append({"failed": f"{type(error).__name__}: {error}"})
    return found


def printed(record):
    """The figures as signoff reads them, name = number, and one line for each failed point."""
    lines = []
    if "gain_db" in record["small"]:
        lines.append(f"gain_small_db = {record['small']['gain_db']:.4f}")
    model = record["model"]
    for index, point in enumerate(record["points"]):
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
        beside = model.get("points", [None] * len(record["points"]))[index]
        if beside and "failed" not in beside:
            lines.append(f"model_oip3_{name}_dbm = {beside['lower']:.4f}")
            lines.append(f"excess_{name}_db = {beside['lower'] - result['oip3_dbm']:.4f}")
        elif beside:
            lines.append(f"model at point {name} failed: {beside['failed']}")
    if "failed" in model:
        lines.append(f"model failed: {model['failed']}")
    else:
        lines.append(f"model_oip3_least_dbm = {model['least_dbm']:.4f}")
    lines.append(f"points_failed = {sum('failed' in point for point in record['points'])}")
    return lines


def failed(record):
    model = record["model"]
    return (any("failed" in point for point in record["points"]) or "failed" in model
            or any(value and "failed" in value for value in model.get("points", [])))


def main():
    environment = dict(os.environ)
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    start = time.monotonic()
    chosen, count = targets(environment), workers(environment)
    record = {
        "corner": environment.get("SIGNOFF_CORNER", ""),
        "temp": float(environment["SIGNOFF_TEMP"]),
        "vdd": float(environment["SIGNOFF_VDD"]),
        "vdd2": float(environment["SIGNOFF_VDD2"]),
        "code": int(float(environment.get("SIGNOFF_CODE", "7"))),
        "tones_hz": [stress.LOW, stress.HIGH],
        "settle_s": stress.SETTLE,
        "window_s": stress.BEAT,
        "targets_dbm": list(chosen),
        "full_targets_dbm": list(TARGETS_DBM),
        "cut": environment.get(CUT_VARIABLE, "").strip() if chosen != TARGETS_DBM else "",
        "workers": count,
    }

    modelling = ModelRun(folder / "model", environment)
    modelling.start()
    try:
        record["small"] = small_drive(folder / "small", environment)
    except RUN_ERRORS as error:
        record["small"] = {"failed": f"{type(error).__name__}: {error}"}
    if "failed" in record["small"]:
        reason = f"no small-drive gain to set the drive from ({record['small']['failed']})"
        record["points"] = [{"target_dbm": target, "failed": reason} for target in chosen]
    else:
        record["points"] = measure_points(folder, environment, record["small"], chosen, count)

    modelling.join()
    record["model"] = modelling.result
    if modelling.built is not None:
        record["model"]["points"] = model_points(modelling.built, record["points"])
    record["seconds"] = time.monotonic() - start

    (folder / "twotone.json").write_text(json.dumps(record, indent=1))
    for line in printed(record):
        print(line)
    return 1 if failed(record) else 0


if __name__ == "__main__":
    sys.exit(main())
