import math
import re
import tomllib

import numpy as np
import pytest

from convclock import filter as loop_filter
from convclock import loopbench, mash, spice, warm

ROOT = spice.ROOT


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

LEVELS = [0.6, 0.8, 1.2, 1.6, 2.0, 2.4]


def fit_record():
    # a straight tuning curve at the fit's Kvco through the locked point
    target = loopbench.word_value() * 100.0
    return {"cvco_f": 0.9e-12, "kvco_mhz_per_v": 30.0, "vtune_lock": 1.6,
            "filter": loop_filter.example(cvco=0.0).record(), "levels": LEVELS,
            "freq_mhz": [target + 30.0 * (v - 1.6) for v in LEVELS]}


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


def test_model_curve_takes_the_points_of_the_oscillator():
    fit = fit_record()
    fit["freq_mhz"] = [f + 0.000037 for f in fit["freq_mhz"]]
    curve = loopbench.model_curve(fit)
    text = loopbench.fit_text(fit["levels"], fit["freq_mhz"], 1e-9, 60e-12, 1e-12)
    pairs = re.search(r"pwl\(x, ([^)]*)\)", text).group(1).split(", ")
    assert curve.levels == tuple(float(v) for v in pairs[0::2])
    assert curve.freq == pytest.approx([float(f) * 1e6 for f in pairs[1::2]], rel=1e-15)


@pytest.mark.parametrize("change", [{"levels": None}, {"freq_mhz": None},
                                    {"levels": [0.6, 0.6, 1.2, 1.6, 2.0, 2.4]},
                                    {"freq_mhz": [1950.0, math.nan, 1960.0, 1962.0, 1964.0,
                                                  1966.0]}])
def test_model_step_refuses_a_missing_or_bad_curve(change):
    fit = fit_record()
    for key, value in change.items():
        if value is None:
            del fit[key]
        else:
            fit[key] = value
    edges = run_axis()
    with pytest.raises(spice.SimulationError):
        loopbench.model_step(fit, PUMP, edges, np.full(edges.size, 19.6))


def test_model_step_follows_the_band_curve():
    edges = run_axis()
    moduli = np.full(edges.size, 19.6)
    straight = loopbench.model_step(fit_record(), PUMP, edges, moduli)
    fit = fit_record()
    target = loopbench.word_value() * 100.0
    fit["freq_mhz"] = [target + 30.0 * (min(v, 1.8) - 1.6) + 12.0 * max(v - 1.8, 0.0)
                       for v in LEVELS]
    flatter = loopbench.model_step(fit, PUMP, edges, moduli)
    # the 8-cycle mean peaks higher on the flatter top, and leaves the band at another time
    assert flatter["peak_error_ns"] > straight["peak_error_ns"] + 0.1
    assert abs(flatter["settle_time_us"] - straight["settle_time_us"]) > 5 * loopbench.T_REF * 1e6


def test_model_step_on_a_flat_measured_pump_matches_the_constant_pump():
    edges = run_axis()
    moduli = np.full(edges.size, 19.6)
    constant = loopbench.model_step(fit_record(), PUMP, edges, moduli)
    flat = {"compliance": {"vout_v": [0.0, 3.3], "up_a": [500e-6] * 2, "dn_a": [500e-6] * 2,
                           "bleed_a": [80e-6] * 2}}
    measured = loopbench.model_step(fit_record(), PUMP, edges, moduli,
                                    pump=loopbench.measured_pump(flat, 3.3))
    assert measured["settle_time_us"] == pytest.approx(constant["settle_time_us"], abs=0.011)
    assert measured["peak_error_ns"] == pytest.approx(constant["peak_error_ns"], abs=1e-3)


@pytest.mark.parametrize("figures", [{}, {"compliance": {"vout_v": [0.0, 3.3]}},
                                     {"compliance": {"vout_v": [0.0, 0.0], "up_a": [1e-4] * 2,
                                                     "dn_a": [1e-4] * 2, "bleed_a": [0.0] * 2}}])
def test_measured_pump_refuses_a_missing_or_bad_curve(figures):
    with pytest.raises(spice.SimulationError):
        loopbench.measured_pump(figures, 3.3)


def test_agreement_limits_come_from_the_limits_file():
    rows = tomllib.loads(spice.LIMITS.read_text())["spec"]
    for name in ("settle_error_pct", "peak_error_pct"):
        row = next(r for r in rows if r["figure"] == f"loop.{name}")
        assert loopbench.agreement_limit(name) == row["max"]
    with pytest.raises(spice.SimulationError):
        loopbench.agreement_limit("nokit_error_pct")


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


def bank_levels(band=9, vdd=3.3):
    levels = {f"u{unit}": vdd if band > unit else 0.0 for unit in range(loopbench.UNITS)}
    levels.update({name: 0.5 + k / 10 for k, name in enumerate(loopbench.BANK_NODES)
                   if name not in levels})
    return levels


def test_ten_stimulus_names_every_clamp_and_the_hold():
    state = {name: 1.0 + k / 10 for k, name in enumerate(loopbench.WARM_NODES)}
    bank = bank_levels()
    text = loopbench.ten_stimulus(state, bank, 1.41, 1.6e-9, 3.3, 1.2)
    lines = text.splitlines()
    for nodes, prefix, levels in ((loopbench.WARM_NODES, "xdut.xsynth.xdet", state),
                                  (loopbench.BANK_NODES, "xdut", bank)):
        for name, node in nodes.items():
            line = next(line for line in lines if line.startswith(f"bclamp_{name} "))
            assert f" {prefix}.{node} " in line
            assert f"{levels[name] / 3.3:.6f}*v(vdd)" in line
    assert sum(line.startswith("bclamp_") for line in lines) == 6 + 15 + 7 + 15
    assert "bclamp_u9 xdut.u9 0" in text and "-0.000000*v(vdd)" in text
    assert "bclamp_pt xdut.xbank.pt 0" in text
    assert "v(xdut.xsynth.xdet.cpout)-1.4100" in text
    assert text.count("rising((time-1u*v(tcap))") == 2 * (loopbench.TEN_EDGES + 1) + 1


# the ten-cycle deck: the whole top level, its band bits and its columns

def deck_text():
    return (ROOT / loopbench.FULL_DECK).read_text()


def test_ten_cycle_deck_runs_the_top_level_with_no_held_gates():
    text = deck_text()
    dut = re.search(r"(?m)^xdut .*(?:\n\+.*)*", text)[0].split()
    assert dut[-1] == "convclock"
    assert not [word for word in dut if re.fullmatch(r"u\d+", word)]
    assert "bank_hold" not in text
    assert not re.search(r"(?mi)^\s*[vbr]\S*\s+\S*\bu\d+\b", text)
    assert "xdut.xdet" not in text


def bit_sources(text, pattern):
    """Each band bit's source value as a function of band, from the deck's expressions."""
    sources = {}
    for bit in range(4):
        found = re.search(rf"(?m)^{pattern.format(bit=bit)}\s+0\s+\{{(.+)\}}\s*$", text)
        assert found, f"no source for bit {bit}"
        expression = found[1].replace("floor", "math.floor")
        sources[bit] = expression
    return sources


@pytest.mark.parametrize("deck, pattern, rail", [
    (loopbench.FULL_DECK, r"vb{bit} b{bit}_src", "vdd_lv"),
    (warm.BANK_DECK, r"vb{bit} b{bit}", "vdd"),
])
def test_band_bits_of_every_band(deck, pattern, rail):
    sources = bit_sources((ROOT / deck).read_text(), pattern)
    for band in range(16):
        for bit, expression in sources.items():
            value = eval(expression, {"math": math, "band": band, rail: 1.5})
            assert value == pytest.approx(1.5 * ((band >> bit) & 1)), (band, bit)


def test_ten_cycle_columns_match_the_names():
    line = next(line for line in deck_text().splitlines() if line.startswith("wrdata loop.txt"))
    columns = line.split()[2:]
    assert len(columns) == len(loopbench.TEN_NAMES)
    assert columns[-loopbench.UNITS:] == [f"v(xdut.u{unit})" for unit in range(loopbench.UNITS)]
    assert columns[11:13] == ["i(vsup)", "i(vsup_lv)"]


def test_the_loop_bench_lists_every_leaf_of_the_top_level():
    levels = "\n".join((ROOT / level).read_text() for level in spice.LEVELS)
    defined = set(re.findall(r"(?mi)^\.subckt\s+(\S+)", levels))
    used = set()
    for block in re.findall(r"(?msi)^\.subckt\s+.*?^\.ends", levels):
        for line in re.sub(r"\n\+", " ", block).splitlines():
            if re.match(r"(?i)x", line) and "=" not in line.split()[-1]:
                used.add(line.split()[-1])
    with open(spice.CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    cells = next(bench["cell"] for bench in config["bench"] if bench["name"] == "loop")
    assert "bankdrv" in cells
    assert sorted(used - defined - set(cells)) == []


# unit gates through the run

def gate_waves(band=9, vdd=3.3, moves=None, samples=200):
    time = np.linspace(0.0, 300e-9, samples)
    waves = {}
    for unit in range(loopbench.UNITS):
        level = np.full(samples, vdd if band > unit else 0.0)
        level[: samples // 20] = 1.0  # before the clamps let go at 30 ns
        for moved, (at, by) in (moves or {}).items():
            if moved == unit:
                level[at] += by
        waves[f"u{unit}"] = level
    return time, waves


def test_gate_figures_known_answer():
    time, waves = gate_waves(moves={4: (100, -0.03)})
    figures, ends = loopbench.gate_figures(time, waves, 9, 3.3)
    assert figures["ten_gate_move_mv"] == pytest.approx(30.0)
    assert figures["ten_gate_move_unit"] == 4
    assert figures["ten_gate_off_rail_mv"] == pytest.approx(0.0)
    assert ends == [3.3] * 9 + [0.0] * 6


@pytest.mark.parametrize("first, second", [((2, 0.02), (11, 0.05)), ((2, -0.05), (11, 0.02))])
def test_gate_figures_pick_the_largest_move_in_either_order(first, second):
    moves = {2: (80, first[1]), 11: (120, second[1])}
    time, waves = gate_waves(moves=moves)
    figures, _ = loopbench.gate_figures(time, waves, 9, 3.3)
    unit = 2 if abs(first[1]) > abs(second[1]) else 11
    assert figures["ten_gate_move_unit"] == unit
    assert figures["ten_gate_move_mv"] == pytest.approx(50.0)


@pytest.mark.parametrize("unit, end, fails", [(9, 3.3, True), (8, 0.0, True), (12, 0.40, True),
                                               (12, 0.30, False), (3, 2.90, True), (3, 3.0, False)])
def test_gate_figures_fail_off_the_rail(unit, end, fails):
    time, waves = gate_waves()
    waves[f"u{unit}"][-1] = end
    if fails:
        with pytest.raises(spice.SimulationError, match=f"unit {unit}'s gate"):
            loopbench.gate_figures(time, waves, 9, 3.3)
    else:
        figures, _ = loopbench.gate_figures(time, waves, 9, 3.3)
        rail = 3.3 if unit < 9 else 0.0
        assert figures["ten_gate_off_rail_mv"] == pytest.approx(abs(end - rail) * 1e3)


def test_gate_figures_ignore_the_clamped_start_and_refuse_missing_waves():
    time, waves = gate_waves()
    figures, _ = loopbench.gate_figures(time, waves, 9, 3.3)
    assert figures["ten_gate_move_mv"] == pytest.approx(0.0)
    figures, _ = loopbench.gate_figures(time, waves, 9, 3.3, since=0.0)
    assert figures["ten_gate_move_mv"] == pytest.approx(2300.0)
    assert figures["ten_gate_move_unit"] == 0
    del waves["u14"]
    with pytest.raises(KeyError):
        loopbench.gate_figures(time, waves, 9, 3.3)
    time, waves = gate_waves()
    waves["u3"] = waves["u3"][:-1]
    with pytest.raises(spice.SimulationError):
        loopbench.gate_figures(time, waves, 9, 3.3)
    waves["u3"] = np.full(time.size, np.nan)
    with pytest.raises(spice.SimulationError):
        loopbench.gate_figures(time, waves, 9, 3.3)


# bankdrv's operating point

def bank_result(tmp_path, band=9, vdd=3.3, supply=23.4, drop=None, **levels):
    figures = {f"bank_{name}": value for name, value in bank_levels(band, vdd).items()}
    figures.update({f"bank_{name}": value for name, value in levels.items()})
    figures["bank_supply_ua"] = supply
    if drop:
        del figures[drop]
    return spice.Result(tmp_path, figures, "")


def test_bank_figures_known_answer(tmp_path):
    state, supply = warm.bank_figures(bank_result(tmp_path), 9, 3.3)
    assert supply == 23.4
    assert state["u8"] == 3.3 and state["u9"] == 0.0
    assert set(state) == set(warm.BANK_NODES)


@pytest.mark.parametrize("band, change", [(9, {"u9": 3.3}), (9, {"u8": 0.0}), (10, {}),
                                          (8, {}), (9, {"u0": 2.9})])
def test_bank_figures_refuse_a_gate_off_its_rail(tmp_path, band, change):
    with pytest.raises(spice.SimulationError, match="unit"):
        warm.bank_figures(bank_result(tmp_path, **change), band, 3.3)


@pytest.mark.parametrize("drop", ["bank_u14", "bank_pt", "bank_r0", "bank_supply_ua"])
def test_bank_figures_refuse_a_missing_level(tmp_path, drop):
    with pytest.raises(spice.SimulationError, match=drop):
        warm.bank_figures(bank_result(tmp_path, drop=drop), 9, 3.3)


@pytest.mark.parametrize("supply", [0.0, -23.4])
def test_bank_figures_refuse_a_supply_that_draws_nothing(tmp_path, supply):
    with pytest.raises(spice.SimulationError, match="draws"):
        warm.bank_figures(bank_result(tmp_path, supply=supply), 9, 3.3)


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


def test_ten_cycle_count_ends_at_the_last_vco_edge():
    time, waves = ten_cycle_waves()
    level = 0.6
    vco = loopbench.measure.crossings(time, waves["tp"] - waves["tn"], 0.0)
    div = loopbench.measure.crossings(time, waves["div"], level)
    # end the run 0.1 ns after a late divider edge, which comes 0.2 ns after its VCO edge
    end = div[-2] + 0.1e-9
    keep = time <= end
    cut = {name: wave[keep] for name, wave in waves.items()}
    assert loopbench.measure.crossings(time[keep], cut["tp"] - cut["tn"], 0.0)[-1] < div[-2]
    figures = loopbench.ten_cycle_figures(time[keep], cut, 3.3, 1.2, 1.6)
    assert figures["count_ok"] and figures["sign_ok"]
    full = loopbench.ten_cycle_figures(time, waves, 3.3, 1.2, 1.6)
    assert figures["ten_cycles_judged"] == full["ten_cycles_judged"] - 2
    assert vco.size > 0


def test_ten_cycle_vco_that_stops_early_fails():
    time, waves = ten_cycle_waves()
    stopped = time > time[-1] - 3e-9
    waves["tp"] = np.where(stopped, 3.3, waves["tp"])
    waves["tn"] = np.where(stopped, 3.3, waves["tn"])
    with pytest.raises(spice.SimulationError, match="VCO stops"):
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


def test_ten_word_is_near_the_top_at_ss_alone():
    assert 20.4 <= loopbench.word_value(loopbench.ten_word("ss")) <= 20.5
    for corner in ("tt", "ff"):
        assert loopbench.ten_word(corner) == loopbench.WORD


def test_ten_point_takes_the_settling_band_at_its_word(monkeypatch):
    def no_tuning(*args):
        raise AssertionError("no band search for the settling run's own word")

    monkeypatch.setattr(loopbench, "nearby_bands", no_tuning)
    setup = spice.Setup("tt", "", "", 27.0, 3.3, {"vdd_lv": 1.2})
    point = loopbench.ten_point(setup, ROOT, 2, {"band": 7, "vtune_lock": 1.52})
    assert point == {"word": list(loopbench.WORD), "band": 7, "vtune": 1.52}


def test_ten_point_searches_the_band_of_its_own_word(monkeypatch):
    asked = []

    def bands(setup, folder, jobs, target):
        asked.append(target)
        return {}, 3, 1.21

    monkeypatch.setattr(loopbench, "nearby_bands", bands)
    setup = spice.Setup("ss", "", "", 125.0, 3.135, {"vdd_lv": 1.14})
    point = loopbench.ten_point(setup, ROOT, 2, {"band": 7, "vtune_lock": 1.52})
    assert asked == [pytest.approx(2045.0, abs=0.01)]
    assert point == {"word": list(loopbench.ten_word("ss")), "band": 3, "vtune": 1.21}


def test_ten_of_an_older_fit_is_the_settling_point():
    fit = {"band": 9, "vtune_lock": 1.4}
    assert loopbench.ten_of(fit) == {"word": list(loopbench.WORD), "band": 9, "vtune": 1.4}
    fit["ten"] = {"word": [20, 471859], "band": 4, "vtune": 1.1}
    assert loopbench.ten_of(fit)["band"] == 4
