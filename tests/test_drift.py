import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from convclock import coldstart, drift, mash, spice

CASE = Path(__file__).parent / "cases" / "fitted_tt_madeup_bank_step.json"
LEVELS = [0.6, 0.8, 1.2, 1.6, 2.0, 2.4]
TRACKER = drift.Tracker(hold_cycles=16, settle_cycles=100, wait_bits=16, hold_off_bits=17,
                        reset_wait_cycles=16384)


def compliance(table, vdd=3.3):
    """A made-up rail-to-rail sweep shaped like the pump bench's: flat from 0.3 to 2.8 V,
    down and bleed falling to nothing at 0 V and up at vdd."""
    pump = table["pump"]
    volts = np.linspace(0.0, vdd, 67)
    return {"vout_v": list(volts),
            "up_a": list(pump["icp_up_a"] * np.clip((vdd - volts) / 0.5, 0, 1)),
            "dn_a": list(pump["icp_dn_a"] * np.clip(volts / 0.3, 0, 1)),
            "bleed_a": list(pump["ibleed_a"] * np.clip(volts / 0.2, 0, 1))}


def case():
    table = json.loads(CASE.read_text())
    table["pump"]["compliance"] = compliance(table)
    return table


def curves_table(base, step=24.0, kvco=30.0, per_c=0.0, temps=(-40, 27, 125)):
    """Band b makes base - step*b + kvco*(v - 1.6) + per_c*(T + 40) MHz."""
    return {f"{t:g}": {str(b): [base - step * b + kvco * (v - 1.6) + per_c * (t + 40) for v in LEVELS]
                       for b in range(16)} for t in temps}


def ramp_wave(delay_us, rise_us, end_us):
    rise_us = max(rise_us, 0.001)
    return {"time_us": [0.0, delay_us, delay_us + rise_us, end_us], "fraction": [0.0, 0.0, 1.0, 1.0]}


def bank_table(rise_us=8.0, swing_us=40.0):
    entry = {"in": ramp_wave(5.0, rise_us, swing_us), "out": ramp_wave(5.0, rise_us, swing_us),
             "step_mhz": 24.0, "gate_swing_us": swing_us, "rise_10_90_us": max(0.8 * rise_us, 0.001)}
    return {"-40": copy.deepcopy(entry), "125": copy.deepcopy(entry)}


def fitted(base=2100.0, per_c=0.0, step=24.0, rise_us=8.0):
    table = case()
    table["vco"]["frequency_mhz"] = curves_table(base, step, per_c=per_c)
    table["vco"]["bank_step"] = bank_table(rise_us)
    return table


def run_ramp(table, word, band=None, back=True, wait=TRACKER.reset_wait_cycles):
    curves = drift.Curves(table)
    bank = drift.BankStep(table)
    if band is None:
        band = drift.start_band(table, curves, word)
    return drift.ramp(curves, drift.Thresholds.from_fitted(table), TRACKER, bank,
                      word * 100.0, band, wait, back=back)


# tracker on the quasi-static ramp

def test_flat_curve_never_steps():
    path = run_ramp(fitted(), 20.0)
    assert path.events == [] and path.lost is None
    assert np.ptp(path.vtune_v) < 1e-9


def test_falling_curve_steps_once_to_a_faster_band():
    # 30 MHz down over the ramp: vtune rises from 1.467 V and trips hi_set near 115 C
    table = fitted(per_c=-30.0 / 165)
    path = run_ramp(table, 20.0, back=False)
    assert path.band[0] == 4
    assert len(path.events) == 1
    event = path.events[0]
    assert (event.band_from, event.band_to, event.direction) == (4, 3, "out")
    hi_set = table["wincmp"]["hi_set_v"]
    expected = -40 + (hi_set - (1.6 - 4 / 30)) * 30 / (30 / 165)
    assert event.temp_c == pytest.approx(expected, abs=0.5)
    # the step takes 24 MHz off and the drift to 125 C adds its share back
    assert path.vtune_v[-1] == pytest.approx(hi_set - 24 / 30 + (125 - event.temp_c) / 165, abs=0.01)


def test_rising_curve_steps_once_to_a_slower_band():
    table = fitted(base=2100.0 - 20.0, per_c=30.0 / 165)
    path = run_ramp(table, 20.0, back=False)
    assert path.band[0] == 3
    assert [(e.band_from, e.band_to, e.direction) for e in path.events] == [(3, 4, "in")]


def test_round_trip_steps_back():
    path = run_ramp(fitted(per_c=-30.0 / 165), 20.0)
    assert [(e.band_from, e.band_to) for e in path.events] == [(4, 3), (3, 4)]
    assert path.band[-1] == 4


def test_saturation_at_band_15():
    # band 15 starts at 1.6 V and speeds up with heat until lo asks for a slower band
    table = fitted(base=1951.0 + 24 * 15, per_c=30.0 / 165)
    path = run_ramp(table, 19.5)
    assert path.band[0] == 15
    assert path.events and all(e.range_error for e in path.events)
    assert all(e.direction == "in" for e in path.events)
    assert set(path.band) == {15}


def test_saturation_at_band_0():
    table = fitted(base=2040.0, per_c=-40.0 / 165)
    path = run_ramp(table, 20.5, band=0)
    assert path.events and all(e.range_error and e.direction == "out" for e in path.events)
    assert set(path.band) == {0}


def test_out_of_reach_counts_slips():
    table = fitted(base=1951.0 + 24 * 15, per_c=300.0 / 165)
    path = run_ramp(table, 19.5)
    assert path.lost is not None and path.slips >= 1


def test_tracker_waits_out_the_hold_off():
    # two units of drift: the second step comes only after the wait
    table = fitted(per_c=-60.0 / 165)
    path = run_ramp(table, 20.0, back=False)
    assert [e.band_to for e in path.events] == [3, 2]
    gap = path.events[1].time_s - path.events[0].time_s
    assert gap >= TRACKER.hold_off(16384) * drift.T_REF


@pytest.mark.parametrize("wait", [16384, 4000])
def test_tracker_looks_again_once_the_wait_is_over(wait):
    # equal bands, so hi stays set after each step and the steps come one hold-off apart
    table = fitted(base=2000.0, step=0.0, per_c=-30.0 / 165)
    path = run_ramp(table, 20.0, band=8, back=False, wait=wait)
    assert [e.band_from for e in path.events[:3]] == [8, 7, 6]
    gaps = np.diff([e.time_s for e in path.events])
    expected = (TRACKER.hold_off(wait) + TRACKER.fire_cycles) * drift.T_REF
    assert gaps == pytest.approx(np.full(gaps.size, expected), abs=drift.GRID_S)


# the loop through a step

def step_deviation(rise_us, direction="out"):
    table = fitted(step=25.0, rise_us=rise_us)
    curves = drift.Curves(table)
    bank = drift.BankStep(table)
    hi = table["wincmp"]["hi_set_v"]
    if direction == "out":
        event = drift.Event(0.0, 27.0, 4, 3, hi, "out")
    else:
        event = drift.Event(0.0, 27.0, 4, 5, table["wincmp"]["lo_set_v"], "in")
    target = curves.frequency(curves.rows(27.0)[4], event.vtune_v)
    return drift.step_run(table, curves, bank, event, target / 100.0, target)


def test_unslewed_step_gives_more_phase_error_than_slewed():
    unslewed = step_deviation(0.0)
    slewed = step_deviation(8.0)
    assert not unslewed.slipped and not slewed.slipped
    assert unslewed.step_mhz == pytest.approx(25.0)
    assert unslewed.deviation_s > 1.5 * slewed.deviation_s
    assert 2.0e-9 < unslewed.deviation_s < 5.0e-9
    assert 0.8e-9 < slewed.deviation_s < 2.0e-9


def test_step_moves_the_divider_the_right_way():
    # a faster VCO brings the divider edge earlier, a slower one later
    out = step_deviation(0.0, "out")
    into = step_deviation(0.0, "in")
    assert out.step_mhz > 0 > into.step_mhz
    after = slice(np.searchsorted(out.time_s, 0.2e-6), np.searchsorted(out.time_s, 1e-6))
    assert np.mean(out.error_s[after]) < -1e-9
    after = slice(np.searchsorted(into.time_s, 0.2e-6), np.searchsorted(into.time_s, 1e-6))
    assert np.mean(into.error_s[after]) > 1e-9


def test_frequency_offset_moves_vtune_by_its_size_over_kvco():
    table = case()
    loop = drift.loop_at(table, 30.0, 1.6, 20.0)
    cycles = 6000
    _, still, _ = drift.locked_run(loop, np.full(cycles, 20.0), np.zeros(cycles))
    _, vtune, slipped = drift.locked_run(loop, np.full(cycles, 20.0), np.full(cycles, 3e6))
    assert not slipped
    assert vtune[-1] - still[-1] == pytest.approx(-0.1, rel=0.02)


def result(word, slips, error):
    return drift.WordResult(word, None, [], 0.0, 0.0, error, slips, 0)


def test_worst_word_either_order():
    a, b = result(19.5, 0, 2e-9), result(20.5, 0, 1e-9)
    assert drift.worst([a, b]) is a and drift.worst([b, a]) is a
    c = result(20.5, 1, 1e-9)
    assert drift.worst([a, c]) is c and drift.worst([c, a]) is c


def test_swing_rounds_up_to_reference_cycles():
    table = fitted()
    table["vco"]["bank_step"]["125"]["gate_swing_us"] = 154.0
    assert drift.BankStep(table).swing_cycles() == 15400
    table["vco"]["bank_step"]["125"]["gate_swing_us"] = 154.001
    assert drift.BankStep(table).swing_cycles() == 15401


def test_wait_must_fit_the_register():
    narrow = drift.Tracker(16, 100, wait_bits=12, hold_off_bits=13, reset_wait_cycles=4000)
    assert narrow.hold_off(4000) == 4100
    with pytest.raises(drift.DriftError, match="12-bit bank_wait"):
        narrow.hold_off(15400)


def test_bank_step_temperature_interpolation():
    table = fitted()
    table["vco"]["bank_step"]["125"]["out"] = ramp_wave(15.0, 8.0, 40.0)
    bank = drift.BankStep(table)
    assert bank.fraction("out", -40.0, 9e-6) == pytest.approx(0.5)
    assert bank.fraction("out", 125.0, 9e-6) == pytest.approx(0.0)
    assert bank.fraction("out", 42.5, 9e-6) == pytest.approx(0.25)


def test_curves_interpolate_between_bench_temperatures():
    table = fitted(per_c=1.0)
    curves = drift.Curves(table)
    assert curves.frequency(curves.rows(-40.0)[0], 1.6) == pytest.approx(2100.0)
    assert curves.frequency(curves.rows(76.0)[0], 1.6) == pytest.approx(2216.0)


# missing or garbled input

def test_missing_bank_step_fails_where_the_ramp_steps():
    table = fitted(per_c=-30.0 / 165)
    del table["vco"]["bank_step"]
    with pytest.raises(spice.SimulationError, match="bank_step"):
        drift.figures(table, words=(20.0,))


def test_missing_bank_step_stands_where_no_step_is_taken():
    table = fitted()
    del table["vco"]["bank_step"]
    figures, results, lines = drift.figures(table, words=(20.0,), edges=False)
    assert figures["drift_bank_steps"] == 0 and figures["drift_cycle_slips"] == 0
    assert figures["drift_bank_wait_cycles"] == 16384 and "drift_wait_margin" not in figures
    assert any("no bank step" in line for line in lines)
    with_step = fitted()
    assert drift.figures(with_step, words=(20.0,), edges=False)[0]["drift_phase_error_ns"] == \
        pytest.approx(figures["drift_phase_error_ns"])


def test_empty_bank_step_is_garbled_not_missing():
    table = fitted()
    table["vco"]["bank_step"] = {}
    with pytest.raises(spice.SimulationError, match="bank_step"):
        drift.figures(table, words=(20.0,))


@pytest.mark.parametrize("change", [
    lambda s: s["-40"].pop("in"),
    lambda s: s.pop("125"),
    lambda s: s["-40"]["in"].update(fraction=[0.0, 0.0, 0.5, 0.5]),
    lambda s: s["-40"]["in"].update(time_us=[0.0, 5.0, 4.0, 40.0]),
    lambda s: s["-40"]["in"].update(fraction=[0.0, float("nan"), 1.0, 1.0]),
    lambda s: s["-40"]["in"].update(fraction=["0", "x", "1", "1"]),
    lambda s: s["-40"]["in"].update(fraction=[0.0, 1.0]),
    lambda s: s["125"].update(gate_swing_us=None),
    lambda s: s["125"].update(gate_swing_us=-3.0),
])
def test_garbled_bank_step_fails(change):
    table = fitted()
    change(table["vco"]["bank_step"])
    with pytest.raises(spice.SimulationError):
        drift.BankStep(table)


@pytest.mark.parametrize("change", [
    lambda t: t.pop("wincmp"),
    lambda t: t["wincmp"].update(hi_set_v=0.5),
    lambda t: t["wincmp"].update(lo_set_v="low"),
])
def test_garbled_thresholds_fail(change):
    table = fitted()
    change(table)
    with pytest.raises(spice.SimulationError):
        drift.Thresholds.from_fitted(table)


@pytest.mark.parametrize("change", [
    lambda f: f.pop("125"),
    lambda f: f["27"].pop("3"),
    lambda f: f["27"]["3"].reverse(),
    lambda f: f["27"]["3"].__setitem__(2, float("inf")),
    lambda f: f.update({"hot": f["125"]}),
])
def test_garbled_curves_fail(change):
    table = fitted()
    change(table["vco"]["frequency_mhz"])
    with pytest.raises(spice.SimulationError):
        drift.Curves(table)


# RTL parameters

TRACKER_TEXT = """module tracker #(
    parameter int HOLD_CYCLES   = 7,
    parameter int SETTLE_CYCLES = 30
) (
    input  logic [13:0] bank_wait
);
  logic [14:0] hold_off;
endmodule
"""


REGS_TEXT = """  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      bank_wait     <= 16'd4096;
    end else begin
      case (address)
        BANK_WAIT: bank_wait <= write_data[15:0];
      endcase
    end
  end
"""


def rtl_folder(folder, tracker=TRACKER_TEXT, top="  tracker drift_tracker (.clk_ref);\n", regs=REGS_TEXT):
    (folder / "tracker.sv").write_text(tracker)
    (folder / "convclock_logic.sv").write_text(top)
    if regs is not None:
        (folder / "regs.sv").write_text(regs)
    return folder


def test_tracker_timing_from_the_rtl(tmp_path):
    assert drift.Tracker.from_rtl(rtl_folder(tmp_path)) == drift.Tracker(7, 30, 14, 15, 4096)


def test_tracker_timing_from_the_project_rtl():
    tracker = drift.Tracker.from_rtl()
    assert tracker.hold_cycles > 0 and tracker.settle_cycles > 0 and tracker.wait_bits >= 12
    assert tracker.reset_wait_cycles == 16384
    assert tracker.hold_off(tracker.reset_wait_cycles) == 16384 + tracker.settle_cycles


@pytest.mark.parametrize("regs, match", [
    (None, "can't read bank_wait's reset value: no register file"),
    (REGS_TEXT.replace("16'd4096", "16'h1000"), "can't read bank_wait's reset value: regs.sv: 0 reset values"),
    (REGS_TEXT.replace("16'd4096", "4096"), "0 reset values of bank_wait, want 1; want exactly one"),
    (REGS_TEXT.replace("      bank_wait     <= 16'd4096;\n", ""), "0 reset values"),
    (REGS_TEXT + "      bank_wait <= 16'd0;\n", "2 reset values"),
    (REGS_TEXT.replace("16'd4096", "16'd16384"), "resets bank_wait to 16384: .* the tracker's 14-bit bank_wait"),
    (REGS_TEXT.replace("16'd4096", "16'd0"), "resets bank_wait to 0: a bank wait of 0 cycles"),
])
def test_unreadable_reset_wait_fails(tmp_path, regs, match):
    folder = rtl_folder(tmp_path, regs=regs)
    with pytest.raises(drift.DriftError, match=match):
        drift.Tracker.from_rtl(folder)


def test_unreadable_reset_wait_stops_the_drift_command(tmp_path, monkeypatch, capsys):
    path = tmp_path / "fitted.json"
    path.write_text(json.dumps(fitted()))

    def unreadable(path):
        raise drift.bankstep_measure.MeasureError("regs.sv: 0 reset values of bank_wait, want 1")

    monkeypatch.setattr(drift.bankstep_measure, "reset_wait", unreadable)
    assert drift.main(["drift", "--corner", "tt", "--fitted", str(path)]) == 1
    captured = capsys.readouterr()
    assert "drift: can't read bank_wait's reset value" in captured.err
    assert "drift_phase_error_ns" not in captured.out


def test_overridden_parameters_fail(tmp_path):
    folder = rtl_folder(tmp_path, top="  tracker #(.HOLD_CYCLES(4)) drift_tracker (.clk_ref);\n")
    with pytest.raises(drift.DriftError, match="overrides"):
        drift.Tracker.from_rtl(folder)


def test_missing_rtl_parameter_fails(tmp_path):
    folder = rtl_folder(tmp_path, tracker=TRACKER_TEXT.replace("HOLD_CYCLES", "HOLD"), top="")
    with pytest.raises(drift.DriftError, match="HOLD_CYCLES"):
        drift.Tracker.from_rtl(folder)


def test_figures_take_the_reset_wait_and_print_it_beside_the_swing(monkeypatch):
    # swing 40 us at both ends, so 4000 cycles against 16384 + 100
    table = fitted(per_c=-30.0 / 165)
    waits = []
    ramp = drift.ramp

    def watched(*args, **kwargs):
        waits.append(args[6])
        return ramp(*args, **kwargs)

    monkeypatch.setattr(drift, "ramp", watched)
    figures, results, lines = drift.figures(table, words=(20.0,), edges=False)
    assert waits == [16384]
    assert figures["drift_bank_wait_cycles"] == 16384
    assert figures["drift_hold_off_cycles"] == 16484
    assert figures["drift_bank_swing_cycles"] == 4000
    assert figures["drift_wait_margin_cycles"] == 12484
    assert figures["drift_wait_margin"] == pytest.approx(12484 / 4000)
    assert len(results) == 1 and results[0].steps
    (line,) = [line for line in lines if line.startswith("# drift bank_wait")]
    assert "16384 cycles, its reset value in rtl/regs.sv" in line
    assert "100 settle cycles: a hold-off of 16484 cycles" in line
    assert "gate swing of 4000 cycles (40 us), a margin of 12484 cycles (3.12 of the swing)" in line


# cold start

def test_target_count():
    assert [coldstart.target_count(w) for w in (19.5, 20.0, 20.5)] == [624, 640, 656]
    assert coldstart.band_count(2000.0, 128) == 640
    assert coldstart.band_count(1999.99, 128) == 639


@pytest.mark.parametrize("target, band", [(672, 6), (674, 5)])
def test_search_keeps_the_nearer_of_two(target, band):
    # band 5 counts 675, band 6 counts 670
    picked, trials = coldstart.search(lambda b: 700 - 5 * b, target)
    assert picked == band
    assert len(trials) == 4


def test_search_ends_of_the_range():
    picked, trials = coldstart.search(lambda b: 500 - 5 * b, 640)
    assert picked == 0 and trials[-1][0] == 0 and len(trials) == 5
    picked, _ = coldstart.search(lambda b: 800 - 5 * b, 640)
    assert picked == 15


def test_detect_needs_good_cycles_in_a_row():
    thresholds = drift.Thresholds(0.78, 0.82, 2.41, 2.39)
    window = (-0.5e-9, 4e-9)
    error = np.full(200, 1.6e-9)
    vtune = np.full(200, 1.6)
    assert coldstart.detect(error, vtune, window, thresholds, 64, 4) == 63
    error[50] = 5e-9
    assert coldstart.detect(error, vtune, window, thresholds, 64, 4) == 114
    vtune[60] = 0.7
    assert coldstart.detect(error, vtune, window, thresholds, 64, 4) == 124


def test_detect_drops_lock_after_bad_cycles_only():
    thresholds = drift.Thresholds(0.78, 0.82, 2.41, 2.39)
    window = (-0.5e-9, 4e-9)
    error = np.full(300, 1.6e-9)
    vtune = np.full(300, 1.6)
    error[100:103] = 5e-9
    vtune[150:160] = 2.5
    assert coldstart.detect(error, vtune, window, thresholds, 64, 4) == 63
    # lost at 103; hi holds the count back until vtune falls below hi_clear at 160
    error[100:104] = 5e-9
    assert coldstart.detect(error, vtune, window, thresholds, 64, 4) == 223
    error[-3:] = 5e-9
    assert coldstart.detect(error, vtune, window, thresholds, 64, 4) == 223
    error[-4:] = 5e-9
    assert coldstart.detect(error, vtune, window, thresholds, 64, 4) is None


def test_cold_start_timeline():
    table = fitted()
    results, sequencer = coldstart.cold_start(table, (20.0,))
    (start,) = results
    assert start.band == 4 and start.locked
    assert start.closed_cycles == 1 + sequencer.bias_cycles + 4 * sequencer.trial_cycles
    assert start.lock_cycles >= sequencer.good_cycles + drift.SYNC_CYCLES


def test_cold_start_needs_the_bias_bench():
    table = fitted()
    del table["bias"]
    with pytest.raises(spice.SimulationError, match="bias"):
        coldstart.cold_start(table, (20.0,))


# the search against the RTL

RTL_BUILD = spice.ROOT / "build" / "rtl"


@pytest.fixture(scope="module")
def seq_bench():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the sequencer comparison")
    RTL_BUILD.mkdir(parents=True, exist_ok=True)
    target = RTL_BUILD / "tb_seq_search.vvp"
    sources = [spice.ROOT / "tests" / "rtl" / "tb_seq_search.sv", drift.RTL / "seq.sv",
               drift.RTL / "search_count.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(s) for s in sources], check=True)
    return target


def rtl_search(bench, tmp_path, word, bands_mhz):
    table = tmp_path / "bands.txt"
    table.write_text("\n".join(f"{f:.6f}" for f in bands_mhz) + "\n")
    integer, fraction = mash.word_code(word)
    code = (integer << mash.FRACTION_BITS) | fraction
    done = subprocess.run(["vvp", "-n", str(bench), f"+word={code}", f"+bands={table}"],
                          capture_output=True, text=True, timeout=120, check=True)
    trials = [tuple(map(int, m)) for m in re.findall(r"^trial (\d+) (\d+)$", done.stdout, re.M)]
    picked = re.findall(r"^picked (\d+) after (\d+)$", done.stdout, re.M)
    assert len(picked) == 1, done.stdout
    closed = re.findall(r"^closed (\d+) cycles after the pick, slow 1, preset 0$", done.stdout, re.M)
    assert len(closed) == 1, done.stdout
    # the picked band gets the search's settling time through bankdrv's bypass
    assert int(closed[0]) == coldstart.Sequencer.from_rtl().settle_cycles
    return trials, int(picked[0][0]), int(picked[0][1])


@pytest.mark.parametrize("word, base", [
    (20.0, 2100.0),  # band 4 nearer than band 5
    (20.0, 2112.0),  # band 5 nearer than band 4
    (19.5, 2100.0),
    (20.5, 2030.0),  # no band fast enough: band 0 last
    (19.5, 2400.0),  # every band fast enough: band 15
])
def test_search_follows_the_rtl(seq_bench, tmp_path, word, base):
    bands = [base - 24.0 * b for b in range(16)]
    trials, picked, cycles = rtl_search(seq_bench, tmp_path, word, bands)
    counts = dict(trials)
    band, python_trials = coldstart.search(lambda b: counts[b], coldstart.target_count(word))
    assert python_trials == trials
    assert band == picked
    sequencer = coldstart.Sequencer.from_rtl()
    assert cycles == 1 + sequencer.bias_cycles + len(trials) * sequencer.trial_cycles
    # the measured count is that of the model or one more, by the count window's phase
    for b, count in trials:
        assert count - coldstart.band_count(bands[b], sequencer.count_cycles) in (0, 1)


def test_ramp_with_steps_end_to_end():
    # a band set that loses 30 MHz over the ramp: one step out on the way up, one in on the way back
    table = fitted(per_c=-30.0 / 165)
    figures, results, lines = drift.figures(table, words=(20.0,), edges=False)
    (word,) = results
    assert [(s.event.direction, s.event.band_from, s.event.band_to) for s in word.steps] == \
        [("out", 4, 3), ("in", 3, 4)]
    assert figures["drift_cycle_slips"] == 0
    assert figures["drift_bank_steps"] == 2
    assert max(s.deviation_s for s in word.steps) > word.quiet_s
    assert figures["drift_phase_error_ns"] == pytest.approx(word.phase_error_s * 1e9)
    assert 0.7 < figures["drift_phase_error_ns"] < 2.0
    assert any("4->3" in line for line in lines)


def test_step_into_a_band_that_cannot_reach_slips():
    table = fitted(step=24.0)
    table["vco"]["frequency_mhz"]["27"]["3"] = [f + 200.0 for f in table["vco"]["frequency_mhz"]["27"]["3"]]
    curves = drift.Curves(table)
    event = drift.Event(0.0, 27.0, 4, 3, table["wincmp"]["hi_set_v"], "out")
    step = drift.step_run(table, curves, drift.BankStep(table), event, 20.0, 2000.0)
    assert step.slipped and step.deviation_s == drift.T_REF


# ramps from the comparators' levels

def drifting(per_c_low, per_c_high, base=2100.0):
    """Curves whose drift is per_c_low at the window's low end and per_c_high at its top."""
    table = fitted(base=base)
    for temp, bands in table["vco"]["frequency_mhz"].items():
        for band, freqs in bands.items():
            bands[band] = [f + (float(temp) + 40) * (per_c_low + (per_c_high - per_c_low) * (v - 0.6) / 1.8)
                           for f, v in zip(freqs, LEVELS)]
    return table


def test_edge_starts_pick_the_largest_step_in_range_and_the_leg_toward_the_level():
    table = drifting(0.01, -0.03)
    table["vco"]["frequency_mhz"] = {t: {b: [f - 0.5 * int(b) ** 2 for f in row] for b, row in bands.items()}
                                     for t, bands in table["vco"]["frequency_mhz"].items()}
    curves = drift.Curves(table)
    thresholds = drift.Thresholds.from_fitted(table)
    hi, lo = drift.edge_starts(curves, thresholds)
    assert hi.vtune_v == pytest.approx(thresholds.hi_set_v - drift.EDGE_INSIDE_V)
    assert lo.vtune_v == pytest.approx(thresholds.lo_set_v + drift.EDGE_INSIDE_V)
    for start in (hi, lo):
        assert 19.5 <= start.word <= 20.5
        # the frequency at the top falls with temperature, at the bottom it rises
        assert start.start_c == drift.TEMP_LOW
    assert hi.neighbour == hi.band - 1 and lo.neighbour == lo.band + 1
    # with steps that grow with the band, the slowest band in range wins
    in_range = [b for b in curves.bands if b >= 1 and 19.5 <= curves.frequency(curves.rows(-40.0)[b], hi.vtune_v) / 100 <= 20.5]
    assert hi.band == max(in_range)


def test_edge_start_runs_the_ramp_from_the_end_that_moves_toward_the_level():
    table = drifting(-0.01, 0.03)
    hi, lo = drift.edge_starts(drift.Curves(table), drift.Thresholds.from_fitted(table))
    assert hi.start_c == drift.TEMP_HIGH and lo.start_c == drift.TEMP_HIGH


def test_edge_ramps_step_both_ways():
    table = drifting(0.01, -0.03)
    figures, results, lines = drift.figures(table, words=(20.0,))
    assert figures["drift_hi_steps"] >= 1 and figures["drift_lo_steps"] >= 1
    edges = {r.edge.edge: r for r in results if r.edge is not None}
    assert edges["hi"].steps[0].event.direction == "out"
    assert edges["lo"].steps[0].event.direction == "in"
    assert figures["drift_bank_steps"] == sum(len(r.steps) for r in results)
    assert figures["drift_phase_error_ns"] == pytest.approx(max(r.phase_error_s for r in results) * 1e9)
    assert any("from the hi comparator's level" in line for line in lines)


def test_an_edge_ramp_that_takes_no_step_fails():
    with pytest.raises(spice.SimulationError, match="took no bank step|no band makes"):
        drift.figures(fitted(), words=(20.0,))


def test_no_band_in_the_word_range_at_a_level_fails():
    table = drifting(0.01, -0.03, base=2600.0)
    with pytest.raises(spice.SimulationError, match="no band makes a word"):
        drift.edge_starts(drift.Curves(table), drift.Thresholds.from_fitted(table))


# the measured pump from the fitted parameters

def test_measured_pump_from_the_fitted_parameters():
    table = case()
    pump = drift.fitted_loop.measured_pump(table)
    assert pump.vdd == table["corner"]["vdd"]
    assert pump.currents(1.6) == pytest.approx((table["pump"]["icp_up_a"], table["pump"]["icp_dn_a"],
                                                table["pump"]["ibleed_a"]))
    loop = drift.loop_at(table, 30.0, 2.2, 20.0)
    assert loop.pump is not None and loop.vtune_lock == 2.2
    assert drift.loop_at(table, 30.0, 2.2, 20.0, start=2.0).vtune_lock == 2.0


def test_missing_compliance_is_a_clear_error():
    table = case()
    del table["pump"]["compliance"]
    with pytest.raises(drift.ModelError, match="no pump/compliance.*run the blocks bench"):
        drift.loop_at(table, 30.0, 1.6, 20.0)
    with pytest.raises(drift.ModelError, match="no pump/compliance"):
        coldstart.cold_start(table, (20.0,))


@pytest.mark.parametrize("change, match", [
    (lambda c: c.pop("dn_a"), "no dn_a"),
    (lambda c: c.update(vout_v=c["vout_v"][::-1]), "vout must rise"),
    (lambda c: c.update(vout_v=[v * 0.5 for v in c["vout_v"]]), "not 0 to 3.3 V"),
])
def test_garbled_compliance_fails(change, match):
    table = case()
    change(table["pump"]["compliance"])
    with pytest.raises(drift.ModelError, match=match):
        drift.fitted_loop.measured_pump(table)


def test_cold_start_keeps_the_nodes_within_the_supplies():
    figures, results, lines = coldstart.figures(fitted(), (20.0,))
    assert 0.0 <= figures["lock_node_min_v"] <= figures["lock_vtune_min_v"]
    assert figures["lock_vtune_max_v"] <= figures["lock_node_max_v"] <= 3.3
    (start,) = results
    assert start.node_range_v == (figures["lock_node_min_v"], figures["lock_node_max_v"])
    assert any("word 20: " in line and "filter nodes" in line for line in lines)


def test_model_command_reads_the_fractional_spur_at_its_word(monkeypatch):
    asked = []

    def stand_in(fitted, words, **kwargs):
        asked.append(list(words))
        return {"frac_spur_dbc": -70.0}

    monkeypatch.setattr(drift.spur, "figures", stand_in)
    monkeypatch.setattr(drift.fitted_loop, "loop_figures", lambda *args: {})
    table = case()
    result, lines = drift.model_figures(table, 20.03125)
    assert asked == [[20.03125]] and result["frac_spur_dbc"] == -70.0
    result, lines = drift.model_figures(table, 20.0)
    assert asked == [[20.03125]] and "frac_spur_dbc" not in result
    assert "every fractional spur below 20 kHz" in lines[-1]


# the drift plot

@pytest.fixture(scope="module")
def drifted():
    table = case()
    results, bank = drift.drift(table)
    return results, bank, drift.Thresholds.from_fitted(table)


def panel(figure, name):
    (axis,) = [a for a in figure.axes if a.get_label() == name]
    return axis


def flat_levels(axis):
    return {round(float(line.get_ydata()[0]), 6) for line in axis.get_lines()
            if len(set(line.get_ydata())) == 1}


def test_plot_draws_the_bank_steps_of_the_ramps_from_the_levels(drifted):
    results, bank, thresholds = drifted
    figure = drift.drift_figure(results, "title", thresholds, bank)
    levels = {round(v, 6) for v in (thresholds.hi_set_v, thresholds.hi_clear_v,
                                    thresholds.lo_clear_v, thresholds.lo_set_v)}
    # on the made-up curves the hi ramp steps to the faster band 4, the lo ramp to the slower 5
    expected = {"hi": (5, 4), "lo": (4, 5)}
    edges = {r.edge.edge: r for r in results if r.edge is not None}
    assert set(edges) == set(expected)
    for edge, (old, new) in expected.items():
        (step,) = edges[edge].steps
        assert (step.event.band_from, step.event.band_to) == (old, new)

        overview = panel(figure, f"{edge} ramp")
        assert levels <= flat_levels(overview)
        assert any(np.allclose(line.get_xdata(), step.event.time_s * 1e3)
                   for line in overview.get_lines())

        band = panel(figure, f"{edge} band")
        (code,) = [line for line in band.get_lines() if line.get_label().startswith("code")]
        assert list(code.get_ydata()[:2]) == [old, new] and code.get_xdata()[1] == 0.0
        (moved,) = [line for line in band.get_lines() if line.get_label() == "frequency, in bands"]
        first, _ = drift.moving_span(bank, step.event.direction, step.event.temp_c)
        time, share = moved.get_xdata(), moved.get_ydata()
        assert np.all(share[time < 0] == old) and share[-1] == pytest.approx(new)
        assert np.allclose(share[time < first * 1e6], old, atol=drift.MOVING)

        assert levels <= flat_levels(panel(figure, f"{edge} vtune"))

        phase = panel(figure, f"{edge} phase")
        (raw,) = [line for line in phase.get_lines() if len(line.get_ydata()) == len(step.error_s)]
        assert np.max(np.abs(raw.get_ydata())) == pytest.approx(step.deviation_s * 1e9)
        assert raw.get_xdata()[0] == pytest.approx((step.time_s[0] + first) * 1e6)
        assert any(f"peak {step.deviation_s * 1e9:.2f} ns" in line.get_label()
                   for line in phase.get_lines())

    searched = panel(figure, "searched")
    assert sorted(line.get_label().split(",")[0] for line in searched.get_lines()) == \
        ["word 19.5", "word 20.5"]
    assert figure.texts[0].get_text() == "title"


def test_plot_writes_a_small_png(drifted, tmp_path):
    results, bank, thresholds = drifted
    path = tmp_path / "drift.png"
    drift.plot(results, path, "title", thresholds, bank)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 20_000 < path.stat().st_size < 400_000


def test_plot_without_a_ramp_from_a_level_fails(drifted, tmp_path):
    results, bank, thresholds = drifted
    searched = [r for r in results if r.edge is None]
    with pytest.raises(drift.DriftError, match="no ramp from a comparator's level"):
        drift.plot(searched, tmp_path / "drift.png", "title", thresholds, bank)
    assert not (tmp_path / "drift.png").exists()


def test_title_names_the_fitted_file_in_the_project(tmp_path, monkeypatch):
    outside = tmp_path / "run" / "fitted.json"
    assert drift.command("tt", 5.0, outside) == "make drift CORNER=tt RATE=5 FITTED=.../fitted.json"

    clone = tmp_path / "ci" / "main"
    (clone / "model" / "convclock").mkdir(parents=True)
    (clone / "Makefile").write_text("")
    run = clone / "build" / "signoff" / "convclock" / "spec" / "blocks" / "tt" / "runs" / "fitted.json"
    assert drift.command("ss", 2.5, run) == \
        "make drift CORNER=ss RATE=2.5 FITTED=build/signoff/convclock/spec/blocks/tt/runs/fitted.json"

    project = CASE.resolve().parents[2]
    own = "FITTED=tests/cases/fitted_tt_madeup_bank_step.json"
    assert drift.command("tt", 5.0, CASE.resolve()).endswith(own)
    monkeypatch.chdir(project / "tests")
    assert drift.command("tt", 5.0, "cases/fitted_tt_madeup_bank_step.json").endswith(own)


def test_plot_titles_carry_no_temporary_path(tmp_path, monkeypatch):
    path = tmp_path / "fitted.json"
    path.write_text(json.dumps(case()))
    titles = {}
    monkeypatch.setattr(drift, "figures", lambda fitted, rate_c_per_ms: ({}, [], []))
    monkeypatch.setattr(drift.coldstart, "figures", lambda fitted: ({}, [], []))
    monkeypatch.setattr(drift, "plot", lambda results, out, title, *args: titles.update(drift=title))
    monkeypatch.setattr(drift.coldstart, "plot", lambda results, out, title: titles.update(start=title))
    assert drift.main(["drift", "--corner", "tt", "--fitted", str(path), "--plot",
                       str(tmp_path / "drift.png"), "--start-plot", str(tmp_path / "start.png")]) == 0
    assert titles == {
        "drift": "make drift CORNER=tt RATE=5 FITTED=.../fitted.json: drift ramp (model)",
        "start": "make drift CORNER=tt RATE=5 FITTED=.../fitted.json: cold start (model)"}
    assert all("/tmp" not in title and str(tmp_path) not in title for title in titles.values())
