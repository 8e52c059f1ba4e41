"""The bank step in frequency: unit 7's gate against time through the oscillator's frequency at its gate levels."""

import json
import math
import re
import resource
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from convclock import spice
from convclock.measure import vco

UNIT = 7
BAND = 7
DIRECTIONS = ("in", "out")
TEMPS = vco.TEMPS

# Unit 7's switch turns on between about 0.3 and 1.6 V of gate, and the curve is flat
# outside. The ends (0 V and vdd) are band 7 and band 8 themselves. A rising gate slows down
# between 0.3 and 0.4 V when hot, where ff's curve has started to move.
GATE_LEVELS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2, 1.6)

SETTLED = 0.01
# A level run counts 12 ns, and its frequency scatters by up to about 0.3 MHz either way
# from run to run, so the curve is made monotone by pooling before it is used. A move
# against the step larger than this is no scatter but a fault of the curve.
REVERSAL_MHZ = 1.0
MIN_STEP_MHZ = 1.0
RAIL_TOLERANCE_V = 0.1
WAVE_STEP_US = 0.25

# The tracker's reset wait must outlast the longest full swing by this factor, because the
# swing is measured at vtune 1.6 V and a tracker step starts at a comparator's level.
WAIT_MARGIN = 1.2
REGS = "rtl/regs.sv"
RESET_WAIT = re.compile(r"^\s*bank_wait\s*<=\s*16'd(\d+)\s*;", re.M)
REFERENCE_PERIOD_US = 0.01

HOLD_LINE = re.compile(r"^(Xhold .*bank_hold band=\{band\} vhigh=\{vdd\})[ \t]*$", re.M)


class MeasureError(ValueError):
    pass


# gate levels on the oscillator

def gate_deck(text):
    """The tuning deck at the window centre with unit 7's gate held at vmove instead of its band's rail."""
    try:
        text = vco.level_deck(text, vco.CENTRE)
    except vco.MeasureError as error:
        raise MeasureError(str(error)) from error
    text, count = HOLD_LINE.subn(lambda match: match.group(1) + " kmove={kmove} vmove={vmove}", text)
    if count != 1:
        raise MeasureError(f"{vco.TUNE_DECK}: the bank_hold line matched {count} times, not 1")
    return text


def gate_params(level):
    return {**vco.level_params(BAND), "kmove": UNIT, "vmove": f"{level:.4f}"}


def levels_for(setup):
    return [0.0, *GATE_LEVELS, float(setup.vdd)]


def level_folder(folder, temp, level):
    return Path(folder) / f"t{temp:g}" / f"g{round(level * 1000)}"


def tuned_end(tuned, temp, level, vdd):
    """The tuning sweep's own run of band 7 or 8 at the centre, which is the curve's end at 0 V or vdd."""
    if tuned is None or vco.CENTRE not in vco.LEVELS:
        return None
    band = BAND if level == 0.0 else BAND + 1 if level == vdd else None
    if band is None:
        return None
    folder = vco.level_folder(tuned, temp, band, vco.CENTRE)
    return folder if (folder / "ngspice.log").is_file() else None


def run_levels(setup, folder, temps=TEMPS, jobs=2, tuned=None):
    """Every gate level at each temperature that the tuning sweep has not run already."""
    folder = Path(folder)
    deck = folder / "decks" / "vco_gate.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(gate_deck(vco.deck_text()))
    runs, work = {}, []
    for temp in temps:
        for level in levels_for(setup):
            reused = tuned_end(tuned, temp, level, float(setup.vdd))
            if reused is not None:
                runs[(temp, level)] = reused
                continue
            runs[(temp, level)] = level_folder(folder, temp, level)
            work.append(((temp, level), dict(deck=deck, folder=runs[(temp, level)], setup=setup,
                                             params=gate_params(level), temp=temp)))
    vco.run_level_jobs(work, jobs)
    return runs


def read_curve(runs, temp, levels):
    """Frequency (MHz) at each gate level of one temperature, and the runs' analysis seconds."""
    freq, seconds = [], 0.0
    for level in levels:
        result = vco.finished_run(runs[(temp, level)])
        try:
            freq.append(vco.level_frequency(result.table(vco.WAVE_FILE), vco.CENTRE))
        except vco.MeasureError as error:
            raise MeasureError(f"gate {level} V at {temp:g} C: {error}") from error
        seconds += vco.analysis_seconds(result.log)
    return np.asarray(levels, dtype=float), np.array(freq), seconds


# the curve and the composition

def curve_check(levels, freq):
    """The curve's step (MHz, gate high minus gate low) and its largest move against that step.

    A garbled curve fails, and so does one that runs back by more than REVERSAL_MHZ, because
    then the frequency goes the wrong way for part of the swing.
    """
    levels = np.asarray(levels, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if levels.ndim != 1 or levels.shape != freq.shape or levels.size < 3:
        raise MeasureError("gate levels and frequencies must be equal lists of 3 or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(freq))):
        raise MeasureError("non-finite gate level or frequency")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("gate levels must rise")
    step = float(freq[-1] - freq[0])
    if abs(step) < MIN_STEP_MHZ:
        raise MeasureError(f"the unit moves the frequency by {step:.3f} MHz")
    along = (freq - freq[0]) * math.copysign(1.0, step)
    reversal = float(np.max(np.maximum.accumulate(along) - along))
    reversal = max(reversal, float(np.max(along) - along[-1]), float(-np.min(along)))
    if reversal > REVERSAL_MHZ:
        worst = int(np.argmax(np.maximum.accumulate(along) - along))
        raise MeasureError(f"frequency against gate is not monotone: it runs back {reversal:.3f} MHz "
                           f"(near {levels[worst]:.2f} V) against a {step:+.2f} MHz step")
    return step, reversal


def monotone(freq, sign):
    """Least-squares fit of freq that never moves against sign (pooled adjacent violators)."""
    blocks = []
    for value in np.asarray(freq, dtype=float) * sign:
        blocks.append([value, 1])
        while len(blocks) > 1 and blocks[-2][0] > blocks[-1][0]:
            value, count = blocks.pop()
            blocks[-1] = [(blocks[-1][0] * blocks[-1][1] + value * count) / (blocks[-1][1] + count),
                          blocks[-1][1] + count]
    return np.concatenate([np.full(count, value) for value, count in blocks]) * sign


def last_crossing(time, fraction, level):
    """Last time the fraction passes `level` towards 1, interpolated."""
    below = np.nonzero(fraction < level)[0]
    if below.size == 0:
        return float(time[0])
    k = below[-1]
    if k + 1 >= time.size:
        raise MeasureError(f"the step does not pass {level:.0%} within the record")
    return float(time[k] + (level - fraction[k]) * (time[k + 1] - time[k]) / (fraction[k + 1] - fraction[k]))


def settle_time(time, fraction, band=SETTLED):
    """Time after which the fraction stays within band of 1, interpolated."""
    miss = np.abs(fraction - 1) - band
    outside = np.nonzero(miss > 0)[0]
    if outside.size == 0:
        return float(time[0])
    k = outside[-1]
    if k + 1 >= time.size:
        raise MeasureError(f"the step is not within {band:.0%} of its end when the record ends")
    return float(time[k] + miss[k] * (time[k + 1] - time[k]) / (miss[k] - miss[k + 1]))


def compose(levels, freq, ramp, direction):
    """Frequency against time of one step from the gate against time.

    ramp is (time_s, gate_v) with time zero at the code change; "in" is the gate rising (7 to
    8), "out" falling (8 to 7). The switch's own time constant is six orders below the ramp's,
    so the frequency follows the gate quasi-statically. Fractions are of the curve's own
    change from one rail to the other, on the curve made monotone.
    """
    if direction not in DIRECTIONS:
        raise MeasureError(f"direction '{direction}', want one of {DIRECTIONS}")
    levels = np.asarray(levels, dtype=float)
    step, _ = curve_check(levels, freq)
    freq = monotone(freq, math.copysign(1.0, step))
    try:
        time_s, gate = (np.asarray(part, dtype=float) for part in ramp)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{direction}: garbled gate ramp") from error
    if time_s.ndim != 1 or time_s.shape != gate.shape or time_s.size < 3:
        raise MeasureError(f"{direction}: time and gate must be equal lists of 3 or more")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(gate))):
        raise MeasureError(f"{direction}: non-finite gate ramp")
    if np.any(np.diff(time_s) <= 0) or abs(time_s[0]) > 1e-12:
        raise MeasureError(f"{direction}: time must rise from zero")
    low, high = levels[0], levels[-1]
    if np.min(gate) < low - RAIL_TOLERANCE_V or np.max(gate) > high + RAIL_TOLERANCE_V:
        raise MeasureError(f"{direction}: gate runs {np.min(gate):.3f} to {np.max(gate):.3f} V, "
                           f"outside the curve's {low:g} to {high:g} V")

    curve = PchipInterpolator(levels, freq)
    now = curve(np.clip(gate, low, high))
    start, end = (freq[0], freq[-1]) if direction == "in" else (freq[-1], freq[0])
    fraction = (now - start) / (end - start)
    if abs(fraction[0]) > SETTLED:
        raise MeasureError(f"{direction}: the gate starts at {gate[0]:.3f} V, {fraction[0]:.1%} into the step")
    t10 = last_crossing(time_s, fraction, 0.1)
    t90 = last_crossing(time_s, fraction, 0.9)
    swing = settle_time(time_s, fraction)
    return {
        "direction": direction,
        "step_mhz": float(end - start),
        "t10_us": t10 * 1e6,
        "rise_10_90_us": (t90 - t10) * 1e6,
        "full_swing_us": swing * 1e6,
        "time_s": time_s,
        "frequency_mhz": now,
        "fraction": fraction,
    }


def wave(step, spacing_us=WAVE_STEP_US):
    """The fraction on an even grid to a little past the full swing, as the drift model reads it."""
    stop = min(step["time_s"][-1] * 1e6, step["full_swing_us"] + 4 * spacing_us)
    grid = np.arange(0.0, stop + spacing_us / 2, spacing_us)
    fraction = np.interp(grid, step["time_s"] * 1e6, step["fraction"])
    return {"time_us": [round(float(t), 6) for t in grid], "fraction": [round(float(f), 6) for f in fraction]}


def entry(levels, freq, ramps):
    """One temperature's fitted.json entry and its steps from its curve and {direction: ramp}.

    gate_swing_us is the longer full swing of the two directions, which the tracker must wait
    out, and rise_10_90_us the shorter 10 to 90 % time, which the loop follows least well.
    """
    missing = [d for d in DIRECTIONS if d not in ramps]
    if missing:
        raise MeasureError(f"no gate ramp for {missing}")
    step, reversal = curve_check(levels, freq)
    steps = {d: compose(levels, freq, ramps[d], d) for d in DIRECTIONS}
    record = {
        "gate_swing_us": max(s["full_swing_us"] for s in steps.values()),
        "step_mhz": abs(steps["in"]["step_mhz"]),
        "rise_10_90_us": min(s["rise_10_90_us"] for s in steps.values()),
        "gate_levels_v": [float(v) for v in levels],
        "frequency_mhz": [round(float(f), 4) for f in freq],
        "frequency_monotone_mhz": [round(float(f), 4) for f in monotone(freq, math.copysign(1.0, step))],
        "curve_reversal_mhz": reversal,
    }
    for direction, s in steps.items():
        record[direction] = wave(s)
        record[direction].update(start_10_us=s["t10_us"], rise_10_90_us=s["rise_10_90_us"],
                                 full_swing_us=s["full_swing_us"])
    return record, steps


def temp_name(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def figures(table):
    """Figures of {temp: (record, steps)}: the step on transistors, composed from two runs.

    Per direction and temperature end: the time from the code change to 10 % of the step, the
    10 to 90 % time, the full swing (to within 1 % of the final change) and the step (signed,
    MHz). The frequency comes from one oscillator run a gate level and the time from bankdrv's
    gate ramp; no run holds both.
    """
    if not table:
        raise MeasureError("no temperatures")
    result = {}
    for temp in sorted(table):
        record, steps = table[temp]
        for direction in DIRECTIONS:
            name = f"bank_{direction}_{temp_name(temp)}"
            result[f"{name}_start_10_us"] = steps[direction]["t10_us"]
            result[f"{name}_rise_10_90_us"] = steps[direction]["rise_10_90_us"]
            result[f"{name}_full_swing_us"] = steps[direction]["full_swing_us"]
            result[f"{name}_step_mhz"] = steps[direction]["step_mhz"]
    result["bank_start_10_max_us"] = max(steps[d]["t10_us"] for _, steps in table.values()
                                         for d in DIRECTIONS)
    result["bank_full_swing_max_us"] = max(r["gate_swing_us"] for r, _ in table.values())
    result["bank_rise_10_90_min_us"] = min(r["rise_10_90_us"] for r, _ in table.values())
    result["bank_curve_reversal_mhz"] = max(r["curve_reversal_mhz"] for r, _ in table.values())
    return result


def reset_wait(path=None):
    """bank_wait's reset value in reference cycles, from the register file."""
    path = Path(path) if path is not None else spice.ROOT / REGS
    if not path.is_file():
        raise MeasureError(f"no register file at {path}")
    found = RESET_WAIT.findall(path.read_text())
    if len(found) != 1:
        raise MeasureError(f"{path.name}: {len(found)} reset values of bank_wait, want 1")
    return int(found[0])


def wait_figures(swing_us, wait_cycles, margin=WAIT_MARGIN):
    """The longest full swing in reference cycles against the tracker's reset wait.

    A wait shorter than margin times the swing fails: the tracker would look at the
    comparators again while the bank still moves.
    """
    if not (math.isfinite(swing_us) and swing_us > 0):
        raise MeasureError(f"full swing {swing_us} us")
    if not (isinstance(wait_cycles, int) and wait_cycles > 0):
        raise MeasureError(f"reset wait {wait_cycles!r} cycles")
    swing_cycles = math.ceil(swing_us / REFERENCE_PERIOD_US - 1e-9)
    if wait_cycles < margin * swing_cycles:
        raise MeasureError(f"the tracker's reset wait of {wait_cycles} cycles is shorter than "
                           f"{margin:g} times the longest full swing ({swing_cycles} cycles)")
    return {"bank_full_swing_max_cycles": swing_cycles, "bank_wait_reset_cycles": wait_cycles,
            "bank_wait_margin": wait_cycles / swing_cycles}


def comments(table, corner):
    levels = next(iter(table.values()))[0]["gate_levels_v"]
    return [f"# bank_*: schematic at {corner}, the step composed from two runs: unit 7's gate against "
            f"time from bankdrv's bench, and the oscillator's frequency at vtune {vco.CENTRE:g} V with the "
            f"gate held at {len(levels)} levels ({', '.join(f'{v:g}' for v in levels)} V)"]


def measure(setup, folder, jobs=2, temps=TEMPS, tuned=None, ramps=None):
    """The step at both temperature ends: {temp: entry} for fitted.json, the figures and the CPU seconds.

    tuned is the tuning sweep's folder, whose band 7 and 8 runs at the centre serve as the
    curve's ends. ramps, when given, stands in for bankdrv's gate ramps.
    """
    folder = Path(folder)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    if ramps is None:
        from convclock.measure import bank

        ramps = bank.gate_ramps(setup, folder / "gate", temps=temps, jobs=jobs)
    runs = run_levels(setup, folder, temps, jobs, tuned)
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    table, seconds = {}, 0.0
    for temp in temps:
        if temp not in ramps:
            raise MeasureError(f"no gate ramps at {temp:g} C")
        levels, freq, spent = read_curve(runs, temp, levels_for(setup))
        seconds += spent
        try:
            table[temp] = entry(levels, freq, ramps[temp])
        except MeasureError as error:
            raise MeasureError(f"{setup.corner} {temp:g} C: {error}") from error
    result = figures(table)
    result.update(wait_figures(result["bank_full_swing_max_us"], reset_wait()))
    result["bank_cpu_s"] = (end.ru_utime + end.ru_stime) - (start.ru_utime + start.ru_stime)
    fitted = {f"{float(temp):g}": record for temp, (record, _) in table.items()}
    return fitted, result, table


def plot(table, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(7.2, 4.2), dpi=80)
    styles = {"in": "-", "out": "--"}
    for temp in sorted(table):
        _, steps = table[temp]
        for direction in DIRECTIONS:
            s = steps[direction]
            shown = s["time_s"] * 1e6 <= max(r["gate_swing_us"] for r, _ in table.values()) * 1.3
            change = s["frequency_mhz"] - s["frequency_mhz"][0]
            label = f"{'7 to 8' if direction == 'in' else '8 to 7'}, {temp:g} C"
            axis.plot(s["time_s"][shown] * 1e6, change[shown], styles[direction], linewidth=1.2, label=label)
    axis.set_xlabel("time after the code change (us)")
    axis.set_ylabel("frequency change (MHz)")
    axis.set_title(title, fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="The VCO bank step in frequency at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--plot", help="PNG of frequency against time")
    args = parser.parse_args(argv)

    setup = spice.Setup.from_environment(args.corner)
    began = time.time()
    fitted, result, table = measure(setup, args.out, args.jobs)
    out = Path(args.out)
    (out / "bank_step.json").write_text(json.dumps({"bank_step": fitted, "figures": result}, indent=1))
    if args.plot:
        title = (f"VCO bank step, schematic, composed from unit 7's gate ramp and its gate levels, "
                 f"corner {args.corner}\nmake bank-step CORNER={args.corner}, run {args.out}")
        plot(table, args.plot, title)
    print("\n".join(comments(table, args.corner)))
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"bank_wall_s = {time.time() - began:.1f}")


if __name__ == "__main__":
    main()
