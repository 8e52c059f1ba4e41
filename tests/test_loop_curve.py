from dataclasses import replace

import numpy as np
import pytest

from convclock import loop
from convclock.loop import Loop, TuningCurve

LEVELS = (0.6, 0.8, 1.2, 1.6, 2.0, 2.4)
STEP = -2.5e-9


def line(model, kvco, levels=LEVELS):
    return TuningCurve(levels, [model.f_vco + kvco * (v - model.vtune_lock) for v in levels])


def bent(model, above=15e6, knee=1.8):
    """kvco up to the knee and `above` past it, as the ss band's curve flattens at the top."""
    levels = (0.6, 1.2, knee, 2.4)
    freq = [model.f_vco + model.kvco * (min(v, knee) - model.vtune_lock)
            + above * max(v - knee, 0.0) for v in levels]
    return TuningCurve(levels, freq)


def stepped(cycles=1800, at=1516):
    return np.where(np.arange(cycles) >= at, STEP, 0.0)


# straight curves

def test_straight_curve_gives_exactly_the_linear_edges():
    model = Loop()
    plain = loop.simulate(model, stepped())
    curved = loop.simulate(replace(model, curve=line(model, model.kvco)), stepped())
    for ours, theirs in zip(plain[:3], curved[:3]):
        np.testing.assert_array_equal(ours, theirs)
    assert loop.curve_residuals(replace(model, curve=line(model, model.kvco))) is None


def test_straight_curve_at_another_gain_matches_that_linear_loop():
    # the curve's line against kvco's is a residual that the curved path integrates exactly
    model = Loop()
    steeper = replace(model, kvco=40e6)
    plain = loop.simulate(steeper, stepped())
    curved = loop.simulate(replace(model, curve=line(model, 40e6)), stepped())
    assert loop.curve_residuals(replace(model, curve=line(model, 40e6))) is not None
    np.testing.assert_allclose(curved[1], plain[1], rtol=0, atol=1e-15)
    np.testing.assert_allclose(curved[2], plain[2], rtol=0, atol=1e-9)


def test_step_across_levels_integrates_the_residual_exactly():
    model = Loop()
    curve = bent(model, knee=model.vtune_lock + 0.05)
    segments = loop._CurvedSegments(model, *loop.curve_residuals(replace(model, curve=curve)))
    start = np.zeros(segments.size + 2)
    duration = 20e-9  # vtune rises by about 0.48 V, past the knee

    # midpoint sum of the residual along the same trajectory
    pieces = 20000
    times = (np.arange(pieces) + 0.5) * duration / pieces
    residual = [segments.residual(segments.vtune(loop._Segments.step(segments, start, model.icp,
                                                                     t)))
                for t in times]
    expected = float(np.sum(residual)) * duration / pieces

    got = segments.step(start, model.icp, duration)[-1]
    assert segments.vtune(segments.step(start, model.icp, duration)) > 0.05
    assert got == pytest.approx(expected, rel=1e-6)

    # and the same split into pieces that each stay on one segment or cross once
    x = start
    for _ in range(8):
        x = segments.step(x, model.icp, duration / 8)
    assert x[-1] == pytest.approx(got, rel=1e-9)


# curved VCO

def test_flatter_curve_above_lock_slows_the_settling():
    model = Loop()
    responses = {name: loop.step_response(replace(model, curve=curve), step=STEP, cycles=600)
                 for name, curve in (("line", None), ("flat", bent(model)),
                                     ("steep", bent(model, above=45e6)))}
    figures = {name: loop.step_figures(r, band=0.25) for name, r in responses.items()}
    peak = {name: r.vtune.max() for name, r in responses.items()}
    assert all(f["locked"] for f in figures.values())

    # less gain on the excursion needs more vtune for the same frequency and settles later
    cycles = model.t_ref * 1e9
    assert peak["flat"] > peak["line"] + 0.02
    assert figures["flat"]["settling_time_ns"] > figures["line"]["settling_time_ns"] + 10 * cycles
    assert peak["steep"] < peak["line"] - 0.02
    assert figures["steep"]["settling_time_ns"] < figures["line"]["settling_time_ns"] - 10 * cycles


def test_curved_loop_locks_where_the_curve_meets_the_word():
    model = Loop()
    # the curve passes f_vco 50 mV above vtune_lock, so the loop settles there
    curve = TuningCurve(LEVELS, [model.f_vco + model.kvco * (v - model.vtune_lock - 0.05)
                                 for v in LEVELS])
    _, _, vtune, slipped = loop.simulate(replace(model, curve=curve), np.zeros(4000))
    assert not slipped
    assert np.mean(vtune[-200:]) == pytest.approx(model.vtune_lock + 0.05, abs=2e-3)


def test_curve_extends_its_end_segments():
    curve = TuningCurve((1.0, 2.0, 3.0), (1.0e9, 1.1e9, 1.15e9))
    assert curve.frequency(0.5) == pytest.approx(0.95e9)
    assert curve.frequency(2.5) == pytest.approx(1.125e9)
    assert curve.frequency(4.0) == pytest.approx(1.2e9)


def test_scaled_loop_turns_the_curve_about_the_lock():
    model = replace(Loop(), curve=bent(Loop()))
    scaled = model.scaled(gain=1.2)
    for v in (1.0, 1.6, 2.2):
        expected = model.f_vco + 1.2 * (model.curve.frequency(v) - model.f_vco)
        assert scaled.curve.frequency(v) == pytest.approx(expected, rel=1e-12)
    assert Loop().scaled(gain=1.2).curve is None


# bad curves

@pytest.mark.parametrize("levels, freq, message", [
    ((1.0, 1.0, 2.0), (1e9, 1.1e9, 1.2e9), "rise"),
    ((2.0, 1.0), (1e9, 1.1e9), "rise"),
    ((1.0, np.nan), (1e9, 1.1e9), "non-finite"),
    ((1.0, 2.0), (1e9, np.inf), "non-finite"),
    ((1.0,), (1e9,), "2 or more"),
    ((), (), "2 or more"),
    ((1.0, 2.0, 3.0), (1e9, 1.1e9), "equal"),
    ((1.0, 2.0), (1e9, -1.0), "positive"),
    ((1.0, "x"), (1e9, 1.1e9), "garbled"),
])
def test_bad_curve_raises(levels, freq, message):
    with pytest.raises(ValueError, match=message):
        TuningCurve(levels, freq)


def test_loop_refuses_a_curve_that_is_no_tuning_curve():
    with pytest.raises(ValueError, match="TuningCurve"):
        Loop(curve=(LEVELS, LEVELS))
