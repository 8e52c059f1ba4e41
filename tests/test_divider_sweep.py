import math

import numpy as np
import pytest

from convclock import spice
from convclock.measure import divider_sweep as sweep

VDD = 3.3
FREQS = [2.00e9, 2.01e9, 2.02e9, 2.03e9]
STATE = {"vbp": 2.3, "vbn": 0.9, "vg": 2.2}


def parsed(text):
    """Times and phases of the drive's PWL source."""
    pairs = [line[1:].split() for line in text.splitlines() if line.startswith("+ ") and line != "+ )"]
    times, phases = (np.array([float(pair[index]) for pair in pairs]) for index in (0, 1))
    return times, phases


def square(moment, edges, width):
    high = np.zeros_like(moment)
    for edge in edges:
        high[(moment >= edge) & (moment < edge + width)] = VDD
    return high


def record(plan, counts, first_cause=20, delays=(60e-12, 300e-12, 450e-12), stray=True):
    """A divider record on the plan's drive whose periods count `counts` from input cycle
    `first_cause` on, with a stray div pulse during the supply ramp."""
    times, phases = (np.array(column) for column in zip(*plan["points"]))
    step = 1 / (50 * max(FREQS))
    moment = np.arange(0, plan["stop"], step) + step / 2
    vin = 0.4 * np.sin(np.interp(moment, times, phases))
    causes = first_cause + np.concatenate(([0], np.cumsum(counts)))
    op_edges = np.interp(2 * math.pi * causes, phases, times) + delays[0]
    cnt_edges = op_edges + delays[1]
    div_edges = cnt_edges + delays[2]
    vop = square(moment, op_edges, 2 / FREQS[0]) - VDD / 2
    cnt = square(moment, cnt_edges, 2 / FREQS[0])
    div = square(moment, div_edges, 4 / FREQS[0])
    if stray:
        div[(moment > 0.5e-9) & (moment < 0.7e-9)] = VDD
    return np.column_stack([moment, vin, vop, cnt, div])


# the drive's staircase

def test_staircase_is_a_known_answer():
    plan = sweep.staircase([2.0e9, 2.5e9], 16)
    expected = [(0.0, 0.0), (14.625e-9, 29.25), (22.625e-9, 45.25), (29.025e-9, 61.25),
                (35.425e-9, 77.25)]
    for (moment, phase), (want_time, want_cycles) in zip(plan["points"], expected, strict=True):
        assert moment == pytest.approx(want_time, rel=1e-12)
        assert phase == pytest.approx(2 * math.pi * want_cycles, rel=1e-12)
    assert plan["steps"] == [(pytest.approx(14.625e-9), pytest.approx(22.625e-9), 2.0e9),
                             (pytest.approx(22.625e-9), pytest.approx(29.025e-9), 2.5e9)]
    assert plan["settle"] == pytest.approx(14.625e-9)
    assert plan["stop"] == pytest.approx(35.425e-9)


def test_drive_keeps_its_phase_and_each_step_holds_its_frequency():
    plan = sweep.staircase(FREQS, 19)
    times, phases = parsed(sweep.drive_source(plan["points"]))
    assert np.allclose(times, [moment for moment, _ in plan["points"]], rtol=1e-14, atol=0)
    assert np.allclose(phases, [phase for _, phase in plan["points"]], rtol=1e-14, atol=0)
    # one phase a moment: a jump would need two points at one time
    assert np.all(np.diff(times) > 0)
    moment = np.linspace(0, plan["stop"], 400001)
    drive = np.sin(np.interp(moment, times, phases))
    edges = sweep.divider.crossings(moment, drive, 0.0)
    for start, end, freq in plan["steps"]:
        inside = edges[(edges > start) & (edges < end)]
        assert inside.size == 19
        assert np.allclose(np.diff(inside), 1 / freq, rtol=1e-5)
        slope = np.diff(np.interp([start, end], times, phases))[0] / (end - start)
        assert slope == pytest.approx(2 * math.pi * freq, rel=1e-12)


@pytest.mark.parametrize("text, count", [("1.95:2.10:0.01", 16), ("2.00:2.06:0.01", 7),
                                         ("2.3:2.3:0.01", 1)])
def test_frequencies_from_the_command_line(text, count):
    freqs = sweep.parse_frequencies(text)
    assert len(freqs) == count
    assert freqs[-1] == pytest.approx(float(text.split(":")[1]) * 1e9)


@pytest.mark.parametrize("text", ["2.0:2.05:0.02", "2.1:2.0:0.01", "2.0:2.1", "a:b:c", "2:2.1:0"])
def test_frequencies_that_do_not_step_evenly_are_refused(text):
    with pytest.raises(sweep.MeasureError):
        sweep.parse_frequencies(text)


def test_default_sweep_and_its_time_steps():
    freqs = sweep.frequencies()
    assert freqs[0] == 1.95e9 and freqs[-1] == pytest.approx(2.10e9) and len(freqs) == 16
    fine, finer = sweep.time_steps(freqs)
    assert fine == pytest.approx(9.52e-12, rel=1e-3) and finer < fine


# periods and steps

def test_clean_record_gives_one_exact_period_a_step():
    plan = sweep.staircase(FREQS, 19)
    steps = sweep.analyse(record(plan, [19] * 5), plan, VDD)
    assert [step["counts"] for step in steps] == [[19]] * 4
    assert [step["freq"] for step in steps] == FREQS
    assert sweep.misses(steps, 19) == 0


def test_miscounted_period_is_reported_at_its_step():
    plan = sweep.staircase(FREQS, 19)
    # the 18 runs from cycle 58 to 76, its midpoint at 67 falls in the second step
    # (48.25 to 67.25 cycles), after that step's own period
    steps = sweep.analyse(record(plan, [19, 19, 18, 19, 19]), plan, VDD)
    assert [step["counts"] for step in steps] == [[19], [19, 18], [19], [19]]
    assert [step["worst"] for step in steps] == [19, 18, 19, 19]
    assert sweep.misses(steps, 19) == 1
    line = sweep.run_line(125.0, 19, steps)
    assert line.endswith("missed at 2.01 GHz")
    assert not spice.FIGURE.match(line)


@pytest.mark.parametrize("counts", [[19, 18], [18, 19]])
def test_worst_count_of_a_step_in_either_order(counts):
    plan = sweep.staircase(FREQS[:2], 19)
    (start, end, _), (second, last, _) = plan["steps"]
    middles = [start + 0.3 * (end - start), start + 0.6 * (end - start), 0.5 * (second + last)]
    steps = sweep.assign(middles, counts + [19], plan)
    assert steps[0]["counts"] == counts and steps[0]["worst"] == 18
    assert steps[1]["counts"] == [19] and steps[1]["worst"] == 19
    assert sweep.misses(steps, 19) == 1


def test_periods_outside_the_steps_are_left_out():
    plan = sweep.staircase(FREQS[:1], 16)
    start, end, _ = plan["steps"][0]
    steps = sweep.assign([start - 1e-9, start, end], [15, 16, 17], plan)
    assert steps[0]["counts"] == [16]


def test_a_step_without_a_period_fails():
    plan = sweep.staircase(FREQS[:3], 19)
    (start, end, _), _, (third, last, _) = plan["steps"]
    with pytest.raises(sweep.MeasureError, match="no divider period in the step at 2.010 GHz"):
        sweep.assign([0.5 * (start + end), 0.5 * (third + last)], [19, 19], plan)


def test_too_few_div_edges_fail():
    plan = sweep.staircase(FREQS, 19)
    with pytest.raises(sweep.MeasureError, match="div edges"):
        sweep.analyse(record(plan, [19] * 2), plan, VDD)


def test_a_record_that_stops_early_fails():
    plan = sweep.staircase(FREQS, 19)
    table = record(plan, [19] * 5)
    with pytest.raises(sweep.MeasureError, match="before the last step"):
        sweep.analyse(table[: len(table) // 2], plan, VDD)


def test_stray_start_up_edges_are_skipped():
    plan = sweep.staircase(FREQS, 19)
    clean = sweep.analyse(record(plan, [19] * 5, stray=False), plan, VDD)
    assert sweep.analyse(record(plan, [19] * 5), plan, VDD) == clean


def test_figures_over_runs():
    plan = sweep.staircase(FREQS, 19)
    good = sweep.analyse(record(plan, [19] * 5), plan, VDD)
    bad = sweep.analyse(record(plan, [19, 19, 18, 19, 19]), plan, VDD)
    found = sweep.figures({(-40.0, 19): good, (125.0, 19): bad}, 0.14, FREQS)
    assert found["sweep_miss_periods"] == 1 and found["sweep_count_ok"] == 0
    assert found["sweep_runs"] == 2 and found["sweep_periods"] == 9
    assert found["sweep_fmin_ghz"] == 2.0 and found["sweep_fmax_ghz"] == 2.03
    assert found["sweep_step_mhz"] == pytest.approx(10.0)
    assert sweep.figures({(-40.0, 19): good}, 0.14, FREQS)["sweep_count_ok"] == 1
    with pytest.raises(sweep.MeasureError):
        sweep.figures({}, 0.14, FREQS)


# one run with ngspice stubbed

def stub_setup():
    return spice.Setup("ss", "", "* no cells\n", 125.0, VDD)


def stubbed(monkeypatch, tmp_path, write):
    calls = []

    def run(deck, folder, setup, params, temp, generated, steps):
        calls.append((deck, params, temp, generated, steps))
        write(tmp_path)
        return spice.Result(tmp_path, {}, "")

    monkeypatch.setattr(sweep.divider, "stepped_run", run)
    return calls


def test_a_run_writes_a_static_modulus_and_the_staircase(monkeypatch, tmp_path):
    plan = sweep.staircase(FREQS, 19)
    table = record(plan, [19] * 5)
    calls = stubbed(monkeypatch, tmp_path,
                    lambda folder: np.savetxt(folder / sweep.DATA_FILE, table))
    steps = sweep.sweep_run(stub_setup(), tmp_path, 19, FREQS, 0.14, STATE)
    assert [step["counts"] for step in steps] == [[19]] * 4
    [(deck, params, temp, generated, steps)] = calls
    assert deck == "bench/divider_sweep.sp" and temp is None
    assert params["amp"] == "0.14" and float(params["tstop"]) == pytest.approx(plan["stop"], rel=1e-5)
    assert steps[0] == pytest.approx(1 / (50 * 2.03e9))
    # 19 is 0011, and nothing is written
    assert "vp0 p0s 0 pwl(0 {vdd*1})" in generated["moduli.spice"]
    assert "vp2 p2s 0 pwl(0 {vdd*0})" in generated["moduli.spice"]
    times, _ = parsed(generated[sweep.DRIVE_FILE])
    assert times[-1] == pytest.approx(plan["stop"])
    assert "bclamp_vbp" in generated["clamps.spice"]


def test_a_missing_data_file_fails(monkeypatch, tmp_path):
    stubbed(monkeypatch, tmp_path, lambda folder: None)
    with pytest.raises(spice.SimulationError, match="no data file"):
        sweep.sweep_run(stub_setup(), tmp_path, 19, FREQS, 0.14, STATE)


@pytest.mark.parametrize("text, error", [("0 0.1 0.2\n1e-9 0.1 nan\n", sweep.MeasureError),
                                         ("0 0.1 0.2 0 0\n1e-9 0.1 x 0 0\n", spice.SimulationError),
                                         ("", spice.SimulationError)])
def test_a_garbled_data_file_fails(monkeypatch, tmp_path, text, error):
    stubbed(monkeypatch, tmp_path, lambda folder: (folder / sweep.DATA_FILE).write_text(text))
    with pytest.raises(error):
        sweep.sweep_run(stub_setup(), tmp_path, 19, FREQS, 0.14, STATE)
