"""Describing functions after "Analysis and implementation of derivative superposition for a power amplifier driver", Section 2."""

import math
import os
import re
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, least_squares, minimize_scalar

from molpad import measure

SHORTEST_SWEEP = 21
KNEE_MOST = 6
KNEE_FLOOR = 1e-3
KNEE_EDGE = 3
BIAS_WINDOW = 0.03
BIAS_DEGREE = 5
BETA_LOW, BETA_HIGH, BETA_STEP = 1.0, 12.0, 0.05
FOURIER_POINTS = 4096
GRID_POINTS = 512
ENVELOPE_POINTS = 4096
TABLE_STEPS = 2048
SEARCH_STEPS = 60

SEGMENT_UNITS = (12, 3, 4, 5, 6, 8, 10, 12)
UNIT_WIDTH_UM, UNIT_LENGTH_UM = 4.0, 0.2
KIT = "ihp-sg13g2"


class ModelError(measure.MeasureError):
    """A sweep or a fit that can't give a trustworthy answer."""


# sweep checks

def _checked(swing, *values):
    if swing is None or any(value is None for value in values):
        raise ModelError("no sweep")
    try:
        swing = np.asarray(swing, dtype=float)
        values = [np.asarray(value, dtype=float) for value in values]
    except (TypeError, ValueError) as error:
        raise ModelError(f"sweep is not numeric: {error}") from None
    if swing.ndim != 1 or any(value.shape != swing.shape for value in values):
        raise ModelError(f"sweep columns have shapes {swing.shape} and {[value.shape for value in values]}")
    if swing.size < SHORTEST_SWEEP:
        raise ModelError(f"sweep has {swing.size} points, fewer than {SHORTEST_SWEEP}")
    if not all(np.all(np.isfinite(column)) for column in (swing, *values)):
        raise ModelError("sweep holds a value that is not finite")
    if np.any(np.diff(swing) <= 0):
        raise ModelError("swing does not increase")
    if not swing[0] < 0 < swing[-1]:
        raise ModelError(f"bias lies outside the swept swing {swing[0]:.4g} to {swing[-1]:.4g} V")
    return (swing, *values)


# one tone and two tones through a current function

def single_tone(current, amplitude, points=FOURIER_POINTS):
    """Fundamental and third harmonic of current(A cos θ), as signed cosine amplitudes."""
    amplitude = np.asarray(amplitude, dtype=float)
    theta = 2 * math.pi * np.arange(points) / points
    samples = current(amplitude[..., None] * np.cos(theta))
    fundamental = 2 * np.mean(samples * np.cos(theta), axis=-1)
    third = 2 * np.mean(samples * np.cos(3 * theta), axis=-1)
    return fundamental, third


def two_tone_grid(current, tone, points=GRID_POINTS):
    """One tone and the (2, -1) product of current(a cos θ1 + a cos θ2), summed over a grid of both phases."""
    theta = 2 * math.pi * np.arange(points) / points
    swing = tone * (np.cos(theta)[:, None] + np.cos(theta)[None, :])
    coefficient = np.fft.fft2(current(swing)) / points ** 2
    return 2 * coefficient[1, 0].real, 2 * coefficient[2, -1].real


def _envelope(points=ENVELOPE_POINTS):
    # half a step off the grid keeps |r| = 0 (at φ = π) out of the samples
    phi = 2 * math.pi * (np.arange(points) + 0.5) / points
    return phi, 1 + np.exp(1j * phi)


def first_zone(fundamental, envelope):
    """First-zone output N(|r|)·r of a single-tone describing function for a complex envelope r."""
    magnitude = np.abs(envelope)
    return fundamental(magnitude) * envelope / magnitude


def _envelope_tones(output, phi):
    def line(k):
        return np.mean(output * np.exp(-1j * k * phi)).real
    return {"low": line(0), "high": line(1), "im3_low": line(-1), "im3_high": line(2)}


def two_tone_envelope(fundamental, tone, points=ENVELOPE_POINTS):
    """Tones and third-order products of two equal tones through a single-tone describing function.

    The input envelope is r(φ) = a(1 + e^jφ). Returns signed amplitudes keyed
    like measure.two_tone: low and high tones, im3_low and im3_high.
    """
    phi, envelope = _envelope(points)
    return _envelope_tones(first_zone(fundamental, tone * envelope), phi)


# knee extraction

@dataclass(frozen=True)
class Knee:
    voltage: float   # V, signed swing from the bias
    strength: float  # A/V², change of the slope of gm1


@dataclass(frozen=True)
class KneeFit:
    knees: tuple
    g1: float        # A/V, gm1 of the fitted line at the bias
    gm2: float       # A/V², slope of the fitted line at the bias
    rms: float       # A/V, residual of the fit


def _hinges(swing, breaks):
    return np.column_stack([np.ones_like(swing), swing] + [np.maximum(swing - b, 0.0) for b in breaks])


def _fit_hinges(swing, gm1, breaks):
    basis = _hinges(swing, breaks)
    coefficient = np.linalg.lstsq(basis, gm1, rcond=None)[0]
    return coefficient, gm1 - basis @ coefficient


def _rms(residual):
    return float(np.sqrt(np.mean(residual ** 2)))


def fit_knees(swing, gm1, most=KNEE_MOST, floor=KNEE_FLOOR, nearest=0.0):
    """Continuous piecewise-linear fit of gm1 against swing, knees sorted by distance from the bias.

    Knees are added one at a time, each started at the sample that lowers the
    residual most and then refined together with the others, until the RMS
    residual falls below floor times the span of gm1 or most knees are placed.
    We keep the best of these fits. A coarser fit leaves gaps between knees
    that the damped gm3 term of Eq. (7) can't bridge, and the model then reads
    too little distortion in them. No knee comes nearer the bias than nearest,
    where the bias-point gm3 describes the curve.
    """
    swing, gm1 = _checked(swing, gm1)
    limit = floor * np.ptp(gm1)
    low, high = swing[KNEE_EDGE], swing[-KNEE_EDGE - 1]
    candidates = swing[KNEE_EDGE:-KNEE_EDGE]
    candidates = candidates[np.abs(candidates) >= nearest]
    fits = [[]]
    residuals = [_rms(_fit_hinges(swing, gm1, [])[1])]

    while candidates.size and len(fits) <= most and residuals[-1] > limit:
        breaks = fits[-1]

        # start at the best sample
        trials = [_rms(_fit_hinges(swing, gm1, breaks + [b])[1]) for b in candidates]
        start = np.array(breaks + [candidates[int(np.argmin(trials))]])

        # refine all together, each knee kept on its own side of the bias
        lower = np.where(start < 0, low, nearest)
        upper = np.where(start < 0, -nearest, high)
        refined = least_squares(lambda b: _fit_hinges(swing, gm1, b)[1], start, bounds=(lower, upper))
        fits.append(list(refined.x))
        residuals.append(_rms(refined.fun))

    breaks = fits[int(np.argmin(residuals))]

    coefficient, residual = _fit_hinges(swing, gm1, breaks)
    g1 = coefficient[0] + sum(k * max(-b, 0.0) for b, k in zip(breaks, coefficient[2:]))
    gm2 = coefficient[1] + sum(k for b, k in zip(breaks, coefficient[2:]) if b < 0)
    knees = _sorted(Knee(float(b), float(k)) for b, k in zip(breaks, coefficient[2:]))
    return KneeFit(knees, float(g1), float(gm2), _rms(residual))


def knee_current(knees, swing):
    """Current of a knee set alone, zero from the nearest knee below the bias to the nearest above."""
    swing = np.asarray(swing, dtype=float)
    total = np.zeros_like(swing)
    for knee in knees:
        V, K = knee.voltage, knee.strength
        if V >= 0:
            total += np.where(swing > V, K / 2 * (swing - V) ** 2, 0.0)
        else:
            total -= np.where(swing < V, K / 2 * (swing - V) ** 2, 0.0)
    return total


# knee and damped terms

def _engaged(amplitude, voltage):
    amplitude = np.asarray(amplitude, dtype=float)
    engaged = amplitude > abs(voltage)
    return engaged, np.where(engaged, amplitude, 1.0)


def knee_third(knees, amplitude):
    """Third harmonic of a knee set, (2/15π)·K·(A² - V²)^(5/2)/A³ for each knee below A."""
    # Eq. (4) prints 4/15π and Eq. (6) gm3/48; both are twice the true Fourier
    # amplitude, so we use 2/15π here and gm3·A³/24 in the damped term.
    total = 0.0
    for knee in knees:
        engaged, A = _engaged(amplitude, knee.voltage)
        V = abs(knee.voltage)
        total = total + np.where(engaged, 2 / (15 * math.pi) * knee.strength * (A ** 2 - V ** 2) ** 2.5 / A ** 3, 0.0)
    return total + np.zeros(np.shape(amplitude))


def knee_fundamental(knees, amplitude):
    """Change of the fundamental from a knee set, (K·A²/π)(s - s³/3 - c·θ0) for each knee below A."""
    total = 0.0
    for knee in knees:
        engaged, A = _engaged(amplitude, knee.voltage)
        c = np.minimum(abs(knee.voltage) / A, 1.0)
        s = np.sqrt(1 - c ** 2)
        theta0 = np.arccos(c)
        total = total + np.where(engaged, knee.strength * A ** 2 / math.pi * (s - s ** 3 / 3 - c * theta0), 0.0)
    return total + np.zeros(np.shape(amplitude))


def _damping(amplitude, v1, beta):
    if v1 is None or beta is None:
        return 1.0
    return 1 + (np.asarray(amplitude, dtype=float) / abs(v1)) ** beta


def damped_third(gm3, amplitude, v1=None, beta=None):
    """Eq. (7) in real amplitudes, gm3·A³/24 / (1 + (A/V1)^β); undamped without a knee."""
    amplitude = np.asarray(amplitude, dtype=float)
    return gm3 * amplitude ** 3 / 24 / _damping(amplitude, v1, beta)


def damped_fundamental(gm3, amplitude, v1=None, beta=None):
    """Change of the fundamental from the damped small-signal term, gm3·A³/8 / (1 + (A/V1)^β)."""
    amplitude = np.asarray(amplitude, dtype=float)
    return gm3 * amplitude ** 3 / 8 / _damping(amplitude, v1, beta)


def combined_third(knees, gm3, beta, amplitude):
    """Eq. (8): knee terms plus the damped small-signal term."""
    v1 = knees[0].voltage if knees else None
    return knee_third(knees, amplitude) + damped_third(gm3, amplitude, v1, beta)


# swept curve

class Sweep:
    """DC sweep of one device: swing from the bias (V) and drain current (A)."""

    def __init__(self, swing, current):
        self.swing, self.current = _checked(swing, current)
        self.gm1 = np.gradient(self.current, self.swing)
        self.reach = min(-self.swing[0], self.swing[-1])
        self._spline = CubicSpline(self.swing, self.current)

    @classmethod
    def read(cls, path, bias):
        """Two columns (gate voltage and drain current) as ngspice wrdata writes them."""
        gate, current = measure.read_columns(path, 2)
        return cls(gate - bias, current)

    def current_at(self, swing):
        return self._spline(swing)

    def harmonics(self, amplitude):
        """Exact fundamental and third harmonic of I(bias + A cos θ)."""
        amplitude = np.asarray(amplitude, dtype=float)
        if np.any(amplitude > self.reach) or np.any(amplitude < 0):
            raise ModelError(f"amplitude {np.max(amplitude):.4g} V lies outside the swept reach of {self.reach:.4g} V")
        return single_tone(self.current_at, amplitude)

    def bias_point(self, window=BIAS_WINDOW, degree=BIAS_DEGREE):
        """gm1 and gm3 at the bias from a polynomial fit of the current within ±window."""
        inside = np.abs(self.swing) <= window
        if np.count_nonzero(inside) < degree + 6 or self.reach < window:
            raise ModelError(f"too few points within ±{window} V of the bias for a degree {degree} fit")
        polynomial = np.polynomial.Polynomial.fit(self.swing[inside], self.current[inside], degree,
                                                  domain=(-window, window))
        return float(polynomial.deriv(1)(0.0)), float(polynomial.deriv(3)(0.0))

    def knees(self, **rule):
        return fit_knees(self.swing, self.gm1, **rule)

    def within(self, reach):
        """The sweep cut to ±reach of the bias."""
        inside = np.abs(self.swing) <= reach
        return Sweep(self.swing[inside], self.current[inside])


# damping exponent

def beta_amplitudes(v1, count=33):
    return np.geomspace(abs(v1) / 2, 2 * abs(v1), count)


def fit_beta(knees, gm3, amplitudes, target):
    """β for which Eq. (8) best matches a target third harmonic, compared as target/A³."""
    knees = _sorted(knees)
    if not knees:
        raise ModelError("β needs a knee to damp against")
    if gm3 == 0:
        raise ModelError("β is undefined with no gm3 at the bias")
    amplitudes = np.asarray(amplitudes, dtype=float)
    target = np.asarray(target, dtype=float)
    if amplitudes.shape != target.shape or not np.all(np.isfinite(target)):
        raise ModelError("target third harmonic is garbled")

    def misfit(beta):
        return float(np.sum(((combined_third(knees, gm3, beta, amplitudes) - target) / amplitudes ** 3) ** 2))

    # coarse grid, then Brent between the neighbours of the best point
    grid = np.arange(BETA_LOW, BETA_HIGH + BETA_STEP / 2, BETA_STEP)
    values = np.array([misfit(beta) for beta in grid])
    best = int(np.argmin(values))
    if np.ptp(values) == 0:
        raise ModelError("β does not move the third harmonic")
    if best in (0, grid.size - 1):
        raise ModelError(f"β hits its bound {grid[best]:g}")
    result = minimize_scalar(misfit, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                             options={"xatol": 1e-6})
    if not result.success:
        raise ModelError(f"β fit failed: {result.message}")
    return float(result.x)


# stages

def _sorted(knees):
    return tuple(sorted(knees, key=lambda knee: (abs(knee.voltage), knee.voltage)))


class _Describing:
    extra = None

    def _factor(self, amplitude):
        if self.extra is None:
            return 1.0
        return np.asarray(self.extra(amplitude), dtype=float)

    def gain(self, amplitude):
        """Fundamental over g1·A, the compression of this stage alone."""
        amplitude = np.asarray(amplitude, dtype=float)
        return self.fundamental(amplitude) / (self.g1 * amplitude)


class Stage(_Describing):
    """Eq. (8) stage: small-signal gm g1 (A/V), knees, gm3 at the bias (A/V³) and β.

    extra is an optional callable of the input amplitude that multiplies the
    fundamental, for a dynamic term measured apart from the DC sweep.
    """

    def __init__(self, g1, knees=(), gm3=0.0, beta=None, extra=None):
        self.g1, self.knees, self.gm3, self.beta, self.extra = g1, _sorted(knees), gm3, beta, extra
        if self.knees and gm3 != 0 and beta is None:
            raise ModelError("a stage with knees and gm3 needs β")
        self.v1 = self.knees[0].voltage if self.knees else None

    @classmethod
    def from_sweep(cls, sweep, extra=None, reach=None, **rule):
        """Knees, gm3 and β from one sweep, with g1 from the bias-point fit.

        The knees are fitted within ±reach of the bias when it is given, and β
        against the whole sweep's Fourier result.
        """
        g1, gm3 = sweep.bias_point()
        span = sweep if reach is None else sweep.within(reach)
        knees = span.knees(**rule).knees
        beta = None
        if knees:
            amplitudes = beta_amplitudes(knees[0].voltage)
            beta = fit_beta(knees, gm3, amplitudes, sweep.harmonics(amplitudes)[1])
        return cls(g1, knees, gm3, beta, extra)

    def fundamental(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        linear = (self.g1 * amplitude + knee_fundamental(self.knees, amplitude)
                  + damped_fundamental(self.gm3, amplitude, self.v1, self.beta))
        return linear * self._factor(amplitude)

    def third(self, amplitude):
        return combined_third(self.knees, self.gm3, self.beta, amplitude)


class SweptStage(_Describing):
    """Stage taken from the exact Fourier result of its swept curve."""

    def __init__(self, sweep, extra=None, steps=TABLE_STEPS):
        self.sweep, self.extra = sweep, extra
        self.g1, self.gm3 = sweep.bias_point()

        # tabulate once, because an envelope asks for thousands of amplitudes
        amplitude = np.linspace(0.0, sweep.reach, steps + 1)
        fundamental, third = sweep.harmonics(amplitude)
        self._fundamental = CubicSpline(amplitude, fundamental)
        self._third = CubicSpline(amplitude, third)

    def _checked(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        if np.any(amplitude > self.sweep.reach) or np.any(amplitude < 0):
            raise ModelError(f"amplitude {np.max(amplitude):.4g} V lies outside the swept reach of {self.sweep.reach:.4g} V")
        return amplitude

    def fundamental(self, amplitude):
        amplitude = self._checked(amplitude)
        return self._fundamental(amplitude) * self._factor(amplitude)

    def third(self, amplitude):
        return self._third(self._checked(amplitude))


# two-stage chain

def peak(power_dbm):
    return math.sqrt(2 * measure.LOAD_OHM * 1e-3 * 10 ** (power_dbm / 10))


def _search(level, target, start):
    """Drive at which an increasing level(drive) meets target, bracketed by steps of 1.25."""
    low = high = start
    for _ in range(SEARCH_STEPS):
        if level(high) >= target:
            break
        low, high = high, high * 1.25
    else:
        raise ModelError(f"no drive up to {high:.4g} reaches {target:.4g}")
    for _ in range(SEARCH_STEPS):
        if level(low) <= target:
            break
        low /= 1.25
    else:
        raise ModelError(f"no drive down to {low:.4g} stays under {target:.4g}")
    if low == high:
        return low
    return brentq(lambda drive: level(drive) - target, low, high, xtol=1e-15, rtol=1e-12)


class Chain:
    """Two stages cascaded at the fundamental.

    Source EMF amplitude to stage-1 input by k_in (V/V), stage-1 output current
    to stage-2 input by k_mid (Ω), stage-2 output current to load voltage by
    k_out (Ω). gain is the small-signal load voltage over EMF from the AC run
    (V/V), so the describing functions add only the compression; without it
    the couplings and g1 set it.
    """

    def __init__(self, first, second, k_in, k_mid, k_out, gain=None):
        self.first, self.second = first, second
        self.k_in, self.k_mid, self.k_out = k_in, k_mid, k_out
        linear = k_in * first.g1 * k_mid * second.g1 * k_out
        self.small_gain = abs(linear if gain is None else gain)
        self._scale = self.small_gain / abs(linear) * k_out

    def _through(self, emf):
        inner = first_zone(self.first.fundamental, self.k_in * emf)
        return self._scale * first_zone(self.second.fundamental, self.k_mid * inner)

    def output(self, emf):
        """Load voltage amplitude (V) at one source EMF amplitude (V)."""
        return float(abs(self._through(complex(emf))))

    def gain_change_db(self, emf):
        """Gain at this drive against the small-signal gain, negative when compressed."""
        return 20 * math.log10(self.output(emf) / (self.small_gain * emf))

    def drive(self, pout_dbm):
        """EMF amplitude that delivers pout_dbm into the differential load."""
        return _search(lambda emf: measure.dbm(self.output(emf)), pout_dbm, peak(pout_dbm) / self.small_gain)

    def two_tone(self, emf):
        """Output powers (dBm) of two tones of EMF amplitude emf each, keyed like measure.two_tone."""
        phi, envelope = _envelope()
        lines = _envelope_tones(self._through(emf * envelope), phi)
        return {key: measure.dbm(abs(value)) for key, value in lines.items()}

    def tone_drive(self, tone_dbm):
        """EMF amplitude of each tone at which the weaker output tone is tone_dbm."""
        def weaker(emf):
            powers = self.two_tone(emf)
            return min(powers["low"], powers["high"])
        return _search(weaker, tone_dbm, peak(tone_dbm) / self.small_gain)

    def intercepts(self, low=-20.0, high=0.0, step=0.5):
        """Single-point intercepts P + (P - P_IM3)/2 at output tone powers from low to high dBm."""
        powers = np.arange(low, high + step / 2, step)
        return powers, np.array([measure.oip3_dbm(self.two_tone(self.tone_drive(p))) for p in powers])

    def intercept_dbm(self, low=-20.0, high=0.0, step=0.5):
        """The least single-point intercept over the tone powers, on the worse side."""
        return float(np.min(self.intercepts(low, high, step)[1]))


# gain steps and mismatch

def nominal_steps_db(units=SEGMENT_UNITS):
    total = np.cumsum(units, dtype=float)
    return 20 * np.log10(total[1:] / total[:-1])


def segment_areas(units=SEGMENT_UNITS, width=UNIT_WIDTH_UM, length=UNIT_LENGTH_UM):
    """Gate area of each segment in µm²."""
    return np.asarray(units, dtype=float) * width * length


def kit_mismatch(pdk_root=None, kit=KIT):
    """Pelgrom coefficients of sg13_lv_nmos from the kit: (A_VT in V·µm, A_β as a fraction·µm)."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    folder = os.path.join(root, kit, "libs.tech", "ngspice", "models")
    try:
        with open(os.path.join(folder, "sg13g2_moslv_mismatch.lib")) as handle:
            values = handle.read()
        with open(os.path.join(folder, "sg13g2_moslv_mod_mismatch.lib")) as handle:
            device = handle.read()
    except OSError as error:
        raise ModelError(f"kit mismatch parameters: {error}") from None

    # delvto_mm is the sigma of the threshold shift (V) and factuo_mm that of
    # the mobility factor, each for 1 µm² of m·w·l, so they are A_VT and A_β.
    # We check that the device still divides them by the square root of its area.
    found = []
    for name in ("delvto", "factuo"):
        match = re.search(rf"^\s*\.param\s+sg13g2_lv_nmos_{name}_mm\s*=\s*([-+0-9.eE]+)\s*$", values, re.M)
        if not match:
            raise ModelError(f"sg13g2_lv_nmos_{name}_mm not found in the kit")
        if f"sg13g2_lv_nmos_{name}_mm/sqrt(m*l*w*1e12)" not in device:
            raise ModelError(f"sg13_lv_nmos no longer scales {name} with the square root of its area")
        found.append(float(match.group(1)))
    return tuple(found)


def step_sigmas_db(areas, gm_over_id, units=SEGMENT_UNITS, mismatch=None):
    """Sigma (dB) of each gain step from independent segment errors.

    areas are the segment gate areas (µm²) and gm_over_id (1/V) converts a
    threshold shift into a relative error of the segment, as for a drain
    current. In strong inversion gm itself moves by only gm2/gm1 per volt,
    about half of gm/Id, so a caller that wants the gm error passes that. Step k is 20·log10(S_k/S_(k-1)) with S_k the sum of the first
    k+1 segments, so segment j < k enters with weight u_j(1/S_k - 1/S_(k-1))
    and segment k with u_k/S_k.
    """
    a_vt, a_beta = mismatch if mismatch is not None else kit_mismatch()
    units = np.asarray(units, dtype=float)
    areas = np.broadcast_to(np.asarray(areas, dtype=float), units.shape)
    gm_over_id = np.broadcast_to(np.asarray(gm_over_id, dtype=float), units.shape)
    if np.any(areas <= 0) or not np.all(np.isfinite(areas)) or not np.all(np.isfinite(gm_over_id)):
        raise ModelError("segment areas must be positive and finite")
    sigma = np.sqrt((gm_over_id * a_vt) ** 2 + a_beta ** 2) / np.sqrt(areas)

    total = np.cumsum(units)
    sigmas = []
    for k in range(1, units.size):
        weight = units[:k] * (1 / total[k] - 1 / total[k - 1])
        variance = np.sum((weight * sigma[:k]) ** 2) + (units[k] / total[k] * sigma[k]) ** 2
        sigmas.append(20 / math.log(10) * math.sqrt(variance))
    return np.array(sigmas)
