import numpy as np
import pytest

from convclock import filter as loop_filter
from convclock import loopbench, mash, spice


def edges_of(pwl, level=0.6):
    values = [float(item) for item in pwl.split()]
    times, volts = np.array(values[0::2]), np.array(values[1::2])
    rising = np.nonzero((volts[:-1] < level) & (volts[1:] >= level))[0]
    return times[rising] + (level - volts[rising]) / (volts[rising + 1] - volts[rising]) * (
        times[rising + 1] - times[rising])


def test_reference_edges_and_step():
    pwl = loopbench.reference_pwl(100e-9, 160e-9, step_at=125e-9, step=-1e-9)
    edges = edges_of(pwl)
    period = np.diff(edges)
    assert edges[0] == pytest.approx(100e-9 + 25e-12, abs=1e-15)
    assert period[:2] == pytest.approx([10e-9, 10e-9], abs=1e-15)
    # the third edge (at 130 ns) comes 1 ns early, later ones keep the period
    assert period[2] == pytest.approx(9e-9, abs=1e-15)
    assert period[3:] == pytest.approx(np.full(period.size - 3, 10e-9), abs=1e-15)


def test_reference_later_step():
    edges = edges_of(loopbench.reference_pwl(0.0, 50e-9, step_at=15e-9, step=2e-9))
    assert np.diff(edges)[1] == pytest.approx(12e-9, abs=1e-15)


def test_pick_band_nearest_centre_either_order():
    levels = loopbench.vco_measure.LEVELS
    slow = [1900 + 30 * (v - 1.6) for v in levels]
    fast = [1960 + 30 * (v - 1.6) for v in levels]
    target = 1955.0
    for curves in ({3: slow, 2: fast}, {2: fast, 3: slow}):
        band, vtune = loopbench.pick_band(curves, target)
        assert band == 2
        assert vtune == pytest.approx(1.6 - 5 / 30, abs=1e-9)


def test_pick_band_unreachable_raises():
    levels = loopbench.vco_measure.LEVELS
    with pytest.raises(spice.SimulationError):
        loopbench.pick_band({0: [1900 + 30 * v for v in levels]}, 2500.0)


def test_word_value_odd_lsb():
    assert loopbench.word_value((19, 629146)) == pytest.approx(19 + 629147 / 2**20)


def test_fit_text_pairs():
    text = loopbench.fit_text([0.8, 1.6], [1950.0, 1975.5], 1e-9, 6e-11, 3e-13)
    assert "pwl(x, 0.8, 1950.0000, 1.6, 1975.5000)" in text
    assert "div_delay=1e-09" in text


def test_modulus_from_bits():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    waves = {"p0": np.array([1.2, 1.2, 0, 0]), "p1": np.zeros(4), "p2": np.array([0, 0, 1.2, 1.2]),
             "p3": np.array([0, 0, 0, 1.2])}
    moduli = loopbench.modulus_at(time, waves, np.array([0.5, 2.0, 3.0]), 0.6)
    assert list(moduli) == [17, 20, 28]


def fake_curves(top_mhz, step_mhz=22.0, slope=30.0):
    levels = np.array(loopbench.vco_measure.LEVELS)
    return {band: (top_mhz - step_mhz * band + slope * (levels - 1.6)).tolist()
            for band in range(loopbench.vco_measure.BANDS)}


@pytest.mark.parametrize("top,start", [(2150.0, 8), (2150.0, 0), (2150.0, 15), (2300.0, 8),
                                       (2000.0, 8)])
def test_nearby_bands_finds_the_full_search_band(monkeypatch, top, start):
    every = fake_curves(top)
    asked = []

    def tune(setup, folder, jobs, bands):
        asked.extend(bands)
        return {band: every[band] for band in bands}

    monkeypatch.setattr(loopbench, "tune_bands", tune)
    target = 1960.0
    curves, band, vtune = loopbench.nearby_bands(None, "unused", 2, target, start=start)
    assert (band, vtune) == loopbench.pick_band(every, target)
    assert len(asked) == len(set(asked)) <= 6


def test_nearby_bands_out_of_range_raises(monkeypatch):
    every = fake_curves(1700.0)
    monkeypatch.setattr(loopbench, "tune_bands",
                        lambda setup, folder, jobs, bands: {b: every[b] for b in bands})
    with pytest.raises(spice.SimulationError):
        loopbench.nearby_bands(None, "unused", 2, 1960.0)


# model against the run

def fit_record():
    return {"cvco_f": 0.9e-12, "kvco_mhz_per_v": 30.0, "vtune_lock": 1.6,
            "filter": loop_filter.example(cvco=0.0).record()}


PUMP = {"icp_up_ua": 500.0, "ibleed_ua": 80.0}


def run_axis(cycles=None):
    if cycles is None:
        cycles = int((loopbench.SETTLE_STOP - loopbench.T_ON) / loopbench.T_REF) - 2
    return loopbench.T_ON + 1.5 * loopbench.T_REF + np.arange(cycles) * loopbench.T_REF


def test_model_step_on_a_held_word_matches_the_plain_step_response():
    # long enough for the example filter's slow tail to settle
    edges = run_axis(420)
    moduli = np.full(edges.size, loopbench.word_value())
    got = loopbench.model_step(fit_record(), PUMP, edges, moduli)

    loop = loopbench.loop_model.Loop(icp=500e-6, ibleed=80e-6, kvco=30e6,
                                     n=loopbench.word_value(),
                                     lf=loopbench.model_filter(fit_record()))
    after = np.count_nonzero(edges >= loopbench.STEP_AT)
    response = loopbench.loop_model.step_response(loop, step=loopbench.STEP, cycles=16 + after)
    plain = loopbench.measure.averaged_step(response.t_ref, response.error * 1e9,
                                            response.t_step, loopbench.STEP * 1e9,
                                            loopbench.MOVING, loopbench.SETTLE_BAND)
    assert got["settle_time_us"] == pytest.approx(plain["settle_time_s"] * 1e6, abs=0.011)
    assert got["peak_error_ns"] == pytest.approx(plain["peak"], abs=0.01)
    # the reference moves earlier, so the divider falls behind: a positive peak
    assert got["peak_error_ns"] > 0.5
    # settled to within 1 % of the step by the end of the run
    assert got["phase_error_ns"] == pytest.approx(loop.offset * 1e9,
                                                  abs=0.01 * abs(loopbench.STEP) * 1e9)


def test_model_step_follows_the_modulus_sequence():
    edges = run_axis()
    steady = loopbench.model_step(fit_record(), PUMP, edges, np.full(edges.size, 19.6))
    # a modulus one count high for one cycle puts the divider one VCO period (0.51 ns) later,
    # which the 8-cycle mean shows in full, less what the loop takes back in 8 cycles
    moduli = np.full(edges.size, 19.6)
    moduli[50] += 1
    bumped = loopbench.model_step(fit_record(), PUMP, edges, moduli)
    jump = bumped["smooth_ns"] - steady["smooth_ns"]
    assert np.max(jump) == pytest.approx(1e9 / 1.96e9, rel=0.1)
    assert 50 < np.argmax(jump) <= 50 + loopbench.MOVING + 1
    integer, fraction = mash.word_code(19.6)
    n_mash, _ = mash.run(integer, fraction, edges.size)
    shaped = loopbench.model_step(fit_record(), PUMP, edges, integer + n_mash)
    assert np.std(shaped["smooth_ns"] - steady["smooth_ns"]) > 0.01


def test_model_step_rejects_unequal_or_short_inputs():
    edges = run_axis()
    with pytest.raises(spice.SimulationError):
        loopbench.model_step(fit_record(), PUMP, edges, np.full(edges.size - 1, 19.6))
    with pytest.raises(spice.SimulationError):
        loopbench.model_step(fit_record(), PUMP, edges[:10], np.full(10, 19.6))


def test_settling_moduli_read_after_the_divider_edge():
    time = np.arange(0, 40e-9, 10e-12)
    level = 0.6
    # p changes 0.3 ns before each delayed divider edge at 5, 15, 25 and 35 ns
    codes = np.array([3, 4, 1, 0])
    change = np.array([4.7e-9, 14.7e-9, 24.7e-9, 34.7e-9])
    index = np.clip(np.searchsorted(change, time, side="right") - 1, 0, None)
    waves = {f"p{bit}": ((codes[index] >> bit) & 1) * 1.2 for bit in range(4)}
    edges = np.array([3.4e-9, 13.4e-9, 23.4e-9, 33.4e-9])
    error_ns = np.full(4, 1.6)
    moduli = loopbench.settling_moduli(time, waves, edges, error_ns, level)
    assert list(moduli) == [19, 20, 17, 16]


# missing or garbled runs

class FakeResult:
    def __init__(self, folder, rows):
        self.folder = folder
        self.rows = rows

    def table(self, name):
        return self.rows


def test_read_waves_rejects_a_wrong_table(tmp_path):
    rows = [[0.0, 1.0, 2.0], [1.0, 1.0, 2.0]]
    with pytest.raises(spice.SimulationError):
        loopbench.read_waves(FakeResult(tmp_path, rows), ["ref", "div", "up"])
    time, waves = loopbench.read_waves(FakeResult(tmp_path, rows), ["ref", "div"])
    assert list(waves["div"]) == [2.0, 2.0]


@pytest.mark.parametrize("text", ["", "time v(ref)\n", "0 1\n1 x\n"])
def test_empty_or_garbled_wave_file_fails(tmp_path, text):
    (tmp_path / "loop.txt").write_text(text)
    result = spice.Result(tmp_path, {}, "")
    with pytest.raises(spice.SimulationError):
        loopbench.read_waves(result, ["ref"])


def test_collect_without_runs_fails(tmp_path):
    setup = spice.Setup("tt", "", "", 27.0, 3.3, {"vdd_lv": 1.2})
    with pytest.raises(spice.SimulationError):
        loopbench.collect(setup, tmp_path)
    (tmp_path / "fit.json").write_text('{"fit": {}, "pump": {}}')
    with pytest.raises(spice.SimulationError):
        loopbench.collect(setup, tmp_path)


@pytest.mark.parametrize("line,fails", [
    ("Error: time reversal (4.7e-06->4.6e-06) in Icarus Shim VPI!", False),
    ("Warning: Dynamic gmin stepping failed", False),
    ("doAnalyses: TRAN:  Timestep too small", True),
    ("Error: no such vector v(ref)", True),
    ("tran simulation(s) aborted", True),
])
def test_finished_run_checks_the_log_as_a_fresh_run(tmp_path, line, fails):
    (tmp_path / "ngspice.log").write_text(f"Circuit: x\n{line}\nlength = 5\n")
    if fails:
        with pytest.raises(spice.SimulationError):
            loopbench.finished_run(tmp_path)
    else:
        result = loopbench.finished_run(tmp_path)
        assert result.figures["length"] == 5
        assert result.figures.get("cosim_time_reversals", 0) == ("reversal" in line)


# ten cycles, on waves with a known answer

def ten_cycle_waves(vtune_slope=1e5, chirp=2e13, bad_count=None, edges=20):
    """Waves of a started-in-lock run: a flush pulse, then reference edges 1.6 ns ahead of
    the divider, shifted by the bench's steps. After each step vtune moves at vtune_slope
    (V/s) times the sign of the deviation, and the VCO frequency at chirp (Hz/s) likewise."""
    dt = 5e-12
    start = 100e-9
    time = np.arange(start - 20e-9, start + (edges + 2) * loopbench.T_REF, dt)
    shifts = dict(loopbench.TEN_STEPS)
    first, second = sorted(shifts)

    # div - ref - offset after each step, and the sign the loop must answer with
    deviation = np.zeros(edges)
    deviation[first:] -= shifts[first]
    deviation[second:] -= shifts[second]
    div_estimate = start + np.arange(edges + 1) * loopbench.T_REF
    turns = div_estimate[[first + 1, second + 1]] - 1.6e-9 - 1e-9
    sense = np.select([time >= turns[1], time >= turns[0]], [-1.0, 1.0], 0.0)
    ramp = np.cumsum(sense) * dt

    frequency = 1.96e9 + chirp * ramp
    phase = np.cumsum(frequency) * dt
    tank = np.sin(2 * np.pi * phase)
    vco = np.interp(np.arange(1, int(phase[-1])), phase, time)

    moduli = np.resize(np.array([20, 19, 21, 18, 22, 20, 19, 23, 17, 20, 21, 19, 20, 22]),
                       edges + 1)
    counts = np.searchsorted(vco, start) + np.concatenate(([0], np.cumsum(moduli)))
    div_edges = vco[counts[counts < vco.size]] + 0.2e-9
    if bad_count is not None:
        moduli = moduli.copy()
        moduli[bad_count] += 1
    regular = div_edges[1:edges + 1] - 1.6e-9 - deviation[:div_edges[1:edges + 1].size]
    flush = div_edges[0] + 2e-9

    def logic(rises, width=4e-9, high=1.2):
        level = np.zeros(time.size)
        for rise in rises:
            level += np.clip((time - rise) / 40e-12 + 0.5, 0, 1)
            level -= np.clip((time - rise - width) / 40e-12 + 0.5, 0, 1)
        return level * high

    # p holds the modulus of period k from 0.2 ns after divider edge k-1
    index = np.clip(np.searchsorted(div_edges + 0.2e-9, time, side="right"), 0, moduli.size - 1)
    code = moduli[index] - 16
    waves = {
        "ref": logic(regular) + logic([flush], width=1.5e-9),
        "div": logic(div_edges),
        "vtune": 1.4 + vtune_slope * ramp,
        "tp": 3.3 + 0.2 * tank,
        "tn": 3.3 - 0.2 * tank,
        "ivdd": np.full(time.size, -10e-3),
        "ivdd_lv": np.full(time.size, -2e-3),
    }
    for bit in range(4):
        waves[f"p{bit}"] = ((code >> bit) & 1) * 1.2
    return time, waves


def test_ten_cycle_figures_known_answer():
    time, waves = ten_cycle_waves()
    figures = loopbench.ten_cycle_figures(time, waves, 3.3, 1.2, 1.6)
    assert figures["count_ok"] and figures["sign_ok"]
    assert figures["power_mw"] == pytest.approx(10 * 3.3 + 2 * 1.2, rel=1e-6)
    first, second = (shift for _, shift in loopbench.TEN_STEPS)
    assert figures["ten_step0_deviation_ns"] == pytest.approx(-first * 1e9, abs=0.02)
    assert figures["ten_step1_deviation_ns"] == pytest.approx(-(first + second) * 1e9, abs=0.02)
    # six divider periods of about 10 ns at 0.1 mV/ns, up and then down
    assert figures["ten_step0_vtune_move_mv"] == pytest.approx(6.0, rel=0.1)
    assert figures["ten_step1_vtune_move_mv"] == pytest.approx(-6.0, rel=0.1)
    assert figures["ten_step0_period_move_fs"] < 0 < figures["ten_step1_period_move_fs"]


@pytest.mark.parametrize("wrong", ["vtune", "chirp"])
def test_ten_cycle_sign_follows_the_offset(wrong):
    time, waves = ten_cycle_waves(vtune_slope=-1e5 if wrong == "vtune" else 1e5,
                                  chirp=-2e13 if wrong == "chirp" else 2e13)
    assert not loopbench.ten_cycle_figures(time, waves, 3.3, 1.2, 1.6)["sign_ok"]


def test_ten_cycle_reference_that_never_starts_fails():
    time, waves = ten_cycle_waves()
    waves["ref"] = np.where(time < time[0] + 30e-9, waves["ref"], 0.0)
    with pytest.raises(spice.SimulationError):
        loopbench.ten_cycle_figures(time, waves, 3.3, 1.2, 1.6)


def test_reference_edges_follow_the_steps():
    rises, falls = loopbench.reference_edges(1.6e-9)
    assert rises[0] == loopbench.TEN_FLUSH[0] and falls[0] == loopbench.TEN_FLUSH[1]
    assert rises[1] == pytest.approx(loopbench.T_REF - 1.6e-9)
    gaps = np.diff(rises[1:])
    shifts = dict(loopbench.TEN_STEPS)
    for k, gap in enumerate(gaps, start=1):
        assert gap == pytest.approx(loopbench.T_REF + shifts.get(k, 0.0))
    assert all(fall - rise == pytest.approx(loopbench.T_REF / 2)
               for rise, fall in zip(rises[1:], falls[1:]))


def test_reference_edges_refuse_an_overlap():
    with pytest.raises(ValueError):
        loopbench.reference_edges(1.6e-9, steps=((3, -6e-9),))


def test_ten_stimulus_names_every_clamp_and_the_hold():
    state = {name: 1.0 + k / 10 for k, name in enumerate(loopbench.WARM_NODES)}
    text = loopbench.ten_stimulus(state, 1.41, 1.6e-9, 3.3, 1.2)
    for name, node in loopbench.WARM_NODES.items():
        line = next(line for line in text.splitlines() if line.startswith(f"bclamp_{name} "))
        assert f"xdut.xdet.{node}" in line
        assert f"{state[name] / 3.3:.6f}*v(vdd)" in line
    assert "v(xdut.xdet.cpout)-1.4100" in text
    assert text.count("rising((time-1u*v(tcap))") == 2 * (loopbench.TEN_EDGES + 1) + 1


@pytest.mark.parametrize("bad", [4, 9])
def test_ten_cycle_count_catches_a_wrong_period(bad):
    time, waves = ten_cycle_waves(bad_count=bad)
    assert not loopbench.ten_cycle_figures(time, waves, 3.3, 1.2, 1.6)["count_ok"]


@pytest.mark.parametrize("supply", ["ivdd", "ivdd_lv"])
def test_ten_cycle_power_fails_on_a_swapped_sign(supply):
    time, waves = ten_cycle_waves()
    waves[supply] = -waves[supply]
    with pytest.raises(loopbench.measure.MeasureError):
        loopbench.ten_cycle_figures(time, waves, 3.3, 1.2, 1.6)


def test_ten_cycle_missing_wave_fails():
    time, waves = ten_cycle_waves()
    del waves["tp"]
    with pytest.raises(KeyError):
        loopbench.ten_cycle_figures(time, waves, 3.3, 1.2, 1.6)
    time, waves = ten_cycle_waves()
    waves["div"] = np.zeros(time.size)
    with pytest.raises((spice.SimulationError, loopbench.measure.MeasureError)):
        loopbench.ten_cycle_figures(time, waves, 3.3, 1.2, 1.6)
