"""Edge-by-edge loop model: exact filter steps, divider edges, detector, monitor and a small step against the
linear form."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import linear, loop, params  # noqa: E402
from dataclasses import replace  # noqa: E402


@pytest.fixture(scope="module")
def ideal():
    return params.Parameters(params.ideal())


def test_expm_of_a_rotation():
    angle = 2.5
    found = loop.expm(np.array([[0.0, -angle], [angle, 0.0]]))
    assert found == pytest.approx(np.array([[math.cos(angle), -math.sin(angle)], [math.sin(angle), math.cos(angle)]]), abs=1e-12)


def fine_filter(parameters, vc, vx, up, dn, icp, duration, steps=20000, c2=None):
    """vc and vx with fixed pump currents and MR's nonlinear I-V, by fourth-order Runge-Kutta in small steps."""
    c2 = parameters.c2 if c2 is None else c2
    inverse = np.linalg.inv(np.array([[parameters.c1 + c2, -parameters.c1],
                                      [-parameters.c1, parameters.c1 + parameters.cx]]))

    def rate(state):
        into_vc = icp * (up - dn)
        into_vx = 4 * icp * (up - dn) + 45e-6 - parameters.mr_current(state[1], 27.0)
        return inverse @ np.array([into_vc, into_vx])

    state, h = np.array([vc, vx]), duration / steps
    for _ in range(steps):
        k1 = rate(state)
        k2 = rate(state + 0.5 * h * k1)
        k3 = rate(state + 0.5 * h * k2)
        k4 = rate(state + h * k3)
        state = state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return state


@pytest.mark.parametrize("up, dn", [(0, 1), (1, 0)])
def test_piecewise_exact_filter_against_fine_integration(ideal, up, dn):
    """A 10 ns pulse with G x Icp twice I_R, so that on DN MR cuts off, as at the slow corner."""
    data = params.ideal(icp=22e-6)
    parameters = params.Parameters(data)
    model = loop.Loop(parameters, loop.Controls(ratio=24, band=1, cp_en=1), vc=0.6)
    model.target = None
    model.up, model.dn = bool(up), bool(dn)
    vx = model.state[1]
    model.run_until(model.time + 10e-9)
    icp = parameters.icp(0.6, 24, 1, 27.0)
    expected = fine_filter(parameters, 0.6, vx, up, dn, icp, 10e-9)
    assert model.state[0] == pytest.approx(expected[0], abs=0.2e-3)
    assert model.state[1] == pytest.approx(expected[1], abs=0.2e-3)
    assert abs(model.state[1] - vx) > 0.1


def test_divider_edges_found_within_the_step(ideal):
    controls = loop.Controls(ratio=24, band=1, cp_en=0)
    model = loop.Loop(ideal, controls, vc=0.55)
    frequency = model.frequency()
    edges = []
    for _ in range(4):
        edges += model.cycle(controls, reference=False).fb_edges
    expected = [(32 + 24 * k) / frequency + ideal.divider_delay for k in range(len(edges))]
    assert len(edges) >= 3
    assert edges == pytest.approx(expected, abs=1e-15)


def test_divider_reset_holds_fb_and_restarts_from_its_first_count(ideal):
    held = loop.Controls(ratio=12, band=1, cp_en=0, div_rst=1)
    model = loop.Loop(ideal, held, vc=0.5)
    assert model.cycle(held, reference=False).fb_edges == []
    released = loop.Controls(ratio=12, band=1, cp_en=0, div_rst=0)
    start, phase = model.time, model.state[3]
    edges = model.cycle(released, reference=False).fb_edges + model.cycle(released, reference=False).fb_edges
    frequency = model.frequency()
    first = start + (math.ceil(phase) + 31 - phase) / frequency + ideal.divider_delay
    assert edges[0] == pytest.approx(first, abs=1e-15)
    assert edges[1] - edges[0] == pytest.approx(12 / frequency, rel=1e-9)


def run_offsets(parameters, step, cycles):
    point = linear.operating_point(parameters, 24)
    return loop.step_response(parameters, 24, point.band, point.vc, step, cycles)


def test_step_starts_at_the_step_and_settles(ideal):
    times, offsets = run_offsets(ideal, 2e-9, 120)
    assert times[0] == 0.0 and np.all(np.diff(times) == pytest.approx(40e-9))
    assert offsets[0] == pytest.approx(-2e-9, abs=2e-12)
    assert abs(np.mean(offsets[-10:])) < 5e-12


def test_reference_early_gives_a_positive_offset(ideal):
    _, offsets = run_offsets(ideal, -0.5e-9, 3)
    assert offsets[0] == pytest.approx(0.5e-9, abs=2e-12)


def test_small_step_against_the_linear_form(ideal):
    """A 50 ps step. The sampled detector acts on the whole first error at once, so the first edges lead the linear
    form by up to 21 % of the step; from the fifth edge on the two agree within 6.6 %, and a linear form with half
    or twice the pump current misses by 25 % or more."""
    point = linear.operating_point(ideal, 24)
    times, offsets = loop.step_response(ideal, 24, point.band, point.vc, 50e-12, 60)
    error = np.abs(offsets - 50e-12 * linear.step_offsets(point, times))
    assert np.max(error) < 0.25 * 50e-12
    assert np.max(error[4:]) < 0.08 * 50e-12
    for factor in (0.5, 2.0):
        wrong = replace(point, icp=factor * point.icp)
        assert np.max(np.abs(offsets - 50e-12 * linear.step_offsets(wrong, times))[4:]) > 0.2 * 50e-12


def test_near_follows_the_pulse_width(ideal):
    point = linear.operating_point(ideal, 24)
    controls = loop.Controls(ratio=24, band=point.band, cp_en=0)
    for late, near in [(0.3e-9, 1), (1.5e-9, 0), (-0.3e-9, 1), (-1.5e-9, 0)]:
        model = loop.Loop(ideal, controls, vc=point.vc, start=-1e-9)
        frequency = model.frequency()
        model.target = frequency * (1e-9 + late - ideal.divider_delay)
        model.run_until(0.0)
        assert model.cycle(controls).near == near, late


def test_detector_reset_holds_both_pumps_off(ideal):
    held = loop.Controls(ratio=24, band=1, pfd_rst=1)
    model = loop.Loop(ideal, held, vc=0.55)
    before = model.state[0]
    for _ in range(3):
        model.cycle(held)
    assert not model.up and not model.dn
    assert model.state[0] == pytest.approx(before, abs=1e-9)


def test_monitor_counts_half_the_clock_over_32_reference_cycles(ideal):
    """start is first sampled at the second edge, because each edge acts with the controls of the cycle before it;
    the gate opens three edges later, closes 32 later, and done rises two after that."""
    idle = loop.Controls(ratio=24, band=1, cp_en=0, mon_rst=1)
    model = loop.Loop(ideal, idle, vc=0.55)
    frequency = model.frequency()
    model.cycle(idle)
    start = loop.Controls(ratio=24, band=1, cp_en=0, mon_start=1)
    seen = [model.cycle(start) for _ in range(42)]
    done_at = next(index for index, cycle in enumerate(seen) if cycle.done)
    assert done_at == 1 + 37
    expected = frequency * 32 * 40e-9 / 2
    assert abs(seen[done_at].count - expected) <= 1
    assert seen[done_at + 2].count == seen[done_at].count


@pytest.mark.parametrize("code, share", [(2, 0.5), (3, 0.69)])
def test_preset_pulls_vc_to_its_tap(ideal, code, share):
    """vx on the clamp's tap on a search code, and on MR at the I_R in use on the middle tap, where vc and vx
    settle together with C1 (R_preset + R_MR), about 200 ns here."""
    controls = loop.Controls(ratio=24, band=1, preset=code, pfd_rst=1, ir_fast=1)
    model = loop.Loop(ideal, controls, vc=0.3)
    for _ in range(50):
        model.cycle(controls)
    assert model.state[0] == pytest.approx(share * 1.2, abs=1e-3)
    if code in loop.CLAMP_CODES:
        assert model.state[1] == pytest.approx(0.48, abs=5e-3)
    else:
        own = ideal.mr_voltage(model.state[2], model.temperature(model.time))
        assert abs(own - 0.48) > 5e-3
        assert model.state[1] == pytest.approx(own, abs=1e-3)


def test_disabled_ring_stops(ideal):
    off = loop.Controls(ratio=24, band=1, en=0)
    model = loop.Loop(ideal, off, vc=0.55)
    cycle = model.cycle(off)
    assert cycle.frequency == 0.0 and cycle.fb_edges == []


@pytest.mark.parametrize("change", [dict(ratio=25), dict(band=4), dict(en=2), dict(preset=-1)])
def test_bad_controls_fail(ideal, change):
    model = loop.Loop(ideal, loop.Controls(), vc=0.55)
    with pytest.raises(loop.ModelError):
        model.cycle(loop.Controls(**change))


def test_loop_holds_lock_through_a_temperature_ramp_and_vc_follows():
    """The ring 1 % faster at -40 C and 1 % slower at 125 C: a ramp from cold to hot must raise vc by what the
    tuning asks, and near must stay high. The ramp runs over 8 us, far faster than 1 ms, to keep the test short;
    the loop then lags by about 0.2 ns."""
    data = params.ideal()
    for entry in data["tuning"]["bands"].values():
        line = np.array(entry["frequency_hz"][1])
        entry["frequency_hz"] = [list(1.01 * line), list(line), list(0.99 * line)]
    parameters = params.Parameters(data)
    cold = -40.0
    point = linear.operating_point(parameters, 24, temperature=cold)
    controls = loop.Controls(ratio=24, band=point.band, mon_rst=1)
    ramp = lambda time: cold + 165.0 * min(max(time, 0.0), 8e-6) / 8e-6  # noqa: E731
    model = loop.Loop(parameters, controls, vc=point.vc, temperature=ramp, start=-1e-9)
    model.target = model.frequency() * (1e-9 - parameters.divider_delay)
    model.run_until(0.0)
    cycles = [model.cycle(controls) for _ in range(320)]
    assert all(cycle.near for cycle in cycles)
    hot = linear.operating_point(parameters, 24, band=point.band, temperature=125.0)
    assert hot.vc - point.vc > 0.01
    assert cycles[-1].vc == pytest.approx(hot.vc, abs=0.5e-3)
    assert all(len(cycle.fb_edges) == 1 for cycle in cycles[1:])


def test_closed_form_step_against_expm():
    """Two real modes (the ideal loop), two complex ones (a steep I_R slope of the wrong sign) and three with the
    preset on, over a pump pulse, a reset pulse and a reference period."""
    parameters = params.Parameters(params.ideal())
    model = loop.Loop(parameters, loop.Controls(ratio=24, band=1), vc=0.55)
    model.up = True
    flow = model._system()
    assert flow.modes is not None and not isinstance(flow.modes[2][0], complex)
    a = [row[:] for row in flow.a]
    a[2][0] = -1e5
    twisted = loop.Flow(a, flow.b, reducible=True)
    assert isinstance(twisted.modes[2][0], complex)
    preset = loop.Loop(parameters, loop.Controls(ratio=24, band=1, preset=2, pfd_rst=1), vc=0.3)._system()
    assert preset.modes is None and preset.three is not None
    for case in (flow, twisted, preset):
        for dt in (1e-12, 0.3e-9, 40e-9):
            closed = case.propagate(model.state, dt)
            exact = loop.Flow(case.a, case.b, reducible=False).propagate(model.state, dt)
            assert closed[:3] == pytest.approx(exact[:3], rel=1e-11, abs=1e-15)
            assert closed[3] == pytest.approx(exact[3], abs=1e-9)


def test_fast_path_gives_the_step_response_of_expm(monkeypatch):
    """A 2 ns step at N = 24 and at N = 12 with every step in closed form, against the same run with every step by
    exp() of the augmented matrix. The two agree within 1 fs at each edge; a pump current off by 10 % moves the
    edges by over 10 ps."""
    parameters = params.Parameters(params.ideal())
    for ratio in (24, 12):
        point = linear.operating_point(parameters, ratio)
        _, fast = loop.step_response(parameters, ratio, point.band, point.vc, 2e-9, 40)
        with monkeypatch.context() as patch:
            patch.setattr(loop, "MODE_SEPARATION", math.inf)
            _, slow = loop.step_response(parameters, ratio, point.band, point.vc, 2e-9, 40)
        assert np.max(np.abs(fast - slow)) < 1e-15
        weaker = params.Parameters(params.ideal(icp=0.9 * 15e-6))
        _, other = loop.step_response(weaker, ratio, point.band, point.vc, 2e-9, 40)
        assert np.max(np.abs(other - fast)) > 10e-12


def test_unequal_reset_delays_release_each_flop_at_its_own_time():
    """UP held 310 ps and DN 300 ps after both are set: each flop drops at its own time and the cycle ends."""
    data = params.ideal()
    data["pfd"].update(reset_up_s=310e-12, reset_dn_s=300e-12)
    parameters = params.Parameters(data)
    model = loop.Loop(parameters, loop.Controls(ratio=24, band=1, cp_en=0), vc=0.55)
    model.target = None
    model._set_flop("up", 0.0)
    model._set_flop("dn", 0.0)
    model.run_until(305e-12)
    assert model.up and not model.dn
    model.run_until(40e-9)
    assert not model.up and not model.dn and model.up_off is None


def settled_offset(charge_skew, reset_up=290e-12, reset_dn=290e-12):
    data = params.ideal()
    data["pfd"].update(reset_up_s=reset_up, reset_dn_s=reset_dn, charge_skew_s=charge_skew)
    parameters = params.Parameters(data)
    point = linear.operating_point(parameters, 24)
    _, offsets = loop.step_response(parameters, 24, point.band, point.vc, 0.2e-9, 120)
    return float(np.mean(offsets[-10:]))


@pytest.mark.parametrize("charge_skew", [-23e-12, 8e-12])
@pytest.mark.parametrize("reset_up, reset_dn", [(290e-12, 290e-12), (309e-12, 299e-12)])
def test_charge_skew_moves_the_settled_offset_by_minus_its_size(charge_skew, reset_up, reset_dn):
    shift = settled_offset(charge_skew, reset_up, reset_dn) - settled_offset(0.0, reset_up, reset_dn)
    assert shift == pytest.approx(-charge_skew, abs=0.3e-12)


def test_charge_skew_widens_up_when_positive_and_dn_when_negative():
    for skew, up_off, dn_off in ((15e-12, 305e-12, 290e-12), (-15e-12, 290e-12, 305e-12)):
        data = params.ideal()
        data["pfd"]["charge_skew_s"] = skew
        model = loop.Loop(params.Parameters(data), loop.Controls(ratio=24, band=1, cp_en=0), vc=0.55)
        model.target = None
        model._set_flop("up", 0.0)
        model._set_flop("dn", 0.0)
        assert (model.up_off, model.dn_off) == pytest.approx((up_off, dn_off), abs=1e-16)


def test_width_checks_that_cannot_clear_near_end_no_step(ideal):
    model = loop.Loop(ideal, loop.Controls(ratio=24, band=1, cp_en=0), vc=0.55)
    model.target = None
    model._set_flop("up", 0.0)
    assert 1e-9 in model._events()
    model._set_flop("dn", 0.2e-9)
    # both set, so UP drops at reset_up and DN at 0.2 ns + reset_dn, both before their 1 ns checks
    assert not [time for time in model._events() if time >= 1e-9]
    model.run_until(40e-9)
    assert model.near == 1 and not model.wide_checks


def test_pruned_events_and_carried_steps_track_the_full_stepping(ideal, monkeypatch):
    """A step response with every width check as an event and a fresh linearisation after every crossing
    against the model as it runs: the same fb edges within 0.1 ps of a 2 ns step (70 fs when written)."""
    point = linear.operating_point(ideal, 24)
    _, lean = loop.step_response(ideal, 24, point.band, point.vc, 2e-9, 40)
    full_advance = loop.Loop._advance

    def fresh(self, stop):
        self._carried = None
        return full_advance(self, stop)

    monkeypatch.setattr(loop.Loop, "_may_stay_on", lambda self, flop, since, check: True)
    monkeypatch.setattr(loop.Loop, "_advance", fresh)
    _, full = loop.step_response(ideal, 24, point.band, point.vc, 2e-9, 40)
    assert np.max(np.abs(lean - full)) < 1e-13
    assert np.max(np.abs(full)) > 0.1e-9


def test_reused_block_terms_move_a_step_response_by_under_a_picosecond(ideal, monkeypatch):
    point = linear.operating_point(ideal, 24)
    _, reused = loop.step_response(ideal, 24, point.band, point.vc, 2e-9, 40)
    monkeypatch.setattr(loop, "REUSE_V", 0.0)
    monkeypatch.setattr(loop, "REUSE_C", 0.0)
    _, fresh = loop.step_response(ideal, 24, point.band, point.vc, 2e-9, 40)
    assert np.max(np.abs(reused - fresh)) < 1e-12
    assert np.max(np.abs(fresh)) > 0.1e-9


@pytest.mark.parametrize("fast, pole", [(1, 2.0e6), (0, 35e3)])
def test_ir_follows_a_step_of_its_static_value_with_the_pole_in_use(fast, pole):
    """I_R started at half its static value with the pumps and detector idle: after 80 ns it must have closed the
    gap as exp(-t / tau) with the bypass's tau (1/e left) when ir_fast is high and the filter's (98 % left) when it
    is low."""
    parameters = params.Parameters(params.ideal(ir_pole=35e3, ir_fast_pole=2.0e6))
    controls = loop.Controls(ratio=24, band=1, cp_en=0, pfd_rst=1, ir_fast=fast)
    model = loop.Loop(parameters, controls, vc=0.55)
    model.target = None
    static = model.state[2]
    model.state[2] = 0.5 * static
    model.run_until(model.time + 80e-9)
    left = math.exp(-80e-9 * 2 * math.pi * pole)
    assert (static - model.state[2]) / (0.5 * static) == pytest.approx(left, rel=2e-3)


def test_converter_capacitance_adds_to_c2():
    """A 10 ns UP pulse with 1.5 pF of converter on vc: vc and vx as a fine integration with C2 = 4.5 pF gives them,
    and vc's rise 15 % or more short of what the filter's own 3 pF gives."""
    parameters = params.Parameters(params.ideal(icp=22e-6, converter=1.5e-12))
    bare = params.Parameters(params.ideal(icp=22e-6))
    model = loop.Loop(parameters, loop.Controls(ratio=24, band=1, cp_en=1), vc=0.6)
    model.target = None
    model.up = True
    vx = model.state[1]
    model.run_until(model.time + 10e-9)
    icp = parameters.icp(0.6, 24, 1, 27.0)
    expected = fine_filter(parameters, 0.6, vx, 1, 0, icp, 10e-9, c2=4.5e-12)
    assert model.state[0] == pytest.approx(expected[0], abs=0.2e-3)
    assert model.state[1] == pytest.approx(expected[1], abs=0.2e-3)
    without = fine_filter(bare, 0.6, vx, 1, 0, icp, 10e-9)
    assert without[0] - 0.6 > 1.15 * (model.state[0] - 0.6) > 0
    assert linear.operating_point(parameters, 24).c2 == pytest.approx(4.5e-12)
