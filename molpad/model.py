"""Describing functions of the two stages, after "Analysis and implementation of derivative superposition for a power amplifier driver", Section 2.

The paper gives the third harmonic of a knee set and of the damped bias-point
gm3. We carry the fundamental instead, derived from the same terms, because
two tones through a stage are read from its single-tone fundamental.
"""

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
BETA_LOW, BETA_HIGH, BETA_START = 1.0, 12.0, 3.0
DAMPING_TONES = 17
DAMPING_EVALUATIONS = 400
NULL_SHARE = 0.1
FOURIER_POINTS = 4096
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
    """Fundamental of current(A cos θ), as a signed cosine amplitude."""
    amplitude = np.asarray(amplitude, dtype=float)
    theta = 2 * math.pi * np.arange(points) / points
    samples = current(amplitude[..., None] * np.cos(theta))
    return 2 * np.mean(samples * np.cos(theta), axis=-1)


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
        return complex(np.mean(output * np.exp(-1j * k * phi)))
    return {"low": line(0), "high": line(1), "im3_low": line(-1), "im3_high": line(2)}


def two_tone_envelope(fundamental, tone, points=ENVELOPE_POINTS):
    """Tones and third-order products of two equal tones through a single-tone describing function.

    The input envelope is r(φ) = a(1 + e^jφ). Returns complex amplitudes keyed
    like measure.two_tone: low and high tones, im3_low and im3_high. A real
    describing function gives real ones, signed.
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


# knee and damped terms

def _engaged(amplitude, voltage):
    amplitude = np.asarray(amplitude, dtype=float)
    engaged = amplitude > abs(voltage)
    return engaged, np.where(engaged, amplitude, 1.0)


def knee_fundamental(knees, amplitude):
    """Change of the fundamental from a knee set, (K·A²/π)(s - s³/3 - c·θ0) for each knee below A.

    It is the fundamental of the knee current K/2·(v - V)² beyond V, whose third
    harmonic is the paper's Eq. (4). With c = V/A, s = sqrt(1 - c²) and θ0 = acos(c).
    """
    total = 0.0
    for knee in knees:
        engaged, A = _engaged(amplitude, knee.voltage)
        c = np.minimum(abs(knee.voltage) / A, 1.0)
        s = np.sqrt(1 - c ** 2)
        theta0 = np.arccos(c)
        total = total + np.where(engaged, knee.strength * A ** 2 / math.pi * (s - s ** 3 / 3 - c * theta0), 0.0)
    return total + np.zeros(np.shape(amplitude))


def damping(amplitude, corner, beta):
    """1 + (A/corner)^β, the damping of the paper's Eq. (7) with a corner of its own."""
    return 1 + (np.asarray(amplitude, dtype=float) / corner) ** beta


def damped_fundamental(gm3, amplitude, corner=None, beta=None):
    """Change of the fundamental from the bias-point gm3, gm3·A³/8, damped when a corner is given.

    gm3·A³/8 is the fundamental of the cubic term of the paper's Eq. (5), as
    gm3·A³/24 is its third harmonic (the paper's Eq. (6) prints gm3/48).
    """
    amplitude = np.asarray(amplitude, dtype=float)
    term = gm3 * amplitude ** 3 / 8
    return term if corner is None else term / damping(amplitude, corner, beta)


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

    def fundamental(self, amplitude):
        """Exact fundamental of I(bias + A cos θ)."""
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


# damping corner and exponent

def fit_damping(knees, gm3, exact, tones):
    """Corner and β of the damping for which a knee stage gives the IM3 of an exact fundamental.

    exact is the swept curve's Fourier fundamental as a function of amplitude,
    and tones the amplitudes of each of two tones over which the IM3 of both
    must agree. The linear term gives no IM3, so g1 drops out. Each tone's error
    is taken relative to the exact IM3, or to a tenth of the undamped
    gm3·a³/8 where the exact IM3 passes through a null.
    """
    if gm3 == 0:
        raise ModelError("the damping is undefined with no gm3 at the bias")
    tones = np.asarray(tones, dtype=float)
    if tones.ndim != 1 or tones.size < 3 or np.any(tones <= 0) or not np.all(np.isfinite(tones)):
        raise ModelError("the damping needs three or more positive tone amplitudes")
    knees = _sorted(knees)
    target = np.array([two_tone_envelope(exact, tone)["im3_low"].real for tone in tones])
    if not np.all(np.isfinite(target)):
        raise ModelError("the exact IM3 is not finite")
    scale = np.abs(target) + NULL_SHARE * abs(gm3) * tones ** 3 / 8

    def misfit(parameters):
        corner, beta = math.exp(parameters[0]), parameters[1]

        def fundamental(amplitude):
            return knee_fundamental(knees, amplitude) + damped_fundamental(gm3, amplitude, corner, beta)

        im3 = np.array([two_tone_envelope(fundamental, tone)["im3_low"].real for tone in tones])
        return (im3 - target) / scale

    # the envelope of two tones a each reaches 2a
    low, high = math.log(tones[0] / 4), math.log(8 * tones[-1])
    start = min(max(abs(knees[0].voltage) if knees else 2 * tones[-1], tones[0]), 4 * tones[-1])
    # A fit that runs out of evaluations is kept as it stands: a knee chain that
    # reads high loses to the Fourier chain, which is taken wherever it is lower.
    result = least_squares(misfit, [math.log(start), BETA_START],
                           bounds=([low, BETA_LOW], [high, BETA_HIGH]), x_scale=[1.0, 1.0], max_nfev=DAMPING_EVALUATIONS)
    if result.status < 0 or not np.all(np.isfinite(result.x)):
        raise ModelError(f"damping fit failed: {result.message}")
    return math.exp(result.x[0]), float(result.x[1])


# stages

def _sorted(knees):
    return tuple(sorted(knees, key=lambda knee: (abs(knee.voltage), knee.voltage)))


class _Describing:
    extra = None

    def _factor(self, amplitude):
        """The block term's complex factor, whose phase carries the stage's AM-PM."""
        if self.extra is None:
            return 1.0
        return np.asarray(self.extra(amplitude), dtype=complex)


class Stage(_Describing):
    """Knee stage: small-signal gm g1 (A/V), knees, gm3 at the bias (A/V³), and the damping's corner (V) and β.

    extra is an optional callable of the input amplitude that multiplies the
    fundamental, for a dynamic term measured apart from the DC sweep.
    """

    def __init__(self, g1, knees=(), gm3=0.0, corner=None, beta=None, extra=None):
        if (corner is None) != (beta is None):
            raise ModelError("the damping needs both its corner and β")
        self.g1, self.knees, self.gm3, self.extra = g1, _sorted(knees), gm3, extra
        self.corner, self.beta = corner, beta

    @classmethod
    def from_sweep(cls, sweep, tones, extra=None, reach=None, **rule):
        """Knees, gm3 and the damping from one sweep, with g1 from the bias-point fit.

        The knees are fitted within ±reach of the bias when it is given, and the
        damping against the IM3 of the whole sweep's Fourier fundamental at the
        tone amplitudes given.
        """
        g1, gm3 = sweep.bias_point()
        span = sweep if reach is None else sweep.within(reach)
        knees = span.knees(**rule).knees
        exact = SweptStage(sweep).fundamental
        corner, beta = fit_damping(knees, gm3, exact, tones) if gm3 != 0 else (None, None)
        return cls(g1, knees, gm3, corner, beta, extra)

    def fundamental(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        linear = (self.g1 * amplitude + knee_fundamental(self.knees, amplitude)
                  + damped_fundamental(self.gm3, amplitude, self.corner, self.beta))
        return linear * self._factor(amplitude)


class SweptStage(_Describing):
    """Stage taken from the exact Fourier fundamental of its swept curve."""

    def __init__(self, sweep, extra=None, steps=TABLE_STEPS):
        self.sweep, self.extra = sweep, extra
        self.g1, self.gm3 = sweep.bias_point()

        # tabulate once, because an envelope asks for thousands of amplitudes
        amplitude = np.linspace(0.0, sweep.reach, steps + 1)
        self._fundamental = CubicSpline(amplitude, sweep.fundamental(amplitude))

    def fundamental(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        if np.any(amplitude > self.sweep.reach) or np.any(amplitude < 0):
            raise ModelError(f"amplitude {np.max(amplitude):.4g} V lies outside the swept reach of {self.sweep.reach:.4g} V")
        return self._fundamental(amplitude) * self._factor(amplitude)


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

    def alone(self, index):
        """The chain with stage index kept and the other made linear at its own g1."""
        stages = [Stage(self.first.g1), Stage(self.second.g1)]
        stages[index] = (self.first, self.second)[index]
        return Chain(*stages, self.k_in, self.k_mid, self.k_out, gain=self.small_gain)

    def bound_intercept(self, tone_dbm):
        """Single-point intercept with the two stages' third-order products added in magnitude.

        Each stage's product is read with the other stage linear, at the drive
        that gives tone_dbm. Their sum bounds the product of the whole chain
        for any phase between them, so the intercept credits no cancellation
        between the stages.
        """
        products = 0.0
        for index in (0, 1):
            path = self.alone(index)
            powers = path.two_tone(path.tone_drive(tone_dbm))
            products += peak(max(powers["im3_low"], powers["im3_high"]))
        return tone_dbm + (tone_dbm - measure.dbm(products)) / 2

    def intercepts(self, low=-20.0, high=0.0, step=0.5):
        """Single-point intercepts P + (P - P_IM3)/2 at output tone powers from low to high dBm."""
        powers = np.arange(low, high + step / 2, step)
        return powers, np.array([measure.oip3_dbm(self.two_tone(self.tone_drive(p))) for p in powers])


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
