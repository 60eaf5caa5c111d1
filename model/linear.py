"""Linear form of the loop: filter, I_R path, third pole and the detector's sampling delay."""

import math
from dataclasses import dataclass

import numpy as np

from model.params import BANDS, RATIOS, ParameterError

WINDOW_LOW = 0.30
WINDOW_TOP = 0.35
PADE_ORDER = 4
HALF_POWER_DB = 10 * math.log10(0.5)


@dataclass
class OperatingPoint:
    """Small-signal loop at one ratio: the band with most margin, its lock point and the blocks' values there."""

    ratio: int
    band: int
    margin: float
    vc: float
    kvco: float         # Hz/V, local slope of the tuning table
    icp: float          # A, CP1, mean of UP and DN at vc
    gain: float         # CP2 over CP1 (G)
    ir: float           # A
    vx: float           # V, MR at I_R
    conductance: float  # S, 1/R of MR at vx
    ir_slope: float     # A/V, dI_R/dvc through vbn
    ir_pole: float      # Hz
    c1: float
    c2: float           # vc to ground: the filter's own and the converter's input at vc
    cx: float
    delay: float        # s, half a reference period plus the divider's delay
    reference: float = 25e6

    @property
    def resistance(self):
        return 1.0 / self.conductance

    @property
    def natural(self):
        """Classic natural frequency (rad/s): wn^2 = Icp Kvco / (N C1)."""
        return math.sqrt(self.icp * self.kvco / (self.ratio * self.c1))


def operating_point(parameters, ratio, band=None, temperature=None):
    """Lock point at N x fref in the band with most margin over the control window (or in the given band)."""
    if ratio not in RATIOS:
        raise ParameterError(f"ratio {ratio} lies outside 12 to 24")
    temperature = parameters.temperature if temperature is None else temperature
    target = ratio * parameters.reference_hz
    low, high = WINDOW_LOW, parameters.vdd - WINDOW_TOP
    edges = parameters.band_edges(temperature, low, high)
    margins = {b: min(target - f_low, f_high - target) / target for b, (f_low, f_high) in edges.items()}
    if band is None:
        band = max(BANDS, key=lambda b: (margins[b], -b))
    vc = parameters.lock_vc(target, band, temperature)
    bias = parameters.icp(vc, ratio, band, temperature)
    icp = 0.5 * (parameters.pump("cp1_up", vc, bias) + parameters.pump("cp1_dn", vc, bias))
    ir = parameters.ir(vc, ratio, band, temperature)
    vx = parameters.mr_voltage(ir, temperature)
    cp2 = 0.5 * (parameters.pump("cp2_up", vx, bias) + parameters.pump("cp2_dn", vx, bias))
    conductance = parameters.mr_conductance(vx, temperature)
    if conductance <= 0:
        raise ParameterError(f"MR has no conductance at vx = {vx:.3f} V")
    return OperatingPoint(ratio=ratio, band=band, margin=margins[band], vc=vc, kvco=parameters.kvco(vc, band, temperature),
                          icp=icp, gain=cp2 / icp, ir=ir, vx=vx, conductance=conductance,
                          ir_slope=parameters.ir_slope(vc, ratio, band, temperature), ir_pole=parameters.ir_pole(ratio),
                          c1=parameters.c1, c2=parameters.c2 + parameters.converter_capacitance(vc), cx=parameters.cx,
                          delay=0.5 / parameters.reference_hz + parameters.divider_delay,
                          reference=parameters.reference_hz)


# Transfer functions, s in rad/s

def node_matrix(point, s):
    """Admittance of the filter nodes (vc, vx), with the I_R mirror's path from vc into vx."""
    s = np.asarray(s, complex)
    mirror = point.ir_slope / (1 + s / (2 * math.pi * point.ir_pole))
    return np.array([[s * (point.c1 + point.c2), -s * point.c1],
                     [-s * point.c1 - mirror, s * (point.c1 + point.cx) + point.conductance]])


def transimpedance(point, s, into):
    """vc for a unit current into vc (into = "vc") or into vx (into = "vx"), the loop open."""
    s = np.asarray(s, complex)
    (a, b), (c, d) = node_matrix(point, s)
    determinant = a * d - b * c
    return d / determinant if into == "vc" else -b / determinant


def filter_impedance(point, s):
    """Z(s) = vc / Icp with CP1 into vc and G x Icp into vx."""
    return transimpedance(point, s, "vc") + point.gain * transimpedance(point, s, "vx")


def open_loop(point, s):
    """Loop gain in reference radians: (Icp / 2 pi) Z (2 pi Kvco / s) / N, delayed by the detector's sampling."""
    s = np.asarray(s, complex)
    return point.icp * filter_impedance(point, s) * point.kvco / (point.ratio * s) * np.exp(-s * point.delay)


def closed_loop(point, s):
    """Output phase over N x input phase, unity at DC."""
    gain = open_loop(point, s)
    return gain / (1 + gain)


def _magnitude_db(point, frequency):
    return 20 * np.log10(np.abs(closed_loop(point, 2j * math.pi * np.asarray(frequency, float))))


def peaking_and_bandwidth(point, low=1e3, high=1e9, points=1800):
    """Peaking (dB) and the -3 dB bandwidth (Hz), the highest frequency at which |H| still reaches 1/sqrt(2)."""
    grid = np.geomspace(low, high, points)
    level = _magnitude_db(point, grid)
    peak = int(np.argmax(level))
    left, right = math.log(grid[max(peak - 1, 0)]), math.log(grid[min(peak + 1, points - 1)])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = right - golden * (right - left), left + golden * (right - left)
        if _magnitude_db(point, math.exp(first)) >= _magnitude_db(point, math.exp(second)):
            right = second
        else:
            left = first
    peaking = max(0.0, float(_magnitude_db(point, math.exp(0.5 * (left + right)))), float(level[peak]))
    above = np.nonzero(level >= HALF_POWER_DB)[0]
    if above.size == 0 or above[-1] == points - 1:
        raise ParameterError("the closed loop has no -3 dB point inside 1 kHz to 1 GHz")
    left, right = grid[above[-1]], grid[above[-1] + 1]
    for _ in range(60):
        middle = math.sqrt(left * right)
        if _magnitude_db(point, middle) >= HALF_POWER_DB:
            left = middle
        else:
            right = middle
    return peaking, math.sqrt(left * right)


# Rational form, for the poles

def _pade(delay, order):
    """Numerator and denominator of the Pade approximant of exp(-s delay), highest power first."""
    coefficients = [math.factorial(2 * order - k) * math.factorial(order)
                    / (math.factorial(2 * order) * math.factorial(k) * math.factorial(order - k)) for k in range(order + 1)]
    denominator = np.array([c * delay ** k for k, c in enumerate(coefficients)])[::-1]
    numerator = np.array([c * (-delay) ** k for k, c in enumerate(coefficients)])[::-1]
    return numerator, denominator


def closed_loop_rational(point, scale):
    """Numerator and characteristic polynomial of the closed loop in s / scale, the delay as a Pade approximant."""
    c1, c2, cx = point.c1 * scale, point.c2 * scale, point.cx * scale
    tau = scale / (2 * math.pi * point.ir_pole)
    g, slope = point.conductance, point.ir_slope
    P = np.polynomial.Polynomial
    s = P([0, 1])
    lag = 1 + tau * s
    determinant = s * (c1 + c2) * (s * (c1 + cx) + g) * lag - s * c1 * (s * c1 * lag + slope)
    impedance = (s * (c1 + cx) + g) * lag + point.gain * s * c1 * lag
    numerator, denominator = _pade(point.delay * scale, PADE_ORDER)
    pade_num, pade_den = P(numerator[::-1]), P(denominator[::-1])
    forward = point.icp * point.kvco / (point.ratio * scale) * impedance * pade_num
    return forward, s * determinant * pade_den + forward


def closed_loop_poles(point, scale=None):
    """Roots of the closed loop's characteristic polynomial, with the delay as a Pade approximant of order 4.

    s is scaled by the classic natural frequency to keep the polynomial's coefficients near one.
    """
    scale = point.natural if scale is None else scale
    return closed_loop_rational(point, scale)[1].roots() * scale


def step_offsets(point, times):
    """fb - ref at the given times after the reference steps late by one unit, from the closed loop's poles."""
    scale = point.natural
    numerator, characteristic = closed_loop_rational(point, scale)
    slope = characteristic.deriv()
    response = np.ones_like(np.asarray(times, float))
    for pole in characteristic.roots():
        residue = numerator(pole) / (pole * slope(pole))
        response = response + (residue * np.exp(pole * scale * np.asarray(times, float))).real
    return response - 1


def damping(point):
    """Damping factor and natural frequency (rad/s) of the dominant closed-loop pole pair.

    We take as dominant the two closed-loop poles nearest, on a log scale, to the classic natural frequency
    wn = sqrt(Icp Kvco / (N C1)). The slow pole of the I_R mirror's doublet, the third pole and the Pade poles of
    the sampling delay lie far from it. For that pair, real or complex, wn = sqrt(p1 p2) and
    zeta = -(p1 + p2) / (2 wn), so a pair of real poles gives zeta > 1 as a second-order loop would.
    """
    poles = closed_loop_poles(point)
    if np.any(poles.real >= 0):
        raise ParameterError(f"the closed loop at N = {point.ratio} is unstable")

    def is_real(pole):
        return abs(pole.imag) <= 1e-9 * abs(pole)

    order = sorted(poles, key=lambda pole: abs(math.log(abs(pole) / point.natural)))
    first = order[0]
    if is_real(first):
        others = [pole for pole in order[1:] if is_real(pole)]
        if not others:
            raise ParameterError(f"no second real pole to pair with at N = {point.ratio}")
        second = others[0]
    else:
        second = np.conj(first)
    natural = math.sqrt(abs((first * second).real))
    return float(-(first + second).real / (2 * natural)), natural


def point_figures(point):
    peaking, bandwidth = peaking_and_bandwidth(point)
    zeta, natural = damping(point)
    return {"point": point, "peaking_db": peaking, "bandwidth_hz": bandwidth, "damping": zeta,
            "natural_hz": natural / (2 * math.pi)}


def loop_figures(parameters, ratios=RATIOS, temperature=None):
    """Per ratio: the operating point, peaking, bandwidth, damping and natural frequency of the closed loop, in the
    band with most margin at the temperature (the corner's unless given)."""
    return {ratio: point_figures(operating_point(parameters, ratio, temperature=temperature)) for ratio in ratios}


def held_band_figures(parameters, temperature, start_temperatures, ratios=RATIOS):
    """The loop at one temperature in each band that a band search at another temperature picks and a drift to this
    one keeps: [row], each row as loop_figures gives it. A band whose tuning table cannot reach N x fref at this
    temperature gives no row but a line in the second list."""
    rows, outside = [], []
    for ratio in ratios:
        own = operating_point(parameters, ratio, temperature=temperature).band
        bands = {operating_point(parameters, ratio, temperature=start).band for start in start_temperatures} - {own}
        for band in sorted(bands):
            try:
                point = operating_point(parameters, ratio, band=band, temperature=temperature)
            except ParameterError as error:
                outside.append(f"N = {ratio} in band {band}: {error}")
                continue
            rows.append(point_figures(point))
    return rows, outside


def spread_pct(values):
    """Largest over smallest, less one, in %."""
    values = [float(value) for value in values]
    if not values or min(values) <= 0:
        raise ParameterError("a spread needs positive values")
    return 100 * (max(values) / min(values) - 1)
