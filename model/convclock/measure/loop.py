"""Measurements on the closed-loop run: phase error, settling, pulses, count, sign and lock."""

import numpy as np

VTUNE_LOW = 0.8
VTUNE_HIGH = 2.4
LOCK_CYCLES = 64


class MeasureError(ValueError):
    pass


def _trace(name, values, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a numeric trace") from error
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name}: need a 1-D trace of at least two samples")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds nan or inf")
    if length is not None and array.size != length:
        raise MeasureError(f"{name}: {array.size} samples against {length} time points")
    return array


def _time(values):
    time = _trace("time", values)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time: not monotonic")
    return time


# edges

def crossings(time, signal, threshold, direction="rise"):
    """Times where `signal` crosses `threshold`, linearly interpolated between samples."""
    time = _time(time)
    signal = _trace("signal", signal, time.size)
    if direction not in ("rise", "fall"):
        raise MeasureError(f"crossings: direction '{direction}' is neither 'rise' nor 'fall'")
    above = signal >= threshold
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)


def phase_error(ref_edges, div_edges, t_ref=None):
    """Divider edge minus reference edge (ns) for each reference edge, the static offset in.

    Each reference edge is paired with its nearest divider edge. Returns (reference edge
    times, error in ns). A divider edge claimed twice, or one further than half a period
    away, means the edges slipped and raises.
    """
    ref_edges = _trace("reference edges", ref_edges)
    div_edges = _trace("divider edges", div_edges)
    if t_ref is None:
        t_ref = float(np.median(np.diff(ref_edges)))
    nearest = np.clip(np.searchsorted(div_edges, ref_edges), 1, div_edges.size - 1)
    before, after = div_edges[nearest - 1], div_edges[nearest]
    pick = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), nearest - 1, nearest)
    error = div_edges[pick] - ref_edges

    # drop the reference edges before the first or after the last divider edge
    inside = (ref_edges >= div_edges[0] - t_ref / 2) & (ref_edges <= div_edges[-1] + t_ref / 2)
    pick, error, ref_edges = pick[inside], error[inside], ref_edges[inside]
    if ref_edges.size < 2:
        raise MeasureError("phase error: fewer than two reference edges meet divider edges")
    if np.any(np.diff(pick) != 1) or np.any(np.abs(error) > t_ref / 2):
        raise MeasureError("phase error: divider edges slipped against the reference")
    return ref_edges, error * 1e9


# settling

def settled_value(error, tail=LOCK_CYCLES):
    error = _trace("phase error", error)
    if error.size < tail:
        raise MeasureError(f"settled value: {error.size} cycles, need {tail}")
    return float(np.mean(error[-tail:]))


def settling_time(edges, error, t_step, band, settled=None, hold=16):
    """Time from the step until the error stays within `band` of its settled value: the
    reference edge after the last one outside the band, minus t_step. Units of `edges`.

    `band` is in the units of `error`. Raises when fewer than `hold` edges stay inside.
    """
    edges = _trace("edges", edges)
    error = _trace("phase error", error, edges.size)
    if not band > 0:
        raise MeasureError(f"settling time: band {band!r} must be positive")
    if settled is None:
        settled = settled_value(error)
    after = np.nonzero(edges >= t_step)[0]
    if after.size == 0:
        raise MeasureError("settling time: no edge after the step")
    outside = after[np.abs(error[after] - settled) > band]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if edges.size - 1 - last < hold:
        raise MeasureError("settling time: the error has not settled by the end of the run")
    return float(edges[last + 1] - t_step)


def moving_average(values, length):
    """Mean over the last `length` samples, held at the first full mean for the earlier ones."""
    values = _trace("values", values)
    if length < 1 or values.size < length:
        raise MeasureError(f"moving average: {values.size} samples, need {length}")
    averaged = np.convolve(values, np.ones(length) / length, mode="valid")
    return np.concatenate((np.full(length - 1, averaged[0]), averaged))


def averaged_step(edges, error, t_step, step, average, band_fraction, tail=LOCK_CYCLES):
    """Settling time (s) and signed peak (units of `error`) of a phase step's response.

    The error is averaged over `average` cycles first, which takes out most of the modulator's
    divider phase, and settling is judged within band_fraction of the step. The run and the
    model go through this one function.
    """
    edges = _trace("edges", edges)
    error = _trace("phase error", error, edges.size)
    if not (np.isfinite(step) and step != 0):
        raise MeasureError(f"averaged step: step {step!r}")
    smooth = moving_average(error, average)
    settled = settled_value(smooth, tail)
    band = band_fraction * abs(step)
    return {
        "smooth": smooth,
        "settled": settled,
        "settle_time_s": settling_time(edges, smooth, t_step, band, settled),
        "peak": peak_error(edges, smooth, t_step, settled),
    }


def peak_error(edges, error, t_step, settled=None):
    """Largest deviation from the settled value after the step, signed, units of `error`."""
    edges = _trace("edges", edges)
    error = _trace("phase error", error, edges.size)
    if settled is None:
        settled = settled_value(error)
    deviation = error[edges >= t_step] - settled
    if deviation.size == 0:
        raise MeasureError("peak error: no edge after the step")
    return float(deviation[np.argmax(np.abs(deviation))])


def overshoot(edges, error, t_step, settled=None):
    """Largest deviation past the settled value, against the sign of the peak and after it
    (0 if none). Units of `error`."""
    edges = _trace("edges", edges)
    error = _trace("phase error", error, edges.size)
    if settled is None:
        settled = settled_value(error)
    deviation = error[edges >= t_step] - settled
    if deviation.size == 0:
        raise MeasureError("overshoot: no edge after the step")
    peak = int(np.argmax(np.abs(deviation)))
    opposite = -np.sign(deviation[peak]) * deviation[peak:]
    return float(max(opposite.max(), 0.0))


# pulses

def pulse_widths(time, signal, threshold):
    """(rise times, widths) of the high pulses of a logic signal, complete pulses only."""
    rises = crossings(time, signal, threshold, "rise")
    falls = crossings(time, signal, threshold, "fall")
    if rises.size == 0 or falls.size == 0:
        raise MeasureError("pulse widths: no complete pulse")
    index = np.searchsorted(falls, rises)
    whole = index < falls.size
    return rises[whole], falls[index[whole]] - rises[whole]


def mean_pulse_widths(time, up, dn, threshold, last=LOCK_CYCLES):
    """Mean up and down pulse widths (ns) over the last `last` pulses."""
    _, up_widths = pulse_widths(time, up, threshold)
    _, dn_widths = pulse_widths(time, dn, threshold)
    if up_widths.size < last or dn_widths.size < last:
        raise MeasureError(f"pulse widths: {up_widths.size} up and {dn_widths.size} down "
                           f"pulses, need {last}")
    return float(np.mean(up_widths[-last:]) * 1e9), float(np.mean(dn_widths[-last:]) * 1e9)


def least_up_excess(time, up, dn, threshold, last=LOCK_CYCLES, pair_ns=0.3):
    """Least up-minus-down pulse width (ns) over the last `last` cycles.

    Up and down fall together at the PFD's reset, so each up pulse is paired with the down
    pulse that falls within pair_ns of it. In a one-sided lock the least excess stays positive.
    """
    up_rises, up_widths = pulse_widths(time, up, threshold)
    dn_rises, dn_widths = pulse_widths(time, dn, threshold)
    up_falls, dn_falls = up_rises + up_widths, dn_rises + dn_widths
    excess = []
    for fall, width in zip(up_falls, up_widths):
        nearest = np.argmin(np.abs(dn_falls - fall))
        if abs(dn_falls[nearest] - fall) > pair_ns * 1e-9:
            raise MeasureError(f"least up excess: no down pulse ends with the up pulse at "
                               f"{fall * 1e9:.2f} ns")
        excess.append(width - dn_widths[nearest])
    if len(excess) < last:
        raise MeasureError(f"least up excess: {len(excess)} cycles, need {last}")
    return float(np.min(excess[-last:]) * 1e9)


# count

def count_check(vco_edges, div_edges, moduli):
    """VCO edges in each divider period against the modulus set for it.

    moduli[i] is the modulus of the period from divider edge i to edge i+1. Returns a dict
    with the counts, the indices that differ, and count_ok.
    """
    vco_edges = _trace("VCO edges", vco_edges)
    div_edges = _trace("divider edges", div_edges)
    try:
        moduli = np.asarray(moduli, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError("count check: moduli must be a list of numbers") from error
    if moduli.ndim != 1 or moduli.size == 0 or not np.all(np.isfinite(moduli)):
        raise MeasureError("count check: moduli must be a list of numbers")
    periods = div_edges.size - 1
    if moduli.size < periods:
        raise MeasureError(f"count check: {moduli.size} moduli for {periods} divider periods")
    if vco_edges[0] > div_edges[0] or vco_edges[-1] < div_edges[-1]:
        raise MeasureError("count check: the VCO edges do not span the divider edges")
    counts = np.diff(np.searchsorted(vco_edges, div_edges, side="right"))
    wrong = np.nonzero(counts != moduli[:periods])[0]
    return {"counts": counts, "wrong": wrong, "count_ok": wrong.size == 0}


# sign

def cycle_periods(vco_edges, edges):
    """Mean VCO period (s) in each interval between successive `edges`."""
    vco_edges = _trace("VCO edges", vco_edges)
    edges = _trace("edges", edges)
    periods = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = vco_edges[(vco_edges >= start) & (vco_edges < stop)]
        if inside.size < 3:
            raise MeasureError(f"cycle periods: {inside.size} VCO edges between "
                               f"{start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    return np.array(periods)


def sign_check(edges, error, vtune_at_edges, periods, t_step, offset_ns, cycles=6):
    """Whether the loop corrects a phase step the right way, judged against the bleed offset.

    error (ns) is divider minus reference at each reference edge, and periods[k] the mean VCO
    period between edges k and k+1. The deviation at the first edge after t_step is the error
    less offset_ns. A late divider (positive deviation) needs a faster VCO, so over the next
    `cycles` edges vtune must rise and the VCO period must shrink. A negative deviation needs
    both the other way.
    """
    edges = _trace("edges", edges)
    error = _trace("phase error", error, edges.size)
    vtune = _trace("vtune", vtune_at_edges, edges.size)
    periods = _trace("VCO periods", periods)
    if periods.size < edges.size - 1:
        raise MeasureError(f"sign check: {periods.size} periods for {edges.size} edges")
    if not (np.isfinite(offset_ns) and offset_ns > 0):
        raise MeasureError(f"sign check: bleed offset {offset_ns!r} ns")
    after = np.nonzero(edges >= t_step)[0]
    if after.size < cycles + 1:
        raise MeasureError(f"sign check: {after.size} edges after the step, need {cycles + 1}")
    first = after[0]
    if first == 0:
        raise MeasureError("sign check: no edge before the step")
    deviation = float(error[first] - offset_ns)
    if deviation == 0:
        raise MeasureError("sign check: the divider sits exactly at its offset")
    vtune_move = float(vtune[first + cycles] - vtune[first])
    period_move = float(periods[first + cycles - 1] - periods[first - 1])
    vtune_ok = np.sign(vtune_move) == np.sign(deviation)
    period_ok = np.sign(period_move) == -np.sign(deviation)
    return {"deviation_ns": deviation, "vtune_move_v": vtune_move, "period_move_s": period_move,
            "vtune_ok": bool(vtune_ok), "period_ok": bool(period_ok),
            "sign_ok": bool(vtune_ok and period_ok)}


# power

def supply_power_mw(time, supply_currents, start=None):
    """Mean power (mW) drawn from each supply after `start`, and their sum.

    supply_currents maps a supply voltage (V) to its source's current as ngspice gives it,
    negative while the source delivers. A supply that returns net power means a swapped sign
    or a broken bench, and raises.
    """
    time = _time(time)
    if not supply_currents:
        raise MeasureError("power: no supply currents")
    window = np.ones(time.size, bool) if start is None else time >= start
    if np.count_nonzero(window) < 2:
        raise MeasureError("power: fewer than two samples after the start")
    powers = []
    for volts, current in supply_currents.items():
        current = _trace(f"supply current at {volts} V", current, time.size)
        if not (np.isfinite(volts) and volts > 0):
            raise MeasureError(f"power: supply voltage {volts!r}")
        mean = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
        power = -mean * volts * 1e3
        if not power > 0:
            raise MeasureError(f"power: the {volts} V supply gives {power:.3g} mW, so its "
                               "current sign is swapped or it draws nothing")
        powers.append(power)
    return float(sum(powers))


def sample_at(time, signal, edges):
    """Signal values at the given times, linearly interpolated."""
    time = _time(time)
    signal = _trace("signal", signal, time.size)
    edges = np.asarray(edges, dtype=float)
    if edges.size and (edges.min() < time[0] or edges.max() > time[-1]):
        raise MeasureError("sample: times outside the trace")
    return np.interp(edges, time, signal)


def flags_at(time, flag, edges, level):
    """Whether a logic flag is above the level at each edge, as a register samples it."""
    return sample_at(time, flag, edges) > level


# lock

def phase_locked(error, window, tail=LOCK_CYCLES):
    """Error within +-window of its settled value over the last `tail` cycles."""
    error = _trace("phase error", error)
    if not window > 0:
        raise MeasureError(f"lock: window {window!r} must be positive")
    settled = settled_value(error, tail)
    return bool(np.all(np.abs(error[-tail:] - settled) <= window))


def locked(error, vtune_at_edges, window, tail=LOCK_CYCLES, low=VTUNE_LOW, high=VTUNE_HIGH):
    vtune = _trace("vtune", vtune_at_edges)
    if vtune.size < tail:
        raise MeasureError(f"lock: {vtune.size} vtune samples, need {tail}")
    inside = bool(np.all((vtune[-tail:] > low) & (vtune[-tail:] < high)))
    return phase_locked(error, window, tail) and inside


# whole run

def run_figures(time, ref, div, up, dn, vtune, t_step, step_ns, threshold, pulse_threshold,
                band=None, window=0.25, tail=LOCK_CYCLES):
    """Figures of a closed-loop run with a reference phase step of step_ns at t_step.

    ref and div are sampled at `threshold`, up and dn at `pulse_threshold`. The settling band
    (ns) defaults to 1 % of the step; `window` (ns) is the lock window about the settled error.
    """
    time = _time(time)
    if not np.isfinite(step_ns) or step_ns == 0:
        raise MeasureError(f"run figures: step {step_ns!r} ns")
    if band is None:
        band = 0.01 * abs(step_ns)
    edges, error = phase_error(crossings(time, ref, threshold), crossings(time, div, threshold))
    vtune_at_edges = sample_at(time, vtune, edges)
    settled = settled_value(error, tail)
    up_width, dn_width = mean_pulse_widths(time, up, dn, pulse_threshold, tail)
    return {
        "cycles": int(edges.size),
        "phase_error_ns": settled,
        "settle_time_us": settling_time(edges, error, t_step, band, settled) * 1e6,
        "peak_error_ns": peak_error(edges, error, t_step, settled),
        "overshoot_ns": overshoot(edges, error, t_step, settled),
        "up_width_ns": up_width,
        "dn_width_ns": dn_width,
        "locked": locked(error, vtune_at_edges, window, tail),
    }


# agreement

def agreement_pct(model, run):
    """|model - run| / |run| * 100."""
    if not (np.isfinite(model) and np.isfinite(run)) or run == 0:
        raise MeasureError(f"agreement: model {model!r} against run {run!r}")
    return float(abs(model - run) / abs(run) * 100)


def agreement(model_settle_us, model_peak_ns, run_settle_us, run_peak_ns):
    """settle_error_pct and peak_error_pct of the model against the run.

    Peaks are compared with their signs, so a peak the wrong way is off by more than 100 %.
    """
    return {
        "settle_error_pct": agreement_pct(model_settle_us, run_settle_us),
        "peak_error_pct": agreement_pct(model_peak_ns, run_peak_ns),
    }
