import copy
import math
from dataclasses import replace

import numpy as np
import pytest

from convclock import loop as loop_model
from convclock import mash, spice, spur

T = 10e-9
CYCLES = 1 << 12
WARMUP = 800
WORD = 20.0 + 2.0 ** -8  # first spur at 390.7 kHz


@pytest.fixture(scope="module")
def base():
    return loop_model.Loop(n=spur.exact_word(WORD))


def run(loop, pump, word=WORD, ref_shift=None, cycles=CYCLES):
    sequences = spur.modulus_sequences([word], WARMUP + cycles)
    result = spur.simulate([loop], pump, sequences, ref_shift)
    return result, sequences[0]


def first_offset(word=WORD):
    return spur.spur_offsets(word, 1 / T)[0]


def level_at(theta, offset):
    f, level = spur.spectrum(theta[WARMUP:], T)
    assert f.size > 1000
    return spur.reading(f, level, offset)


# the simulation

def test_linear_pump_reproduces_the_loop_model(base):
    pump = spur.PumpCharge.linear(base.icp, base.ibleed, T)
    result, sequence = run(base, pump, cycles=400)
    t_ref, t_div, _, slipped = loop_model.simulate(base, np.zeros(sequence.size), sequence)
    assert not slipped
    assert np.max(np.abs(result.lag[0] - (t_div - t_ref))) < 1e-18


def test_linear_pump_at_a_fixed_modulus_is_silent(base):
    loop = replace(base, n=20.0)
    pump = spur.PumpCharge.linear(loop.icp, loop.ibleed, T)
    result = spur.simulate([loop], pump, np.full((1, WARMUP + CYCLES), 20.0))
    for offset in (200e3, 390.625e3, 3.125e6):
        level, _ = level_at(result.theta[0], offset)
        assert level < -200


def test_linear_pump_with_the_modulator_shows_no_line(base):
    pump = spur.PumpCharge.linear(base.icp, base.ibleed, T)
    result, _ = run(base, pump)
    for offset in spur.spur_offsets(WORD, 1 / T):
        level, floor = level_at(result.theta[0], offset)
        assert level < floor + spur.LINE_MARGIN_DB


def test_reference_phase_line_comes_through_the_loop(base):
    # A sine on the reference edges reaches the VCO phase through G, so its sideband is
    # 20 log10(pi f_vco |G| tau).
    pump = spur.PumpCharge.linear(base.icp, base.ibleed, T)
    offset = first_offset()
    tau = 1.5e-12
    times = np.arange(WARMUP + CYCLES) * T
    result, _ = run(base, pump, ref_shift=tau * np.sin(2 * np.pi * offset * times))
    gain = abs(loop_model.closed_loop(base, [offset])[0])
    expected = 20 * math.log10(math.pi * base.f_vco * gain * tau)
    level, floor = level_at(result.theta[0], offset)
    assert level == pytest.approx(expected, abs=1.0)
    assert level > floor + spur.LINE_MARGIN_DB

    f, spectrum = spur.spectrum(result.theta[0][WARMUP:], T)
    inside = f > spur.F_LOW
    assert abs(f[inside][np.argmax(spectrum[inside])] - offset) <= f[1]


def test_mismatch_on_a_two_sided_pump_makes_a_line_and_the_bleed_removes_it(base):
    # Without the bleed the lock sits at zero lag, so the down switch carries half the
    # modulator's swing and 5 % mismatch folds its noise, and a line at the offset, into
    # the band. The folded floor is high, so the line stands only a few dB out of it here.
    two_sided = replace(base, ibleed=0.0)
    offset = first_offset()
    mismatched = spur.PumpCharge.linear(base.icp, 0.0, T, icp_dn=1.05 * base.icp,
                                        lock_width=1.2e-9)
    result, _ = run(two_sided, mismatched, cycles=4 * CYCLES)
    assert np.min(result.lag[0][WARMUP:]) < 0 < np.max(result.lag[0][WARMUP:])
    level, floor = level_at(result.theta[0], offset)
    assert level > floor + 3
    assert level > -50

    matched = spur.PumpCharge.linear(base.icp, 0.0, T, lock_width=1.2e-9)
    level_matched, floor_matched = level_at(run(two_sided, matched)[0].theta[0], offset)
    assert level_matched < floor_matched + spur.LINE_MARGIN_DB
    assert level_matched < level - 20

    bled = spur.PumpCharge.linear(base.icp, base.ibleed, T, icp_dn=1.05 * base.icp)
    bled_run, _ = run(base, bled)
    assert np.min(bled_run.lag[0][WARMUP:]) > 0
    level_bled, floor_bled = level_at(bled_run.theta[0], offset)
    assert level_bled < floor_bled + spur.LINE_MARGIN_DB
    assert level_bled < level - 20


def test_measured_bow_lands_as_extra_charge(base):
    width = np.linspace(0.5e-9, 5e-9, 91)
    lock = 2.8e-9
    bow = 2e-15 * ((width - lock) / 1e-9) ** 2
    pump = spur.PumpCharge(width, base.icp * (width - lock) + bow, base.icp, base.icp,
                           base.ibleed, T)
    lag = np.array([1.0e-9, 2.1e-9])
    extra = pump.correction(lag)
    assert extra == pytest.approx(np.interp(lag + pump.zero_width, width, bow), rel=1e-3)
    assert pump.correction(np.array([pump.offset]))[0] == pytest.approx(0.0, abs=1e-18)


# spectrum and readings

def test_line_between_bins_is_read_at_its_level():
    rng = np.random.default_rng(7)
    size = 1 << 13
    step = 1 / (size * T)
    amplitude, sigma = 2e-3, 1e-5
    for offset in (100.37 * step, 100.5 * step):
        theta = amplitude * np.cos(2 * np.pi * offset * np.arange(size) * T + 0.3)
        theta += sigma * rng.standard_normal(size)
        f, level = spur.spectrum(theta, T)
        line, floor = spur.reading(f, level, offset)
        assert line == pytest.approx(20 * math.log10(amplitude / 2), abs=0.05)
        # white noise of variance sigma^2 puts sigma^2 / N in a bin on this scale
        assert floor == pytest.approx(10 * math.log10(sigma ** 2 / size * 9), abs=1.5)


def test_two_lines_read_apart_in_both_orders():
    size = 1 << 13
    times = np.arange(size) * T
    offsets = (390.7e3, 781.4e3)
    for big, small in ((0, 1), (1, 0)):
        theta = (4e-3 * np.cos(2 * np.pi * offsets[big] * times)
                 + 4e-4 * np.cos(2 * np.pi * offsets[small] * times))
        f, level = spur.spectrum(theta, T)
        assert spur.reading(f, level, offsets[big])[0] == pytest.approx(20 * math.log10(2e-3),
                                                                        abs=0.05)
        assert spur.reading(f, level, offsets[small])[0] == pytest.approx(20 * math.log10(2e-4),
                                                                          abs=0.05)


def test_worst_reading_in_both_orders():
    readings = [(20.0039, 390.7e3, -70.0, -80.0), (19.5020, 49.8e6, -62.0, -90.0),
                (20.0005, 48.9e3, -75.0, -78.0)]
    for order in (readings, readings[::-1]):
        assert spur.worst(order)[:3] == (19.5020, 49.8e6, -62.0)
    with pytest.raises(spur.SpurError):
        spur.worst([])


def test_spur_offsets_of_integer_and_half_integer_words():
    near_integer = spur.spur_offsets(20.0 + 2.0 ** -8, 1 / T)
    assert near_integer[0] == pytest.approx(100e6 * (2.0 ** -8 + 2.0 ** -20))
    assert near_integer[1] == pytest.approx(2 * near_integer[0])
    near_half = spur.spur_offsets(19.5 + 2.0 ** -8, 1 / T)
    delta = 100e6 * (2.0 ** -8 + 2.0 ** -20)
    assert near_half[0] == pytest.approx(2 * delta)
    assert near_half[-1] == pytest.approx(50e6 - delta)


def test_sweep_words_stay_in_range_and_reach_both_families():
    words = spur.sweep_words()
    assert all(mash.WORD_MIN <= w <= mash.WORD_MAX for w in words)
    assert min(abs(w - 20.0) for w in words) == 2.0 ** -11
    assert min(abs(w - 19.5) for w in words) == 2.0 ** -11
    assert max(abs(w - 20.0) for w in words if abs(w - 20.0) < 0.25) == 2.0 ** -5


# missing or garbled input

def curve():
    width = np.linspace(1e-9, 4e-9, 61)
    return width, 5e-4 * (width - 2.8e-9)


@pytest.mark.parametrize("change", [
    lambda w, q: (w[:-1], q),
    lambda w, q: (w, np.where(np.arange(q.size) == 5, np.nan, q)),
    lambda w, q: (w[::-1], q),
    lambda w, q: (w, q[::-1]),
    lambda w, q: (w, q + 1e-12),
    lambda w, q: (w[:2], q[:2]),
    lambda w, q: (["a"] * w.size, q),
])
def test_garbled_charge_curve_fails(change):
    width, charge = change(*curve())
    with pytest.raises(spur.SpurError):
        spur.PumpCharge(width, charge, 5e-4, 5e-4, 80e-6, T)


@pytest.mark.parametrize("currents", [(0.0, 5e-4, 80e-6), (5e-4, -5e-4, 80e-6),
                                      (5e-4, 5e-4, -1e-6), (5e-4, float("nan"), 80e-6),
                                      (5e-4, 5e-4, None)])
def test_garbled_pump_currents_fail(currents):
    with pytest.raises(spur.SpurError):
        spur.PumpCharge(*curve(), *currents, T)


def test_lag_beyond_the_measured_curve_fails():
    pump = spur.PumpCharge(*curve(), 5e-4, 5e-4, 80e-6, T)
    assert pump.correction(np.array([-0.1e-9]))[0] == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(spur.SpurError):
        pump.correction(np.array([pump.offset, 3e-9]))

    width, charge = curve()
    short = spur.PumpCharge(width[10:], charge[10:], 5e-4, 5e-4, 80e-6, T)
    for lag in (-0.1e-9, 0.1e-9):
        with pytest.raises(spur.SpurError):
            short.correction(np.array([short.offset, lag]))


def fitted_pump():
    width, charge = curve()
    return {"pump": {"icp_up_a": 5e-4, "icp_dn_a": 5.05e-4, "ibleed_a": 80e-6,
                     "charge_curve": {"width_s": width.tolist(), "charge_c": charge.tolist()}}}


@pytest.mark.parametrize("path", [("pump", "charge_curve"), ("pump", "icp_dn_a"),
                                  ("pump", "ibleed_a")])
def test_missing_fitted_entry_fails(path):
    table = copy.deepcopy(fitted_pump())
    del table[path[0]][path[1]]
    with pytest.raises(spice.SimulationError):
        spur.PumpCharge.from_fitted(table, T)


def test_fitted_pump_reads_back():
    pump = spur.PumpCharge.from_fitted(fitted_pump(), T)
    assert pump.icp_dn == 5.05e-4
    assert pump.lock_width == pytest.approx(2.8e-9)
    assert pump.zero_width == pytest.approx(2.8e-9 - 1.6e-9)


def test_garbled_phase_record_fails():
    with pytest.raises(spur.SpurError):
        spur.spectrum(np.zeros(100), T)
    theta = np.zeros(1024)
    theta[3] = np.nan
    with pytest.raises(spur.SpurError):
        spur.spectrum(theta, T)
    f, level = spur.spectrum(np.ones(1024), T)
    with pytest.raises(spur.SpurError):
        spur.reading(f, level, 2 * f[1])
    with pytest.raises(spur.SpurError):
        spur.reading(f, -level - 1, 100 * f[1])


def test_loops_that_differ_fail(base):
    pump = spur.PumpCharge.linear(base.icp, base.ibleed, T)
    sequences = np.full((2, 600), 20.0)
    with pytest.raises(spur.SpurError):
        spur.simulate([base, replace(base, icp=2 * base.icp)], pump, sequences)
    with pytest.raises(spur.SpurError):
        spur.simulate([base, base.scaled(resistance=1.1)], pump, sequences)
    with pytest.raises(spur.SpurError):
        spur.simulate([base], pump, sequences)
    with pytest.raises(spur.SpurError):
        spur.simulate([replace(base, ibleed=0.0)], pump, sequences[:1])


def test_offset_at_half_the_reference_fails_unless_left_out():
    # word 20.25 puts its second harmonic at fref/2, where the spectrum ends
    word = 20.25
    loop = loop_model.Loop(n=word)
    pump = spur.PumpCharge.linear(loop.icp, loop.ibleed, T)
    with pytest.raises(spur.SpurError, match="too close to the ends"):
        spur.sweep([loop], pump, [word], CYCLES, WARMUP)
    readings, _ = spur.sweep([loop], pump, [word], CYCLES, WARMUP, skip_top=True)
    offsets = [offset for _, offset, _, _ in readings]
    assert offsets and all(abs(offset - 25e6) < 10e3 for offset in offsets)
