import numpy as np
import pytest

from convclock import loopbench, spice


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


def test_moving_average_known_and_short():
    values = np.arange(12, dtype=float)
    averaged = loopbench.moving_average(values, 4)
    assert averaged[3:] == pytest.approx(values[3:] - 1.5)
    assert averaged[:3] == pytest.approx([1.5, 1.5, 1.5])
    with pytest.raises(spice.SimulationError):
        loopbench.moving_average(values[:3], 4)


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
