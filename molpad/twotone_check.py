"""The model's intercept against two short two-tone transients of the whole circuit, at -20 and 0 dBm a tone."""

import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from molpad.model_bench import label
from molpad import compress, gmsweep, measure, model, model_bench, stress
from molpad.bench import BiasError

TARGETS_DBM = (-20.0, 0.0)
FLOOR_MARGIN_DB = 20.0
RUN_ERRORS = (RuntimeError, ValueError, OSError)


class TwoTone(compress.Transient):
    """Two equal tones at 2.42 and 2.46 GHz, DS on, with the output alone saved."""

    deck = "twotone_check_tran.sp"
    columns = 2

    def __call__(self, emf):
        (time, vout), _, _ = self.simulate("twotone", emf=f"{emf:.6g}", low=f"{stress.LOW:.6g}",
                                           high=f"{stress.HIGH:.6g}", stop=f"{stress.TWO_TONE_STOP:.6g}")
        return (measure.two_tone(time, vout, stress.LOW, stress.HIGH),
                measure.two_tone_floor(time, vout, stress.LOW, stress.HIGH))


def drive(built, target_dbm):
    """EMF of each tone that lands it near target_dbm at the load, at the AC run's gain."""
    return model.peak(target_dbm) / built.corner.load


def transient(folder, environment, emf):
    folder.mkdir(parents=True, exist_ok=True)
    return TwoTone(folder, environment)(emf)


def run_points(folder, environment, built):
    """Both transients at once, one worker each. A point that fails comes back with its reason."""
    found = {}
    with ProcessPoolExecutor(max_workers=len(TARGETS_DBM)) as pool:
        futures = {target: pool.submit(transient, folder / f"point_{label(target)}", environment, drive(built, target))
                   for target in TARGETS_DBM}
        for target, future in futures.items():
            try:
                found[target] = future.result()
            except Exception as error:
                found[target] = {"failed": f"{type(error).__name__}: {error}"}
    return found


def figures(powers, floor, intercepts):
    """One point's figures; intercepts are the model's at the transistors' weaker tone."""
    tone_dbm = min(powers["low"], powers["high"])
    oip3 = measure.oip3_dbm(powers)
    return {
        "tone_dbm": tone_dbm,
        "im3_dbc": measure.im3_dbc(powers),
        "floor_dbc": floor["dbm"] - tone_dbm,
        "oip3_dbm": oip3,
        "model_knee_dbm": intercepts["knee"],
        "model_fourier_dbm": intercepts["fourier"],
        "model_dbm": intercepts["lower"],
        "excess_db": intercepts["lower"] - oip3,
    }


def model_figures(built, measured):
    """Each measured point with the model's intercepts at its weaker tone, or its reason for failing."""
    points = {}
    for target, outcome in measured.items():
        if isinstance(outcome, dict):
            points[target] = outcome
            continue
        powers, floor = outcome
        try:
            points[target] = figures(powers, floor, model_bench.intercepts_at(built, min(powers["low"], powers["high"])))
        except RUN_ERRORS as error:
            points[target] = {"failed": f"the model at this tone: {type(error).__name__}: {error}"}
    return points


def report(points):
    """Printed lines and exit status. excess_db is printed only when every point ran and stands clear of its floor."""
    lines, failures = [], []
    for target, point in points.items():
        name = label(target)
        if "failed" in point:
            failures.append(f"point {name} failed: {point['failed']}")
            continue
        for key, value in point.items():
            stem, unit = key.rsplit("_", 1)
            lines.append(f"{stem}_{name}_{unit} = {value:.4f}")
        margin = point["im3_dbc"] - point["floor_dbc"]
        if not margin >= FLOOR_MARGIN_DB:
            failures.append(f"point {name} failed: IM3 at {point['im3_dbc']:.2f} dBc stands {margin:.2f} dB above "
                            f"the numerical floor at {point['floor_dbc']:.2f} dBc, not the {FLOOR_MARGIN_DB:g} dB "
                            f"its intercept needs")
    if failures:
        return lines + failures, 1
    return lines + [f"excess_db = {max(point['excess_db'] for point in points.values()):.4f}"], 0


def main():
    environment = dict(os.environ)
    folder = Path(environment.get("SIGNOFF_DIR", "."))
    (folder / "model").mkdir(parents=True, exist_ok=True)
    try:
        built = model_bench.build(gmsweep.Deck(folder / "model", environment))
    except BiasError as error:
        print(f"the model's bias check failed: {error}, so there is no excess figure")
        return 1
    except RUN_ERRORS as error:
        print(f"the model failed: {type(error).__name__}: {error}, so there is no excess figure")
        return 1

    lines, status = report(model_figures(built, run_points(folder, environment, built)))
    for line in lines:
        print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
