import copy

import numpy as np
import pytest
from scipy.optimize import brentq

from convclock import benches, fitted_loop, loop
from convclock import filter as loop_filter
from convclock import spice

LEVELS = [0.6, 0.8, 1.2, 1.6, 2.0, 2.4]
STEPS = [[0.8, 1.2], [1.2, 1.6], [1.6, 2.0], [2.0, 2.4]]
ICP = 0.5e-3
R, C, N, T = 8e3, 140e-12, 20.0, 10e-9


def second_order_record():
    network = loop_filter.LoopFilter((
        loop_filter.resistor("r1", "in", "n1", R), loop_filter.capacitor("c1", "n1", "vss", C),
        loop_filter.capacitor("c2", "in", "vss", C * 1e-4),
        loop_filter.resistor("r3", "in", "vtune", 1.0),
        loop_filter.capacitor("c3", "vtune", "vss", 1e-15),
    ), source="test")
    return network.record()


def fitted(kvco, network=None, cvco=(0.0,) * 5, ibleed=0.0):
    """kvco: {band: [MHz/V per window step]}; band curves pass 2000 MHz at 1.6 V in band 0."""
    frequency, centre = {}, {}
    for band, slopes in kvco.items():
        base = 2000.0 - 60.0 * int(band)
        points = [0.0]
        for (low, high), slope in zip([[0.6, 0.8]] + STEPS, [slopes[0]] + list(slopes)):
            points.append(points[-1] + slope * (high - low))
        frequency[band] = [p - points[3] + base for p in points]
        centre[band] = float(np.mean(slopes[1:3]))
    return {
        "corner": {"name": "tt", "temp_c": 27.0, "vdd": 3.3, "params": {}},
        "vco": {"levels_v": LEVELS, "window_steps_v": STEPS,
                "frequency_mhz": {"27": frequency},
                "kvco_mhz_per_v": {"27": {b: list(s) for b, s in kvco.items()}},
                "kvco_centre_mhz_per_v": {"27": centre},
                "input_capacitance": {"levels_v": [0.8, 1.2, 1.6, 2.0, 2.4],
                                      "farad": list(cvco), "band": 8}},
        "pump": {"icp_up_a": ICP, "icp_dn_a": ICP, "ibleed_a": ibleed},
        "filter": network or second_order_record(),
        "noise": None,
    }


def sampled_margin(kvco_hz):
    """Phase margin of L(z) = Icp Kvco T / N (R / (z - 1) + T z / (C (z - 1)^2))."""
    def gain(f):
        z = np.exp(2j * np.pi * f * T)
        return ICP * kvco_hz * T / N * (R / (z - 1) + T * z / (C * (z - 1) ** 2))
    crossover = brentq(lambda f: abs(gain(f)) - 1, 1e4, 1e7)
    return 180 + np.degrees(np.angle(gain(crossover)))


def sampled_bandwidth(kvco_hz):
    def closed(f):
        z = np.exp(2j * np.pi * f * T)
        gain = ICP * kvco_hz * T / N * (R / (z - 1) + T * z / (C * (z - 1) ** 2))
        return abs(gain / (1 + gain))
    grid = np.geomspace(1e4, 5e7, 4000)
    above = np.nonzero([closed(f) >= 1 / np.sqrt(2) for f in grid])[0][-1]
    return brentq(lambda f: closed(f) - 1 / np.sqrt(2), grid[above], grid[above + 1])


def continuous_margin(kvco_hz):
    a, tau = ICP * kvco_hz / (N * C), R * C
    w_c = np.sqrt((a**2 * tau**2 + np.sqrt(a**4 * tau**4 + 4 * a**2)) / 2)
    w_n = np.sqrt(a)
    zeta = tau * w_n / 2
    w_3db = w_n * np.sqrt(1 + 2 * zeta**2 + np.sqrt((1 + 2 * zeta**2) ** 2 + 1))
    return np.degrees(np.arctan(w_c * tau)), w_3db / (2 * np.pi)


# phase margin and bandwidth

def test_phase_margin_known_answer():
    figures = fitted_loop.loop_figures(fitted({"0": [30.0] * 4}))
    assert figures["phase_margin_deg"] == pytest.approx(sampled_margin(30e6), abs=0.1)
    margin, bandwidth = continuous_margin(30e6)
    assert figures["phase_margin_continuous_deg"] == pytest.approx(margin, abs=0.1)
    assert figures["loop_bw_continuous_mhz"] == pytest.approx(bandwidth / 1e6, rel=3e-3)
    assert figures["loop_bw_mhz"] == pytest.approx(sampled_bandwidth(30e6) / 1e6, rel=2e-3)
    # without C2 the sampled loop peaks more than the continuous one
    assert figures["loop_bw_mhz"] > 1.02 * figures["loop_bw_continuous_mhz"]
    # a factor of 2 in Kvco moves every figure
    doubled = fitted_loop.loop_figures(fitted({"0": [60.0] * 4}))
    assert doubled["loop_bw_mhz"] > 1.5 * figures["loop_bw_mhz"]
    assert doubled["phase_margin_deg"] == pytest.approx(sampled_margin(60e6), abs=0.1)


def test_worst_band_either_order():
    # this second-order loop loses margin at low gain
    low, high = {"0": [40.0] * 4}, {"1": [12.0] * 4}
    expected = sampled_margin(12e6)
    assert expected < sampled_margin(40e6) - 5
    for kvco in ({**low, **high}, {**high, **low}):
        figures = fitted_loop.loop_figures(fitted(kvco))
        assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.1)
        assert figures["phase_margin_band"] == 1
        assert figures["phase_margin_kvco_mhz_per_v"] == pytest.approx(12.0)
        assert figures["word_band"] == 0


def test_worst_window_step_either_order():
    for slopes, vtune in (([12.0, 30.0, 30.0, 40.0], 1.0), ([40.0, 30.0, 30.0, 12.0], 2.2)):
        figures = fitted_loop.loop_figures(fitted({"0": slopes}))
        assert figures["phase_margin_vtune_v"] == pytest.approx(vtune)
        assert figures["phase_margin_deg"] == pytest.approx(sampled_margin(12e6), abs=0.1)


def test_vco_capacitance_at_the_step_either_order():
    # the ladder loses margin with more capacitance at vtune, so the worst step is where
    # the VCO's input capacitance peaks
    network = loop_filter.example(cvco=0.0).record()
    rising = (0.4e-12, 0.4e-12, 0.4e-12, 0.4e-12, 1.4e-12)
    for cvco, vtune in ((rising, 2.2), (rising[::-1], 1.0)):
        figures = fitted_loop.loop_figures(fitted({"0": [30.0] * 4}, network, cvco))
        assert figures["phase_margin_vtune_v"] == pytest.approx(vtune)
        heavy = loop.Loop(icp=ICP, ibleed=0.0, kvco=30e6, n=20.0,
                          lf=loop_filter.example(cvco=0.9e-12))
        assert figures["phase_margin_deg"] == pytest.approx(loop.margins(heavy)[1], abs=1e-6)


@pytest.mark.parametrize("path", [("filter",), ("pump", "icp_up_a"), ("vco", "input_capacitance"),
                                  ("vco", "kvco_mhz_per_v", "27"), ("corner", "temp_c")])
def test_missing_parameter_fails(path):
    table = fitted({"0": [30.0] * 4})
    parent = table
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    with pytest.raises(spice.SimulationError, match="no "):
        fitted_loop.loop_figures(table)


@pytest.mark.parametrize("change", ["nan_kvco", "nan_icp", "short_band", "nan_cvco", "no_bands"])
def test_garbled_parameter_fails(change):
    table = fitted({"0": [30.0] * 4, "1": [25.0] * 4})
    if change == "nan_kvco":
        table["vco"]["kvco_mhz_per_v"]["27"]["1"][2] = float("nan")
    elif change == "nan_icp":
        table["pump"]["icp_up_a"] = float("nan")
    elif change == "short_band":
        table["vco"]["kvco_mhz_per_v"]["27"]["1"].pop()
    elif change == "nan_cvco":
        table["vco"]["input_capacitance"]["farad"][2] = float("nan")
    else:
        table["vco"]["kvco_mhz_per_v"]["27"] = {}
    with pytest.raises((spice.SimulationError, ValueError)):
        fitted_loop.loop_figures(table)


def test_swapped_pump_sign_gives_no_margin():
    table = fitted({"0": [30.0] * 4})
    table["pump"]["icp_up_a"] = -ICP
    with pytest.raises((ValueError, loop.LoopError)):
        fitted_loop.loop_figures(table)


# one-sided margin

def test_one_sided_margin_is_the_bleed_offset_without_the_modulator(monkeypatch):
    network = loop_filter.example(cvco=0.0).record()
    offset_ps = 80e-6 * T / ICP * 1e12

    def steady(integer, fraction, cycles):
        return np.zeros(cycles, dtype=int), None

    with monkeypatch.context() as patch:
        patch.setattr(fitted_loop.mash, "run", steady)
        quiet = fitted_loop.one_sided_margin_ps(fitted({"0": [30.0] * 4}, network, ibleed=80e-6),
                                            words=(20.0,))
        doubled = fitted_loop.one_sided_margin_ps(fitted({"0": [30.0] * 4}, network,
                                                     ibleed=160e-6), words=(20.0,))
    assert quiet == pytest.approx(offset_ps, abs=2)
    assert doubled == pytest.approx(2 * offset_ps, abs=4)

    # the modulator swings the divider phase by one to two VCO periods of 500 ps
    busy = fitted_loop.one_sided_margin_ps(fitted({"0": [30.0] * 4}, network, ibleed=80e-6),
                                       words=(19.6,))
    assert offset_ps - 1100 < busy < offset_ps - 400


def test_one_sided_margin_least_word_either_order():
    network = loop_filter.example(cvco=0.0).record()
    table = fitted({"0": [30.0] * 4}, network, ibleed=80e-6)
    single = {word: fitted_loop.one_sided_margin_ps(table, words=(word,)) for word in (20.0, 19.6)}
    assert single[19.6] < single[20.0]
    for words in ((20.0, 19.6), (19.6, 20.0)):
        assert fitted_loop.one_sided_margin_ps(table, words=words) == pytest.approx(single[19.6])
        assert fitted_loop.one_sided_sweep(table, words=words)[1] == 19.6


def test_one_sided_words_cover_the_range_in_fine_steps():
    words = fitted_loop.ONE_SIDED_WORDS
    assert words[0] == 19.5 and words[-1] == 20.5
    assert max(b - a for a, b in zip(words[:-1], words[1:])) <= 0.025 + 1e-9


def test_one_sided_margin_missing_pump_fails():
    table = fitted({"0": [30.0] * 4})
    del table["pump"]["ibleed_a"]
    with pytest.raises(spice.SimulationError):
        fitted_loop.one_sided_margin_ps(table, words=(20.0,))
    table = copy.deepcopy(fitted({"0": [30.0] * 4}))
    table["pump"]["ibleed_a"] = float("nan")
    with pytest.raises(ValueError):
        fitted_loop.one_sided_margin_ps(table, words=(20.0,))


# the blocks bench, with the block benches stood in for and the filter through ngspice

WINCMP = {"ok": 1.0, "lo_set_v": 0.784, "lo_clear_v": 0.816, "hi_set_v": 2.41, "hi_clear_v": 2.39}


def stand_in_benches(monkeypatch):
    curves = {}
    for temp, shift in ((-40.0, 30.0), (27.0, 0.0), (125.0, -40.0)):
        curves[temp] = {band: [2050.0 - 22.0 * band + shift + 30.0 * (v - 1.6) for v in LEVELS]
                        for band in range(4)}
    vco = {"vco_range_margin_mhz": 50.0, "band_overlap_steps": 0.9, "kvco_window_min": 30.0,
           "range_margin_low_mhz": 50.0, "range_margin_high_mhz": 60.0, "vce_peak_max_v": 1.4,
           "vbc_peak_max_v": 0.1,
           "kvco_window_max": 30.0, "vco_current_ma": 3.9, "buf_current_ma": 3.9,
           "tank_swing_min_v": 0.45, "curves": curves, "cpu_s": 100.0}
    loaded = {"loaded_margin_low_mhz": 40.0, "loaded_margin_high_mhz": 70.0, "loaded_range_margin_mhz": 40.0,
              "loaded_top_mhz": 2171.3, "loaded_runs_selfheat_off": 0,
              "loaded_vce_peak_max_v": 1.45, "loaded_vbc_peak_max_v": 0.05, "loaded_tank_swing_min_v": 0.39,
              "loaded_pre_swing_min_v": 0.3, "loaded_pre_current_ma": 8.0, "loaded_analysis_s_run_max": 50.0,
              "standin_error_mhz": -1.5}
    pump = {"icp_up_ua": 500.0, "icp_dn_ua": 505.0, "ibleed_ua": 80.0, "icp_r1_v": 4.0,
            "offset_ns": 1.6, "icp_mismatch_pct": -1.0, "bias_settle_us": 0.3, "vmid": 1.6,
            "compliance": {"vout_v": [0.0, 1.6, 3.3], "up_a": [500e-6] * 3, "dn_a": [0.0, 505e-6, 505e-6],
                           "bleed_a": [0.0, 80e-6, 80e-6]}}
    cin = {f"vtune_cap_ff_{tag}": value for tag, value in
           zip((8, 12, 16, 20, 24), (1300.0, 1000.0, 800.0, 600.0, 580.0))}
    cin.update(ib_vco_port_v=1.9, ib_buf_port_v=1.9)
    monkeypatch.setattr(benches.vco_measure, "tune", lambda *args, **kwargs: dict(vco))
    monkeypatch.setattr(benches.vco_measure, "input_capacitance", lambda *args, **kwargs: cin)
    monkeypatch.setattr(benches.vco_measure, "loaded_check", lambda *args, **kwargs: dict(loaded))
    monkeypatch.setattr(benches.vco_measure, "tank_check", lambda *args, **kwargs: {
        "tank_rp_ohm_b0": 214.0, "tank_q_b0": 7.9, "tank_f0_mhz_b0": 2118.0,
        "tank_rp_ohm_b15": 171.0, "tank_q_b15": 7.3, "tank_f0_mhz_b15": 1836.0})
    from convclock.measure import bank

    monkeypatch.setattr(bank, "codes", lambda *args, **kwargs: {
        "bank_code_errors": 0, "bank_settle_fast_ns": 77.0, "bankdrv_bias_start_ns": 611.0, "wrong": []})
    monkeypatch.setattr(benches.bankstep, "measure", lambda *args, **kwargs: (
        {}, {"bank_full_swing_max_us": 110.0, "bank_rise_10_90_min_us": 14.0}, None))
    monkeypatch.setattr(benches.bankstep, "comments", lambda *args, **kwargs: ["# bank step"])
    monkeypatch.setattr(benches.pump_measure, "measure", lambda *args, **kwargs: pump)
    monkeypatch.setattr(benches.pfd_measure, "measure",
                        lambda *args, **kwargs: {"reset_ps": 300.0, "reset_over_shift": 2.2})
    def divider_runs(*args, amp, fin, **kwargs):
        # the loaded tank's least swing, peak a side, not the stand-in's, at the VCO's top
        assert amp == pytest.approx(0.195)
        assert fin == pytest.approx(2.18e9)
        return {"divider_count_ok": 1, "divider_delay_ps": 250.0, "divider_current_ma": 4.0,
                "prescaler_vbc_max_v": -0.1, "cml2cmos_vbc_max_v": -0.2}

    monkeypatch.setattr(benches.divider_measure, "over_temperatures", divider_runs)
    monkeypatch.setattr(benches, "run_deck", lambda *args, **kwargs: dict(WINCMP))
    monkeypatch.setattr(benches.pump_measure, "charge_measure", lambda *args, **kwargs: (
        {"charge_line_dev_lock_ps": 2.0}, {"width_s": [1e-9, 2e-9], "charge_c": [-1e-13, 4e-13]}))
    monkeypatch.setattr(benches.lockwin_measure, "measure", lambda *args, **kwargs: {
        "window_lo_ns": -0.6, "window_hi_ns": 4.1, "lockwin_power_uw": 26.0})
    monkeypatch.setattr(benches.noise, "figures", lambda *args, **kwargs: (
        {"jitter_fs": 700.0, "jitter_vco_fs": 300.0, "ref_spur_dbc": -70.0}, None))
    monkeypatch.setattr(benches.spur, "figures", lambda *args, **kwargs: {"frac_spur_dbc": -80.0})


def test_blocks_writes_fitted_parameters_and_judges_from_them(tmp_path, monkeypatch):
    from convclock import coldstart, drift

    stand_in_benches(monkeypatch)
    monkeypatch.setattr(drift, "figures", lambda fitted: ({"drift_phase_error_ns": 1.2,
                                                           "drift_cycle_slips": 0}, [], ["# drift"]))
    monkeypatch.setattr(coldstart, "figures", lambda fitted: ({"lock_time_us": 9.0}, [], ["# lock"]))
    setup = spice.Setup.from_environment("tt")
    figures = benches.blocks(setup, tmp_path, 1)

    import json
    table = json.loads((tmp_path / benches.FITTED).read_text())
    assert table["noise"] == {"jitter_fs": 700.0, "jitter_vco_fs": 300.0}
    assert figures["ref_spur_dbc"] == -70.0
    assert figures["frac_spur_dbc"] == -80.0
    assert figures["pump_charge_line_dev_lock_ps"] == 2.0
    assert table["lockwin"]["window_hi_s"] == pytest.approx(4.1e-9)
    assert table["pump"]["charge_curve"]["charge_c"] == pytest.approx([-1e-13, 4e-13])
    assert table["divider"]["delay_s"] == pytest.approx(250e-12)
    assert table["pump"]["mismatch_pct"] == pytest.approx(-1.0)
    assert table["vco"]["input_capacitance"]["levels_v"] == [0.8, 1.2, 1.6, 2.0, 2.4]
    assert table["vco"]["input_capacitance"]["farad"][0] == pytest.approx(1.3e-12)
    assert table["vco"]["kvco_mhz_per_v"]["27"]["3"] == pytest.approx([30.0] * 4)
    assert table["vco"]["drift"]["frequency_mhz_per_c"]["0"] == pytest.approx(-70.0 / 165)
    assert table["filter"]["source"] == "lf at tt, 27 C (ngspice)"
    assert figures["lf_xr1"] == pytest.approx(table["filter"]["elements"]["xr1"]["value"])
    assert figures["phase_margin_deg"] == pytest.approx(
        fitted_loop.loop_figures(table)["phase_margin_deg"])
    # equal gain everywhere, so the worst step is where the VCO loads vtune most
    assert figures["phase_margin_vtune_v"] == pytest.approx(1.0)
    assert table["wincmp"]["hi_set_v"] == 2.41
    assert table["bias"] == {"settle_s": pytest.approx(0.3e-6), "vmid_v": 1.6}
    assert (figures["drift_phase_error_ns"], figures["lock_time_us"]) == (1.2, 9.0)
    # the range row takes the worse of the stand-in sweep and the loaded runs, and so the stress
    assert figures["vco_range_margin_mhz"] == 40.0 and figures["vco_range_margin_standin_mhz"] == 50.0
    assert figures["vce_peak_max_v"] == 1.45 and figures["vbc_peak_max_v"] == 0.1
    assert (figures["tank_rp_ohm_b0"], figures["tank_q_b15"]) == (214.0, 7.3)
    benches.print_figures(figures)
