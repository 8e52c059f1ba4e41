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

def step_trace(vtune_slope, shrink, step_ns=-1.0, cycles=12, step_cycle=3):
    edges = np.arange(cycles) * T
    error = np.full(cycles, 1.6)
    vtune = np.full(cycles, 1.6)
    k = np.arange(cycles - step_cycle)
    error[step_cycle:] += step_ns * (1 - shrink * k)
    vtune[step_cycle:] += vtune_slope * (k + 1)
    return edges, error, vtune, (step_cycle - 0.5) * T


@pytest.mark.parametrize("step_ns", [-1.0, 1.0])
def test_sign_check_passes_a_right_correction(step_ns):
    edges, error, vtune, t_step = step_trace(np.sign(step_ns) * 1e-3, 0.01, step_ns)
    result = measure.sign_check(edges, error, vtune, t_step)
    assert result["sign_ok"]
    assert result["deviation_ns"] == pytest.approx(step_ns)


@pytest.mark.parametrize("step_ns", [-1.0, 1.0])
def test_sign_check_catches_a_wrong_correction(step_ns):
    edges, error, vtune, t_step = step_trace(-np.sign(step_ns) * 1e-3, -0.01, step_ns)
    result = measure.sign_check(edges, error, vtune, t_step)
    assert not result["sign_ok"]
    assert not result["vtune_ok"]
    assert not result["shrinks"]


def test_sign_check_needs_edges_on_both_sides():
    edges, error, vtune, _ = step_trace(-1e-3, 0.01)
    with pytest.raises(MeasureError):
        measure.sign_check(edges, error, vtune, -T)
    with pytest.raises(MeasureError):
        measure.sign_check(edges, error, vtune, 8 * T)
    with pytest.raises(MeasureError):
        measure.sign_check(edges, error, vtune[:-1], 2.5 * T)


# lock

def test_lock_decision():
    rng = np.random.default_rng(7)
    error = 1.6 + 0.02 * rng.standard_normal(200)
    vtune = np.full(200, 1.5)
    assert measure.locked(error, vtune, window=0.25)

    drifting = error + np.linspace(0, 3.0, 200)
    assert not measure.locked(drifting, vtune, window=0.25)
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
    sign = measure.sign_check(edges, error, measure.sample_at(time, vtune, edges),
                              response.t_step)
    assert sign["sign_ok"]
    with pytest.raises(MeasureError):
        measure.run_figures(time, ref, div[:-1], up, dn, vtune, response.t_step, 1.0, 0.6, 0.6)
