import numpy as np
import pytest

from convclock.measure import divider

FIN = 2.0e9
PERIOD = 1 / FIN
VDD = 3.3


def square(time, edges, width):
    high = np.zeros_like(time)
    for edge in edges:
        high[(time >= edge) & (time < edge + width)] = VDD
    return high


def bench_table(sequence, first=4, op_delay=60e-12, cnt_delay=300e-12, div_delay=450e-12,
                swallow_at=None, wobble=0.0, step=PERIOD / 50):
    """A divider record with known delays, its periods counting `sequence` after a start period.

    The start period runs from input cycle `first` and counts FIRST_EXTRA more than the first
    modulus, as the bench does after its supply ramp. One period gets an extra cycle if asked.
    """
    counts = [sequence[0] + divider.FIRST_EXTRA] + list(sequence)
    if swallow_at is not None:
        counts[swallow_at] += 1
    starts = (first + np.concatenate(([0], np.cumsum(counts)))) * PERIOD
    # samples straddle every edge, so a square's crossing falls on the edge itself
    time = np.arange(0, starts[-1] + 6 * PERIOD, step) + step / 2
    vin = 0.4 * np.sin(2 * np.pi * FIN * time)
    op_edges = starts + op_delay
    cnt_edges = op_edges + cnt_delay
    div_edges = cnt_edges + div_delay + wobble * (-1.0) ** np.arange(len(starts))
    vop = square(time, op_edges, 2 * PERIOD) - VDD / 2
    cnt = square(time, cnt_edges, 2 * PERIOD)
    div = square(time, div_edges, 4 * PERIOD)
    idd = np.full_like(time, 4e-3)
    return np.column_stack([time, vin, vop, cnt, div, idd])


def test_crossings_of_a_sine():
    time = np.linspace(0, 3e-9, 3001)
    edges = divider.crossings(time, np.sin(2 * np.pi * 1e9 * time), 0.0)
    assert np.allclose(edges, [1e-9, 2e-9], atol=1e-13)
    falls = divider.crossings(time, np.sin(2 * np.pi * 1e9 * time), 0.0, rising=False)
    assert np.allclose(falls, [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-13)


def test_counts_and_delay_of_a_clean_divider():
    plan = divider.step_plan([20], FIN, periods=4)
    [result] = divider.analyse(bench_table(plan["sequence"]), plan, VDD)
    assert result["counts"] == [20, 20, 20, 20]
    assert result["count_ok"]
    # 810 ps spans almost two input cycles: the chain must find the causing edge
    assert result["delay"] == pytest.approx(810e-12, abs=2e-12)
    assert result["current"] == pytest.approx(4e-3, rel=1e-6)


def test_plan_counts_cycles_and_changes_mid_period():
    plan = divider.step_plan([16, 17, 24], 2e9, periods=2)
    assert plan["sequence"] == [16, 16, 17, 17, 24, 24]
    first = divider.SETTLE + (16 + divider.FIRST_EXTRA) * 0.5e-9
    # 17 is written in the second 16 period, 24 in the second 17 period
    assert [(modulus, period) for _, modulus, period in plan["writes"]] == [(17, 3), (24, 5)]
    assert plan["writes"][0][0] == pytest.approx(first + 24 * 0.5e-9)
    assert plan["writes"][1][0] == pytest.approx(first + (32 + 17 + 8.5) * 0.5e-9)
    ends = first + (32 + 34 + 48) * 0.5e-9
    assert plan["stop"] == pytest.approx(ends + (12 + divider.SPARE_CYCLES) * 0.5e-9)
    with pytest.raises(divider.MeasureError):
        divider.step_plan([], 2e9)


def test_plan_starts_from_measured_edges():
    plan = divider.step_plan([16, 17], 2e9, periods=1, start=(5e-9, 17e-9))
    # 17 is written in the middle of the first 16 period after the start period
    assert plan["writes"] == [(pytest.approx(17e-9 + 8 * 0.5e-9), 17, 2)]
    assert plan["stop"] == pytest.approx(17e-9 + (33 + 8.5 + divider.SPARE_CYCLES) * 0.5e-9)
    for start in ((17e-9, 5e-9), (0.0, 5e-9)):
        with pytest.raises(divider.MeasureError):
            divider.step_plan([16], 2e9, start=start)


def test_regular_start_skips_stray_edges():
    fin = 2e9
    regular = [12e-9 + k * 8e-9 for k in range(3)]
    assert divider.regular_start([5e-9] + regular, 16, fin) == 0
    assert divider.regular_start([1.5e-9, 5e-9] + regular, 16, fin) == 1
    with pytest.raises(divider.MeasureError):
        divider.regular_start([1.5e-9, 5e-9, 12e-9, 22e-9], 16, fin)


def test_stray_edges_before_the_plan_are_skipped():
    plan = dict(divider.step_plan([16, 17], FIN, periods=2), skip=1)
    table = bench_table(plan["sequence"])
    stray = table.copy()
    # a stray div pulse during the supply ramp, before the record's first edge
    stray[(stray[:, 0] > 0.2e-9) & (stray[:, 0] < 0.4e-9), 4] = VDD
    results = divider.analyse(stray, plan, VDD)
    assert all(item["count_ok"] for item in results)
    with pytest.raises(divider.MeasureError):
        divider.analyse(stray, dict(plan, skip=0), VDD)


def test_bit_sources_follow_the_plan():
    plan = divider.step_plan([16, 23, 24], 2e9, periods=1)
    text = divider.bit_sources(plan)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("vp")}
    # 16 is 0000, 23 is 0111, 24 is 1000: bit 0 rises then falls, bit 3 rises at the last change
    assert lines["vp0"].count("{vdd*1}") == 2 and lines["vp0"].endswith("{vdd*0})")
    assert lines["vp3"].count("{vdd*1}") == 1 and lines["vp3"].endswith("{vdd*1})")
    assert "pwl(0 {vdd*0}" in lines["vp2"]
    static = divider.bit_sources({"first": 21, "writes": []})
    assert "vp0 p0s 0 pwl(0 {vdd*1})" in static and "vp2 p2s 0 pwl(0 {vdd*1})" in static
    assert "vp1 p1s 0 pwl(0 {vdd*0})" in static


def test_stepped_run_gives_each_modulus_its_own_counts():
    plan = divider.step_plan([16, 23, 24], FIN, periods=2)
    results = divider.analyse(bench_table(plan["sequence"]), plan, VDD)
    assert [item["modulus"] for item in results] == [16, 23, 24]
    assert [item["counts"] for item in results] == [[16, 16], [23, 23], [24, 24]]
    assert all(item["count_ok"] for item in results)


def test_extra_cycle_is_caught_under_its_modulus():
    plan = divider.step_plan([16, 17], FIN, periods=3)
    results = divider.analyse(bench_table(plan["sequence"], swallow_at=5), plan, VDD)
    assert results[0]["count_ok"]
    assert results[1]["counts"] == [17, 18, 17]
    assert not results[1]["count_ok"]
    assert divider.figures(results)["divider_count_ok"] == 0


def test_wrong_modulus_is_caught():
    plan = divider.step_plan([19], FIN, periods=4)
    table = bench_table([18] * 4)
    assert not divider.analyse(table, plan, VDD)[0]["count_ok"]


def test_change_outside_its_period_fails():
    plan = divider.step_plan([16, 20], FIN, periods=2)
    # the record starts 5 ns late, more than half a period, so the change lands a period early
    with pytest.raises(divider.MeasureError, match="misses its period"):
        divider.analyse(bench_table(plan["sequence"], first=14), plan, VDD)


def fake(modulus, delay, ok=True, current=4e-3):
    return {"modulus": modulus, "counts": [modulus] * 4, "count_ok": ok, "delay": delay,
            "delay_min": delay - 1e-12, "delay_max": delay + 1e-12, "current": current}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_pick_worst_in_either_order(order):
    results = [fake(16, 700e-12, current=3e-3), fake(17, 760e-12, ok=False, current=5e-3)][::order]
    found = divider.figures(results)
    assert found["divider_count_ok"] == 0
    assert found["divider_delay_spread_ps"] == pytest.approx(62.0)
    assert found["divider_current_ma"] == pytest.approx(5.0)
    assert found["divider_delay_ps_n16"] == pytest.approx(700.0)
    assert found["divider_delay_ps_n17"] == pytest.approx(760.0)


def test_all_good_gives_count_ok():
    assert divider.figures([fake(16, 7e-10), fake(24, 7e-10)])["divider_count_ok"] == 1


def test_missing_and_garbled_inputs_raise():
    plan = divider.step_plan([16], FIN, periods=4)
    table = bench_table(plan["sequence"])
    with pytest.raises(divider.MeasureError):
        divider.analyse(table[:, :5], plan, VDD)
    broken = table.copy()
    broken[100, 4] = np.nan
    with pytest.raises(divider.MeasureError):
        divider.analyse(broken, plan, VDD)
    flat = table.copy()
    flat[:, 4] = 0.0
    with pytest.raises(divider.MeasureError):
        divider.analyse(flat, plan, VDD)
    with pytest.raises(divider.MeasureError):
        divider.analyse(bench_table([16, 16]), plan, VDD)
    with pytest.raises(divider.MeasureError):
        divider.figures([])
    with pytest.raises(divider.MeasureError):
        divider.chain_counts([], [1e-9], [1e-9], [1e-9, 2e-9])


def test_div_edge_next_to_an_input_edge_still_counts_exactly():
    # 1 ns total delay = 2 input cycles; +-10 ps puts div on either side of an input edge
    plan = divider.step_plan([16], FIN, periods=4)
    table = bench_table(plan["sequence"], op_delay=100e-12, cnt_delay=400e-12, div_delay=500e-12,
                        wobble=10e-12, step=PERIOD / 1000)
    [result] = divider.analyse(table, plan, VDD)
    assert result["counts"] == [16, 16, 16, 16]
    assert result["delay_max"] - result["delay_min"] == pytest.approx(20e-12, abs=2e-12)


def test_change_plan_times_and_counts():
    times, expected = divider.change_plan(10e-9, 2e9, (16, 23, 24, 17), 0.1e-9, 0.3e-9)
    assert times[0] == pytest.approx(10.1e-9)
    assert times[1] == pytest.approx(10e-9 + 39 * 0.5e-9 - 0.3e-9)
    assert times[2] == pytest.approx(10e-9 + 39 * 0.5e-9 + 0.1e-9)
    assert expected == [16, 23, 24, 17, 17]
    with pytest.raises(divider.MeasureError):
        divider.change_plan(10e-9, 2e9, (16, 23, 24, 17), -0.1e-9, 0.3e-9)


NETLIST = """
.subckt pair vdd vss inp inn outp outn tail
XQa outn inp tail vss npn13G2 Nx=2
XQb outp inn tail vss npn13G2 Nx=2
XR1 vdd outp vss rppd w=1u l=5.6u
.ends pair
.subckt prescaler vdd vss ckp ckn op on ib
xp vdd vss ckp ckn op on t pair
XQt t ib
+ te vss npn13G2 Nx=2 $ tail
.ends prescaler
.subckt cml2cmos vdd vss inp inn out ib
XQc1 c2n inp tail vss npn13G2
XQc2 c2p inn tail vss npn13G2
.ends cml2cmos
.subckt mmd vdd vss ckp ckn div ib
xpre vdd vss ckp ckn op on ib prescaler
xc2c vdd vss op on div ib cml2cmos
.ends mmd
"""
NETS = ["vdd_div", "0", "ckp", "ckn", "div", "ib_pre"]


def test_npn_terminals_follow_the_hierarchy():
    found = divider.npn_terminals(NETLIST, "mmd", "xmmd", NETS)
    assert ("prescaler", "xmmd.xpre.xp.xqa", "xmmd.on", "ckp", "xmmd.xpre.t") in found
    assert ("prescaler", "xmmd.xpre.xqt", "xmmd.xpre.t", "ib_pre", "xmmd.xpre.te") in found
    assert ("cml2cmos", "xmmd.xc2c.xqc2", "xmmd.xc2c.c2p", "xmmd.on", "xmmd.xc2c.tail") in found
    assert len(found) == 5


def test_npn_terminals_refuse_a_wrong_hierarchy():
    with pytest.raises(divider.MeasureError):
        divider.npn_terminals(NETLIST, "mmd", "xmmd", NETS[:-1])
    with pytest.raises(divider.MeasureError):
        divider.npn_terminals(NETLIST.replace("ckn op on ib prescaler", "ckn op on prescaler"),
                              "mmd", "xmmd", NETS)
    with pytest.raises(divider.MeasureError):
        divider.npn_terminals(NETLIST, "nosuch", "xmmd", NETS)


def terminals():
    return divider.npn_terminals(NETLIST, "mmd", "xmmd", NETS)


def test_pairs_are_the_transistors_that_share_an_emitter():
    paired = dict(zip((item[1] for item in terminals()), divider.in_pair(terminals())))
    assert paired["xmmd.xpre.xp.xqa"] and paired["xmmd.xc2c.xqc1"]
    assert not paired["xmmd.xpre.xqt"]


def vbc_figures(values):
    return {f"vbc_{item[0]}_{number}": value for number, (item, value) in enumerate(zip(terminals(), values))}


@pytest.mark.parametrize("order", [(0.31, -0.20), (-0.20, 0.31)])
def test_worst_vbc_picks_the_largest_pair_in_either_order(order):
    # xqa, xqb, the tail, then the two cml2cmos transistors
    values = [order[0], order[1], 0.75, -0.4, -0.1]
    worst = divider.worst_vbc(vbc_figures(values), terminals())
    device = "xmmd.xpre.xp.xqa" if order[0] > order[1] else "xmmd.xpre.xp.xqb"
    assert worst[("prescaler", "pair")] == (0.31, device)
    assert worst[("prescaler", "other")] == (0.75, "xmmd.xpre.xqt")
    assert worst[("cml2cmos", "pair")] == (-0.1, "xmmd.xc2c.xqc2")


def test_worst_vbc_fails_on_a_missing_or_unfinished_measure():
    figures = vbc_figures([0.1, 0.2, 0.3, 0.4, 0.5])
    del figures["vbc_cml2cmos_4"]
    with pytest.raises(divider.MeasureError):
        divider.worst_vbc(figures, terminals())
    with pytest.raises(divider.MeasureError):
        divider.worst_vbc(vbc_figures([0.1, float("nan"), 0.3, 0.4, 0.5]), terminals())
    only_prescaler = [item for item in terminals() if item[0] == "prescaler"]
    with pytest.raises(divider.MeasureError):
        divider.worst_vbc(vbc_figures([0.1, 0.2, 0.3]), only_prescaler)


def test_vbc_lines_measure_each_transistor_after_the_run():
    text = divider.vbc_lines(terminals(), 10e-9, 50e-9)
    lines = text.splitlines()
    assert lines[1] == ".control" and lines[-1] == ".endc"
    assert "let vbc_0 = v(ckp) - v(xmmd.on)" in lines
    assert "meas tran vbc_cml2cmos_4 max vbc_4 from=1e-08 to=5e-08" in lines


def temperature_run(count_ok, delay, vbc):
    found = {"divider_count_ok": count_ok, "divider_delay_ps": delay, "divider_current_ma": 3.0,
             "prescaler_vbc_max_v": vbc, "cml2cmos_vbc_max_v": -0.2}
    return found, []


@pytest.mark.parametrize("cold_ok", [0, 1])
def test_combine_needs_every_temperature_and_keeps_the_own_delay(cold_ok):
    runs = {-40.0: temperature_run(cold_ok, 900.0, -0.1), 27.0: temperature_run(1, 1000.0, -0.3),
            125.0: temperature_run(1, 1200.0, 0.05)}
    found = divider.combine(runs, 27.0)
    assert found["divider_count_ok"] == cold_ok
    assert found["divider_delay_ps"] == 1000.0
    assert found["prescaler_vbc_max_v"] == 0.05
    assert found["divider_temps_run"] == 3
    reverse = divider.combine(dict(reversed(list(runs.items()))), 27.0)
    assert reverse["prescaler_vbc_max_v"] == 0.05 and reverse["divider_count_ok"] == cold_ok


def test_combine_fails_without_the_own_temperature_or_a_figure():
    with pytest.raises(divider.MeasureError):
        divider.combine({125.0: temperature_run(1, 1200.0, 0.0)}, 27.0)
    broken = temperature_run(1, 1000.0, 0.0)
    del broken[0]["cml2cmos_vbc_max_v"]
    with pytest.raises(divider.MeasureError):
        divider.combine({27.0: broken, 125.0: temperature_run(1, 1200.0, 0.0)}, 27.0)


def stub_setup():
    return divider.spice.Setup("tt", "", divider.spice.netlist_text(divider.CELLS), 27.0, 3.3)


def test_a_run_stopped_on_a_time_step_is_made_again_finer(monkeypatch):
    steps = []

    def run(deck, folder, setup, params, temp, generated):
        steps.append(params["tmax"])
        if len(steps) == 1:
            raise divider.spice.SimulationError("divider.sp: 'doAnalyses: TRAN:  Timestep too small'")
        return "finished"

    monkeypatch.setattr(divider.spice, "run", run)
    state = {"vbp": 2.3, "vbn": 0.9, "vg": 2.2}
    plan = {"first": 16, "writes": []}
    result, terminals, _ = divider.drive_run(stub_setup(), "x", 2.3e9, 0.2, 138, plan, 30e-9, state=state)
    assert result == "finished" and steps == ["7e-12", "6e-12"]
    assert {item[0] for item in terminals} == {"prescaler", "cml2cmos"}


@pytest.mark.parametrize("message", ["ngspice exit 1: Error: no such model", "Timestep too small"])
def test_other_failures_and_the_last_step_raise(monkeypatch, message):
    def run(deck, folder, setup, params, temp, generated):
        raise divider.spice.SimulationError(message)

    monkeypatch.setattr(divider.spice, "run", run)
    with pytest.raises(divider.spice.SimulationError):
        divider.drive_run(stub_setup(), "x", 2.3e9, 0.2, 138, {"first": 16, "writes": []}, 30e-9,
                          state={"vbp": 2.3, "vbn": 0.9, "vg": 2.2})


@pytest.mark.parametrize("top_mhz, fin", [(2171.3, 2.18e9), (2080.0, 2.08e9), (2080.01, 2.09e9),
                                          (2279.9, 2.28e9)])
def test_top_frequency_rounds_the_vco_top_up_to_the_grid(top_mhz, fin):
    assert divider.top_frequency(top_mhz) == pytest.approx(fin)


@pytest.mark.parametrize("top_mhz", [float("nan"), 0.0, -2000.0, float("inf")])
def test_top_frequency_refuses_a_missing_top(top_mhz):
    with pytest.raises(divider.MeasureError):
        divider.top_frequency(top_mhz)
