"""Sampled z-domain loop after Perrott, Trott and Sodini, with a time-step simulation.

The pump delivers one charge a reference cycle, Icp*dt - Ibleed*T, and the divider counts
n[k] VCO cycles. We take the loop gain from the impulse-invariant discretisation of the filter
and the VCO's phase integration ("A Modeling Approach for Sigma-Delta Fractional-N Frequency
Synthesizers Allowing Straightforward Noise Analysis", Sections III-A, III-D and V).
"""

from bisect import bisect_right
from dataclasses import dataclass, field, replace
from functools import lru_cache

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from convclock.filter import LoopFilter, example
from convclock.measure import loop as measure


class LoopError(RuntimeError):
    pass


# a measured pump segment whose current moves by more than CURRENT_TOLERANCE of the
# largest up current from its start to its end runs again in pieces of SUB_STEP
SUB_STEP = 0.25e-9
CURRENT_TOLERANCE = 0.005


@dataclass(frozen=True, eq=False)
class MeasuredPump:
    """Up, down and bleed currents (A, as the bench gives them, positive) against the pump's
    output voltage, linear between the points and held beyond the ends.

    The up and down currents are the switches' own, the bleed left out. The filter's nodes
    are held between 0 and vdd, which stands in for the pump's devices and the ESD diodes.
    """

    vout: tuple
    up: tuple
    dn: tuple
    bleed: tuple
    vdd: float
    source: str = ""

    def __post_init__(self):
        try:
            columns = [np.asarray(values, dtype=float)
                       for values in (self.vout, self.up, self.dn, self.bleed)]
        except (TypeError, ValueError) as error:
            raise ValueError(f"measured pump: garbled curve ({error})") from error
        if any(c.ndim != 1 or c.shape != columns[0].shape for c in columns) or columns[0].size < 2:
            raise ValueError("measured pump: vout, up, dn and bleed must be equal lists of 2 or more")
        if not all(np.all(np.isfinite(c)) for c in columns):
            raise ValueError("measured pump: non-finite entry")
        if np.any(np.diff(columns[0]) <= 0):
            raise ValueError("measured pump: vout must rise")
        if not (isinstance(self.vdd, (int, float, np.floating)) and np.isfinite(self.vdd)
                and self.vdd > 0):
            raise ValueError(f"measured pump: vdd {self.vdd!r} must be a positive number")
        for name, values in zip(("vout", "up", "dn", "bleed"), columns):
            object.__setattr__(self, name, tuple(float(v) for v in values))
        object.__setattr__(self, "vdd", float(self.vdd))
        volts = columns[0]
        slopes = [np.append(np.diff(c) / np.diff(volts), 0.0) for c in columns[1:]]
        object.__setattr__(self, "_slopes", tuple(tuple(float(v) for v in s) for s in slopes))
        object.__setattr__(self, "tolerance",
                           CURRENT_TOLERANCE * float(np.max(np.abs(columns[1]))))

    @classmethod
    def constant(cls, icp, ibleed, vdd, icp_dn=None):
        """A pump that holds its currents at every voltage."""
        dn = icp if icp_dn is None else icp_dn
        return cls((0.0, vdd), (icp, icp), (dn, dn), (ibleed, ibleed), vdd, "constant")

    def scaled(self, factor):
        """The same pump with every current times factor."""
        return replace(self, up=tuple(i * factor for i in self.up),
                       dn=tuple(i * factor for i in self.dn),
                       bleed=tuple(i * factor for i in self.bleed))

    def currents(self, v):
        """(up, dn, bleed) in A at output voltage v."""
        volts = self.vout
        if v <= volts[0]:
            return self.up[0], self.dn[0], self.bleed[0]
        if v >= volts[-1]:
            return self.up[-1], self.dn[-1], self.bleed[-1]
        k = bisect_right(volts, v) - 1
        d = v - volts[k]
        up_slope, dn_slope, bleed_slope = self._slopes
        return (self.up[k] + up_slope[k] * d, self.dn[k] + dn_slope[k] * d,
                self.bleed[k] + bleed_slope[k] * d)


# a curve whose residual from the linear gain stays within RESIDUAL_ROUNDING of the
# frequency at every level is a straight line, and runs the linear path
RESIDUAL_ROUNDING = 1e-12


@dataclass(frozen=True, eq=False)
class TuningCurve:
    """VCO frequency (Hz) against vtune (V), linear between the levels and along the end
    segments beyond them, as ngspice's pwl() extends it in the settling run's oscillator."""

    levels: tuple
    freq: tuple
    source: str = ""

    def __post_init__(self):
        try:
            levels = np.asarray(self.levels, dtype=float)
            freq = np.asarray(self.freq, dtype=float)
        except (TypeError, ValueError) as error:
            raise ValueError(f"tuning curve: garbled curve ({error})") from error
        if levels.ndim != 1 or freq.shape != levels.shape or levels.size < 2:
            raise ValueError("tuning curve: levels and freq must be equal lists of 2 or more")
        if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(freq))):
            raise ValueError("tuning curve: non-finite entry")
        if np.any(np.diff(levels) <= 0):
            raise ValueError("tuning curve: levels must rise")
        if np.any(freq <= 0):
            raise ValueError("tuning curve: frequencies must be positive")
        object.__setattr__(self, "levels", tuple(float(v) for v in levels))
        object.__setattr__(self, "freq", tuple(float(f) for f in freq))

    def piece(self, v):
        """Index of the segment that holds v, the end segments reaching out beyond the ends."""
        return min(max(bisect_right(self.levels, v) - 1, 0), len(self.levels) - 2)

    def frequency(self, v):
        k = self.piece(v)
        levels, freq = self.levels, self.freq
        slope = (freq[k + 1] - freq[k]) / (levels[k + 1] - levels[k])
        return freq[k] + slope * (v - levels[k])

    def scaled(self, gain, v_lock):
        """The curve with its slope times gain, turned about its frequency at v_lock."""
        f_lock = self.frequency(v_lock)
        return replace(self, freq=tuple(f_lock + gain * (f - f_lock) for f in self.freq))


@dataclass(frozen=True)
class Loop:
    icp: float = 0.5e-3
    ibleed: float = 80e-6
    kvco: float = 30e6  # Hz/V
    n: float = 20.0
    t_ref: float = 10e-9
    # benches always pass the corner's own filter
    lf: LoopFilter = field(default_factory=example)
    # +1 when an up pulse raises vtune and a higher vtune speeds the VCO up
    polarity: float = 1.0
    vtune_lock: float = 1.6
    # None drives the constant icp and ibleed at any voltage
    pump: MeasuredPump = None
    # None tunes the VCO at kvco about f_vco at vtune_lock; only simulate() reads the curve
    curve: TuningCurve = None

    def __post_init__(self):
        for name in ("icp", "ibleed", "kvco", "n", "t_ref", "vtune_lock"):
            value = getattr(self, name)
            if not isinstance(value, (int, float, np.floating)) or not np.isfinite(value):
                raise ValueError(f"loop: {name} = {value!r} is not a number")
        for name in ("icp", "kvco", "n", "t_ref"):
            if getattr(self, name) <= 0:
                raise ValueError(f"loop: {name} = {getattr(self, name)!r} must be positive")
        if self.ibleed < 0:
            raise ValueError(f"loop: ibleed = {self.ibleed!r} must be zero or positive")
        if not isinstance(self.lf, LoopFilter):
            raise ValueError("loop: lf must be a LoopFilter")
        if self.polarity not in (1.0, -1.0):
            raise ValueError(f"loop: polarity {self.polarity!r} must be +1 or -1")
        if self.offset >= self.t_ref / 2:
            raise ValueError("loop: the bleed offset must stay below half a reference period")
        if self.pump is not None and not isinstance(self.pump, MeasuredPump):
            raise ValueError("loop: pump must be a MeasuredPump or None")
        if self.curve is not None and not isinstance(self.curve, TuningCurve):
            raise ValueError("loop: curve must be a TuningCurve or None")

    @property
    def f_vco(self):
        return self.n / self.t_ref

    @property
    def offset(self):
        """Static phase offset (s): the up pulse that returns the bleed's charge each cycle."""
        return self.ibleed * self.t_ref / self.icp

    def scaled(self, gain=1.0, resistance=1.0, capacitance=1.0):
        """The loop at a gain factor and an RC spread. Pump and bleed currents follow 1/R of
        rppd, so Icp*R1 stays put. `gain` carries the rest (Kvco, the +-8 % of Icp*R1) and is
        applied to Kvco, which leaves the static offset alone."""
        pump = None if self.pump is None else self.pump.scaled(1 / resistance)
        curve = None if self.curve is None else self.curve.scaled(gain, self.vtune_lock)
        return replace(self, kvco=self.kvco * gain, icp=self.icp / resistance,
                       ibleed=self.ibleed / resistance,
                       lf=self.lf.spread(resistance, capacitance), pump=pump, curve=curve)


# frequency domain

def continuous_open_loop(loop, f):
    """L(f) = Icp Kvco Z(f) / (N j2 pi f), divider phase error in to divider phase out."""
    f = np.asarray(f, dtype=float)
    return loop.polarity * loop.icp * loop.kvco * loop.lf.impedance(f) / (loop.n * 2j * np.pi * f)


@lru_cache(maxsize=64)
def sampled_system(loop):
    """(phi, gamma, c) of the loop sampled at the reference edges.

    State x = (filter voltages, X) with X the integral of vtune. A charge q at an edge adds
    b*q to the filter, the state runs freely for one period, and the divider edge moves
    earlier by Kvco*X / f_vco.
    """
    a_filter, b_filter, c_filter = loop.lf.state_space()
    size = len(b_filter)
    a = np.zeros((size + 1, size + 1))
    a[:size, :size] = a_filter
    a[size, :size] = c_filter
    phi = expm(a * loop.t_ref)
    b = np.append(b_filter, 0.0)
    c = np.zeros(size + 1)
    c[size] = loop.kvco / loop.f_vco
    gamma = phi @ b
    for array in (phi, gamma, c):
        array.flags.writeable = False  # shared through the cache
    return phi, gamma, c


def sampled_open_loop(loop, f):
    """L(z) at z = exp(j2 pi f T), from the error at edge k to the divider's shift at the
    edges after it. Impulse-invariant, so it keeps the aliases that the continuous L(f) drops.
    """
    f = np.atleast_1d(np.asarray(f, dtype=float))
    phi, gamma, c = sampled_system(loop)
    z = np.exp(2j * np.pi * f * loop.t_ref)
    systems = z[:, None, None] * np.eye(len(gamma)) - phi
    right = np.broadcast_to(gamma[:, None], (len(z), len(gamma), 1))
    values = np.linalg.solve(systems, right)[:, :, 0] @ c
    return loop.polarity * loop.icp * values


def open_loop(loop, f, sampled=True):
    return sampled_open_loop(loop, f) if sampled else continuous_open_loop(loop, f)


def closed_loop(loop, f, sampled=True):
    """G(f) = L / (1 + L)."""
    gain = open_loop(loop, f, sampled)
    return gain / (1 + gain)


def closed_loop_poles(loop):
    phi, gamma, c = sampled_system(loop)
    return np.linalg.eigvals(phi - loop.polarity * loop.icp * np.outer(gamma, c))


def is_stable(loop):
    return bool(np.max(np.abs(closed_loop_poles(loop))) < 1 - 1e-12)


def margins(loop, sampled=True, f_low=1e3):
    """(crossover Hz, phase margin deg). Raises LoopError for a loop that can't lock."""
    if not is_stable(loop):
        raise LoopError("closed loop is unstable: check the pump polarity and the loop gain")
    f_high = 0.5 / loop.t_ref
    grid = np.geomspace(f_low, f_high, 2000)
    magnitude = np.abs(open_loop(loop, grid, sampled))
    above = np.nonzero(magnitude >= 1)[0]
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise LoopError("open-loop gain has no unity crossing below half the reference")
    i = above[-1]
    crossover = brentq(lambda f: np.abs(open_loop(loop, [f], sampled))[0] - 1,
                       grid[i], grid[i + 1], xtol=1e-6)

    # unwrap from low frequency, where the two integrators hold the phase near -180 deg
    sweep = np.geomspace(f_low, crossover, 400)
    phase = np.unwrap(np.angle(open_loop(loop, sweep, sampled)))
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
    return crossover, 180 + np.degrees(phase[-1])


def bandwidth(loop, sampled=True, f_low=1e3):
    """Closed-loop -3 dB frequency of G(f) (Hz): where |G| last falls through 1/sqrt(2)."""
    if not is_stable(loop):
        raise LoopError("closed loop is unstable: no bandwidth")
    grid = np.geomspace(f_low, 0.5 / loop.t_ref, 2000)
    magnitude = np.abs(closed_loop(loop, grid, sampled))
    above = np.nonzero(magnitude >= 1 / np.sqrt(2))[0]
    if len(above) == 0 or above[-1] == len(grid) - 1:
        raise LoopError("|G| does not fall through -3 dB below half the reference")
    i = above[-1]
    return brentq(lambda f: np.abs(closed_loop(loop, [f], sampled))[0] - 1 / np.sqrt(2),
                  grid[i], grid[i + 1], xtol=1e-6)


def continuous_figures(loop):
    """(crossover Hz, phase margin deg, -3 dB bandwidth of G Hz) of the continuous loop,
    through python-control, as a cross-check on the sampled figures."""
    import control

    if not is_stable(loop):
        raise LoopError("closed loop is unstable: no continuous margin")

    # time in microseconds keeps the state matrices near unity for the transfer functions
    scale = 1e-6
    a, b, c = loop.lf.state_space()
    impedance = control.ss(a * scale, b * scale, c, 0)
    integrator = control.tf([loop.polarity * loop.icp * loop.kvco * scale / loop.n], [1, 0])
    gain = control.series(impedance, control.tf2ss(integrator))
    _, margin, _, crossover = control.margin(gain)
    bandwidth = control.bandwidth(control.feedback(gain, 1))
    figures = (crossover / (2 * np.pi * scale), float(margin), bandwidth / (2 * np.pi * scale))
    if not all(np.isfinite(figures)):
        raise LoopError(f"continuous loop: no margin or bandwidth ({figures})")
    return figures


# time domain

class _Segments:
    """Exact steps of the filter and X over an interval with a constant pump current.

    We step in the filter's modes rather than call expm, because the edge search needs
    several steps of odd length every cycle. The floating network has one zero mode (its
    total charge), which integrates the current and is stepped on its own.
    """

    def __init__(self, loop):
        a, b, c = loop.lf.state_space()
        self.b = b
        self.c = c
        self.size = size = len(b)
        eigenvalues, modes = np.linalg.eig(a)
        if np.max(np.abs(eigenvalues.imag)) > 1e-6 * np.max(np.abs(eigenvalues)):
            raise LoopError("loop filter has complex modes")
        eigenvalues, modes = eigenvalues.real, modes.real
        order = np.argsort(-np.abs(eigenvalues))
        eigenvalues, modes = eigenvalues[order], modes[:, order]
        if abs(eigenvalues[-1]) > 1e-6 * abs(eigenvalues[0]):
            raise LoopError("loop filter has no floating mode")
        if size > 1 and abs(eigenvalues[-2]) <= 1e-6 * abs(eigenvalues[0]):
            raise LoopError("loop filter has more than one floating mode")
        self.rates = eigenvalues[:-1]
        self.modes = modes
        self.inverse = np.linalg.inv(modes)
        self.b_modal = self.inverse @ b
        self.c_modal = c @ modes

    def step(self, x, current, duration):
        if duration < 0:
            raise LoopError(f"negative segment {duration!r} s")
        size = self.size
        modal = self.inverse @ x[:size]
        drive = self.b_modal * current
        decay = np.exp(self.rates * duration)
        held = (decay - 1) / self.rates
        moved = np.empty(size)
        integral = np.empty(size)

        # decaying modes: y' = r y + d
        y, d = modal[:-1], drive[:-1]
        moved[:-1] = decay * y + held * d
        integral[:-1] = held * y + (held - duration) / self.rates * d

        # floating mode, the total charge: y' = d
        moved[-1] = modal[-1] + drive[-1] * duration
        integral[-1] = modal[-1] * duration + drive[-1] * duration * duration / 2

        result = np.empty(size + 1)
        result[:size] = self.modes @ moved
        result[size] = x[size] + self.c_modal @ integral
        return result

    def vtune(self, x):
        return float(self.c @ x[:self.size])


class _CurvedSegments(_Segments):
    """_Segments that also carry E, the integral of the curve's residual from the linear gain.

    The residual r(v) = f(v) - f_vco - kvco*v (v from vtune_lock) is linear in v on each
    segment of the curve, so E follows exactly from X over any stretch where vtune stays on
    one segment. We find the times where vtune crosses a level within a step and add up the
    stretches between them. The divider's phase is then f_vco*t + kvco*X + E.

    A step whose two ends lie on one segment is taken as staying on it, though the ripple can
    cross a level and come back within it. On the ss settling model, which locks 7 mV below a
    level, cutting every step into 16 moves the 8-cycle mean phase by 7 fs at most.
    """

    def __init__(self, loop, levels, residuals):
        super().__init__(loop)
        self.levels = tuple(float(v) for v in levels)
        gains = np.diff(residuals) / np.diff(levels)
        self.gains = tuple(float(g) for g in gains)
        self.offsets = tuple(float(r - g * v) for r, g, v in zip(residuals, gains, levels))

    def piece(self, v):
        return min(max(bisect_right(self.levels, v) - 1, 0), len(self.levels) - 2)

    def residual(self, v):
        k = self.piece(v)
        return self.offsets[k] + self.gains[k] * v

    def step(self, x, current, duration):
        linear = super().step
        size = self.size
        end = linear(x, current, duration)
        first = self.piece(self.vtune(x))
        last = self.piece(self.vtune(end))
        times, integrals = [0.0], [x[size]]
        direction = 1 if last >= first else -1
        for k in range(first, last, direction):
            level = self.levels[k + 1] if direction > 0 else self.levels[k]
            crossing = brentq(lambda h: self.vtune(linear(x, current, h)) - level,
                              times[-1], duration, xtol=1e-16)
            times.append(crossing)
            integrals.append(linear(x, current, crossing)[size])
        times.append(duration)
        integrals.append(end[size])

        e = x[size + 1]
        for i, k in enumerate(range(first, last + direction, direction)):
            e += (self.offsets[k] * (times[i + 1] - times[i])
                  + self.gains[k] * (integrals[i + 1] - integrals[i]))
        return np.append(end, e)


@dataclass
class StepResponse:
    t_ref: np.ndarray  # reference edge times (s)
    t_div: np.ndarray  # divider edge times (s)
    vtune: np.ndarray  # at each divider edge (V)
    t_step: float
    step: float
    offset: float
    slipped: bool

    @property
    def error(self):
        """Divider phase error (s): divider edge minus reference edge, offset included."""
        return self.t_div - self.t_ref


def curve_residuals(loop):
    """(levels from vtune_lock, residual Hz at each) of the loop's tuning curve against its
    linear gain, or None where the curve is that straight line to rounding."""
    curve = loop.curve
    levels = np.array(curve.levels) - loop.vtune_lock
    residuals = np.array(curve.freq) - loop.f_vco - loop.kvco * levels
    residuals[np.abs(residuals) <= RESIDUAL_ROUNDING * np.array(curve.freq)] = 0.0
    if not np.any(residuals):
        return None
    return levels, residuals


def simulate(loop, ref_shift, n_sequence=None, pulse="rect", slip_limit=None, node_range=False):
    """Run the loop edge by edge from lock.

    ref_shift[k] (s) is the reference edge k's shift from k*T; n_sequence[k] the modulus the
    divider counts before its edge k+1 (default loop.n). Returns arrays of reference and
    divider edge times and vtune, stopping early at a cycle slip. With node_range, a fifth
    item maps every filter node to its lowest and highest voltage, read at the pulses' ends
    and, where the measured pump steps finely, at every step. A loop with a tuning curve
    counts the divider's phase as the integral of the curve's f(vtune) instead of kvco's line.
    """
    ref_shift = np.asarray(ref_shift, dtype=float)
    cycles = len(ref_shift)
    if cycles < 2:
        raise ValueError("simulate: need at least two reference cycles")
    if n_sequence is None:
        n_sequence = np.full(cycles, loop.n)
    n_sequence = np.asarray(n_sequence, dtype=float)
    if n_sequence.shape != ref_shift.shape:
        raise ValueError("simulate: n_sequence and ref_shift differ in length")
    if pulse not in ("rect", "impulse"):
        raise ValueError(f"simulate: pulse '{pulse}' is neither 'rect' nor 'impulse'")
    measured = loop.pump
    if measured is not None and pulse != "rect":
        raise ValueError("simulate: the measured pump drives rectangular pulses only")
    if slip_limit is None:
        slip_limit = 0.9 * loop.t_ref

    icp = loop.polarity * loop.icp
    ibleed = loop.ibleed
    kvco = loop.kvco
    f_centre = loop.f_vco  # free-running frequency at vtune_lock
    residuals = None if loop.curve is None else curve_residuals(loop)
    if residuals is None:
        segments = _Segments(loop)
        size = segments.size
        x = np.zeros(size + 1)

        def lag(x_state, t):
            return t + kvco * x_state[size] / f_centre

        def speed(x_state):
            return 1 + kvco * segments.vtune(x_state) / f_centre
    else:
        segments = _CurvedSegments(loop, *residuals)
        size = segments.size
        x = np.zeros(size + 2)

        def lag(x_state, t):
            return t + (kvco * x_state[size] + x_state[size + 1]) / f_centre

        def speed(x_state):
            v = segments.vtune(x_state)
            return 1 + (kvco * v + segments.residual(v)) / f_centre

    # divider edge k where f_centre*t + kvco*X(t) (+ E with a curve) reaches the count so far
    t_ref = np.arange(cycles) * loop.t_ref + ref_shift
    count_time = np.concatenate(([0.0], np.cumsum(n_sequence[:-1]))) / f_centre
    count_time += t_ref[0] - ref_shift[0] + loop.offset

    def solve_edge(x_start, t_start, current, target):
        """Divider edge within a segment of constant current that starts at t_start."""
        h = max(target - lag(x_start, t_start), 0.0)
        for _ in range(30):
            x_end = segments.step(x_start, current, h)
            g = lag(x_end, t_start + h) - target
            slope = speed(x_end)
            h_next = h - g / slope
            if abs(h_next - h) < 1e-17:
                h = h_next
                break
            h = max(h_next, 0.0)
        else:
            raise LoopError("divider edge did not converge")
        return h, segments.step(x_start, current, h)

    # node voltages are kept relative to vtune_lock, where the loop starts
    lowest = np.zeros(size)
    highest = np.zeros(size)

    def seen(x_state):
        if node_range:
            np.minimum(lowest, x_state[:size], out=lowest)
            np.maximum(highest, x_state[:size], out=highest)

    t_div = np.full(cycles, np.nan)
    vtune = np.full(cycles, np.nan)
    t_now = min(t_ref[0], count_time[0]) - loop.t_ref / 2
    slipped = False
    if measured is None:
        for k in range(cycles):
            target = count_time[k]
            if t_ref[k] < t_now:
                slipped = True
                break

            # bleed alone up to the reference edge
            x_at_ref = segments.step(x, -ibleed, t_ref[k] - t_now)
            if lag(x_at_ref, t_ref[k]) >= target:
                # divider first: down pulse from its edge to the reference edge
                h, x = solve_edge(x, t_now, -ibleed, target)
                seen(x)
                t_div[k] = t_now + h
                vtune[k] = segments.vtune(x)
                width = t_ref[k] - t_div[k]
                if pulse == "rect":
                    x = segments.step(x, -icp - ibleed, width)
                else:
                    x = segments.step(x, -ibleed, width)
                    x[:size] += segments.b * (-icp * width)
                t_now = t_ref[k]
            else:
                # reference first: up pulse until the divider edge
                seen(x_at_ref)
                if pulse == "rect":
                    h, x = solve_edge(x_at_ref, t_ref[k], icp - ibleed, target)
                else:
                    h, x = solve_edge(x_at_ref, t_ref[k], -ibleed, target)
                    x[:size] += segments.b * (icp * h)
                t_div[k] = t_ref[k] + h
                vtune[k] = segments.vtune(x)
                t_now = t_div[k]
            seen(x)

            if abs(t_div[k] - t_ref[k]) > slip_limit:
                slipped = True
                break
    else:
        drive = _MeasuredDrive(loop, segments, lag, solve_edge, seen, slip_limit)
        for k in range(cycles):
            target = count_time[k]
            if t_ref[k] < t_now:
                slipped = True
                break

            h, x, edge = drive.run(x, t_now, "bleed", t_ref[k] - t_now, target)
            if edge:
                # divider first: down pulse from its edge to the reference edge
                t_div[k] = t_now + h
                vtune[k] = segments.vtune(x)
                seen(x)
                _, x, _ = drive.run(x, t_div[k], "dn", t_ref[k] - t_div[k])
                t_now = t_ref[k]
            else:
                # reference first: up pulse until the divider edge
                seen(x)
                h, x, _ = drive.run(x, t_ref[k], "up", None, target)
                t_div[k] = t_ref[k] + h
                vtune[k] = segments.vtune(x)
                t_now = t_div[k]
            seen(x)

            if abs(t_div[k] - t_ref[k]) > slip_limit:
                slipped = True
                break

    done = np.isfinite(t_div)
    result = (t_ref[done], t_div[done], vtune[done] + loop.vtune_lock, slipped)
    if node_range:
        result += ({node: (float(low) + loop.vtune_lock, float(high) + loop.vtune_lock)
                    for node, low, high in zip(loop.lf.nodes, lowest, highest)},)
    return result


class _MeasuredDrive:
    """Pump segments whose current follows the voltage of the node that the pump drives.

    A segment first runs whole at the current of its start. When the current at its end
    differs by more than the pump's tolerance, or the node leaves the supplies, it runs again
    in pieces of SUB_STEP, each at the mean of the currents at its two ends. The filter's
    nodes are clipped to the supplies after every segment and piece.
    """

    def __init__(self, loop, segments, lag, solve_edge, seen, slip_limit):
        self.pump = loop.pump
        self.segments = segments
        self.lag = lag
        self.solve_edge = solve_edge
        self.seen = seen
        self.slip_limit = slip_limit
        self.polarity = loop.polarity
        self.base = loop.vtune_lock
        self.size = segments.size
        self.node = loop.lf.nodes.index(loop.lf.input)
        self.low = -self.base
        self.high = self.pump.vdd - self.base

    def current(self, side, x):
        up, dn, bleed = self.pump.currents(float(x[self.node]) + self.base)
        if side == "up":
            return self.polarity * up - bleed
        if side == "dn":
            return -self.polarity * dn - bleed
        return -bleed

    def clip(self, x):
        nodes = x[:self.size]
        if nodes.min() < self.low or nodes.max() > self.high:
            np.clip(nodes, self.low, self.high, out=nodes)
        return x

    def steady(self, side, current, x_end):
        v = x_end[self.node]
        return (self.low <= v <= self.high
                and abs(self.current(side, x_end) - current) <= self.pump.tolerance)

    def run(self, x, t_start, side, duration, target=None):
        """Drive for `duration` (None: until the divider edge), stopping at the divider edge
        when `target` is given. Returns the time taken, the state and whether the edge came."""
        step = self.segments.step
        current = self.current(side, x)
        if duration is None:
            h, x_end = self.solve_edge(x, t_start, current, target)
            if h <= self.slip_limit and self.steady(side, current, x_end):
                return h, self.clip(x_end), True
        else:
            x_end = step(x, current, duration)
            if self.steady(side, current, x_end):
                if target is None or self.lag(x_end, t_start + duration) < target:
                    return duration, self.clip(x_end), False
                h, x_end = self.solve_edge(x, t_start, current, target)
                return h, self.clip(x_end), True

        # an up pulse that outlasts the slip limit ends there as a slip
        end = self.slip_limit + SUB_STEP if duration is None else duration
        elapsed = 0.0
        while elapsed < end:
            piece = min(SUB_STEP, end - elapsed)
            first = self.current(side, x)
            trial = self.clip(step(x, first, piece))
            current = 0.5 * (first + self.current(side, trial))
            x_end = step(x, current, piece)
            if target is not None and self.lag(x_end, t_start + elapsed + piece) >= target:
                h, x_end = self.solve_edge(x, t_start + elapsed, current, target)
                return elapsed + h, self.clip(x_end), True
            x = self.clip(x_end)
            elapsed += piece
            self.seen(x)
        return elapsed, x, False


def step_response(loop, step=1e-9, cycles=1200, step_cycle=16, pulse="rect",
                  warmup_cycles=1500):
    """Response to a reference phase step of `step` seconds (positive: reference later).

    The loop first runs `warmup_cycles` from its ideal locked state, so the bleed ripple has
    settled; the step lands `step_cycle` cycles after that and time counts from there.
    """
    if step == 0 or not np.isfinite(step):
        raise ValueError(f"step_response: step {step!r} must be finite and nonzero")
    if not 0 < step_cycle < cycles - 64:
        raise ValueError("step_response: the step must leave at least 64 cycles after it")
    first = warmup_cycles
    total = first + cycles
    shift = np.where(np.arange(total) >= first + step_cycle, step, 0.0)
    t_ref, t_div, vtune, slipped = simulate(loop, shift, pulse=pulse)
    if len(t_ref) <= first:
        first = 0
    origin = first * loop.t_ref
    return StepResponse(t_ref[first:] - origin, t_div[first:] - origin, vtune[first:],
                        (step_cycle - 0.5) * loop.t_ref, step, loop.offset, slipped)


def step_figures(response, band=None, window=0.25, tail=64):
    """Settling time (ns), peak error (ns) and lock of a step response, measured as on the
    ngspice run. `band` (ns) defaults to 1 % of the step, `window` (ns) is the lock window."""
    if response.slipped:
        return {"locked": False, "slipped": True}
    step_ns = response.step * 1e9
    if band is None:
        band = 0.01 * abs(step_ns)
    error_ns = response.error * 1e9
    settled = measure.settled_value(error_ns, tail)
    return {
        "locked": measure.locked(error_ns, response.vtune, window, tail),
        "slipped": False,
        "settled_ns": settled,
        "settling_time_ns": measure.settling_time(response.t_ref, error_ns, response.t_step,
                                                  band, settled) * 1e9,
        "peak_error_ns": measure.peak_error(response.t_ref, error_ns, response.t_step, settled),
        "overshoot_ns": measure.overshoot(response.t_ref, error_ns, response.t_step, settled),
    }
