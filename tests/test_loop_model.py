from dataclasses import replace

import numpy as np
import pytest
from scipy.optimize import brentq

from convclock import filter as loop_filter
from convclock import loop
from convclock.filter import LoopFilter
from convclock.loop import Loop, LoopError

# second-order case: R1 + 1/sC1, with C2, C3 and C4 far out of the way
R = 8e3
C = 140e-12
ICP = 0.5e-3
KVCO = 30e6
N = 20


def second_order(icp=ICP):
    # C2 and a far R3 C3 section keep the network a proper state space, out of the way
    network = LoopFilter((
        loop_filter.resistor("r1", "in", "n1", R), loop_filter.capacitor("c1", "n1", "vss", C),
        loop_filter.capacitor("c2", "in", "vss", C * 1e-4),
        loop_filter.resistor("r3", "in", "vtune", 1.0),
        loop_filter.capacitor("c3", "vtune", "vss", 1e-15),
    ))
    return Loop(icp=icp, kvco=KVCO, n=N, lf=network)


def second_order_closed_form():
    a = ICP * KVCO / (N * C)  # L(jw) = -a (1 + jw tau) / w^2
    tau = R * C
    w_c = np.sqrt((a**2 * tau**2 + np.sqrt(a**4 * tau**4 + 4 * a**2)) / 2)
    margin = np.degrees(np.arctan(w_c * tau))
    w_n = np.sqrt(a)
    zeta = tau * w_n / 2
    w_3db = w_n * np.sqrt(1 + 2 * zeta**2 + np.sqrt((1 + 2 * zeta**2) ** 2 + 1))
    return w_c / (2 * np.pi), margin, w_3db / (2 * np.pi), w_n, zeta


# filter

def test_impedance_matches_state_space():
    network = loop_filter.example()
    a, b, c = network.state_space()
    for f in (1e4, 3e5, 1e6, 1e7, 4e7):
        s = 2j * np.pi * f
        from_states = c @ np.linalg.solve(s * np.eye(len(b)) - a, b)
        assert network.impedance(f) == pytest.approx(from_states, rel=1e-9)


def ladder_impedance(f, r1, c1, c2, r3, c3, r4, c4):
    s = 2j * np.pi * f
    z_c4_branch = r4 + 1 / (s * c4)
    z_c3_node = 1 / (s * c3 + 1 / z_c4_branch)
    z_r3_branch = r3 + z_c3_node
    z_pump = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / z_r3_branch)
    return z_pump * (z_c3_node / z_r3_branch) * (1 / (s * c4) / z_c4_branch)


def test_nodal_analysis_matches_the_ladder_formula():
    network = loop_filter.example(cvco=0.4e-12)
    f = np.geomspace(1e4, 1e8, 9)
    expected = ladder_impedance(f, 7.94e3, 141.5e-12, 3.45e-12, 10e3, 1.44e-12, 14.4e3, 0.6e-12)
    assert network.impedance(f) == pytest.approx(expected, rel=1e-9)
    # the VCO's capacitance must land on vtune, not on the pump node
    wrong = ladder_impedance(f, 7.94e3, 141.5e-12, 3.85e-12, 10e3, 1.44e-12, 14.4e3, 0.2e-12)
    assert np.max(np.abs(network.impedance(f) / wrong - 1)) > 0.05


def test_impedance_limits():
    network = loop_filter.example()
    low = 100.0
    total = network.total_capacitance()
    assert total == pytest.approx((141.5 + 3.45 + 1.44 + 0.2 + 0.3) * 1e-12)
    assert network.impedance(low) == pytest.approx(1 / (2j * np.pi * low * total), rel=1e-3)
    # between the zero and the C2 pole the pump sees R1
    assert abs(network.impedance(1e6)) == pytest.approx(7.94e3, rel=0.1)


def test_with_vco_adds_at_vtune_only():
    bare = loop_filter.example(cvco=0.0)
    loaded = bare.with_vco(1e-12)
    assert loaded.total_capacitance() - bare.total_capacitance() == pytest.approx(1e-12)
    conductance, capacitance = loaded.matrices()
    index = loaded.nodes.index("vtune")
    assert capacitance[index, index] == pytest.approx(1.2e-12)
    assert bare.cvco == 0.0


def test_spread_leaves_the_vco_capacitance():
    network = loop_filter.example(cvco=0.3e-12)
    spread = network.spread(resistance=1.1, capacitance=0.9)
    values = {element.name: element.value for element in spread.elements}
    assert values["r1"] == pytest.approx(1.1 * 7.94e3)
    assert values["r4"] == pytest.approx(1.1 * 14.4e3)
    assert values["c1"] == pytest.approx(0.9 * 141.5e-12)
    assert spread.total_capacitance() == pytest.approx(0.9 * 146.59e-12 + 0.3e-12)


def test_record_round_trip():
    network = loop_filter.example(cvco=0.0)
    again = LoopFilter.from_record(network.record())
    f = np.geomspace(1e4, 1e8, 5)
    assert again.impedance(f) == pytest.approx(network.impedance(f), rel=1e-12)
    assert again.source == "example"


@pytest.mark.parametrize("value", [0.0, -1e3, float("nan"), None])
def test_bad_element_values_raise(value):
    with pytest.raises((ValueError, TypeError)):
        LoopFilter((loop_filter.resistor("r1", "in", "vtune", value),
                    loop_filter.capacitor("c1", "vtune", "vss", 1e-12),
                    loop_filter.capacitor("c2", "in", "vss", 1e-12)))


def test_filters_that_are_no_state_space_raise():
    with pytest.raises(loop_filter.FilterError, match="no capacitance"):
        LoopFilter((loop_filter.resistor("r1", "in", "vtune", 1e3),
                    loop_filter.capacitor("c1", "vtune", "vss", 1e-12)))
    with pytest.raises(loop_filter.FilterError, match="vtune"):
        LoopFilter((loop_filter.capacitor("c1", "in", "vss", 1e-12),))
    with pytest.raises(loop_filter.FilterError, match="cvco"):
        loop_filter.example(cvco=float("nan"))


# loop gain, margin, bandwidth

def test_second_order_margin_and_bandwidth_continuous():
    crossover, margin, bandwidth, _, _ = second_order_closed_form()
    model = second_order()
    got_crossover, got_margin = loop.margins(model, sampled=False)
    assert got_crossover == pytest.approx(crossover, rel=2e-3)
    assert got_margin == pytest.approx(margin, abs=0.1)
    assert loop.bandwidth(model, sampled=False) == pytest.approx(bandwidth, rel=2e-3)


def second_order_sampled(f):
    # a charge q makes X = q (R + t / C), so
    # L(z) = Icp Kvco T / N (R / (z - 1) + T z / (C (z - 1)^2))
    t_ref = 10e-9
    z = np.exp(2j * np.pi * f * t_ref)
    return ICP * KVCO * t_ref / N * (R / (z - 1) + t_ref * z / (C * (z - 1) ** 2))


def test_second_order_margin_sampled():
    crossover = brentq(lambda f: abs(second_order_sampled(f)) - 1, 1e5, 1e7)
    margin = 180 + np.degrees(np.angle(second_order_sampled(crossover)))
    got_crossover, got_margin = loop.margins(second_order())
    assert got_crossover == pytest.approx(crossover, rel=2e-3)
    assert got_margin == pytest.approx(margin, abs=0.1)

    # the sampled proportional path lags the continuous one by about half a period
    _, continuous_margin, _, _, _ = second_order_closed_form()
    lag = np.degrees(np.pi * crossover * 10e-9)
    assert continuous_margin - got_margin == pytest.approx(lag, abs=0.3)


def test_double_pump_current_moves_the_crossover():
    crossover, _, _, _, _ = second_order_closed_form()
    doubled, _ = loop.margins(second_order(icp=2 * ICP), sampled=False)
    assert doubled > 1.5 * crossover


def test_sampled_loop_matches_continuous_well_below_the_reference():
    model = Loop()
    f = np.array([1e5, 1e6, 3e6])
    assert loop.sampled_open_loop(model, f) == pytest.approx(
        loop.continuous_open_loop(model, f), rel=0.01)


def test_nominal_loop_meets_its_rows():
    model = Loop()
    crossover, margin = loop.margins(model)
    assert 0.8e6 < crossover < 0.95e6
    assert margin >= 55
    assert 1.275e6 <= loop.bandwidth(model) <= 1.725e6


def test_margin_over_gain_and_rc_spread():
    model = Loop()
    worst = 180.0
    for gain in (0.7, 1.0, 1.35):
        for factor in (0.8, 1.23):
            for resistance, capacitance in ((factor, 1.0), (1.0, factor)):
                _, margin = loop.margins(model.scaled(gain, resistance, capacitance))
                worst = min(worst, margin)
    assert worst >= 51


# pump sign

def test_swapped_pump_sign_is_caught():
    swapped = replace(Loop(), polarity=-1.0)
    assert loop.is_stable(Loop())
    assert not loop.is_stable(swapped)
    with pytest.raises(LoopError):
        loop.margins(swapped)
    response = loop.step_response(swapped, cycles=200, warmup_cycles=100)
    assert response.slipped
    assert loop.step_figures(response)["locked"] is False


def test_swapped_pump_sign_runs_away_from_lock():
    swapped = replace(Loop(), polarity=-1.0)
    t_ref, t_div, _, slipped = loop.simulate(swapped, np.zeros(400))
    error = t_div - t_ref
    assert slipped
    assert abs(error[-1]) > 5 * swapped.offset


# time-step simulation

def test_static_offset_is_the_bleed_charge():
    model = Loop()
    t_ref, t_div, _, slipped = loop.simulate(model, np.zeros(300))
    assert not slipped
    assert np.mean((t_div - t_ref)[-50:]) == pytest.approx(80e-6 * 10e-9 / 0.5e-3, rel=1e-3)
    model = replace(Loop(), ibleed=40e-6)
    t_ref, t_div, _, _ = loop.simulate(model, np.zeros(300))
    assert np.mean((t_div - t_ref)[-50:]) == pytest.approx(0.8e-9, rel=1e-3)


def test_step_matches_the_sampled_recursion():
    model = Loop()
    cycles, step_cycle, step = 500, 16, 1e-9
    response = loop.step_response(model, step=step, cycles=cycles, step_cycle=step_cycle,
                                  pulse="impulse")
    simulated = response.error - response.error[0]

    phi, gamma, c = loop.sampled_system(model)
    shift = np.where(np.arange(cycles) >= step_cycle, step, 0.0)
    x = np.zeros(5)
    expected = np.empty(cycles)
    for k in range(cycles):
        expected[k] = -c @ x - shift[k]
        x = phi @ x + gamma * model.icp * expected[k]
    assert np.max(np.abs(simulated - expected)) < 0.01 * step


def test_step_of_second_order_loop_follows_closed_form():
    _, _, _, w_n, zeta = second_order_closed_form()
    step = 1e-9
    response = loop.step_response(second_order(), step=step, cycles=600, pulse="impulse")
    after = response.t_ref >= response.t_step
    t = response.t_ref[after] - response.t_ref[after][0]
    deviation = (response.error - response.offset)[after]

    # e(t) = -step (p1 exp(p1 t) - p2 exp(p2 t)) / (p1 - p2), poles of s^2 + 2 zeta wn s + wn^2
    root = np.sqrt(complex(zeta**2 - 1))
    p1, p2 = w_n * (-zeta + root), w_n * (-zeta - root)
    expected = (-step * (p1 * np.exp(p1 * t) - p2 * np.exp(p2 * t)) / (p1 - p2)).real
    assert np.max(np.abs(deviation - expected)) < 0.03 * step

    doubled = loop.step_response(second_order(icp=2 * ICP), step=step, cycles=600,
                                 pulse="impulse")
    doubled_deviation = (doubled.error - doubled.offset)[after]
    assert np.max(np.abs(doubled_deviation - expected)) > 0.1 * step


def test_step_figures_at_nominal():
    figures = loop.step_figures(loop.step_response(Loop()))
    assert figures["locked"]
    assert figures["settled_ns"] == pytest.approx(1.6, abs=1e-3)
    assert figures["peak_error_ns"] == pytest.approx(-1.0, abs=1e-3)
    assert 2000 < figures["settling_time_ns"] < 4500
    assert 0.05 < figures["overshoot_ns"] < 0.3


def test_step_sign_follows_the_step():
    late = loop.step_figures(loop.step_response(Loop(), step=1e-9, cycles=600))
    early = loop.step_figures(loop.step_response(Loop(), step=-0.5e-9, cycles=600))
    assert late["peak_error_ns"] == pytest.approx(-1.0, abs=1e-3)
    assert early["peak_error_ns"] == pytest.approx(0.5, abs=1e-3)


def test_rectangular_and_impulse_pulses_agree():
    rect = loop.step_response(Loop(), cycles=600, pulse="rect")
    impulse = loop.step_response(Loop(), cycles=600, pulse="impulse")
    assert np.max(np.abs(rect.error - impulse.error)) < 0.02e-9


def test_divider_count_is_an_accumulator():
    # one extra count delays every later divider edge by one VCO period, exactly as the
    # reference arriving that much earlier would. Without the bleed, because the bleed
    # takes charge by the second and the two runs last different times.
    model = replace(Loop(), ibleed=0.0)
    cycles = 300
    counts = np.full(cycles, model.n)
    counts[40] += 1
    _, counted_div, _, _ = loop.simulate(model, np.zeros(cycles), n_sequence=counts)
    counted_ref = np.arange(cycles) * model.t_ref
    shift = np.where(np.arange(cycles) >= 41, -model.t_ref / model.n, 0.0)
    shifted_ref, shifted_div, _, _ = loop.simulate(model, shift)
    assert counted_div - counted_ref == pytest.approx(shifted_div - shifted_ref, abs=1e-18)


def test_bad_loop_inputs_raise():
    with pytest.raises(ValueError):
        Loop(icp=float("nan"))
    with pytest.raises(ValueError):
        Loop(kvco=None)
    with pytest.raises(ValueError):
        Loop(polarity=0.5)
    with pytest.raises(ValueError):
        Loop(ibleed=0.3e-3)
    with pytest.raises(ValueError):
        loop.simulate(Loop(), np.zeros(10), n_sequence=np.full(9, 20.0))
    with pytest.raises(ValueError):
        loop.simulate(Loop(), np.zeros(10), pulse="triangle")
    with pytest.raises(ValueError):
        loop.step_response(Loop(), step=0.0)


def test_mash_sequence_holds_lock_one_sided():
    from convclock import mash

    integer, fraction = mash.word_code(19.525)
    n_mash, _ = mash.run(integer, fraction, 1500)
    word = integer + (fraction | 1) / mash.MODULUS
    model = replace(Loop(), n=word)
    t_ref, t_div, vtune, slipped = loop.simulate(model, np.zeros(1500),
                                                 n_sequence=(integer + n_mash).astype(float))
    error = (t_div - t_ref)[500:]
    assert not slipped
    assert np.mean(error) == pytest.approx(model.offset, abs=5e-12)
    # the modulator's phase swings about two VCO periods, inside the 1.6 ns offset
    assert 0.3e-9 < np.min(error) < model.offset
    assert np.max(error) - np.min(error) < 4 / model.f_vco
    assert np.all((vtune > 0.8) & (vtune < 2.4))


# the measured pump

VDD = 3.3


def bent_pump(icp=ICP, ibleed=80e-6, vdd=VDD, up_slope=0.0, dn_slope=0.0):
    """Flat from 0.3 to 2.8 V but for the slopes (per V, about 1.6 V); down and bleed fall
    to nothing at 0 V, up at vdd."""
    volts = np.linspace(0.0, vdd, 67)
    return loop.MeasuredPump(volts, icp * (1 + up_slope * (volts - 1.6)) * np.clip((vdd - volts) / 0.5, 0, 1),
                             icp * (1 + dn_slope * (volts - 1.6)) * np.clip(volts / 0.3, 0, 1),
                             ibleed * np.clip(volts / 0.2, 0, 1), vdd)


def mash_run(word=19.525, cycles=1500):
    from convclock import mash

    integer, fraction = mash.word_code(word)
    n_mash, _ = mash.run(integer, fraction, cycles)
    return replace(Loop(), n=integer + (fraction | 1) / mash.MODULUS), (integer + n_mash).astype(float)


def test_measured_pump_interpolates_and_holds_its_ends():
    pump = loop.MeasuredPump((0.0, 1.0, 3.3), (1e-3, 2e-3, 2e-3), (0.0, 1e-3, 1e-3),
                             (0.0, 1e-4, 2e-4), VDD)
    assert pump.currents(0.5) == pytest.approx((1.5e-3, 0.5e-3, 0.5e-4))
    assert pump.currents(-1.0) == (1e-3, 0.0, 0.0)
    assert pump.currents(5.0) == (2e-3, 1e-3, 2e-4)


@pytest.mark.parametrize("columns", [
    ((0.0, 3.3), (1e-3,), (1e-3, 1e-3), (1e-4, 1e-4)),
    ((0.0, 0.0), (1e-3, 1e-3), (1e-3, 1e-3), (1e-4, 1e-4)),
    ((0.0, 3.3), (1e-3, float("nan")), (1e-3, 1e-3), (1e-4, 1e-4)),
    ((0.0, 3.3), (1e-3, "x"), (1e-3, 1e-3), (1e-4, 1e-4)),
])
def test_garbled_measured_pump_raises(columns):
    with pytest.raises(ValueError, match="measured pump"):
        loop.MeasuredPump(*columns, VDD)


def test_flat_curve_reproduces_the_constant_path():
    model, moduli = mash_run()
    shift = np.where(np.arange(len(moduli)) >= 700, 2e-9, 0.0)
    volts = np.linspace(0.0, VDD, 67)
    flat = loop.MeasuredPump(volts, np.full(67, model.icp), np.full(67, model.icp),
                             np.full(67, model.ibleed), VDD)
    constant = loop.simulate(model, shift, moduli)
    measured = loop.simulate(replace(model, pump=flat), shift, moduli)
    assert not constant[3] and not measured[3]
    for a, b in zip(constant[:3], measured[:3]):
        assert np.array_equal(a, b)


def test_fine_steps_agree_with_the_whole_segments(monkeypatch):
    # every segment stepped finely against the shortcut that runs a flat stretch whole
    # the slopes are those of the pump at tt, the step brings down pulses
    model, moduli = mash_run(cycles=800)
    shift = np.where(np.arange(len(moduli)) >= 300, 3e-9, 0.0)
    coarse = loop.simulate(replace(model, pump=bent_pump(up_slope=-0.006, dn_slope=0.025)),
                           shift, moduli)
    monkeypatch.setattr(loop, "CURRENT_TOLERANCE", 0.0)
    fine = loop.simulate(replace(model, pump=bent_pump(up_slope=-0.006, dn_slope=0.025)),
                         shift, moduli)
    assert len(coarse[0]) == len(fine[0]) == len(moduli)
    assert np.max(np.abs(coarse[1] - fine[1])) < 5e-12
    assert np.max(np.abs(coarse[2] - fine[2])) < 2e-3


def pulled(start, offset, pump=None, cycles=3000):
    """The loop from `start` V asked for `offset` more counts a cycle than it makes there."""
    model = replace(Loop(), vtune_lock=start, pump=pump)
    moduli = np.full(cycles, model.n)
    moduli[100:] += offset
    return loop.simulate(model, np.zeros(cycles), moduli, node_range=True)


@pytest.mark.parametrize("start, offset, rail", [(3.0, 0.15, VDD), (0.3, -0.15, 0.0)])
def test_nodes_driven_toward_a_rail_stop_at_the_supply(start, offset, rail):
    sign = 1 if rail > 1 else -1
    _, _, vtune, slipped, nodes = pulled(start, offset)
    assert not slipped and sign * (vtune[-1] - rail) > 0.15  # the constant pump locks beyond it

    flat = loop.MeasuredPump.constant(ICP, 80e-6, VDD)
    _, _, vtune, slipped, nodes = pulled(start, offset, flat)
    assert slipped
    assert (max if sign > 0 else min)(vtune) == pytest.approx(rail, abs=1e-12)
    for low, high in nodes.values():
        assert -1e-12 <= low and high <= VDD + 1e-12
    assert nodes["in"][1 if sign > 0 else 0] == pytest.approx(rail, abs=1e-12)


def test_collapsing_up_current_stops_the_pump_node_below_the_supply():
    # up falls to the bleed's 80 uA at 3.22 V, where the node can rise no further
    _, _, vtune, slipped, nodes = pulled(3.0, 0.15, bent_pump())
    assert slipped
    assert 3.1 < nodes["in"][1] < 3.23
    assert max(vtune) < nodes["in"][1]


def test_measured_pump_needs_rectangular_pulses():
    with pytest.raises(ValueError, match="rectangular"):
        loop.simulate(replace(Loop(), pump=bent_pump()), np.zeros(10), pulse="impulse")


def test_scaled_loop_scales_the_measured_pump():
    scaled = replace(Loop(), pump=bent_pump()).scaled(resistance=1.25)
    assert scaled.pump.currents(1.6) == pytest.approx(tuple(i / 1.25 for i in bent_pump().currents(1.6)))
