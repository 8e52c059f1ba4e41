import math

import numpy as np
import pytest

from convclock import loop as loop_model
from convclock import mash
from convclock import noise
from convclock.measure import noise as measure


@pytest.fixture
def flat_gain(monkeypatch):
    """G(f) = 1 everywhere, so the closed forms below hold without a loop."""
    monkeypatch.setattr(noise, "output_transfer", lambda loop, f: np.ones_like(np.asarray(f, float)))


# integration

def test_white_phase_noise_over_a_known_band():
    f = np.geomspace(1e3, 1e8, 3000)
    level = 1e-12
    jitter = noise.integrated_jitter(f, np.full_like(f, level), 2e9, band=(10e3, 50e6))
    assert jitter == pytest.approx(math.sqrt(level * (50e6 - 10e3)) / (2 * math.pi * 2e9), rel=1e-6)


def test_noise_outside_the_band_is_left_out():
    f = np.geomspace(1e3, 1e8, 3000)
    spectrum = np.where(f > 50e6 * 1.01, 1.0, 1e-12)
    inside = noise.integrated_jitter(f, spectrum, 2e9, band=(10e3, 50e6))
    assert inside == pytest.approx(math.sqrt(1e-12 * 50e6) / (2 * math.pi * 2e9), rel=2e-3)


def test_grid_that_misses_the_band_fails():
    f = np.geomspace(1e5, 1e7, 100)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(f, np.ones_like(f), 2e9, band=(10e3, 50e6))


def test_negative_or_nan_phase_noise_fails():
    f = np.geomspace(1e3, 1e8, 100)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(f, -np.ones_like(f), 2e9)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(f, np.full_like(f, np.nan), 2e9)


# modulator

def test_mash_jitter_against_its_closed_form(flat_gain):
    # With G = 1 the divider phase of a third-order MASH is (1 - z^-1)^2 e with var(e) = 1/12,
    # so its variance over the whole Nyquist band is 6/12 VCO cycles squared.
    loop = loop_model.Loop(n=20.0)
    f = np.geomspace(1.0, 50e6, 20000)
    jitter = noise.integrated_jitter(f, noise.mash_phase_noise(loop, f), loop.f_vco, band=(1.0, 50e6))
    assert jitter == pytest.approx(math.sqrt(0.5) / loop.f_vco, rel=1e-3)


def test_mash_order_sets_the_shaping(flat_gain):
    # second order: (1 - z^-1) e, variance 2/12 cycles squared
    loop = loop_model.Loop(n=20.0)
    f = np.geomspace(1.0, 50e6, 20000)
    jitter = noise.integrated_jitter(f, noise.mash_phase_noise(loop, f, order=2), loop.f_vco,
                                     band=(1.0, 50e6))
    assert jitter == pytest.approx(math.sqrt(2 / 12) / loop.f_vco, rel=1e-3)


def test_bit_exact_mash_phase_matches_the_formula():
    integer, fraction = mash.word_code(19.6)
    n_mash, _ = mash.run(integer, fraction, 1 << 15)
    phase = np.cumsum(n_mash - np.mean(n_mash))
    assert np.var(phase[64:]) == pytest.approx(0.5, rel=0.1)


def test_mash_share_in_the_loop_is_filtered():
    loop = loop_model.Loop(n=20.0)
    f = noise.grid()
    jitter = noise.integrated_jitter(f, noise.mash_phase_noise(loop, f), loop.f_vco)
    assert 0 < jitter < math.sqrt(0.5) / loop.f_vco / 10


# transfers

def test_pump_current_to_output(flat_gain):
    loop = loop_model.Loop(icp=500e-6, n=20.0)
    f = np.array([1e6])
    # 1 pA^2/Hz times (2 pi N / Icp)^2
    expected = (2 * math.pi * 20 / 500e-6) ** 2 * 1e-24
    assert noise.pump_phase_noise(loop, f, 1e-24)[0] == pytest.approx(expected, rel=1e-12)


def test_edge_time_to_output(flat_gain):
    loop = loop_model.Loop(n=20.0)
    f = np.array([1e6])
    spectrum = noise.white_edge_noise(100e-15, loop.t_ref)
    assert spectrum == pytest.approx(2 * 1e-26 * 1e-8)
    assert noise.edge_phase_noise(loop, f, spectrum)[0] == pytest.approx(
        (2 * math.pi * 2e9) ** 2 * spectrum, rel=1e-12)


def test_vco_noise_is_high_passed():
    loop = loop_model.Loop(n=20.0)
    f = np.array([1e4, 50e6])
    out = noise.vco_phase_noise(loop, f, np.ones(2))
    assert out[0] < 1e-3
    assert out[1] == pytest.approx(1, abs=0.2)


def test_vco_free_running_from_the_isf():
    f = np.array([1e6])
    c1 = 3e11
    s_phi = noise.vco_free_running(f, 0.0, [c1, 0, 0], np.array([1e-18]), [1e-22, 5e-22, 5e-22])
    assert s_phi[0] == pytest.approx(c1 ** 2 / 2 * 1e-22 / (2 * math.pi * 1e6) ** 2, rel=1e-12)
    # baseband noise reaches the phase through c0 alone
    flicker = noise.vco_free_running(f, 1e10, [0.0], np.array([1e-18]), [0.0])
    assert flicker[0] == pytest.approx(1e20 * 1e-18 / (2 * math.pi * 1e6) ** 2, rel=1e-12)


# worst word

def fake_sources(f):
    return {"flat": ("time", np.full_like(f, 1e-34))}


def test_worst_word_in_both_orders():
    loop = loop_model.Loop(n=20.0)
    worst_a, words_a = noise.jitter_by_source(loop, fake_sources(noise.grid()), words=(19.5, 20.5))
    worst_b, words_b = noise.jitter_by_source(loop, fake_sources(noise.grid()), words=(20.5, 19.5))
    assert worst_a == worst_b
    assert words_a[worst_a]["total"] == words_b[worst_b]["total"]
    assert words_a[worst_a]["total"] == max(w["total"] for w in words_a.values())
    assert words_a[19.5]["total"] != words_a[20.5]["total"]


def test_total_adds_the_sources_in_power():
    loop = loop_model.Loop(n=20.0)
    _, per_word = noise.jitter_by_source(loop, fake_sources(noise.grid()), words=(20.0,))
    figures = per_word[20.0]
    assert figures["total"] == pytest.approx(math.hypot(figures["flat"], figures["mash"]), rel=1e-9)


def test_unknown_source_kind_fails():
    loop = loop_model.Loop(n=20.0)
    f = noise.grid()
    with pytest.raises(noise.NoiseError):
        noise.jitter_by_source(loop, {"x": ("volts", np.ones_like(f))}, words=(20.0,))


# pump duty

def test_lock_duty():
    duty = noise.lock_duty(1.6e-9, 0.8e-9, 10e-9)
    assert duty == pytest.approx({"off": 0.76, "up": 0.16, "both": 0.08})
    with pytest.raises(noise.NoiseError):
        noise.lock_duty(9e-9, 2e-9, 10e-9)


def test_window_of_a_white_noise_is_its_duty():
    frequency = np.geomspace(1e3, 1e11, 400)
    white = np.full_like(frequency, 1e-22)
    f = np.array([1e5, 1e6])
    # the sum of d^2 sinc^2(k d) over every k is d
    assert noise.windowed(frequency, white, 0.25, 1e8, f, terms=2000) == pytest.approx(
        np.full(2, 0.25e-22), rel=2e-3)


def test_window_of_a_slow_noise_is_its_duty_squared():
    frequency = np.geomspace(1e3, 1e11, 400)
    slow = np.where(frequency < 2e7, 1e-22, 1e-40)
    f = np.array([1e5, 1e6])
    assert noise.windowed(frequency, slow, 0.25, 1e8, f) == pytest.approx(
        np.full(2, 0.0625e-22), rel=1e-3)


def test_window_always_on_passes_the_noise():
    frequency = np.geomspace(1e3, 1e11, 400)
    spectrum = 1e-20 * 1e3 / frequency + 1e-23
    f = np.array([1e4, 1e6])
    assert noise.windowed(frequency, spectrum, 1.0, 1e8, f) == pytest.approx(
        1e-20 * 1e3 / f + 1e-23, rel=1e-6)


def test_bias_noise_cancels_when_correlated():
    one = np.ones(3)
    # A and B fully correlated with B = A / 4: |A - B|^2 = (3/4)^2 |A|^2
    runs = {"ref_cp": {"bias": 16e-22 * one}, "ref_bleed": {"bias": 1e-22 * one},
            "ref_diff": {"bias": 9e-22 * one}}
    assert noise.bias_noise(runs, 1.0, 4.0) == pytest.approx(np.zeros(3), abs=1e-30)
    assert noise.bias_noise(runs, 2.0, 4.0) == pytest.approx(16e-22 * one, rel=1e-9)
    # uncorrelated: |A - B|^2 = |A|^2 + |B|^2, so the powers add
    runs["ref_diff"]["bias"] = 17e-22 * one
    assert noise.bias_noise(runs, 1.0, 4.0) == pytest.approx(32e-22 * one, rel=1e-9)
    runs["ref_diff"]["bias"] = 40e-22 * one
    with pytest.raises(noise.NoiseError):
        noise.bias_noise(runs, 1.0, 4.0)


def pump_runs(frequency):
    one = np.ones_like(frequency)
    return {"off": {"bleed": 1e-22 * one, "pump": 0 * one},
            "up": {"bleed": 1e-22 * one, "pump": 4e-22 * one},
            "both": {"bleed": 1e-22 * one, "pump": 9e-22 * one},
            "ref_cp": {"bias": 16e-22 * one}, "ref_bleed": {"bias": 1e-22 * one},
            "ref_diff": {"bias": 9e-22 * one}, "filter": {"filter": 2e-23 * one}}


def test_pump_sources_in_lock():
    frequency = np.geomspace(1e3, 1e11, 400)
    duty = {"off": 0.75, "up": 0.15, "both": 0.1}
    currents = {"up": 500e-6, "down": 500e-6, "bleed": 75e-6, "port_cp": 50e-6, "port_bleed": 20e-6}
    f = np.array([1e5, 1e6])
    sources = noise.pump_sources(frequency, pump_runs(frequency), duty, currents, f, 1e8)
    assert sources["bleed"][1] == pytest.approx(np.full(2, 1e-22), rel=1e-9)
    assert sources["filter"][1] == pytest.approx(np.full(2, 2e-23), rel=1e-9)
    # white pump noise: 0.25 of the up state's and 0.1 of the reset's extra
    assert sources["pump"][1] == pytest.approx(np.full(2, 0.25 * 4e-22 + 0.1 * 5e-22), rel=5e-3)
    # gains 1.5 and 3.75 on references with B = A / 4
    expected = (1.5 - 3.75 / 4) ** 2 * 16e-22
    assert sources["bias"][1] == pytest.approx(np.full(2, expected), rel=1e-9)
    assert {kind for kind, _ in sources.values()} == {"current"}


def test_spectrum_that_misses_the_band_fails():
    frequency = np.geomspace(1e5, 1e8, 11)
    with pytest.raises(noise.NoiseError):
        noise.on_grid(frequency, np.ones(11), noise.grid())


# spur

def test_spur_formula():
    assert noise.spur_dbc(30e6, 1e-6, 100e6) == pytest.approx(20 * math.log10(0.15e-6), abs=1e-9)
    assert noise.spur_dbc(30e6, 2e-6, 100e6) - noise.spur_dbc(30e6, 1e-6, 100e6) == \
        pytest.approx(6.0206, abs=1e-4)
    for bad in ((0, 1e-6, 1e8), (30e6, 0, 1e8), (30e6, float("nan"), 1e8)):
        with pytest.raises(noise.NoiseError):
            noise.spur_dbc(*bad)


def test_line_amplitude_of_a_ripple_on_a_drift():
    time = np.linspace(0, 300e-9, 30001)
    ripple = 3e-6 * np.sin(2 * np.pi * 100e6 * time + 0.4) + 1e-6 * np.cos(2 * np.pi * 200e6 * time)
    signal = 1.6 + 2e3 * time + ripple
    assert noise.line_amplitude(time, signal, 100e6, 10) == pytest.approx(3e-6, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.line_amplitude(time[:100], signal[:100], 100e6, 10)


# raw files

def write_raw(path, names, rows, flags="real", count=None, points=None):
    count = len(names) if count is None else count
    points = len(rows) if points is None else points
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage^2-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]!r}")
        lines += [f"\t{value!r}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_n.xcp.xn14.nsg13_hv_nmos",
         "onoise_n.xcp.xn14.nsg13_hv_nmos_flicker", "onoise_n.xcp.xn14.nsg13_hv_nmos_idid",
         "onoise_q.xbias.xq1.qnpn13g2", "onoise_r.xbias.xq1.rt", "onoise_rpre",
         "onoise_rpre_thermal"]


def raw_rows(scale=1.0):
    rows = []
    for f in (1e3, 1e4, 1e5):
        bleed, bias, bench = 3e-22 * 1e3 / f, 1e-22, 1e-26
        rows.append([f, 1.0, scale * (bleed + bias + 1e-24 + bench), bleed, bleed * 0.9,
                     bleed * 0.1, bias, 1e-24, bench, bench])
    return rows


def test_raw_devices_and_groups(tmp_path):
    names, values = measure.read_raw(write_raw(tmp_path / "a.raw", NAMES, raw_rows()))
    f, total, devices = measure.device_spectra(names, values)
    assert list(f) == [1e3, 1e4, 1e5]
    assert set(devices) == {"xcp.xn14.nsg13_hv_nmos", "xbias.xq1.qnpn13g2", "xbias.xq1.rt", "rpre"}
    groups = measure.group(devices, noise.PUMP_GROUPS, "bench")
    assert groups["bleed"][0] == pytest.approx(3e-22)
    assert groups["bias"][0] == pytest.approx(1e-22 + 1e-24)
    assert groups["bench"][0] == pytest.approx(1e-26)


def test_devices_that_do_not_add_up_fail(tmp_path):
    names, values = measure.read_raw(write_raw(tmp_path / "a.raw", NAMES, raw_rows(scale=2.0)))
    with pytest.raises(measure.MeasureError):
        measure.device_spectra(names, values)


def test_negative_device_noise_fails(tmp_path):
    rows = raw_rows()
    for row in rows:
        row[8], row[9] = -1e-26, -1e-26
        row[2] -= 2e-26
    names, values = measure.read_raw(write_raw(tmp_path / "a.raw", NAMES, rows))
    with pytest.raises(measure.MeasureError):
        measure.device_spectra(names, values)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "none.raw")


def test_garbled_raw_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", NAMES, raw_rows())
    path.write_text(path.read_text().replace("1e-26", "1e-2x", 1))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)


def test_truncated_raw_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", NAMES, raw_rows(), points=4)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)


def test_complex_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(write_raw(tmp_path / "a.raw", NAMES, raw_rows(), flags="complex"))


def test_device_in_no_group_fails():
    with pytest.raises(measure.MeasureError):
        measure.group({"xvco.q1": np.ones(3)}, noise.PUMP_GROUPS)


def test_pump_noise_needs_every_run(tmp_path):
    for state in ("off", "up", "both", "ref_cp", "ref_bleed"):
        write_raw(tmp_path / f"noise_{state}.raw", NAMES, raw_rows())
    with pytest.raises(measure.MeasureError):
        noise.pump_noise(tmp_path)


FILTER_NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_n.xlf.xr1.nr1",
                "onoise_n.xlf.xr1.nr1_body thermal noise"]


def test_pump_noise_reads_every_run(tmp_path):
    for state in ("off", "up", "both", "ref_cp", "ref_bleed", "ref_diff"):
        write_raw(tmp_path / f"noise_{state}.raw", NAMES, raw_rows())
    # 1e-10 V^2/Hz at vtune through |Z|^2 = 1e8 ohm^2 is 1e-18 A^2/Hz at the pump
    rows = [[f, 1e-18, 1e-10, 1e-10, 1e-10] for f in (1e3, 1e4, 1e5)]
    write_raw(tmp_path / "noise_filter.raw", FILTER_NAMES, rows)
    frequency, runs = noise.pump_noise(tmp_path)
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert runs["off"]["bleed"][0] == pytest.approx(3e-22)
    assert runs["ref_cp"]["bias"][2] == pytest.approx(1e-22 + 1e-24)
    assert runs["filter"]["filter"] == pytest.approx(np.full(3, 1e-18))


# impulse sensitivity

def kicked_edges(period, kicks, charges, c0, c1, psi=0.3, count=None):
    """Rising crossings of an oscillator whose phase jumps by h(theta) q at each kick."""
    count = count or int((kicks[-1] - 0) / period) + 40
    edges = []
    phase_shift = 0.0
    upcoming = list(zip(kicks, np.broadcast_to(charges, np.shape(kicks))))
    t = 0.0
    for _ in range(count):
        t_edge = t + period
        while upcoming and upcoming[0][0] < t_edge - phase_shift * period / (2 * np.pi):
            kick, charge = upcoming.pop(0)
            last = edges[-1] if edges else 0.0
            theta = 2 * np.pi * (kick - last) / period
            phase_shift += (c0 + c1 * np.cos(theta + psi)) * charge
        edges.append(t_edge - phase_shift * period / (2 * np.pi))
        t = t_edge
    return np.array(edges)


def test_isf_recovers_known_coefficients():
    period = 0.5e-9
    kicks = measure.kick_times(10e-9, 32, 17, period)
    charges = measure.kick_charges(32, 100e-15)
    edges = kicked_edges(period, kicks, charges, 1e10, 3e11)
    phases, shifts, measured = measure.isf_from_crossings(edges, kicks, charges)
    assert measured == pytest.approx(period, rel=1e-9)
    c0, cn = measure.isf_coefficients(phases, shifts)
    assert c0 == pytest.approx(1e10, rel=1e-3)
    assert cn[0] == pytest.approx(3e11, rel=1e-3)
    assert cn[1] == pytest.approx(0, abs=1e8)


def test_isf_sign_follows_the_phase():
    # a kick that makes the next edges late is a phase lag
    period = 0.5e-9
    kicks = measure.kick_times(10e-9, 32, 17, period)
    charges = measure.kick_charges(32, 100e-15)
    edges = kicked_edges(period, kicks, charges, -2e11, 0.0)
    phases, shifts, _ = measure.isf_from_crossings(edges, kicks, charges)
    assert np.all(shifts < 0)
    assert shifts == pytest.approx(np.full(32, -2e11), rel=1e-6)


def test_isf_of_a_drifting_oscillator_fails():
    period = 0.5e-9
    kicks = measure.kick_times(10e-9, 32, 17, period)
    edges = kicked_edges(period, kicks, 100e-15, 0.0, 3e11)
    index = np.arange(len(edges))
    drifting = edges + 0.5e-3 * period * index ** 2 / len(edges)
    with pytest.raises(measure.MeasureError):
        measure.isf_from_crossings(drifting, kicks, 100e-15)


def test_isf_with_a_gap_in_phase_fails():
    phases = np.linspace(0, np.pi, 20)
    with pytest.raises(measure.MeasureError):
        measure.isf_coefficients(phases, np.ones(20))


def test_isf_record_too_short_fails():
    period = 0.5e-9
    kicks = measure.kick_times(10e-9, 32, 17, period)
    edges = kicked_edges(period, kicks, 100e-15, 0.0, 3e11)
    with pytest.raises(measure.MeasureError):
        measure.isf_from_crossings(edges[: len(edges) - 45], kicks, 100e-15)


def test_kick_pwl_carries_the_charge():
    text = measure.kick_pwl([1e-9, 2e-9], measure.kick_charges(2, 20e-15), 10e-12)
    values = [float(v) for v in text.split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    first = times < 1.5e-9
    assert np.trapezoid(currents[first], times[first]) == pytest.approx(20e-15, rel=1e-6)
    assert np.trapezoid(currents[~first], times[~first]) == pytest.approx(-20e-15, rel=1e-6)


# edges

def test_crossing_slope_of_a_ramp():
    time = np.linspace(0, 2e-9, 2001)
    ramp = np.clip((time - 0.5e-9) * 12e9, 0, 1.2)
    assert measure.crossing_slope(time, ramp, 0.6, True, 0) == pytest.approx(12e9, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.crossing_slope(time, ramp, 0.6, False, 0)
    with pytest.raises(measure.MeasureError):
        measure.crossing_slope(time, ramp, 0.6, True, 1.5e-9)


def test_edge_sigma_adds_edges_in_power():
    sigma = measure.edge_sigma({"a": 1e-7, "b": 4e-7},
                               {("a", "rise"): 1e10, ("a", "fall"): 2e10, ("b", "rise"): 1e10})
    expected = math.sqrt(1e-7 / 1e20 + 1e-7 / 4e20 + 4e-7 / 1e20)
    assert sigma == pytest.approx(expected, rel=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.edge_sigma({"a": 1e-7}, {("c", "rise"): 1e10})


class TableResult:
    def __init__(self, rows):
        self.rows = rows

    def table(self, name):
        return self.rows


def test_spur_from_a_known_ripple():
    time = np.linspace(0, 160e-9, 16001)
    vtune = 1.6 - 1e5 * time + 0.5e-3 * np.cos(2 * np.pi * 100e6 * time)
    rows = np.column_stack([time, vtune, time, vtune + 0.1]).tolist()
    amplitude = noise.ripple_amplitude(TableResult(rows))
    assert amplitude == pytest.approx(0.5e-3, rel=1e-3)
    # 30 MHz/V times 0.5 mV over twice 100 MHz
    assert noise.spur_dbc(30e6, amplitude, 100e6) == pytest.approx(20 * math.log10(7.5e-5), abs=0.01)


def test_ripple_table_with_missing_columns_fails():
    time = np.linspace(0, 160e-9, 1601)
    with pytest.raises(noise.NoiseError):
        noise.ripple_amplitude(TableResult(np.column_stack([time, time]).tolist()))


def test_operating_point_from_tuning_curves():
    # the blocks bench keys curves by temperature (float) and band (int), MHz at each level
    levels = np.array([0.6, 0.8, 1.2, 1.6, 2.0, 2.4])
    curves = {27.0: {5: (2010 + 30 * (levels - 1.6)).tolist(), 6: (1995 + 30 * (levels - 1.6)).tolist()}}
    band, vtune = noise.operating_point({"curves": curves}, 27.0)
    assert band == 6
    assert vtune == pytest.approx(1.6 + 5 / 30, rel=1e-9)


# known answer: the worked example of Perrott's tutorial

def tutorial_loop():
    """The second-order type-2 loop of the tutorial's basic noise analysis (Perrott, "Fractional-N
    Frequency Synthesizer Design Using The PLL Design Assistant and CppSim Programs", Noise
    Analysis, step A): K = 3.827e10, fp = 156.6 kHz, fz = 12.5 kHz, fref = 26 MHz, fout = 900 MHz.

    The open loop K (1 + s/wz) / (s^2 (1 + s/wp)) is built from R1, C1 and C2 with vtune at the
    pump, so K = Icp Kvco / (N (C1 + C2)). Icp and the total capacitance are free choices.
    """
    from convclock.filter import GROUND, LoopFilter, capacitor, resistor

    k, fp, fz, f_ref, f_out = 3.827e10, 156.6e3, 12.5e3, 26e6, 900e6
    icp, total = 1e-3, 1e-9
    n = f_out / f_ref
    c2 = total * fz / fp
    c1 = total - c2
    r1 = 1 / (2 * math.pi * fz * c1)
    lf = LoopFilter((resistor("r1", "vtune", "n1", r1), capacitor("c1", "n1", GROUND, c1),
                     capacitor("c2", "vtune", GROUND, c2)), input="vtune", source="tutorial")
    return loop_model.Loop(icp=icp, ibleed=0.0, kvco=k * n * total / icp, n=n, t_ref=1 / f_ref,
                           lf=lf)


def test_tutorial_loop_has_the_tutorial_open_loop():
    loop = tutorial_loop()
    f = np.array([1e4, 1e5, 1e6])
    s = 2j * np.pi * f
    expected = 3.827e10 * (1 + s / (2 * np.pi * 12.5e3)) / (s ** 2 * (1 + s / (2 * np.pi * 156.6e3)))
    assert np.allclose(loop_model.continuous_open_loop(loop, f), expected, rtol=1e-9)


def test_tutorial_jitter_from_10_khz_to_20_mhz():
    # third-order MASH and a VCO of -165 dBc/Hz at 20 MHz falling 20 dB a decade; the
    # tutorial's tool prints 244.372 fs rms for this band
    loop = tutorial_loop()
    band = (10e3, 20e6)
    f = noise.grid(band, 4000)
    vco = 2 * 10 ** (-165 / 10) * (20e6 / f) ** 2
    total = noise.mash_phase_noise(loop, f, order=3) + noise.vco_phase_noise(loop, f, vco)
    jitter = noise.integrated_jitter(f, total, loop.f_vco, band)
    assert jitter * 1e15 == pytest.approx(244.372, rel=0.02)


def test_output_transfer_is_g_where_the_loop_is_narrow():
    loop = tutorial_loop()
    f = np.array([1e4, 1e5, 1e6])
    assert np.allclose(noise.output_transfer(loop, f), loop_model.closed_loop(loop, f, sampled=False),
                       rtol=0.01)
    # near fref/2 the sampled G(z) keeps its aliases, the output's transfer rolls off
    high = np.array([12e6])
    assert abs(noise.output_transfer(loop, high)[0]) < 0.5 * abs(loop_model.closed_loop(loop, high)[0])
