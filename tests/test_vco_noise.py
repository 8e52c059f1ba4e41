import math

import numpy as np
import pytest

from convclock import noise
from convclock import spice
from convclock import vco_noise


def flat(phases, f, density):
    """One source whose density is `density` at each phase and the same at every offset."""
    density = np.asarray(density, dtype=float)
    return np.repeat(density[:, None, None], f.size, axis=2), density[:, None]


# phases

def test_phases_crowd_at_the_balance_and_weigh_the_whole_cycle():
    phases, weights = vco_noise.cycle_phases(16, 0.9, offset=-0.03)
    assert weights.sum() == pytest.approx(1, rel=1e-12)
    assert phases[0] == pytest.approx(-0.03)
    assert phases[8] == pytest.approx(math.pi - 0.03)
    spacing = np.diff(phases)
    assert spacing[0] < spacing.max() / 5
    vco_noise.check_cycle(phases, weights)


def test_crowded_phases_keep_smooth_means_and_catch_a_narrow_peak():
    even, even_weights = vco_noise.cycle_phases(16, 0.0)
    crowded, crowded_weights = vco_noise.cycle_phases(16, 0.9)
    assert np.sum(even_weights * np.cos(even) ** 4) == pytest.approx(3 / 8, rel=1e-12)
    assert np.sum(crowded_weights * np.cos(crowded) ** 4) == pytest.approx(3 / 8, rel=2e-3)

    # the pair's noise, sech^2 of its base difference, peaks at each crossing
    def peak(theta):
        return 1 / np.cosh(0.4 * np.sin(theta) / 0.052) ** 2

    fine = np.linspace(0, 2 * np.pi, 200001)
    exact = np.trapezoid(peak(fine), fine) / (2 * np.pi)
    assert np.sum(crowded_weights * peak(crowded)) == pytest.approx(exact, rel=0.03)
    assert abs(np.sum(even_weights * peak(even)) / exact - 1) > 0.3


# integration against the ISF

def test_white_and_slow_noise_against_the_closed_form():
    # h = G cos(theta), alpha = a0 + a1 cos(theta): mean(h alpha) = G a1 / 2 and
    # mean(h^2 alpha^2) = G^2 (a0^2 / 2 + 3 a1^2 / 8)
    gain, a0, a1 = 7e11, 1.0, 0.6
    slow_level, white_level = 1e-20, 1e-22
    phases, weights = vco_noise.cycle_phases(16, 0.0)
    f = np.array([1e5, 1e6])
    alpha = a0 + a1 * np.cos(phases)
    baseband = np.stack([alpha ** 2 * slow_level, alpha ** 2 * white_level], axis=1)
    baseband = np.repeat(baseband[:, :, None], f.size, axis=2)
    white = np.stack([np.zeros_like(alpha), alpha ** 2 * white_level], axis=1)
    signs = np.ones_like(white)
    s_phi = vco_noise.source_phase_noise(f, phases, weights, gain * np.cos(phases), baseband,
                                         white, signs)
    rms_product = gain ** 2 * (a0 ** 2 / 2 + 3 * a1 ** 2 / 8)
    mean_product = gain * a1 / 2
    assert s_phi[0] == pytest.approx(mean_product ** 2 * slow_level / (2 * np.pi * f) ** 2,
                                     rel=1e-6)
    # the white source's slow share is counted once
    assert s_phi[1] == pytest.approx(rms_product * white_level / (2 * np.pi * f) ** 2, rel=1e-6)


def test_a_steered_source_turns_with_its_sign():
    # alpha = a cos(theta + d) as a magnitude and a sign, h = G sin(theta):
    # mean(h alpha) = -G a sin(d) / 2
    gain, a, d, level = 5e11, 0.5, 0.1, 1e-19
    phases, weights = vco_noise.cycle_phases(16, 0.0, offset=-d + 0.01)
    f = np.array([1e6])
    signed = a * np.cos(phases + d)
    baseband, _ = flat(phases, f, signed ** 2 * level)
    white = np.zeros((phases.size, 1))
    signs = np.where(signed < 0, -1.0, 1.0)[:, None]
    s_phi = vco_noise.source_phase_noise(f, phases, weights, gain * np.sin(phases), baseband,
                                         white, signs)
    expected = (gain * a * math.sin(d) / 2) ** 2 * level / (2 * np.pi * 1e6) ** 2
    assert s_phi[0, 0] == pytest.approx(expected, rel=1e-6)
    # without the signs the two halves of the cycle would cancel
    unsigned = vco_noise.source_phase_noise(f, phases, weights, gain * np.sin(phases), baseband,
                                            white, np.ones_like(signs))
    assert unsigned[0, 0] < expected / 100


def test_a_stationary_source_gives_the_stationary_estimate():
    c0, c1, psi = 2e9, 6e11, 0.3
    slow_level, white_level = 3e-20, 2e-22
    phases, weights = vco_noise.cycle_phases(16, 0.0)
    f = np.geomspace(1e4, 5e7, 7)
    isf = c0 + c1 * np.cos(phases + psi)
    baseband = np.full((phases.size, 1, f.size), slow_level)
    white = np.full((phases.size, 1), white_level)
    s_phi = vco_noise.source_phase_noise(f, phases, weights, isf, baseband, white,
                                         np.ones_like(white))
    stationary = noise.vco_free_running(f, c0, [c1], np.full(f.size, slow_level), [white_level])
    assert s_phi[0] == pytest.approx(stationary, rel=1e-9)


def test_isf_series_recovers_its_terms():
    phases = np.linspace(0, 2 * np.pi, 32, endpoint=False) + 0.01
    h = 1e9 + 7e11 * np.cos(phases) + 2e10 * np.sin(phases) - 3e10 * np.sin(3 * phases)
    c0, cosines, sines = vco_noise.isf_series(phases, h, 4)
    assert c0 == pytest.approx(1e9, rel=1e-9)
    assert cosines[0] == pytest.approx(7e11, rel=1e-12)
    assert sines[2] == pytest.approx(-3e10, rel=1e-9)
    probe = np.array([0.4, 2.0])
    assert vco_noise.isf_at((c0, cosines, sines), probe) == pytest.approx(
        1e9 + 7e11 * np.cos(probe) + 2e10 * np.sin(probe) - 3e10 * np.sin(3 * probe))


# bad input

def one_source(phases):
    f = np.array([1e6])
    baseband, white = flat(phases, f, np.full(phases.size, 1e-22))
    return f, baseband, white, np.ones_like(white)


def test_phases_that_leave_part_of_the_cycle_fail():
    phases = np.linspace(0, np.pi, 16)
    weights = np.full(16, 1 / 16)
    f, baseband, white, signs = one_source(phases)
    with pytest.raises(vco_noise.VcoNoiseError, match="do not cover the cycle"):
        vco_noise.source_phase_noise(f, phases, weights, np.ones(16), baseband, white, signs)


def test_too_few_or_unordered_phases_fail():
    phases, weights = vco_noise.cycle_phases(8)
    with pytest.raises(vco_noise.VcoNoiseError):
        vco_noise.check_cycle(phases[:6], weights[:6] / weights[:6].sum())
    with pytest.raises(vco_noise.VcoNoiseError, match="rise"):
        vco_noise.check_cycle(phases[::-1], weights[::-1])
    with pytest.raises(vco_noise.VcoNoiseError):
        vco_noise.cycle_phases(4)


def test_weights_that_do_not_add_up_fail():
    phases, weights = vco_noise.cycle_phases()
    f, baseband, white, signs = one_source(phases)
    with pytest.raises(vco_noise.VcoNoiseError, match="add up to 1"):
        vco_noise.source_phase_noise(f, phases, weights * 0.9, np.ones(16), baseband, white, signs)


def test_bad_densities_signs_and_shapes_fail():
    phases, weights = vco_noise.cycle_phases()
    f, baseband, white, signs = one_source(phases)
    isf = np.ones(16)
    with pytest.raises(vco_noise.VcoNoiseError, match="negative"):
        vco_noise.source_phase_noise(f, phases, weights, isf, -baseband, white, signs)
    with pytest.raises(vco_noise.VcoNoiseError, match="signs"):
        vco_noise.source_phase_noise(f, phases, weights, isf, baseband, white, 0 * signs)
    with pytest.raises(vco_noise.VcoNoiseError, match="phases in every array"):
        vco_noise.source_phase_noise(f, phases, weights, isf[:8], baseband, white, signs)
    with pytest.raises(vco_noise.VcoNoiseError, match="non-finite"):
        vco_noise.source_phase_noise(f, phases, weights, isf * np.nan, baseband, white, signs)


def test_a_missing_group_fails():
    paths = ["xcore.xqa.qnpn13g2", "xcore.xqtail.qnpn13g2", "xbias.xn0.nsg13_hv_nmos",
             "xcore.xmv1p.nsg13_hv_nmos", "xbuf.xqp.qnpn13g2", "rtune"]
    with pytest.raises(vco_noise.VcoNoiseError, match="coil"):
        vco_noise.source_groups(paths)
    groups = vco_noise.source_groups(paths + ["xcoil.rp"])
    assert groups == ["pair", "tail", "bias", "varactor", "buffer", vco_noise.BENCH, "coil"]


def test_shared_nodes_give_the_sign():
    paths = ["xcore.xqtail.qnpn13g2", "xcore.xqa.qnpn13g2", "xcore.xrtop.nr1"]
    transfers = {node: 1.0 for node, _ in vco_noise.SHARED}
    transfers.update(tail=-0.4, vbase=0.2)
    assert list(vco_noise.source_signs(paths, transfers)) == [-1.0, 1.0, 1.0]
    with pytest.raises(vco_noise.VcoNoiseError, match="transfer_tail"):
        vco_noise.source_signs(paths, {"vbase": 1.0})


# reading the runs

def raw_columns(parts):
    names = ["frequency"]
    values = [np.array([1e3, 1e6])]
    total = 0
    for device, pieces in parts.items():
        names.append(f"onoise_{device}")
        values.append(np.sum(pieces, axis=0) if pieces else np.array([1e-24, 1e-24]))
        total = total + values[-1]
        for k, piece in enumerate(pieces):
            names.append(f"onoise_{device}_p{k}")
            values.append(np.asarray(piece))
    names.append("onoise_spectrum")
    values.append(total)
    return names, np.array(values)


def test_every_part_is_a_source_and_a_plain_device_is_one():
    names, values = raw_columns({"q.xcore.xqa.qnpn13g2": [[1e-22, 2e-22], [3e-23, 1e-23]],
                                 "r.xcoil.rp": []})
    f, total, paths, columns = vco_noise.source_columns(names, values)
    assert paths == ["xcore.xqa.qnpn13g2", "xcore.xqa.qnpn13g2", "xcoil.rp"]
    assert np.allclose(columns.sum(axis=0), total)


def test_parts_that_miss_their_device_fail():
    names, values = raw_columns({"q.xcore.xqa.qnpn13g2": [[1e-22, 2e-22], [3e-23, 1e-23]]})
    values[names.index("onoise_q.xcore.xqa.qnpn13g2")] *= 1.5
    with pytest.raises(vco_noise.VcoNoiseError, match="miss"):
        vco_noise.source_columns(names, values)


def test_cycle_run_must_hold_every_coupled_node(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    columns = {f"v({node})": np.ones(5) for node in ["tp", "tn"] + vco_noise.COUPLED}
    columns["v(xcore.tail)"] = np.full(5, 1.8)
    columns["i(vcore)"] = np.zeros(5)
    write_raw(tmp_path / vco_noise.CYCLE_RAW, time, columns, scale="time")
    result = spice.Result(tmp_path, {}, "")
    read_time, nodes = vco_noise.read_cycle(result)
    assert read_time == pytest.approx(time)
    assert nodes["xcore.tail"] == pytest.approx(np.full(5, 1.8))
    assert "vcore" not in nodes and "inoise_spectrum" not in nodes
    del columns["v(xcore.bank3n)"]
    write_raw(tmp_path / vco_noise.CYCLE_RAW, time, columns, scale="time")
    with pytest.raises(vco_noise.VcoNoiseError, match="bank3n"):
        vco_noise.read_cycle(result)


def test_held_text_holds_the_tank_feeds_the_coupled_nodes_and_starts_the_rest():
    state = {name: 1.0 for name in ["tp", "tn"] + vco_noise.COUPLED}
    state["xcore.tail"] = 1.85
    text = vco_noise.held_text(state, 0.5)
    assert "Vhp tp 0 1.000000" in text and "Vhn tn 0 1.000000" in text
    assert text.count("Lfeed") == len(vco_noise.COUPLED)
    assert text.count(".nodeset") == 1 and ".nodeset v(xcore.tail)=1.850000" in text


# Leeson

def test_leeson_figure():
    figure, power = vco_noise.leeson_dbc(2e9, 8.0, 0.4, 200.0, 27.0)
    assert power == pytest.approx(0.4e-3)
    kt = 1.380649e-23 * 300.15
    assert figure == pytest.approx(10 * math.log10(4 * kt / 0.4e-3 * 125 ** 2), abs=1e-9)
    with pytest.raises(vco_noise.VcoNoiseError):
        vco_noise.leeson_dbc(2e9, 0.0, 0.4, 200.0, 27.0)


# the phase runs end to end

DEVICES = {"q.xcore.xqa.qnpn13g2": "pair", "q.xcore.xqtail.qnpn13g2": "tail",
           "n.xbias.xn0.nsg13_hv_nmos": "bias", "n.xcore.xmv1p.nsg13_hv_nmos": "varactor",
           "q.xbuf.xqp.qnpn13g2": "buffer", "r.xcoil.rp": "coil", "rtune": "bench"}
LEVELS = {"pair": 4e-22, "tail": 3e-23, "bias": 2e-24, "varactor": 2e-23, "buffer": 1e-24,
          "coil": 6e-23, "bench": 1e-27}


def write_raw(path, frequency, columns, scale="frequency"):
    """An ASCII raw file, a noise plot unless the scale is time."""
    if scale == "time":
        names, rows = ["time"] + list(columns), [frequency] + list(columns.values())
    else:
        names = (["frequency", "inoise_spectrum"] + [f"onoise_{n}" for n in columns]
                 + ["onoise_spectrum"])
        total = np.sum(list(columns.values()), axis=0)
        rows = [frequency, total] + list(columns.values()) + [total]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {frequency.size}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage^2-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(frequency.size):
        lines.append(f" {point}\t{rows[0][point]:.9e}")
        lines += [f"\t{row[point]:.9e}" for row in rows[1:]]
    path.write_text("\n".join(lines) + "\n")


def phase_results(folder, count, levels=LEVELS):
    frequency = np.geomspace(1e3, 1e10, 57)
    results = []
    for k in range(count):
        run = folder / f"phase{k:02d}"
        run.mkdir(parents=True)
        columns = {device: np.full(frequency.size, levels[group]) for device, group in DEVICES.items()}
        write_raw(run / vco_noise.PHASE_RAW, frequency, columns)
        transfers = {f"transfer_{node}": 1.0 for node, _ in vco_noise.SHARED}
        results.append(spice.Result(run, transfers, ""))
    return results


def test_stationary_phase_runs_give_the_stationary_estimate(tmp_path):
    phases, weights = vco_noise.cycle_phases()
    c0, c1, c3 = 1e9, 7e11, 3e10
    isf = c0 + c1 * np.cos(phases) + c3 * np.sin(3 * phases)
    f = noise.grid()
    groups, white = vco_noise.cycle_noise(phase_results(tmp_path, 16), phases, weights, isf, f,
                                          2e9, [c1 ** 2, 0, c3 ** 2])
    assert set(groups) == set(vco_noise.GROUP_NAMES)
    assert white["pair"] == pytest.approx(np.full(16, 4e-22), rel=1e-6)
    level = sum(v for g, v in LEVELS.items() if g != "bench")
    expected = noise.vco_free_running(f, c0, [c1, 0, c3], np.full(f.size, level), [level] * 3)
    # the crowded phases carry the third harmonic to about 1e-3
    assert sum(groups.values()) == pytest.approx(expected, rel=3e-3)


def test_a_loud_bench_fails(tmp_path):
    phases, weights = vco_noise.cycle_phases()
    loud = dict(LEVELS, bench=1e-22)
    with pytest.raises(vco_noise.VcoNoiseError, match="bench"):
        vco_noise.cycle_noise(phase_results(tmp_path, 16, loud), phases, weights, np.ones(16),
                              noise.grid(), 2e9, [1.0])
