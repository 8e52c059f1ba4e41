"""The logic command bench: the cocotb cases around the plant at each corner, and the reset test."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from convclock import benches, spice
from convclock import filter as loop_filter
from convclock import loop as loop_model
from convclock.measure import bankstep
from convclock.measure import pump as pump_measure
from convclock.measure import vco as vco_measure

ROOT = spice.ROOT
RTL = ROOT / "rtl"
BENCH_DIR = ROOT / "tests" / "logic"
LOCKWIN_DECK = "bench/lockwin.sp"
WINCMP_DECK = "bench/wincmp.sp"
CORNERS = ("tt", "ss", "ff")
WORDS = (19.5, 19.6, 20.0, 20.25, 20.5)
FULL_CORNER = "tt"

PUMP_SWEEP = (1.5, 1.7)

# The plant's rails lie where the pump's net pull toward a rail has fallen to half its value
# at the window centre. Past that knee the pull fades within about 0.1 V, so vtune all but
# stops there whatever the detector's duty.
REACH_SHARE = 0.5
REACH_SPANS = (1.0, 2.2)
REACH_FILES = ("pump_reach_up.txt", "pump_reach_down.txt")
REACH_CUT = r"^\* gate high must leave only the bleed.*?^wrdata pump_compliance\.txt [^\n]*\n"
REACH_SWEEPS = f"""* net pull toward each rail, the bleed included
let vd = v(vdd)[0]
set vdv = $&vd
alter vupl dc = $lvv
dc vout {REACH_SPANS[1]:g} $vdv 0.05
alter vupl dc = 0
let reach_up = i(vout)*1e6
wrdata {REACH_FILES[0]} v(out) reach_up
alter vdnl dc = $lvv
dc vout 0 {REACH_SPANS[0]:g} 0.05
alter vdnl dc = 0
let reach_down = -i(vout)*1e6
wrdata {REACH_FILES[1]} v(out) reach_down
"""
PRESET_DECK = "bench/pump_preset.sp"
PRESET_CELLS = ["bias", "lvshift", "cp", "lf"]
PRESET_FILE = "pump_preset.txt"
# The preset's runs: from 0 V and from the pump's top with the bias up from the operating
# point, and from 0 V with the bias enabled at ton as the sequencer does it.
PRESET_RUNS = {
    "rise": {"en0": "{vdd}", "ton": "0.1u", "pre0": 0, "tpre": "0.2u", "vtop": 0},
    "fall": {"en0": "{vdd}", "ton": "0.1u", "pre0": 0, "tpre": "0.2u", "vtop": "{vdd}"},
    "power_on": {"en0": 0, "ton": "0.2u", "pre0": "{vdd}", "tpre": "0.1u", "vtop": 0},
}
PRESET_START_S = 0.2e-6
# With the bias off at the operating point the filter floats, and the solver leaves it at
# about 1.1 V. We hold its nodes at 0 V for the operating point, as after a power-down.
POWER_ON_IC = ".ic v(out)=0 v(vtune)=0 v(xlf.n1)=0 v(xlf.n3)=0\n"
PATH_STEP_US = 0.01
# A restart from lock: the bias up, the gate and the preset high from the operating point, and
# the filter held at the level for it, so the drive starts at time zero from a filter at rest.
PRESET_LOCK_RUN = {"en0": "{vdd}", "ton": "0.1u", "pre0": "{vdd}", "tpre": "0.1u", "vtop": 0}
PRESET_LOCK_LEVELS = (0.0, 3.3)
# a start within 50 mV of vmid never crosses the settling points, so those lines go
PRESET_SETTLE_LINES = (r"^meas tran t_50 .*\n", r"^meas tran t_30 .*\n", r"^let settle50 .*\n",
                       r"^let settle30 .*\n", r"^echo \"preset_settle_50mv_us .*\n",
                       r"^echo \"preset_settle_30mv_us .*\n")

# tuning staircases on the VCO bench's circuit: start-up, then one count window a level.
# The bench runs one level a run, so the segment after a step is only used by staircase tests.
TUNE_START_S = 14e-9
TUNE_COUNT_S = 12e-9
TUNE_SEGMENT_S = 44e-9
TUNE_MIN_CYCLES = 20
TUNE_ENDS = (0.8, 2.4)

# loop settling: the model's answer to a small reference frequency step
SETTLE_STEP_HZ = 1e6
SETTLE_WARMUP = 600
SETTLE_CYCLES = 400

# case settings
DRIFT_MHZ = 30.0
DRIFT_US = 40.0
# the drift from the case's own lock takes vtune this far past hi on the picked band's curve,
# at the drift case's rate
DRIFT_PAST_HI_V = 0.2
OUTSIDE_ABOVE_WORD = 22.5
# below every band at ff, whose covered range starts highest
OUTSIDE_BELOW_WORD = {"ff": 19.0}
# Band 7 makes 2000 MHz at 1.85 V at tt and band 6 at 1.16 V, and the search picks either.
# We override to band 7 because it is the pick of case lock_20 in the last CI run and its lock
# point lies nearer the preset's level.
OVERRIDE_WORD = 20.0
OVERRIDE_BAND = 7

# cases that fail today, each with its reason; they still count as failures
LISTED_MISSES = {
    "end_band15_tt": "its word 18.360 (band 15 at tt 80 mV above lo's clear point) lies below 19.0, which the "
                     "register block refuses because the modulator's n = -3 would wrap the modulus; the search "
                     "then runs for the reset word 20.0 while the plant aims at 1836 MHz, and the loop never locks",
}

SIGNOFF_KEYS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")


class LogicBenchError(RuntimeError):
    pass


def finite(figures, name, source):
    if name not in figures:
        raise LogicBenchError(f"{source}: no figure '{name}'")
    value = figures[name]
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LogicBenchError(f"{source}: '{name}' is not a finite number: {value!r}")
    return float(value)


def thresholds(figures, source=WINCMP_DECK):
    """Comparator trip points from the wincmp bench, in the plant's order."""
    if finite(figures, "logic_ok", source) != 1:
        raise LogicBenchError(f"{source}: the comparators' outputs are wrong (logic_ok 0)")
    values = {name: finite(figures, name, source)
              for name in ("lo_set_v", "lo_clear_v", "hi_set_v", "hi_clear_v")}
    if not values["lo_set_v"] <= values["lo_clear_v"] < values["hi_clear_v"] <= values["hi_set_v"]:
        raise LogicBenchError(f"{source}: thresholds out of order {values}")
    return values


def window(figures, source=LOCKWIN_DECK):
    low = finite(figures, "window_lo_ns", source)
    high = finite(figures, "window_hi_ns", source)
    if not low < high:
        raise LogicBenchError(f"{source}: window {low} to {high} ns is empty")
    return [low, high]


def parse_window_option(text):
    parts = text.split(",")
    try:
        low, high = (float(part) for part in parts)
    except ValueError as error:
        raise LogicBenchError(f"--window-ns wants LOW,HIGH in ns, got '{text}'") from error
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise LogicBenchError(f"--window-ns {text} is not an interval")
    return [low, high]


def reset_count(output):
    """The reset test's count of unknown output bits; exactly one such line must be printed."""
    found = re.findall(r"^reset_unknown_outputs = (\d+)\s*$", output, re.M)
    if len(found) != 1:
        raise LogicBenchError(f"reset test printed {len(found)} result lines")
    return int(found[0])


def tally(results_by_corner, expected):
    """failures and cases over every corner; a case that never reported is a failure."""
    failures, cases, failed = 0, 0, []
    for corner, names in expected.items():
        results = results_by_corner.get(corner, {})
        for name in names:
            cases += 1
            entry = results.get(name)
            if not isinstance(entry, dict) or entry.get("pass") is not True:
                failures += 1
                reason = entry.get("reason", "no verdict") if isinstance(entry, dict) else "no result"
                failed.append((name, reason))
    return failures, cases, failed


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise LogicBenchError(f"no SystemVerilog in {RTL}")
    return sources


def run_reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "reset_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(vvp),
                               *map(str, rtl_sources()), str(BENCH_DIR / "reset_tb.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicBenchError(f"iverilog on the reset test: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=600)
    (folder / "reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicBenchError(f"vvp on the reset test: exit {done.returncode}")
    return reset_count(done.stdout)


def preset_settling(figures, source=PRESET_DECK):
    """Level (V) that the preset holds vtune at, and the time constant (us) of its last approach.

    The deck times when vtune stays within 50 and 30 mV of vmid, which for the rise is 50 and
    30 mV below it, and vtune ends preset_error_mv off vmid, so those two points lie 50 and
    30 mV plus that error from the end level.
    """
    vmid = finite(figures, "preset_vmid_v", source)
    error = finite(figures, "preset_error_mv", source) * 1e-3
    t50 = finite(figures, "preset_settle_50mv_us", source)
    t30 = finite(figures, "preset_settle_30mv_us", source)
    far, near = 0.05 + error, 0.03 + error
    if not near > 0:
        raise LogicBenchError(f"{source}: vtune ends {error * 1e3:.1f} mV off vmid, past the 30 mV point")
    if not 0 < t50 < t30:
        raise LogicBenchError(f"{source}: settling times {t50} and {t30} us out of order")
    return {"preset_v": vmid + error, "preset_tau_us": (t30 - t50) / math.log(far / near)}


def power_on_deck(text):
    """The preset deck with the loop filter at 0 V for its operating point."""
    found = re.findall(r"^\.tran .*$", text, re.M)
    if len(found) != 1:
        raise LogicBenchError(f"{PRESET_DECK}: want one .tran line, found {len(found)}")
    return text.replace(found[0] + "\n", POWER_ON_IC + found[0] + "\n")


def lock_start_deck(text, level):
    """The preset deck for a restart from lock: every filter node at level for the operating
    point, and no settling measures."""
    if not PRESET_LOCK_LEVELS[0] <= level <= PRESET_LOCK_LEVELS[1]:
        raise LogicBenchError(f"a restart from {level} V lies outside {PRESET_LOCK_LEVELS} V")
    for pattern in PRESET_SETTLE_LINES:
        text, count = re.subn(pattern, "", text, flags=re.M)
        if count != 1:
            raise LogicBenchError(f"{PRESET_DECK}: want one line matching {pattern!r}, found {count}")
    text, count = re.subn(r"^(wrdata pump_preset\.txt .*\n)", r"\1rusage time\n", text, flags=re.M)
    if count != 1:
        raise LogicBenchError(f"{PRESET_DECK}: want one wrdata line for {PRESET_FILE}, found {count}")
    start = POWER_ON_IC.replace("=0", f"={level:.2f}")
    return power_on_deck(text).replace(POWER_ON_IC, start)


def lock_start_path(setup, folder, level):
    """vtune's path from a filter at rest at level (V), run once a level in its own folder."""
    key = f"{level:.2f}"
    deck = folder / "decks" / f"pump_preset_lock_{key}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(lock_start_deck((ROOT / PRESET_DECK).read_text(), level))
    result = spice.run(deck, folder / f"lock_{key}", setup, PRESET_LOCK_RUN)
    path = preset_path(result.table(PRESET_FILE), start_s=0.0)
    if abs(path[1][0] - level) > 0.005:
        raise LogicBenchError(f"{deck.name}: vtune starts at {path[1][0]} V, not {key} V")
    return path, result


def preset_path(rows, start_s=PRESET_START_S, step_us=PATH_STEP_US):
    """vtune (V) on an even grid from the drive's start, from the preset deck's wrdata rows."""
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 3:
        raise LogicBenchError(f"{PRESET_FILE}: want 2 columns and 3 or more rows, got shape {table.shape}")
    time_s, vtune = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(table)) and np.all(np.diff(time_s) > 0)):
        raise LogicBenchError(f"{PRESET_FILE}: non-finite values or time not rising")
    if not time_s[0] <= start_s < time_s[-1]:
        raise LogicBenchError(f"{PRESET_FILE}: the run does not hold the drive's start at {start_s * 1e6:g} us")
    grid = np.arange(0.0, (time_s[-1] - start_s) * 1e6 + 1e-9, step_us)
    return [[round(float(value), 4) for value in grid],
            [round(float(value), 5) for value in np.interp(start_s + grid * 1e-6, time_s, vtune)]]


def preset_runs(corner, folder):
    """The preset's level and time constant from its rise, and its three paths."""
    setup = corner_setup(corner, PRESET_CELLS)
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / PRESET_DECK).read_text()
    power_on = folder / "pump_preset_power_on.sp"
    power_on.write_text(power_on_deck(text))
    figures, paths = {}, {}
    for name, params in PRESET_RUNS.items():
        deck = power_on if name == "power_on" else PRESET_DECK
        result = spice.run(deck, folder / name, setup, params)
        if name == "rise":
            figures.update(preset_settling(result.figures))
        paths[name] = preset_path(result.table(PRESET_FILE))
    ends = {name: path[1][-1] for name, path in paths.items()}
    if max(ends.values()) - min(ends.values()) > 0.005:
        raise LogicBenchError(f"{PRESET_DECK}: the preset's runs end apart {ends}")
    if paths["fall"][1][0] <= figures["preset_v"] or max(paths["rise"][1][0], paths["power_on"][1][0]) > 0.05:
        raise LogicBenchError(f"{PRESET_DECK}: the runs start at {paths['rise'][1][0]}, "
                              f"{paths['power_on'][1][0]} and {paths['fall'][1][0]} V")
    figures["preset_paths"] = paths
    return figures


def settle_time(time, response, band=math.exp(-1)):
    """Time after which a unit step response stays within band of 1, interpolated."""
    time = np.asarray(time, dtype=float)
    miss = np.abs(1 - np.asarray(response, dtype=float)) - band
    if time.size < 2 or time.shape != miss.shape or not np.all(np.isfinite(miss)):
        raise LogicBenchError("settle_time wants equal finite arrays")
    outside = np.nonzero(miss > 0)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise LogicBenchError("the response does not settle within the record")
    t0, t1, m0, m1 = time[last], time[last + 1], miss[last], miss[last + 1]
    return float(t0 + m0 * (t1 - t0) / (m0 - m1))


def loop_settling_us(icp, ibleed, kvco_hz, n, network):
    """Settling time constant (us) of vtune after a small step of the reference frequency.

    The model loop is run from lock, the reference period shortens by SETTLE_STEP_HZ over
    the VCO frequency, and vtune's move is normalised to its final value. We take the time
    after which it stays within 1/e of that, which is the time constant of a first-order
    settling and covers the type-II loop's overshoot.
    """
    loop = loop_model.Loop(icp=icp, ibleed=ibleed, kvco=kvco_hz, n=n, lf=network)
    share = SETTLE_STEP_HZ / loop.f_vco
    cycle = np.arange(SETTLE_WARMUP + SETTLE_CYCLES)
    shift = np.where(cycle >= SETTLE_WARMUP, -(cycle - SETTLE_WARMUP) * loop.t_ref * share, 0.0)
    t_ref, _, vtune, slipped = loop_model.simulate(loop, shift)
    if slipped or len(t_ref) < cycle.size:
        raise LogicBenchError("loop settling: the model slipped a cycle")
    before = float(np.mean(vtune[SETTLE_WARMUP - 100:SETTLE_WARMUP]))
    response = (vtune[SETTLE_WARMUP:] - before) / (SETTLE_STEP_HZ / kvco_hz)
    time = t_ref[SETTLE_WARMUP:] - t_ref[SETTLE_WARMUP]
    return settle_time(time, response) * 1e6


def staircase_deck(levels, text):
    """The VCO tuning deck with its vtune staircase at `levels`.

    Level k is counted over the last tcount before tfirst + tcount + k tseg, so the first
    level needs only the oscillator's start-up ahead of its count.
    """
    if not levels or any(not math.isfinite(level) for level in levels):
        raise LogicBenchError(f"staircase levels {levels!r}")
    points = [f"0 {levels[0]:.4f}", f"{{tfirst+tcount}} {levels[0]:.4f}"]
    for k, level in enumerate(levels[1:], 1):
        points.append(f"{{tfirst+tcount+{k - 1}*tseg+1n}} {level:.4f}")
        points.append(f"{{tfirst+tcount+{k}*tseg}} {level:.4f}")
    source = "Vtune tunesrc 0 PWL(" + "\n+ ".join(points) + ")"
    changes = (
        (r"^Vtune tunesrc 0 PWL\([^)]*\)[ \t]*$", source),
        (r"^\.param tstop=\{tfirst\+5\*tseg\}[ \t]*$",
         f".param tstop={{tfirst+tcount+{len(levels) - 1}*tseg}}\n.csparam tcount={{tcount}}"),
        (r"^let tlast = tfirst \+ 4\*tseg[ \t]*$", "let tlast = tstop - tcount"),
    )
    for pattern, replacement in changes:
        text, count = re.subn(pattern, lambda match: replacement, text, flags=re.M)
        if count != 1:
            raise LogicBenchError(f"{vco_measure.TUNE_DECK}: '{pattern}' matched {count} times")
    return text


def staircase_params(band):
    return {"band": band, "tfirst": f"{TUNE_START_S * 1e9:g}n", "tseg": f"{TUNE_SEGMENT_S * 1e9:g}n",
            "tcount": f"{TUNE_COUNT_S * 1e9:g}n"}


def staircase_curve(rows, levels):
    """Frequency (MHz) at each level of a staircase run from its wrdata rows.

    The rows are time, differential tank voltage, time, vtune. The mean vtune of each count
    window must sit at its level, which catches a wrong or unsettled staircase.
    """
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 4:
        raise LogicBenchError(f"tank table must have 4 columns, got shape {table.shape}")
    time, tank, vtune = table[:, 0], table[:, 1], table[:, 3]
    ends = TUNE_START_S + TUNE_COUNT_S + TUNE_SEGMENT_S * np.arange(len(levels))
    if time[-1] < ends[-1] - 1e-12:
        raise LogicBenchError(f"waveform ends at {time[-1] * 1e9:.1f} ns, before the last level")
    try:
        freq = vco_measure.segment_frequencies(time, tank, ends, TUNE_COUNT_S, TUNE_MIN_CYCLES) / 1e6
    except vco_measure.MeasureError as error:
        raise LogicBenchError(f"staircase: {error}") from error
    for end, level in zip(ends, levels):
        held = float(np.mean(vtune[(time > end - TUNE_COUNT_S) & (time <= end)]))
        if abs(held - level) > vco_measure.VTUNE_TOLERANCE:
            raise LogicBenchError(f"vtune held {held:.3f} V, not the level {level} V")
    return np.asarray(levels, dtype=float), freq


def corner_setup(corner, cells):
    entry = spice.corner(corner)
    return spice.Setup(corner, spice.header_text(corner), spice.netlist_text(cells), float(entry["temp"]),
                       float(entry["vdd"]), dict(entry.get("params", {})))


def dc_pump_deck(text, low=PUMP_SWEEP[0], high=PUMP_SWEEP[1]):
    """The pump bench's three current sweeps over low..high around the window centre, and its
    pull toward each rail, without the gate checks and the pulse transient.

    The plant needs the currents at the centre and the pump's reach. With the rail-to-rail
    sweeps of all three currents the deck took 119 s at ss against 31 s for these, so we sweep
    only up near the top and down near the bottom, where the deck's output current is the net
    pull (the bleed included).
    """
    sweep, point = "dc vout 0.55 2.65 0.05", "[21]"
    found = re.findall(r"^tran .*$", text, re.M)
    if len(found) != 1 or text.count("\n.endc\n") != 1 or text.count(sweep) != 3 or text.count(point) != 3:
        raise LogicBenchError(f"{pump_measure.PUMP_DECK}: want three '{sweep}' sweeps read at {point}, "
                              "and one tran line before one .endc")
    head, rest = text.split(found[0] + "\n", 1)
    text = head + rest[rest.index(".endc\n"):]
    text, count = re.subn(REACH_CUT, lambda match: REACH_SWEEPS, text, flags=re.M | re.S)
    if count != 1:
        raise LogicBenchError(f"{pump_measure.PUMP_DECK}: the gate checks and the rail-to-rail sweeps "
                              f"matched {count} times, not once")
    steps = round((pump_measure.CENTRE - low) / 0.05)
    if not math.isclose(low + steps * 0.05, pump_measure.CENTRE) or high <= pump_measure.CENTRE:
        raise LogicBenchError(f"pump sweep {low}..{high} V does not hold the centre on its 50 mV grid")
    return text.replace(sweep, f"dc vout {low:g} {high:g} 0.05").replace(point, f"[{steps}]")


def reach_rail(volts, pull, reference, toward):
    """Output voltage where the pump's net pull toward a rail falls to REACH_SHARE of its value
    at the window centre, interpolated from the side nearer the centre.

    toward is "top" for the pull-up sweep and "bottom" for the pull-down sweep.
    """
    try:
        volts, pull = (np.asarray(part, dtype=float) for part in (volts, pull))
    except (TypeError, ValueError) as error:
        raise LogicBenchError(f"pump reach toward the {toward}: garbled sweep") from error
    if volts.ndim != 1 or volts.shape != pull.shape or volts.size < 3 or \
            not (np.all(np.isfinite(volts)) and np.all(np.isfinite(pull))) or np.any(np.diff(volts) <= 0):
        raise LogicBenchError(f"pump reach toward the {toward}: want equal finite lists, voltage rising")
    if not (math.isfinite(reference) and reference > 0):
        raise LogicBenchError(f"pump reach toward the {toward}: pull of {reference} at the centre")
    if toward == "bottom":
        volts, pull = volts[::-1], pull[::-1]
    elif toward != "top":
        raise LogicBenchError(f"pump reach toward '{toward}'")
    level = REACH_SHARE * reference
    if pull[0] < level:
        raise LogicBenchError(f"pump reach toward the {toward}: the pull is under {REACH_SHARE:.0%} of its "
                              f"centre value already at {volts[0]:.2f} V")
    weak = np.nonzero(pull < level)[0]
    if weak.size == 0:
        raise LogicBenchError(f"pump reach toward the {toward}: the pull stays over {REACH_SHARE:.0%} of its "
                              f"centre value to {volts[-1]:.2f} V")
    k = weak[0]
    return float(volts[k - 1] + (level - pull[k - 1]) * (volts[k] - volts[k - 1]) / (pull[k] - pull[k - 1]))


def pump_rails(up_rows, down_rows, figures):
    """The plant's rails (V) from the pull sweeps and the centre currents."""
    rails = []
    for rows, toward, reference in (
            (down_rows, "bottom", figures["icp_dn_ua"] + figures["ibleed_ua"]),
            (up_rows, "top", figures["icp_up_ua"] - figures["ibleed_ua"])):
        table = np.asarray(rows, dtype=float)
        if table.ndim != 2 or table.shape[1] != 3:
            raise LogicBenchError(f"pump reach toward the {toward}: want 3 columns, got shape {table.shape}")
        rails.append(reach_rail(table[:, 1], table[:, 2], reference, toward))
    return rails


def pump_currents(corner, folder):
    """Up and bleed currents at the window centre, the bleed offset and the pump's rails."""
    folder.mkdir(parents=True, exist_ok=True)
    pump_measure.check_r1_copy()
    deck = folder / "pump_dc.sp"
    deck.write_text(dc_pump_deck((ROOT / pump_measure.PUMP_DECK).read_text()))
    result = spice.run(deck, folder / "run", corner_setup(corner, pump_measure.PUMP_CELLS))
    try:
        figures = pump_measure.sweep_figures(result.table(pump_measure.SWEEP_FILE), low=PUMP_SWEEP[0],
                                             high=PUMP_SWEEP[1])
    except pump_measure.MeasureError as error:
        raise LogicBenchError(f"pump bench: {error}") from error
    figures["offset_ns"] = pump_measure.offset_ns(figures["ibleed_ua"], figures["icp_up_ua"])
    echoed = finite(result.figures, "offset_ns", "pump bench")
    if not math.isclose(echoed, figures["offset_ns"], rel_tol=1e-4):
        raise LogicBenchError(f"pump bench: offset {echoed} ns printed, {figures['offset_ns']} ns from its sweep")
    figures["rails_v"] = pump_rails(result.table(REACH_FILES[0]), result.table(REACH_FILES[1]), figures)
    return figures


def bank_steps(record):
    """Each direction's fraction of the step against time (us) from the bank-step bench's entry."""
    steps = {}
    for direction in bankstep.DIRECTIONS:
        wave = record.get(direction) if isinstance(record, dict) else None
        if not isinstance(wave, dict) or "time_us" not in wave or "fraction" not in wave:
            raise LogicBenchError(f"bank step: no {direction} wave")
        time_us, fraction = (np.asarray(wave[key], dtype=float) for key in ("time_us", "fraction"))
        if time_us.ndim != 1 or time_us.shape != fraction.shape or time_us.size < 3 or \
                not (np.all(np.isfinite(time_us)) and np.all(np.isfinite(fraction))) or \
                time_us[0] != 0 or np.any(np.diff(time_us) <= 0):
            raise LogicBenchError(f"bank step {direction}: want equal finite lists, time rising from 0")
        if abs(fraction[0]) > bankstep.SETTLED or abs(fraction[-1] - 1) > 2 * bankstep.SETTLED:
            raise LogicBenchError(f"bank step {direction}: runs from {fraction[0]:.3f} to {fraction[-1]:.3f}")
        steps[direction] = [time_us.tolist(), fraction.tolist()]
    return steps


def path_settled_us(path, level, band):
    """Time (us) from which a preset path stays within band of level, interpolated."""
    time_us, vtune = (np.asarray(part, dtype=float) for part in path)
    outside = np.nonzero(np.abs(vtune - level) > band)[0]
    if outside.size == 0:
        return float(time_us[0])
    k = outside[-1]
    if k == time_us.size - 1:
        raise LogicBenchError(f"preset path not within {band * 1e3:g} mV of {level:.4f} V when it ends")
    edge = level + band if vtune[k] > level else level - band
    return float(time_us[k] + (edge - vtune[k]) / (vtune[k + 1] - vtune[k]) * (time_us[k + 1] - time_us[k]))


def step_time_us(step, share):
    """First time (us) at which a bank step's fraction reaches share, interpolated."""
    time_us, fraction = (np.asarray(part, dtype=float) for part in step)
    reached = np.nonzero(fraction >= share)[0]
    if reached.size == 0:
        raise LogicBenchError(f"bank step never reaches {share:.0%}")
    k = reached[0]
    if k == 0:
        return float(time_us[0])
    return float(np.interp(share, fraction[k - 1:k + 1], time_us[k - 1:k + 1]))


def analog_figures(corner, folder, window_ns):
    """Comparator thresholds, phase window, bleed offset, preset and model loop at the corner."""
    wincmp = spice.run(WINCMP_DECK, folder / "wincmp", corner_setup(corner, ["wincmp"]))
    figures = {"thresholds": thresholds(wincmp.figures)}
    setup = corner_setup(corner, None)
    try:
        fitted, bank_figures, _ = bankstep.measure(setup, folder / "bank", jobs=1, temps=(setup.temp,))
    except ValueError as error:
        raise LogicBenchError(f"bank step: {error}") from error
    figures["bank_steps"] = bank_steps(fitted[f"{setup.temp:g}"])
    # its CPU figure counts the other corner's runs too when corners run side by side
    figures["bank_figures"] = {name: value for name, value in bank_figures.items() if name != "bank_cpu_s"}
    figures["corner_temp_c"] = setup.temp
    if window_ns is None:
        # every listed cell, since the deck drives the lockwin cell from the PFD
        lockwin = spice.run(LOCKWIN_DECK, folder / "lockwin", corner_setup(corner, None))
        figures["window_ns"] = window(lockwin.figures)
    else:
        figures["window_ns"] = window_ns
    pump = pump_currents(corner, folder / "pump")
    figures["offset_ns"] = finite(pump, "offset_ns", "pump bench")
    figures["rails_v"] = pump["rails_v"]
    figures.update(preset_runs(corner, folder / "preset"))
    # the model loop: measured pump currents, the filter cell at the corner and Cvco
    network = loop_filter.at_corner(corner_setup(corner, None), folder / "lf").network
    cin = vco_measure.input_capacitance(corner_setup(corner, vco_measure.CELLS), folder / "vco_cin")
    cin_levels = [0.8, 1.2, 1.6, 2.0, 2.4]
    figures["loop"] = {
        "icp_a": finite(pump, "icp_up_ua", "pump bench") * 1e-6,
        "ibleed_a": finite(pump, "ibleed_ua", "pump bench") * 1e-6,
        "filter": network.record(),
        "cvco_levels": cin_levels,
        "cvco_f": [finite(cin, f"vtune_cap_ff_{round(level * 10)}", "vco_cin") * 1e-15 for level in cin_levels],
    }
    return figures


def case_names(corner, full, words=WORDS):
    names = [f"lock_{w:g}_{corner}" for w in words]
    if full:
        names += [f"{name}_{corner}" for name in (
            "outside_above", "end_band0", "end_band15", "word_step_small", "word_step_large", "word_walk",
            "word_refused", "drift", "loss_relock", "reset_in_search", "band_override")]
    names.append(f"drift_from_lock_{corner}")
    if corner in OUTSIDE_BELOW_WORD:
        names.append(f"outside_below_{corner}")
    return names


def case_settings(corner):
    return {
        "corner": corner,
        "words": list(WORDS),
        "full": corner == FULL_CORNER,
        "outside_above_word": OUTSIDE_ABOVE_WORD,
        "outside_below_word": OUTSIDE_BELOW_WORD.get(corner),
        "drift_mhz": DRIFT_MHZ,
        "drift_us": DRIFT_US,
        "drift_past_hi_v": DRIFT_PAST_HI_V,
        "override_word": OVERRIDE_WORD,
        "override_band": OVERRIDE_BAND,
    }


def run_cases(corner, folder, analog, build):
    """The cocotb cases at one corner; the VCO bands are tuned as the logic selects them."""
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    config = {
        **case_settings(corner),
        "tune_folder": str(folder / "vco"),
        "tune_decks": write_staircases(folder / "decks", analog["preset_v"], analog["rails_v"]),
        "tune_record": str(folder / "bands.jsonl"),
        "lock_folder": str(folder / "preset_lock"),
        "lock_record": str(folder / "preset_lock.jsonl"),
        "settling_record": str(folder / "settling.jsonl"),
        "results": str(folder / "results.json"),
        **analog,
    }
    (folder / "config.json").write_text(json.dumps(config, indent=1))
    # the runner hands the simulator our own sys.path as PYTHONPATH
    for path in (str(BENCH_DIR), str(ROOT / "model")):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    runner.test(test_module="logic_cases", hdl_toplevel="logic_tb", hdl_toplevel_lang="verilog", build_dir=build,
                test_dir=folder,
                results_xml=str(folder / "results.xml"), log_file=folder / "cocotb.log",
                extra_env={"CONVCLOCK_LOGIC_CONFIG": str(folder / "config.json"),
                           "PDK_ROOT": os.environ.get("PDK_ROOT", "")})
    path = folder / "results.json"
    if not path.is_file():
        raise LogicBenchError(f"{corner}: the cocotb cases wrote no results (see {folder / 'cocotb.log'})")
    return json.loads(path.read_text())


def write_staircases(folder, preset_v, rails_v):
    """One deck a level: the preset's level for the search, the window's ends for a band that
    the loop closes in, and the pump's rails for a band whose vtune goes beyond the window.
    Each level starts from the operating point, which is cheaper than a step and leaves no
    settling tail in the count."""
    bottom, top = (round(rail, 4) for rail in rails_v)
    if not bottom < TUNE_ENDS[0] < preset_v < TUNE_ENDS[1] < top:
        raise LogicBenchError(f"rails {bottom} and {top} V and preset {preset_v:.4f} V do not enclose "
                              f"the tuning levels {TUNE_ENDS}")
    folder.mkdir(parents=True, exist_ok=True)
    text = vco_measure.deck_text()
    decks = {}
    for kind, level in (("bottom", bottom), ("low", TUNE_ENDS[0]), ("preset", round(preset_v, 4)),
                        ("high", TUNE_ENDS[1]), ("top", top)):
        path = folder / f"vco_{kind}.sp"
        path.write_text(staircase_deck([level], text))
        decks[kind] = {"deck": str(path), "levels": [level]}
    return decks


def build_bench(build):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[*rtl_sources(), BENCH_DIR / "logic_tb.sv"], hdl_toplevel="logic_tb",
                 build_dir=build, build_args=["-g2012"], always=True, log_file=build / "build.log")


def read_records(path):
    if not path.is_file():
        return []
    return [json.loads(line) for line in path.read_text().splitlines() if line.strip()]


def bands_tuned(folder):
    return read_records(folder / "bands.jsonl")


def one_corner(corner, folder, window_ns, build):
    """Benches and cases of one corner, one ngspice run at a time."""
    with spice.Stage(f"logic {corner}: benches"):
        analog = analog_figures(corner, folder / corner, window_ns)
    # the cases write their own progress only to the corner's cocotb.log
    with spice.Stage(f"logic {corner}: cases"):
        results = run_cases(corner, folder / corner, analog, build)
    return results, bands_tuned(folder / corner)


def run_corners(corners, folder, window_ns, jobs, build):
    """Corners side by side, each with one ngspice run at a time."""
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(corners)))) as pool:
        futures = {corner: pool.submit(one_corner, corner, folder, window_ns, build) for corner in corners}
        done = {corner: future.result() for corner, future in futures.items()}
    return ({corner: done[corner][0] for corner in corners}, {corner: done[corner][1] for corner in corners})


def main(argv=None):
    parser = argparse.ArgumentParser(description="convclock logic bench")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--window-ns", help="LOW,HIGH: phase window given, not measured on the lockwin cell")
    parser.add_argument("--jobs", type=int, default=benches.workers())
    args = parser.parse_args(argv)

    # every corner's header is built here, whatever corner signoff names
    for key in SIGNOFF_KEYS:
        os.environ.pop(key, None)
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "logic"
    else:
        folder = ROOT / "build" / "logic"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    start = time.time()

    try:
        window_ns = parse_window_option(args.window_ns) if args.window_ns else None
        if window_ns is None and not (ROOT / LOCKWIN_DECK).is_file():
            raise LogicBenchError(f"{LOCKWIN_DECK} does not exist, so the lock detector's phase window "
                                  "can't be measured on the lockwin cell; --window-ns LOW,HIGH runs "
                                  "the cases with a given window instead")
        for tool in ("iverilog", "vvp", "ngspice"):
            if shutil.which(tool) is None:
                raise LogicBenchError(f"{tool} is not on PATH")
        corners = [c.strip() for c in args.corners.split(",") if c.strip()]
        for corner in corners:
            spice.corner(corner)

        unknown = run_reset_test(folder / "reset")
        build = folder / "sim_build"
        build_bench(build)
        expected = {corner: case_names(corner, corner == FULL_CORNER) for corner in corners}
        results, tuned = run_corners(corners, folder, window_ns, args.jobs, build)
    except (LogicBenchError, spice.SimulationError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    failures, cases, failed = tally(results, expected)
    for name, reason in failed:
        listed = LISTED_MISSES.get(name)
        print(f"# failed {name}: {reason}" + (f" (listed miss: {listed})" if listed else ""))
    for corner in corners:
        for kind in ("preset", "low", "high", "bottom", "top"):
            bands = sorted(entry["band"] for entry in tuned[corner] if entry["kind"] == kind)
            print(f"# {corner}: bands tuned at the {kind} level {bands}")
        for entry in sorted(tuned[corner], key=lambda entry: (entry["kind"], entry["band"])):
            if entry["kind"] in ("bottom", "top"):
                print(f"# {corner}: band {entry['band']} at the {entry['kind']} rail {entry['levels'][0]:.3f} V: "
                      f"{entry['freq_mhz'][0]:.3f} MHz")
        for entry in read_records(folder / corner / "preset_lock.jsonl"):
            print(f"# {corner}: preset from lock at {entry['level_v']:.2f} V ends at {entry['end_v']:.4f} V, "
                  f"within 50 mV of the level from {entry['within_50mv_us']:.2f} us")
        for name, result in sorted(results[corner].items()):
            for path, level in result.get("joins", []):
                print(f"# {corner}: {name} joined the preset's {path} path at {level:.4f} V")
        analog = json.loads((folder / corner / "config.json").read_text())
        settling = sorted({entry["tau_us"] for entry in read_records(folder / corner / "settling.jsonl")})
        steps = analog["bank_steps"]
        print(f"# {corner}: bank step at {analog['corner_temp_c']:g} C, 10 and 90 % at "
              + ", ".join(f"{step_time_us(steps[d], 0.1):.1f} and {step_time_us(steps[d], 0.9):.1f} us {d}"
                          for d in bankstep.DIRECTIONS))
        print(f"# {corner}: rails {analog['rails_v'][0]:.3f} and {analog['rails_v'][1]:.3f} V; preset paths end "
              + ", ".join(f"{path[1][-1]:.4f} V {name}" for name, path in analog["preset_paths"].items())
              + "; within 50 mV of the level from "
              + ", ".join(f"{path_settled_us(path, analog['preset_v'], 0.05):.2f} us {name}"
                          for name, path in analog["preset_paths"].items()))
        print(f"# {corner}: preset to {analog['preset_v']:.4f} V with {analog['preset_tau_us']:.3f} us, "
              f"loop settling {settling[0]:.3f} to {settling[-1]:.3f} us" if settling else
              f"# {corner}: preset to {analog['preset_v']:.4f} V with {analog['preset_tau_us']:.3f} us")
    (folder / "figures.json").write_text(json.dumps(
        {"results": results, "tuned": tuned, "failures": failures, "cases": cases,
         "reset_unknown_outputs": unknown}, indent=1))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    if window_ns is not None:
        print(f"# phase window {window_ns} ns given on the command line, not measured on the lockwin cell")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"logic_cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"logic_wall_s = {time.time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
