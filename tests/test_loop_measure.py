import numpy as np
import pytest

from convclock import loop
from convclock.measure import loop as measure
from convclock.measure.loop import MeasureError

T = 10e-9
HIGH = 1.2
EDGE = 40e-12


def logic(time, rises, falls, high=HIGH, edge=EDGE):
    """Piecewise-linear logic trace, low before the first rise, with EDGE-long ramps."""
    knots, levels = [time[0]], [0.0]
    for rise, fall in zip(rises, falls):
        knots += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, high, high, 0.0]
    knots.append(time[-1])
    levels.append(0.0)
    return np.interp(time, knots, levels)


def settling_trace(tau, cycles=1000, step_cycle=20, offset=1.6, step=1.0):
    edges = np.arange(cycles) * T
    t_step = (step_cycle - 0.5) * T
    error = np.full(cycles, offset)
    after = edges >= t_step
    error[after] -= step * np.exp(-(edges[after] - edges[after][0]) / tau)
    return edges, error, t_step


# edges

def test_crossings_of_a_ramp_are_exact():
    time = np.linspace(0, 2e-9, 21)
    ramp = time * 1e9
    assert measure.crossings(time, ramp, 0.6) == pytest.approx([0.6e-9], abs=1e-21)
    assert measure.crossings(time, ramp, 0.6, "fall").size == 0


def test_crossings_tell_rise_from_fall():
    time = np.arange(0, 20e-9, 5e-12)
    trace = logic(time, [1e-9, 11e-9], [3e-9, 14e-9])
    assert measure.crossings(time, trace, 0.6) == pytest.approx([1e-9, 11e-9], abs=1e-15)
    assert measure.crossings(time, trace, 0.6, "fall") == pytest.approx([3e-9, 14e-9], abs=1e-15)


def test_crossings_of_a_sine():
    time = np.arange(0, 50e-9, 10e-12)
    sine = np.sin(2 * np.pi * 100e6 * time + 0.3)
    expected = (np.arange(1, 6) - 0.3 / (2 * np.pi)) * T
    assert measure.crossings(time, sine, 0.0) == pytest.approx(expected, abs=1e-14)


@pytest.mark.parametrize("time,signal", [
    (np.arange(5.0), [0, 1, np.nan, 1, 0]),
    (np.arange(5.0), [0, 1, 0, 1]),
    ([0, 1, 3, 2, 4], [0, 1, 0, 1, 0]),
    ([0.0], [0.0]),
    ([], []),
])
def test_crossings_reject_garbled_traces(time, signal):
    with pytest.raises(MeasureError):
        measure.crossings(time, signal, 0.5)


def test_crossings_reject_an_unknown_direction():
    with pytest.raises(MeasureError):
        measure.crossings(np.arange(4.0), [0, 1, 0, 1], 0.5, "both")


# phase error

def test_phase_error_is_divider_minus_reference():
    ref = np.arange(10) * T
    pattern = np.array([1.6, 1.2, -0.4, 0.0, 2.5, 1.6, 1.6, 1.0, -1.3, 1.6]) * 1e-9
    edges, error = measure.phase_error(ref, ref + pattern)
    assert edges == pytest.approx(ref)
    assert error == pytest.approx(pattern * 1e9, abs=1e-9)


def test_phase_error_skips_unmatched_reference_edges():
    ref = np.arange(12) * T
    div = ref[2:9] + 1.6e-9
    edges, error = measure.phase_error(ref, div)
    assert edges == pytest.approx(ref[2:9])
    assert error == pytest.approx(np.full(7, 1.6), abs=1e-9)


def test_phase_error_catches_a_slip():
    ref = np.arange(10) * T
    div = np.delete(ref + 1.6e-9, 5)
    with pytest.raises(MeasureError):
        measure.phase_error(ref, div)
    with pytest.raises(MeasureError):
        measure.phase_error(ref, ref + np.linspace(0, 12e-9, 10))
    with pytest.raises(MeasureError):
        measure.phase_error(ref[:1], ref[:1])


# settling and peak

def test_settling_time_of_an_exponential():
    tau = 0.5e-6
    edges, error, t_step = settling_trace(tau)
    expected = tau * np.log(100)
    got = measure.settling_time(edges, error, t_step, band=0.01)
    # counted from the step, half a period before the first edge, to the first edge inside
    assert abs(got - expected) <= 1.5 * T
    assert measure.settled_value(error) == pytest.approx(1.6, abs=1e-6)

    slow_edges, slow_error, _ = settling_trace(2 * tau)
    assert measure.settling_time(slow_edges, slow_error, t_step, 0.01) > 1.8 * expected


def test_settling_time_band_and_limits():
    edges, error, t_step = settling_trace(0.5e-6)
    wide = measure.settling_time(edges, error, t_step, band=0.02)
    assert abs(wide - 0.5e-6 * np.log(50)) <= 1.5 * T
    flat = np.full(edges.size, 1.6)
    assert measure.settling_time(edges, flat, t_step, 0.01) == 0.0
    with pytest.raises(MeasureError):
        measure.settling_time(edges, error, t_step, band=0.0)
    short_edges, short_error, short_step = settling_trace(0.5e-6, cycles=250)
    with pytest.raises(MeasureError):
        measure.settling_time(short_edges, short_error, short_step, 0.01,
                              settled=1.6)
    with pytest.raises(MeasureError):
        measure.settling_time(edges, error[:-1], t_step, 0.01)
    with pytest.raises(MeasureError):
        measure.settling_time(edges, error, edges[-1] + T, 0.01)


@pytest.mark.parametrize("first,second,expected", [(0.3, -0.5, -0.5), (-0.3, 0.5, 0.5),
                                                   (0.5, -0.3, 0.5), (-0.5, 0.3, -0.5)])
def test_peak_error_picks_the_largest_either_way(first, second, expected):
    edges = np.arange(200) * T
    error = np.full(200, 1.6)
    error[30], error[40] = 1.6 + first, 1.6 + second
    assert measure.peak_error(edges, error, 25 * T) == pytest.approx(expected, abs=1e-9)
    assert measure.peak_error(edges, error, 35 * T) == pytest.approx(second, abs=1e-9)


def test_overshoot_is_against_the_first_deviation():
    edges = np.arange(200) * T
    error = np.full(200, 1.6)
    error[30], error[50] = 0.6, 1.75
    assert measure.overshoot(edges, error, 25 * T) == pytest.approx(0.15, abs=1e-9)
    error[50] = 1.5
    assert measure.overshoot(edges, error, 25 * T) == pytest.approx(0.0, abs=1e-12)


def test_moving_average_known_and_short():
    values = np.arange(12, dtype=float)
    averaged = measure.moving_average(values, 4)
    assert averaged[3:] == pytest.approx(values[3:] - 1.5)
    assert averaged[:3] == pytest.approx([1.5, 1.5, 1.5])
    with pytest.raises(MeasureError):
        measure.moving_average(values[:3], 4)
    with pytest.raises(MeasureError):
        measure.moving_average([], 4)


@pytest.mark.parametrize("step", [-1.0, 1.0])
def test_averaged_step_of_an_exponential(step):
    tau = 0.3e-6
    edges, error, t_step = settling_trace(tau, step=-step)
    figures = measure.averaged_step(edges, error, t_step, step, 8, 0.1)
    # the 8-cycle mean lags by 3.5 cycles, so settling to 10 % takes tau ln 10 and that lag
    assert abs(figures["settle_time_s"] - (tau * np.log(10) + 4 * T)) <= 1.5 * T
    assert figures["peak"] == pytest.approx(step * np.mean(np.exp(-np.arange(8) * T / tau)),
                                            abs=1e-3)
    assert figures["settled"] == pytest.approx(1.6, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.averaged_step(edges, error, t_step, 0.0, 8, 0.1)
    with pytest.raises(MeasureError):
        measure.averaged_step(edges[:-1], error, t_step, step, 8, 0.1)


# pulses

def pump_pulses(cycles=100, up=1.9e-9, dn=0.3e-9):
    time = np.arange(0, cycles * T, 5e-12)
    starts = np.arange(cycles - 1) * T + 1e-9
    return (time, logic(time, starts, starts + up),
            logic(time, starts + up - dn, starts + up))


def test_pulse_widths():
    time, up, dn = pump_pulses()
    up_width, dn_width = measure.mean_pulse_widths(time, up, dn, 0.6)
    assert up_width == pytest.approx(1.9, abs=1e-3)
    assert dn_width == pytest.approx(0.3, abs=1e-3)
    swapped = measure.mean_pulse_widths(time, dn, up, 0.6)
    assert swapped == pytest.approx((0.3, 1.9), abs=1e-3)


def test_pulse_widths_need_enough_pulses():
    time, up, dn = pump_pulses(cycles=40)
    with pytest.raises(MeasureError):
        measure.mean_pulse_widths(time, up, dn, 0.6)
    with pytest.raises(MeasureError):
        measure.mean_pulse_widths(time, np.zeros(time.size), dn, 0.6, last=1)


@pytest.mark.parametrize("narrow", [10, 90])
def test_least_up_excess_finds_the_narrowest_either_place(narrow):
    time = np.arange(0, 100 * T, 5e-12)
    starts = np.arange(99) * T + 1e-9
    up_widths = np.full(99, 1.9e-9)
    up_widths[narrow] = 0.5e-9
    up_widths[50] = 3.1e-9
    up = logic(time, starts, starts + up_widths)
    dn = logic(time, starts + up_widths - 0.3e-9, starts + up_widths)
    least = measure.least_up_excess(time, up, dn, 0.6, last=95)
    assert least == pytest.approx(0.2, abs=2e-3)
    assert measure.least_up_excess(time, up, dn, 0.6, last=5) == pytest.approx(1.6, abs=2e-3)
    # divider first: the down pulse outlasts the up pulse and the excess goes negative
    assert measure.least_up_excess(time, dn, up, 0.6, last=95) == pytest.approx(-2.8, abs=2e-3)


def test_least_up_excess_rejects_unpaired_or_few_pulses():
    time, up, dn = pump_pulses()
    with pytest.raises(MeasureError):
        measure.least_up_excess(time, up, dn, 0.6, last=200)
    shifted = np.interp(time - 1e-9, time, dn)
    with pytest.raises(MeasureError):
        measure.least_up_excess(time, up, shifted, 0.6, last=10)
    with pytest.raises(MeasureError):
        measure.least_up_excess(time, up, np.zeros(time.size), 0.6, last=10)


# count

def divider_edges(moduli, period=0.5e-9, delay=0.13e-9):
    vco = np.arange(int(np.sum(moduli)) + 40) * period
    counts = np.concatenate(([3], 3 + np.cumsum(moduli)))
    return vco, vco[counts] + delay


def test_count_check_matches_the_moduli():
    moduli = np.array([20, 21, 19, 24, 16, 20, 22, 18])
    vco, div = divider_edges(moduli)
    result = measure.count_check(vco, div, moduli)
    assert result["count_ok"]
    assert list(result["counts"]) == list(moduli)


def test_count_check_finds_a_wrong_count():
    moduli = np.array([20, 21, 19, 24, 16, 20, 22, 18])
    vco, div = divider_edges(moduli)
    expected = moduli.copy()
    expected[3] = 23
    result = measure.count_check(vco, div, expected)
    assert not result["count_ok"]
    assert list(result["wrong"]) == [3]


def test_count_check_rejects_short_or_bad_inputs():
    moduli = np.array([20, 21, 19, 24])
    vco, div = divider_edges(moduli)
    with pytest.raises(MeasureError):
        measure.count_check(vco, div, moduli[:3])
    with pytest.raises(MeasureError):
        measure.count_check(vco[10:], div, moduli)
    with pytest.raises(MeasureError):
        measure.count_check(vco, div, [20, 21, None, 24])


# sign

OFFSET = 1.6


def step_trace(deviation, vtune_slope, period_slope, cycles=12, step_cycle=3):
    """Edges, error, vtune and VCO periods around a step that moves the divider by
    `deviation` from its offset at step_cycle."""
    edges = np.arange(cycles) * T
    error = np.full(cycles, OFFSET)
    error[step_cycle:] += deviation * np.exp(-np.arange(cycles - step_cycle) / 8)
    k = np.clip(np.arange(cycles) - step_cycle + 1, 0, None)
    vtune = 1.6 + vtune_slope * k
    periods = 510e-12 + period_slope * np.clip(np.arange(cycles - 1) - step_cycle + 1, 0, None)
    return edges, error, vtune, periods, (step_cycle - 0.5) * T


@pytest.mark.parametrize("deviation", [-1.0, 1.0])
def test_sign_check_passes_a_right_correction(deviation):
    edges, error, vtune, periods, t_step = step_trace(deviation, deviation * 2e-3,
                                                      -deviation * 5e-15)
    result = measure.sign_check(edges, error, vtune, periods, t_step, OFFSET)
    assert result["sign_ok"]
    assert result["deviation_ns"] == pytest.approx(deviation)
    assert result["vtune_move_v"] == pytest.approx(deviation * 12e-3)
    assert result["period_move_s"] == pytest.approx(-deviation * 30e-15)


@pytest.mark.parametrize("deviation", [-1.0, 1.0])
def test_sign_check_catches_a_swapped_pump(deviation):
    edges, error, vtune, periods, t_step = step_trace(deviation, -deviation * 2e-3,
                                                      -deviation * 5e-15)
    result = measure.sign_check(edges, error, vtune, periods, t_step, OFFSET)
    assert not result["sign_ok"] and not result["vtune_ok"] and result["period_ok"]


@pytest.mark.parametrize("deviation", [-1.0, 1.0])
def test_sign_check_catches_a_swapped_vco(deviation):
    edges, error, vtune, periods, t_step = step_trace(deviation, deviation * 2e-3,
                                                      deviation * 5e-15)
    result = measure.sign_check(edges, error, vtune, periods, t_step, OFFSET)
    assert not result["sign_ok"] and result["vtune_ok"] and not result["period_ok"]


def test_sign_check_judges_against_the_offset():
    # In lock the divider trails by the offset. A reference 1 ns early leaves the divider
    # 0.6 ns behind it, which is 1.0 ns early against the offset, so vtune must fall.
    edges, error, vtune, periods, t_step = step_trace(-1.0, -2e-3, 5e-15)
    assert error[3] == pytest.approx(0.6)
    assert measure.sign_check(edges, error, vtune, periods, t_step, OFFSET)["sign_ok"]
    # judged against zero, as the first loop's check did, it would pass a rising vtune
    wrong = measure.sign_check(edges, error, 1.6 + (1.6 - vtune), periods, t_step, OFFSET)
    assert not wrong["sign_ok"]


def test_sign_check_rejects_bad_inputs():
    edges, error, vtune, periods, t_step = step_trace(1.0, 2e-3, -5e-15)
    with pytest.raises(MeasureError):
        measure.sign_check(edges, error, vtune, periods, -T, OFFSET)
    with pytest.raises(MeasureError):
        measure.sign_check(edges, error, vtune, periods, 8 * T, OFFSET)
    with pytest.raises(MeasureError):
        measure.sign_check(edges, error, vtune[:-1], periods, t_step, OFFSET)
    with pytest.raises(MeasureError):
        measure.sign_check(edges, error, vtune, periods[:-3], t_step, OFFSET)
    for offset in (0.0, -1.6, float("nan")):
        with pytest.raises(MeasureError):
            measure.sign_check(edges, error, vtune, periods, t_step, offset)
    flat = np.full(edges.size, OFFSET)
    with pytest.raises(MeasureError):
        measure.sign_check(edges, flat, vtune, periods, t_step, OFFSET)


def test_cycle_periods_of_a_chirp():
    edges = np.arange(4) * T
    vco = np.concatenate([edges[k] + 0.1e-9 + np.arange(19) * period
                          for k, period in enumerate([500e-12, 510e-12, 490e-12])])
    vco = np.append(vco, edges[-1] + 0.2e-9)
    assert measure.cycle_periods(vco, edges) == pytest.approx([500e-12, 510e-12, 490e-12])
    with pytest.raises(MeasureError):
        measure.cycle_periods(vco[vco < edges[2]], edges)
    with pytest.raises(MeasureError):
        measure.cycle_periods(np.array([0.0, 1e-9, 35e-9]), edges)


# power

def supply_trace(milliamps, volts_lv=1.2):
    time = np.linspace(0, 100e-9, 1001)
    ripple = 1e-3 * np.sin(2 * np.pi * time / T)
    return time, -(milliamps[0] * 1e-3 + ripple), -(milliamps[1] * 1e-3 + 0 * time)


def test_power_known_answer():
    time, hv, lv = supply_trace((11.0, 2.5))
    power = measure.supply_power_mw(time, {3.3: hv, 1.2: lv})
    assert power == pytest.approx(11.0 * 3.3 + 2.5 * 1.2, rel=1e-3)
    half = measure.supply_power_mw(time, {3.3: hv / 2, 1.2: lv})
    assert half == pytest.approx(11.0 * 3.3 / 2 + 2.5 * 1.2, rel=1e-3)


@pytest.mark.parametrize("swap", [0, 1])
def test_power_fails_on_a_swapped_supply_sign(swap):
    time, hv, lv = supply_trace((11.0, 2.5))
    currents = [hv, lv]
    currents[swap] = -currents[swap]
    with pytest.raises(MeasureError):
        measure.supply_power_mw(time, {3.3: currents[0], 1.2: currents[1]})


def test_power_rejects_missing_or_garbled_input():
    time, hv, lv = supply_trace((11.0, 2.5))
    with pytest.raises(MeasureError):
        measure.supply_power_mw(time, {})
    with pytest.raises(MeasureError):
        measure.supply_power_mw(time, {3.3: hv[:-1]})
    with pytest.raises(MeasureError):
        measure.supply_power_mw(time, {3.3: np.where(time > 50e-9, np.nan, hv)})
    with pytest.raises(MeasureError):
        measure.supply_power_mw(time, {3.3: hv}, start=time[-1])
    with pytest.raises(MeasureError):
        measure.supply_power_mw(time, {3.3: np.zeros(time.size)})


# lock

def test_flags_at_reads_the_level_at_each_edge():
    time = np.linspace(0.0, 100e-9, 1001)
    flag = np.where((time > 30e-9) & (time < 50e-9), 1.2, 0.0)
    edges = np.array([10e-9, 40e-9, 45e-9, 70e-9])
    assert measure.flags_at(time, flag, edges, 0.6).tolist() == [False, True, True, False]
    assert not measure.flags_at(time, 1.2 - flag, edges, 0.6)[1]
    with pytest.raises(measure.MeasureError):
        measure.flags_at(time, flag, np.array([150e-9]), 0.6)
    with pytest.raises(measure.MeasureError):
        measure.flags_at(time, flag[:-5], edges, 0.6)


def test_lock_decision():
    rng = np.random.default_rng(7)
    error = 1.6 + 0.02 * rng.standard_normal(200)
    vtune = np.full(200, 1.5)
    assert measure.locked(error, vtune, window=0.25)

    for direction in (1, -1):
        drifting = error + direction * np.linspace(0, 3.0, 200)
        assert not measure.locked(drifting, vtune, window=0.25)
        one_slip = error.copy()
        one_slip[170] += direction * 0.3
        assert not measure.locked(one_slip, vtune, window=0.25)
    assert not measure.locked(error, np.full(200, 2.5), window=0.25)
    assert not measure.locked(error, np.full(200, 0.7), window=0.25)
    with pytest.raises(MeasureError):
        measure.locked(error[:40], vtune[:40], window=0.25)
    with pytest.raises(MeasureError):
        measure.locked(error, vtune, window=0.0)


# agreement

def test_agreement():
    assert measure.agreement_pct(11.0, 10.0) == pytest.approx(10.0)
    assert measure.agreement_pct(9.0, 10.0) == pytest.approx(10.0)
    assert measure.agreement_pct(20.0, 10.0) == pytest.approx(100.0)
    figures = measure.agreement(3.0, -1.0, 2.5, -0.8)
    assert figures["settle_error_pct"] == pytest.approx(20.0)
    assert figures["peak_error_pct"] == pytest.approx(25.0)
    # a peak of the wrong sign is no agreement, whatever its size
    assert measure.agreement(2.5, 0.8, 2.5, -0.8)["peak_error_pct"] == pytest.approx(200.0)
    assert measure.agreement(2.5, -0.8, 2.5, 0.8)["peak_error_pct"] == pytest.approx(200.0)
    with pytest.raises(MeasureError):
        measure.agreement_pct(1.0, 0.0)
    with pytest.raises(MeasureError):
        measure.agreement_pct(float("nan"), 1.0)


# whole run, on waveforms drawn from the model

def test_run_figures_on_the_model_step():
    model = loop.Loop()
    response = loop.step_response(model, step=1e-9, cycles=600)
    expected = loop.step_figures(response)

    reset = 0.3e-9
    time = np.arange(response.t_ref[0] - 5e-9, response.t_ref[-1] + 3e-9, 10e-12)
    ref = logic(time, response.t_ref, response.t_ref + T / 2)
    div = logic(time, response.t_div, response.t_div + T / 2)
    up = logic(time, response.t_ref, response.t_div + reset)
    dn = logic(time, response.t_div, response.t_div + reset)
    vtune = np.interp(time, response.t_div, response.vtune)

    figures = measure.run_figures(time, ref, div, up, dn, vtune, response.t_step, step_ns=1.0,
                                  threshold=0.6, pulse_threshold=0.6)
    assert figures["locked"]
    assert figures["phase_error_ns"] == pytest.approx(1.6, abs=1e-3)
    assert figures["settle_time_us"] == pytest.approx(expected["settling_time_ns"] / 1e3,
                                                      abs=0.011)
    assert figures["peak_error_ns"] == pytest.approx(expected["peak_error_ns"], abs=1e-3)
    assert figures["up_width_ns"] == pytest.approx(1.9, abs=2e-3)
    assert figures["dn_width_ns"] == pytest.approx(0.3, abs=2e-3)
    agreement = measure.agreement(expected["settling_time_ns"] / 1e3, expected["peak_error_ns"],
                                  figures["settle_time_us"], figures["peak_error_ns"])
    assert agreement["settle_error_pct"] < 0.5
    assert agreement["peak_error_pct"] < 0.5

    edges, error = measure.phase_error(measure.crossings(time, ref, 0.6),
                                       measure.crossings(time, div, 0.6))
    vco_edges = np.sort(np.concatenate([np.linspace(a, b, 21)[:-1] for a, b in
                                        zip(response.t_div[:-1], response.t_div[1:])]))
    inside = (edges > vco_edges[0]) & (edges < vco_edges[-1])
    periods = measure.cycle_periods(vco_edges, edges[inside])
    sign = measure.sign_check(edges[inside], error[inside],
                              measure.sample_at(time, vtune, edges[inside]), periods,
                              response.t_step, 1.6)
    # a later reference leaves the divider early against its offset
    assert sign["sign_ok"] and sign["deviation_ns"] == pytest.approx(-1.0, abs=0.05)
    with pytest.raises(MeasureError):
        measure.run_figures(time, ref, div[:-1], up, dn, vtune, response.t_step, 1.0, 0.6, 0.6)
