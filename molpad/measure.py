"""Tone amplitude, gain, compression, IM3 and OIP3 from transient waveforms."""

import math
import warnings

import numpy as np

LOAD_OHM = 100.0

# floor of a two-tone window: products up to this order, and the clearance in spacings
FLOOR_ORDER = 100
FLOOR_CLEARANCE = 5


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


def _two_tone_lines(time, value, low, high, periods_of_spacing):
    """Peak amplitude of a line at any frequency, read over the last whole periods of the tone spacing.

    The waveform is resampled on a uniform grid of 64 points a period of twice
    the higher tone and correlated with the line.
    """
    if not 0 < low < high:
        raise MeasureError(f"tones {low!r} and {high!r} Hz are not in order")
    window = periods_of_spacing / (high - low)
    time, value, start, span = _window(time, value, 1.0 / window, 1)
    count = max(64 * int(round(2 * high * window)), 1024)
    grid = start + span * np.arange(count) / count
    samples = np.interp(grid, time, value)

    def line(freq):
        return abs(2.0 * np.mean(samples * np.exp(-2j * math.pi * freq * grid)))

    return line


def two_tone(time, value, low, high, periods_of_spacing=1, load_ohm=LOAD_OHM):
    """Output powers of both tones and both third-order products of a two-tone waveform.

    The window spans whole periods of the tone spacing, and the four
    frequencies lie at multiples of the spacing from each other, so each is
    read free of the other three.
    """
    line = _two_tone_lines(time, value, low, high, periods_of_spacing)

    def power(freq):
        return dbm(line(freq), load_ohm)

    return {"low": power(low), "high": power(high), "im3_low": power(2 * low - high), "im3_high": power(2 * high - low)}


def product_order(freq, low, high, most=FLOOR_ORDER):
    """Lowest order |m| + |n| of an intermodulation product m·low + n·high at ±freq, or None above most."""
    spacing = high - low
    best = None
    for total in range(-most, most + 1):
        for target in (freq, -freq):
            # m + n = total puts the product at total·low + n·spacing
            steps = (target - total * low) / spacing
            n = round(steps)
            if abs(steps - n) > 1e-6:
                continue
            order = abs(total - n) + abs(n)
            if order <= most and (best is None or order < best):
                best = order
    return best


def floor_frequencies(low, high, periods_of_spacing=1):
    """Frequencies below three times the lower tone at which a two-tone window reads its numerical floor.

    Each lies a whole number of window bins from the lower tone, so the tones
    and their odd-order products are orthogonal to it over the window, and no
    product up to order FLOOR_ORDER falls on it.
    """
    spacing = high - low
    bin_width = spacing / periods_of_spacing
    second = (0.0, spacing, 2 * low, low + high, 2 * high)
    found = []
    for index in range(-int(low / bin_width), int(2 * low / bin_width) + 1):
        freq = low + index * bin_width
        if not 0 < freq < 3 * low:
            continue
        # A one-beat window reads a line at a whole multiple of the spacing
        # (DC and the second-order products) into every half-integer bin as
        # 1/(pi·offset), so bins near those lines are left out.
        if min(abs(freq - line) for line in second) < FLOOR_CLEARANCE * spacing:
            continue
        if product_order(freq, low, high) is None:
            found.append(freq)
    return found


def two_tone_floor(time, value, low, high, periods_of_spacing=1, load_ohm=LOAD_OHM):
    """Largest line (dBm) at the floor frequencies of a two-tone waveform, and its frequency.

    It is read over the same window and with the same transform as two_tone.
    """
    frequencies = floor_frequencies(low, high, periods_of_spacing)
    if not frequencies:
        raise MeasureError(f"tones {low!r} and {high!r} Hz leave no frequency free of low-order products")
    line = _two_tone_lines(time, value, low, high, periods_of_spacing)
    levels = [line(freq) for freq in frequencies]
    worst = int(np.argmax(levels))
    return {"dbm": dbm(levels[worst], load_ohm), "freq": frequencies[worst]}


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
