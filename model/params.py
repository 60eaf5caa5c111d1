"""Loop model parameters: the JSON file that the model bench writes, read back with its tables as functions."""

import bisect
import json
import math
from pathlib import Path

import numpy as np

FORMAT = "pll-loop-model-parameters/2"
# Files of an older format lack fields that the model now needs, and their blocks were measured on older cells, so
# they are refused with the reason and never filled in.
OLDER_FORMATS = {"pll-loop-model-parameters/1": "the converter's capacitance on vc and the I_R bypass pole"}
BANDS = (0, 1, 2, 3)
RATIOS = tuple(range(12, 25))
# pll_bias's Icp legs in units: a weight for each band, and 3, 2 and 1 more for the ratio's bits 4, 3 and 2
BAND_UNITS = (27, 22, 20, 15)
RATIO_BIT_UNITS = ((16, 3), (8, 2), (4, 1))


def icp_units(ratio, band):
    return BAND_UNITS[band] + sum(units for bit, units in RATIO_BIT_UNITS if ratio & bit)


class ParameterError(Exception):
    """The parameter file is missing, garbled or incomplete."""


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where} is not a finite number: {value!r}")
    return float(value)


def _vector(value, where, length=None, rising=False):
    if not isinstance(value, list) or not value:
        raise ParameterError(f"{where} is not a list of numbers")
    array = np.array([_number(item, f"{where}[{index}]") for index, item in enumerate(value)])
    if length is not None and array.size != length:
        raise ParameterError(f"{where} holds {array.size} values, not {length}")
    if rising and (array.size < 2 or np.any(np.diff(array) <= 0)):
        raise ParameterError(f"{where} must rise strictly and hold two or more values")
    return array


def _matrix(value, where, rows, columns):
    if not isinstance(value, list) or len(value) != rows:
        raise ParameterError(f"{where} must hold {rows} rows")
    return np.array([_vector(row, f"{where}[{index}]", columns) for index, row in enumerate(value)])


def _get(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ParameterError(f"{where} has no {key!r}")
    return table[key]


def monotone_slopes(x, y):
    """Knot slopes of the Fritsch-Carlson monotone cubic through (x, y)."""
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros_like(y)
    for k in range(1, x.size - 1):
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    slopes[0], slopes[-1] = delta[0], delta[-1]
    return slopes


class Curve:
    """Monotone cubic through tabulated points, held at its end values outside them."""

    def __init__(self, x, y):
        self.x, self.y = np.asarray(x, float), np.asarray(y, float)
        self.d = monotone_slopes(self.x, self.y)
        self.xs, self.ys, self.ds = self.x.tolist(), self.y.tolist(), self.d.tolist()

        # each segment as a cubic in x - x_k, which is cheaper to evaluate than the Hermite form
        self.pieces = []
        for k in range(len(self.xs) - 1):
            h = self.xs[k + 1] - self.xs[k]
            secant = (self.ys[k + 1] - self.ys[k]) / h
            left, right = self.ds[k], self.ds[k + 1]
            self.pieces.append((self.ys[k], left, (3 * secant - 2 * left - right) / h,
                                (left + right - 2 * secant) / (h * h)))

    def _segment(self, x):
        k = bisect.bisect_right(self.xs, x) - 1
        return min(max(k, 0), len(self.xs) - 2)

    def value(self, x):
        if x <= self.xs[0]:
            return self.ys[0]
        if x >= self.xs[-1]:
            return self.ys[-1]
        k = self._segment(x)
        c0, c1, c2, c3 = self.pieces[k]
        u = x - self.xs[k]
        return ((c3 * u + c2) * u + c1) * u + c0

    def slope(self, x):
        if not self.xs[0] <= x <= self.xs[-1]:
            return 0.0
        k = self._segment(x)
        _, c1, c2, c3 = self.pieces[k]
        u = x - self.xs[k]
        return (3 * c3 * u + 2 * c2) * u + c1

    def value_and_slope(self, x):
        return self.value(x), self.slope(x)


class Axis:
    """Linear weights along a table's second variable, held at its ends. Tables on the same values share one
    axis, which keeps its last answer, because the loop model asks each table in turn at one temperature."""

    def __init__(self, values):
        self.values = [float(value) for value in values]
        self._last_value, self._last_weights = None, None

    def __call__(self, value):
        """(lower index, upper index or None, share of the upper) at the value."""
        if value == self._last_value:
            return self._last_weights
        values = self.values
        if len(values) == 1 or value <= values[0]:
            weights = (0, None, 0.0)
        elif value >= values[-1]:
            weights = (len(values) - 1, None, 0.0)
        else:
            upper = bisect.bisect_right(values, value)
            share = (value - values[upper - 1]) / (values[upper] - values[upper - 1])
            weights = (upper - 1, upper if share else None, share)
        self._last_value, self._last_weights = value, weights
        return weights


class Table:
    """A quantity tabulated on one grid at each of several values of a second variable (temperature or Icp),
    monotone-cubic in the grid and linear in the second variable, held at the ends of both."""

    def __init__(self, grid, temperatures, rows, axis=None):
        self.grid = np.asarray(grid, float)
        self.axis = axis if axis is not None else Axis(temperatures)
        self.temperatures = self.axis.values
        if len(self.temperatures) != len(rows) or [float(value) for value in temperatures] != self.temperatures:
            raise ParameterError("a table's rows do not match its second variable")
        self.curves = [Curve(self.grid, row) for row in rows]
        self.xs = self.grid.tolist()

    def _end(self, end, lower, upper, share):
        return lower.ys[end] if upper is None else (1 - share) * lower.ys[end] + share * upper.ys[end]

    def __call__(self, x, temperature):
        x = float(x)
        xs = self.xs
        lower, upper, share = self.axis(temperature)
        lower, upper = self.curves[lower], None if upper is None else self.curves[upper]
        if x <= xs[0]:
            return self._end(0, lower, upper, share)
        if x >= xs[-1]:
            return self._end(-1, lower, upper, share)
        k = bisect.bisect_right(xs, x) - 1
        c0, c1, c2, c3 = lower.pieces[k]
        if upper is not None:
            keep = 1 - share
            d0, d1, d2, d3 = upper.pieces[k]
            c0, c1 = keep * c0 + share * d0, keep * c1 + share * d1
            c2, c3 = keep * c2 + share * d2, keep * c3 + share * d3
        u = x - xs[k]
        return ((c3 * u + c2) * u + c1) * u + c0

    def slope(self, x, temperature):
        """Derivative in the grid variable; zero outside the grid, where the table holds its end value."""
        return self.value_and_slope(x, temperature)[1]

    def value_and_slope(self, x, temperature):
        x = float(x)
        xs = self.xs
        lower, upper, share = self.axis(temperature)
        lower, upper = self.curves[lower], None if upper is None else self.curves[upper]
        if x < xs[0]:
            return self._end(0, lower, upper, share), 0.0
        if x > xs[-1]:
            return self._end(-1, lower, upper, share), 0.0
        k = min(bisect.bisect_right(xs, x) - 1, len(xs) - 2)
        c0, c1, c2, c3 = lower.pieces[k]
        if upper is not None:
            keep = 1 - share
            d0, d1, d2, d3 = upper.pieces[k]
            c0, c1 = keep * c0 + share * d0, keep * c1 + share * d1
            c2, c3 = keep * c2 + share * d2, keep * c3 + share * d3
        u = x - xs[k]
        slope = (3 * c3 * u + 2 * c2) * u + c1
        if x == xs[0]:
            return self._end(0, lower, upper, share), slope
        if x == xs[-1]:
            return self._end(-1, lower, upper, share), slope
        return ((c3 * u + c2) * u + c1) * u + c0, slope


class Parameters:
    """Every block's characterisation at one corner, as the loop model and its linear form use them."""

    def __init__(self, data):
        self.data = data
        self._stand_ins, self._poles = {}, {}
        found = data.get("format") if isinstance(data, dict) else None
        if found in OLDER_FORMATS:
            raise ParameterError(f"the file is of format {found}, which lacks {OLDER_FORMATS[found]}; "
                                 f"rerun the model bench for format {FORMAT}")
        if found != FORMAT:
            raise ParameterError(f"not a parameter file of format {FORMAT}")
        corner = _get(data, "corner", "the file")
        self.corner = str(_get(corner, "name", "corner"))
        self.vdd = _number(_get(corner, "vdd_v", "corner"), "corner.vdd_v")
        self.temperature = _number(_get(corner, "temperature_c", "corner"), "corner.temperature_c")
        self.reference_hz = _number(_get(data, "reference_hz", "the file"), "reference_hz")
        temps = _vector(_get(data, "temperatures_c", "the file"), "temperatures_c", rising=True)
        self.temperatures = temps
        count = temps.size
        axis = Axis(temps)

        tuning = _get(data, "tuning", "the file")
        vc = _vector(_get(tuning, "vc_v", "tuning"), "tuning.vc_v", rising=True)
        bands = _get(tuning, "bands", "tuning")
        self.tuning, self.vbn = {}, {}
        for band in BANDS:
            entry = _get(bands, str(band), "tuning.bands")
            where = f"tuning.bands.{band}"
            frequency = _matrix(_get(entry, "frequency_hz", where), f"{where}.frequency_hz", count, vc.size)
            if np.any(frequency <= 0) or np.any(np.diff(frequency, axis=1) <= 0):
                raise ParameterError(f"{where}.frequency_hz must be positive and rise with vc")
            self.tuning[band] = Table(vc, temps, frequency, axis)
            vbn_rows = _matrix(_get(entry, "vbn_v", where), f"{where}.vbn_v", count, vc.size)
            self.vbn[band] = Table(vc, temps, vbn_rows, axis)

        bias = _get(data, "bias", "the file")
        vbn = _vector(_get(bias, "vbn_v", "bias"), "bias.vbn_v", rising=True)
        ratios = _get(bias, "ratios", "bias")
        self.icp_table, self.ir_table = {}, {}
        if not isinstance(ratios, dict):
            raise ParameterError("bias.ratios is not a table")
        for ratio_key, per_band in ratios.items():
            for band_key, entry in (per_band.items() if isinstance(per_band, dict) else []):
                where = f"bias.ratios.{ratio_key}.{band_key}"
                try:
                    ratio, band = int(ratio_key), int(band_key)
                except ValueError:
                    raise ParameterError(f"{where} is not a ratio and band") from None
                if ratio not in RATIOS or band not in BANDS:
                    raise ParameterError(f"{where} names no ratio of 12 to 24 or band of 0 to 3")
                icp_rows = _matrix(_get(entry, "icp_a", where), f"{where}.icp_a", count, vbn.size)
                ir_rows = _matrix(_get(entry, "ir_a", where), f"{where}.ir_a", count, vbn.size)
                self.icp_table[ratio, band] = Table(vbn, temps, icp_rows, axis)
                self.ir_table[ratio, band] = Table(vbn, temps, ir_rows, axis)
        for band in BANDS:
            if not any(key[1] == band for key in self.icp_table):
                raise ParameterError(f"bias.ratios holds no ratio in band {band}")
        self.ir_pole_points = _poles(bias, "ir_pole_hz")
        self.ir_fast_pole_points = _poles(bias, "ir_fast_pole_hz")

        pumps = _get(data, "pumps", "the file")
        levels = _vector(_get(pumps, "icp_a", "pumps"), "pumps.icp_a", rising=True)
        self.pump_levels = levels
        self._pump_range = (float(levels[0]), float(levels[-1]))
        pump_vc = _vector(_get(pumps, "vc_v", "pumps"), "pumps.vc_v", rising=True)
        pump_vx = _vector(_get(pumps, "vx_v", "pumps"), "pumps.vx_v", rising=True)
        self.pumps = {}
        pump_axis = Axis(levels)
        for name, grid in (("cp1_up", pump_vc), ("cp1_dn", pump_vc), ("cp2_up", pump_vx), ("cp2_dn", pump_vx)):
            rows = _matrix(_get(pumps, f"{name}_per_icp", "pumps"), f"pumps.{name}_per_icp", levels.size, grid.size)
            self.pumps[name] = Table(grid, levels, rows, pump_axis)
        self.leak = Table(pump_vc, [0.0], [_vector(_get(pumps, "leak_vc_a", "pumps"), "pumps.leak_vc_a", pump_vc.size)])

        lf = _get(data, "filter", "the file")
        self.c1 = _number(_get(lf, "c1_f", "filter"), "filter.c1_f")
        self.c2 = _number(_get(lf, "c2_f", "filter"), "filter.c2_f")
        self.cx = _number(_get(lf, "cx_f", "filter"), "filter.cx_f")
        if min(self.c1, self.c2, self.cx) <= 0:
            raise ParameterError("filter capacitances must be positive")
        converter = _get(lf, "converter", "filter")
        converter_vc = _vector(_get(converter, "vc_v", "filter.converter"), "filter.converter.vc_v", rising=True)
        converter_c = _vector(_get(converter, "c_f", "filter.converter"), "filter.converter.c_f", converter_vc.size)
        if np.any(converter_c < 0):
            raise ParameterError("filter.converter.c_f must not be negative")
        self.converter = Curve(converter_vc, converter_c)
        mr_vx = _vector(_get(lf, "mr_vx_v", "filter"), "filter.mr_vx_v", rising=True)
        mr = _matrix(_get(lf, "mr_a", "filter"), "filter.mr_a", count, mr_vx.size)
        if np.any(np.diff(mr, axis=1) < 0):
            raise ParameterError("filter.mr_a must not fall as vx rises")
        self.mr = Table(mr_vx, temps, mr, axis)
        self.preset = {}
        for code in (1, 2, 3):
            entry = _get(_get(lf, "preset", "filter"), str(code), "filter.preset")
            self.preset[code] = (_number(_get(entry, "v", f"filter.preset.{code}"), f"filter.preset.{code}.v"),
                                 _number(_get(entry, "ohm", f"filter.preset.{code}"), f"filter.preset.{code}.ohm"))
        clamp = _get(lf, "clamp", "filter")
        self.clamp = (_number(_get(clamp, "v", "filter.clamp"), "filter.clamp.v"),
                      _number(_get(clamp, "ohm", "filter.clamp"), "filter.clamp.ohm"))
        if min(r for _, r in [*self.preset.values(), self.clamp]) <= 0:
            raise ParameterError("preset and clamp resistances must be positive")

        pfd = _get(data, "pfd", "the file")
        self.reset_up = _number(_get(pfd, "reset_up_s", "pfd"), "pfd.reset_up_s")
        self.reset_dn = _number(_get(pfd, "reset_dn_s", "pfd"), "pfd.reset_dn_s")
        self.near_window = _number(_get(pfd, "near_window_s", "pfd"), "pfd.near_window_s")
        self.charge_skew = _number(_get(pfd, "charge_skew_s", "pfd"), "pfd.charge_skew_s")
        divider = _get(data, "divider", "the file")
        self.divider_delay = _number(_get(divider, "delay_s", "divider"), "divider.delay_s")
        self.first_edge_clocks = _number(_get(divider, "first_edge_clocks", "divider"), "divider.first_edge_clocks")
        monitor = _get(data, "monitor", "the file")
        self.monitor = {key: int(_number(_get(monitor, key, "monitor"), f"monitor.{key}"))
                        for key in ("open_edges", "gate_cycles", "done_edges")}

    # Tuning and bias

    def frequency(self, vc, band, temperature):
        return self.tuning[band](vc, temperature)

    def kvco(self, vc, band, temperature):
        return self.tuning[band].slope(vc, temperature)

    def tuning_terms(self, vc, band, temperature):
        """frequency() and kvco() together."""
        return self.tuning[band].value_and_slope(vc, temperature)

    def band_edges(self, temperature, low, high):
        """Frequency of every band at the two ends of a vc window."""
        return {band: (self.frequency(low, band, temperature), self.frequency(high, band, temperature)) for band in BANDS}

    def lock_vc(self, frequency, band, temperature):
        """The vc that gives the frequency in the band, by bisection on the monotone table."""
        table = self.tuning[band]
        low, high = table.grid[0], table.grid[-1]
        if not table(low, temperature) <= frequency <= table(high, temperature):
            raise ParameterError(f"{frequency / 1e6:.1f} MHz lies outside band {band} at {temperature:g} C")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if table(middle, temperature) < frequency:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def bias_vbn(self, vc, band, temperature):
        return self.vbn[band](vc, temperature)

    def _terms(self, ratio, band):
        """The measured ratios of the band that stand for an unmeasured one: ((measured, Icp factor, I_R factor), ...).

        Between the nearest measured ratios below and above, Icp N/U(N) and I_R N^2 are interpolated linearly in N,
        where U(N) counts the bias cell's Icp units at N (band and ratio bits). Beyond the measured ratios the nearest
        one is scaled the same way. Plain 1/N scaling was up to 30 % off in Icp at tt, because the ratio's bits
        switch legs of their own, and I_R N^2 moves by about 25 % over N within a band."""
        found = self._stand_ins.get((ratio, band))
        if found is None:
            if (ratio, band) in self.icp_table:
                found = ((ratio, 1.0, 1.0),)
            else:
                measured = sorted(key[0] for key in self.icp_table if key[1] == band)
                below = [value for value in measured if value < ratio]
                above = [value for value in measured if value > ratio]
                if below and above:
                    low, high = below[-1], above[0]
                    share = (ratio - low) / (high - low)
                    weights = ((low, 1 - share), (high, share))
                else:
                    weights = ((below[-1] if below else above[0], 1.0),)
                units = icp_units(ratio, band) / ratio
                found = tuple((value, weight * units * value / icp_units(value, band), weight * (value / ratio) ** 2)
                              for value, weight in weights)
            self._stand_ins[ratio, band] = found
        return found

    def icp(self, vc, ratio, band, temperature):
        vbn = self.bias_vbn(vc, band, temperature)
        return sum(factor * self.icp_table[measured, band](vbn, temperature)
                   for measured, factor, _ in self._terms(ratio, band))

    def ir(self, vc, ratio, band, temperature):
        vbn = self.bias_vbn(vc, band, temperature)
        return sum(factor * self.ir_table[measured, band](vbn, temperature)
                   for measured, _, factor in self._terms(ratio, band))

    def ir_slope(self, vc, ratio, band, temperature):
        """dI_R/dvc through vbn, the path that closes from vc through the I_R mirror and vx back onto vc."""
        return self.bias_terms(vc, ratio, band, temperature)[2]

    def bias_terms(self, vc, ratio, band, temperature):
        """icp(), ir() and ir_slope() together, with vbn found once."""
        vbn, vbn_slope = self.vbn[band].value_and_slope(vc, temperature)
        icp = ir = ir_slope = 0.0
        for measured, icp_factor, ir_factor in self._terms(ratio, band):
            value, slope = self.ir_table[measured, band].value_and_slope(vbn, temperature)
            icp += icp_factor * self.icp_table[measured, band](vbn, temperature)
            ir += ir_factor * value
            ir_slope += ir_factor * slope * vbn_slope
        return icp, ir, ir_slope

    def ir_pole(self, ratio, fast=False):
        """The I_R mirror's low-pass (Hz) through its filter, or with the filter bypassed (ir_fast high)."""
        pole = self._poles.get((ratio, fast))
        if pole is None:
            ratios, poles = zip(*(self.ir_fast_pole_points if fast else self.ir_pole_points))
            pole = self._poles[ratio, fast] = float(np.interp(ratio, ratios, poles))
        return pole

    # Pumps and filter

    def pump(self, name, voltage, icp):
        """Output current of one pump path (cp1_up, cp1_dn, cp2_up, cp2_dn) at its output voltage and Icp."""
        level = float(min(max(icp, self._pump_range[0]), self._pump_range[1]))
        return icp * self.pumps[name](voltage, level)

    def converter_capacitance(self, vc):
        """What the V-V converter's input adds to C2 at vc, held at its end values outside the measured points."""
        return self.converter.value(vc)

    def leakage(self, vc):
        """Current into vc with both pumps idle and the preset off."""
        return self.leak(vc, 0.0)

    def mr_current(self, vx, temperature):
        return self.mr(vx, temperature)

    def mr_conductance(self, vx, temperature):
        return self.mr.slope(vx, temperature)

    def mr_terms(self, vx, temperature):
        """mr_current() and mr_conductance() together."""
        return self.mr.value_and_slope(vx, temperature)

    def mr_voltage(self, current, temperature):
        """vx at which MR carries the current, by bisection on its I-V."""
        low, high = self.mr.grid[0], self.mr.grid[-1]
        if not self.mr(low, temperature) <= current <= self.mr(high, temperature):
            raise ParameterError(f"MR cannot carry {current * 1e6:.1f} uA within its measured I-V")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.mr(middle, temperature) < current:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def _poles(bias, key):
    poles = _get(bias, key, "bias")
    if not isinstance(poles, dict) or not poles:
        raise ParameterError(f"bias.{key} must give the pole at one ratio or more")
    points = []
    for ratio, value in poles.items():
        try:
            number = int(ratio)
        except ValueError:
            raise ParameterError(f"bias.{key}.{ratio} is not a ratio") from None
        pole = _number(value, f"bias.{key}.{ratio}")
        if pole <= 0:
            raise ParameterError(f"bias.{key}.{ratio} must be positive")
        points.append((number, pole))
    return sorted(points)


def read(path):
    """The file's JSON, checked as the model will read it."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error.msg} at line {error.lineno}") from None
    Parameters(data)
    return data


def load(path):
    return Parameters(read(path))


# Comparison of two parameter files

# Grids that the bench sets rather than measures. Two files on other grids cannot be compared point by point.
AXES = ("temperatures_c", "tuning.vc_v", "pumps.vc_v", "pumps.vx_v", "filter.mr_vx_v", "filter.converter.vc_v")
AXIS_TOLERANCE = 1e-9


def _leaves(value, where, found):
    """Every table of the file by its dotted name: an array for a number or a list of numbers, None for text."""
    if isinstance(value, dict):
        if not value:
            raise ParameterError(f"{where} is an empty table")
        for key, item in value.items():
            _leaves(item, f"{where}.{key}" if where else str(key), found)
    elif isinstance(value, str):
        found[where] = None
    elif isinstance(value, list):
        found[where] = _numbers(value, where)
    else:
        found[where] = np.array(_number(value, where))
    return found


def _numbers(value, where):
    """A list of numbers or a rectangular list of such lists, as an array."""
    if not value:
        raise ParameterError(f"{where} is an empty list")
    if all(isinstance(item, list) for item in value):
        rows = [_numbers(item, f"{where}[{index}]") for index, item in enumerate(value)]
        if any(row.shape != rows[0].shape for row in rows):
            raise ParameterError(f"{where} has rows of unequal length")
        return np.array(rows)
    return np.array([_number(item, f"{where}[{index}]") for index, item in enumerate(value)])


def largest_change(committed, fresh):
    """The largest change from one parameter file to another, table by table.

    Each table's change is its largest absolute difference over its full scale, the largest magnitude in the
    committed table (or in the fresh one where the committed table is all zero). Returns the largest share in %,
    the table that gave it (None where nothing changed), and the text fields that were skipped. Both files must be
    of this format and hold the same tables of the same shapes on the same grids, or ParameterError says where
    they part."""
    for name, data in (("committed", committed), ("fresh", fresh)):
        try:
            Parameters(data)
        except ParameterError as error:
            raise ParameterError(f"the {name} file: {error}") from None
    old, new = _leaves(committed, "", {}), _leaves(fresh, "", {})
    missing, extra = sorted(set(old) - set(new)), sorted(set(new) - set(old))
    if missing or extra:
        parts = [f"{label} {', '.join(names[:4])}" + (f" and {len(names) - 4} more" if len(names) > 4 else "")
                 for label, names in (("lacks", missing), ("adds", extra)) if names]
        raise ParameterError(f"the fresh file {' and '.join(parts)}")
    largest, where, skipped, compared = 0.0, None, [], 0
    for name in old:
        before, after = old[name], new[name]
        if before is None or after is None:
            if (before is None) != (after is None):
                raise ParameterError(f"{name} is text in one file and numbers in the other")
            if name != "format":
                skipped.append(name)
            continue
        compared += 1
        if before.shape != after.shape:
            raise ParameterError(f"{name} has shape {before.shape} in the committed file and {after.shape} in the fresh one")
        difference = float(np.max(np.abs(after - before)))
        if name in AXES and difference > AXIS_TOLERANCE * max(1.0, float(np.max(np.abs(before)))):
            raise ParameterError(f"the grid {name} differs between the files by up to {difference:.4g}")
        scale = float(np.max(np.abs(before))) or float(np.max(np.abs(after)))
        share = difference / scale if scale else 0.0
        if share > largest:
            largest, where = share, name
    if not compared:
        raise ParameterError("the files hold no numbers to compare")
    return 100 * largest, where, skipped


def save(data, path):
    """Check the parameters by reading them as the model will, then write them."""
    Parameters(data)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def ideal(vdd=1.2, kvco=0.9e9, icp=15e-6, gain=4.0, ir=45e-6, resistance=2700.0, c1=50e-12, c2=3e-12, cx=0.1e-12,
          ir_slope=0.0, ir_pole=35e3, ir_fast_pole=2e6, converter=0.0, reset=290e-12, divider_delay=0.3e-9):
    """Parameters of a loop built to the design's equations: straight tuning lines 1.35x apart, Icp in proportion
    to N (icp at N = 24) and a fixed I_R (or one rising with vc by ir_slope), square-law MR with the given R at I_R, and no mismatch or leakage.
    The converter adds a fixed capacitance on vc (none unless given).
    For tests and hand calculations, not a characterisation."""
    temps = [-40.0, 27.0, 125.0]
    vc = np.round(np.arange(0.0, vdd + 1e-9, 0.02), 4)
    bands = {}
    for band in BANDS:
        frequency = 1.35 ** band * 300e6 + kvco * (vc - 0.3)
        bands[str(band)] = {"frequency_hz": [list(frequency)] * 3, "vbn_v": [list(0.3 + 0.5 * vc)] * 3}
    vbn = list(np.round(np.arange(0.2, 1.0, 0.05), 4))
    ir_line = ir + ir_slope * (np.array(vbn) - (0.3 + 0.5 * 0.55)) / 0.5
    ratios = {str(ratio): {str(band): {"icp_a": [[icp * ratio / 24] * len(vbn)] * 3, "ir_a": [list(ir_line)] * 3}
                           for band in BANDS} for ratio in RATIOS}
    pump_vc = list(np.round(np.arange(0.0, vdd + 1e-9, 0.05), 4))
    threshold = 0.25
    overdrive = 2 * ir * resistance
    beta = ir / overdrive ** 2
    mr_vx = np.round(np.arange(0.0, vdd + 1e-9, 0.01), 4)
    mr = beta * np.clip(mr_vx - threshold, 0, None) ** 2
    return {
        "format": FORMAT,
        "about": "ideal loop from model.params.ideal(), for tests",
        "corner": {"name": "ideal", "process": "tt", "vdd_v": vdd, "temperature_c": 27.0},
        "reference_hz": 25e6,
        "temperatures_c": temps,
        "tuning": {"vc_v": list(vc), "bands": bands},
        "bias": {"vbn_v": vbn, "ratios": ratios, "ir_pole_hz": {"12": ir_pole, "24": ir_pole},
                 "ir_fast_pole_hz": {"12": ir_fast_pole, "24": ir_fast_pole}},
        "pumps": {"icp_a": [5e-6, 30e-6], "vc_v": pump_vc, "vx_v": pump_vc,
                  "cp1_up_per_icp": [[1.0] * len(pump_vc)] * 2, "cp1_dn_per_icp": [[1.0] * len(pump_vc)] * 2,
                  "cp2_up_per_icp": [[gain] * len(pump_vc)] * 2, "cp2_dn_per_icp": [[gain] * len(pump_vc)] * 2,
                  "leak_vc_a": [0.0] * len(pump_vc)},
        "filter": {"c1_f": c1, "c2_f": c2, "cx_f": cx, "mr_vx_v": list(mr_vx), "mr_a": [list(mr)] * 3,
                   "converter": {"vc_v": [0.0, vdd], "c_f": [converter, converter]},
                   "preset": {"1": {"v": 0.27 * vdd, "ohm": 1500.0}, "2": {"v": 0.5 * vdd, "ohm": 1500.0},
                              "3": {"v": 0.69 * vdd, "ohm": 1500.0}},
                   "clamp": {"v": 0.4 * vdd, "ohm": 500.0}},
        "pfd": {"reset_up_s": reset, "reset_dn_s": reset, "near_window_s": 1e-9, "charge_skew_s": 0.0},
        "divider": {"delay_s": divider_delay, "first_edge_clocks": 32},
        "monitor": {"open_edges": 3, "gate_cycles": 32, "done_edges": 2},
    }
