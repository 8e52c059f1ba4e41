from pathlib import Path

import numpy as np
import pytest

from convclock.measure import vco

STEP = 10e-12


def staircase(freqs_mhz, levels=vco.LEVELS, first=vco.FIRST_S, segment=vco.SEGMENT_S):
    """Wrdata rows of a tone that holds each frequency over its vtune segment."""
    ends = vco.segment_ends(levels, first, segment)
    time = np.arange(0, ends[-1] + STEP, STEP)
    segment_index = np.searchsorted(ends, time, side="left").clip(max=len(levels) - 1)
    freq = np.asarray(freqs_mhz)[segment_index] * 1e6
    phase = 2 * np.pi * np.cumsum(freq) * STEP
    tank = 0.5 * np.sin(phase + 0.3)
    vtune = np.asarray(levels)[segment_index]
    return np.column_stack([time, tank, time, vtune])


def linear_bands(count=16, top=2160.0, step=20.0, kvco=30.0):
    levels = np.array(vco.LEVELS)
    return {b: (levels, top - b * step + kvco * (levels - vco.CENTRE)) for b in range(count)}


def test_tone_frequencies_come_back():
    freqs = [1900.0, 1910.0, 1925.5, 1950.0, 1980.0, 2005.0]
    levels, measured = vco.tuning_curve(staircase(freqs))
    assert np.allclose(levels, vco.LEVELS)
    assert np.allclose(measured, freqs, atol=0.05)


def test_kvco_sign_and_size():
    levels = np.array(vco.LEVELS)
    rising = 2000 + 30 * (levels - 1.6)
    assert vco.centre_kvco(levels, rising) == pytest.approx(30.0)
    assert vco.centre_kvco(levels, rising[::-1]) < 0
    assert np.allclose(vco.window_slopes(levels, rising), 30.0)


def test_linear_bands_overlap_and_margin():
    figures = vco.band_figures(linear_bands())
    # window span 48 MHz against a 20 MHz step
    assert figures["overlap_steps"] == pytest.approx(1.4)
    assert figures["step_min_mhz"] == pytest.approx(20.0)
    # bottom band at 0.8 V: 2160 - 300 - 24 = 1836; top band at 2.4 V: 2184
    assert figures["range_margin_mhz"] == pytest.approx(min(1950 - 1836, 2184 - 2050))
    assert figures["range_margin_low_mhz"] == pytest.approx(1950 - 1836)
    assert figures["range_margin_high_mhz"] == pytest.approx(2184 - 2050)
    assert figures["kvco_centre"][5] == pytest.approx(30.0)


@pytest.mark.parametrize("narrow", [3, 12])
def test_overlap_takes_the_worst_pair(narrow):
    curves = linear_bands()
    levels = np.array(vco.LEVELS)
    for b in range(narrow + 1, 16):
        curves[b] = (levels, curves[b][1] - 20.0)
    figures = vco.band_figures(dict(reversed(list(curves.items()))))
    # pair (narrow, narrow+1) is 40 MHz apart: (48 - 40) / 40
    assert figures["overlap_steps"] == pytest.approx(0.2)
    assert figures["overlap_pair"] == narrow


def test_gap_inside_target_gives_negative_margin():
    assert vco.covered_margin([(1900, 1990), (2010, 2100)]) < 0
    assert vco.covered_margin([(1900, 2000), (1995, 2100)]) == pytest.approx(50)
    assert vco.covered_margin([(1940, 2030), (2020, 2060)]) == pytest.approx(10)
    assert vco.covered_margin([(2020, 2060), (1940, 2030)]) == pytest.approx(10)


def test_end_margins_of_one_band():
    levels = np.array(vco.LEVELS)
    freq = 2020 + 25 * (levels - 0.8)
    # 2020 at 0.8 V and 2060 at 2.4 V
    below, above = vco.end_margins(levels, freq)
    assert below == pytest.approx(-70)
    assert above == pytest.approx(10)
    below, above = vco.end_margins(levels, freq - 100)
    assert below == pytest.approx(30)
    assert above == pytest.approx(-90)
    with pytest.raises(vco.MeasureError):
        vco.end_margins(levels, freq[::-1])


def test_each_end_keeps_its_own_margin():
    assert vco.covered_ends([(1940, 2030), (2020, 2075)]) == pytest.approx((10, 25))
    assert vco.covered_ends([(2020, 2075), (1925, 2030)]) == pytest.approx((25, 25))
    assert vco.covered_ends([(1965, 2030), (2020, 2100)]) == pytest.approx((-15, 50))
    low, high = vco.covered_ends([(1900, 1990), (2010, 2100)])
    assert low < 0 and high < 0
    # a gap above the middle cuts the top end short
    assert vco.covered_ends([(1900, 2010), (2020, 2100)]) == pytest.approx((50, -40))
    with pytest.raises(vco.MeasureError):
        vco.covered_ends([])


@pytest.mark.parametrize("order", [(-40.0, 125.0), (125.0, -40.0)])
def test_combine_takes_the_worst_temperature(order):
    base = vco.band_figures(linear_bands())
    worse = dict(base, range_margin_mhz=-3.0, overlap_steps=0.3)
    per_temp = {order[0]: base, order[1]: worse}
    figures = vco.combine(per_temp)
    assert figures["vco_range_margin_mhz"] == -3.0
    assert figures["band_overlap_steps"] == 0.3
    assert figures["range_margin_temp"] == order[1]


@pytest.mark.parametrize("order", [(-40.0, 125.0), (125.0, -40.0)])
def test_combine_takes_each_end_at_its_own_worst_temperature(order):
    cold = dict(vco.band_figures(linear_bands()), range_margin_low_mhz=12.0, range_margin_high_mhz=40.0)
    hot = dict(cold, range_margin_low_mhz=35.0, range_margin_high_mhz=21.0)
    per_temp = dict(zip(order, (cold, hot)))
    figures = vco.combine(per_temp)
    assert figures["range_margin_low_mhz"] == 12.0
    assert figures["range_margin_low_temp"] == order[0]
    assert figures["range_margin_high_mhz"] == 21.0
    assert figures["range_margin_high_temp"] == order[1]


def test_bands_out_of_order_raise():
    curves = linear_bands()
    curves[0], curves[1] = curves[1], curves[0]
    with pytest.raises(vco.MeasureError):
        vco.band_figures(curves)


def test_missing_band_raises():
    curves = linear_bands()
    del curves[7]
    with pytest.raises(vco.MeasureError):
        vco.band_figures(curves)


def test_garbled_tables_raise():
    rows = staircase([2000.0] * 6)
    with pytest.raises(vco.MeasureError):
        vco.tuning_curve(rows[:, :3])
    short = rows[: len(rows) // 2]
    with pytest.raises(vco.MeasureError):
        vco.tuning_curve(short)
    bad = rows.copy()
    bad[100, 1] = np.nan
    with pytest.raises(vco.MeasureError):
        vco.tuning_curve(bad)
    with pytest.raises(vco.MeasureError):
        vco.tuning_curve(rows[::-1])


def test_unsettled_vtune_raises():
    rows = staircase([2000.0] * 6)
    rows[:, 3] += 0.1
    with pytest.raises(vco.MeasureError):
        vco.tuning_curve(rows)


def test_too_few_cycles_raise():
    rows = staircase([200.0] * 6)
    with pytest.raises(vco.MeasureError):
        vco.tuning_curve(rows)


def stress_figures(vce_a, vce_b, vbc_a, vbc_b):
    return {"vce_peak_a_v": vce_a, "vce_peak_b_v": vce_b, "vbc_peak_a_v": vbc_a, "vbc_peak_b_v": vbc_b}


@pytest.mark.parametrize("reverse", [False, True])
def test_pair_stress_takes_the_worst_run_and_side(reverse):
    runs = {(-40.0, 0): stress_figures(1.59, 1.61, -0.02, 0.01),
            (125.0, 0): stress_figures(1.53, 1.52, -0.08, 0.12)}
    if reverse:
        runs = dict(reversed(list(runs.items())))
    stress = vco.pair_stress(runs)
    assert stress["vce_peak_max_v"] == pytest.approx(1.61)
    assert stress["vce_peak_run"] == (-40.0, 0)
    assert stress["vbc_peak_max_v"] == pytest.approx(0.12)
    assert stress["vbc_peak_run"] == (125.0, 0)


def test_pair_stress_keeps_a_negative_vbc():
    stress = vco.pair_stress({(27.0, 8): stress_figures(1.5, 1.4, -0.3, -0.1)})
    assert stress["vbc_peak_max_v"] == pytest.approx(-0.1)


@pytest.mark.parametrize("figures", [
    {"vce_peak_a_v": 1.5, "vbc_peak_a_v": 0.0, "vbc_peak_b_v": 0.0},
    stress_figures(1.5, float("nan"), 0.0, 0.0),
])
def test_pair_stress_with_a_missing_or_garbled_figure_raises(figures):
    with pytest.raises(vco.MeasureError):
        vco.pair_stress({(27.0, 8): figures})
    with pytest.raises(vco.MeasureError):
        vco.pair_stress({})


def level_rows(freq_mhz, level, start=vco.LEVEL_START_S, count=vco.LEVEL_COUNT_S):
    time = np.arange(0, start + count + STEP, STEP)
    tank = 0.5 * np.sin(2 * np.pi * freq_mhz * 1e6 * time + 0.3)
    return np.column_stack([time, tank, time, np.full_like(time, level)])


def test_level_deck_holds_one_level_and_counts_over_tcount():
    text = (vco.spice.ROOT / vco.TUNE_DECK).read_text()
    deck = vco.level_deck(text, 1.2)
    assert "Vtune tunesrc 0 1.2000\n" in deck
    assert "PWL" not in deck.split("Vtune tunesrc", 1)[1].split("\n", 1)[0]
    assert ".param tstop={tfirst}\n.csparam tcount={tcount}" in deck
    assert "let tlast = tfirst - tcount" in deck
    assert "from=$&tfirst" not in deck
    assert deck.count("from=$&tlast to=$&tstop") == 12


def test_level_deck_of_a_changed_deck_raises():
    text = (vco.spice.ROOT / vco.TUNE_DECK).read_text()
    with pytest.raises(vco.MeasureError):
        vco.level_deck(text.replace("let tlast = tfirst + 4*tseg", "let tlast = tfirst"), 1.2)
    with pytest.raises(vco.MeasureError):
        vco.level_deck(text.replace("from=$&tfirst to=$&tstop", "from=0 to=$&tstop", 1), 1.2)
    with pytest.raises(vco.MeasureError):
        vco.level_deck(text, float("nan"))


@pytest.mark.parametrize("freq", [1950.0, 2049.5])
def test_level_frequency_of_a_known_tone(freq):
    assert vco.level_frequency(level_rows(freq, 2.0), 2.0) == pytest.approx(freq, abs=0.05)


def test_level_frequency_checks_the_level_and_the_record():
    rows = level_rows(2000.0, 1.6)
    with pytest.raises(vco.MeasureError):
        vco.level_frequency(rows, 1.2)
    with pytest.raises(vco.MeasureError):
        vco.level_frequency(rows[: len(rows) // 2], 1.6)
    with pytest.raises(vco.MeasureError):
        vco.level_frequency(rows[:, :3], 1.6)
    with pytest.raises(vco.MeasureError):
        vco.level_frequency(level_rows(1000.0, 1.6), 1.6)


def test_band_result_without_a_level_run_raises(tmp_path):
    with pytest.raises(vco.MeasureError):
        vco.band_result(tmp_path, 27.0, 8)


def write_level_run(folder, freq_mhz, level, vce, vbc, swing, seconds=5.5):
    folder.mkdir(parents=True)
    np.savetxt(folder / vco.WAVE_FILE, level_rows(freq_mhz, level))
    folder.joinpath("ngspice.log").write_text(
        f"vco_current_ma = 3.9\nbuf_current_ma = 3.8\ntank_swing_v = {swing}\nbuf_swing_v = 0.55\n"
        f"pre_swing_v = {swing / 2}\n"
        f"vce_peak_a_v = {vce}\nvce_peak_b_v = {vce - 0.01}\nvbc_peak_a_v = {vbc}\nvbc_peak_b_v = {vbc - 0.02}\n"
        f"Total analysis time (seconds) = {seconds}\n")


@pytest.mark.parametrize("reverse", [False, True])
def test_band_result_takes_the_curve_and_the_worst_level(tmp_path, reverse):
    levels = list(vco.LEVELS)
    freqs = [1950.0 + 30.0 * (level - 0.6) for level in levels]
    vce = [1.50, 1.52, 1.58, 1.51, 1.50, 1.49]
    vbc = [-0.2, -0.1, -0.15, -0.05, -0.3, -0.2]
    if reverse:
        vce, vbc = vce[::-1], vbc[::-1]
    for k, level in enumerate(levels):
        write_level_run(vco.level_folder(tmp_path, 27.0, 8, level), freqs[k], level, vce[k], vbc[k],
                        0.6 - 0.01 * k)
    found, freq, figures, seconds = vco.band_result(tmp_path, 27.0, 8)
    assert np.allclose(found, levels)
    assert np.allclose(freq, freqs, atol=0.05)
    assert figures["vce_peak_a_v"] == pytest.approx(1.58)
    assert figures["vbc_peak_a_v"] == pytest.approx(-0.05)
    # currents and swing from the top level
    assert figures["tank_swing_v"] == pytest.approx(0.55)
    assert figures["pre_swing_v"] == pytest.approx(0.275)
    assert seconds == pytest.approx(33.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_level_seconds_per_run(tmp_path, reverse):
    levels = list(vco.LEVELS)
    seconds = [40.0, 110.0, 95.5, 101.0, 99.0, 172.0]
    if reverse:
        seconds = seconds[::-1]
    for k, level in enumerate(levels):
        write_level_run(vco.level_folder(tmp_path, -40.0, 0, level), 2000.0, level, 1.5, -0.1, 0.5,
                        seconds[k])
    found = vco.level_seconds(tmp_path, -40.0, 0)
    assert found == pytest.approx(seconds)
    assert max(found) == pytest.approx(172.0)


def test_level_seconds_without_a_time_or_a_run_raises(tmp_path):
    for level in vco.LEVELS:
        write_level_run(vco.level_folder(tmp_path, 27.0, 3, level), 2000.0, level, 1.5, -0.1, 0.5)
    log = vco.level_folder(tmp_path, 27.0, 3, vco.LEVELS[2]) / "ngspice.log"
    log.write_text(log.read_text().replace("Total analysis time", "Total time"))
    with pytest.raises(vco.MeasureError):
        vco.level_seconds(tmp_path, 27.0, 3)
    with pytest.raises(vco.MeasureError):
        vco.level_seconds(tmp_path, 27.0, 4)


def test_band_result_without_the_prescaler_swing_raises(tmp_path):
    for level in vco.LEVELS:
        write_level_run(vco.level_folder(tmp_path, 27.0, 5, level), 2000.0, level, 1.5, -0.1, 0.5)
    log = vco.level_folder(tmp_path, 27.0, 5, vco.LEVELS[-1]) / "ngspice.log"
    log.write_text(log.read_text().replace("pre_swing_v", "pre_swing"))
    with pytest.raises(vco.MeasureError):
        vco.band_result(tmp_path, 27.0, 5)


FIXTURE = ("xbias vddbias 0 vddbias", "Xpre vddpre 0 tp tn p0 p1 mi op on mo ib_pre prescaler",
           "Xc2c vddpre 0 op on cnt ib_c2c cml2cmos", "Cw_tp tp 0 15f", "Cw_tn tn 0 15f",
           ".option rshunt=1e9")


def test_the_tuning_deck_carries_the_real_load():
    text = (vco.spice.ROOT / vco.TUNE_DECK).read_text()
    for line in FIXTURE:
        assert line in text
    assert "Cprep" not in text and "Iibvco" not in text
    assert {"prescaler", "bias", "cml2cmos"} <= set(vco.CELLS)


@pytest.mark.parametrize("deck", ["bench/vco_cin.sp", "bench/vco_noise.sp", "bench/vco_isf.sp",
                                  "bench/vco_cycle.sp", "bench/vco_phase_noise.sp"])
def test_small_signal_and_isf_decks_take_the_tuning_decks_stand_in(deck):
    text = (vco.spice.ROOT / deck).read_text()
    standin = vco.deck_text()
    for line in FIXTURE[:1] + FIXTURE[3:] + ("Cpre_p tp 0 5f", "Cpre_n tn 0 5f"):
        assert line in text and line in standin
    assert "Xpre " not in text and "Iibvco" not in text


def test_standin_deck_replaces_the_prescaler_and_its_figures():
    loaded = vco.deck_text(loaded=True)
    standin = vco.deck_text()
    assert "Xpre " in loaded and "pre_swing_v" in loaded
    assert "Xpre " not in standin and "Xc2c " not in standin and "v(op)" not in standin
    assert "pre_swing_v" not in standin and "pre_current_ma" not in standin
    assert "Cpre_p tp 0 5f" in standin and "Cw_tp tp 0 15f" in standin
    # the rest of the fixture stays as it is
    assert standin.count("bank_hold") == loaded.count("bank_hold")
    assert standin.count("xbias ") == loaded.count("xbias ") == 1


def test_standin_deck_of_a_changed_fixture_raises():
    text = vco.deck_text(loaded=True)
    with pytest.raises(vco.MeasureError):
        vco.standin_deck(text.replace("* prescaler held at divide by 4", "* prescaler"))
    with pytest.raises(vco.MeasureError):
        vco.standin_deck(text.replace("meas tran pre_pp", "meas tran prescaler_pp"))


def test_finished_run_takes_a_gmin_step_failure_but_no_other(tmp_path):
    folder = vco.level_folder(tmp_path, 27.0, 2, 1.6)
    write_level_run(folder, 2000.0, 1.6, 1.5, -0.1, 0.5)
    log = folder / "ngspice.log"
    log.write_text("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n"
                   + log.read_text())
    assert vco.finished_run(folder).figures["tank_swing_v"] == pytest.approx(0.5)
    log.write_text(log.read_text() + " meas tran tank_pp pp v(tp) from=8e-09 to=2e-08 failed!\n")
    with pytest.raises(vco.MeasureError):
        vco.finished_run(folder)


def test_level_run_retries_a_failed_operating_point_with_klu(tmp_path, monkeypatch):
    deck = tmp_path / "vco_level_800.sp"
    deck.write_text("title\n.option method=trap\n.end\n")
    folder = tmp_path / "run"
    calls = []

    def fake_run(path, run_folder, setup, params, temp):
        calls.append(Path(path))
        if len(calls) == 1:
            Path(run_folder).mkdir(parents=True, exist_ok=True)
            (Path(run_folder) / "ngspice.log").write_text("Error: Transient op failed, timestep too small\n")
            raise vco.spice.SimulationError("ngspice exit 1")
        return "second"

    monkeypatch.setattr(vco.spice, "run", fake_run)
    assert vco.level_run(deck, folder, None, {}, 125.0) == "second"
    assert calls[1].name == "vco_level_800_klu.sp"
    assert ".option method=trap klu" in calls[1].read_text()


def test_level_run_passes_other_failures_on(tmp_path, monkeypatch):
    deck = tmp_path / "vco_level_800.sp"
    deck.write_text("title\n.option method=trap\n.end\n")

    def fake_run(path, run_folder, setup, params, temp):
        Path(run_folder).mkdir(parents=True, exist_ok=True)
        (Path(run_folder) / "ngspice.log").write_text("Error: no such vector\n")
        raise vco.spice.SimulationError("ngspice exit 1")

    monkeypatch.setattr(vco.spice, "run", fake_run)
    with pytest.raises(vco.spice.SimulationError):
        vco.level_run(deck, tmp_path / "run", None, {}, 125.0)


# the tank's AC bench

def parallel_tank(resistance, inductance, f0, coil_resistance, freq=None):
    """Wrdata rows of an ideal parallel RLC and a lone series L-R coil."""
    freq = np.linspace(*vco.TANK_SWEEP_HZ, vco.TANK_POINTS) if freq is None else freq
    omega = 2 * np.pi * freq
    capacitance = 1 / ((2 * np.pi * f0) ** 2 * inductance)
    tank = 1 / (1 / resistance + 1 / (1j * omega * inductance) + 1j * omega * capacitance)
    coil = coil_resistance + 1j * omega * inductance
    return np.column_stack([freq, tank.real, tank.imag, coil.real, coil.imag])


@pytest.mark.parametrize("resistance, inductance, f0", [(200.0, 2e-9, 2.0e9), (90.0, 1.5e-9, 1.7e9)])
def test_tank_figures_of_an_ideal_parallel_tank(resistance, inductance, f0):
    figures = vco.tank_figures(*vco.tank_impedance(parallel_tank(resistance, inductance, f0, 2.5)))
    q = resistance / (2 * np.pi * f0 * inductance)
    assert figures["rp_ohm"] == pytest.approx(resistance, rel=1e-3)
    assert figures["f0_mhz"] == pytest.approx(f0 / 1e6, abs=0.2)
    assert figures["q"] == pytest.approx(q, rel=5e-3)
    assert figures["rp_over_wl"] == pytest.approx(q, rel=1e-3)
    coil_reactance = 2 * np.pi * f0 * inductance
    assert figures["coil_q"] == pytest.approx(coil_reactance / 2.5, rel=1e-3)
    assert figures["coil_rp_ohm"] == pytest.approx((2.5 ** 2 + coil_reactance ** 2) / 2.5, rel=1e-3)
    assert figures["coil_l_nh"] == pytest.approx(inductance * 1e9, rel=1e-3)


def test_tank_bench_in_ngspice_reads_an_ideal_tank(tmp_path):
    capacitance = 1 / ((2 * np.pi * 2.0e9) ** 2 * 2e-9)
    deck = tmp_path / "ideal_tank.sp"
    deck.write_text("Ideal parallel tank and a lone coil\nRt tp tn 200\nLt tp tn 2n\n"
                    f"Ct tp tn {capacitance:.6e}\nVg tn 0 0\nLc cp mc 2n\nRc mc cn 2.5\nVc cn 0 0\n"
                    + vco.TANK_SOURCES + vco.TANK_CONTROL + ".end\n")
    setup = vco.spice.Setup("tt", "* no models\n", "* no cells\n", 27.0, 3.3)
    result = vco.spice.run(deck, tmp_path / "run", setup)
    figures = vco.tank_figures(*vco.tank_impedance(result.table(vco.TANK_WAVE)))
    assert figures["rp_ohm"] == pytest.approx(200.0, rel=1e-3)
    assert figures["f0_mhz"] == pytest.approx(2000.0, abs=0.2)
    assert figures["q"] == pytest.approx(200.0 / (8 * np.pi), rel=5e-3)
    assert figures["coil_q"] == pytest.approx(8 * np.pi / 2.5, rel=1e-3)


def test_tank_tables_that_are_garbled_raise():
    rows = parallel_tank(200.0, 2e-9, 2.0e9, 2.5)
    with pytest.raises(vco.MeasureError):
        vco.tank_impedance(rows[:, :4])
    with pytest.raises(vco.MeasureError):
        vco.tank_impedance(rows[:3])
    broken = rows.copy()
    broken[100, 1] = np.nan
    with pytest.raises(vco.MeasureError):
        vco.tank_impedance(broken)
    with pytest.raises(vco.MeasureError):
        vco.tank_impedance(rows[::-1])


@pytest.mark.parametrize("span", [(1.0e9, 1.95e9), (2.05e9, 3.0e9), (1.0e9, 2.08e9), (1.93e9, 3.0e9)])
def test_tank_peak_or_half_power_point_outside_the_sweep_raises(span):
    rows = parallel_tank(200.0, 2e-9, 2.0e9, 2.5, np.linspace(*span, 500))
    with pytest.raises(vco.MeasureError):
        vco.tank_figures(*vco.tank_impedance(rows))


def test_tank_with_a_coil_that_is_not_inductive_raises():
    rows = parallel_tank(200.0, 2e-9, 2.0e9, 2.5)
    rows[:, 4] *= -1
    with pytest.raises(vco.MeasureError):
        vco.tank_figures(*vco.tank_impedance(rows))


def test_tank_deck_turns_the_tail_off_and_injects_across_the_tank():
    text = vco.tank_deck(vco.deck_text(loaded=True))
    assert "Vtailoff ibvco 0 0" in text and "Vmibvco" not in text
    assert "Rvco ib_vco 0 8k" in text and "Vmibbuf ib_buf ibbuf 0" in text
    assert "Ikick" not in text and "PWL" not in text and "tran " not in text
    assert "Vtune tunesrc 0 {vtune}" in text
    assert "Iinj tn tp dc 0 ac 1" in text and "Xlone cp cn vddcore 0 coil" in text
    assert "Xpre vddpre 0 tp tn" in text and "v(xcore.tail)" not in text
    assert text.count(".control") == 1 and text.count(".endc") == 1


def test_tank_deck_of_a_changed_deck_raises():
    text = vco.deck_text(loaded=True)
    with pytest.raises(vco.MeasureError):
        vco.tank_deck(text.replace("Vmibvco ib_vco ibvco 0", "Vmibvco ib_vco ibvco 0.1"))
    with pytest.raises(vco.MeasureError):
        vco.tank_deck(text.replace("* start-up kick", "* kick"))


def test_tank_check_names_each_band_by_its_own_run(tmp_path, monkeypatch):
    tanks = {0: (210.0, 2.1e9), 15: (170.0, 1.85e9)}

    def fake_run(deck, folder, setup, params, temp):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        resistance, f0 = tanks[params["band"]]
        np.savetxt(folder / vco.TANK_WAVE, parallel_tank(resistance, 2e-9, f0, 2.5))
        return vco.spice.Result(folder, {}, "")

    monkeypatch.setattr(vco.spice, "run", fake_run)
    figures = vco.tank_check(None, tmp_path, jobs=1)
    assert figures["tank_rp_ohm_b0"] == pytest.approx(210.0, rel=1e-3)
    assert figures["tank_rp_ohm_b15"] == pytest.approx(170.0, rel=1e-3)
    assert figures["tank_f0_mhz_b0"] == pytest.approx(2100.0, abs=0.2)
    assert figures["tank_f0_mhz_b15"] == pytest.approx(1850.0, abs=0.2)
    assert figures["coil_q_b15"] < figures["coil_q_b0"]


def test_tank_check_without_its_table_raises(tmp_path, monkeypatch):
    def fake_run(deck, folder, setup, params, temp):
        Path(folder).mkdir(parents=True, exist_ok=True)
        return vco.spice.Result(Path(folder), {}, "")

    monkeypatch.setattr(vco.spice, "run", fake_run)
    with pytest.raises(vco.spice.SimulationError):
        vco.tank_check(None, tmp_path, jobs=1)


NETLIST = """* leaf cells
.subckt coil tp tn ct vss
XMv1p a b a vss sg13_hv_nmos
.ends coil
.subckt vco_core vdd vss tp tn
XMv1p vtune gate1p vtune vss sg13_hv_nmos w=10u l=2u
XMv1n vtune gate1n vtune vss sg13_hv_nmos w=10u l=2u
XCv1p tp gate1p cap_cmim w=20u l=20u
.ends vco_core
"""


def test_cut_lines_cuts_inside_the_named_cell_alone():
    text = vco.cut_lines(NETLIST, vco.TANK_GROUPS["varactor_devices"][1], "vco_core")
    assert text.count("* cut XMv") == 2
    assert "\nXMv1p a b a vss" in text and "\nXCv1p tp" in text
    assert vco.cut_lines(NETLIST, r"^XMv1p ").count("* cut ") == 2


def test_cut_lines_without_a_match_raises():
    with pytest.raises(vco.MeasureError):
        vco.cut_lines(NETLIST, r"^XMs\d+ ", "vco_core")
    with pytest.raises(vco.MeasureError):
        vco.cut_lines(NETLIST, r"^XCv1p ", "coil")


def test_tank_split_takes_each_group_out_where_it_lives(tmp_path, monkeypatch):
    def fake_check(setup, folder, jobs, temp, text=None):
        rp = 250.0 if "* cut XMv1p" in setup.netlist else 200.0
        if text is not None and "* cut Xbuf " in text:
            rp = 210.0
        figures = {}
        for band in vco.TANK_BANDS:
            figures.update({f"tank_rp_ohm_b{band}": rp - band, f"tank_f0_mhz_b{band}": 2000.0,
                            f"tank_q_b{band}": 8.0, f"coil_rp_ohm_b{band}": 300.0})
        return figures

    monkeypatch.setattr(vco, "tank_check", fake_check)
    setup = vco.spice.Setup("tt", "* no models\n", NETLIST, 27.0, 3.3)
    groups = {name: vco.TANK_GROUPS[name] for name in ("varactor_devices", "buffer")}
    table = vco.tank_split(setup, tmp_path, 1, groups=groups)
    assert table[("all", 0)]["share_ms"] == 0.0
    assert table[("all", 0)]["load_ms"] == pytest.approx(1e3 / 200 - 1e3 / 300)
    assert table[("varactor_devices", 0)]["share_ms"] == pytest.approx(1e3 / 200 - 1e3 / 250)
    assert table[("varactor_devices", 15)]["share_ms"] == pytest.approx(1e3 / 185 - 1e3 / 235)
    assert table[("buffer", 0)]["share_ms"] == pytest.approx(1e3 / 200 - 1e3 / 210)


def failing_op(run_folder):
    Path(run_folder).mkdir(parents=True, exist_ok=True)
    (Path(run_folder) / "ngspice.log").write_text("Error: Transient op failed, timestep too small\n")
    raise vco.spice.SimulationError("ngspice exit 1")


COOL_RAW_TEXT = """Title: vco tuning curve of one band
Plotname: Operating Point
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(tp)\tvoltage
\t1\tv(xcore.xqa.t)\tvoltage
\t2\ti(vcore)\tcurrent
\t3\tv(xbias.vbp)\tvoltage
Values:
 0\t3.3
\t0.004
\t-0.0039
\t2.15
"""

LADDER_DECK = ("title\n.include cells.spice\n.option method=trap\n.control\ntran 10p 20n\n"
               "echo \"tank_swing_v = 0.3\"\n.endc\n.end\n")


def test_level_run_seeds_a_third_run_from_the_cool_operating_point(tmp_path, monkeypatch):
    deck = tmp_path / "vco_level_800.sp"
    deck.write_text(LADDER_DECK)
    folder = tmp_path / "run"
    calls = []

    def fake_run(path, run_folder, setup, params, temp, generated=None):
        calls.append((Path(path), Path(run_folder), generated))
        if len(calls) <= 2:
            failing_op(run_folder)
        if len(calls) == 3:
            Path(run_folder).mkdir(parents=True, exist_ok=True)
            (Path(run_folder) / vco.COOL_RAW).write_text(COOL_RAW_TEXT)
            return "cool op"
        return "seeded"

    monkeypatch.setattr(vco.spice, "run", fake_run)
    setup = vco.spice.Setup("ss", "", "XQa c b e s npn13G2 Nx=2  $ pair\nXM1 d g s b sg13_hv_nmos\n",
                            125.0, 3.135, {})
    assert vco.level_run(deck, folder, setup, {}, 125.0) == "seeded"
    op_deck, op_folder, cool = calls[2]
    assert op_folder != folder
    assert ".include cells_cool.spice" in op_deck.read_text() and "\nop\n" in op_deck.read_text()
    assert "selft=0" in cool[vco.COOL_CELLS].splitlines()[0]
    assert "selft=0" not in cool[vco.COOL_CELLS].splitlines()[1]
    seeded, seeded_folder, sets = calls[3]
    assert seeded_folder == folder
    assert ".include cells.spice" in seeded.read_text() and ".option method=trap klu" in seeded.read_text()
    assert sets[vco.COOL_SETS] == ".nodeset v(tp)=3.3\n.nodeset v(xbias.vbp)=2.15\n"


def test_level_run_runs_cool_as_the_last_resort_and_says_so(tmp_path, monkeypatch):
    deck = tmp_path / "vco_level_800.sp"
    deck.write_text(LADDER_DECK)
    calls = []

    def fake_run(path, run_folder, setup, params, temp, generated=None):
        calls.append((Path(path), generated))
        if len(calls) == 3:
            Path(run_folder).mkdir(parents=True, exist_ok=True)
            (Path(run_folder) / vco.COOL_RAW).write_text(COOL_RAW_TEXT)
            return "cool op"
        if len(calls) < 5:
            failing_op(run_folder)
        return "cool"

    monkeypatch.setattr(vco.spice, "run", fake_run)
    setup = vco.spice.Setup("ff", "", "XQa c b e s npn13G2 Nx=2\n", 125.0, 3.465, {})
    assert vco.level_run(deck, tmp_path / "run", setup, {}, 125.0) == "cool"
    last, generated = calls[4]
    assert vco.COOL_MARK in last.read_text() and ".include cells_cool.spice" in last.read_text()
    assert "selft=0" in generated[vco.COOL_CELLS]


def test_without_selfheat_keeps_comments_and_other_devices():
    text = "XQt tail ib te vss npn13G2 Nx=4  $ 4x the reference\nXR1 a b vss rppd w=1u l=2u\n"
    lines = vco.without_selfheat(text).splitlines()
    assert lines[0].split("$")[0].split()[-1] == "selft=0"
    assert lines[0].endswith("$ 4x the reference")
    assert lines[1] == "XR1 a b vss rppd w=1u l=2u"


@pytest.mark.parametrize("text", ["", "No. Variables: 2\nVariables:\n\t0\tv(a)\tvoltage\n",
                                  COOL_RAW_TEXT.replace("2.15", "two")])
def test_op_nodesets_refuse_a_garbled_raw_file(text):
    with pytest.raises(vco.MeasureError):
        vco.op_nodesets(text)
