import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from convclock import logicbench

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import plant  # noqa: E402

WINCMP = {"lo_set_v": 0.79, "lo_clear_v": 0.81, "hi_set_v": 2.41, "hi_clear_v": 2.39, "logic_ok": 1.0}
LEVELS = [0.6, 0.8, 1.2, 1.6, 2.0, 2.4]
THRESHOLDS = plant.Thresholds(0.79, 0.81, 2.41, 2.39)


def line_curve(band):
    """2000 MHz at 1.6 V in band 8, 30 MHz/V, 20 MHz a band."""
    return LEVELS, [2000.0 - 20.0 * (band - 8) + 30.0 * (v - 1.6) for v in LEVELS]


# preset paths: the bias start delays the rise by 0.5 us, and the fall comes from 3.2 V
PATHS = {"power_on": [[0.0, 0.5, 1.5, 3.0], [0.0, 0.0, 1.5, 1.6]],
         "rise": [[0.0, 1.0, 2.5], [0.0, 1.5, 1.6]],
         "fall": [[0.0, 1.0, 2.5], [3.2, 1.7, 1.6]]}
# a unit turning on moves the frequency at once, one turning off from 1 us on
STEPS = {"in": [[0.0, 1.0], [0.0, 1.0]], "out": [[0.0, 1.0, 2.0], [0.0, 0.0, 1.0]]}


def new_plant(target_mhz=2000.0, vtune=1.6, **changes):
    """A plant already at the preset's level unless vtune says otherwise."""
    settings = dict(curves=plant.Curves(line_curve), thresholds=THRESHOLDS, window_ns=(-0.4, 3.6),
                    offset_ns=1.6, rails_v=(0.59, 2.61), preset_paths=PATHS, bank_steps=STEPS, preset_v=1.6)
    settings.update(changes)
    model = plant.Plant(**settings)
    model.target_mhz = target_mhz
    model.vtune = vtune
    model.powered = vtune != 0
    return model


# wincmp thresholds

def test_thresholds_known_answer():
    assert logicbench.thresholds(WINCMP) == {"lo_set_v": 0.79, "lo_clear_v": 0.81, "hi_set_v": 2.41,
                                             "hi_clear_v": 2.39}


@pytest.mark.parametrize("change", [
    {"logic_ok": 0.0},
    {"hi_set_v": math.nan},
    {"lo_set_v": 0.85},
    {"hi_clear_v": 2.45},
])
def test_thresholds_garbled_fail(change):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.thresholds({**WINCMP, **change})


def test_thresholds_missing_fails():
    figures = dict(WINCMP)
    del figures["lo_clear_v"]
    with pytest.raises(logicbench.LogicBenchError, match="lo_clear_v"):
        logicbench.thresholds(figures)


# phase window

def test_window_known_answer():
    assert logicbench.window({"window_lo_ns": -0.4, "window_hi_ns": 3.6}) == [-0.4, 3.6]


@pytest.mark.parametrize("figures", [
    {"window_lo_ns": 3.6, "window_hi_ns": -0.4},
    {"window_lo_ns": -0.4},
    {"window_lo_ns": -0.4, "window_hi_ns": math.inf},
])
def test_window_garbled_fails(figures):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.window(figures)


@pytest.mark.parametrize("text", ["3.6", "a,b", "3.6,-0.4", "1,2,3", "nan,2"])
def test_window_option_garbled_fails(text):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.parse_window_option(text)


def test_window_option_known_answer():
    assert logicbench.parse_window_option("-0.4,3.6") == [-0.4, 3.6]


# reset test output

def test_reset_count_known_answer():
    assert logicbench.reset_count("x\nreset_unknown_outputs = 3\nend\n") == 3


@pytest.mark.parametrize("output", ["", "reset_unknown_outputs = x\n",
                                    "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n"])
def test_reset_count_garbled_fails(output):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.reset_count(output)


def run_reset(tmp_path, name=None, text=None):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if name is not None:
        patched = tmp_path / name
        patched.write_text(text)
        sources = [patched if s.name == name else s for s in sources]
    vvp = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(vvp), *map(str, sources),
                    str(ROOT / "tests" / "logic" / "reset_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    return logicbench.reset_count(done.stdout)


def test_reset_test_passes_the_logic(tmp_path):
    assert run_reset(tmp_path) == 0


def test_reset_test_catches_an_unreset_flag(tmp_path):
    # loss is seen on its port and in the status word read through the register port
    text = (ROOT / "rtl" / "lockdet.sv").read_text()
    patched = text.replace("      loss     <= 1'b0;\n    end else begin", "    end else begin", 1)
    assert patched != text
    assert run_reset(tmp_path, "lockdet.sv", patched) == 2


# case tally

def test_cocotb_cases_are_the_ones_counted():
    import logic_cases

    for corner in logicbench.CORNERS:
        names = list(logic_cases.case_table(logicbench.case_settings(corner)))
        assert names == logicbench.case_names(corner, corner == logicbench.FULL_CORNER)
    assert "band_override_tt" in logicbench.case_names("tt", True)
    assert "band_override_ss" not in logicbench.case_names("ss", False)


def test_tally_counts_failures_and_missing_cases():
    results = {"tt": {"a": {"pass": True}, "b": {"pass": False, "reason": "no lock"}}}
    failures, cases, failed = logicbench.tally(results, {"tt": ["a", "b", "c"], "ss": ["d"]})
    assert (failures, cases) == (3, 4)
    assert [name for name, _ in failed] == ["b", "c", "d"]


def test_tally_order_does_not_matter():
    first = {"tt": {"a": {"pass": False}, "b": {"pass": True}}}
    second = {"tt": {"b": {"pass": True}, "a": {"pass": False}}}
    expected = {"tt": ["a", "b"]}
    assert logicbench.tally(first, expected)[:2] == logicbench.tally(second, expected)[:2] == (1, 2)


def test_tally_truthy_non_boolean_pass_fails():
    assert logicbench.tally({"tt": {"a": {"pass": 1}}}, {"tt": ["a"]})[0] == 1


def test_missing_lockwin_bench_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logicbench, "LOCKWIN_DECK", "bench/nokit_lockwin.sp")
    assert logicbench.main(["--corners", "tt"]) == 1
    assert "nokit_lockwin.sp does not exist" in capsys.readouterr().err


# plant

def test_search_count_known_answer():
    assert plant.search_count(2000.0) == 640
    assert plant.search_count(1953.1) == 624
    assert plant.search_count(2003.2) == 641


def test_curve_known_answer():
    curves = plant.Curves(line_curve)
    assert curves.frequency(8, 1.6) == pytest.approx(2000.0)
    assert curves.frequency(9, 2.0) == pytest.approx(1992.0)
    assert curves.vtune_for(8, 2006.0, 0.8, 2.4) == pytest.approx(1.8)
    assert curves.vtune_for(8, 2030.0, 0.8, 2.4) is None


@pytest.mark.parametrize("freq", [[1, 2, 3, 2, 5, 6], [1, 2, math.nan, 4, 5, 6], [1, 2, 3]])
def test_garbled_curve_fails(freq):
    curves = plant.Curves(lambda band: (LEVELS, freq))
    with pytest.raises(plant.PlantError):
        curves.curve(3)


def test_thresholds_out_of_order_fail():
    with pytest.raises(plant.PlantError):
        plant.Thresholds(0.81, 0.79, 2.41, 2.39)


def test_loop_settles_to_the_target_from_both_sides():
    for target, direction in ((2006.0, 1), (1994.0, -1)):
        model = new_plant(target)
        model.step(8, False, False, True)
        for _ in range(1000):
            model.step(8, False, True, False)
        assert model.vtune == pytest.approx(1.6 + direction * 0.2, abs=1e-3)
        assert model.phase_ns == pytest.approx(1.6, abs=1e-3)


def test_slow_vco_lengthens_the_up_pulse():
    model = new_plant(2006.0)
    model.step(8, False, True, False)
    assert model.phase_ns > model.offset_ns
    model = new_plant(1994.0)
    model.step(8, False, True, False)
    assert model.phase_ns < model.offset_ns


def test_unreachable_target_rails_and_sets_its_comparator():
    model = new_plant(2100.0)
    for _ in range(500):
        _, lo, hi, _ = model.step(8, False, True, False)
    assert (lo, hi) == (False, True)
    assert model.vtune == pytest.approx(2.61, abs=1e-3)
    model = new_plant(1900.0)
    for _ in range(500):
        _, lo, hi, _ = model.step(8, False, True, False)
    assert (lo, hi) == (True, False)


def test_comparator_hysteresis():
    model = new_plant()
    for vtune, expected in ((2.40, False), (2.42, True), (2.40, True), (2.38, False)):
        model.vtune = vtune
        model.compare()
        assert model.hi is expected
    for vtune, expected in ((0.80, False), (0.78, True), (0.80, True), (0.82, False)):
        model.vtune = vtune
        model.compare()
        assert model.lo is expected


def test_vco_period_known_answer():
    model = new_plant()
    period, _, _, _ = model.step(8, False, False, True)
    assert period == 500000


def test_band_step_follows_each_direction():
    model = new_plant()
    model.step(8, True, False, True)
    model.step(9, True, False, True)
    assert model.share == pytest.approx(0.01)
    for _ in range(49):
        model.step(9, True, False, True)
    assert model.share == pytest.approx(0.5)
    for _ in range(50):
        model.step(9, True, False, True)
    assert model.share == 1.0
    assert float(model.frequency(1.6)) == pytest.approx(1980.0)
    model.step(8, True, False, True)
    for _ in range(99):
        model.step(8, True, False, True)
    assert model.share == pytest.approx(0.0)
    for _ in range(50):
        model.step(8, True, False, True)
    assert model.share == pytest.approx(0.5)
    assert float(model.frequency(1.6)) == pytest.approx(1990.0)


def test_band_step_restarts_from_the_band_it_was_heading_for():
    model = new_plant()
    model.step(9, True, False, True)
    model.step(10, True, False, True)
    assert (model.band_from, model.band_to) == (9, 10)
    assert model.share == pytest.approx(0.01)


def test_bypassed_band_step_is_immediate():
    model = new_plant()
    model.step(7, False, False, True)
    assert float(model.frequency(1.6)) == pytest.approx(2020.0)


def test_phase_outside_the_window_is_flagged():
    model = new_plant()
    model.step(8, False, True, False)
    model.kick_ns = 5.0
    _, _, _, outside = model.step(8, False, True, False)
    assert outside
    model = new_plant()
    model.kick_ns = -2.5
    model.step(8, False, True, False)
    _, _, _, outside = model.step(8, False, True, False)
    assert outside


def test_offset_outside_the_window_fails():
    with pytest.raises(plant.PlantError):
        new_plant(window_ns=(2.0, 3.6))


def test_range_error_justified_at_the_end_bands_only():
    curves = plant.Curves(line_curve)
    top = float(curves.frequency(0, THRESHOLDS.hi_clear_v))
    bottom = float(curves.frequency(15, THRESHOLDS.lo_clear_v))
    assert plant.range_error_justified(curves, 0, top + 1, THRESHOLDS)
    assert not plant.range_error_justified(curves, 0, top - 1, THRESHOLDS)
    assert plant.range_error_justified(curves, 15, bottom - 1, THRESHOLDS)
    assert not plant.range_error_justified(curves, 15, bottom + 1, THRESHOLDS)
    assert not plant.range_error_justified(curves, 7, 5000.0, THRESHOLDS)


def test_word_code_known_answer():
    assert plant.word_code(20.0) == 20 << 20
    assert plant.word_code(19.5) == (19 << 20) | (1 << 19)
    with pytest.raises(plant.PlantError):
        plant.word_code(40.0)
    assert np.isclose(plant.word_code(20.25) / (1 << 20), 20.25)


# search count extension

def run_count(tmp_path, bench_text=None):
    bench = ROOT / "tests" / "logic" / "count_tb.sv"
    if bench_text is not None:
        bench = tmp_path / "count_tb.sv"
        bench.write_text(bench_text)
    vvp = tmp_path / "count.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl" / "search_count.sv"), str(bench)],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return int(figures["count_error_low"]), int(figures["count_error_high"])


def test_search_count_reads_within_the_ripple(tmp_path):
    # q0 falls 0.2 ns before q1 rises, so a sample in between reads up to two low
    assert run_count(tmp_path) == (-2, 0)


def test_search_count_check_catches_the_moving_half(tmp_path):
    text = (ROOT / "tests" / "logic" / "count_tb.sv").read_text()
    patched = text.replace("{q1 ? fall_count : rise_count, q1, q0}", "{rise_count, q1, q0}")
    assert patched != text
    assert run_count(tmp_path, patched)[1] == 4


# tracker wait

def run_tracker(tmp_path, name=None, text=None):
    sources = [ROOT / "rtl" / "regs.sv", ROOT / "rtl" / "tracker.sv"]
    if name is not None:
        patched = tmp_path / name
        patched.write_text(text)
        sources = [patched if s.name == name else s for s in sources]
    vvp = tmp_path / "tracker.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tracker_tb", "-o", str(vvp), *map(str, sources),
                    str(ROOT / "tests" / "logic" / "tracker_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return {name: int(figures[name]) for name in ("bank_wait_read", "wait_reset_cycles", "wait_longest_cycles")}


def test_tracker_waits_the_full_gate_swing(tmp_path):
    # bank wait plus the tracker's 100 cycles, from reset and at the largest value
    assert run_tracker(tmp_path) == {"bank_wait_read": 16384, "wait_reset_cycles": 16484,
                                     "wait_longest_cycles": 65635}


def test_tracker_check_catches_a_12_bit_wait(tmp_path):
    text = (ROOT / "rtl" / "tracker.sv").read_text()
    patched = text.replace("input  logic [15:0] bank_wait", "input  logic [11:0] bank_wait")
    assert patched != text
    figures = run_tracker(tmp_path, "tracker.sv", patched)
    assert figures["wait_reset_cycles"] == 100
    assert figures["wait_longest_cycles"] == 4195


# preset settling

PRESET = {"preset_vmid_v": 1.6, "preset_error_mv": -10.0, "preset_settle_50mv_us": 2.0,
          "preset_settle_30mv_us": 2.0 + 1.5 * math.log(40 / 20)}


def test_preset_settling_known_answer():
    figures = logicbench.preset_settling(PRESET)
    assert figures["preset_v"] == pytest.approx(1.59)
    assert figures["preset_tau_us"] == pytest.approx(1.5)


def test_preset_ending_above_vmid_settles_slower_per_band():
    # 60 and 40 mV from the end: the same 1.5 us gives a shorter gap between the points
    figures = logicbench.preset_settling({**PRESET, "preset_error_mv": 10.0,
                                          "preset_settle_30mv_us": 2.0 + 1.5 * math.log(60 / 40)})
    assert figures["preset_tau_us"] == pytest.approx(1.5)


@pytest.mark.parametrize("change", [
    {"preset_error_mv": -35.0},
    {"preset_settle_30mv_us": 1.5},
    {"preset_settle_50mv_us": math.nan},
])
def test_preset_settling_garbled_fails(change):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.preset_settling({**PRESET, **change})


def test_preset_settling_missing_fails():
    figures = dict(PRESET)
    del figures["preset_settle_30mv_us"]
    with pytest.raises(logicbench.LogicBenchError, match="preset_settle_30mv_us"):
        logicbench.preset_settling(figures)


# loop settling

def test_settle_time_of_an_exponential_is_its_time_constant():
    time = np.linspace(0, 5e-6, 501)
    assert logicbench.settle_time(time, 1 - np.exp(-time / 0.3e-6)) == pytest.approx(0.3e-6, rel=0.01)


def test_settle_time_waits_out_an_overshoot():
    time = np.linspace(0, 5e-6, 5001)
    response = 1 - np.exp(-time / 1e-6) * np.cos(2 * np.pi * time / 1e-6)
    first = float(time[np.argmax(response > 1 - math.exp(-1))])
    assert logicbench.settle_time(time, response) > 3 * first


def test_settle_time_unsettled_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.settle_time(time, time / 1e-5)


def test_loop_settling_follows_the_loop_gain():
    from convclock.filter import example

    network = example(0.8e-12)
    slow = logicbench.loop_settling_us(513e-6, 81e-6, 15e6, 20.0, network)
    fast = logicbench.loop_settling_us(513e-6, 81e-6, 30e6, 20.0, network)
    assert 0.05 < fast < slow < 2.0
    assert fast < 0.8 * slow


# tuning staircase

def test_staircase_deck_replaces_the_vco_bench_staircase():
    text = (ROOT / "bench" / "vco_tune.sp").read_text()
    deck = logicbench.staircase_deck([0.8, 1.59, 2.4], text)
    assert "PWL(0 0.8000\n+ {tfirst+tcount} 0.8000\n+ {tfirst+tcount+0*tseg+1n} 1.5900" in deck
    assert "{tfirst+tcount+2*tseg} 2.4000)" in deck
    assert ".param tstop={tfirst+tcount+2*tseg}" in deck
    assert "let tlast = tstop - tcount" in deck
    assert "1.2\n+" not in deck


def test_staircase_deck_fails_on_a_changed_bench():
    text = (ROOT / "bench" / "vco_tune.sp").read_text().replace("4*tseg", "5*tseg")
    with pytest.raises(logicbench.LogicBenchError, match="tlast"):
        logicbench.staircase_deck([1.6], text)


def staircase_rows(levels, mhz, settled=True):
    start, count, segment = logicbench.TUNE_START_S, logicbench.TUNE_COUNT_S, logicbench.TUNE_SEGMENT_S
    stop = start + count + segment * (len(levels) - 1)
    time = np.arange(0, stop + 1e-12, 5e-12)
    index = np.clip(np.ceil((time - start - count) / segment).astype(int), 0, len(levels) - 1)
    freq = np.asarray(mhz)[index] * 1e6
    phase = 2 * np.pi * np.cumsum(freq) * 5e-12
    vtune = np.asarray(levels)[index] - (0.0 if settled else 0.05)
    return np.column_stack((time, np.sin(phase), time, vtune)).tolist()


def test_staircase_curve_known_answer():
    levels, freq = logicbench.staircase_curve(staircase_rows([0.8, 1.6, 2.4], [1950.0, 1970.0, 1990.0]),
                                              [0.8, 1.6, 2.4])
    assert levels.tolist() == [0.8, 1.6, 2.4]
    assert freq == pytest.approx([1950.0, 1970.0, 1990.0], abs=0.2)


def test_staircase_curve_unsettled_vtune_fails():
    with pytest.raises(logicbench.LogicBenchError, match="vtune held"):
        logicbench.staircase_curve(staircase_rows([1.6], [1970.0], settled=False), [1.6])


def test_staircase_curve_short_run_fails():
    rows = staircase_rows([0.8, 1.6], [1950.0, 1970.0])
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.staircase_curve(rows, [0.8, 1.6, 2.4])


# point runs and Kvco in the plant

def test_point_serves_the_search_and_the_curve_the_loop():
    asked = []

    def full(band):
        asked.append(("full", band))
        return line_curve(band)

    def point(band):
        asked.append(("point", band))
        return 2000.0 - 20.0 * (band - 8) - 0.3

    curves = plant.Curves(full, point=point, point_v=1.59)
    assert curves.frequency(8, 1.5895) == pytest.approx(1999.7)
    assert asked == [("point", 8)]
    assert curves.frequency(8, 1.62) == pytest.approx(2000.6)
    assert asked == [("point", 8), ("full", 8)]
    assert curves.frequency(8, 1.59) == pytest.approx(1999.7)


def test_a_trial_off_the_point_runs_only_its_own_side():
    asked = []

    def side(band, kind):
        asked.append((kind, band))
        return (0.8, 1970.0) if kind == "low" else (2.4, 2030.0)

    curves = plant.Curves(line_curve, point=lambda band: 1999.7, point_v=1.59, side=side)
    assert curves.frequency(8, 1.195) == pytest.approx((1970.0 + 1999.7) / 2)
    assert curves.frequency(8, 0.5) == pytest.approx(1970.0)
    assert asked == [("low", 8)]
    assert curves.frequency(8, 1.995) == pytest.approx((1999.7 + 2030.0) / 2)
    assert asked == [("low", 8), ("high", 8)]
    with pytest.raises(plant.PlantError):
        plant.Curves(line_curve, side=side)


def test_kvco_known_answer():
    def bent(band):
        return [0.8, 1.6, 2.4], [1940.0, 1960.0, 1976.0]

    curves = plant.Curves(bent)
    assert curves.kvco(8, 1.0) == pytest.approx(25.0)
    assert curves.kvco(8, 2.0) == pytest.approx(20.0)
    assert curves.kvco(8, 0.5) == pytest.approx(25.0)
    assert curves.kvco(8, 2.7) == pytest.approx(20.0)


# rail levels beyond the window

WINDOW = [0.8, 1.6, 2.4]


def window_curve(band):
    """line_curve at the window's ends and the preset's level alone."""
    return WINDOW, [2000.0 - 20.0 * (band - 8) + 30.0 * (v - 1.6) for v in WINDOW]


def rail_source(asked, bottom=(0.1, 1970.0), top=(3.2, 2040.0), step=-20.0):
    def rail(band, kind):
        asked.append((kind, band))
        level, mhz = bottom if kind == "bottom" else top
        return level, mhz + step * (band - 8)
    return rail


def test_vtune_beyond_a_window_end_runs_that_rail_once():
    asked = []
    curves = plant.Curves(window_curve, rail=rail_source(asked))
    assert curves.frequency(8, 2.0) == pytest.approx(2012.0)
    assert curves.frequency(8, 0.8) == pytest.approx(1976.0)
    assert asked == []
    assert curves.frequency(8, 2.8) == pytest.approx(2024.0 + 16.0 * 0.4 / 0.8)
    assert curves.frequency(8, 3.0) == pytest.approx(2024.0 + 16.0 * 0.6 / 0.8)
    assert asked == [("top", 8)]
    assert curves.frequency(8, 3.25) == pytest.approx(2040.0)
    assert curves.frequency(8, 0.45) == pytest.approx(1970.0 + 6.0 * 0.35 / 0.7)
    assert asked == [("top", 8), ("bottom", 8)]
    assert curves.curve(8)[0].tolist() == [0.1, 0.8, 1.6, 2.4, 3.2]
    assert curves.kvco(8, 2.9) == pytest.approx(20.0)
    assert curves.frequency(9, 3.0) == pytest.approx(2004.0 + 16.0 * 0.6 / 0.8)
    assert asked[-1] == ("top", 9)


def test_without_a_rail_source_the_curve_holds_its_ends():
    curves = plant.Curves(window_curve)
    assert curves.frequency(8, 3.0) == pytest.approx(2024.0)
    assert curves.frequency(8, 0.2) == pytest.approx(1976.0)


def test_a_search_trial_below_the_low_end_runs_its_side_then_the_rail():
    asked = []

    def side(band, kind):
        asked.append((kind, band))
        return (0.8, 1976.0) if kind == "low" else (2.4, 2024.0)

    curves = plant.Curves(window_curve, point=lambda band: 2000.0, point_v=1.6, side=side,
                          rail=rail_source(asked))
    assert curves.frequency(8, 0.45) == pytest.approx(1970.0 + 6.0 * 0.35 / 0.7)
    assert asked == [("low", 8), ("bottom", 8)]
    assert curves.frequency(8, 1.2) == pytest.approx(1988.0)
    assert asked == [("low", 8), ("bottom", 8)]


def test_loop_toward_a_rail_runs_the_rail_first():
    asked = []
    curves = plant.Curves(window_curve, rail=rail_source(asked))
    model = new_plant(2032.0, curves=curves, rails_v=(0.1, 3.2))
    assert model.locked_vtune() == (pytest.approx(2.8), True)
    assert asked == [("top", 8)]

    model.target_mhz = 2050.0
    assert model.locked_vtune() == (pytest.approx(3.2), False)
    model.target_mhz = 2006.0
    assert model.locked_vtune() == (pytest.approx(1.8), True)
    assert asked == [("top", 8)]


def test_loop_inside_the_window_runs_no_rail():
    asked = []
    model = new_plant(2006.0, curves=plant.Curves(window_curve, rail=rail_source(asked)), rails_v=(0.1, 3.2))
    for _ in range(300):
        model.step(8, False, True, False)
    assert model.vtune == pytest.approx(1.8, abs=1e-3)
    assert asked == []


def test_drive_to_the_top_rail_reads_the_rail_level():
    asked = []
    model = new_plant(2100.0, curves=plant.Curves(window_curve, rail=rail_source(asked)), rails_v=(0.1, 3.2))
    for _ in range(500):
        period, _, hi, _ = model.step(8, False, True, False)
    assert hi and model.vtune == pytest.approx(3.2, abs=1e-3)
    assert period == round(1e9 / 2040.0)
    assert asked == [("top", 8)]


def test_a_blend_toward_a_rail_runs_both_bands_rails():
    asked = []
    curves = plant.Curves(window_curve, rail=rail_source(asked))
    model = new_plant(2030.0, curves=curves, rails_v=(0.1, 3.2))
    model.step(8, False, True, False)
    model.step(7, True, True, False)
    assert 0.0 <= model.share < 1.0
    assert sorted(asked) == [("top", 7), ("top", 8)]


@pytest.mark.parametrize("rail, match", [
    ((2.2, 2040.0), "not beyond"),
    ((3.2, 2020.0), "does not rise"),
    ((3.2, math.nan), "rail"),
])
def test_garbled_rail_fails(rail, match):
    curves = plant.Curves(window_curve, rail=lambda band, kind: rail)
    with pytest.raises(plant.PlantError, match=match):
        curves.frequency(8, 2.8)


def test_a_rail_run_that_fails_fails_the_band():
    def broken(band, kind):
        raise RuntimeError("no oscillation")

    curves = plant.Curves(window_curve, rail=broken)
    assert curves.frequency(8, 2.0) == pytest.approx(2012.0)
    with pytest.raises(plant.PlantError, match="no oscillation"):
        curves.frequency(8, 2.8)
    with pytest.raises(plant.PlantError, match="no oscillation"):
        curves.frequency(8, 2.0)


def test_staircases_add_the_rails(tmp_path):
    decks = logicbench.write_staircases(tmp_path, 1.5921, (0.0931, 3.1812))
    assert {kind: entry["levels"] for kind, entry in decks.items()} == {
        "bottom": [0.0931], "low": [0.8], "preset": [1.5921], "high": [2.4], "top": [3.1812]}
    assert "PWL(0 3.1812\n" in Path(decks["top"]["deck"]).read_text()
    with pytest.raises(logicbench.LogicBenchError, match="enclose"):
        logicbench.write_staircases(tmp_path, 1.5921, (0.0931, 2.3))


def test_plant_settles_with_the_given_settling():
    for tau in (0.2, 0.4):
        model = new_plant(2006.0, settling=lambda band, vtune, target, tau=tau: tau)
        model.step(8, False, False, True)
        steps = int(round(tau * 100))
        for _ in range(steps):
            model.step(8, False, True, False)
        assert model.vtune - 1.6 == pytest.approx(0.2 * (1 - math.exp(-1)), rel=0.02)


def test_cold_start_holds_vtune_until_the_bias_is_on():
    model = new_plant(vtune=0.0)
    for _ in range(5):
        model.step(8, False, False, True, bias_en=False)
    assert model.vtune == 0.0
    for _ in range(100):
        model.step(8, False, False, True)
    assert model.preset_path == "power_on"
    assert model.vtune == pytest.approx(0.75)
    for _ in range(200):
        model.step(8, False, False, True)
    assert model.vtune == pytest.approx(1.6)


def test_preset_joins_its_path_where_vtune_stands():
    model = new_plant(vtune=0.75)
    model.step(8, False, False, True)
    assert model.preset_path == "rise"
    assert model.vtune == pytest.approx(0.75 + 0.015)
    model = new_plant(vtune=2.45)
    model.step(8, False, False, True)
    assert model.preset_path == "fall"
    assert model.vtune == pytest.approx(2.45 - 0.015)


def test_preset_joins_an_overshooting_path_after_its_overshoot():
    paths = {**PATHS, "rise": [[0.0, 0.5, 1.0, 3.0], [0.0, 1.7, 1.4, 1.6]]}
    model = new_plant(vtune=1.5, preset_paths=paths)
    model.step(8, False, False, True)
    assert model.preset_us == pytest.approx(2.0 + 0.01)
    model = new_plant(vtune=1.0, preset_paths=paths)
    model.step(8, False, False, True)
    assert model.preset_us == pytest.approx(1.0 / 1.7 * 0.5 + 0.01)


def test_restart_after_the_loop_takes_a_new_path():
    model = new_plant(2006.0)
    model.step(8, False, True, False)
    assert model.preset_path is None
    model.vtune = 2.45
    model.step(8, False, False, True)
    assert model.preset_path == "fall"


class LockPaths:
    """A filter at rest at the level: vtune reaches 1.6 V in 0.5 us."""

    def __init__(self):
        self.asked = []

    def __call__(self, level):
        self.asked.append(level)
        return [[0.0, 0.5, 1.0], [level, 1.6, 1.6]]


def test_restart_from_lock_takes_the_path_from_its_own_level():
    paths = LockPaths()
    model = new_plant(2006.0, vtune=1.423, lock_path=paths)
    model.step(8, False, False, True)
    assert paths.asked == [1.42]
    assert model.preset_path == "lock 1.42"
    assert model.vtune == pytest.approx(1.42 + 0.18 * 0.01 / 0.5)
    assert model.joins == []
    assert model.lock_starts == [1.42]


def test_restart_from_lock_above_the_preset_level_takes_its_own_path_too():
    paths = LockPaths()
    model = new_plant(vtune=2.45, lock_path=paths)
    model.step(8, False, False, True)
    assert model.preset_path == "lock 2.45"
    assert model.vtune == pytest.approx(2.45 - 0.85 * 0.01 / 0.5)


def test_restart_from_lock_runs_a_level_once():
    paths = LockPaths()
    model = new_plant(2006.0, vtune=1.418, lock_path=paths)
    for vtune in (1.418, 1.423):
        model.step(8, False, True, False)
        model.vtune = vtune
        model.step(8, False, False, True)
    assert paths.asked == [1.42]
    assert model.lock_starts == [1.42, 1.42]


def test_start_with_the_bias_just_on_keeps_the_power_on_path():
    paths = LockPaths()
    model = new_plant(vtune=0.0, lock_path=paths)
    model.step(8, False, False, True, bias_en=False)
    model.step(8, False, False, True)
    assert model.preset_path == "power_on"
    assert paths.asked == []
    assert model.joins == []


def test_start_after_a_reset_from_lock_joins_the_power_on_path_and_says_so():
    paths = LockPaths()
    model = new_plant(vtune=1.5, lock_path=paths)
    model.step(8, False, False, True, bias_en=False)
    model.step(8, False, False, True)
    assert model.preset_path == "power_on"
    assert paths.asked == []
    assert model.joins == [("power_on", 1.5)]


def test_restart_without_lock_paths_joins_and_says_so():
    model = new_plant(vtune=0.75)
    model.step(8, False, False, True)
    assert model.preset_path == "rise"
    assert model.joins == [("rise", 0.75)]


def test_lock_path_starting_off_its_level_fails():
    model = new_plant(vtune=1.42, lock_path=lambda level: [[0.0, 1.0], [level + 0.02, 1.6]])
    with pytest.raises(plant.PlantError, match="starts at"):
        model.step(8, False, False, True)


def test_garbled_lock_path_fails():
    model = new_plant(vtune=1.42, lock_path=lambda level: [[0.1, 1.0], [level, 1.6]])
    with pytest.raises(plant.PlantError, match="lock 1.42"):
        model.step(8, False, False, True)


def test_preset_past_its_path_closes_on_its_level():
    paths = {**PATHS, "fall": [[0.0, 1.0], [3.2, 1.7]]}
    model = new_plant(vtune=1.7, preset_paths=paths, preset_tau_us=1.5)
    for _ in range(151):
        model.step(8, False, False, True)
    assert model.vtune - 1.6 == pytest.approx(0.1 * math.exp(-1), rel=0.01)


def test_pump_with_the_bias_off_fails():
    model = new_plant()
    with pytest.raises(plant.PlantError, match="bias off"):
        model.step(8, False, True, False, bias_en=False)


@pytest.mark.parametrize("change", [
    {"rails_v": (1.7, 2.6)},
    {"rails_v": (0.6, 1.5)},
    {"rails_v": (0.6, math.nan)},
    {"preset_paths": {"rise": PATHS["rise"], "fall": PATHS["fall"]}},
    {"preset_paths": {**PATHS, "rise": [[0.1, 1.0], [0.0, 1.6]]}},
    {"preset_paths": {**PATHS, "rise": [[0.0, 1.0], [0.0]]}},
    {"bank_steps": {"in": STEPS["in"]}},
    {"bank_steps": {**STEPS, "out": [[0.0, 1.0], [0.0, 0.8]]}},
    {"bank_steps": {**STEPS, "in": [[0.0, 0.0], [0.0, 1.0]]}},
])
def test_garbled_plant_parts_fail(change):
    with pytest.raises(plant.PlantError):
        new_plant(**change)


# pump rails

def test_reach_rail_known_answer():
    volts = [2.4, 2.6, 2.8, 3.0]
    assert logicbench.reach_rail(volts, [400.0, 390.0, 300.0, 100.0], 400.0, "top") == pytest.approx(2.9)
    volts = [0.0, 0.2, 0.4, 0.6]
    assert logicbench.reach_rail(volts, [0.0, 100.0, 500.0, 590.0], 600.0, "bottom") == pytest.approx(0.3)


@pytest.mark.parametrize("pull, reference", [
    ([400.0, 390.0, 380.0, 370.0], 400.0),
    ([100.0, 50.0, 30.0, 10.0], 400.0),
    ([400.0, math.nan, 300.0, 100.0], 400.0),
    ([400.0, 390.0, 300.0, 100.0], -1.0),
])
def test_reach_rail_garbled_fails(pull, reference):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.reach_rail([2.4, 2.6, 2.8, 3.0], pull, reference, "top")


def test_pump_rails_take_the_net_pull_at_the_centre():
    figures = {"icp_up_ua": 500.0, "icp_dn_ua": 520.0, "ibleed_ua": 80.0}
    up = [[2.4, 2.4, 420.0], [2.8, 2.8, 420.0], [3.0, 3.0, 0.0]]
    down = [[0.0, 0.0, 0.0], [0.2, 0.2, 600.0], [1.0, 1.0, 600.0]]
    assert logicbench.pump_rails(up, down, figures) == pytest.approx([0.1, 2.9])


def test_dc_pump_deck_sweeps_the_pull_toward_each_rail():
    deck = logicbench.dc_pump_deck((ROOT / "bench" / "pump.sp").read_text())
    assert "pump_compliance.txt" not in deck and "gated_up_ua" not in deck
    assert "dc vout 2.2 $vdv 0.05" in deck and "dc vout 0 1 0.05" in deck
    for name in logicbench.REACH_FILES:
        assert f"wrdata {name} v(out)" in deck


def test_dc_pump_deck_without_the_rail_sweeps_fails():
    text = (ROOT / "bench" / "pump.sp").read_text()
    changed = text.replace("wrdata pump_compliance.txt", "wrdata pump_reach.txt")
    assert changed != text
    with pytest.raises(logicbench.LogicBenchError, match="rail-to-rail"):
        logicbench.dc_pump_deck(changed)


# preset paths

def test_power_on_deck_holds_the_filter_at_zero():
    text = (ROOT / "bench" / "pump_preset.sp").read_text()
    deck = logicbench.power_on_deck(text)
    assert deck.index(logicbench.POWER_ON_IC) < deck.index("\n.tran ")
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.power_on_deck(text.replace(".tran", "* .tran"))


def test_lock_start_deck_holds_every_filter_node_at_the_level():
    text = (ROOT / "bench" / "pump_preset.sp").read_text()
    deck = logicbench.lock_start_deck(text, 1.42)
    start = ".ic v(out)=1.42 v(vtune)=1.42 v(xlf.n1)=1.42 v(xlf.n3)=1.42\n"
    assert deck.index(start) < deck.index("\n.tran ")
    assert "t_50" not in deck and "settle30" not in deck and "preset_settle" not in deck
    assert "preset_vmid_v" in deck and "wrdata pump_preset.txt v(vtune)\nrusage time\n" in deck


@pytest.mark.parametrize("level", [-0.1, 3.4])
def test_lock_start_deck_outside_the_supply_fails(level):
    text = (ROOT / "bench" / "pump_preset.sp").read_text()
    with pytest.raises(logicbench.LogicBenchError, match="outside"):
        logicbench.lock_start_deck(text, level)


def test_lock_start_deck_with_changed_measures_fails():
    text = (ROOT / "bench" / "pump_preset.sp").read_text().replace("meas tran t_30", "meas tran t_35")
    with pytest.raises(logicbench.LogicBenchError, match="t_30"):
        logicbench.lock_start_deck(text, 1.42)


def test_lock_start_path_reads_from_time_zero():
    rows = [[0.0, 1.42], [0.05e-6, 1.58], [0.1e-6, 1.6]]
    time_us, vtune = logicbench.preset_path(rows, start_s=0.0)
    assert time_us[:2] == pytest.approx([0.0, 0.01])
    assert vtune[0] == pytest.approx(1.42)
    assert vtune[-1] == pytest.approx(1.6)


def test_preset_path_known_answer():
    rows = [[0.0, 0.0], [0.2e-6, 0.0], [0.25e-6, 0.5], [0.4e-6, 0.8]]
    time_us, vtune = logicbench.preset_path(rows)
    assert time_us == pytest.approx([0.0, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06, 0.07, 0.08, 0.09, 0.1,
                                     0.11, 0.12, 0.13, 0.14, 0.15, 0.16, 0.17, 0.18, 0.19, 0.2])
    assert vtune[:6] == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4, 0.5])
    assert vtune[-1] == pytest.approx(0.8)


def test_path_settled_known_answer():
    path = [[0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.7, 1.5, 1.58, 1.6]]
    assert logicbench.path_settled_us(path, 1.6, 0.05) == pytest.approx(2.625)
    assert logicbench.path_settled_us([[0.0, 1.0, 2.0], [3.2, 1.7, 1.6]], 1.6, 0.05) == pytest.approx(1.5)
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.path_settled_us([[0.0, 1.0], [0.0, 1.0]], 1.6, 0.05)


@pytest.mark.parametrize("rows", [
    [[0.0, 0.0], [0.1e-6, 0.0], [0.15e-6, 0.5]],
    [[0.0, 0.0], [0.2e-6, math.nan], [0.4e-6, 0.5]],
    [[0.0, 0.0], [0.3e-6, 0.0], [0.2e-6, 0.5]],
    [[0.0, 0.0, 1.0], [0.3e-6, 0.0, 1.0], [0.4e-6, 0.5, 1.0]],
])
def test_preset_path_garbled_fails(rows):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.preset_path(rows)


# bank steps

def test_bank_steps_known_answer():
    record = {"in": {"time_us": [0.0, 1.0, 2.0], "fraction": [0.0, 0.6, 1.0]},
              "out": {"time_us": [0.0, 4.0, 5.0, 6.0], "fraction": [0.0, 0.0, 0.5, 1.0]}}
    steps = logicbench.bank_steps(record)
    assert steps["out"] == [[0.0, 4.0, 5.0, 6.0], [0.0, 0.0, 0.5, 1.0]]
    assert logicbench.step_time_us(steps["in"], 0.3) == pytest.approx(0.5)
    assert logicbench.step_time_us(steps["out"], 0.1) == pytest.approx(4.2)


@pytest.mark.parametrize("record", [
    {"in": {"time_us": [0.0, 1.0, 2.0], "fraction": [0.0, 0.6, 1.0]}},
    {"in": {"time_us": [0.0, 1.0, 2.0], "fraction": [0.0, 0.6, 0.9]},
     "out": {"time_us": [0.0, 1.0, 2.0], "fraction": [0.0, 0.6, 1.0]}},
    {"in": {"time_us": [0.5, 1.0, 2.0], "fraction": [0.0, 0.6, 1.0]},
     "out": {"time_us": [0.0, 1.0, 2.0], "fraction": [0.0, 0.6, 1.0]}},
    {"in": {"time_us": [0.0, 1.0], "fraction": [0.0, 1.0]},
     "out": {"time_us": [0.0, 1.0, 2.0], "fraction": [0.0, 0.6, 1.0]}},
])
def test_bank_steps_garbled_fail(record):
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.bank_steps(record)


# pump sweeps without the pulse transient

def test_dc_pump_deck_drops_the_transient_and_narrows_the_sweeps():
    text = (ROOT / "bench" / "pump.sp").read_text()
    deck = logicbench.dc_pump_deck(text)
    assert "\ntran " not in deck and "pulse_up_2ns_ns" not in deck
    assert deck.count("dc vout 1.5 1.7 0.05") == 3 and "0.55 2.65" not in deck
    assert "let icp_up_ua = iup[2]" in deck and "[21]" not in deck
    assert 'echo "offset_ns = $&offset"' in deck and deck.endswith(".endc\n.end\n")


def test_dc_pump_deck_off_grid_centre_fails():
    with pytest.raises(logicbench.LogicBenchError, match="centre"):
        logicbench.dc_pump_deck((ROOT / "bench" / "pump.sp").read_text(), low=1.52)


@pytest.mark.parametrize("old, new", [("\ntran 5p", "\n* tran 5p"), ("iup[21]", "iup[20]"),
                                      ("dc vout 0.55 2.65 0.05\nalter vupl", "dc vout 0.5 2.65 0.05\nalter vupl")])
def test_dc_pump_deck_fails_on_a_changed_bench(old, new):
    text = (ROOT / "bench" / "pump.sp").read_text()
    assert old in text
    with pytest.raises(logicbench.LogicBenchError):
        logicbench.dc_pump_deck(text.replace(old, new, 1))
