import numpy as np
import pytest

from convclock.measure import prescaler

FIN = 3.0e9
VDD = 3.3


def record(plan, miscount=None, step=None, delay=80e-12):
    """A bench record whose op and cnt divide by each setting's modulus; `miscount` adds one
    cycle to the fifth period of that setting."""
    step = step or 1 / (FIN * 50)
    edges, cycle, periods = [], 1, {}
    while cycle / FIN < plan["stop"]:
        index = int(np.searchsorted(plan["begins"], cycle / FIN, side="right")) - 1
        periods[index] = periods.get(index, 0) + 1
        edges.append(cycle / FIN)
        cycle += plan["settings"][index][3] + (index == miscount and periods[index] == 5)
    # samples straddle every edge, so a square's crossing falls on the edge itself
    time = np.arange(0, plan["stop"] + 2 / FIN, step) + step / 2
    vin = 0.4 * np.sin(2 * np.pi * FIN * time)
    op_edges = np.array(edges) + delay
    vop = np.full_like(time, -0.3)
    cnt = np.zeros_like(time)
    for edge in op_edges:
        vop[(time >= edge) & (time < edge + 1 / FIN)] = 0.3
        cnt[(time >= edge + 300e-12) & (time < edge + 300e-12 + 1 / FIN)] = VDD
    idd = np.full_like(time, 4.9e-3)
    return np.column_stack([time, vin, vop, cnt, idd])


def test_period_counts_inside_window():
    inputs = np.arange(100) * 1e-9 + 0.1e-9
    outputs = np.arange(0, 100, 5) * 1e-9 + 0.15e-9
    assert prescaler.period_counts(inputs, outputs, 10e-9, 40e-9) == [5, 5, 5, 5, 5]


def test_period_counts_sees_a_swallowed_cycle():
    inputs = np.arange(60) * 1e-9
    outputs = np.array([0.2, 5.2, 10.2, 16.2, 21.2]) * 1e-9
    assert prescaler.period_counts(inputs, outputs, 0, 30e-9) == [5, 5, 6, 5]
    assert not prescaler.holds([5, 5, 6, 5], 5)


def test_period_counts_too_few_periods_fail():
    inputs = np.arange(60) * 1e-9
    assert prescaler.period_counts(inputs, np.array([3.2e-9]), 0, 30e-9) == []
    assert not prescaler.holds([5, 5, 5], 5)
    assert prescaler.holds([5, 5, 5, 5], 5)


def test_period_counts_drop_an_edge_with_no_cause():
    inputs = np.arange(2, 30) * 1e-9
    outputs = np.array([1.0, 2.2, 7.2, 12.2, 17.2]) * 1e-9
    assert prescaler.period_counts(inputs, outputs, 0, 30e-9) == [5, 5, 5]
    with pytest.raises(prescaler.MeasureError):
        prescaler.period_counts(inputs, outputs, 5e-9, 5e-9)


def test_period_counts_choose_edges_by_their_cause():
    inputs = np.arange(80) * 1e-9
    op = np.arange(0.2, 80, 5) * 1e-9
    cnt = op + 0.5e-9
    # the window ends between an op edge and its late cnt edge
    assert prescaler.period_counts(inputs, cnt, 10e-9, 35.3e-9, through=[op]) == [5] * 5


def test_period_counts_follow_a_slow_stage_back():
    inputs = np.arange(80) * 1e-9
    op = np.arange(0.2, 80, 5) * 1e-9
    # cnt lags op by 1.8 cycles, 10 ps either side of an input edge in turn
    cnt = op + 1.8e-9 + np.where(np.arange(op.size) % 2, 10e-12, -10e-12)
    assert prescaler.period_counts(inputs, cnt, 0, 60e-9) == [6, 4] * 5 + [6]
    assert prescaler.period_counts(inputs, cnt, 0, 60e-9, through=[op]) == [5] * 11


def test_highest_passing_stops_below_a_hole():
    grid = tuple(round(2.0 + 0.2 * k, 1) for k in range(11))
    passed = {value: True for value in grid}
    assert prescaler.highest_passing(grid, passed) == grid[-1]
    passed[2.6] = False
    assert prescaler.highest_passing(grid, passed) == 2.4
    passed[2.0] = False
    assert prescaler.highest_passing(grid, passed) == 0.0


def test_highest_passing_rejects_a_missing_frequency():
    with pytest.raises(prescaler.MeasureError):
        prescaler.highest_passing([2.0, 2.2], {2.0: True})
    with pytest.raises(prescaler.MeasureError):
        prescaler.highest_passing([], {})


def test_schedule_windows_follow_their_settings():
    plan = prescaler.schedule(FIN)
    assert len(plan["windows"]) == len(prescaler.SETTINGS)
    for begin, (start, stop), setting in zip(plan["begins"], plan["windows"], plan["settings"]):
        settle = prescaler.SETTLE_PERIODS * setting[3] / FIN
        assert start >= begin + settle - 1e-15
        assert stop - start == pytest.approx((prescaler.COUNT_PERIODS + 1) * setting[3] / FIN)
    assert plan["windows"][0][0] > prescaler.CLAMP
    assert plan["stop"] > plan["windows"][-1][1]
    with pytest.raises(prescaler.MeasureError):
        prescaler.schedule(0.0)


def test_bit_sources_step_at_each_change():
    plan = prescaler.schedule(FIN)
    text = prescaler.bit_sources(plan)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    assert set(lines) == {"vp0", "vp1", "vmi"}
    assert lines["vp0"].startswith("vp0 p0s 0 pwl(0 {vdd*0}")

    # mi steps once for the setting that holds it low, then toggles through the last one
    toggle_begin = plan["begins"][-1]
    times = [float(word) for word in lines["vmi"].split("(")[1].rstrip(")").split()[0::2]]
    assert sum(1 for moment in times if 0 < moment < toggle_begin) == 2
    late = [moment for moment in times if moment >= toggle_begin]
    steps = np.diff(late[0::2])
    assert len(late) >= 8
    assert steps == pytest.approx(prescaler.TOGGLE_CYCLES / FIN, rel=1e-3)


def test_analyse_counts_every_setting():
    plan = prescaler.schedule(FIN)
    results = prescaler.analyse(record(plan), plan, VDD)
    assert [item["modulus"] for item in results] == [4, 5, 6, 7, 4, 4]
    assert all(item["op_ok"] and item["cmos_ok"] for item in results)
    assert results[0]["current"] == pytest.approx(4.9e-3)


def test_analyse_flags_a_miscount():
    plan = prescaler.schedule(FIN)
    results = prescaler.analyse(record(plan, miscount=2), plan, VDD)
    assert [item["op_ok"] for item in results] == [True, True, False, True, True, True]


def test_analyse_rejects_a_short_or_garbled_record():
    plan = prescaler.schedule(FIN)
    rows = record(plan)
    with pytest.raises(prescaler.MeasureError):
        prescaler.analyse(rows[:, :4], plan, VDD)
    with pytest.raises(prescaler.MeasureError):
        prescaler.analyse(rows[: len(rows) // 2], plan, VDD)


def test_least_swing_is_found_at_either_temperature_end():
    cold = {(-40.0, 15, 0.6): 0.262, (125.0, 15, 0.6): 0.279, (125.0, 0, 2.4): 0.41}
    assert prescaler.least_of(cold) == (pytest.approx(0.131), (-40.0, 15, 0.6))
    hot = {(-40.0, 15, 0.6): 0.279, (125.0, 15, 0.6): 0.262, (-40.0, 0, 0.6): 0.30}
    assert prescaler.least_of(hot) == (pytest.approx(0.131), (125.0, 15, 0.6))


def test_least_swing_refuses_a_missing_or_dead_run():
    with pytest.raises(prescaler.MeasureError):
        prescaler.least_of({})
    for bad in (0.0, float("nan"), -0.2):
        with pytest.raises(prescaler.MeasureError):
            prescaler.least_of({(-40.0, 15, 0.6): 0.3, (125.0, 15, 0.6): bad})


def test_swing_runs_cover_both_temperature_ends(tmp_path):
    jobs = prescaler.swing_jobs(None, tmp_path)
    keys = [key for key, _ in jobs]
    assert sorted({temp for temp, _, _ in keys}) == [-40.0, 125.0]
    assert len(keys) == 2 * len(prescaler.SWING_POINTS) == len(set(keys))
    for (temp, _, _), job in jobs:
        assert job["temp"] == temp
    assert len({job["folder"] for _, job in jobs}) == len(jobs)


def test_grid_steps_a_quarter_gigahertz_from_two():
    grid = prescaler.GRID_GHZ
    assert grid[0] == 2.0 and grid[-1] >= 3.0
    assert np.diff(grid) == pytest.approx([0.25] * (len(grid) - 1))


def run_flags(op, cmos):
    """A sweep's runs whose prescaler counts up to `op` GHz and its CMOS output up to `cmos`."""
    runs = {}
    for value in prescaler.GRID_GHZ:
        results = [{"op_ok": value <= op, "cmos_ok": value <= cmos, "current": 6.4e-3 + value * 1e-5}
                   for _ in prescaler.SETTINGS]
        runs[value] = {"results": results}
    return runs


def test_figures_give_both_fmax_and_where_the_swing_was():
    found = prescaler.figures(run_flags(2.75, 2.0), 0.1395, (125.0, 15, 0.6))
    assert found["fmax_ghz"] == 2.75 and found["cmos_fmax_ghz"] == 2.0
    assert (found["drive_temp_c"], found["drive_band"], found["drive_vtune_v"]) == (125.0, 15, 0.6)
    assert found["count_ok_2250mhz"] == 1 and found["cmos_count_ok_2250mhz"] == 0
    found = prescaler.figures(run_flags(2.0, 2.75), 0.1395, (-40.0, 0, 2.4))
    assert found["fmax_ghz"] == 2.0 and found["cmos_fmax_ghz"] == 2.75
    assert found["drive_temp_c"] == -40.0


def test_swing_runs_keep_their_decks_apart(tmp_path):
    decks = [job["deck"] for _, job in prescaler.swing_jobs(None, tmp_path)]
    assert len(set(decks)) == len(decks)
    assert all(deck.is_file() for deck in decks)
