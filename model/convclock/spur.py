"""Fractional spurs at the VCO output from the loop's time-domain model and the pump's
measured charge against up width."""

import math
import time
from dataclasses import dataclass

import numpy as np
from scipy.signal.windows import blackmanharris

from convclock import loop as loop_model
from convclock import mash
from convclock.fitted_loop import cvco_at, model_loop, need, word_band
from convclock.measure import vco as vco_measure

# words 20 +- 2^-p, 19.5 + 2^-p and 20.5 - 2^-p: spurs from 3.1 MHz (p = 5) to 49 kHz (p = 11)
OFFSET_POWERS = (5, 6, 7, 8, 9, 10, 11)
WORD_FAMILIES = ((20.0, 1), (20.0, -1), (19.5, 1), (20.5, -1))
CYCLES = 1 << 16
WARMUP = 4000
HARMONICS = 8
F_LOW = 20e3
LOBE = 4  # bins each side that hold a line under the Blackman-Harris window
FLOOR_BINS = 64
LINE_MARGIN_DB = 10.0
MIN_SAMPLES = 256
SLIP_FRACTION = 0.9


class SpurError(loop_model.LoopError):
    pass


def sweep_words(powers=OFFSET_POWERS, families=WORD_FAMILIES):
    words = []
    for base, sign in families:
        for power in powers:
            word = base + sign * 2.0 ** -power
            if mash.WORD_MIN <= word <= mash.WORD_MAX:
                words.append(word)
    if not words:
        raise SpurError("no word of the sweep lies in the word range")
    return words


def exact_word(word):
    """The word the modulator really makes, its odd dither bit included."""
    integer, fraction = mash.word_code(word)
    return integer + mash.Mash111(integer, fraction).effective_fraction / mash.MODULUS


# pump

class PumpCharge:
    """Pump charge a reference cycle against the divider's lag e = t_div - t_ref.

    The charge curve is the net charge a cycle, bleed included, against the up width. We
    place the up width at zero lag so that the curve's zero falls at the loop's static
    offset Ibleed T / Icp_up, where the linear loop locks. When the divider leads, the down
    switch carries the extra width with the measured down current.
    """

    def __init__(self, width, charge, icp_up, icp_dn, ibleed, t_ref):
        try:
            width = np.asarray(width, dtype=float)
            charge = np.asarray(charge, dtype=float)
        except (TypeError, ValueError) as error:
            raise SpurError(f"charge curve: {error}") from error
        if width.ndim != 1 or width.shape != charge.shape or width.size < 3:
            raise SpurError("charge curve: width and charge must be equal 1-D arrays of 3 or more")
        if not (np.all(np.isfinite(width)) and np.all(np.isfinite(charge))):
            raise SpurError("charge curve: non-finite entry")
        if np.any(width <= 0) or np.any(np.diff(width) <= 0):
            raise SpurError("charge curve: widths must be positive and rise")
        if np.any(np.diff(charge) <= 0):
            raise SpurError("charge curve: net charge must rise with the up width")
        if not charge[0] < 0 < charge[-1]:
            raise SpurError("charge curve: net charge does not cross zero")
        for name, value in (("icp_up", icp_up), ("icp_dn", icp_dn), ("t_ref", t_ref)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise SpurError(f"pump: {name} = {value!r} must be a positive number")
        if not (isinstance(ibleed, (int, float)) and math.isfinite(ibleed) and ibleed >= 0):
            raise SpurError(f"pump: ibleed = {ibleed!r} must be zero or positive")

        self.width, self.charge = width, charge
        self.icp_up, self.icp_dn = float(icp_up), float(icp_dn)
        self.ibleed, self.t_ref = float(ibleed), float(t_ref)
        self.lock_width = float(np.interp(0.0, charge, width))
        self.offset = self.ibleed * self.t_ref / self.icp_up
        self.zero_width = self.lock_width - self.offset

    @classmethod
    def linear(cls, icp_up, ibleed, t_ref, icp_dn=None, lock_width=2.8e-9):
        """An ideal pump: exactly Icp_up for every second of up width."""
        width = np.linspace(0.2e-9, 6e-9, 117)
        return cls(width, icp_up * (width - lock_width), icp_up,
                   icp_up if icp_dn is None else icp_dn, ibleed, t_ref)

    @classmethod
    def from_fitted(cls, fitted, t_ref):
        curve = need(fitted, "pump", "charge_curve")
        return cls(need(curve, "width_s"), need(curve, "charge_c"),
                   need(fitted, "pump", "icp_up_a"), need(fitted, "pump", "icp_dn_a"),
                   need(fitted, "pump", "ibleed_a"), t_ref)

    def correction(self, lag):
        """Charge beyond the rectangular pulse that the simulation drives (Icp_up over a
        positive lag, Icp_dn over a negative one), bleed left out."""
        lag = np.asarray(lag, dtype=float)
        width = lag + self.zero_width
        low, high = self.width[0], self.width[-1]
        if np.max(width) > high:
            raise SpurError(f"up width {np.max(width) * 1e9:.3f} ns lies beyond the charge "
                            f"curve's {high * 1e9:.3f} ns")
        bleed = self.ibleed * self.t_ref
        up = np.interp(width, self.width, self.charge) + bleed - self.icp_up * lag
        if np.min(lag) >= 0:
            if np.min(width) < low:
                raise SpurError(f"up width {np.min(width) * 1e9:.3f} ns lies below the charge "
                                f"curve's {low * 1e9:.3f} ns")
            return up
        if self.zero_width < low:
            raise SpurError(f"the divider leads, but the charge curve starts at {low * 1e9:.3f} ns, "
                            f"above the up width at zero lag ({self.zero_width * 1e9:.3f} ns)")
        at_zero = np.interp(self.zero_width, self.width, self.charge) + bleed
        return np.where(lag < 0, at_zero, up)


# time-domain loop, several words at once

@dataclass
class Run:
    theta: np.ndarray  # VCO excess phase at each reference edge (rad), one row a word
    lag: np.ndarray  # t_div - t_ref (s)


def simulate(loops, pump, sequences, ref_shift=None):
    """Run loops that share their filter, pump and reference edge by edge, each with its
    own modulus sequence, Kvco and N.

    This is the rectangular-pulse step of convclock.loop.simulate with two changes: the
    pump's measured deviation from the rectangle lands as a charge at the divider edge,
    and the VCO phase is sampled at the reference edges, where only the bleed flows.
    """
    loops = list(loops)
    if not loops:
        raise SpurError("no loop to simulate")
    first = loops[0]
    shared = first.lf.state_space()
    for loop in loops[1:]:
        if not all(np.array_equal(a, b) for a, b in zip(loop.lf.state_space(), shared)):
            raise SpurError("loops run together must share their filter")
        if (loop.t_ref, loop.ibleed, loop.icp, loop.polarity) != \
                (first.t_ref, first.ibleed, first.icp, first.polarity):
            raise SpurError("loops run together must share their pump and reference")
    if first.polarity != 1.0:
        raise SpurError("the measured charge curve sets the pump's sign; polarity must be +1")
    if not (math.isclose(first.ibleed, pump.ibleed, rel_tol=1e-12, abs_tol=1e-18)
            and math.isclose(first.t_ref, pump.t_ref, rel_tol=1e-12)):
        raise SpurError("the loop's bleed or reference differs from the pump's")
    sequences = np.asarray(sequences, dtype=float)
    if sequences.ndim != 2 or sequences.shape[0] != len(loops) or sequences.shape[1] < 2:
        raise SpurError("one modulus sequence of two or more cycles a loop")
    if not np.all(np.isfinite(sequences)):
        raise SpurError("non-finite modulus")
    count, cycles = sequences.shape
    if ref_shift is None:
        ref_shift = np.zeros(cycles)
    ref_shift = np.asarray(ref_shift, dtype=float)
    if ref_shift.shape != (cycles,) or not np.all(np.isfinite(ref_shift)):
        raise SpurError("ref_shift must be finite, one value a cycle")

    # modal state, one column a word, the floating mode last
    segments = loop_model._Segments(first)
    rates = segments.rates[:, None]
    inverse_rates = 1 / rates
    b_decaying, b_floating = segments.b_modal[:-1, None], segments.b_modal[-1]
    c_decaying, c_floating = segments.c_modal[:-1], segments.c_modal[-1]
    b_modal, c_modal = segments.b_modal, segments.c_modal
    period = first.t_ref
    kvco = np.array([loop.kvco for loop in loops])
    f_centre = np.array([loop.f_vco for loop in loops])
    gain = kvco / f_centre
    up_current = np.full(count, pump.icp_up - pump.ibleed)
    bleed_current = np.full(count, -pump.ibleed)
    down_current = np.full(count, -pump.icp_dn - pump.ibleed)

    def advance(y, x, current, duration):
        decay = np.exp(rates * duration)
        held = (decay - 1) * inverse_rates
        decaying = y[:-1]
        drive = b_decaying * current
        moved = np.empty_like(y)
        moved[:-1] = decay * decaying + held * drive
        floating = b_floating * current
        moved[-1] = y[-1] + floating * duration
        integral = c_decaying @ (held * decaying + (held - duration) * inverse_rates * drive)
        integral += c_floating * (y[-1] + floating * duration / 2) * duration
        return moved, x + integral

    def solve_edge(y, x, t_start, current, target):
        h = np.maximum(target - (t_start + gain * x), 0.0)
        for _ in range(30):
            y_end, x_end = advance(y, x, current, h)
            miss = t_start + h + gain * x_end - target
            # an edge already behind t_start stays at h = 0 and is flagged
            behind = (h == 0) & (miss > 0)
            if np.all((np.abs(miss) < 1e-17) | behind):
                return h, y_end, x_end, behind
            h = np.maximum(h - miss / (1 + gain * (c_modal @ y_end)), 0.0)
        raise SpurError("divider edge did not converge")

    t_ref = np.arange(cycles) * period + ref_shift
    counts = np.concatenate([np.zeros((count, 1)), np.cumsum(sequences[:, :-1], axis=1)], axis=1)
    count_time = counts / f_centre[:, None] + (t_ref[0] - ref_shift[0]) + pump.offset

    y = np.zeros((len(b_modal), count))
    x = np.zeros(count)
    t_now = np.minimum(t_ref[0], count_time[:, 0]) - period / 2
    theta = np.empty((count, cycles))
    lags = np.empty((count, cycles))
    slip = SLIP_FRACTION * period
    for k in range(cycles):
        target = count_time[:, k]
        if np.any(t_ref[k] < t_now):
            raise SpurError(f"cycle slip at cycle {k}")
        y_ref, x_ref = advance(y, x, bleed_current, t_ref[k] - t_now)
        leads = t_ref[k] + gain * x_ref >= target

        # reference first: up pulse to the divider edge
        h, y_next, x_next, _ = solve_edge(y_ref, x_ref, t_ref[k], up_current, target)
        lag = h
        x_sample = x_ref
        t_next = t_ref[k] + h

        if np.any(leads):
            # divider first: down pulse from its edge to the reference edge
            h_down, y_down, x_down, behind = solve_edge(y, x, t_now, bleed_current, target)
            if np.any(leads & behind):
                raise SpurError(f"cycle slip at cycle {k}: two divider edges in one period")
            lag_down = t_now + h_down - t_ref[k]
            y_down, x_down = advance(y_down, x_down, down_current, -lag_down)
            lag = np.where(leads, lag_down, lag)
            y_next = np.where(leads, y_down, y_next)
            x_next = np.where(leads, x_down, x_next)
            x_sample = np.where(leads, x_down, x_sample)
            t_next = np.where(leads, t_ref[k], t_next)

        if np.max(np.abs(lag)) > slip:
            raise SpurError(f"cycle slip at cycle {k}")
        y = y_next + np.outer(b_modal, pump.correction(lag))
        x = x_next
        t_now = t_next
        theta[:, k] = x_sample
        lags[:, k] = lag
    return Run(2 * np.pi * kvco[:, None] * theta, lags)


# spectrum and readings

def spectrum(theta, t_ref):
    """Offsets (Hz) and the level of each bin against the carrier (linear), scaled so that a
    line's bins sum to its single-sideband level (A/2)^2 for a phase line of amplitude A."""
    theta = np.asarray(theta, dtype=float)
    if theta.ndim != 1 or theta.size < MIN_SAMPLES:
        raise SpurError(f"phase record must be 1-D and hold at least {MIN_SAMPLES} samples")
    if not np.all(np.isfinite(theta)):
        raise SpurError("non-finite phase sample")
    if not (isinstance(t_ref, (int, float)) and t_ref > 0):
        raise SpurError(f"reference period {t_ref!r} must be positive")
    size = theta.size
    index = np.arange(size)
    trend = np.polyval(np.polyfit(index, theta, 1), index)
    window = blackmanharris(size, sym=False)
    values = np.fft.rfft((theta - trend) * window)
    level = np.abs(values) ** 2 / (size * np.sum(window ** 2))
    return np.fft.rfftfreq(size, t_ref), level


def spur_offsets(word, f_ref, harmonics=HARMONICS, f_low=F_LOW):
    """Offsets (Hz) where the word's fractional spurs fall: k times its fraction, folded
    into the first half of the reference."""
    fraction = exact_word(word) % 1
    folded = (np.arange(1, harmonics + 1) * fraction) % 1
    offsets = np.minimum(folded, 1 - folded) * f_ref
    return np.unique(offsets[offsets >= f_low])


def reading(f, level, offset):
    """(dBc, floor dBc) at one offset: the bins of a line's lobe summed, and what noise
    alone would put in them, from the median of the bins around it."""
    f = np.asarray(f, dtype=float)
    level = np.asarray(level, dtype=float)
    if f.ndim != 1 or f.shape != level.shape or f.size < 2:
        raise SpurError("spectrum must be two equal 1-D arrays")
    if not (np.all(np.isfinite(level)) and np.all(level >= 0)):
        raise SpurError("spectrum levels must be finite and not negative")
    step = f[1] - f[0]
    centre = int(round(offset / step))
    if centre - LOBE < 1 or centre + LOBE >= f.size:
        raise SpurError(f"offset {offset:.4g} Hz lies too close to the ends of the spectrum")
    lobe = float(np.sum(level[centre - LOBE:centre + LOBE + 1]))

    # an octave each side, at most FLOOR_BINS, clear of the lobe
    low = max(1, centre // 2, centre - FLOOR_BINS)
    high = min(f.size, 2 * centre + 1, centre + FLOOR_BINS + 1)
    around = np.r_[level[low:centre - LOBE], level[centre + LOBE + 1:high]]
    if around.size < LOBE:
        raise SpurError(f"too few bins around {offset:.4g} Hz for a floor")
    # a bin of noise alone is exponential, so its mean is the median over ln 2
    floor = float(np.median(around)) / math.log(2) * (2 * LOBE + 1)
    return 10 * math.log10(lobe + 1e-300), 10 * math.log10(floor + 1e-300)


def worst(results):
    """The entry with the largest level from (word, offset Hz, dBc, ...) entries."""
    results = list(results)
    if not results:
        raise SpurError("no spur to compare")
    return max(results, key=lambda item: item[2])


# the sweep at a corner

def modulus_sequences(words, cycles):
    sequences = []
    for word in words:
        integer, fraction = mash.word_code(word)
        n_mash, _ = mash.run(integer, fraction, cycles)
        sequences.append(integer + n_mash)
    return np.array(sequences)


def sweep(loops, pump, words, cycles=CYCLES, warmup=WARMUP, harmonics=HARMONICS, skip_top=False):
    """Readings (word, offset Hz, dBc, floor dBc) at every spur offset of every word, and
    the least lag seen (s). With skip_top, offsets whose lobe runs past half the reference
    are left out instead of failing; the caller must say so."""
    words = list(words)
    if len(words) != len(loops):
        raise SpurError("one loop a word")
    if cycles < MIN_SAMPLES or warmup < 0:
        raise SpurError(f"a run of {cycles} cycles after {warmup} is too short")
    run = simulate(loops, pump, modulus_sequences(words, warmup + cycles))
    period = loops[0].t_ref
    result = []
    for word, theta in zip(words, run.theta):
        f, level = spectrum(theta[warmup:], period)
        for offset in spur_offsets(word, 1 / period, harmonics, max(F_LOW, 2 * LOBE * f[1])):
            if skip_top and round(offset / f[1]) + LOBE >= f.size:
                continue
            result.append((word, float(offset)) + reading(f, level, offset))
    if not result:
        raise SpurError("no spur offset of the sweep lies inside the spectrum")
    return result, float(np.min(run.lag[:, warmup:]))


def figures(fitted, words=None, cycles=CYCLES, warmup=WARMUP, skip_top=False):
    """The worst fractional spur over the sweep at a corner, from its fitted parameters
    (model). A reading LINE_MARGIN_DB or more over its floor counts as a line. Below that
    the reading is mostly the floor's, and it bounds any line hidden in it."""
    start = time.process_time()
    words = sweep_words() if words is None else list(words)
    cvco = cvco_at(fitted, vco_measure.CENTRE)
    loops = []
    for word in words:
        _, kvco = word_band(fitted, word / loop_model.Loop.t_ref * 1e-6)
        loops.append(model_loop(fitted, kvco, cvco, exact_word(word)))
    pump = PumpCharge.from_fitted(fitted, loops[0].t_ref)
    readings, least_lag = sweep(loops, pump, words, cycles, warmup, skip_top=skip_top)
    word, offset, level, _ = worst(readings)
    lines = sum(1 for item in readings if item[2] >= item[3] + LINE_MARGIN_DB)
    return {"frac_spur_dbc": level, "frac_spur_word": word,
            "frac_spur_offset_khz": offset / 1e3, "frac_spur_lines": lines,
            "frac_spur_least_lag_ps": least_lag * 1e12,
            "frac_spur_cpu_s": time.process_time() - start}
