"""Charge pump and bias: pump currents over the compliance range, Icp R1, bias outputs."""

import re

import numpy as np

from convclock import mash, spice
from convclock.measure import pfd as pfd_measure

PUMP_DECK = "bench/pump.sp"
BIAS_DECK = "bench/bias.sp"
PUMP_CELLS = ["bias", "lvshift", "cp"]
BIAS_CELLS = ["bias"]
SWEEP_FILE = "pump_dc.txt"
COMPLIANCE_FILE = "pump_compliance.txt"
FILTER_CELL = "cells/lf.spice"
R1_LINE = re.compile(r"^xr1\s+\S+\s+\S+\s+\S+\s+rppd\s+w=(\S+)\s+l=(\S+)", re.M | re.I)

CENTRE = 1.6
LOW = 0.55
HIGH = 2.65
PERIOD_NS = 10.0

BIAS_FIGURES = ("ib_cp", "ib_bleed", "ib_vco", "ib_buf", "ib_pre", "ib_c2c", "ib_cmp")
BIAS_VOLTAGES = ("vmid", "vlo", "vhi", "vvar")
CHARGE_DECK = "bench/pump_charge.sp"
CHARGE_CELLS = ["bias", "pfd", "lvshift", "cp"]
CHARGE_FILE = "pump_charge.txt"
# cycle windows of the charge deck: each starts 1 ns before its reference edge
CHARGE_START = 1e-9
CHARGE_WARMUP = 4
CHARGE_TOP = 3.6e-9
CHARGE_SPAN = (1.2e-9, 3.6e-9)
BEND_TOLERANCE = 10e-12

# the word range, both ends included, in steps of 0.025
FINE_WORDS = tuple(round(19.5 + 0.025 * k, 3) for k in range(41))
SWING_CYCLES = 4000
SWING_SETTLE = 200

DECK_FIGURES = ("pulse_up_2ns_ns", "pulse_dn_2ns_ns", "pulse_up_0p3ns_ns", "pulse_dn_0p3ns_ns",
                 "pulse_up_5ns_ns", "q_both_0p3ns_fc", "gated_up_ua", "gated_dn_ua")


class MeasureError(ValueError):
    pass


def sweep_columns(rows):
    """Output voltage and up, down and bleed currents (uA) from the wrdata rows.

    wrdata with one scale writes the sweep scale, then v(out), iup, idn and ibleed.
    """
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 5 or table.shape[0] < 3:
        raise MeasureError(f"sweep table must have 5 columns and 3 or more rows, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError("non-finite values in the sweep")
    volts = table[:, 1]
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("the output voltage must rise along the sweep")
    return volts, table[:, 2], table[:, 3], table[:, 4]


def worst_deviation(volts, current, reference, low, high):
    """Largest |I/reference - 1| in percent over low..high."""
    if volts[0] > low + 1e-9 or volts[-1] < high - 1e-9:
        raise MeasureError(f"sweep {volts[0]:.3g}..{volts[-1]:.3g} V does not cover {low}..{high} V")
    inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    return float(np.max(np.abs(current[inside] / reference - 1)) * 100)


def sweep_figures(rows, centre=CENTRE, low=LOW, high=HIGH):
    volts, up, down, bleed = sweep_columns(rows)
    if not volts[0] <= centre <= volts[-1]:
        raise MeasureError(f"window centre {centre} V is outside the sweep")
    icp_up = float(np.interp(centre, volts, up))
    icp_dn = float(np.interp(centre, volts, down))
    ibleed = float(np.interp(centre, volts, bleed))
    for name, value in (("up", icp_up), ("down", icp_dn), ("bleed", ibleed)):
        if value <= 0:
            raise MeasureError(f"{name} current {value:.4g} uA at the centre: sign or wiring wrong")
    dev_up = worst_deviation(volts, up, icp_up, low, high)
    dev_dn = worst_deviation(volts, down, icp_dn, low, high)
    return {
        "icp_up_ua": icp_up,
        "icp_dn_ua": icp_dn,
        "ibleed_ua": ibleed,
        "icp_dev_up_pct": dev_up,
        "icp_dev_dn_pct": dev_dn,
        "icp_dev_pct": max(dev_up, dev_dn),
        "icp_mismatch_pct": (icp_up - icp_dn) / (0.5 * (icp_up + icp_dn)) * 100,
    }


def compliance_curve(rows, vdd):
    """Up, down and bleed currents (A) against output voltage from rail to rail."""
    volts, up, down, bleed = sweep_columns(rows)
    if volts[0] > 1e-6 or volts[-1] < vdd - 0.05 - 1e-6:
        raise MeasureError(f"compliance sweep {volts[0]:.3g}..{volts[-1]:.3g} V does not run "
                           f"from 0 to {vdd:.3g} V")
    return {"vout_v": [float(v) for v in volts], "up_a": [float(i) * 1e-6 for i in up],
            "dn_a": [float(i) * 1e-6 for i in down], "bleed_a": [float(i) * 1e-6 for i in bleed]}


def offset_ns(ibleed_ua, icp_up_ua, period_ns=PERIOD_NS):
    """Static phase offset: the up pulse that returns one period's bleed charge."""
    if icp_up_ua <= 0 or ibleed_ua <= 0:
        raise MeasureError("offset needs positive bleed and up currents")
    return period_ns * ibleed_ua / icp_up_ua


def r1_geometry(text, where="netlist"):
    """Width and length of the rppd named xr1."""
    found = R1_LINE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{where}: expected one rppd xr1, found {len(found)}")
    return found[0]


def check_r1_copy(root=spice.ROOT):
    """The pump bench measures R1 on a copy; it must have the filter's geometry."""
    cell = r1_geometry((root / FILTER_CELL).read_text(), FILTER_CELL)
    bench = r1_geometry((root / PUMP_DECK).read_text(), PUMP_DECK)
    if cell != bench:
        raise MeasureError(f"R1 copy in {PUMP_DECK} is w,l={bench}, the filter has {cell}")
    return cell


def pump_figures(result):
    figures = sweep_figures(result.table(SWEEP_FILE))
    r1 = result["r1_ohm"]
    if not r1 > 0:
        raise MeasureError(f"R1 of {r1} ohm")
    figures["r1_ohm"] = r1
    figures["icp_r1_v"] = figures["icp_up_ua"] * 1e-6 * r1
    figures["offset_ns"] = offset_ns(figures["ibleed_ua"], figures["icp_up_ua"])
    for name in DECK_FIGURES:
        figures[name] = result[name]
    return figures


def bias_figures(result):
    figures = {}
    for name in BIAS_FIGURES:
        value = result[f"bias_{name}_ua"]
        if not value > 0:
            raise MeasureError(f"bias output {name} carries {value} uA")
        figures[f"{name}_ua"] = value
    for name in BIAS_VOLTAGES:
        figures[name] = result[f"bias_{name}"]
    figures["bias_own_ua"] = result["bias_own_ua"]
    figures["bias_settle_us"] = result["bias_settle_us"]
    return figures


def measure(corner, folder, temp=None, workers=2):
    """Run the pump and bias benches at one corner and return their figures."""
    check_r1_copy()
    pump_setup = spice.Setup.from_environment(corner, cells=PUMP_CELLS)
    bias_setup = spice.Setup.from_environment(corner, cells=BIAS_CELLS)
    jobs = [
        ("pump", dict(deck=PUMP_DECK, folder=f"{folder}/pump", setup=pump_setup, temp=temp)),
        ("bias", dict(deck=BIAS_DECK, folder=f"{folder}/bias", setup=bias_setup, temp=temp)),
    ]
    results = spice.run_many(jobs, workers=workers)
    figures = pump_figures(results["pump"])
    figures["compliance"] = compliance_curve(results["pump"].table(COMPLIANCE_FILE), pump_setup.vdd)
    figures.update(bias_figures(results["bias"]))
    return figures


# charge against pulse width

def table_columns(rows, count, name):
    """The columns of a deck's wrdata table, time first, checked for shape and order."""
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != count or table.shape[0] < 3:
        raise MeasureError(f"{name} table must have {count} columns and 3 or more rows, "
                           f"got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"non-finite values in the {name} table")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{name} table: time not increasing")
    return tuple(table[:, k] for k in range(count))


def charge_columns(rows):
    """Time, detector up and dn, and the pump output current from the charge deck's wrdata."""
    return table_columns(rows, 4, "charge")


def cycle_charges(time, up, dn, current, level, period, start=CHARGE_START):
    """Up width, dn width and net output charge of each whole cycle window.

    Window k runs from start + k period for one period. The width is the first pulse that
    rises inside the window, and the charge integrates the current over the whole window, so
    it holds the bleed's share too.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not period > 0:
        raise MeasureError("period must be positive")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    up_rise = pfd_measure.edges(time, up, level, rising=True)
    up_fall = pfd_measure.edges(time, up, level, rising=False)
    dn_rise = pfd_measure.edges(time, dn, level, rising=True)
    dn_fall = pfd_measure.edges(time, dn, level, rising=False)
    count = int(np.floor((time[-1] - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("the run holds no whole cycle window")

    up_width, dn_width, charge = [], [], []
    for k in range(count):
        low, high = start + k * period, start + (k + 1) * period
        widths = []
        for rises, falls in ((up_rise, up_fall), (dn_rise, dn_fall)):
            inside = rises[(rises >= low) & (rises < high)]
            if inside.size == 0:
                raise MeasureError(f"cycle {k}: a detector output has no pulse")
            widths.append(pfd_measure.widths(inside[:1], falls)[0])
        up_width.append(widths[0])
        dn_width.append(widths[1])
        charge.append(float(np.interp(high, time, integral) - np.interp(low, time, integral)))
    return np.array(up_width), np.array(dn_width), np.array(charge)


def charge_curve(up_width, dn_width, charge, warmup=CHARGE_WARMUP):
    """Net charge a cycle against up width, for the cycles where up outlasts dn.

    The first cycles are left out while the switched nodes find their periodic state, and
    the widths must rise through the sweep.
    """
    up_width, dn_width, charge = (np.asarray(a, dtype=float) for a in (up_width, dn_width, charge))
    keep = np.arange(up_width.size) >= warmup
    keep &= up_width > dn_width
    width, net = up_width[keep], charge[keep]
    if width.size < 3:
        raise MeasureError("fewer than three cycles with up beyond dn")
    if np.any(np.diff(width) <= 0):
        raise MeasureError("up widths do not rise through the sweep")
    return width, net


def lock_width(width, charge):
    """Up width at which the net charge a cycle, bleed included, crosses zero (lock)."""
    width, charge = np.asarray(width, dtype=float), np.asarray(charge, dtype=float)
    sign = np.sign(charge)
    crossing = np.nonzero((sign[:-1] < 0) & (sign[1:] >= 0))[0]
    if crossing.size != 1 or np.any(np.diff(charge) <= 0):
        raise MeasureError("net charge must rise through zero once along the sweep")
    i = crossing[0]
    return float(width[i] + (0 - charge[i]) * (width[i + 1] - width[i]) / (charge[i + 1] - charge[i]))


def line_deviation(width, charge, low, high):
    """Worst distance from the straight line fitted over low..high, as width, and its slope."""
    width, charge = np.asarray(width, dtype=float), np.asarray(charge, dtype=float)
    if width[0] > low + 1e-15 or width[-1] < high - 1e-15:
        raise MeasureError(f"sweep {width[0]:.3g}..{width[-1]:.3g} s does not cover {low:.3g}..{high:.3g} s")
    inside = (width >= low) & (width <= high)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three points to fit")
    slope, intercept = np.polyfit(width[inside], charge[inside], 1)
    if not slope > 0:
        raise MeasureError(f"charge falls with width (slope {slope:.3g} A): sign or wiring wrong")
    deviation = (charge - (slope * width + intercept)) / slope
    return float(np.max(np.abs(deviation[inside]))), float(slope)


def bend_width(width, charge, fit_low, fit_high, tolerance=BEND_TOLERANCE):
    """Widest up pulse below fit_low whose charge misses the line fitted over fit_low..fit_high.

    The miss is counted as equivalent width. When no point below fit_low misses by more than
    the tolerance, the sweep's narrowest pulse is returned: the bend then lies below the sweep.
    """
    width, charge = np.asarray(width, dtype=float), np.asarray(charge, dtype=float)
    _, slope = line_deviation(width, charge, fit_low, fit_high)
    inside = (width >= fit_low) & (width <= fit_high)
    intercept = np.mean(charge[inside] - slope * width[inside])
    deviation = np.abs(charge - (slope * width + intercept)) / slope
    below = np.nonzero((width < fit_low) & (deviation > tolerance))[0]
    return float(width[below[-1]]) if below.size else float(width[0])


# divider phase and the one-sided margin

def divider_phase_swing(word, cycles=SWING_CYCLES, settle=SWING_SETTLE):
    """Lowest and highest divider phase about its mean, in seconds, at one word.

    Each divider period runs n VCO periods against the word's mean, so the divider edge moves
    by the running sum of (n - N) VCO periods of T/word.
    """
    integer, fraction = mash.word_code(word)
    if cycles - settle < 2:
        raise MeasureError("too few modulator cycles after settling")
    n_mash, _ = mash.run(integer, fraction, cycles)

    # The sum must run against the modulator's exact mean (its fraction with the odd
    # dither bit), because a sample mean lets the sum drift by up to a period.
    exact = integer + mash.Mash111(integer, fraction).effective_fraction / mash.MODULUS
    phase = np.cumsum(integer + n_mash - exact)[settle:] * (PERIOD_NS * 1e-9 / exact)
    phase -= phase.mean()
    return float(phase.min()), float(phase.max())


def lock_swing(words=FINE_WORDS, cycles=SWING_CYCLES):
    """The widest divider phase swing over the words: (lowest, highest) in seconds."""
    if not words:
        raise MeasureError("no words")
    swings = [divider_phase_swing(word, cycles) for word in words]
    return min(low for low, _ in swings), max(high for _, high in swings)


def one_sided_margin(lock_phase, words=FINE_WORDS, cycles=SWING_CYCLES):
    """Least up-minus-dn width in lock over the modulator's divider phase swing, in seconds.

    lock_phase is the up-minus-dn width at which the pump's net charge a cycle, bleed
    included, is zero in the sample's own run. It carries that sample's up, down and bleed
    currents, the detector's reset and the switch charge, all untrimmed. The figure assumes:

    - the loop holds the mean phase at that point, which is true while the charge is linear
      in the width over the swing (within 3 ps at tt, ss and ff, schematic);
    - the detector sees the divider phase swing whole, because the swing lies far above the
      loop bandwidth, so the loop's own tracking is left out;
    - the swing is the running sum of (n - N) VCO periods about its mean over the cycles of
      each word after reset; bank steps, reference jitter and device noise are not in it;
    - the pump output sits at the window centre, 1.6 V.
    """
    low, _ = lock_swing(words, cycles)
    return lock_phase + low


# mismatch samples

LOCK_DECK = "bench/pump_lock.sp"
LOCK_FILE = "pump_lock.txt"
LOCK_WARMUP = 1
LIB_LINE = re.compile(r"^(\.lib\s+)(\S+)(\s+)(\S+)\s*$", re.I | re.M)
MISMATCH_LIBRARIES = ("cornermoslv.lib", "cornermoshv.lib")
SEED_OPTION = re.compile(r"^\.options?\s+.*\bseed\s*=\s*(\S+)", re.I | re.M)


def _has_section(path, section):
    try:
        text = open(path.strip("\"'")).read()
    except OSError as error:
        raise MeasureError(f"cannot read model library {path}") from error
    return re.search(rf"^\.lib\s+{re.escape(section)}\s*$", text, re.I | re.M) is not None


def mismatch_header(header):
    """The corner's header with each kit library switched to its mismatch section.

    The kit's mismatch sections define the device subcircuits with agauss() terms that are
    drawn once when the netlist is read, from the seed option. Libraries without such a section
    (the diodes) stay as they are. Both MOS libraries must be found and switched.
    """
    switched = set()

    def replace(match):
        lead, path, gap, section = match.groups()
        name = path.rsplit("/", 1)[-1].lower()
        if section.lower().endswith("_mismatch"):
            switched.add(name)
            return match.group(0)
        if _has_section(path, f"{section}_mismatch"):
            switched.add(name)
            return f"{lead}{path}{gap}{section}_mismatch"
        return match.group(0)

    text = LIB_LINE.sub(replace, header)
    missing = [name for name in MISMATCH_LIBRARIES if name not in switched]
    if missing:
        raise MeasureError(f"no mismatch section switched on for {missing} in the header")
    return text


def seed_value(text):
    """The sample's seed as a positive integer."""
    try:
        seed = int(str(text).strip())
    except ValueError as error:
        raise MeasureError(f"seed '{text}' is not an integer") from error
    if seed < 1:
        raise MeasureError(f"seed {seed} is not positive")
    return seed


def seeded_header(header, seed):
    """The mismatch header with the seed that draws the sample.

    A header that already sets its seed (signoff's does) keeps it, so a sample is the same
    whether run here or by signoff.
    """
    text = mismatch_header(header)
    found = SEED_OPTION.findall(text)
    if len(found) > 1:
        raise MeasureError(f"the header sets the seed {len(found)} times")
    if not found:
        text += f".option seed={seed_value(seed)}\n"
        return text, seed_value(seed)
    return text, seed_value(found[0])


def idle_bleed(time, up, dn, current, level):
    """Bleed current (positive) at the run's operating point, where both switches are off.

    Later in a cycle the output current still carries the tail of the last pulse, so the
    operating point is the one clean reading of the bleed alone.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.size == 0 or time[0] != 0:
        raise MeasureError("the run does not start at its operating point")
    if up[0] >= level or dn[0] >= level:
        raise MeasureError("a detector output is high at the operating point")
    bleed = -float(current[0])
    if not bleed > 0:
        raise MeasureError(f"bleed current {bleed:.3g} A: sign or wiring wrong")
    return bleed


def lock_figures(time, up, dn, current, level, period=PERIOD_NS * 1e-9, start=CHARGE_START,
                 warmup=LOCK_WARMUP):
    """Zero-charge phase, up current and bleed of one sample, and its one-sided margin.

    The phase is the up-minus-dn width at which the net charge a cycle crosses zero, and the
    up current is the slope of the charge against the up width there.
    """
    up_width, dn_width, charge = cycle_charges(time, up, dn, current, level, period, start)
    keep = np.arange(up_width.size) >= warmup
    if np.count_nonzero(keep) < 3:
        raise MeasureError("fewer than three cycles after the warm-up")
    difference = (up_width - dn_width)[keep]
    lock_up = lock_width(up_width[keep], charge[keep])
    lock_phase = float(np.interp(lock_up, up_width[keep], difference))
    slope = np.polyfit(up_width[keep], charge[keep], 1)[0]
    if not slope > 0:
        raise MeasureError("charge falls with width: sign or wiring wrong")
    return {
        "lock_phase_ns": lock_phase * 1e9,
        "lock_up_ns": lock_up * 1e9,
        "lock_dn_ns": float(np.mean(dn_width[keep])) * 1e9,
        "icp_up_ua": float(slope) * 1e6,
        "ibleed_ua": idle_bleed(time, up, dn, current, level) * 1e6,
        "one_sided_margin_ps": one_sided_margin(lock_phase) * 1e12,
    }


def lock_sample(setup, folder, seed=None):
    """One run of the pump in lock, with the kit's mismatch drawn from the seed when given.

    The run holds the bias, detector, both level shifters and the pump (schematic), so the
    sample's own up, down and bleed currents and reset all enter the zero-charge phase.
    """
    header, used = setup.header, 0
    if seed is not None:
        header, used = seeded_header(header, seed)
    sample = spice.Setup(setup.corner, header, setup.netlist, setup.temp, setup.vdd,
                         dict(setup.params))
    result = spice.run(LOCK_DECK, folder, sample)
    level = float(setup.params["vdd_lv"]) / 2
    figures = lock_figures(*charge_columns(result.table(LOCK_FILE)), level)
    figures["mismatch_seed"] = float(used)
    return figures


def charge_measure(setup, folder):
    """Net pump charge a cycle against up width at one corner, and its figures (schematic).

    Returns the figures and the curve itself (up width in s, net charge in C, bleed
    included) for the model.
    """
    result = spice.run(CHARGE_DECK, folder, setup)
    level = float(setup.params["vdd_lv"]) / 2
    time, up, dn, current = charge_columns(result.table(CHARGE_FILE))
    up_width, dn_width, charge = cycle_charges(time, up, dn, current, level, PERIOD_NS * 1e-9)
    width, net = charge_curve(up_width, dn_width, charge)
    figures = charge_figures(width, net)
    figures["reset_ns"] = float(np.mean(dn_width[CHARGE_WARMUP:])) * 1e9
    return figures, {"width_s": width, "charge_c": net}


def charge_figures(width, charge, words=FINE_WORDS, span=CHARGE_SPAN, top=CHARGE_TOP):
    """Lock range of the up pulse, the curve's straightness over it, and where it bends."""
    lock = lock_width(width, charge)
    low, high = lock_swing(words)
    lock_low, lock_high = lock + low, lock + high
    deviation, slope = line_deviation(width, charge, lock_low, lock_high)

    # The detector never makes an up pulse shorter than its reset, so the span starts there
    # when the reset is longer than the span's own start.
    span_low = max(span[0], float(width[0]))
    span_deviation, _ = line_deviation(width, charge, span_low, span[1])
    # The upper line runs from the lock point to the top of the lock range, and never ends
    # below `top`, so a lock point near `top` still leaves points to fit.
    bend = bend_width(width, charge, lock, max(top, lock_high))
    return {
        "lock_up_ns": lock * 1e9,
        "lock_low_ns": lock_low * 1e9,
        "lock_high_ns": lock_high * 1e9,
        "charge_slope_ua": slope * 1e6,
        "charge_line_dev_lock_ps": deviation * 1e12,
        "charge_line_dev_span_ps": span_deviation * 1e12,
        "span_low_ns": span_low * 1e9,
        "bend_ns": bend * 1e9,
        "bend_clear_ps": (lock_low - bend) * 1e12,
    }


# current after a gate release

GATE_DECK = "bench/pump_gate.sp"
GATE_CELLS = ["bias", "lvshift", "cp"]
GATE_FILE = "pump_gate.txt"
GATE_HOLD = (10e-9, 1e-9)
RELEASE_FRACTIONS = (0.1, 0.9)


def gate_columns(rows):
    """Time, gate, up and dn at the pump's pins, and the output current, from the gate deck."""
    return table_columns(rows, 5, "gate")


def step_times(time, current, start, end, before, after, fractions=RELEASE_FRACTIONS):
    """Time after start from which the current stays past each fraction of its step until end.

    The step runs from before to after in either direction. A spike at the release that
    crosses a fraction and falls back does not count. A fraction the current has not passed
    for good by end is an error.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    step = after - before
    if not abs(step) > 0:
        raise MeasureError("the current has no step to follow")
    if not end > start:
        raise MeasureError("the window ends before it starts")
    inside = np.nonzero((time > start) & (time <= end))[0]
    if inside.size < 2:
        raise MeasureError("too few points after the release")
    progress = (current - before) / step
    times = []
    for fraction in fractions:
        short = inside[progress[inside] < fraction]
        if short.size == 0:
            times.append(0.0)
            continue
        k = short[-1]
        if k == inside[-1]:
            raise MeasureError(f"the current has not passed {fraction:.0%} of its step for good "
                               f"{(end - start) * 1e9:.4g} ns after the release")
        crossing = np.interp(fraction, progress[k:k + 2], time[k:k + 2])
        times.append(float(crossing - start))
    return times


def release_figures(time, gate, up, dn, current, level, released_up, released_dn,
                    hold=GATE_HOLD):
    """10 % and 90 % times of the up and down current after their gate releases.

    A release is a falling edge of gate at the pump's pin, and the side asserted there names
    it. The step runs from the mean current over the hold window before the release (the
    bleed alone) to the settled current of the deck's operating point with that side on, and
    the window ends where that side falls or the run ends.
    """
    releases = pfd_measure.edges(time, gate, level, rising=False)
    if releases.size != 2:
        raise MeasureError(f"want two gate releases, found {releases.size}")
    settled = {"up": released_up, "dn": released_dn}
    figures, seen = {}, set()
    for release in releases:
        up_on = np.interp(release, time, up) >= level
        dn_on = np.interp(release, time, dn) >= level
        if up_on == dn_on:
            raise MeasureError(f"at the release at {release * 1e9:.4g} ns up and dn are both "
                               f"{'high' if up_on else 'low'}")
        side = "up" if up_on else "dn"
        falls = pfd_measure.edges(time, up if up_on else dn, level, rising=False)
        falls = falls[falls > release]
        end = float(falls[0]) if falls.size else float(time[-1])
        if side in seen:
            raise MeasureError(f"two releases with {side} asserted")
        seen.add(side)

        window = (time >= release - hold[0]) & (time <= release - hold[1])
        if np.count_nonzero(window) < 2:
            raise MeasureError(f"too few points before the release at {release * 1e9:.4g} ns")
        before = float(np.mean(current[window]))
        step = settled[side] - before
        if (side == "up") != (step > 0):
            raise MeasureError(f"{side} current step of {step * 1e6:.4g} uA: sign or wiring wrong")
        ten, ninety = step_times(time, current, release, end, before, settled[side])
        figures[f"{side}_release_10_ns"] = ten * 1e9
        figures[f"{side}_release_90_ns"] = ninety * 1e9
        figures[f"{side}_gated_ua"] = before * 1e6
    return figures


def release_measure(setup, folder):
    """The pump's up and down current after a gate release, bias and shifters included."""
    result = spice.run(GATE_DECK, folder, setup)
    figures = release_figures(*gate_columns(result.table(GATE_FILE)), setup.vdd / 2,
                              result["released_up_ua"] * 1e-6, result["released_dn_ua"] * 1e-6)
    figures["released_up_ua"] = result["released_up_ua"]
    figures["released_dn_ua"] = result["released_dn_ua"]
    cpu = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", result.log)
    if not cpu:
        raise MeasureError(f"{GATE_DECK}: no analysis time in the log")
    figures["gate_cpu_s"] = float(cpu[-1])
    return figures


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Pump current after a gate release at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder (default build/runs/pump_gate-CORNER)")
    args = parser.parse_args(argv)
    setup = spice.Setup.from_environment(args.corner, cells=GATE_CELLS)
    folder = args.out or spice.ROOT / "build" / "runs" / f"pump_gate-{args.corner}"
    figures = release_measure(setup, folder)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"run folder: {folder}")


if __name__ == "__main__":
    main()
