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


def new_plant(target_mhz=2000.0, **changes):
    settings = dict(curves=plant.Curves(line_curve), thresholds=THRESHOLDS, window_ns=(-0.4, 3.6),
                    offset_ns=1.6)
    settings.update(changes)
    model = plant.Plant(**settings)
    model.target_mhz = target_mhz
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


def test_slewed_band_step_takes_the_bank_step_time():
    model = new_plant(bank_step_us=1.0)
    model.step(8, True, False, True)
    model.step(7, True, False, True)
    assert model.share == pytest.approx(0.01)
    for _ in range(99):
        model.step(7, True, False, True)
    assert model.share == pytest.approx(1.0)
    assert float(model.frequency(1.6)) == pytest.approx(2020.0)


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
