"""Prescaler alone: the highest clock at which it counts every modulus, from bench/divide.sp."""

import argparse
import math
import os
import resource
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from convclock import spice
from convclock import warm
from convclock.measure import divider
from convclock.measure import vco

DECK = "bench/divide.sp"
LIMITS = spice.ROOT / "signoff" / "prescaler.limits.toml"
DATA_FILE = "divide.txt"
COLUMNS = ("time", "vin", "vop", "cnt", "idd")
MODULI_FILE = "moduli.spice"
CLAMPS_FILE = "clamps.spice"

# The drawn block comes from signoff's netlist. The bench's own circuit (bias cell, load and the
# oscillator that measures the swing) is read from the schematics the models configuration lists,
# because a cell without layout in the bench's cell list would keep the row on the schematic.
FIXTURES = ["bias", "lvshift", "cp", "cml2cmos", "cmos_div23", "vco_core", "coil", "cml_buf"]

# The row asks for 2.5 GHz and the VCO tops out near 2.27 GHz, so the grid steps by 0.25 GHz
# to show the margin. Seven runs of about a minute each make two rounds on four workers.
GRID_GHZ = (2.0, 2.25, 2.5, 2.75, 3.0, 3.25, 3.5)
# (mi, p1, p0, modulus); mi low must hold the pair at 4 whatever the bits say
# In the divider, mi is cell 3's modulus output and moves while the pair counts. The last
# setting toggles it every TOGGLE_CYCLES input cycles, so its edges fall at every phase of
# the pair's count, and with p1 p0 = 00 the pair must still divide by 4.
TOGGLE = "toggle"
TOGGLE_CYCLES = 5
SETTINGS = ((1, 0, 0, 4), (1, 0, 1, 5), (1, 1, 0, 6), (1, 1, 1, 7), (0, 1, 1, 4), (TOGGLE, 0, 0, 4))
SETTLE_PERIODS = 2
COUNT_PERIODS = 4
SPARE_CYCLES = 4
BIT_EDGE = 50e-12
# The swing falls with the band's capacitance, so the slowest band gives the least. Within band
# 15 it is flat to about 1 % from 0.6 to 1.2 V and least near the window's low edge, 0.8 V
# (0.2771 V at ss 125 C, 0.2790 V at 0.6 V). Band 0 at 2.4 V bounds it from above. Band 0 at
# 0.6 V, always 30 % or more above band 15, is left out because its operating point is the
# one the loaded deck most often loses.
SWING_POINTS = ((0, 2.4), (15, 0.6), (15, 0.8), (15, 2.4))
# The swing is taken at both temperature ends at the corner's process and supply, while the
# divider runs stay at the corner's own temperature.
SWING_TEMPS = vco.TEMPS

# Bias lines are let go once the supply is up, and the first modulus is held until then.
CLAMP = 6e-9
STEPS_PER_CYCLE = 60
# the divider bench's step at 2.3 GHz, where the bias cell's start-up sense found its steps
STEP_MAX = 7e-12
# a run that stops on its step is made once more this much finer
STEP_RETRY = 0.85


class MeasureError(ValueError):
    pass


def workers():
    count = os.environ.get("CONVCLOCK_JOBS")
    if count:
        return max(1, int(count))
    return max(1, (os.cpu_count() or 2) // 2)


# corner and circuit

def corner_entry(name):
    with open(LIMITS, "rb") as handle:
        table = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    if name not in table:
        raise spice.SimulationError(f"unknown corner '{name}', {LIMITS.name} has {sorted(table)}")
    return table[name]


def setup_for(corner_name=None):
    """Models and cells of one corner: signoff's header and netlist when it runs the bench,
    else the limits file's corner and the prescaler as the other benches take it (extracted,
    or its schematic with CONVCLOCK_SCHEMATIC=1). The fixtures come from their schematics."""
    fixtures = spice.netlist_text(FIXTURES)
    if os.environ.get("SIGNOFF_HEADER"):
        name = os.environ["SIGNOFF_CORNER"]
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        block = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        return spice.Setup(name, header, block + "\n" + fixtures, float(os.environ["SIGNOFF_TEMP"]),
                           float(os.environ["SIGNOFF_VDD"]), dict(corner_entry(name).get("params", {})))
    if corner_name is None:
        raise spice.SimulationError("no corner given and no SIGNOFF_HEADER in the environment")
    entry = corner_entry(corner_name)
    block = spice.netlist_text(["prescaler"])
    return spice.Setup(corner_name, spice.entry_header(entry), block + "\n" + fixtures,
                       float(entry["temp"]), float(entry["vdd"]), dict(entry.get("params", {})))


# drive

def swing_jobs(setup, folder, points=SWING_POINTS, temps=SWING_TEMPS):
    """One tuning run a (temp, band, vtune). Each run gets a deck of its own, because a run
    whose operating point fails writes its KLU retry beside its deck, and two runs at the same
    level would write the same file at once."""
    jobs = []
    for temp in temps:
        for band, level in points:
            name = f"t{temp:g}-b{band}-v{round(level * 1000)}"
            deck = vco.write_level_decks(Path(folder) / "decks" / name, [level], loaded=True)[level]
            jobs.append(((temp, band, level), dict(deck=deck, folder=Path(folder) / name, setup=setup,
                                                   params=vco.level_params(band), temp=temp)))
    return jobs


def least_of(swings):
    """The least of {(temp, band, vtune): tank swing}, as (swing a side in V peak, its key)."""
    if not swings:
        raise MeasureError("no tuning runs")
    for key, swing in swings.items():
        if not (math.isfinite(swing) and swing > 0):
            raise MeasureError(f"no swing at {key}: {swing!r}")
    point = min(swings, key=swings.get)
    return swings[point] / 2, point


def least_swing(results):
    """The least tank swing a side (V peak) over {(temp, band, vtune): run}, and where it is."""
    if not results:
        raise MeasureError("no tuning runs")
    swings = {}
    for (temp, band, level), result in results.items():
        frequency = vco.level_frequency(result.table(vco.WAVE_FILE), level)
        swing = result["tank_swing_v"]
        if not (math.isfinite(swing) and swing > 0 and frequency > 0):
            raise MeasureError(f"band {band} at {level} V, {temp:g} C: no oscillation to measure")
        swings[(temp, band, level)] = swing
    return least_of(swings)


# stimulus

def schedule(fin, settings=SETTINGS, start=CLAMP, settle=SETTLE_PERIODS, count=COUNT_PERIODS):
    """When each setting begins, the window whose periods are counted, and the stop time.

    Each setting holds settle + count + 1 of its periods, and the window is all but the first
    settle periods. The first setting holds `start` longer, for the supply ramp and the clamps.
    """
    if not fin > 0 or settle < 1 or count < 1 or not settings:
        raise MeasureError("a positive frequency, settle and count, and one setting or more")
    begins, windows, moment = [], [], 0.0
    for index, (_, _, _, modulus) in enumerate(settings):
        hold = (settle + count + 1) * modulus / fin + (start if index == 0 else 0.0)
        begins.append(moment)
        moment += hold
        windows.append((moment - (count + 1) * modulus / fin, moment))
    return {"fin": fin, "settings": list(settings), "begins": begins, "windows": windows,
            "stop": moment + SPARE_CYCLES / fin}


def bit_sources(plan, edge=BIT_EDGE):
    """PWL sources for p0, p1 and mi in the 3.3 V domain."""
    lines = ["* bits, one setting after another"]
    ends = list(plan["begins"][1:]) + [plan["stop"]]
    for name, column in (("p0", 2), ("p1", 1), ("mi", 0)):
        points, level = [], None
        for begin, end, setting in zip(plan["begins"], ends, plan["settings"]):
            if setting[column] == TOGGLE:
                moments = np.arange(begin, end - edge, TOGGLE_CYCLES / plan["fin"])
                wanted = [(moment, None) for moment in moments]
            else:
                wanted = [(begin, setting[column])]
            for moment, value in wanted:
                value = (1 - (level or 0)) if value is None else value
                if level is None:
                    points.append(f"0 {{vdd*{value}}}")
                elif value != level:
                    points.append(f"{moment:.6g} {{vdd*{level}}} {moment + edge:.6g} {{vdd*{value}}}")
                level = value
        lines.append(f"v{name} {name}s 0 pwl(" + " ".join(points) + ")")
    return "\n".join(lines) + "\n"


# analysis

def causes(edges, moments):
    """Index of the latest of `edges` at or before each moment, -1 where there is none."""
    return np.searchsorted(edges, moments, side="right") - 1


def period_counts(input_edges, output_edges, start, stop, through=()):
    """Input cycles in each output period whose input edges lie inside start..stop.

    Each output edge is followed back through the stages in `through` to the input edge that
    started it. Each stage is faster than its own period, so the latest earlier edge is the
    cause. Edges are chosen and counted by their causes, so a stage whose delay spans input
    cycles, or drifts after a change, moves no cycle between periods or out of the window.
    An edge with no cause, as the supply ramp can leave, is dropped.
    """
    input_edges = np.asarray(input_edges, dtype=float)
    moments = np.asarray(output_edges, dtype=float)
    if not start < stop:
        raise MeasureError("the window must have start before stop")
    for stage in [*through, input_edges]:
        stage = np.asarray(stage, dtype=float)
        index = causes(stage, moments)
        moments = stage[index[index >= 0]]
    chosen = moments[(moments >= start) & (moments <= stop)]
    return np.diff(causes(input_edges, chosen)).astype(int).tolist()


def holds(counts, modulus, count=COUNT_PERIODS):
    return len(counts) >= count and all(value == modulus for value in counts)


def analyse(rows, plan, vdd):
    """Counts at op and at the CMOS output for every setting of one run, and the current."""
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(COLUMNS):
        raise MeasureError(f"expected {len(COLUMNS)} columns ({' '.join(COLUMNS)})")
    time_, vin, vop, cnt, idd = table.T
    if time_[-1] < plan["stop"] * (1 - 1e-6):
        raise MeasureError(f"the record ends at {time_[-1] * 1e9:.2f} ns, before {plan['stop'] * 1e9:.2f} ns")
    input_edges = divider.crossings(time_, vin, 0.0)
    op_edges = divider.crossings(time_, vop, 0.0)
    cnt_edges = divider.crossings(time_, cnt, vdd / 2)
    cycles = (time_[-1] - time_[0]) * plan["fin"]
    if abs(input_edges.size - cycles) > 2:
        raise MeasureError(f"{input_edges.size} input edges in {cycles:.1f} cycles")
    results = []
    for (mi, p1, p0, modulus), (start, stop) in zip(plan["settings"], plan["windows"]):
        at_op = period_counts(input_edges, op_edges, start, stop)
        at_cmos = period_counts(input_edges, cnt_edges, start, stop, through=[op_edges])
        results.append({
            "setting": (mi, p1, p0),
            "modulus": modulus,
            "op": at_op,
            "cmos": at_cmos,
            "op_ok": holds(at_op, modulus),
            "cmos_ok": holds(at_cmos, modulus),
            "current": divider.average(time_, idd, start, stop),
        })
    return results


def highest_passing(grid, passed):
    """Highest grid frequency that passes with every lower one passing too, or 0.0 when the
    lowest fails. `passed` maps each grid frequency to a flag."""
    grid = sorted(float(value) for value in grid)
    if not grid:
        raise MeasureError("empty frequency grid")
    missing = [value for value in grid if value not in passed]
    if missing:
        raise MeasureError(f"no result at {missing}")
    best = 0.0
    for value in grid:
        if not passed[value]:
            break
        best = value
    return best


# runs

def frequency_run(setup, folder, fin, amp, state, rtank=divider.RTANK):
    plan = schedule(fin)
    generated = {
        MODULI_FILE: bit_sources(plan),
        CLAMPS_FILE: "\n".join(warm.clamp_lines(state, setup.vdd, "", CLAMP, warm.BIAS_NODES)) + "\n",
    }
    step = min(STEP_MAX, 1 / (STEPS_PER_CYCLE * fin))
    for attempt in range(2):
        params = {"fin": f"{fin:.6g}", "amp": f"{amp:.4g}", "rtank": rtank, "tstep": f"{step:.3g}",
                  "tstop": f"{plan['stop']:.9g}"}
        try:
            result = spice.run(DECK, folder, setup, params, generated=generated)
            break
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == 1:
                raise
            print(f"divide: {folder} stopped on its step at {step * 1e12:.2f} ps, run again finer")
            step *= STEP_RETRY
    return {"fin": fin, "step": step, "results": analyse(result.table(DATA_FILE), plan, setup.vdd),
            "seconds": vco.analysis_seconds(result.log)}


def sweep(setup, folder, jobs, grid=GRID_GHZ):
    """The least swing from the corner's tuning runs, then one run a grid frequency at it."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        state_job = pool.submit(warm.warm_state, setup, folder, divider.VMID)
        swing_runs = {key: pool.submit(vco.level_run, **kwargs)
                      for key, kwargs in swing_jobs(setup, folder / "swing")}
        amp, where = least_swing({key: job.result() for key, job in swing_runs.items()})
        state = state_job.result()
        temp, band, level = where
        print(f"divide: least tank swing {2 * amp:.4f} V peak to peak a side, band {band} at {level} V, "
              f"{temp:g} C")
        runs = {value: pool.submit(frequency_run, setup, folder / f"f{round(value * 1000)}", value * 1e9,
                                   amp, state)
                for value in grid}
        runs = {value: job.result() for value, job in runs.items()}
    return figures(runs, amp, where), runs


def figures(runs, amp, where):
    temp, band, level = where
    op_pass = {value: all(item["op_ok"] for item in run["results"]) for value, run in runs.items()}
    cmos_pass = {value: all(item["cmos_ok"] for item in run["results"]) for value, run in runs.items()}
    currents = [item["current"] for run in runs.values() for item in run["results"]]
    if not currents or not all(math.isfinite(value) for value in currents):
        raise MeasureError("no finite supply current")
    out = {
        "fmax_ghz": highest_passing(runs, op_pass),
        "cmos_fmax_ghz": highest_passing(runs, cmos_pass),
        "drive_amp_v": amp,
        "drive_band": band,
        "drive_vtune_v": level,
        "drive_temp_c": temp,
        "prescaler_current_ma": max(currents) * 1e3,
    }
    for value in sorted(runs):
        out[f"count_ok_{round(value * 1000)}mhz"] = int(op_pass[value])
        out[f"cmos_count_ok_{round(value * 1000)}mhz"] = int(cmos_pass[value])
    return out


def report(runs):
    for value, run in sorted(runs.items()):
        for item in run["results"]:
            mi, p1, p0 = item["setting"]
            print(f"divide {value:.2f} GHz mi {mi} p {p1}{p0} n{item['modulus']}: op {item['op']} "
                  f"cmos {item['cmos']} current {item['current'] * 1e3:.3f} mA")
        print(f"divide {value:.2f} GHz: step {run['step'] * 1e12:.2f} ps, analysis {run['seconds']:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prescaler fmax over its moduli at the tank's least swing.")
    parser.add_argument("--corner", help="corner of the limits file (default: signoff's)")
    parser.add_argument("--jobs", type=int)
    parser.add_argument("--grid", help="comma-separated clock frequencies in GHz")
    parser.add_argument("--out", help="run folder (default build/divide/CORNER)")
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "runs"
    elif args.corner:
        folder = Path(args.out) if args.out else spice.ROOT / "build" / "divide" / args.corner
    else:
        parser.error("--corner is needed outside signoff")
    grid = tuple(float(item) for item in args.grid.split(",")) if args.grid else GRID_GHZ
    start = time.time()
    try:
        setup = setup_for(args.corner)
        found, runs = sweep(setup, folder, args.jobs or workers(), grid)
        report(runs)
        print(f"divide: prescaler counts to {found['fmax_ghz']:g} GHz, its CMOS output to "
              f"{found['cmos_fmax_ghz']:g} GHz")
        for name, value in found.items():
            if not math.isfinite(value):
                raise MeasureError(f"figure {name} is not finite")
            print(f"{name} = {value:.6g}")
    except (spice.SimulationError, MeasureError, divider.MeasureError, vco.MeasureError) as error:
        print(f"divide: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"divide_cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"divide_wall_s = {time.time() - start:.1f}")
    print(f"divide at {setup.corner}: runs in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
