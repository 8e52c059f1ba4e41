"""Bank driver: the thermometer code at every band, and unit 7's gate through the 7 to 8 step."""

import math
from pathlib import Path

import numpy as np

from convclock import spice

CODES_DECK = "bench/bankdrv.sp"
RAMP_DECK = "bench/bankdrv_ramp.sp"
CELLS = ["bankdrv"]
CELL_FILE = "cells/bankdrv.spice"
UNITS = 15
BITS = ("b0", "b1", "b2", "b3")
CODE_SIGNALS = BITS + ("slow",) + tuple(f"u{k}" for k in range(UNITS))
FAST_SIGNALS = CODE_SIGNALS + ("vdd_drv", "xdrv.nbias", "xdrv.pbias")
RAMP_SIGNALS = ("b3", "u6", "u7", "u8")
CODES_TEMP = -40.0
REFERENCE_PERIOD = 10e-9

# a unit is right within 10 % of vdd of its rail; settled within 5 %; a ramp is over within 1 %
# of its own swing
LEVEL_BAND = 0.10
SETTLE_BAND = 0.05
SWING_BAND = 0.01
# samples this long before a code change show the code that is ending
SAMPLE_BEFORE = 10e-9
# the switch's turn-on region with its bank nodes at vss
TURN_ON = (0.5, 1.2)
# The fast paths hand over to the slow slope below 0.6 V rising and above 1.0 V falling at
# every corner, so the slope is read between these levels.
SLOPE_RANGE = (0.7, 0.9)


class MeasureError(ValueError):
    pass


def read_table(path, names):
    """Time and named traces from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no wave file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    header = lines[0].split()
    expected = ["time"] + [f"v({name})" for name in names]
    if [item.lower() for item in header] != expected:
        raise MeasureError(f"{path}: columns {header}, expected {expected}")
    try:
        table = np.array([[float(item) for item in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: a row is not numbers") from error
    if table.ndim != 2 or table.shape[1] != len(expected):
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: nan or inf in the waves")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: table[:, i + 1] for i, name in enumerate(names)}


def check_supply(traces, names, vdd):
    """The stimulus must swing to the corner's vdd, or every threshold below is off."""
    top = max(float(np.max(traces[name])) for name in names)
    if abs(top - vdd) > 0.02 * vdd:
        raise MeasureError(f"inputs reach {top:.3f} V, the corner's vdd is {vdd:.3f} V")


def band_trace(traces, vdd):
    """The band that the bits b3 .. b0 give at each sample."""
    return sum((traces[bit] > vdd / 2).astype(int) << i for i, bit in enumerate(BITS))


def segments(time, band):
    """(start, end, band) of each stretch of one code. The first starts at the run's start."""
    changes = np.nonzero(np.diff(band) != 0)[0] + 1
    starts = [time[0]]
    codes = [int(band[0])]
    for index in changes:
        # bits cross at slightly different times; a code that lasts under 5 ns is an edge
        if time[index] - starts[-1] < 5e-9 and len(starts) > 1:
            codes[-1] = int(band[index])
            continue
        starts.append(time[index])
        codes.append(int(band[index]))
    ends = starts[1:] + [time[-1]]
    return [(start, end, code) for start, end, code in zip(starts, ends, codes)]


def expected_units(band):
    return np.arange(UNITS) < band


def code_check(time, traces, vdd):
    """Every unit against the thermometer code near the end of each code's stretch.

    Returns the count of wrong (code, unit) pairs and the codes seen with slow low and with
    slow high. A stretch shorter than twice the sampling lead is skipped.
    """
    errors = 0
    seen = {False: set(), True: set()}
    wrong = []
    for start, end, code in segments(time, band_trace(traces, vdd)):
        if end - start < 2 * SAMPLE_BEFORE:
            continue
        at = end - SAMPLE_BEFORE
        slow = float(np.interp(at, time, traces["slow"])) > vdd / 2
        seen[slow].add(code)
        for unit, high in enumerate(expected_units(code)):
            level = float(np.interp(at, time, traces[f"u{unit}"]))
            target = vdd if high else 0.0
            if abs(level - target) > LEVEL_BAND * vdd:
                errors += 1
                wrong.append((code, unit, level))
    return errors, seen, wrong


def settle_time(time, trace, final, band):
    """Last entry of the trace into final +- band, measured from time[0].

    A trace that is outside the band at its last sample has not settled and raises.
    """
    deviation = np.abs(trace - final)
    outside = np.nonzero(deviation > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == trace.size - 1:
        raise MeasureError("the trace is still outside its settling band at the end")
    d0, d1 = deviation[last], deviation[last + 1]
    fraction = (d0 - band) / (d0 - d1)
    return float(time[last] + fraction * (time[last + 1] - time[last]) - time[0])


def fast_settling(time, traces, vdd):
    """Worst time, over every code change with slow low, for all units to settle within 5 %.

    Each stretch's settled levels are its thermometer code's rails, so a unit that ends
    wrong raises rather than settling to the wrong rail.
    """
    worst = None
    for start, end, code in segments(time, band_trace(traces, vdd))[1:]:
        inside = (time >= start) & (time <= end)
        if np.interp(start, time, traces["slow"]) > vdd / 2:
            continue
        for unit, high in enumerate(expected_units(code)):
            settled = settle_time(time[inside], traces[f"u{unit}"][inside],
                                  vdd if high else 0.0, SETTLE_BAND * vdd)
            worst = settled if worst is None else max(worst, settled)
    if worst is None:
        raise MeasureError("no code change with slow low")
    return worst


def bias_start(time, traces, vdd):
    """Time from the supply's start until both bias lines are within 5 % of their final levels.

    nbias is read from vss and pbias from the supply. A bias line that ends below 0.2 V from
    its rail means the reference never started.
    """
    supply = traces["vdd_drv"]
    if abs(supply[-1] - vdd) > 0.02 * vdd:
        raise MeasureError(f"the cell's supply ends at {supply[-1]:.3f} V, not {vdd:.3f} V")
    start = crossing(time, supply, 0.01 * vdd, True)
    worst = 0.0
    for name, trace in (("nbias", traces["xdrv.nbias"]), ("pbias", supply - traces["xdrv.pbias"])):
        final = float(np.mean(trace[-5:]))
        if final < 0.2:
            raise MeasureError(f"{name} ends {final:.3f} V from its rail: the reference did not start")
        worst = max(worst, settle_time(time, trace, final, SETTLE_BAND * final) + time[0] - start)
    return worst


def crossing(time, trace, level, rising):
    """First time the trace passes level in the given direction, interpolated."""
    above = trace >= level if rising else trace <= level
    index = np.nonzero(above)[0]
    if index.size == 0:
        raise MeasureError(f"the gate never passes {level:.3f} V")
    first = index[0]
    if first == 0:
        return float(time[0])
    v0, v1 = trace[first - 1], trace[first]
    return float(time[first - 1] + (level - v0) / (v1 - v0) * (time[first] - time[first - 1]))


def split_ramp(time, traces, vdd):
    """Unit 7's gate from each code change: "in" from 7 to 8 (b3 rising), "out" from 8 to 7.

    Time zero is b3's crossing of vdd/2. The run must hold exactly one step each way.
    """
    b3 = traces["b3"] > vdd / 2
    rises = np.nonzero(~b3[:-1] & b3[1:])[0]
    falls = np.nonzero(b3[:-1] & ~b3[1:])[0]
    if rises.size != 1 or falls.size != 1 or not falls[0] > rises[0]:
        raise MeasureError("the ramp run needs one 7 to 8 step and then one 8 to 7 step")
    t_in = crossing(time[rises[0]:], traces["b3"][rises[0]:], vdd / 2, True)
    t_out = crossing(time[falls[0]:], traces["b3"][falls[0]:], vdd / 2, False)
    gate = traces["u7"]
    ramps = {}
    for name, begin, stop in (("in", t_in, t_out), ("out", t_out, time[-1])):
        inside = (time > begin) & (time <= stop)
        before = float(np.interp(begin, time, gate))
        ramps[name] = (np.concatenate(([0.0], time[inside] - begin)),
                       np.concatenate(([before], gate[inside])))
    for unit, high in (("u6", True), ("u8", False)):
        target = vdd if high else 0.0
        if np.max(np.abs(traces[unit] - target)) > LEVEL_BAND * vdd:
            raise MeasureError(f"{unit} left its rail while unit 7 moved")
    return ramps


def ramp_figures(time, gate, rising, vdd):
    """10 to 90 %, full swing to within 1 %, slow slope, turn-on passage and reach of one gate step.

    time starts at the code change. The reach is the time until the gate enters the turn-on
    region (0.5 V rising, 1.2 V falling), which the fast paths shorten. The slope is the slow
    one, read inside the turn-on region. The step must go the given way by most of vdd and be
    settled at the end of the record.
    """
    start, final = float(gate[0]), float(np.mean(gate[-5:]))
    swing = final - start
    if (swing > 0) != rising or abs(swing) < 0.8 * vdd:
        direction = "rise" if rising else "fall"
        raise MeasureError(f"the gate moves {swing:+.3f} V, expected a {direction} near vdd")
    tail = time >= 0.9 * time[-1]
    if np.max(np.abs(gate[tail] - final)) > SWING_BAND * abs(swing):
        raise MeasureError("the gate is still moving at the end of the record")
    t10 = crossing(time, gate, start + 0.1 * swing, rising)
    t90 = crossing(time, gate, start + 0.9 * swing, rising)
    low, high = TURN_ON
    t_low = crossing(time, gate, low, rising)
    t_high = crossing(time, gate, high, rising)
    slope_low, slope_high = SLOPE_RANGE
    slope_time = abs(crossing(time, gate, slope_high, rising) - crossing(time, gate, slope_low, rising))
    return {
        "10_90_us": (t90 - t10) * 1e6,
        "swing_us": settle_time(time, gate, final, SWING_BAND * abs(swing)) * 1e6,
        "slope_mv_per_us": (slope_high - slope_low) / slope_time * 1e-3,
        "turn_on_us": abs(t_high - t_low) * 1e6,
        "reach_us": (t_low if rising else t_high) * 1e6,
    }


def netlist(setup):
    """The setup's cells, with the driver added from its file while the list lacks it."""
    if ".subckt bankdrv" in setup.netlist.lower():
        return setup.netlist
    path = spice.ROOT / CELL_FILE
    if not path.is_file():
        raise MeasureError(f"no bankdrv cell at {path}")
    return setup.netlist + "\n" + path.read_text()


def prepared(setup):
    return spice.Setup(setup.corner, setup.header, netlist(setup), setup.temp, setup.vdd,
                       dict(setup.params))


def codes(setup, folder, temp=CODES_TEMP):
    """All 16 codes with slow low and then slow high, and the worst settling with slow low."""
    result = spice.run(CODES_DECK, folder, prepared(setup), temp=temp)
    vdd = setup.vdd
    time, traces = read_table(Path(folder) / "bankdrv_codes.txt", CODE_SIGNALS)
    check_supply(traces, BITS, vdd)
    errors, seen, wrong = code_check(time, traces, vdd)
    for slow, visited in seen.items():
        if visited != set(range(16)):
            missing = sorted(set(range(16)) - visited)
            raise MeasureError(f"slow {'high' if slow else 'low'}: codes {missing} not run")
    for name in ("bank_code_errors", "bank_code_strobes"):
        if name not in result.figures:
            raise MeasureError(f"the deck printed no '{name}'")
    if round(result.figures["bank_code_strobes"]) != 32:
        raise MeasureError(f"the deck strobed {result.figures['bank_code_strobes']:g} codes, not 32")
    if round(result.figures["bank_code_errors"]) != errors:
        raise MeasureError(f"code errors: deck {result.figures['bank_code_errors']:g}, "
                           f"waveforms {errors}")
    fast_time, fast = read_table(Path(folder) / "bankdrv_fast.txt", FAST_SIGNALS)
    check_supply(fast, BITS, vdd)
    return {
        "bank_code_errors": errors,
        "bank_settle_fast_ns": fast_settling(fast_time, fast, vdd) * 1e9,
        "bankdrv_bias_start_ns": bias_start(fast_time, fast, vdd) * 1e9,
        "wrong": wrong,
    }


def temp_tag(temp):
    return f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"


def gate_ramps(setup, folder, temps=(-40.0, 125.0), jobs=2):
    """Unit 7's gate from the 7 to 8 ("in") and 8 to 7 ("out") code changes, one run a temperature.

    Returns {temp: {"in": (time_s, gate_v), "out": (time_s, gate_v), "figures": {...}}}, time
    zero at the code change. The figures hold each direction's 10 to 90 % time, full swing to
    within 1 %, slope, turn-on passage and reach, and the cell's static supply current.
    """
    run_setup = prepared(setup)
    jobs_list = [(temp, {"deck": RAMP_DECK, "folder": Path(folder) / f"ramp_{temp_tag(temp)}",
                         "setup": run_setup, "temp": temp}) for temp in temps]
    results = spice.run_many(jobs_list, workers=max(1, min(jobs, len(jobs_list))))
    ramps = {}
    for temp in temps:
        result = results[temp]
        time, traces = read_table(result.folder / "bankdrv_ramp.txt", RAMP_SIGNALS)
        check_supply(traces, ("b3",), setup.vdd)
        steps = split_ramp(time, traces, setup.vdd)
        figures = {}
        for name, rising in (("in", True), ("out", False)):
            for key, value in ramp_figures(*steps[name], rising, setup.vdd).items():
                figures[f"gate_{name}_{key}"] = value
        if "bankdrv_supply_ua" not in result.figures:
            raise MeasureError(f"{result.folder}: the deck printed no bankdrv_supply_ua")
        supply = result.figures["bankdrv_supply_ua"]
        if not 0 < supply < 1000:
            raise MeasureError(f"supply {supply:g} uA: sign or wiring wrong")
        figures["bankdrv_supply_ua"] = supply
        ramps[temp] = {"in": steps["in"], "out": steps["out"], "figures": figures}
    return ramps


def summary(ramps):
    """The fastest 10 to 90 % and turn-on passage, the longest swing and reach over temperatures and ways."""
    every = [entry["figures"] for entry in ramps.values()]
    longest = max(max(f["gate_in_swing_us"], f["gate_out_swing_us"]) for f in every)
    return {
        "gate_reach_max_us": max(max(f["gate_in_reach_us"], f["gate_out_reach_us"]) for f in every),
        "gate_10_90_min_us": min(min(f["gate_in_10_90_us"], f["gate_out_10_90_us"]) for f in every),
        "gate_turn_on_min_us": min(min(f["gate_in_turn_on_us"], f["gate_out_turn_on_us"])
                                   for f in every),
        "gate_swing_max_us": longest,
        "gate_swing_max_cycles": math.ceil(longest * 1e-6 / REFERENCE_PERIOD),
        "bankdrv_supply_max_ua": max(f["bankdrv_supply_ua"] for f in every),
    }


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Bank driver bench at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--temps", type=float, nargs="+", default=[-40.0, 125.0])
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--no-codes", action="store_true", help="gate ramps only")
    parser.add_argument("--no-ramps", action="store_true", help="codes only")
    args = parser.parse_args(argv)
    if args.no_codes and args.no_ramps:
        parser.error("nothing to run")
    setup = spice.Setup.from_environment(args.corner, cells=CELLS)
    figures = {}
    if not args.no_codes:
        found = codes(setup, Path(args.out) / "codes")
        for code, unit, level in found.pop("wrong"):
            print(f"# code {code}: unit {unit} at {level:.3f} V")
        figures.update(found)
    if not args.no_ramps:
        ramps = gate_ramps(setup, args.out, tuple(args.temps), args.jobs)
        for temp, entry in ramps.items():
            for name, value in entry["figures"].items():
                figures[f"{name}_{temp_tag(temp)}"] = value
        figures.update(summary(ramps))
    for name in sorted(figures):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
