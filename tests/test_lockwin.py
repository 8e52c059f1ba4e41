import numpy as np
import pytest

from convclock import spice
from convclock.measure import lockwin

PERIOD = 10e-9
TREF = 3e-9
STEP = 2e-12
LEVEL = 0.6


def pulses(time, starts, widths, edge=20e-12, high=1.2):
    signal = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - (start - edge / 2)) / edge, 0, 1)
        fall = np.clip((time - (start + width - edge / 2)) / edge, 0, 1)
        signal += high * (rise - fall)
    return signal


def detector(phases, reset=0.8e-9):
    """ref, up and dn of a tristate detector whose div lags by the given phases."""
    count = len(phases)
    time = np.arange(0, TREF + (count + 1) * PERIOD, STEP)
    edges = TREF + PERIOD * np.arange(count)
    phases = np.asarray(phases)
    ends = edges + np.maximum(phases, 0) + reset
    ref = pulses(time, TREF + PERIOD * np.arange(count + 1), [PERIOD / 2] * (count + 1))
    up = pulses(time, edges, ends - edges)
    dn = pulses(time, edges + phases, ends - edges - phases)
    return time, ref, up, dn, edges


def test_cycle_differences_known_phases_both_signs():
    phases = [-1.0e-9, -0.3e-9, 0.5e-9, 1.6e-9, 3.7e-9]
    time, ref, up, dn, edges = detector(phases)
    found, differences = lockwin.cycle_differences(time, ref, up, dn, LEVEL)
    assert found == pytest.approx(edges, abs=1e-12)
    assert differences == pytest.approx(phases, abs=2e-12)
    _, swapped = lockwin.cycle_differences(time, ref, dn, up, LEVEL)
    assert np.all(np.sign(swapped[2:]) < 0)


def test_cycle_differences_without_pulses_raise():
    time, ref, up, dn, _ = detector([1.6e-9, 1.6e-9])
    with pytest.raises(lockwin.MeasureError):
        lockwin.cycle_differences(time, ref, np.zeros_like(up), dn, LEVEL)


def test_flag_is_read_at_the_next_edge():
    time, _, _, _, edges = detector([1.6e-9] * 4)
    # flag captured 5.3 ns into cycle 1 and cleared 5.3 ns into cycle 3
    out = pulses(time, [edges[1] + 5.3e-9], [2 * PERIOD])
    flags, valid = lockwin.flags_at_next_edge(time, out, LEVEL, edges)
    assert list(flags) == [False, True, True, False]
    assert np.all(valid)
    short = time < edges[-1] + 5e-9
    _, valid = lockwin.flags_at_next_edge(time[short], out[short], LEVEL, edges)
    assert list(valid) == [True, True, True, False]


def test_flip_point_rising_and_falling_sweeps():
    assert lockwin.flip_point([3.0, 3.2, 3.4, 3.6, 3.8], [0, 0, 0, 1, 1]) == pytest.approx(3.5)
    assert lockwin.flip_point([0.0, -0.2, -0.4, -0.6], [0, 0, 1, 1]) == pytest.approx(-0.3)


@pytest.mark.parametrize("differences, flags", [
    ([3.0, 3.2, 3.4, 3.6], [1, 1, 1, 1]),
    ([3.0, 3.2, 3.4, 3.6], [0, 0, 0, 0]),
    ([3.0, 3.2, 3.4, 3.6], [0, 1, 0, 1]),
    ([3.0, 3.4, 3.2, 3.6], [0, 0, 1, 1]),
    ([3.0, 3.2, 3.4], [0, 0, 1, 1]),
])
def test_flip_point_rejects_bad_sweeps(differences, flags):
    with pytest.raises(lockwin.MeasureError):
        lockwin.flip_point(differences, flags)


def window_traces(threshold_hi=3.5e-9, threshold_lo=-0.6e-9):
    """Both sweeps and a lock run of an ideal cell, flag captured 5.3 ns into its cycle."""
    count = 40
    hi_phases = 2.8e-9 + 0.04e-9 * np.arange(count)
    lo_phases = 0.4e-9 - 0.04e-9 * np.arange(count)
    time, ref, up_hi, dn_hi, edges = detector(hi_phases)
    _, _, up_lo, dn_lo, _ = detector(lo_phases)
    out = {}
    for side, phases, flagged in (("hi", hi_phases, hi_phases > threshold_hi),
                                  ("lo", lo_phases, lo_phases < threshold_lo)):
        starts = edges[flagged] + 5.3e-9
        out[side] = pulses(time, starts, [PERIOD] * starts.size)
        out[side] = np.minimum(out[side], 1.2)
    traces = {"ref": ref, "up_hi": up_hi, "dn_hi": dn_hi, "out_hi": out["hi"],
              "up_lo": up_lo, "dn_lo": dn_lo, "out_lo": out["lo"]}
    return time, traces


def test_window_figures_known_thresholds():
    time, traces = window_traces()
    figures = lockwin.window_figures(time, traces, LEVEL)
    # first flagged cycles: 2.8 + 0.04 k > 3.5 at k = 18, 0.4 - 0.04 k < -0.6 at k = 26
    assert figures["window_hi_ns"] == pytest.approx(3.50, abs=2e-3)
    assert figures["window_lo_ns"] == pytest.approx(-0.62, abs=2e-3)


def test_sweep_flagged_from_its_start_raises():
    time, traces = window_traces(threshold_hi=0.0e-9, threshold_lo=-1.0e-9)
    traces["out_hi"], traces["out_lo"] = traces["out_lo"], traces["out_hi"]
    with pytest.raises(lockwin.MeasureError):
        lockwin.window_figures(time, traces, LEVEL)


def test_wave_columns_reject_garbled_tables():
    with pytest.raises(Exception):
        lockwin.wave_columns([[0.0, 1.0]] * 4)


def test_netlist_adds_the_cell_once():
    setup = spice.Setup("tt", "", "* cells\n", 27.0, 3.3, {"vdd_lv": 1.2})
    text = lockwin.netlist(setup)
    assert text.lower().count(".subckt lockwin") == 1
    setup.netlist = text
    assert lockwin.netlist(setup) == text
