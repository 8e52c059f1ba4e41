import numpy as np
import pytest

from convclock import spice
from convclock.measure import pump


def sweep(up=lambda v: 500 + 0 * v, down=lambda v: 480 + 0 * v, bleed=lambda v: 80 + 0 * v,
          low=0.55, high=2.65, step=0.05):
    volts = np.arange(low, high + step / 2, step)
    return np.column_stack([volts, volts, up(volts), down(volts), bleed(volts)]).tolist()


def test_centre_currents_and_mismatch():
    figures = pump.sweep_figures(sweep(up=lambda v: 500 + 20 * (v - 1.6)))
    assert figures["icp_up_ua"] == pytest.approx(500, rel=1e-9)
    assert figures["icp_dn_ua"] == pytest.approx(480, rel=1e-9)
    assert figures["ibleed_ua"] == pytest.approx(80, rel=1e-9)
    assert figures["icp_mismatch_pct"] == pytest.approx(20 / 490 * 100, rel=1e-9)
    # 20 uA/V over 1.05 V either side of 500 uA
    assert figures["icp_dev_up_pct"] == pytest.approx(4.2, rel=1e-6)
    assert figures["icp_dev_dn_pct"] == pytest.approx(0, abs=1e-9)


def test_centre_between_sweep_points():
    rows = sweep(up=lambda v: 400 + 100 * v, step=0.07)
    assert pump.sweep_figures(rows)["icp_up_ua"] == pytest.approx(560, rel=1e-9)


def test_worst_deviation_picked_in_both_orders():
    droop = lambda v: 500 - 100 * np.maximum(v - 2.5, 0)
    up_worse = pump.sweep_figures(sweep(up=droop))
    down_worse = pump.sweep_figures(sweep(down=lambda v: 480 * droop(v) / 500))
    assert up_worse["icp_dev_pct"] == pytest.approx(3.0, rel=1e-6)
    assert up_worse["icp_dev_pct"] == up_worse["icp_dev_up_pct"]
    assert down_worse["icp_dev_pct"] == pytest.approx(3.0, rel=1e-6)
    assert down_worse["icp_dev_pct"] == down_worse["icp_dev_dn_pct"]


def test_mismatch_sign_follows_the_larger_current():
    assert pump.sweep_figures(sweep())["icp_mismatch_pct"] > 0
    assert pump.sweep_figures(sweep(up=lambda v: 460 + 0 * v))["icp_mismatch_pct"] < 0


def test_offset():
    assert pump.offset_ns(80, 500) == pytest.approx(1.6, rel=1e-12)
    assert pump.offset_ns(80, 500, period_ns=5) == pytest.approx(0.8, rel=1e-12)


def test_swapped_sign_raises():
    with pytest.raises(pump.MeasureError):
        pump.sweep_figures(sweep(up=lambda v: -500 + 0 * v))
    with pytest.raises(pump.MeasureError):
        pump.sweep_figures(sweep(bleed=lambda v: -80 + 0 * v))
    with pytest.raises(pump.MeasureError):
        pump.offset_ns(-80, 500)


def test_short_sweep_raises():
    with pytest.raises(pump.MeasureError):
        pump.sweep_figures(sweep(low=0.8, high=2.4))


def test_garbled_tables_raise():
    rows = sweep()
    rows[5][3] = float("nan")
    with pytest.raises(pump.MeasureError):
        pump.sweep_figures(rows)
    with pytest.raises(pump.MeasureError):
        pump.sweep_figures([row[:4] for row in sweep()])
    with pytest.raises(pump.MeasureError):
        pump.sweep_figures([])
    with pytest.raises(pump.MeasureError):
        pump.sweep_figures(sweep()[::-1])


class FakeResult:
    def __init__(self, rows, figures):
        self.rows = rows
        self.figures = figures

    def table(self, name):
        assert name == pump.SWEEP_FILE
        return self.rows

    def __getitem__(self, name):
        if name not in self.figures:
            raise spice.SimulationError(name)
        return self.figures[name]


def test_pump_figures_from_a_result():
    figures = {"r1_ohm": 7650.0, **{name: 1.0 for name in pump.DECK_FIGURES}}
    result = pump.pump_figures(FakeResult(sweep(), figures))
    assert result["icp_r1_v"] == pytest.approx(500e-6 * 7650, rel=1e-9)
    assert result["offset_ns"] == pytest.approx(1.6, rel=1e-9)


def test_missing_figure_raises():
    figures = {name: 1.0 for name in pump.DECK_FIGURES}
    with pytest.raises(spice.SimulationError):
        pump.pump_figures(FakeResult(sweep(), figures))
    with pytest.raises(pump.MeasureError):
        pump.pump_figures(FakeResult(sweep(), {**figures, "r1_ohm": 0.0}))


def test_dead_bias_output_raises():
    figures = {f"bias_{name}_ua": 50.0 for name in pump.BIAS_FIGURES}
    figures.update({f"bias_{name}": 1.6 for name in pump.BIAS_VOLTAGES})
    figures.update(bias_own_ua=80.0, bias_settle_us=1.2)
    assert pump.bias_figures(FakeResult([], figures))["ib_vco_ua"] == 50.0
    figures["bias_ib_vco_ua"] = 0.0
    with pytest.raises(pump.MeasureError):
        pump.bias_figures(FakeResult([], figures))


def test_r1_copy_matches_the_filter():
    width, length = pump.check_r1_copy()
    assert width and length


def test_r1_copy_out_of_step_raises(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "bench").mkdir()
    (tmp_path / "cells" / "lf.spice").write_text("xr1 in n1 vss rppd w=2u l=61u\n")
    (tmp_path / "bench" / "pump.sp").write_text("xr1 r1a 0 0 rppd w=2u l=58u\n")
    with pytest.raises(pump.MeasureError):
        pump.check_r1_copy(tmp_path)
    (tmp_path / "bench" / "pump.sp").write_text("xr1 r1a 0 0 rppd w=2u l=61u\n")
    assert pump.check_r1_copy(tmp_path) == ("2u", "61u")


def test_r1_geometry_mismatch_and_absence_raise():
    assert pump.r1_geometry("xr1 in n1 vss rppd w=2u l=61u\n") == ("2u", "61u")
    with pytest.raises(pump.MeasureError):
        pump.r1_geometry("xr3 in n3 vss rppd w=1u l=38u\n")
    with pytest.raises(pump.MeasureError):
        pump.r1_geometry("xr1 a b c rppd w=1u l=2u\nxr1 d e f rppd w=1u l=2u\n")


# charge against pulse width

PERIOD = 10e-9
TREF = 2e-9
STEP = 2e-12


def pulses(time, starts, widths, edge=20e-12, high=1.2):
    signal = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - (start - edge / 2)) / edge, 0, 1)
        fall = np.clip((time - (start + width - edge / 2)) / edge, 0, 1)
        signal += high * (rise - fall)
    return signal


def lock_run(phases, up=500e-6, down=520e-6, bleed=80e-6, reset=0.8e-9):
    """Detector outputs and pump current of a run whose div lag takes the given phases.

    Up starts at each reference edge and dn at the div edge, and both end a reset after the
    later one. The current follows the outputs' linear edges, so a pulse's charge is its
    width at half swing times its current.
    """
    count = len(phases)
    time = np.arange(0, TREF + count * PERIOD, STEP)
    edges = TREF + PERIOD * np.arange(count)
    phases = np.asarray(phases)
    ends = edges + np.maximum(phases, 0) + reset
    up_wave = pulses(time, edges, ends - edges)
    dn_wave = pulses(time, edges + phases, ends - edges - phases)
    current = (up * up_wave - down * dn_wave) / 1.2 - bleed
    return time, up_wave, dn_wave, current


def test_cycle_charges_known_answer():
    phases = [0.9e-9, 1.2e-9, 1.5e-9, 1.8e-9]
    time, up, dn, current = lock_run(phases)
    up_width, dn_width, charge = pump.cycle_charges(time, up, dn, current, 0.6, PERIOD)
    assert up_width == pytest.approx(np.array(phases) + 0.8e-9, abs=1e-12)
    assert dn_width == pytest.approx([0.8e-9] * 4, abs=1e-12)
    expected = 500e-6 * (np.array(phases) + 0.8e-9) - 520e-6 * 0.8e-9 - 80e-6 * PERIOD
    assert charge == pytest.approx(expected, abs=1.5e-15)


def test_cycle_charges_missing_pulse_raises():
    time, up, dn, current = lock_run([1e-9, 1.2e-9])
    with pytest.raises(pump.MeasureError):
        pump.cycle_charges(time, up, np.zeros_like(dn), current, 0.6, PERIOD)


def test_lock_figures_known_answer_and_swapped_currents():
    phases = 0.9e-9 + 0.15e-9 * np.arange(10)
    time, up, dn, current = lock_run(phases)
    figures = pump.lock_figures(time, up, dn, current, 0.6, PERIOD)
    # (bleed T + (down - up) reset) / up
    assert figures["lock_phase_ns"] == pytest.approx(1.632, abs=3e-3)
    assert figures["icp_up_ua"] == pytest.approx(500, rel=1e-3)
    assert figures["ibleed_ua"] == pytest.approx(80, rel=1e-3)
    assert figures["lock_dn_ns"] == pytest.approx(0.8, abs=1e-3)

    swapped = pump.lock_figures(*lock_run(phases, up=520e-6, down=500e-6), 0.6, PERIOD)
    assert swapped["lock_phase_ns"] == pytest.approx((0.8e-12 - 0.016e-12) / 520e-6 * 1e9, abs=3e-3)


def test_lock_width_needs_one_rising_crossing():
    width = np.array([1.0, 2.0, 3.0, 4.0])
    assert pump.lock_width(width, np.array([-3.0, -1.0, 1.0, 3.0])) == pytest.approx(2.5)
    with pytest.raises(pump.MeasureError):
        pump.lock_width(width, np.array([3.0, 1.0, -1.0, -3.0]))
    with pytest.raises(pump.MeasureError):
        pump.lock_width(width, np.array([1.0, 2.0, 3.0, 4.0]))


def test_line_deviation_known_answer():
    deviation, slope = pump.line_deviation(np.array([0.0, 1.0, 2.0]), np.array([0.0, 3.0, 4.0]), 0, 2)
    assert slope == pytest.approx(2.0)
    assert deviation == pytest.approx(1 / 3)
    with pytest.raises(pump.MeasureError):
        pump.line_deviation(np.array([0.0, 1.0, 2.0]), np.array([0.0, 3.0, 4.0]), 0, 2.5)
    with pytest.raises(pump.MeasureError):
        pump.line_deviation(np.array([0.0, 1.0, 2.0]), np.array([4.0, 3.0, 0.0]), 0, 2)


def test_bend_width_known_answer():
    width = np.arange(1.2e-9, 3.6e-9 + 1e-12, 50e-12)
    bend = 60e-12 * np.maximum(2e-9 - width, 0) / 1e-9
    charge = 500e-6 * (width - bend)
    assert pump.bend_width(width, charge, 2.45e-9, 3.6e-9) == pytest.approx(1.8e-9, abs=1e-13)
    assert pump.bend_width(width, 500e-6 * width, 2.45e-9, 3.6e-9) == pytest.approx(1.2e-9)


def test_charge_figures_on_a_bent_curve():
    width = np.arange(0.6e-9, 4.0e-9 + 1e-12, 50e-12)
    bend = 60e-12 * np.maximum(2e-9 - width, 0) / 1e-9
    charge = 500e-6 * (width - bend) - 500e-6 * 2.4e-9
    figures = pump.charge_figures(width, charge)
    assert figures["lock_up_ns"] == pytest.approx(2.4, abs=1e-6)
    low, high = pump.lock_swing()
    assert figures["lock_low_ns"] == pytest.approx(2.4 + low * 1e9, abs=1e-6)
    assert figures["bend_ns"] == pytest.approx(1.8, abs=1e-6)
    assert figures["bend_clear_ps"] < 0
    assert figures["charge_line_dev_lock_ps"] > 1


def test_charge_figures_with_the_lock_above_the_top():
    width = np.arange(1.8e-9, 5.2e-9 + 1e-12, 50e-12)
    bend = 60e-12 * np.maximum(2.4e-9 - width, 0) / 1e-9
    charge = 500e-6 * (width - bend) - 500e-6 * 3.6e-9
    figures = pump.charge_figures(width, charge)
    assert figures["lock_up_ns"] == pytest.approx(3.6, abs=1e-6)
    assert figures["bend_ns"] == pytest.approx(2.2, abs=1e-6)
    assert figures["bend_clear_ps"] > 0


def test_charge_curve_keeps_cycles_with_up_beyond_dn():
    up = np.array([0.8, 0.8, 0.8, 0.8, 0.8, 0.9, 1.0, 1.1]) * 1e-9
    dn = np.array([1.0, 0.9, 0.8, 0.8, 0.8, 0.8, 0.8, 0.8]) * 1e-9
    charge = np.arange(8.0)
    width, net = pump.charge_curve(up, dn, charge, warmup=2)
    assert width == pytest.approx([0.9e-9, 1.0e-9, 1.1e-9])
    assert net == pytest.approx([5.0, 6.0, 7.0])
    with pytest.raises(pump.MeasureError):
        pump.charge_curve(up[::-1], dn, charge, warmup=0)


def test_charge_columns_reject_garbled_tables():
    with pytest.raises(pump.MeasureError):
        pump.charge_columns([[0, 1, 2]] * 5)
    with pytest.raises(pump.MeasureError):
        pump.charge_columns([[0, 1, 2, float("nan")], [1, 1, 2, 3], [2, 1, 2, 3]])
    with pytest.raises(pump.MeasureError):
        pump.charge_columns([[1, 1, 2, 3], [0, 1, 2, 3], [2, 1, 2, 3]])


# divider phase and margin

def test_divider_phase_swing_known_sequence(monkeypatch):
    # n alternates 20, 21 at word 20.5: the phase steps -0.5, 0 about -0.25 periods
    monkeypatch.setattr(pump.mash, "run", lambda i, f, c: (np.tile([0, 1], c // 2), None))
    low, high = pump.divider_phase_swing(20.5, cycles=400, settle=0)
    period = 10e-9 / 20.5
    assert low == pytest.approx(-0.25 * period, rel=1e-3)
    assert high == pytest.approx(0.25 * period, rel=1e-3)
    assert pump.one_sided_margin(1.6e-9, words=(20.5,), cycles=400) == pytest.approx(
        1.6e-9 - 0.25 * period, rel=1e-3)


def test_divider_phase_swing_of_the_modulator():
    low, high = pump.lock_swing()
    assert -1.03e-9 < low < -0.6e-9
    assert 0.6e-9 < high < 1.03e-9
    with pytest.raises(ValueError):
        pump.divider_phase_swing(21.0)


def test_lock_swing_takes_the_worst_word_in_either_order(monkeypatch):
    table = {19.5: (-1e-9, 0.5e-9), 20.5: (-0.4e-9, 0.9e-9)}
    monkeypatch.setattr(pump, "divider_phase_swing", lambda word, cycles: table[word])
    assert pump.lock_swing((19.5, 20.5)) == (-1e-9, 0.9e-9)
    assert pump.lock_swing((20.5, 19.5)) == (-1e-9, 0.9e-9)
    with pytest.raises(pump.MeasureError):
        pump.lock_swing(())


# mismatch samples

def test_mismatch_header_switches_both_mos_libraries():
    header = spice.header_text("ss")
    text = pump.mismatch_header(header)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerMOShv.lib mos_ss_mismatch" in text
    assert "cornerRES.lib res_wcs_mismatch" in text
    assert "cornerDIO.lib dio_ss\n" in text
    assert pump.mismatch_header(text) == text


def test_mismatch_header_without_mos_libraries_raises(tmp_path):
    with pytest.raises(pump.MeasureError):
        pump.mismatch_header("* tt\n.temp 27\n")
    library = tmp_path / "cornerMOSlv.lib"
    library.write_text(".LIB mos_tt\n.ENDL mos_tt\n")
    with pytest.raises(pump.MeasureError):
        pump.mismatch_header(f".lib {library} mos_tt\n")
    with pytest.raises(pump.MeasureError):
        pump.mismatch_header(f".lib {tmp_path / 'nokit.lib'} mos_tt\n")


def test_seed_value():
    assert pump.seed_value("1") == 1
    assert pump.seed_value(" 17\n") == 17
    for bad in ("", "x", "0", "-3", "1.5"):
        with pytest.raises(pump.MeasureError):
            pump.seed_value(bad)


def test_seeded_header_keeps_a_given_seed():
    header = spice.header_text("tt")
    text, seed = pump.seeded_header(header, "7")
    assert seed == 7 and text.count(".option seed=7") == 1
    again, seed = pump.seeded_header(text, "3")
    assert seed == 7 and again == text
    with pytest.raises(pump.MeasureError):
        pump.seeded_header(text + ".option seed=8\n", "3")


def test_idle_bleed_from_the_operating_point():
    time = np.arange(0, 20e-9, 1e-11)
    low = np.zeros_like(time)
    current = np.where(time < 1e-9, -80e-6, -95e-6)
    assert pump.idle_bleed(time, low, low, current, 0.6) == pytest.approx(80e-6)
    with pytest.raises(pump.MeasureError):
        pump.idle_bleed(time, low, low, -current, 0.6)
    with pytest.raises(pump.MeasureError):
        pump.idle_bleed(time[5:], low[5:], low[5:], current[5:], 0.6)
    with pytest.raises(pump.MeasureError):
        pump.idle_bleed(time, low + 1.2, low, current, 0.6)


class TableResult:
    def __init__(self, rows):
        self.rows = rows

    def table(self, name):
        if self.rows is None:
            raise spice.SimulationError(f"no data file {name}")
        return self.rows


def fake_setup():
    return spice.Setup("tt", spice.header_text("tt"), "* cells\n", 27.0, 3.3, {"vdd_lv": 1.2})


def test_charge_measure_known_curve(monkeypatch):
    phases = -0.2e-9 + 50e-12 * np.arange(72)
    rows = np.column_stack(lock_run(phases))
    monkeypatch.setattr(pump.spice, "run", lambda *args, **kwargs: TableResult(rows))
    figures, curve = pump.charge_measure(fake_setup(), "unused")
    # zero net charge at the reset plus (bleed T + (down - up) reset) / up
    assert figures["lock_up_ns"] == pytest.approx(0.8 + 1.632, abs=3e-3)
    assert figures["reset_ns"] == pytest.approx(0.8, abs=2e-3)
    assert figures["charge_slope_ua"] == pytest.approx(500, rel=2e-3)
    assert figures["charge_line_dev_lock_ps"] < 0.5
    assert np.all(np.diff(curve["width_s"]) > 0)
    assert curve["charge_c"].size == curve["width_s"].size


def test_lock_sample_without_its_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pump.spice, "run", lambda *args, **kwargs: TableResult(None))
    with pytest.raises(spice.SimulationError):
        pump.lock_sample(fake_setup(), tmp_path, "3")
    garbled = [[0.0, 0.0, 0.0]] * 10
    monkeypatch.setattr(pump.spice, "run", lambda *args, **kwargs: TableResult(garbled))
    with pytest.raises(pump.MeasureError):
        pump.lock_sample(fake_setup(), tmp_path, "3")


# current after a gate release

VDD = 3.3
BLEED = -80e-6
UP_ON = 430e-6
DN_ON = -600e-6


def ramp(time, points):
    """A wave through (time, level) points, 50 ps edges between its levels."""
    times, levels = [], []
    for when, level in points:
        if times:
            times.append(when - 25e-12)
            levels.append(levels[-1])
        times.append(when + 25e-12 if times else when)
        levels.append(level)
    return np.interp(time, times, levels)


def settling(time, start, delay, tau, before, after):
    since = np.clip(time - start - delay, 0, None)
    return np.where(time > start + delay, (after - before) * (1 - np.exp(-since / tau)), 0.0)


def gate_run(up_tau=1e-9, dn_tau=4e-9, delay=0.5e-9, up_on=UP_ON, dn_on=DN_ON):
    """Pin waves and output current of the gate deck, with first-order settling."""
    time = np.arange(0, 700e-9, 50e-12)
    gate = ramp(time, [(0, VDD), (100e-9, 0), (500e-9, VDD), (600e-9, 0)])
    up = ramp(time, [(0, 0), (50e-9, VDD), (450e-9, 0)])
    dn = ramp(time, [(0, 0), (550e-9, VDD)])
    current = np.full_like(time, BLEED)
    up_side = time < 450e-9
    current += np.where(up_side, settling(time, 100e-9, delay, up_tau, BLEED, up_on), 0)
    current += settling(time, 600e-9, delay, dn_tau, BLEED, dn_on)
    return time, gate, up, dn, current


def test_release_times_known_answer():
    figures = pump.release_figures(*gate_run(), VDD / 2, UP_ON, DN_ON)
    # first order: 10 % at tau ln(10/9), 90 % at tau ln(10), after the delay
    assert figures["up_release_10_ns"] == pytest.approx(0.5 + np.log(10 / 9), abs=0.01)
    assert figures["up_release_90_ns"] == pytest.approx(0.5 + np.log(10), abs=0.01)
    assert figures["dn_release_10_ns"] == pytest.approx(0.5 + 4 * np.log(10 / 9), abs=0.01)
    assert figures["dn_release_90_ns"] == pytest.approx(0.5 + 4 * np.log(10), abs=0.01)
    assert figures["up_gated_ua"] == pytest.approx(-80, rel=1e-6)
    assert figures["dn_gated_ua"] == pytest.approx(-80, rel=1e-6)


def test_release_sides_kept_apart_in_both_orders():
    slow_up = pump.release_figures(*gate_run(up_tau=40e-9, dn_tau=1e-9), VDD / 2, UP_ON, DN_ON)
    slow_dn = pump.release_figures(*gate_run(up_tau=1e-9, dn_tau=40e-9), VDD / 2, UP_ON, DN_ON)
    assert slow_up["up_release_90_ns"] == pytest.approx(0.5 + 40 * np.log(10), abs=0.05)
    assert slow_up["dn_release_90_ns"] == pytest.approx(0.5 + np.log(10), abs=0.01)
    assert slow_dn["up_release_90_ns"] == pytest.approx(0.5 + np.log(10), abs=0.01)
    assert slow_dn["dn_release_90_ns"] == pytest.approx(0.5 + 40 * np.log(10), abs=0.05)


def test_release_spike_does_not_count():
    time, gate, up, dn, current = gate_run(up_tau=20e-9)
    spike = (time > 100.2e-9) & (time < 100.4e-9)
    current[spike] = UP_ON
    figures = pump.release_figures(time, gate, up, dn, current, VDD / 2, UP_ON, DN_ON)
    assert figures["up_release_90_ns"] == pytest.approx(0.5 + 20 * np.log(10), abs=0.02)


def test_release_that_never_settles_fails():
    # 90 % at 0.5 + 160 ln 10 = 369 ns after the release, but up falls 350 ns after it
    with pytest.raises(pump.MeasureError):
        pump.release_figures(*gate_run(up_tau=160e-9), VDD / 2, UP_ON, DN_ON)
    with pytest.raises(pump.MeasureError):
        pump.release_figures(*gate_run(), VDD / 2, UP_ON, DN_ON * 3)


def test_release_swapped_signs_fail():
    with pytest.raises(pump.MeasureError):
        pump.release_figures(*gate_run(), VDD / 2, DN_ON, DN_ON)
    with pytest.raises(pump.MeasureError):
        pump.release_figures(*gate_run(), VDD / 2, UP_ON, UP_ON)
    time, gate, up, dn, current = gate_run()
    with pytest.raises(pump.MeasureError):
        pump.release_figures(time, gate, dn, up, current, VDD / 2, UP_ON, DN_ON)


def test_release_wrong_pins_fail():
    time, gate, up, dn, current = gate_run()
    with pytest.raises(pump.MeasureError):
        pump.release_figures(time, gate, up, up, current, VDD / 2, UP_ON, DN_ON)
    with pytest.raises(pump.MeasureError):
        pump.release_figures(time, VDD - gate, up, dn, current, VDD / 2, UP_ON, DN_ON)
    one_release = np.where(time > 400e-9, VDD, gate)
    with pytest.raises(pump.MeasureError):
        pump.release_figures(time, one_release, up, dn, current, VDD / 2, UP_ON, DN_ON)


def test_gate_table_garbled_fails():
    rows = np.column_stack(gate_run())
    assert len(pump.gate_columns(rows)) == 5
    with pytest.raises(pump.MeasureError):
        pump.gate_columns(rows[:, :4])
    broken = rows.copy()
    broken[100, 4] = np.nan
    with pytest.raises(pump.MeasureError):
        pump.gate_columns(broken)
    with pytest.raises(pump.MeasureError):
        pump.gate_columns(rows[::-1])


class GateResult:
    def __init__(self, rows, figures, log):
        self.rows, self.figures, self.log = rows, figures, log

    def table(self, name):
        assert name == pump.GATE_FILE
        return self.rows

    def __getitem__(self, name):
        if name not in self.figures:
            raise spice.SimulationError(name)
        return self.figures[name]


def test_release_measure_reads_its_run(monkeypatch):
    rows = np.column_stack(gate_run())
    figures = {"released_up_ua": UP_ON * 1e6, "released_dn_ua": DN_ON * 1e6}
    log = "Total analysis time (seconds) = 21.5\n"
    monkeypatch.setattr(pump.spice, "run", lambda *args, **kwargs: GateResult(rows, figures, log))
    result = pump.release_measure(fake_setup(), "unused")
    assert result["up_release_90_ns"] == pytest.approx(0.5 + np.log(10), abs=0.01)
    assert result["gate_cpu_s"] == 21.5

    monkeypatch.setattr(pump.spice, "run", lambda *args, **kwargs: GateResult(rows, figures, ""))
    with pytest.raises(pump.MeasureError):
        pump.release_measure(fake_setup(), "unused")
    partial = {"released_up_ua": UP_ON * 1e6}
    monkeypatch.setattr(pump.spice, "run", lambda *args, **kwargs: GateResult(rows, partial, log))
    with pytest.raises(spice.SimulationError):
        pump.release_measure(fake_setup(), "unused")


def test_gate_deck_writes_the_columns_read():
    deck = (spice.ROOT / pump.GATE_DECK).read_text()
    assert "wrdata pump_gate.txt v(gate) v(up) v(dn) i(vout)" in deck
    for name in ("released_up_ua", "released_dn_ua"):
        assert f'echo "{name} = ' in deck
