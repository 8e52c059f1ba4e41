import numpy as np
import pytest

from convclock.measure import pfd

STEP = 1e-12
LEVEL = 0.6


def square(time, starts, lengths, edge=50e-12, high=1.2):
    """Trapezoid pulses with linear edges, each `lengths` wide at half swing."""
    signal = np.zeros_like(time)
    for start, length in zip(starts, lengths):
        rise = np.clip((time - (start - edge / 2)) / edge, 0, 1)
        fall = np.clip((time - (start + length - edge / 2)) / edge, 0, 1)
        signal += high * (rise - fall)
    return signal


@pytest.fixture
def time():
    return np.arange(0, 40e-9, STEP)


# edges

def test_edges_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.4, 1.2, 0.0])
    assert pfd.edges(time, signal, 0.6, rising=True) == pytest.approx([1.25])
    assert pfd.edges(time, signal, 0.6, rising=False) == pytest.approx([2.5])


def test_edges_tell_rising_from_falling(time):
    signal = square(time, [5e-9, 15e-9], [1e-9, 3e-9])
    assert pfd.edges(time, signal, LEVEL, rising=True) == pytest.approx([5e-9, 15e-9], abs=0.5e-12)
    assert pfd.edges(time, signal, LEVEL, rising=False) == pytest.approx([6e-9, 18e-9], abs=0.5e-12)


@pytest.mark.parametrize("bad", [
    lambda t, v: (t, v[:-1]),
    lambda t, v: (t[::-1], v),
    lambda t, v: (t, np.where(np.arange(v.size) == 7, np.nan, v)),
    lambda t, v: (t[:1], v[:1]),
    lambda t, v: (t, ["high"] * v.size),
])
def test_edges_reject_garbled_input(time, bad):
    signal = square(time, [5e-9], [1e-9])
    with pytest.raises(pfd.MeasureError):
        pfd.edges(*bad(time, signal), LEVEL)


# widths

def test_pulse_widths_known(time):
    signal = square(time, [5e-9, 15e-9, 25e-9], [0.4e-9, 2.0e-9, 1.6e-9])
    assert pfd.pulse_widths(time, signal, LEVEL) == pytest.approx([0.4e-9, 2.0e-9, 1.6e-9], abs=1e-12)


def test_widths_pair_each_start_with_next_stop():
    up_rise = [1.0, 11.0, 21.0]
    dn_fall = [3.5, 12.0, 24.0]
    assert pfd.widths(up_rise, dn_fall) == pytest.approx([2.5, 1.0, 3.0])


def test_widths_swapped_edges_differ():
    rises = [1.0, 11.0]
    falls = [2.6, 12.6]
    assert pfd.widths(rises, falls) == pytest.approx([1.6, 1.6])
    assert pfd.widths(falls, rises) == pytest.approx([8.4])


def test_widths_drop_trailing_start():
    assert pfd.widths([1.0, 5.0], [2.0]) == pytest.approx([1.0])


@pytest.mark.parametrize("start, stop", [
    ([5.0], [1.0, 2.0]),
    ([1.0, 1.0], [2.0]),
    ([2.0, 1.0], [3.0]),
    ([1.0, np.nan], [3.0]),
    ([[1.0]], [2.0]),
])
def test_widths_reject_unpaired_or_garbled(start, stop):
    with pytest.raises(pfd.MeasureError):
        pfd.widths(start, stop)


def test_first_pulse_after_window(time):
    signal = square(time, [5e-9, 22e-9], [3e-9, 0.5e-9])
    start, width = pfd.first_pulse(time, signal, LEVEL, 20e-9)
    assert start == pytest.approx(22e-9, abs=1e-12)
    assert width == pytest.approx(0.5e-9, abs=1e-12)
    with pytest.raises(pfd.MeasureError):
        pfd.first_pulse(time, signal, LEVEL, 30e-9)


# bench figures

def bench_traces(time, reset, skew=0.0):
    """A detector with a given reset width; every dn pulse starts `skew` late."""
    starts = np.array([5e-9 + 10e-9 * k for k in range(3)])
    traces = {"ref": square(time, starts, [5e-9] * 3)}
    for key, offset in pfd.OFFSETS.items():
        end = starts + max(offset, 0.0) + reset
        traces[f"up_{key}"] = square(time, starts, end - starts)
        traces[f"dn_{key}"] = square(time, starts + offset + skew, end - starts - offset - skew)
    return traces


def test_detector_figures_known(time):
    figures = pfd.detector_figures(time, bench_traces(time, 0.45e-9), LEVEL)
    assert figures["reset_ps"] == pytest.approx(450, abs=1)
    assert figures["reset_inphase_ps"] == pytest.approx(450, abs=1)
    assert figures["up_lag_ps"] == pytest.approx(2050, abs=1)
    assert figures["up_m2_ps"] == pytest.approx(450, abs=1)
    assert figures["dn_m2_ps"] == pytest.approx(2450, abs=1)
    assert figures["dead_zone_error_ps"] == pytest.approx(0, abs=1)


def test_detector_figures_catch_a_dead_zone(time):
    figures = pfd.detector_figures(time, bench_traces(time, 0.45e-9, skew=30e-12), LEVEL)
    assert figures["dead_zone_error_ps"] == pytest.approx(30, abs=1)
    assert figures["net_error_m05_ps"] == pytest.approx(30, abs=1)


def test_detector_figures_catch_swapped_outputs(time):
    traces = bench_traces(time, 0.45e-9)
    for key in pfd.OFFSETS:
        traces[f"up_{key}"], traces[f"dn_{key}"] = traces[f"dn_{key}"], traces[f"up_{key}"]
    figures = pfd.detector_figures(time, traces, LEVEL)
    assert figures["net_error_p16_ps"] == pytest.approx(-3200, abs=1)
    assert figures["linearity_error_ps"] == pytest.approx(14000, abs=1)


def test_detector_figures_missing_pulse_raises(time):
    traces = bench_traces(time, 0.45e-9)
    traces["dn_p16"] = np.zeros_like(time)
    with pytest.raises(pfd.MeasureError):
        pfd.detector_figures(time, traces, LEVEL)


def test_wave_columns_split_and_reject():
    time = np.linspace(0, 1e-9, 5)
    rows = np.column_stack([np.column_stack([time, np.full(5, i)]) for i in range(len(pfd.SIGNALS))])
    parsed_time, traces = pfd.wave_columns(rows.tolist())
    assert parsed_time == pytest.approx(time)
    assert traces["dn_p7"] == pytest.approx(np.full(5, len(pfd.SIGNALS) - 1))
    with pytest.raises(pfd.MeasureError):
        pfd.wave_columns(rows[:, :-2])
    ragged = rows.tolist()
    ragged[2] = ragged[2][:-1]
    with pytest.raises(pfd.MeasureError):
        pfd.wave_columns(ragged)


def test_cross_check_catches_disagreement():
    python = {name: 100.0 for name in pfd.CROSS_CHECK}
    pfd.cross_check(python, {name: 101.0 for name in pfd.CROSS_CHECK})
    with pytest.raises(pfd.MeasureError):
        pfd.cross_check(python, {name: 105.0 for name in pfd.CROSS_CHECK})
    with pytest.raises(pfd.MeasureError):
        pfd.cross_check(python, {})


@pytest.mark.parametrize("short", ["up", "dn"])
def test_inphase_reset_takes_the_shorter_pulse(time, short):
    traces = bench_traces(time, 0.45e-9)
    narrow = bench_traces(time, 0.40e-9)
    traces[f"{short}_z"] = narrow[f"{short}_z"]
    figures = pfd.detector_figures(time, traces, LEVEL)
    assert figures["reset_inphase_ps"] == pytest.approx(400, abs=1)


@pytest.mark.parametrize("first, second", [("m05", "p05"), ("p05", "m05")])
def test_dead_zone_takes_the_worse_side(time, first, second):
    traces = bench_traces(time, 0.45e-9)
    small = bench_traces(time, 0.45e-9, skew=10e-12)
    large = bench_traces(time, 0.45e-9, skew=40e-12)
    traces[f"dn_{first}"] = small[f"dn_{first}"]
    traces[f"dn_{second}"] = large[f"dn_{second}"]
    figures = pfd.detector_figures(time, traces, LEVEL)
    assert figures["dead_zone_error_ps"] == pytest.approx(40, abs=1)
