"""Temperature ramp through the model: the loop follows the drift, the tracker steps the bank."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from convclock import coldstart, fitted_loop, noise, spice, spur
from convclock import filter as loop_filter
from convclock import loop as loop_model
from convclock.fitted_loop import (RTL, SYNC_CYCLES, T_REF, TEMP_HIGH, TEMP_LOW, Curves,
                                   ModelError, Thresholds, load, loop_at, modulator, need,
                                   newest_fitted, number, rtl_parameters, rtl_width)
from convclock.measure import bankstep as bankstep_measure
from convclock.measure import vco as vco_measure

WORDS = (19.5, 20.5)
WORD_RANGE = (19.5, 20.5)
EDGE_INSIDE_V = 0.002
RATE_C_PER_MS = 5.0
GRID_S = 1e-6

# cycles of the time-domain runs around a bank step
WARMUP_CYCLES = 1500
LOCKED_CYCLES = 1000
TAIL_S = 30e-6
MOVING = 1e-3  # of the step, where the bank's frequency counts as moving


DriftError = ModelError


def reset_wait(folder=RTL):
    """bank_wait's value out of reset, from the register block."""
    path = Path(folder) / "regs.sv"
    try:
        return bankstep_measure.reset_wait(path)
    except bankstep_measure.MeasureError as error:
        raise DriftError(f"can't read bank_wait's reset value: {error}; want exactly one reset line "
                         "'bank_wait <= 16'dN;' in regs.sv") from error


@dataclass(frozen=True)
class Tracker:
    hold_cycles: int
    settle_cycles: int
    wait_bits: int
    hold_off_bits: int
    reset_wait_cycles: int

    @classmethod
    def from_rtl(cls, folder=RTL):
        values = rtl_parameters("tracker", folder)
        for name in ("HOLD_CYCLES", "SETTLE_CYCLES"):
            if name not in values:
                raise DriftError(f"tracker.sv: no parameter {name}")
        tracker = cls(values["HOLD_CYCLES"], values["SETTLE_CYCLES"],
                      rtl_width("tracker", "bank_wait", folder), rtl_width("tracker", "hold_off", folder),
                      reset_wait(folder))
        try:
            tracker.hold_off(tracker.reset_wait_cycles)
        except DriftError as error:
            raise DriftError(f"regs.sv resets bank_wait to {tracker.reset_wait_cycles}: {error}") from error
        return tracker

    def hold_off(self, wait_cycles):
        """Reference cycles from a step to the tracker's next look, with bank_wait at wait_cycles."""
        if not 0 < wait_cycles < 2 ** self.wait_bits:
            raise DriftError(f"a bank wait of {wait_cycles} cycles does not fit the tracker's "
                             f"{self.wait_bits}-bit bank_wait")
        total = wait_cycles + self.settle_cycles
        if total >= 2 ** self.hold_off_bits:
            raise DriftError(f"the tracker's {self.hold_off_bits}-bit hold-off counter can't hold "
                             f"{total} cycles")
        return total

    @property
    def fire_cycles(self):
        """Cycles from a comparator's trip to the step: the synchroniser, then the hold."""
        return SYNC_CYCLES + self.hold_cycles


# measured parameters

class BankStep:
    """The measured bank step: frequency against time for a unit switched in and out."""

    DIRECTIONS = ("in", "out")
    ENDS = (TEMP_LOW, TEMP_HIGH)

    def __init__(self, fitted):
        table = need(fitted, "vco", "bank_step")
        if not isinstance(table, dict):
            raise DriftError("fitted parameters: garbled vco/bank_step")
        self.waves, self.swing_us, self.step_mhz, self.rise_us = {}, {}, {}, {}
        for temp in self.ENDS:
            key = fitted_loop.temp_key(temp)
            entry = need(fitted, "vco", "bank_step", key)
            for name, store in (("gate_swing_us", self.swing_us), ("step_mhz", self.step_mhz),
                                ("rise_10_90_us", self.rise_us)):
                store[temp] = number(need(entry, name), f"vco/bank_step/{key}/{name}")
                if name != "step_mhz" and not store[temp] > 0:
                    raise DriftError(f"vco/bank_step/{key}/{name} must be positive")
            for direction in self.DIRECTIONS:
                wave = need(entry, direction)
                try:
                    time = np.asarray(need(wave, "time_us"), dtype=float) * 1e-6
                    fraction = np.asarray(need(wave, "fraction"), dtype=float)
                except (TypeError, ValueError) as error:
                    raise DriftError(f"vco/bank_step/{key}/{direction}: garbled wave") from error
                where = f"vco/bank_step/{key}/{direction}"
                if time.ndim != 1 or time.shape != fraction.shape or time.size < 2:
                    raise DriftError(f"{where}: time and fraction must be equal lists of 2 or more")
                if not (np.all(np.isfinite(time)) and np.all(np.isfinite(fraction))):
                    raise DriftError(f"{where}: non-finite values")
                if np.any(np.diff(time) <= 0) or time[0] < 0:
                    raise DriftError(f"{where}: time must rise from zero or later")
                if abs(fraction[0]) > 0.1 or abs(fraction[-1] - 1) > 0.1:
                    raise DriftError(f"{where}: fraction runs {fraction[0]:.3g} to {fraction[-1]:.3g}, "
                                     "not 0 to 1")
                self.waves[(temp, direction)] = (time, fraction)

    def swing_cycles(self):
        """The longest measured gate swing, rounded up in reference cycles."""
        return math.ceil(max(self.swing_us.values()) * 1e-6 / T_REF - 1e-9)

    def share(self, temp):
        return float(np.clip((temp - self.ENDS[0]) / (self.ENDS[1] - self.ENDS[0]), 0.0, 1.0))

    def duration(self, direction, temp):
        return max(self.waves[(t, direction)][0][-1] for t in self.ENDS)

    def fraction(self, direction, temp, time):
        """Fraction of the step done at `time` (s) after the band changes, at temp."""
        share = self.share(temp)
        result = 0.0
        for end, weight in zip(self.ENDS, (1 - share, share)):
            t, f = self.waves[(end, direction)]
            result = result + weight * np.interp(time, t, f, left=0.0, right=f[-1])
        return result


class UnmeasuredBankStep:
    """The corner's benches give no bank step. A ramp that takes no step doesn't need one, and
    one that does stops here."""

    swing_us = {}

    def missing(self, *args):
        raise DriftError("fitted parameters: no vco/bank_step, and the ramp takes a bank step")

    swing_cycles = duration = fraction = missing


def bank_step(fitted):
    """The measured bank step, or the stand-in when fitted.json has none at all."""
    if "bank_step" not in need(fitted, "vco"):
        return UnmeasuredBankStep()
    return BankStep(fitted)


# quasi-static ramp with the tracker

@dataclass
class Event:
    time_s: float
    temp_c: float
    band_from: int
    band_to: int
    vtune_v: float
    direction: str  # "in": a unit switched in, the frequency falls
    range_error: bool = False


@dataclass
class Ramp:
    time_s: np.ndarray
    temp_c: np.ndarray
    band: np.ndarray
    vtune_v: np.ndarray
    stepping: np.ndarray
    events: list
    lost: tuple = None  # (time, temp, band) where the target left the band's reach
    slips: int = 0


def temperature(time, start, turn, rate):
    """Ramp from start to turn and back at rate (C/s)."""
    leg = abs(turn - start) / rate
    sign = 1.0 if turn >= start else -1.0
    if time <= leg:
        return start + sign * rate * time
    return turn - sign * rate * (time - leg)


def ramp(curves, thresholds, tracker, bank, target_mhz, band, wait_cycles,
         start=TEMP_LOW, turn=TEMP_HIGH, rate_c_per_ms=RATE_C_PER_MS, grid=GRID_S, back=True):
    """Follow the target through the ramp quasi-statically: vtune from the curve of the band,
    or of the two bands blended by the measured fraction while the bank moves. wait_cycles is
    bank_wait as the register holds it."""
    hold_off = tracker.hold_off(wait_cycles)
    rate = rate_c_per_ms * 1e3
    total = (2 if back else 1) * abs(turn - start) / rate
    lo = hi = False
    since = None
    quiet_until = 0.0
    moving = None  # (direction, start time, old band, new band)
    events, rows_out = [], []
    lost, slips = None, 0
    t = 0.0
    while True:
        temp = temperature(t, start, turn, rate)
        rows = curves.rows(temp)
        row = rows[band]
        stepping = False
        if moving is not None:
            direction, t0, old, new = moving
            if t - t0 <= bank.duration(direction, temp):
                share = bank.fraction(direction, temp, t - t0)
                row = (1 - share) * rows[old] + share * rows[new]
                stepping = True
            else:
                moving = None
        vtune = curves.vtune_for(row, target_mhz)
        if vtune is None:
            # the pump drives vtune to its limit and the divider slips every
            # reference period that the frequency error adds up to
            lost = (t, temp, band)
            reach = row[-1] if target_mhz > row[-1] else row[0]
            slips = max(1, int((total - t) * abs(target_mhz - reach) * 1e6 / (target_mhz * 1e6 * T_REF)))
            break
        rows_out.append((t, temp, band, vtune, stepping))

        if vtune < thresholds.lo_set_v:
            lo = True
        elif vtune > thresholds.lo_clear_v:
            lo = False
        if vtune > thresholds.hi_set_v:
            hi = True
        elif vtune < thresholds.hi_clear_v:
            hi = False

        next_t = t + grid
        if t >= quiet_until and lo != hi:
            if since is None:
                since = t
            fire = since + tracker.fire_cycles * T_REF
            if t >= fire - 1e-12:
                since = None
                quiet_until = t + hold_off * T_REF
                # hi asks for a faster band (one unit out), lo for a slower one
                direction = "out" if hi else "in"
                new = band - 1 if hi else band + 1
                if not 0 <= new <= curves.top_band:
                    events.append(Event(t, temp, band, band, vtune, direction, True))
                else:
                    events.append(Event(t, temp, band, new, vtune, direction))
                    moving = (direction, t, band, new)
                    band = new
            else:
                next_t = min(next_t, fire)
        else:
            since = None
        if t >= total:
            break
        t = min(next_t, total)

    table = np.array([r[:4] for r in rows_out], dtype=float).reshape(-1, 4)
    return Ramp(table[:, 0], table[:, 1], table[:, 2].astype(int), table[:, 3],
                np.array([r[4] for r in rows_out], dtype=bool), events, lost, slips)


def ramp_error(ramp, total_capacitance, icp):
    """Divider phase shift (s) that the pump's mean current needs to slew vtune with the ramp."""
    quiet = ~ramp.stepping
    if np.count_nonzero(quiet) < 3:
        return 0.0
    time, vtune = ramp.time_s[quiet], ramp.vtune_v[quiet]
    same = ramp.band[quiet][1:] == ramp.band[quiet][:-1]
    dt = np.diff(time)
    ok = same & (dt > 0)
    if not np.any(ok):
        return 0.0
    rate = np.abs(np.diff(vtune)[ok] / dt[ok])
    return float(np.max(rate) * total_capacitance * T_REF / icp)


# time-domain runs

def locked_run(loop, moduli, offset_hz):
    """simulate() with a VCO frequency disturbance: offset_hz[k] (Hz) during cycle k takes
    offset_hz[k]*T VCO cycles off the divider's count, so the reference edges stay put."""
    n_sequence = moduli - np.asarray(offset_hz) * T_REF
    t_ref, t_div, vtune, slipped = loop_model.simulate(loop, np.zeros(len(moduli)), n_sequence)
    return t_div - t_ref, vtune, slipped


@dataclass
class StepResult:
    event: Event
    step_mhz: float
    kvco_mhz_per_v: float
    cvco_f: float
    deviation_s: float
    slipped: bool
    time_s: np.ndarray = field(repr=False, default=None)
    error_s: np.ndarray = field(repr=False, default=None)


def moving_span(bank, direction, temp):
    """First and last time (s) at which the step's fraction moves."""
    probe = np.arange(0.0, bank.duration(direction, temp) + T_REF, T_REF)
    fraction = bank.fraction(direction, temp, probe)
    final = fraction[-1]
    started = np.nonzero(np.abs(fraction) > MOVING)[0]
    unsettled = np.nonzero(np.abs(fraction - final) > MOVING * max(abs(final), MOVING))[0]
    first = probe[max(started[0] - 1, 0)] if started.size else 0.0
    last = probe[unsettled[-1]] if unsettled.size else first
    return first, max(last, first)


def step_run(fitted, curves, bank, event, word, target_mhz):
    """The loop through one bank step, with the modulator at the word."""
    rows = curves.rows(event.temp_c)
    old, new = rows[event.band_from], rows[event.band_to]
    size = curves.frequency(new, event.vtune_v) - curves.frequency(old, event.vtune_v)
    landing = curves.vtune_for(new, target_mhz)
    if landing is None:
        # the new band can't make the target: the loop runs into the pump's limit and slips
        return StepResult(event, size, float("nan"), float("nan"), T_REF, True)
    # the smaller of the two slopes follows the step least well
    kvco = min(curves.slope(old, event.vtune_v), curves.slope(new, landing))

    first, last = moving_span(bank, event.direction, event.temp_c)
    lead = WARMUP_CYCLES + LOCKED_CYCLES
    cycles = lead + int(math.ceil((last - first + TAIL_S) / T_REF))
    moduli = modulator(word, cycles)
    loop = loop_at(fitted, kvco, 0.5 * (event.vtune_v + landing), float(np.mean(moduli)),
                   event.vtune_v)
    since = (np.arange(cycles) - lead) * T_REF + first + loop.offset + T_REF / 2
    fraction = bank.fraction(event.direction, event.temp_c, np.maximum(since, 0.0))
    offset_hz = size * 1e6 * np.where(since >= 0, fraction, 0.0)
    error, _, slipped = locked_run(loop, moduli, offset_hz)

    locked = float(np.mean(error[WARMUP_CYCLES:lead]))
    deviation = float(np.max(np.abs(error[WARMUP_CYCLES:] - locked)))
    if slipped:
        deviation = max(deviation, T_REF)
    time = (np.arange(len(error)) - lead) * T_REF
    return StepResult(event, size, kvco, loop.lf.cvco, deviation, slipped, time[WARMUP_CYCLES:],
                      error[WARMUP_CYCLES:] - locked)


def quiet_run(fitted, curves, temp, band, vtune, word):
    """Deviation from the locked value with the modulator alone, at the ramp's start."""
    row = curves.rows(temp)[band]
    cycles = WARMUP_CYCLES + 2 * LOCKED_CYCLES
    moduli = modulator(word, cycles)
    loop = loop_at(fitted, curves.slope(row, vtune), vtune, float(np.mean(moduli)))
    error, _, slipped = locked_run(loop, moduli, np.zeros(cycles))
    tail = error[WARMUP_CYCLES:] - np.mean(error[WARMUP_CYCLES:])
    return float(np.max(np.abs(tail))), slipped, tail


# figures

@dataclass
class WordResult:
    word: float
    ramp: Ramp
    steps: list
    quiet_s: float
    ramp_error_s: float
    phase_error_s: float
    slips: int
    range_errors: int
    quiet_error_s: np.ndarray = field(repr=False, default=None)
    edge: "EdgeStart" = None
    start_c: float = TEMP_LOW


def one_word(fitted, curves, thresholds, tracker, bank, word, start_band, rate_c_per_ms,
             start=TEMP_LOW, edge=None):
    target = word * 1e-6 / T_REF
    turn = TEMP_HIGH if start == TEMP_LOW else TEMP_LOW
    path = ramp(curves, thresholds, tracker, bank, target, start_band, tracker.reset_wait_cycles,
                start=start, turn=turn, rate_c_per_ms=rate_c_per_ms)
    if path.time_s.size == 0:
        raise DriftError(f"word {word}: band {start_band} can't reach the target at {start:g} C")
    quiet, quiet_slip, trace = quiet_run(fitted, curves, path.temp_c[0], start_band,
                                         path.vtune_v[0], word)
    network = loop_filter.LoopFilter.from_record(need(fitted, "filter"))
    capacitance = network.with_vco(fitted_loop.cvco_at(fitted, vco_measure.WINDOW[0])).total_capacitance()
    static = ramp_error(path, capacitance, need(fitted, "pump", "icp_up_a"))
    steps = [step_run(fitted, curves, bank, event, word, target)
             for event in path.events if not event.range_error]
    slips = path.slips + int(quiet_slip) + sum(int(s.slipped) for s in steps)
    worst = max([quiet] + [s.deviation_s for s in steps]) + static
    if slips:
        worst = max(worst, T_REF)
    return WordResult(word, path, steps, quiet, static, worst, slips,
                      sum(int(e.range_error) for e in path.events), trace, edge, start)


def start_band(fitted, curves, word, temp=TEMP_LOW):
    band, _, _ = coldstart.search_at(fitted, curves, word, temp)
    return band


# the worst legal locks

@dataclass(frozen=True)
class EdgeStart:
    edge: str  # "hi": the tracker would step to a faster band, "lo": to a slower one
    band: int
    neighbour: int
    start_c: float
    vtune_v: float
    word: float
    step_mhz: float


def edge_starts(curves, thresholds, words=WORD_RANGE, inside_v=EDGE_INSIDE_V):
    """For each comparator, the lock nearest its trip level that the logic allows, in the band
    pair with the largest step, and the ramp's end from which the first leg moves vtune toward
    the trip level.

    A lock reached from inside the window (the band override, or a search held at its band)
    keeps the comparator's flag clear up to its set level, so the lock sits inside_v short of
    it. The pair's step is the tuning curves' gap at that level and temperature, and the word
    must lie in the range that the product takes.
    """
    levels = {"hi": thresholds.hi_set_v - inside_v, "lo": thresholds.lo_set_v + inside_v}
    starts = []
    for edge, vtune in levels.items():
        best = None
        for band in curves.bands:
            neighbour = band - 1 if edge == "hi" else band + 1
            if not 0 <= neighbour <= curves.top_band:
                continue
            # the leg on which the frequency at this level drifts away from the target
            # pushes vtune toward the trip level
            cold = curves.frequency(curves.rows(TEMP_LOW)[band], vtune)
            hot = curves.frequency(curves.rows(TEMP_HIGH)[band], vtune)
            rising = hot < cold if edge == "hi" else hot > cold
            start = TEMP_LOW if rising else TEMP_HIGH
            rows = curves.rows(start)
            mhz = curves.frequency(rows[band], vtune)
            word = mhz * 1e6 * T_REF
            if not words[0] - 1e-9 <= word <= words[1] + 1e-9 or hot == cold:
                continue
            step = abs(curves.frequency(rows[neighbour], vtune) - mhz)
            if best is None or step > best.step_mhz:
                best = EdgeStart(edge, band, neighbour, start, vtune, word, step)
        if best is None:
            raise DriftError(f"no band makes a word of {words[0]:g} to {words[1]:g} at the {edge} "
                             f"comparator's level ({vtune:.3f} V)")
        starts.append(best)
    return starts


def drift(fitted, words=WORDS, rate_c_per_ms=RATE_C_PER_MS, edges=True, tracker=None):
    """The ramps with the tracker as it leaves reset, since nothing writes bank_wait."""
    curves = Curves(fitted)
    thresholds = Thresholds.from_fitted(fitted)
    if tracker is None:
        tracker = Tracker.from_rtl()
    bank = bank_step(fitted)
    results = [one_word(fitted, curves, thresholds, tracker, bank, word,
                        start_band(fitted, curves, word), rate_c_per_ms) for word in words]
    if edges:
        for start in edge_starts(curves, thresholds):
            result = one_word(fitted, curves, thresholds, tracker, bank, start.word, start.band,
                              rate_c_per_ms, start.start_c, start)
            if not result.steps:
                raise DriftError(f"the ramp from the {start.edge} comparator's level "
                                 f"({start.vtune_v:.3f} V in band {start.band} at {start.start_c:g} C, "
                                 f"word {start.word:.4f}) took no bank step")
            results.append(result)
    return results, bank


def worst(results):
    """The word with the most slips, then the largest phase error."""
    if not results:
        raise DriftError("no words")
    return max(results, key=lambda r: (r.slips, r.phase_error_s))


def figures(fitted, words=WORDS, rate_c_per_ms=RATE_C_PER_MS, edges=True):
    """The drift figures, the runs behind them and '#' lines naming their sources."""
    tracker = Tracker.from_rtl()
    results, bank = drift(fitted, words, rate_c_per_ms, edges, tracker)
    top = worst(results)
    result = {
        "drift_phase_error_ns": max(r.phase_error_s for r in results) * 1e9,
        "drift_cycle_slips": max(r.slips for r in results),
        "drift_worst_word": top.word,
        "drift_bank_steps": sum(len(r.steps) for r in results),
        "drift_range_errors": max(r.range_errors for r in results),
        "drift_modulator_ns": max(r.quiet_s for r in results) * 1e9,
    }
    for r in results:
        if r.edge is not None:
            result[f"drift_{r.edge.edge}_steps"] = len(r.steps)
            result[f"drift_{r.edge.edge}_phase_error_ns"] = r.phase_error_s * 1e9
            result[f"drift_{r.edge.edge}_step_mhz"] = max(abs(s.step_mhz) for s in r.steps)
    result["drift_bank_wait_cycles"] = tracker.reset_wait_cycles
    result["drift_hold_off_cycles"] = tracker.hold_off(tracker.reset_wait_cycles)
    if bank.swing_us:
        result.update(wait_margin(tracker, bank))
    return result, results, comments(results, bank, tracker, rate_c_per_ms)


def wait_margin(tracker, bank):
    """The tracker's hold-off out of reset against the longest measured gate swing."""
    hold_off = tracker.hold_off(tracker.reset_wait_cycles)
    swing = bank.swing_cycles()
    return {"drift_bank_swing_cycles": swing, "drift_wait_margin_cycles": hold_off - swing,
            "drift_wait_margin": (hold_off - swing) / swing}


def comments(results, bank, tracker, rate_c_per_ms=RATE_C_PER_MS):
    """'#' lines that name the source of the drift figures."""
    lines = [f"# drift_*: model, ramps between {TEMP_LOW:g} and {TEMP_HIGH:g} C and back at {rate_c_per_ms:g} C/ms, "
             "fed by the VCO tuning bench (curves at -40 C, the corner and 125 C), the bank step "
             "bench (unit 7's step in frequency), wincmp (comparator thresholds), pump (its currents against "
             "its output voltage too), filter and VCO input capacitance benches of this corner, tracker "
             "timing from rtl/tracker.sv and bank_wait's reset value from rtl/regs.sv",
             ]
    hold_off = tracker.hold_off(tracker.reset_wait_cycles)
    wait = (f"# drift bank_wait {tracker.reset_wait_cycles} cycles, its reset value in rtl/regs.sv (neither "
            f"the sequencer nor a bench writes it), plus the tracker's {tracker.settle_cycles} settle "
            f"cycles: a hold-off of {hold_off} cycles")
    if bank.swing_us:
        margin = wait_margin(tracker, bank)
        lines.append(f"{wait} against the longest measured gate swing of {margin['drift_bank_swing_cycles']} "
                     f"cycles ({max(bank.swing_us.values()):.3g} us), a margin of "
                     f"{margin['drift_wait_margin_cycles']} cycles ({margin['drift_wait_margin']:.2f} of the swing)")
    else:
        lines.append(f"{wait}; this corner's benches give no bank step, and no word's ramp takes one")
    for r in results:
        steps = ", ".join(f"{s.event.band_from}->{s.event.band_to} at {s.event.temp_c:.1f} C "
                          f"({s.step_mhz:+.1f} MHz, {s.deviation_s * 1e9:.2f} ns)" for s in r.steps)
        lost = ""
        if r.ramp.lost:
            lost = f", target out of reach in band {r.ramp.lost[2]} at {r.ramp.lost[1]:.1f} C"
        if r.edge is None:
            where = f"word {r.word:g}: start band {r.ramp.band[0]} at {r.start_c:g} C"
        else:
            e = r.edge
            where = (f"from the {e.edge} comparator's level: band {e.band} (pair {e.band}/{e.neighbour}, "
                     f"{e.step_mhz:.1f} MHz apart) at {e.vtune_v:.3f} V and {e.start_c:g} C, "
                     f"word {r.word:.5f}")
        lines.append(f"# drift {where}, modulator alone {r.quiet_s * 1e9:.2f} ns, ramp "
                     f"{r.ramp_error_s * 1e12:.2f} ps, {len(r.steps)} bank steps: "
                     f"{steps or 'none'}{lost}")
    return lines


def label(result):
    if result.edge is None:
        steps = f", {len(result.steps)} bank steps" if result.steps else ", no bank step"
        return f"word {result.word:g}, band {result.ramp.band[0]}{steps}"
    e = result.edge
    return (f"from the {e.edge} level: band {e.band} at {e.vtune_v:.3f} V and {e.start_c:g} C, "
            f"word {result.word:.4f}")


def step_label(step):
    e = step.event
    return f"band {e.band_from} to {e.band_to} at {e.temp_c:.1f} C ({step.step_mhz:+.1f} MHz)"


# cycles of the running mean drawn over the phase error
SMOOTH_CYCLES = 32
BEFORE_STEP_S = 5e-6


def levels(axis, thresholds):
    for name, value, style in (("hi set", thresholds.hi_set_v, "--"),
                               ("hi clear", thresholds.hi_clear_v, ":"),
                               ("lo clear", thresholds.lo_clear_v, ":"),
                               ("lo set", thresholds.lo_set_v, "--")):
        axis.axhline(value, color="0.35", linestyle=style, linewidth=0.8, label=name)


def running_mean(time, values, cycles=SMOOTH_CYCLES):
    if len(values) < cycles:
        return time, values
    kernel = np.ones(cycles) / cycles
    return time[cycles - 1:] - (cycles - 1) * T_REF / 2, np.convolve(values, kernel, mode="valid")


def edge_column(fig, spec, r, thresholds, bank):
    """One ramp from a comparator's level: the whole ramp, then band, vtune and phase error
    across each of its bank steps, in time from the band code's change."""
    overview = fig.add_subplot(spec[0], label=f"{r.edge.edge} ramp")
    band = fig.add_subplot(spec[1], label=f"{r.edge.edge} band")
    vtune = fig.add_subplot(spec[2], label=f"{r.edge.edge} vtune", sharex=band)
    phase = fig.add_subplot(spec[3], label=f"{r.edge.edge} phase", sharex=band)

    # whole ramp
    path = r.ramp
    overview.plot(path.time_s * 1e3, path.vtune_v, color="k", linewidth=1, label="vtune")
    levels(overview, thresholds)
    heat = overview.twinx()
    heat.plot(path.time_s * 1e3, path.temp_c, color="tab:red", linewidth=0.8, alpha=0.6)
    heat.set_ylabel("temperature (C)", color="tab:red", fontsize=8)
    overview.set_title(label(r), fontsize=8)
    overview.set_xlabel("time in the ramp (ms)", fontsize=8)
    overview.set_ylabel("vtune (V)", fontsize=8)

    # across each step
    end = BEFORE_STEP_S
    for k, s in enumerate(r.steps):
        colour = f"C{k}"
        e = s.event
        overview.axvline(e.time_s * 1e3, color=colour, linewidth=1)
        overview.annotate(f"{e.band_from}→{e.band_to}", (e.time_s * 1e3, thresholds.lo_set_v),
                          xytext=(3, 3), textcoords="offset points", color=colour, fontsize=8)

        first, last = moving_span(bank, e.direction, e.temp_c)
        span = last + TAIL_S if s.time_s is None else s.time_s[-1] + first
        end = max(end, span)
        probe = np.arange(-BEFORE_STEP_S, span, T_REF)
        moved = e.band_from + (e.band_to - e.band_from) * np.where(
            probe >= 0, bank.fraction(e.direction, e.temp_c, np.maximum(probe, 0.0)), 0.0)
        band.step([-BEFORE_STEP_S * 1e6, 0.0, span * 1e6], [e.band_from, e.band_to, e.band_to],
                  where="post", color=colour, linewidth=1.2, label=f"code, {step_label(s)}")
        band.plot(probe * 1e6, moved, color=colour, linewidth=0.8, linestyle="--",
                  label="frequency, in bands")
        for axis in (band, vtune, phase):
            axis.axvspan(first * 1e6, last * 1e6, color=colour, alpha=0.08)

        near = (path.time_s >= e.time_s - BEFORE_STEP_S) & (path.time_s <= e.time_s + span)
        vtune.plot((path.time_s[near] - e.time_s) * 1e6, path.vtune_v[near], color=colour,
                   linewidth=1)

        if s.time_s is None:
            phase.text(0.02, 0.9 - 0.1 * k, f"{step_label(s)}: the new band can't reach the "
                       "target, the loop slips", transform=phase.transAxes, color=colour, fontsize=7)
            continue
        time = s.time_s + first
        phase.plot(time * 1e6, s.error_s * 1e9, color=colour, linewidth=0.4, alpha=0.35)
        smooth_t, smooth = running_mean(time, s.error_s)
        phase.plot(smooth_t * 1e6, smooth * 1e9, color=colour, linewidth=1.2,
                   label=f"{step_label(s)}, peak {s.deviation_s * 1e9:.2f} ns"
                         f"{', slipped' if s.slipped else ''}")
    if not r.steps:
        band.text(0.02, 0.5, "no bank step", transform=band.transAxes, fontsize=8)
    for sign in (1, -1):
        phase.axhline(sign * r.quiet_s * 1e9, color="0.35", linestyle=":", linewidth=0.8,
                      label=f"modulator alone, {r.quiet_s * 1e9:.2f} ns" if sign > 0 else None)
    levels(vtune, thresholds)

    band.set_ylabel("band", fontsize=8)
    band.invert_yaxis()
    band.yaxis.get_major_locator().set_params(integer=True)
    if r.steps:
        band.legend(fontsize=6, loc="best")
    vtune.set_ylabel("vtune (V)", fontsize=8)
    phase.set_ylabel("divider phase error (ns)", fontsize=8)
    phase.set_xlabel("time from the band code's change (us); shaded: the bank moves", fontsize=8)
    phase.legend(fontsize=6, loc="lower right", title_fontsize=6,
                 title=f"light: each cycle, dark: {SMOOTH_CYCLES}-cycle mean")
    band.set_xlim(-BEFORE_STEP_S * 1e6, end * 1e6)
    for axis in (band, vtune):
        axis.tick_params(labelbottom=False)
    return overview, band, vtune, phase


def drift_figure(results, title, thresholds, bank):
    """The ramps from the comparators' levels in columns over a smaller panel of the ramps
    from the search's own lock."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    edges = [r for r in results if r.edge is not None]
    if not edges:
        raise DriftError("drift plot: no ramp from a comparator's level among the results, "
                         "so the plot would show no bank step")
    searched = [r for r in results if r.edge is None]

    fig = plt.figure(figsize=(11.0, 10.5), dpi=90)
    grid = fig.add_gridspec(7, len(edges), height_ratios=(1.2, 0.3, 0.6, 0.8, 1.1, 0.3, 0.8),
                            hspace=0.1)
    axes = []
    for column, r in enumerate(edges):
        spec = [grid[0, column], grid[2, column], grid[3, column], grid[4, column]]
        axes += edge_column(fig, spec, r, thresholds, bank)
    lock = fig.add_subplot(grid[6, :], label="searched")
    for r in searched:
        lock.plot(r.ramp.time_s * 1e3, r.ramp.vtune_v, linewidth=1, label=label(r))
    lock.set_title("ramps from the search's own lock", fontsize=8)
    lock.set_xlabel("time in the ramp (ms)", fontsize=8)
    lock.set_ylabel("vtune (V)", fontsize=8)
    if searched:
        lock.legend(fontsize=7)
    axes.append(lock)
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].legend(fontsize=6, loc="upper right")
    fig.suptitle(title, fontsize=9)
    fig.subplots_adjust(left=0.07, right=0.94, top=0.94, bottom=0.05, wspace=0.3)
    return fig


def plot(results, path, title, thresholds, bank):
    fig = drift_figure(results, title, thresholds, bank)
    import matplotlib.pyplot as plt

    fig.savefig(path)
    plt.close(fig)


def project_path(path):
    """path as it stands in the project clone that holds it, else .../ and its name."""
    resolved = Path(path).resolve()
    for folder in resolved.parents:
        if (folder / "Makefile").is_file() and (folder / "model" / "convclock").is_dir():
            return resolved.relative_to(folder).as_posix()
    return f".../{resolved.name}"


# make model and make drift

def model_figures(fitted, word):
    """Phase margin, bandwidth, jitter, reference and fractional spur at one word (model)."""
    result = {name: value for name, value in fitted_loop.loop_figures(fitted, word).items()
              if name in ("phase_margin_deg", "phase_margin_band", "loop_bw_mhz", "crossover_mhz")}
    band, kvco = fitted_loop.word_band(fitted, word * 1e-6 / T_REF)
    loop = fitted_loop.model_loop(fitted, kvco, fitted_loop.cvco_at(fitted, vco_measure.CENTRE), word)
    f = noise.grid()
    mash_fs = noise.integrated_jitter(f, noise.mash_phase_noise(loop, f), loop.f_vco) * 1e15
    stored = need(fitted, "noise")
    devices = {name: number(need(stored, name), f"noise/{name}")
               for name in ("jitter_pump_fs", "jitter_bleed_fs", "jitter_bias_fs", "jitter_filter_fs",
                            "jitter_vco_fs", "jitter_edges_fs")}
    ripple = number(need(stored, "ripple_uv"), "noise/ripple_uv") * 1e-6
    slopes = need(fitted, "vco", "kvco_mhz_per_v")
    kvco_max = max(max(values) for bands in slopes.values() for values in bands.values())
    result.update({
        "word": word,
        "word_band": band,
        "jitter_fs": math.sqrt(mash_fs ** 2 + sum(v ** 2 for v in devices.values())),
        "jitter_mash_fs": mash_fs,
        **devices,
        "ref_spur_dbc": noise.spur_dbc(kvco_max * 1e6, ripple, 1 / T_REF),
    })
    lines = [f"# model at word {word:g} on the fitted parameters of corner "
             f"{need(fitted, 'corner', 'name')}: phase margin and bandwidth from the pump, "
             "filter, VCO tuning and input capacitance benches; jitter_mash_fs at this word; the "
             f"device shares are the blocks bench's, at word {need(stored, 'jitter_word'):g}, "
             "from device noise (an estimate); the spur from the pump ripple bench with the largest "
             "window Kvco"]
    lines += fractional_spur(fitted, word, result)
    return result, lines


def fractional_spur(fitted, word, result):
    """The spur sweep's figures at this word alone, added to result, and their '#' lines."""
    offsets = spur.spur_offsets(word, 1 / T_REF)
    step = 1 / (spur.CYCLES * T_REF)
    top = spur.CYCLES // 2 - spur.LOBE
    readable = [f for f in offsets if spur.LOBE < round(f / step) < top]
    if not offsets.size:
        return [f"# frac_spur_*: none read, word {word:g} puts every fractional spur below "
                f"{spur.F_LOW / 1e3:g} kHz"]
    if not readable:
        where = ", ".join(f"{f / 1e3:.3f}" for f in offsets)
        return [f"# frac_spur_*: none read, the spurs of word {word:g} ({where} kHz) lie within "
                f"{spur.LOBE} bins of half the reference, where the spur sweep has no spectrum"]
    result.update(spur.figures(fitted, [word], cycles=spur.CYCLES, warmup=spur.WARMUP, skip_top=True))
    lines = []
    unread = [f for f in offsets if f not in readable]
    if unread:
        where = ", ".join(f"{f / 1e3:.3f}" for f in unread)
        lines.append(f"# frac_spur_*: the spurs of word {word:g} at {where} kHz lie within "
                     f"{spur.LOBE} bins of half the reference, where the spur sweep has no "
                     "spectrum, and are not read")
    return lines + [f"# frac_spur_*: model, the spur sweep's run at word {word:g} alone "
            f"({spur.CYCLES} cycles after {spur.WARMUP}), on the pump's charge curve and the "
            "filter, VCO tuning and input capacitance benches; a reading "
            f"{spur.LINE_MARGIN_DB:g} dB or more over its floor counts as a line"]


def command(corner, rate, fitted):
    """The make command that draws the plots again, with the fitted file named in the project."""
    return f"make drift CORNER={corner} RATE={rate:g} FITTED={project_path(fitted)}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="The drift ramp, cold start and loop figures from a fitted.json")
    parser.add_argument("command", choices=("drift", "model"))
    parser.add_argument("--corner", default=None)
    parser.add_argument("--rate", type=float, default=RATE_C_PER_MS, help="C/ms")
    parser.add_argument("--word", type=float, default=20.0)
    parser.add_argument("--fitted", help="fitted.json (default: the newest blocks run)")
    parser.add_argument("--plot", help="drift: PNG of the ramp")
    parser.add_argument("--start-plot", help="drift: PNG of the cold start")
    args = parser.parse_args(argv)

    path = args.fitted or newest_fitted(args.corner)
    if path is None:
        where = f"build/blocks/{args.corner or '*'}/{fitted_loop.FITTED}"
        print(f"{args.command}: no {where}; run make blocks or give FITTED=path", file=sys.stderr)
        return 2
    try:
        fitted = load(path)
        corner = need(fitted, "corner", "name")
        if args.corner and corner != args.corner:
            raise DriftError(f"{path} holds corner {corner}, not {args.corner}")
        print(f"# fitted parameters from {path}")
        if args.command == "model":
            result, lines = model_figures(fitted, args.word)
        else:
            if not (args.rate > 0 and math.isfinite(args.rate)):
                raise DriftError(f"rate {args.rate} C/ms must be positive")
            result, results, lines = figures(fitted, rate_c_per_ms=args.rate)
            start, start_results, start_lines = coldstart.figures(fitted)
            result.update(start)
            lines += start_lines
            if args.plot:
                plot(results, args.plot, f"{command(corner, args.rate, path)}: drift ramp (model)",
                     Thresholds.from_fitted(fitted), bank_step(fitted))
                lines.append(f"# plot in {args.plot}")
            if args.start_plot:
                coldstart.plot(start_results, args.start_plot,
                               f"{command(corner, args.rate, path)}: cold start (model)")
                lines.append(f"# plot in {args.start_plot}")
    except (spice.SimulationError, loop_model.LoopError, loop_filter.FilterError, ValueError) as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    fitted_loop.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
