"""The divider's counts with its input stepped across the VCO's reach, from bench/divider_sweep.sp."""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from convclock import benches, spice, warm
from convclock.measure import divider
from convclock.measure import vco as vco_measure
from convclock.measure.divider import MeasureError

DECK = "bench/divider_sweep.sp"
DRIVE_FILE = "drive.spice"
DATA_FILE = "sweep.txt"
COLUMNS = ("time", "vin", "vop", "cnt", "div")
# the divider's cells and the loaded tuning runs'
CELLS = list(dict.fromkeys(divider.CELLS + vco_measure.CELLS))
TEMPS = (-40.0, 125.0)
MODULI = range(16, 25)

# input frequencies
FIRST_HZ = 1.95e9
STEP_HZ = 10e6
STEP_COUNT = 16
# The steps begin a quarter cycle after an input edge, about 15 ns in, five after the bias
# clamps let go. A period's midpoint sits on an input edge or halfway between two, so it never
# falls on a step's boundary.
SETTLE_CYCLES = 29.25
# The last step's period may end half a period after the step, and its div edge comes about
# three cycles later at ss.
SPARE_CYCLES = 8
# time steps at the top frequency, the first try and the retry
POINTS_PER_CYCLE = (50, 60)


def frequencies(first=FIRST_HZ, step=STEP_HZ, count=STEP_COUNT):
    return [first + number * step for number in range(count)]


def parse_frequencies(text):
    """FIRST:LAST:STEP in GHz, both ends included."""
    try:
        first, last, step = (float(item) for item in text.split(":"))
    except ValueError as error:
        raise MeasureError(f"frequencies '{text}' are not FIRST:LAST:STEP in GHz") from error
    count = round((last - first) / step) + 1 if step > 0 else 0
    if first <= 0 or count < 1 or abs(first + (count - 1) * step - last) > 1e-6 * step:
        raise MeasureError(f"frequencies '{text}': LAST must be FIRST plus whole steps")
    return frequencies(first * 1e9, step * 1e9, count)


def parse_moduli(text):
    """first-last or a comma list."""
    if "-" in text:
        first, last = (int(item) for item in text.split("-"))
        return list(range(first, last + 1))
    return [int(item) for item in text.split(",")]


def staircase(freqs, modulus, settle_cycles=SETTLE_CYCLES, spare_cycles=SPARE_CYCLES):
    """The drive's phase against time and each step's start, end and frequency.

    The first frequency runs for the settle, each frequency then holds for one expected divider
    period, N cycles, and the last one runs on for half a period and the spare cycles.
    """
    freqs = [float(freq) for freq in freqs]
    if not freqs or min(freqs) <= 0 or modulus < 1:
        raise MeasureError("a staircase needs positive frequencies and a modulus")
    times, phases = [0.0], [0.0]

    def hold(freq, cycles):
        times.append(times[-1] + cycles / freq)
        phases.append(phases[-1] + 2 * math.pi * cycles)

    hold(freqs[0], settle_cycles)
    steps = []
    for freq in freqs:
        start = times[-1]
        hold(freq, modulus)
        steps.append((start, times[-1], freq))
    hold(freqs[-1], 0.5 * modulus + spare_cycles)
    return {"modulus": int(modulus), "settle": steps[0][0], "points": list(zip(times, phases)),
            "steps": steps, "stop": times[-1]}


def drive_source(points):
    """The phase node's source in radians, one point a line."""
    lines = ["* drive phase in radians, exact for frequency steps", "vphase phase 0 pwl("]
    lines += [f"+ {moment:.15g} {phase:.15g}" for moment, phase in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def assign(middles, counts, plan):
    """Each step's counts: every period whose midpoint falls in the step. The worst is the count
    furthest from the modulus, the first such where two are as far."""
    modulus = plan["modulus"]
    middles = np.asarray(middles, dtype=float)
    counts = [int(count) for count in counts]
    if middles.size != len(counts):
        raise MeasureError("one midpoint a count")
    out = []
    for start, end, freq in plan["steps"]:
        mine = [count for middle, count in zip(middles, counts) if start <= middle < end]
        if not mine:
            raise MeasureError(f"no divider period in the step at {freq / 1e9:.3f} GHz, "
                               f"{start * 1e9:.3f} to {end * 1e9:.3f} ns; the run counted {counts}")
        out.append({"freq": freq, "counts": mine,
                    "worst": max(mine, key=lambda count: abs(count - modulus))})
    return out


def analyse(rows, plan, vdd):
    """Every divider period after the settle, counted from the causes of its div edges and
    placed at the midpoint between them."""
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(COLUMNS):
        raise MeasureError(f"expected {len(COLUMNS)} columns ({' '.join(COLUMNS)})")
    moment, vin, vop, cnt, div = table.T
    if moment[-1] < plan["steps"][-1][1]:
        raise MeasureError(f"the record ends at {moment[-1] * 1e9:.3f} ns, before the last step")
    input_edges = divider.crossings(moment, vin, 0.0)
    op_edges = divider.crossings(moment, vop, 0.0)
    cnt_edges = divider.crossings(moment, cnt, vdd / 2)
    div_edges = divider.crossings(moment, div, vdd / 2)

    # stray edges of the supply ramp
    first = plan["settle"] - 0.5 * plan["modulus"] / plan["steps"][0][2]
    used = div_edges[div_edges > first]
    needed = len(plan["steps"]) + 1
    if used.size < needed:
        raise MeasureError(f"{used.size} div edges after {first * 1e9:.3f} ns, {needed} needed")

    causes = divider.causes(input_edges, op_edges, cnt_edges, used)
    middles = 0.5 * (input_edges[causes[:-1]] + input_edges[causes[1:]])
    return assign(middles, np.diff(causes), plan)


def misses(steps, modulus):
    return sum(count != modulus for step in steps for count in step["counts"])


def time_steps(freqs):
    return tuple(1 / (points * max(freqs)) for points in POINTS_PER_CYCLE)


def sweep_run(setup, folder, modulus, freqs, amp, state, temp=None):
    """One run at a static modulus through the staircase, and its counts by step."""
    plan = staircase(freqs, modulus)
    generated = {
        divider.MODULI_FILE: divider.bit_sources({"first": modulus, "writes": []}),
        divider.CLAMPS_FILE: divider.clamps_text(state, setup.vdd),
        DRIVE_FILE: drive_source(plan["points"]),
    }
    params = {"amp": f"{amp:.4g}", "rtank": divider.RTANK, "tstop": f"{plan['stop']:.6g}"}
    run = divider.stepped_run(DECK, folder, setup, params, temp, generated, time_steps(freqs))
    return analyse(run.table(DATA_FILE), plan, setup.vdd)


def drive_amplitude(setup, folder, jobs):
    """Half the loaded tank's least swing, from the same runs as the blocks bench's."""
    loaded = vco_measure.loaded_check(setup, Path(folder) / "vco_loaded", jobs)
    return loaded["loaded_tank_swing_min_v"] / 2


def parallel(pool, work):
    """{key: result} of (key, function, arguments) jobs; the first failure cancels the rest."""
    futures = {key: pool.submit(function, *arguments) for key, function, arguments in work}
    try:
        return {key: future.result() for key, future in futures.items()}
    except BaseException:
        for future in futures.values():
            future.cancel()
        raise


def sweep(setup, folder, amp, jobs, temps=TEMPS, moduli=MODULI, freqs=None):
    """Every modulus at every temperature, one run each: {(temp, modulus): steps}."""
    folder = Path(folder)
    freqs = freqs or frequencies()
    own = float(setup.temp)

    def given(temp):
        return None if float(temp) == own else float(temp)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        states = parallel(pool, [(temp, warm.warm_state,
                                  (setup, folder / f"t{temp:g}", divider.VMID, given(temp)))
                                 for temp in temps])
        return parallel(pool, [((temp, modulus), sweep_run,
                                (setup, folder / f"t{temp:g}" / f"n{modulus}", modulus, freqs, amp,
                                 states[temp], given(temp)))
                               for temp in temps for modulus in moduli])


def run_line(temp, modulus, steps):
    worst = " ".join(str(step["worst"]) for step in steps)
    missed = [f"{step['freq'] / 1e9:.2f}" for step in steps
              if any(count != modulus for count in step["counts"])]
    periods = sum(len(step["counts"]) for step in steps)
    return (f"divider sweep {temp:g} C n{modulus}: {periods} periods, worst count by step {worst}, "
            + (f"missed at {', '.join(missed)} GHz" if missed else "no miss"))


def figures(runs, amp, freqs):
    if not runs:
        raise MeasureError("no runs")
    missed = sum(misses(steps, modulus) for (_, modulus), steps in runs.items())
    step = freqs[1] - freqs[0] if len(freqs) > 1 else STEP_HZ
    return {
        "sweep_miss_periods": missed,
        "sweep_count_ok": 1 if missed == 0 else 0,
        "sweep_runs": len(runs),
        "sweep_periods": sum(len(item["counts"]) for steps in runs.values() for item in steps),
        "sweep_drive_amp_v": amp,
        "sweep_fmin_ghz": min(freqs) / 1e9,
        "sweep_fmax_ghz": max(freqs) / 1e9,
        "sweep_step_mhz": step / 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Divider counts with the input stepped in frequency.")
    parser.add_argument("--corner", help="corner of the limits file (default: signoff's)")
    parser.add_argument("--out", help="run folder (default build/divider/CORNER)")
    parser.add_argument("--temps", default=",".join(f"{temp:g}" for temp in TEMPS),
                        help="comma list in C, as --temps=-40,125")
    parser.add_argument("--moduli", default="16-24", help="first-last or a comma list")
    parser.add_argument("--freqs", help="FIRST:LAST:STEP in GHz (default 1.95:2.10:0.01)")
    parser.add_argument("--amp", type=float, help="tank swing a side, V peak; skips the loaded runs")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "runs"
    else:
        if not args.corner:
            parser.error("--corner is needed outside signoff")
        folder = Path(args.out) if args.out else spice.ROOT / "build" / "divider" / args.corner
    try:
        temps = [float(item) for item in args.temps.split(",")]
        moduli = parse_moduli(args.moduli)
        freqs = parse_frequencies(args.freqs) if args.freqs else frequencies()
    except ValueError as error:
        parser.error(str(error))
    jobs = args.jobs or benches.workers()
    start = time.monotonic()

    try:
        setup = spice.Setup.from_environment(args.corner, CELLS)
        with spice.Stage(f"divider {setup.corner}"):
            amp = args.amp if args.amp is not None else drive_amplitude(setup, folder, jobs)
            runs = sweep(setup, folder, amp, jobs, temps, moduli, freqs)
        found = figures(runs, amp, freqs)
    except (MeasureError, vco_measure.MeasureError, spice.SimulationError) as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1

    for (temp, modulus), steps in sorted(runs.items()):
        print(run_line(temp, modulus, steps))
    benches.finish("divider", setup.corner, folder, found, start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
