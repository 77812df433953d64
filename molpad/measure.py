"""Tone amplitude, gain, compression, IM3 and OIP3 from transient waveforms."""

import math
import warnings

import numpy as np

LOAD_OHM = 100.0


class MeasureError(ValueError):
    """A waveform or a figure that can't give a trustworthy answer."""


def read_columns(path, columns):
    """Rows of an ngspice wrdata file as arrays, one per column."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise MeasureError(f"{path}: expected {columns} columns and many rows, found {data.shape}")
    return data.T


def _window(time, value, freq, periods):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    span = periods / freq
    start = time[-1] - span
    if start < time[0] - 1e-15:
        raise MeasureError(f"waveform lasts {time[-1] - time[0]:.4g} s, shorter than {periods} periods")
    inside = np.count_nonzero(time >= start)
    if inside < 20 * periods:
        raise MeasureError(f"only {inside} samples in {periods} periods; the step is too coarse")
    return time, value, start, span


def tone(time, value, freq, periods):
    """Complex amplitude of one tone over the last whole periods of a waveform.

    The waveform is resampled on a uniform grid of 64 points a period, then
    correlated with the tone, so a non-uniform simulator step does no harm.
    """
    time, value, start, span = _window(time, value, freq, periods)
    count = 64 * periods
    grid = start + span * np.arange(count) / count
    samples = np.interp(grid, time, value)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * freq * grid))


def amplitude(time, value, freq, periods):
    return abs(tone(time, value, freq, periods))


def mean(time, value, periods_span):
    """Time average over the last span seconds, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start = time[-1] - periods_span
    if start < time[0]:
        raise MeasureError("waveform shorter than the averaging span")
    grid = np.linspace(start, time[-1], 4096)
    return float(np.mean(np.interp(grid, time, value)))


def dbm(peak_volts, load_ohm=LOAD_OHM):
    """Power of a sine of this peak voltage across the load, in dBm."""
    if not peak_volts > 0:
        raise MeasureError(f"no tone at the load ({peak_volts!r} V)")
    return 10.0 * math.log10(peak_volts ** 2 / (2.0 * load_ohm) / 1e-3)


def gain_db(out_peak, emf_peak):
    """Transducer gain as S21 counts it: twice the load voltage over the source EMF,
    with equal source and load impedance."""
    if not (out_peak > 0 and emf_peak > 0):
        raise MeasureError(f"gain of {out_peak!r} V over {emf_peak!r} V")
    return 20.0 * math.log10(2.0 * out_peak / emf_peak)


def compression_db(small_gain_db, large_gain_db):
    """Magnitude of the gain change from small drive to large drive."""
    for figure in (small_gain_db, large_gain_db):
        if not math.isfinite(figure):
            raise MeasureError(f"gain {figure!r} is not finite")
    return abs(small_gain_db - large_gain_db)


def two_tone(time, value, low, high, periods_of_spacing=1, load_ohm=LOAD_OHM):
    """Output powers of both tones and both third-order products of a two-tone waveform.

    The window spans whole periods of the tone spacing, and the four
    frequencies lie at multiples of the spacing from each other, so each is
    read free of the other three.
    """
    if not 0 < low < high:
        raise MeasureError(f"tones {low!r} and {high!r} Hz are not in order")
    spacing = high - low
    window = periods_of_spacing / spacing
    time, value, start, span = _window(time, value, 1.0 / window, 1)
    count = max(64 * int(round(2 * high * window)), 1024)
    grid = start + span * np.arange(count) / count
    samples = np.interp(grid, time, value)

    def power(freq):
        return dbm(abs(2.0 * np.mean(samples * np.exp(-2j * math.pi * freq * grid))), load_ohm)

    return {"low": power(low), "high": power(high), "im3_low": power(2 * low - high), "im3_high": power(2 * high - low)}


def im3_dbc(powers):
    """The worse third-order product relative to the weaker tone (negative dBc)."""
    return max(powers["im3_low"], powers["im3_high"]) - min(powers["low"], powers["high"])


def oip3_dbm(powers):
    """Output intercept from one two-tone point: P + (P - PIM3) / 2 on the worse side."""
    tone_dbm = min(powers["low"], powers["high"])
    return tone_dbm - im3_dbc(powers) / 2.0


def intercept_dbm(input_dbm, tone_dbm, im3_dbm):
    """OIP3 where the 1:1 and 3:1 lines fitted to low-power points meet."""
    points = [np.asarray(curve, dtype=float) for curve in (input_dbm, tone_dbm, im3_dbm)]
    if points[0].size < 2 or any(curve.shape != points[0].shape for curve in points):
        raise MeasureError("the intercept needs two or more points on each curve")
    if not all(np.all(np.isfinite(curve)) for curve in points):
        raise MeasureError("a point of the intercept is not finite")
    drive, tone_out, im3_out = points
    gain = np.mean(tone_out - drive)
    offset = np.mean(im3_out - 3 * drive)
    return float(gain + (gain - offset) / 2.0)
