"""Edge-by-edge loop model, stepped one reference cycle at a time as pll_core's controller would drive it."""

import cmath
import math
from dataclasses import dataclass, field, replace

import numpy as np

# Largest move of vc or vx on one linearisation. The tuning slope, MR's conductance, I_R's static value and the
# pump currents are re-linearised at every event that can change them and after every such move. The divider's
# crossing changes nothing until its fb edge arrives, so the step after it goes on with the same linearisation.
LINEARISE_V = 5e-3
# The blocks' terms are reused while vc and vx lie within REUSE_V of their point (a tenth of LINEARISE_V) and the
# temperature within REUSE_C (the ring moves by up to 5e-6 of its frequency a millikelvin). In lock that saves about
# half the table lookups, and it moves the fb edges of a 2 ns step response by under 0.2 ps.
REUSE_V = 5e-4
REUSE_C = 1e-3
# preset codes on which pll_lf ties vx to its clamp tap (the band search's 01 and 11)
CLAMP_CODES = (1, 3)
HALVINGS = 30
NEWTON_STEPS = 20


def expm(matrix):
    """exp of a small matrix by scaling, a Taylor series and squaring."""
    norm = float(np.max(np.sum(np.abs(matrix), axis=1)))
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0.25 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for k in range(1, 13):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


# Closed-form steps need the two filter modes at least this far apart (relative), else the step falls back to expm.
MODE_SEPARATION = 1e-4
SERIES_LIMIT = 0.2
SERIES_TERMS = 14


def phi_functions(x):
    """exp(x) and phi_k(x) = (exp(x) - sum_{n<k} x^n/n!) / x^k for k = 1, 2, 3, for a real or complex x."""
    if abs(x) < SERIES_LIMIT:
        phi3, term = 1.0 / 6.0, x / 24.0
        for n in range(SERIES_TERMS):
            phi3 += term
            if abs(term) < 1e-18:
                break
            term *= x / (n + 5)
        phi2 = 0.5 + x * phi3
        phi1 = 1.0 + x * phi2
        return 1.0 + x * phi1, phi1, phi2, phi3
    if isinstance(x, complex):
        grow = cmath.exp(x)
        phi1 = (grow - 1.0) / x
    else:
        grow = math.exp(x)
        phi1 = math.expm1(x) / x
    phi2 = (phi1 - 1.0) / x
    return grow, phi1, phi2, (phi2 - 0.5) / x


class ModelError(Exception):
    pass


class Flow:
    """x' = A x + b on one linearisation, x = (vc, vx, I_R, theta), and its exact solution over a step.

    With the preset off, vc - r vx (r = C1 / (C1 + C2)) moves only with CP1's current, so the state reduces to
    (vx, I_R), a 2x2 system driven by a ramp, which is solved in its two modes in closed form. With the preset on,
    (vc, vx, I_R) is solved in its three modes. Where modes nearly coincide, the step takes exp() of the augmented
    matrix.
    """

    def __init__(self, a, b, reducible):
        self.a, self.b = a, b
        self.modes = self._modes() if reducible else None
        self.three = self._three_modes() if self.modes is None else None

    def rate(self, x):
        a, b = self.a, self.b
        return [a[row][0] * x[0] + a[row][1] * x[1] + a[row][2] * x[2] + a[row][3] * x[3] + b[row] for row in range(4)]

    def _modes(self):
        a, b = self.a, self.b
        r = a[0][2] / a[1][2]
        a20, a22 = a[2][0], a[2][2]
        c00, c01, c10, c11 = a[1][1], a[1][2], a20 * r, a[2][2]

        # balance vx against I_R
        scale = math.sqrt(abs(c01 / c10)) if c10 != 0.0 else 1.0
        c01, c10 = c01 / scale, c10 * scale

        half = 0.5 * (c00 + c11)
        discriminant = (0.25 * (c00 - c11) ** 2 + c01 * c10)
        root = math.sqrt(discriminant) if discriminant >= 0 else cmath.sqrt(discriminant)
        first = half + root if half >= 0 else half - root
        second = (c00 * c11 - c01 * c10) / first if first != 0 else half - (first - half)
        size = max(abs(first), abs(second))
        if size == 0.0 or abs(first - second) < MODE_SEPARATION * size:
            return None

        vectors = []
        for value in (first, second):
            one, two = (c01, value - c00), (value - c11, c10)
            vectors.append(one if abs(one[0]) + abs(one[1]) >= abs(two[0]) + abs(two[1]) else two)
        (v00, v10), (v01, v11) = vectors
        determinant = v00 * v11 - v01 * v10
        if determinant == 0:
            return None
        inverse = ((v11 / determinant, -v01 / determinant), (-v10 / determinant, v00 / determinant))
        drift = b[0] - r * b[1]
        ramp = scale * a20 * drift
        ramp_modes = (inverse[0][1] * ramp, inverse[1][1] * ramp)
        return r, scale, (first, second), (v00, v01, v10, v11), inverse, drift, ramp_modes

    def _three_modes(self):
        matrix = np.array([row[:3] for row in self.a[:3]])
        try:
            values, vectors = np.linalg.eig(matrix)
            inverse = np.linalg.inv(vectors)
        except np.linalg.LinAlgError:
            return None
        modes = values.tolist()
        size = max(abs(value) for value in modes)
        gap = min(abs(modes[0] - modes[1]), abs(modes[0] - modes[2]), abs(modes[1] - modes[2]))
        if not size > 0.0 or gap < MODE_SEPARATION * size or np.abs(vectors).max() * np.abs(inverse).max() > 1e8:
            return None
        return modes, vectors.tolist(), inverse.tolist()

    def _propagate_three(self, x, dt):
        values, vectors, inverse = self.three
        b = self.b
        ends, area = [], 0.0
        for mode in range(3):
            row = inverse[mode]
            start = row[0] * x[0] + row[1] * x[1] + row[2] * x[2]
            push = row[0] * b[0] + row[1] * b[1] + row[2] * b[2]
            grow, phi1, phi2, _ = phi_functions(values[mode] * dt)
            ends.append(grow * start + dt * phi1 * push)
            area += vectors[0][mode] * dt * (phi1 * start + dt * phi2 * push)
        state = [vectors[row][0] * ends[0] + vectors[row][1] * ends[1] + vectors[row][2] * ends[2] for row in range(3)]
        if isinstance(area, complex) or any(isinstance(value, complex) for value in state):
            state, area = [complex(value).real for value in state], complex(area).real
        return state + [x[3] + self.a[3][0] * area + b[3] * dt]

    def propagate(self, x, dt):
        if self.three is not None:
            return self._propagate_three(x, dt)
        if self.modes is None:
            augmented = np.zeros((5, 5))
            augmented[:4, :4] = np.array(self.a) * dt
            augmented[:4, 4] = np.array(self.b) * dt
            return [float(value) for value in (expm(augmented) @ np.append(np.array(x, float), 1.0))[:4]]
        a, b = self.a, self.b
        r, scale, values, (v00, v01, v10, v11), inverse, drift, ramp_modes = self.modes
        vc, vx, ir, theta = x
        w = vc - r * vx
        u0, u1 = vx, ir * scale
        d0, d1 = b[1], scale * (a[2][0] * w + b[2])
        vx_end = ir_end = integral = 0.0
        for mode in (0, 1):
            row = inverse[mode]
            start = row[0] * u0 + row[1] * u1
            push = row[0] * d0 + row[1] * d1
            grow, phi1, phi2, phi3 = phi_functions(values[mode] * dt)
            end = grow * start + dt * phi1 * push + dt * dt * phi2 * ramp_modes[mode]
            area = dt * (phi1 * start + dt * phi2 * push + dt * dt * phi3 * ramp_modes[mode])
            column = (v00, v10) if mode == 0 else (v01, v11)
            vx_end += column[0] * end
            ir_end += column[1] * end
            integral += column[0] * area
        if isinstance(vx_end, complex):
            vx_end, ir_end, integral = vx_end.real, ir_end.real, integral.real
        w_end = w + drift * dt
        theta_end = theta + a[3][0] * (w * dt + 0.5 * drift * dt * dt + r * integral) + b[3] * dt
        return [w_end + r * vx_end, vx_end, ir_end / scale, theta_end]


class Blocks:
    """Tuning, bias, MR, leakage and pump terms at one linearisation point (vc, vx, temperature), and the inverse of
    the filter's capacitance matrix there, whose C2 carries the converter's input."""

    def __init__(self, parameters, key, vc, vx, temperature):
        self.p, self.key = parameters, key
        self.vc, self.vx, self.temperature = vc, vx, temperature
        ratio, band, on = key
        c1, cx = parameters.c1, parameters.cx
        c2 = parameters.c2 + parameters.converter_capacitance(vc)
        determinant = (c1 + c2) * (c1 + cx) - c1 * c1
        self.inverse = (((c1 + cx) / determinant, c1 / determinant), (c1 / determinant, (c1 + c2) / determinant))
        self.leak = parameters.leakage(vc)
        self.mr = parameters.mr_terms(vx, temperature)
        self.bias = parameters.bias_terms(vc, ratio, band, temperature) if on else None
        self.tuning = parameters.tuning_terms(vc, band, temperature) if on else None
        self._pumps = {}

    def pump(self, name, voltage, icp):
        found = self._pumps.get(name)
        if found is None:
            found = self._pumps[name] = self.p.pump(name, voltage, icp)
        return found


@dataclass
class Controls:
    """pll_core's control pins as the controller drives them, held for one reference cycle."""

    ratio: int = 24
    band: int = 0
    preset: int = 0
    en: int = 1
    cp_en: int = 1
    out_en: int = 0
    div_rst: int = 0
    pfd_rst: int = 0
    ir_fast: int = 0
    mon_start: int = 0
    mon_rst: int = 0

    def check(self):
        if not 12 <= self.ratio <= 24:
            raise ModelError(f"ratio {self.ratio} lies outside 12 to 24, which the bias cell and divider serve")
        if self.band not in (0, 1, 2, 3) or self.preset not in (0, 1, 2, 3):
            raise ModelError(f"band {self.band} or preset {self.preset} is not a two-bit code")
        for name in ("en", "cp_en", "out_en", "div_rst", "pfd_rst", "ir_fast", "mon_start", "mon_rst"):
            if getattr(self, name) not in (0, 1):
                raise ModelError(f"{name} must be 0 or 1, not {getattr(self, name)!r}")


@dataclass
class Cycle:
    """What pll_core shows over one reference cycle: fb's rising edges (s) and the levels at its end."""

    start: float
    fb_edges: list = field(default_factory=list)
    near: int = 0
    count: int = 0
    done: int = 0
    vc: float = 0.0
    vx: float = 0.0
    frequency: float = 0.0


class Monitor:
    """pll_fmon on reference edges: start synchroniser, 32-cycle gate, done two cycles after it closes.

    The count is the number of VCO/2 rising edges between the edges that open and close the gate. The gate's own
    two-flop synchroniser on VCO/2 delays both ends alike, so it is left out, which moves the count by one at most.
    """

    def __init__(self, timing):
        self.gate_cycles = timing["gate_cycles"]
        self.reset()

    def reset(self):
        self.s1 = self.s2 = self.s3 = self.arm = self.gate = self.t1 = self.t2 = self.done = 0
        self.cycles = 0
        self.open_phase = self.close_phase = None
        self.first_rise = None

    def edge(self, start, phase):
        """One reference edge, with mon_start as it stood before the edge and the VCO phase (cycles) there."""
        s1, s2, s3, arm, gate, t1, t2 = self.s1, self.s2, self.s3, self.arm, self.gate, self.t1, self.t2
        last = gate and self.cycles == self.gate_cycles - 1
        self.s1, self.s2, self.s3 = int(start), s1, s2
        self.arm = int(s2 and not s3)
        self.gate = int(arm or (gate and not last))

        # arm clears the reference counter, done and the count while high, through the edge that drops it
        if arm:
            self.cycles = self.t1 = self.t2 = self.done = 0
        else:
            self.cycles = (self.cycles + 1) % 32 if gate else self.cycles
            self.done = int(self.done or t2)
            self.t1, self.t2 = int(last), t1
        if self.arm:
            self.cycles = self.t1 = self.t2 = self.done = 0
            self.open_phase = self.close_phase = None
            self.first_rise = math.ceil(phase) + 1
        if self.gate and not gate:
            self.open_phase = phase
        if gate and not self.gate:
            self.close_phase = phase

    def count(self, phase):
        if self.open_phase is None:
            return 0
        end = self.close_phase if self.close_phase is not None else phase
        rises = math.floor((end - self.first_rise) / 2) - math.floor((self.open_phase - self.first_rise) / 2)
        return max(rises, 0) % 1024


class Loop:
    """The loop's state between reference edges, and one method that runs a reference cycle.

    State: vc and vx on the filter, I_R out of its low-passed mirror (through the bypass's pole while ir_fast is
    high), the VCO phase theta in cycles (clk_loc rises where theta is whole), the detector's two flops, the
    divider's next target phase and the monitor. Between events the state equations are linear once the blocks are
    linearised, and exp(M t) solves them exactly.
    """

    def __init__(self, parameters, controls=None, vc=None, vx=None, temperature=None, start=0.0):
        self.p = parameters
        self.period = 1.0 / parameters.reference_hz
        if temperature is None:
            temperature = parameters.temperature
        self.temperature = temperature if callable(temperature) else (lambda time, value=float(temperature): value)
        self.controls = replace(controls) if controls is not None else Controls()
        self.controls.check()
        self.time = float(start)
        vc = 0.5 * parameters.vdd if vc is None else float(vc)
        ir = self._ir_static(vc) if self.controls.en else 0.0
        if vx is None:
            vx = parameters.mr_voltage(ir, self.temperature(self.time)) if ir > 0 else parameters.mr.grid[0]
        self.state = [float(vc), float(vx), float(ir), 0.0]
        self.up = self.dn = False
        self.up_since = self.dn_since = None
        self.up_off = self.dn_off = None
        self.near = 1
        self.wide_checks = []
        self.fb_pending = []
        self.fb_edges = []
        self.target = None if self.controls.div_rst else self.p.first_edge_clocks
        self.monitor = Monitor(parameters.monitor)
        self.held_pfd = bool(self.controls.pfd_rst)
        self._carried = None
        self._last_blocks = None
        # (time, theta) after every step while a list is set here, for benches that need the ring's own edges
        self.phase_log = None

    # Blocks at the present state

    def _ir_static(self, vc):
        c = self.controls
        return self.p.ir(vc, c.ratio, c.band, self.temperature(self.time))

    def frequency(self):
        c = self.controls
        if not c.en:
            return 0.0
        return self.p.frequency(self.state[0], c.band, self.temperature(self.time))

    def _system(self):
        """x' = A x + b, with x = (vc, vx, I_R, theta), linearised at the present state."""
        p, c = self.p, self.controls
        vc, vx = self.state[0], self.state[1]
        on = bool(c.en)
        blocks = self._blocks(vc, vx, self.temperature(self.time))
        vc, vx = blocks.vc, blocks.vx
        icp, ir_static, slope = blocks.bias if on else (0.0, 0.0, 0.0)
        pumping = on and c.cp_en
        into_vc = blocks.leak
        into_vx = 0.0
        if pumping and self.up:
            into_vc += blocks.pump("cp1_up", vc, icp)
            into_vx += blocks.pump("cp2_up", vx, icp)
        if pumping and self.dn:
            into_vc -= blocks.pump("cp1_dn", vc, icp)
            into_vx -= blocks.pump("cp2_dn", vx, icp)

        # i_c = kc + gc vc, i_x = kx + gx vx + I_R
        kc, gc = into_vc, 0.0
        current, conductance = blocks.mr
        kx, gx = into_vx - current + conductance * vx, -conductance
        if c.preset:
            tap, resistance = p.preset[c.preset]
            kc, gc = kc + tap / resistance, gc - 1 / resistance
        if c.preset in CLAMP_CODES:
            clamp, clamp_resistance = p.clamp
            kx, gx = kx + clamp / clamp_resistance, gx - 1 / clamp_resistance

        (m00, m01), (m10, m11) = blocks.inverse
        a = [[m00 * gc, m01 * gx, m01, 0.0], [m10 * gc, m11 * gx, m11, 0.0], [0.0] * 4, [0.0] * 4]
        b = [m00 * kc + m01 * kx, m10 * kc + m11 * kx, 0.0, 0.0]
        if on:
            rate = 2 * math.pi * p.ir_pole(c.ratio, fast=bool(c.ir_fast))
            a[2][0], a[2][2] = rate * slope, -rate
            b[2] = rate * (ir_static - slope * vc)
            frequency, kvco = blocks.tuning
            a[3][0] = kvco
            b[3] = frequency - kvco * vc
        return Flow(a, b, reducible=not c.preset and on)

    def _blocks(self, vc, vx, temperature):
        """The blocks' terms at (vc, vx, temperature), or the last ones found if they lie within REUSE_V and REUSE_C."""
        c, last = self.controls, self._last_blocks
        key = (c.ratio, c.band, c.en)
        if (last is not None and last.key == key and abs(vc - last.vc) <= REUSE_V and abs(vx - last.vx) <= REUSE_V
                and abs(temperature - last.temperature) <= REUSE_C):
            return last
        self._last_blocks = Blocks(self.p, key, vc, vx, temperature)
        return self._last_blocks

    # Integration between events

    def _advance(self, stop):
        """Run to stop, or to the divider's target phase if it comes first; returns that crossing's time or None."""
        carried, self._carried = self._carried, None
        while self.time < stop:
            flow = carried or self._system()
            carried = None
            rate = flow.rate(self.state)
            speed = max(abs(rate[0]), abs(rate[1]), 1e-30)
            dt = min(stop - self.time, LINEARISE_V / speed)
            for _ in range(HALVINGS):
                after = flow.propagate(self.state, dt)
                if max(abs(after[0] - self.state[0]), abs(after[1] - self.state[1])) <= 2 * LINEARISE_V:
                    break
                dt *= 0.5
            else:
                raise ModelError(f"the filter moves too fast to follow at t = {self.time:.4g} s")
            if self.target is not None and after[3] >= self.target > self.state[3]:
                crossing = self._crossing(flow, dt, after)
                self.state = flow.propagate(self.state, crossing)
                self.state[3] = self.target
                self.time += crossing
                self._carried = flow
                if self.phase_log is not None:
                    self.phase_log.append((self.time, self.state[3]))
                return self.time
            self.state = after
            self.time += dt
            if self.phase_log is not None:
                self.phase_log.append((self.time, self.state[3]))
        self.time = stop
        return None

    def _crossing(self, flow, dt, after):
        """Time within the step at which theta reaches the divider's target, by Newton on the exact solution."""
        start = self.state
        trial = dt * (self.target - start[3]) / (after[3] - start[3])
        a, b = flow.a[3], flow.b[3]
        for _ in range(NEWTON_STEPS):
            here = flow.propagate(start, trial)
            rate = a[0] * here[0] + a[1] * here[1] + a[2] * here[2] + a[3] * here[3] + b
            if rate <= 0:
                break
            change = (self.target - here[3]) / rate
            trial = min(max(trial + change, 0.0), dt)
            if abs(change) < 1e-16:
                break
        return trial

    # Events

    def _set_flop(self, which, when):
        if self.held_pfd or self.up_off is not None:
            return
        if which == "up" and not self.up:
            self.up, self.up_since = True, when
            self.wide_checks.append(("up", when, when + self.p.near_window))
        if which == "dn" and not self.dn:
            self.dn, self.dn_since = True, when
            self.wide_checks.append(("dn", when, when + self.p.near_window))
        # The pumps' charge under the detector's own edges, beyond the DC tables, goes on as an extra width: a
        # positive charge_skew holds UP longer, a negative one DN.
        if self.up and self.dn:
            skew = self.p.charge_skew
            self.up_off = when + self.p.reset_up + max(skew, 0.0)
            self.dn_off = when + self.p.reset_dn + max(-skew, 0.0)

    def _clear_flops(self):
        self.up = self.dn = False
        self.up_since = self.dn_since = self.up_off = self.dn_off = None

    def _events(self):
        times = list(self.fb_pending)
        # a flop's release is due only while it is still set, because with unequal reset delays the earlier one
        # has passed while the detector still waits for the later
        times += [t for t, on in ((self.up_off, self.up), (self.dn_off, self.dn)) if t is not None and on]
        # A width check can clear near only while its pulse is still on and due to outlast it, so any other check
        # ends no step. In lock that saves two of the seven linearisations a cycle.
        times += [check for flop, since, check in self.wide_checks if self._may_stay_on(flop, since, check)]
        return times

    def _may_stay_on(self, flop, since, check):
        if flop == "up":
            on, started, off = self.up, self.up_since, self.up_off
        else:
            on, started, off = self.dn, self.dn_since, self.dn_off
        return on and started == since and (off is None or off > check)

    def _handle(self, now):
        tolerance = 1e-15
        for edge in [t for t in self.fb_pending if t <= now + tolerance]:
            self.fb_pending.remove(edge)
            self.fb_edges.append(edge)
            self._set_flop("dn", edge)
        if self.up_off is not None and self.up_off <= now + tolerance:
            self.up = False
            self.up_since = None
        if self.dn_off is not None and self.dn_off <= now + tolerance:
            self.dn = False
            self.dn_since = None
        if (self.up_off is not None and self.up_off <= now + tolerance and self.dn_off is not None
                and self.dn_off <= now + tolerance):
            self.up_off = self.dn_off = None
        for check in [entry for entry in self.wide_checks if entry[2] <= now + tolerance]:
            self.wide_checks.remove(check)
            flop, since, _ = check
            if (self.up and self.up_since == since) if flop == "up" else (self.dn and self.dn_since == since):
                self.near = 0

    def run_until(self, stop):
        """Run the loop to the time stop with the present controls, with no reference edge on the way."""
        for _ in range(1_000_000):
            upcoming = [t for t in self._events() if t < stop]
            next_time = min(upcoming, default=stop)
            crossing = self._advance(max(next_time, self.time))
            if crossing is not None:
                self.fb_pending.append(crossing + self.p.divider_delay)
                self.target += self.controls.ratio
                continue
            self._handle(self.time)
            if self.time >= stop and not [t for t in self._events() if t <= stop]:
                return
        raise ModelError("too many events in one run")

    def _reference_edge(self, when):
        c = self.controls
        active = [since for on, since in ((self.up, self.up_since), (self.dn, self.dn_since)) if on]
        self.near = int(not any(when - since >= self.p.near_window for since in active))
        self._set_flop("up", when)
        if c.mon_rst:
            self.monitor.reset()
        else:
            self.monitor.edge(c.mon_start, self.state[3])

    def _apply(self, controls):
        old, new = self.controls, replace(controls)
        new.check()
        self.controls = new
        if new.pfd_rst:
            self._clear_flops()
            self.wide_checks.clear()
        self.held_pfd = bool(new.pfd_rst)
        if new.div_rst:
            self.target = None
            self.fb_pending.clear()
        elif old.div_rst or self.target is None:
            self.target = math.ceil(self.state[3]) + self.p.first_edge_clocks - 1
        if not new.en:
            self.state[2] = 0.0
        if new.mon_rst:
            self.monitor.reset()

    def cycle(self, controls, reference=True, length=None):
        """One reference cycle: the reference edge (if any) with the controls of the last cycle, then the new controls,
        then the loop up to the next reference edge, or for length seconds. Returns what the pins show over the cycle."""
        start = self.time
        self.fb_edges = []
        if reference:
            self._reference_edge(start)
        self._apply(controls)
        self.run_until(start + (self.period if length is None else length))
        if self.controls.mon_rst:
            count, done = 0, 0
        else:
            count, done = self.monitor.count(self.state[3]), self.monitor.done
        return Cycle(start=start, fb_edges=list(self.fb_edges), near=self.near, count=count, done=done,
                     vc=float(self.state[0]), vx=float(self.state[1]), frequency=self.frequency())


def step_response(parameters, ratio, band, vc_start, step_s, cycles, temperature=None):
    """fb - ref (s) at each reference edge of a loop started at vc_start with the reference step_s late.

    As the loop benches' settling run: vc preset, vx and I_R at their DC values there, the detector from reset, and
    the first fb edge step_s ahead of the first reference edge, which is at t = 0.
    """
    if cycles < 1:
        raise ModelError("a step response needs one reference cycle or more")
    controls = Controls(ratio=ratio, band=band, en=1, cp_en=1, out_en=1, mon_rst=1)
    lead = 1e-12
    start = min(0.0, -step_s - parameters.divider_delay) - lead
    loop = Loop(parameters, controls, vc=vc_start, temperature=temperature, start=start)
    loop.target = loop.frequency() * (-step_s - parameters.divider_delay - start)
    loop.run_until(0.0)
    edges = list(loop.fb_edges)
    references = []
    for index in range(cycles):
        cycle = loop.cycle(controls)
        references.append(cycle.start)
        edges += cycle.fb_edges
    edges = np.array(edges)
    offsets = []
    for reference in references:
        if edges.size == 0:
            raise ModelError("the loop gave no fb edge")
        nearest = edges[np.argmin(np.abs(edges - reference))]
        offsets.append(nearest - reference)
    return np.array(references), np.array(offsets)
