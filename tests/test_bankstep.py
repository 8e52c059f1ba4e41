import numpy as np
import pytest

from convclock import drift, spice
from convclock.measure import bankstep, vco

VDD = 3.3
LEVELS = np.array([0.0, *bankstep.GATE_LEVELS, VDD])
BAND7, BAND8 = 1976.0, 1957.0


def linear_curve():
    """Frequency falling evenly over the whole gate range, which the interpolation keeps exact."""
    return LEVELS, BAND7 - (BAND7 - BAND8) * LEVELS / VDD


def switch_curve():
    """Flat below 0.4 V and above 1.6 V, linear between."""
    share = np.clip((LEVELS - 0.4) / 1.2, 0, 1)
    return LEVELS, BAND7 - (BAND7 - BAND8) * share


def ramp(direction, slope_v_per_us=0.025, stop_us=200.0, step_us=0.05):
    time_us = np.arange(0.0, stop_us + step_us / 2, step_us)
    rise = np.clip(slope_v_per_us * time_us, 0, VDD)
    gate = rise if direction == "in" else VDD - rise
    return time_us * 1e-6, gate


def ramps(**kwargs):
    return {d: ramp(d, **kwargs) for d in bankstep.DIRECTIONS}


def two_slope(direction, knee, fast_us=1.0, slope_v_per_us=0.025, stop_us=200.0, step_us=0.05):
    """The gate goes to the knee in fast_us and on at the slow slope."""
    time_us = np.arange(0.0, stop_us + step_us / 2, step_us)
    travel = knee if direction == "in" else VDD - knee
    moved = np.where(time_us < fast_us, travel * time_us / fast_us,
                     travel + slope_v_per_us * (time_us - fast_us))
    moved = np.clip(moved, 0, VDD)
    return time_us * 1e-6, (moved if direction == "in" else VDD - moved)


# composition

@pytest.mark.parametrize("direction", bankstep.DIRECTIONS)
def test_linear_curve_known_answer(direction):
    step = bankstep.compose(*linear_curve(), ramp(direction), direction)
    # 132 us for the full gate swing at 25 mV/us
    assert step["rise_10_90_us"] == pytest.approx(0.8 * 132.0, abs=0.01)
    assert step["full_swing_us"] == pytest.approx(0.99 * 132.0, abs=0.01)
    assert step["t10_us"] == pytest.approx(13.2, abs=0.01)


def test_step_sign_follows_the_direction():
    into = bankstep.compose(*switch_curve(), ramp("in"), "in")
    out = bankstep.compose(*switch_curve(), ramp("out"), "out")
    assert into["step_mhz"] == pytest.approx(BAND8 - BAND7)
    assert out["step_mhz"] == pytest.approx(BAND7 - BAND8)
    assert into["frequency_mhz"][-1] == pytest.approx(BAND8)
    assert out["frequency_mhz"][-1] == pytest.approx(BAND7)


def test_falling_gate_moves_the_frequency_late():
    into = bankstep.compose(*switch_curve(), ramp("in"), "in")
    out = bankstep.compose(*switch_curve(), ramp("out"), "out")
    # 0.96 V of gate between 10 and 90 % at 25 mV/us, give or take the curve's rounded ends
    assert into["rise_10_90_us"] == pytest.approx(38.4, abs=3.5)
    assert out["rise_10_90_us"] == pytest.approx(into["rise_10_90_us"], rel=1e-3)
    # rising, the switch starts at 0.4 V; falling, only once the gate is down to 1.6 V
    assert into["t10_us"] == pytest.approx(0.52 / 0.025, abs=3.0)
    assert out["t10_us"] == pytest.approx((VDD - 1.48) / 0.025, abs=3.0)
    assert into["full_swing_us"] == pytest.approx(1.59 / 0.025, abs=2.0)
    assert out["full_swing_us"] == pytest.approx((VDD - 0.41) / 0.025, abs=2.0)
    assert out["full_swing_us"] > 1.5 * into["full_swing_us"]


@pytest.mark.parametrize("direction, knee", [("in", 0.4), ("out", 1.6)])
def test_two_slope_gate_starts_early(direction, knee):
    step = bankstep.compose(*switch_curve(), two_slope(direction, knee), direction)
    linear = bankstep.compose(*switch_curve(), ramp(direction), direction)
    # past the knee both ramps are the same, so the fast part saves the slow ramp's way there
    assert step["rise_10_90_us"] == pytest.approx(linear["rise_10_90_us"], rel=1e-3)
    saved = (knee if direction == "in" else VDD - knee) / 0.025 - 1.0
    assert linear["t10_us"] - step["t10_us"] == pytest.approx(saved, abs=0.01)


@pytest.mark.parametrize("direction", bankstep.DIRECTIONS)
def test_two_slope_start_known_answer(direction):
    # 0.2 V in 1 us, then 10 % of the evenly falling curve is 0.13 V on at 25 mV/us
    knee = 0.2 if direction == "in" else VDD - 0.2
    step = bankstep.compose(*linear_curve(), two_slope(direction, knee), direction)
    assert step["t10_us"] == pytest.approx(1.0 + 0.13 / 0.025, abs=0.01)


def test_slower_ramp_takes_twice_as_long():
    fast = bankstep.compose(*switch_curve(), ramp("in", 0.05), "in")
    slow = bankstep.compose(*switch_curve(), ramp("in", 0.025), "in")
    assert slow["rise_10_90_us"] == pytest.approx(2 * fast["rise_10_90_us"], rel=1e-3)


def test_swapped_direction_fails():
    with pytest.raises(bankstep.MeasureError, match="starts"):
        bankstep.compose(*switch_curve(), ramp("in"), "out")
    with pytest.raises(bankstep.MeasureError, match="direction"):
        bankstep.compose(*switch_curve(), ramp("in"), "up")


def test_record_that_ends_mid_step_fails():
    with pytest.raises(bankstep.MeasureError, match="record"):
        bankstep.compose(*switch_curve(), ramp("out", stop_us=100.0), "out")


@pytest.mark.parametrize("change", [
    lambda t, g: (t, np.where(np.arange(g.size) == 50, np.nan, g)),
    lambda t, g: (t + 1e-6, g),
    lambda t, g: (t[::-1], g),
    lambda t, g: (t, g[:-1]),
    lambda t, g: (t, g + 0.5),
    lambda t, g: (t, "gate"),
])
def test_garbled_ramp_fails(change):
    with pytest.raises(bankstep.MeasureError):
        bankstep.compose(*switch_curve(), change(*ramp("in")), "in")


# the curve

def test_monotone_curve_passes_with_its_noise():
    levels, freq = switch_curve()
    freq = freq + np.where(LEVELS == 0.4, 0.05, 0.0)
    step, reversal = bankstep.curve_check(levels, freq)
    assert step == pytest.approx(BAND8 - BAND7)
    assert reversal == pytest.approx(0.05, abs=1e-9)


# against the falling step: a rise early on, a dip past band 8 before the end
def test_scatter_is_pooled_away():
    levels, freq = switch_curve()
    scatter = np.where(LEVELS == 0.4, 0.4, 0.0) + np.where(LEVELS == 1.6, -0.3, 0.0)
    step, reversal = bankstep.curve_check(levels, freq + scatter)
    assert reversal == pytest.approx(0.4)
    clean = bankstep.compose(levels, freq, ramp("in"), "in")
    noisy = bankstep.compose(levels, freq + scatter, ramp("in"), "in")
    assert np.all(np.diff(noisy["frequency_mhz"]) <= 1e-9)
    assert noisy["rise_10_90_us"] == pytest.approx(clean["rise_10_90_us"], rel=0.1)


def test_monotone_pools_known_answer():
    assert np.allclose(bankstep.monotone([0.0, 0.3, 0.1, 1.0], 1.0), [0.0, 0.2, 0.2, 1.0])
    assert np.allclose(bankstep.monotone([5.0, 4.0, 4.4, 1.0], -1.0), [5.0, 4.2, 4.2, 1.0])
    assert np.allclose(bankstep.monotone([1.0, 2.0, 3.0], 1.0), [1.0, 2.0, 3.0])


@pytest.mark.parametrize("level, bump", [(0.8, 4.0), (0.4, 1.5), (1.6, -1.5)])
def test_non_monotone_curve_fails(level, bump):
    levels, freq = switch_curve()
    freq = freq + np.where(LEVELS == level, bump, 0.0)
    with pytest.raises(bankstep.MeasureError, match="not monotone"):
        bankstep.curve_check(levels, freq)
    with pytest.raises(bankstep.MeasureError, match="not monotone"):
        bankstep.compose(levels, freq, ramp("in"), "in")


@pytest.mark.parametrize("change", [
    lambda l, f: (l, np.where(l == 0.8, np.nan, f)),
    lambda l, f: (l[::-1], f),
    lambda l, f: (l, f[:-1]),
    lambda l, f: (l, np.full_like(f, BAND7)),
    lambda l, f: (l[:2], f[:2]),
])
def test_garbled_curve_fails(change):
    with pytest.raises(bankstep.MeasureError):
        bankstep.curve_check(*change(*switch_curve()))


# the fitted entry and figures

def test_entry_picks_the_longer_swing_and_the_shorter_rise_in_both_orders():
    levels, freq = switch_curve()
    for slow in bankstep.DIRECTIONS:
        given = {d: ramp(d, 0.0125 if d == slow else 0.025, stop_us=400.0) for d in bankstep.DIRECTIONS}
        record, steps = bankstep.entry(levels, freq, given)
        fast = "in" if slow == "out" else "out"
        assert record["gate_swing_us"] == steps[slow]["full_swing_us"]
        assert record["rise_10_90_us"] == steps[fast]["rise_10_90_us"]
        assert record["gate_swing_us"] > steps[fast]["full_swing_us"]


def test_entry_without_a_direction_fails():
    with pytest.raises(bankstep.MeasureError, match="no gate ramp"):
        bankstep.entry(*switch_curve(), {"in": ramp("in")})


def test_figures_take_the_worst_temperature_in_both_orders():
    levels, freq = switch_curve()
    for hot_slope in (0.0125, 0.05):
        table = {-40.0: bankstep.entry(levels, freq, ramps(slope_v_per_us=0.025, stop_us=400.0)),
                 125.0: bankstep.entry(levels, freq, ramps(slope_v_per_us=hot_slope, stop_us=400.0))}
        result = bankstep.figures(table)
        swings = [table[t][0]["gate_swing_us"] for t in table]
        rises = [table[t][0]["rise_10_90_us"] for t in table]
        assert result["bank_full_swing_max_us"] == max(swings)
        assert result["bank_rise_10_90_min_us"] == min(rises)
        assert result["bank_out_m40_full_swing_us"] == table[-40.0][1]["out"]["full_swing_us"]
        assert result["bank_in_125_step_mhz"] == pytest.approx(BAND8 - BAND7)
        assert result["bank_out_125_start_10_us"] == table[125.0][1]["out"]["t10_us"]
        starts = [steps[d]["t10_us"] for _, steps in table.values() for d in bankstep.DIRECTIONS]
        assert result["bank_start_10_max_us"] == max(starts)
        assert result["bank_start_10_max_us"] > min(starts)


def test_start_figures_pick_the_late_direction_in_both_orders():
    levels, freq = switch_curve()
    for late in bankstep.DIRECTIONS:
        given = {d: (ramp(d) if d == late else two_slope(d, 0.4 if d == "in" else 1.6))
                 for d in bankstep.DIRECTIONS}
        record, steps = bankstep.entry(levels, freq, given)
        result = bankstep.figures({27.0: (record, steps)})
        assert result["bank_start_10_max_us"] == steps[late]["t10_us"]
        early = "out" if late == "in" else "in"
        assert result["bank_start_10_max_us"] > 2 * result[f"bank_{early}_27_start_10_us"]
        assert record[late]["start_10_us"] == steps[late]["t10_us"]


# the tracker's reset wait

def test_wait_figures_known_answer():
    result = bankstep.wait_figures(87.04, 16384)
    assert result["bank_full_swing_max_cycles"] == 8704
    assert result["bank_wait_reset_cycles"] == 16384
    assert result["bank_wait_margin"] == pytest.approx(16384 / 8704)


@pytest.mark.parametrize("swing_us", [137.0, 163.8, 200.0])
def test_wait_shorter_than_the_swing_with_margin_fails(swing_us):
    with pytest.raises(bankstep.MeasureError, match="reset wait"):
        bankstep.wait_figures(swing_us, 16384)


@pytest.mark.parametrize("swing_us, wait", [
    (float("nan"), 16384), (-5.0, 16384), (0.0, 16384), (87.0, 16384.0), (87.0, "16384"), (87.0, 0),
])
def test_wait_figures_garbled_fail(swing_us, wait):
    with pytest.raises(bankstep.MeasureError):
        bankstep.wait_figures(swing_us, wait)


def test_reset_wait_read_from_the_register_file(tmp_path):
    assert bankstep.reset_wait() == 16384
    path = tmp_path / "regs.sv"
    path.write_text("      bank_wait     <= 16'd4096;\n          BANK_WAIT: bank_wait <= write_data[15:0];\n")
    assert bankstep.reset_wait(path) == 4096
    path.write_text("      bank_wait     <= 16'd4096;\n      bank_wait     <= 16'd8192;\n")
    with pytest.raises(bankstep.MeasureError, match="2 reset values"):
        bankstep.reset_wait(path)
    path.write_text("      bank_wait     <= 16'hFFFF;\n")
    with pytest.raises(bankstep.MeasureError, match="0 reset values"):
        bankstep.reset_wait(path)
    with pytest.raises(bankstep.MeasureError, match="no register file"):
        bankstep.reset_wait(tmp_path / "missing.sv")


def test_entry_reads_back_in_the_drift_model():
    levels, freq = switch_curve()
    slopes = {-40.0: 0.02, 125.0: 0.03}
    table = {t: bankstep.entry(levels, freq, ramps(slope_v_per_us=s, stop_us=400.0)) for t, s in slopes.items()}
    fitted = {"vco": {"bank_step": {f"{t:g}": record for t, (record, _) in table.items()}}}
    bank = drift.BankStep(fitted)
    assert bank.swing_us[-40.0] == pytest.approx((VDD - 0.41) / 0.02, abs=2.5)
    assert bank.swing_cycles() == pytest.approx(table[-40.0][0]["gate_swing_us"] * 100, abs=1)
    for temp, (record, steps) in table.items():
        for direction in bankstep.DIRECTIONS:
            half = steps[direction]["t10_us"] + 0.5 * steps[direction]["rise_10_90_us"]
            assert bank.fraction(direction, temp, half * 1e-6) == pytest.approx(0.5, abs=0.05)
    assert bank.step_mhz[125.0] == pytest.approx(BAND7 - BAND8)


def test_wave_reaches_the_end_of_the_step():
    step = bankstep.compose(*switch_curve(), ramp("out"), "out")
    wave = bankstep.wave(step)
    assert wave["time_us"][0] == 0.0
    assert wave["time_us"][-1] >= step["full_swing_us"]
    assert wave["fraction"][-1] == pytest.approx(1.0, abs=bankstep.SETTLED)


# the deck

def test_gate_deck_holds_unit_7_at_the_centre():
    text = (spice.ROOT / vco.TUNE_DECK).read_text()
    deck = bankstep.gate_deck(text)
    assert "kmove={kmove} vmove={vmove}" in deck
    assert "Vtune tunesrc 0 1.6000" in deck
    params = bankstep.gate_params(0.8)
    assert params["kmove"] == 7 and params["band"] == 7 and params["vmove"] == "0.8000"


def test_gate_deck_without_the_hold_fails():
    text = (spice.ROOT / vco.TUNE_DECK).read_text()
    with pytest.raises(bankstep.MeasureError, match="bank_hold"):
        bankstep.gate_deck(text.replace("bank_hold band={band}", "bank_hold band=7"))
    with pytest.raises(bankstep.MeasureError):
        bankstep.gate_deck(text.replace("Vtune tunesrc 0 PWL", "Vtune tunesrc 0 DC"))


# the logic bench's plant

def test_plant_takes_each_direction_from_the_entry():
    from convclock import logicbench

    record, _ = bankstep.entry(*switch_curve(), ramps())
    steps = logicbench.bank_steps(record)
    # rising, 10 % lies near 0.52 V of gate; falling, near 1.48 V, give or take the curve's rounded ends
    assert logicbench.step_time_us(steps["in"], 0.1) == pytest.approx((0.4 + 0.12) / 0.025, abs=3.0)
    assert logicbench.step_time_us(steps["out"], 0.1) == pytest.approx((VDD - 1.6 + 0.12) / 0.025, abs=3.0)
    assert steps["in"][1][-1] == pytest.approx(1.0, abs=bankstep.SETTLED)


def test_plant_and_drift_take_the_early_start():
    from convclock import logicbench

    given = {d: two_slope(d, 0.2 if d == "in" else VDD - 0.2, stop_us=400.0) for d in bankstep.DIRECTIONS}
    record, steps = bankstep.entry(*linear_curve(), given)
    plant = logicbench.bank_steps(record)
    fitted = {"vco": {"bank_step": {"-40": record, "125": record}}}
    bank = drift.BankStep(fitted)
    for direction in bankstep.DIRECTIONS:
        # 10 % at 6.2 us, where the linear 25 mV/us ramp takes 13.2 us
        assert logicbench.step_time_us(plant[direction], 0.1) == pytest.approx(6.2, abs=0.1)
        assert bank.fraction(direction, 27.0, 6.2e-6) == pytest.approx(0.1, abs=0.01)
        first, _ = drift.moving_span(bank, direction, 27.0)
        assert first < 1.1e-6


@pytest.mark.parametrize("change", [
    lambda r: {"in": r["in"]},
    lambda r: {**r, "out": {"time_us": r["out"]["time_us"][:2], "fraction": r["out"]["fraction"][:2]}},
    lambda r: {**r, "out": {**r["out"], "fraction": [0.0] * len(r["out"]["fraction"])}},
    lambda r: {**r, "in": {**r["in"], "fraction": [float("nan")] * len(r["in"]["fraction"])}},
])
def test_plant_step_fails_on_a_wrong_wave(change):
    from convclock import logicbench

    record, _ = bankstep.entry(*switch_curve(), ramps())
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.bank_steps(change(record))
