"""VCO tuning: frequency per tuning step, band figures, and the all-band sweep."""

import dataclasses
import json
import math
import re
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from convclock import spice

TUNE_DECK = "bench/vco_tune.sp"
CIN_DECK = "bench/vco_cin.sp"
CELLS = ["vco_core", "coil", "cml_buf", "prescaler", "bias", "cml2cmos"]
WAVE_FILE = "tank.txt"

LEVELS = (0.6, 0.8, 1.2, 1.6, 2.0, 2.4)
WINDOW = (0.8, 2.4)
CENTRE = 1.6
TARGET_MHZ = (1950.0, 2050.0)
BANDS = 16
TEMPS = (-40.0, 125.0)

FIRST_S = 50e-9
SEGMENT_S = 42e-9
COUNT_S = 24e-9
MIN_CYCLES = 40
VTUNE_TOLERANCE = 0.03

# The sweep runs each level from its operating point, because the frequency settles within
# 6 ns of the kick there, while after a 0.4 V step in vtune it still creeps up by 0.3 to 0.6 MHz
# between 42 and 150 ns. The staircase and its timing stay for the loop and noise benches.
LEVEL_START_S = 8e-9
LEVEL_COUNT_S = 12e-9
LEVEL_MIN_CYCLES = 20


class MeasureError(ValueError):
    pass


def rising_crossings(time, signal):
    """Times where the signal crosses zero upwards, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 3:
        raise MeasureError("time and signal must be equal 1-D arrays of 3 or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    below = signal < 0
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def segment_frequencies(time, signal, ends, count, min_cycles=MIN_CYCLES):
    """Frequency in Hz over the last `count` seconds before each segment end."""
    edges = rising_crossings(time, signal)
    result = []
    for end in ends:
        inside = edges[(edges > end - count) & (edges <= end)]
        cycles = len(inside) - 1
        if cycles < min_cycles:
            raise MeasureError(f"{cycles} cycles before {end * 1e9:.1f} ns, want {min_cycles}")
        result.append(cycles / (inside[-1] - inside[0]))
    return np.array(result)


def segment_ends(levels=LEVELS, first=FIRST_S, segment=SEGMENT_S):
    return np.array([first + k * segment for k in range(len(levels))])


def tuning_curve(rows, levels=LEVELS, first=FIRST_S, segment=SEGMENT_S, count=COUNT_S):
    """Frequency (MHz) at each vtune level from the bench's wrdata rows.

    The rows are time, differential tank voltage, time, vtune. The vtune held at the end
    of each segment must sit at its level, which catches a wrong or unsettled staircase.
    """
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 4:
        raise MeasureError(f"tank table must have 4 columns, got shape {table.shape}")
    time, tank, vtune = table[:, 0], table[:, 1], table[:, 3]
    ends = segment_ends(levels, first, segment)
    if time[-1] < ends[-1] - 1e-12:
        raise MeasureError(f"waveform ends at {time[-1] * 1e9:.1f} ns, before the last segment")
    freq = segment_frequencies(time, tank, ends, count) / 1e6
    held = []
    for end in ends:
        window = (time > end - count) & (time <= end)
        held.append(float(np.mean(vtune[window])))
    held = np.array(held)
    miss = np.abs(held - np.asarray(levels))
    if np.max(miss) > VTUNE_TOLERANCE:
        raise MeasureError(f"vtune {held.round(3).tolist()} does not hold the levels {list(levels)}")
    return np.asarray(levels, dtype=float), freq


def frequency_at(levels, freq, vtune):
    levels = np.asarray(levels, dtype=float)
    if vtune < levels[0] - 1e-9 or vtune > levels[-1] + 1e-9:
        raise MeasureError(f"vtune {vtune} V lies outside the measured {levels[0]}..{levels[-1]} V")
    return float(np.interp(vtune, levels, freq))


def window_slopes(levels, freq, window=WINDOW):
    """MHz/V of each measured step that lies inside the window."""
    levels = np.asarray(levels, dtype=float)
    freq = np.asarray(freq, dtype=float)
    slopes = []
    for k in range(len(levels) - 1):
        if levels[k] >= window[0] - 1e-9 and levels[k + 1] <= window[1] + 1e-9:
            slopes.append((freq[k + 1] - freq[k]) / (levels[k + 1] - levels[k]))
    if not slopes:
        raise MeasureError("no measured step inside the window")
    return np.array(slopes)


def centre_kvco(levels, freq, centre=CENTRE, half=0.4):
    return (frequency_at(levels, freq, centre + half) - frequency_at(levels, freq, centre - half)) / (2 * half)


def end_margins(levels, freq, window=WINDOW, target=TARGET_MHZ):
    """One band's reach (MHz) below the target's low end and above its high end over the window."""
    low = frequency_at(levels, freq, window[0])
    high = frequency_at(levels, freq, window[1])
    if high <= low:
        raise MeasureError(f"frequency falls over the window, {low:.1f} to {high:.1f} MHz")
    return target[0] - low, high - target[1]


def covered_ends(spans, target=TARGET_MHZ):
    """Margins (MHz) of the covered range below the target's low end and above its high end.

    spans are (low, high) frequency intervals. The covered range is the merged interval that
    holds the target's middle, so a gap or a short range gives a negative margin.
    """
    if not spans:
        raise MeasureError("no band spans")
    intervals = sorted((min(a, b), max(a, b)) for a, b in spans)
    merged = [list(intervals[0])]
    for low, high in intervals[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    middle = 0.5 * (target[0] + target[1])
    for low, high in merged:
        if low <= middle <= high:
            return target[0] - low, high - target[1]
    half = -0.5 * (target[1] - target[0])
    return half, half


def covered_margin(spans, target=TARGET_MHZ):
    """Least margin (MHz) of the covered range beyond both target ends."""
    return min(covered_ends(spans, target))


def band_figures(curves, window=WINDOW, target=TARGET_MHZ):
    """Figures of one temperature from {band: (levels, freq_mhz)}, band 0 the fastest.

    Overlap is the shared window range of each adjacent pair in units of their centre step,
    least over pairs.
    """
    bands = sorted(curves)
    if bands != list(range(len(bands))) or len(bands) < 2:
        raise MeasureError(f"bands must run 0..n-1 with n >= 2, got {bands}")
    low = {b: frequency_at(*curves[b], window[0]) for b in bands}
    high = {b: frequency_at(*curves[b], window[1]) for b in bands}
    centre = {b: frequency_at(*curves[b], CENTRE) for b in bands}
    steps, overlaps = [], []
    for b in bands[:-1]:
        step = centre[b] - centre[b + 1]
        if step <= 0:
            raise MeasureError(f"band {b + 1} is not below band {b} at the window centre")
        steps.append(step)
        overlaps.append((high[b + 1] - low[b]) / step)
    kvco = {b: centre_kvco(*curves[b]) for b in bands}
    slopes = {b: window_slopes(*curves[b], window) for b in bands}
    margin_low, margin_high = covered_ends([(low[b], high[b]) for b in bands], target)
    return {
        "range_margin_mhz": min(margin_low, margin_high),
        "range_margin_low_mhz": margin_low,
        "range_margin_high_mhz": margin_high,
        "overlap_steps": float(min(overlaps)),
        "overlap_pair": int(np.argmin(overlaps)),
        "step_min_mhz": float(min(steps)),
        "step_max_mhz": float(max(steps)),
        "kvco_centre": {b: float(kvco[b]) for b in bands},
        "kvco_window_min": float(min(np.min(s) for s in slopes.values())),
        "kvco_window_max": float(max(np.max(s) for s in slopes.values())),
        "low_mhz": float(min(low.values())),
        "high_mhz": float(max(high.values())),
    }


def combine(per_temp):
    """The least range margin and overlap over temperatures, with where each occurs."""
    if not per_temp:
        raise MeasureError("no temperatures")
    margin_temp = min(per_temp, key=lambda t: per_temp[t]["range_margin_mhz"])
    low_temp = min(per_temp, key=lambda t: per_temp[t]["range_margin_low_mhz"])
    high_temp = min(per_temp, key=lambda t: per_temp[t]["range_margin_high_mhz"])
    overlap_temp = min(per_temp, key=lambda t: per_temp[t]["overlap_steps"])
    return {
        "vco_range_margin_mhz": per_temp[margin_temp]["range_margin_mhz"],
        "range_margin_temp": margin_temp,
        "range_margin_low_mhz": per_temp[low_temp]["range_margin_low_mhz"],
        "range_margin_low_temp": low_temp,
        "range_margin_high_mhz": per_temp[high_temp]["range_margin_high_mhz"],
        "range_margin_high_temp": high_temp,
        "band_overlap_steps": per_temp[overlap_temp]["overlap_steps"],
        "overlap_temp": overlap_temp,
        "kvco_window_min": min(f["kvco_window_min"] for f in per_temp.values()),
        "kvco_window_max": max(f["kvco_window_max"] for f in per_temp.values()),
    }


STRESS = {"vce": ("vce_peak_a_v", "vce_peak_b_v"), "vbc": ("vbc_peak_a_v", "vbc_peak_b_v")}


def pair_stress(runs):
    """Highest peak Vce and Vbc of the cross-coupled pair over {run key: figures}, with the run of each."""
    if not runs:
        raise MeasureError("no runs for the pair's stress")
    worst = {}
    for kind, names in STRESS.items():
        peaks = {}
        for key, figures in runs.items():
            values = []
            for name in names:
                value = figures.get(name)
                if value is None or not np.isfinite(value):
                    raise MeasureError(f"run {key}: no finite {name}")
                values.append(float(value))
            peaks[key] = max(values)
        key = max(peaks, key=peaks.get)
        worst[f"{kind}_peak_max_v"] = peaks[key]
        worst[f"{kind}_peak_run"] = key
    return worst


def analysis_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not found:
        raise MeasureError("no analysis time in the log")
    return float(found[-1])


LEVEL_CHANGES = (
    (r"^Vtune tunesrc 0 PWL\([^)]*\)[ \t]*$", "Vtune tunesrc 0 LEVEL", 1),
    (r"^\.param tstop=\{tfirst\+5\*tseg\}[ \t]*$", ".param tstop={tfirst}\n.csparam tcount={tcount}", 1),
    (r"^let tlast = tfirst \+ 4\*tseg[ \t]*$", "let tlast = tfirst - tcount", 1),
    (r"from=\$&tfirst to=\$&tstop", "from=$&tlast to=$&tstop", 4),
)


# The sweep's oscillator runs carry a stand-in for the prescaler and its converter, because
# with the extracted cell a level run takes 40 to 60 s instead of about 5 s. The loaded runs
# at the bounding points carry the cell itself and print the stand-in's error there.
STANDIN = """* stand-in for the prescaler's input, about its load at tt; the loaded runs carry the cell
Cpre_p tp 0 5f
Cpre_n tn 0 5f
Rpre_s ib_pre 0 8k
Rc2c_s ib_c2c 0 16k

* wire loads between the blocks, as the top level estimates them
Cw_tp tp 0 15f
Cw_tn tn 0 15f

"""
STANDIN_CHANGES = (
    (r"^\* prescaler held at divide by 4.*?^Cnext cnt 0 40f\n", STANDIN),
    (r"^meas tran pre_current [^\n]*\n", ""),
    (r"^meas tran pre_pp [^\n]*\n", ""),
    (r" v\(op\)(?= )", ""),
    (r"^let pre_ma [^\n]*\n", ""),
    (r"^echo \"pre_current_ma = [^\n]*\n", ""),
    (r"^echo \"pre_swing_v = [^\n]*\n", ""),
)

# (band, level): the top reach and the largest swing, the bottom reach, the least swing
LOADED_POINTS = ((0, 2.4), (15, 0.8), (15, 0.6))


def standin_deck(text):
    """The tuning deck with the stand-in in place of the prescaler and its converter."""
    for pattern, replacement in STANDIN_CHANGES:
        text, count = re.subn(pattern, lambda match: replacement, text, flags=re.M | re.S)
        if count != 1:
            raise MeasureError(f"{TUNE_DECK}: '{pattern}' matched {count} times, not 1")
    return text


def deck_text(loaded=False):
    text = (spice.ROOT / TUNE_DECK).read_text()
    return text if loaded else standin_deck(text)


def level_deck(text, level):
    """The tuning deck held at one vtune level, counted over the last tcount before tfirst.

    Every figure of the deck is then taken over the count alone.
    """
    if not math.isfinite(level):
        raise MeasureError(f"level {level!r}")
    for pattern, replacement, want in LEVEL_CHANGES:
        text, count = re.subn(pattern, lambda match: replacement.replace("LEVEL", f"{level:.4f}"), text,
                              flags=re.M)
        if count != want:
            raise MeasureError(f"{TUNE_DECK}: '{pattern}' matched {count} times, not {want}")
    return text


def level_frequency(rows, level, start=LEVEL_START_S, count=LEVEL_COUNT_S):
    """Frequency (MHz) of one level's run from its wrdata rows, with vtune checked at the level."""
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 4:
        raise MeasureError(f"tank table must have 4 columns, got shape {table.shape}")
    time, tank, vtune = table[:, 0], table[:, 1], table[:, 3]
    end = start + count
    if time[-1] < end - 1e-12:
        raise MeasureError(f"waveform ends at {time[-1] * 1e9:.1f} ns, before {end * 1e9:.1f} ns")
    freq = segment_frequencies(time, tank, [end], count, LEVEL_MIN_CYCLES)[0] / 1e6
    held = float(np.mean(vtune[(time > end - count) & (time <= end)]))
    if abs(held - level) > VTUNE_TOLERANCE:
        raise MeasureError(f"vtune held {held:.3f} V, not the level {level} V")
    return freq


def write_level_decks(folder, levels=LEVELS, loaded=False):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = deck_text(loaded)
    decks = {}
    for level in levels:
        path = folder / f"vco_level_{round(level * 1000)}.sp"
        path.write_text(level_deck(text, level))
        decks[level] = path
    return decks


def level_params(band):
    return {"band": band, "tfirst": f"{(LEVEL_START_S + LEVEL_COUNT_S) * 1e9:g}n", "tseg": "0",
            "tcount": f"{LEVEL_COUNT_S * 1e9:g}n"}


def level_folder(folder, temp, band, level):
    return run_folder(folder, temp, band) / f"v{round(level * 1000)}"


def band_result(folder, temp, band, levels=LEVELS):
    """One band's curve and figures at one temperature from its finished level runs.

    Currents come from the top level, as the staircase took them from its last level. The
    swings are the least over the levels, because the tank swings least at the bottom of the
    range, and the pair's peaks are the highest.
    """
    results = [finished_run(level_folder(folder, temp, band, level)) for level in levels]
    freq = np.array([level_frequency(result.table(WAVE_FILE), level) for result, level in zip(results, levels)])
    figures = dict(results[-1].figures)
    extremes = [(name, max) for names in STRESS.values() for name in names]
    extremes += [("tank_swing_v", min), ("buf_swing_v", min)]
    # the loaded runs print the prescaler's swing, the stand-in's none
    if any("pre_swing_v" in result.figures for result in results):
        extremes.append(("pre_swing_v", min))
    for name, pick in extremes:
        values = [result.figures.get(name) for result in results]
        if any(value is None or not np.isfinite(value) for value in values):
            raise MeasureError(f"band {band} at {temp:g} C: no finite {name} at every level")
        figures[name] = pick(values)
    seconds = sum(analysis_seconds(result.log) for result in results)
    return np.asarray(levels, dtype=float), freq, figures, seconds


def level_seconds(folder, temp, band, levels=LEVELS):
    """Analysis time (s) of each level run of one band."""
    return [analysis_seconds(finished_run(level_folder(folder, temp, band, level)).log) for level in levels]


def run_levels(setup, folder, runs, jobs=2, loaded=False):
    """Every level of each (temperature, band) in runs, one run a level from its operating point."""
    decks = write_level_decks(Path(folder) / "decks", loaded=loaded)
    work = [((temp, band, level), dict(deck=deck, folder=level_folder(folder, temp, band, level),
                                       setup=setup, params=level_params(band), temp=temp))
            for temp, band in runs for level, deck in decks.items()]
    run_level_jobs(work, jobs)


def tune(setup, folder, jobs=2, bands=range(BANDS), temps=None):
    """All bands at both temperature ends and the corner's own temperature, one run a level."""
    folder = Path(folder)
    temps = run_temps(setup, temps)
    start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    run_levels(setup, folder, [(temp, band) for temp in temps for band in bands], jobs)
    end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = collect(setup, folder, bands, temps)
    figures["cpu_s"] = (end_cpu.ru_utime + end_cpu.ru_stime) - (start_cpu.ru_utime + start_cpu.ru_stime)
    figures["wall_s"] = time.time() - start
    return figures


def band_run(setup, folder, band, temp, jobs=2, loaded=True):
    """One band at one temperature: its curve, the reach at each end of the window and the pair's stress."""
    run_levels(setup, folder, [(temp, band)], jobs, loaded)
    levels, freq, result, seconds = band_result(folder, temp, band)
    below, above = end_margins(levels, freq)
    stress = pair_stress({(temp, band): result})
    names = ("vco_current_ma", "buf_current_ma", "tank_swing_v", "buf_swing_v")
    names += ("pre_current_ma", "pre_swing_v") if loaded else ()
    figures = {name: result[name] for name in names}
    per_run = level_seconds(folder, temp, band)
    figures.update({
        "corner": setup.corner,
        "temp": temp,
        "band": band,
        "levels": list(levels),
        "freq_mhz": freq.round(3).tolist(),
        "reach_below_low_mhz": below,
        "reach_above_high_mhz": above,
        "kvco_window_mhz_per_v": window_slopes(levels, freq).round(2).tolist(),
        "vce_peak_max_v": stress["vce_peak_max_v"],
        "vbc_peak_max_v": stress["vbc_peak_max_v"],
        "analysis_s": seconds,
        "analysis_s_run_max": max(per_run),
    })
    return figures


def run_temps(setup, temps=None):
    return sorted(set(TEMPS) | {float(setup.temp)}) if temps is None else sorted(temps)


def run_folder(folder, temp, band):
    return Path(folder) / f"t{temp:g}-b{band}"


def finished_run(folder):
    """A run folder's result, checked as the runner checks a fresh one."""
    log_path = Path(folder) / "ngspice.log"
    if not log_path.is_file():
        raise MeasureError(f"{folder}: no ngspice.log")
    log = log_path.read_text()
    # as the runner judges a fresh log: a gmin stepping that fails before another converges is no failure
    for line in log.splitlines():
        if any(bad in line for bad in spice.BAD) or (spice.FAILED.search(line) and "stepping failed" not in line):
            raise MeasureError(f"{folder}: '{line.strip()}' in the log")
    return spice.Result(Path(folder), spice.parse_figures(log), log)


def collect(setup, folder, bands=range(BANDS), temps=None):
    """Figures from the tuning runs of one corner, read from their folders."""
    temps = run_temps(setup, temps)
    results = {(temp, band): band_result(folder, temp, band) for temp in temps for band in bands}
    curves, per_temp = {}, {}
    for temp in temps:
        curves[temp] = {band: results[(temp, band)][:2] for band in bands}
        per_temp[temp] = band_figures(curves[temp])
    seconds = [result[3] for result in results.values()]
    per_run = [value for temp, band in results for value in level_seconds(folder, temp, band)]
    own = float(setup.temp)
    own_results = [results[(own, band)][2] for band in bands]
    figures = combine(per_temp)
    stress = pair_stress({key: result[2] for key, result in results.items()})
    figures.update({
        "vce_peak_max_v": stress["vce_peak_max_v"],
        "vce_peak_temp": stress["vce_peak_run"][0],
        "vce_peak_band": stress["vce_peak_run"][1],
        "vbc_peak_max_v": stress["vbc_peak_max_v"],
        "vbc_peak_temp": stress["vbc_peak_run"][0],
        "vbc_peak_band": stress["vbc_peak_run"][1],
    })
    figures.update({
        "corner": setup.corner,
        "temps": temps,
        "kvco_mhz_per_v": per_temp[own]["kvco_centre"],
        "per_temp": per_temp,
        "curves": {temp: {band: curves[temp][band][1].round(3).tolist() for band in bands} for temp in temps},
        "levels": list(LEVELS),
        "vco_current_ma": max(r["vco_current_ma"] for r in own_results),
        "buf_current_ma": max(r["buf_current_ma"] for r in own_results),
        "tank_swing_min_v": min(r[2]["tank_swing_v"] for r in results.values()),
        "buf_swing_min_v": min(r[2]["buf_swing_v"] for r in results.values()),
        "runs": len(results) * len(LEVELS),
        "analysis_s_mean": float(np.mean(seconds)),
        "analysis_s_max": float(np.max(seconds)),
        "analysis_s_total": float(np.sum(seconds)),
        "analysis_s_run_mean": float(np.mean(per_run)),
        "analysis_s_run_max": float(np.max(per_run)),
    })
    return figures


OP_FAILED = ("Transient op failed", "Transient solution failed")
COOL_CELLS = "cells_cool.spice"
COOL_SETS = "cool_nodesets.spice"
COOL_RAW = "cool_op.raw"
COOL_MARK = "level_selfheat_off = 1"


def op_failed(folder):
    log = Path(folder) / "ngspice.log"
    return log.is_file() and any(text in log.read_text() for text in OP_FAILED)


def without_selfheat(netlist):
    """The netlist with every npn13G2's self-heating switched off (selft=0)."""
    lines = []
    for line in netlist.splitlines():
        body, mark, comment = line.partition("$")
        words = body.split()
        if words and words[0][:1] in "Xx" and "npn13g2" in (word.lower() for word in words):
            body = body.rstrip() + " selft=0 "
        lines.append(body + mark + comment)
    return "\n".join(lines) + "\n"


def op_nodesets(text):
    """Nodesets from an ascii raw file of one operating point: every plain node voltage, less the
    transistors' thermal nodes, whose rise the cool run does not have."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1:3] for k in range(count)]
        start = lines.index("Values:") + 1
        values = [float(lines[start].split()[1])] + [float(lines[start + k]) for k in range(1, count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError("operating point raw file: not one ascii point") from error
    sets = [f".nodeset {name}={value:.6g}" for (name, kind), value in zip(names, values)
            if kind == "voltage" and "#" not in name and not name.endswith(".t)")]
    if not sets:
        raise MeasureError("operating point raw file: no node voltage")
    return "\n".join(sets) + "\n"


def level_run(deck, folder, setup, params, temp=None):
    """One level run. The operating point sits on a narrow ridge at 125 C, where the default
    solver and KLU each failed on a case that the other solved (ff band 15 at 0.8 V with the
    prescaler, ff band 0 at 0.6 V with its stand-in), so a run whose operating point fails is
    run once more with KLU.

    Where KLU fails too, the operating point with every transistor's self-heating off, which
    converges, gives the nodesets of a third run. The extracted prescaler's device order alone
    decides whether the first three converge at ss and ff 125 C. As a last resort the run is
    made with self-heating off, which put the frequency 0.07 to 0.10 MHz higher and the swing
    0.05 % larger where both converged, and its log says so."""
    try:
        return spice.run(deck, folder, setup, params, temp)
    except spice.SimulationError:
        if not op_failed(folder):
            raise
    text, count = re.subn(r"^\.option method=trap$", ".option method=trap klu", Path(deck).read_text(),
                          flags=re.M)
    if count != 1:
        raise MeasureError(f"{deck}: no '.option method=trap' line for the KLU retry")
    retry = Path(deck).with_name(Path(deck).stem + "_klu.sp")
    retry.write_text(text)
    try:
        return spice.run(retry, folder, setup, params, temp)
    except spice.SimulationError:
        if not op_failed(folder):
            raise

    # the cool operating point, then the run from its nodesets
    cool_text = text.replace(".include cells.spice", f".include {COOL_CELLS}", 1)
    if cool_text == text:
        raise MeasureError(f"{deck}: no '.include cells.spice' line for the cool retry")
    cool_netlist = {COOL_CELLS: without_selfheat(setup.netlist)}
    op_text, count = re.subn(r"^\.control$.*?^\.endc$",
                             f".control\nop\nset filetype=ascii\nwrite {COOL_RAW}\n.endc",
                             cool_text, count=1, flags=re.M | re.S)
    if count != 1:
        raise MeasureError(f"{deck}: no control block for the cool operating point")
    op_deck = Path(deck).with_name(Path(deck).stem + "_cool_op.sp")
    op_deck.write_text(op_text)
    op_folder = Path(folder).with_name(Path(folder).name + "_cool_op")
    spice.run(op_deck, op_folder, setup, params, temp, generated=cool_netlist)
    sets = op_nodesets((op_folder / COOL_RAW).read_text())
    seeded = Path(deck).with_name(Path(deck).stem + "_seeded.sp")
    seeded.write_text(text.replace(".option method=trap klu", f".option method=trap klu\n.include {COOL_SETS}", 1))
    try:
        return spice.run(seeded, folder, setup, params, temp, generated={COOL_SETS: sets})
    except spice.SimulationError:
        if not op_failed(folder):
            raise

    # last resort, the run itself without self-heating
    last, count = re.subn(r"^\.endc$", f"echo \"{COOL_MARK}\"\n.endc", cool_text, count=1, flags=re.M)
    if count != 1:
        raise MeasureError(f"{deck}: no control block for the cool run")
    cool = Path(deck).with_name(Path(deck).stem + "_cool.sp")
    cool.write_text(last)
    spice.progress(f"vco: {folder}: operating point failed with self-heating, run without it")
    return spice.run(cool, folder, setup, params, temp, generated=cool_netlist)


def run_level_jobs(work, jobs):
    """[(key, level_run arguments)] run side by side: {key: result}."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(level_run, **job) for key, job in work}
        return {key: future.result() for key, future in futures.items()}


def loaded_check(setup, folder, jobs=2, sweep=None, temps=TEMPS):
    """The tank in its real load at the bounding points at both temperature ends.

    With the sweep's folder, the stand-in's frequency error at the same points comes too.
    """
    folder = Path(folder)
    levels = sorted({level for _, level in LOADED_POINTS})
    decks = write_level_decks(folder / "decks", levels, loaded=True)
    work = [((temp, band, level), dict(deck=decks[level], folder=level_folder(folder, temp, band, level),
                                       setup=setup, params=level_params(band), temp=temp))
            for temp in temps for band, level in LOADED_POINTS]
    results = run_level_jobs(work, jobs)
    freq = {key: level_frequency(result.table(WAVE_FILE), key[2]) for key, result in results.items()}
    top = min(freq[(temp, 0, WINDOW[1])] for temp in temps) - TARGET_MHZ[1]
    bottom = TARGET_MHZ[0] - max(freq[(temp, 15, WINDOW[0])] for temp in temps)
    stress = pair_stress({key: result.figures for key, result in results.items()})
    figures = {
        "loaded_margin_high_mhz": top,
        "loaded_margin_low_mhz": bottom,
        "loaded_range_margin_mhz": min(top, bottom),
        "loaded_top_mhz": max(freq[(temp, 0, WINDOW[1])] for temp in temps),
        "loaded_vce_peak_max_v": stress["vce_peak_max_v"],
        "loaded_vbc_peak_max_v": stress["vbc_peak_max_v"],
    }
    for name, key, pick in (("tank_swing_v", "loaded_tank_swing_min_v", min),
                            ("pre_swing_v", "loaded_pre_swing_min_v", min),
                            ("pre_current_ma", "loaded_pre_current_ma", max)):
        values = [result.figures.get(name) for result in results.values()]
        if any(value is None or not np.isfinite(value) for value in values):
            raise MeasureError(f"{folder}: no finite {name} in every loaded run")
        figures[key] = pick(values)
    figures["loaded_analysis_s_run_max"] = max(analysis_seconds(result.log) for result in results.values())
    figures["loaded_runs_selfheat_off"] = sum(1 for result in results.values()
                                              if result.figures.get("level_selfheat_off") == 1)
    if sweep is not None:
        errors = [level_frequency(finished_run(level_folder(sweep, *key)).table(WAVE_FILE), key[2]) - value
                  for key, value in freq.items()]
        figures["standin_error_mhz"] = max(errors, key=abs)
    return figures


# The tank's impedance with the pair's tail off: the loaded tuning deck held at one vtune, the
# core's reference input grounded, and a differential AC current into the tank. A second coil
# on its own nodes, fed the same way, gives the coil's loss at the same frequencies.
TANK_WAVE = "tank_ac.txt"
TANK_BANDS = (0, 15)
TANK_LEVEL = WINDOW[0]
TANK_SWEEP_HZ = (1.0e9, 3.5e9)
TANK_POINTS = 2501

TANK_SOURCES = """* differential test currents, 1 A into tp and into the lone coil's cp
Iinj tn tp dc 0 ac 1
Icoil cn cp dc 0 ac 1
"""
TANK_CONTROL = f""".control
op
ac lin {TANK_POINTS} {TANK_SWEEP_HZ[0]:g} {TANK_SWEEP_HZ[1]:g}
let ztank = v(tp) - v(tn)
let zcoil = v(cp) - v(cn)
set wr_singlescale
wrdata {TANK_WAVE} ztank zcoil
.endc
"""
TAIL_OFF = """
* the pair's tail off: the core's reference input at ground, the bias line into a load
Rvco ib_vco 0 8k
Vtailoff ibvco 0 0
"""
TANK_CHANGES = (
    (r"\A[^\n]*\n", "VCO tank impedance with the pair's tail off\n", 1),
    (r"^\* timing\n(?:\.(?:param|csparam) t[a-z]+=\{[^}\n]*\}\n)+\n?", "", 1),
    (r"^Vtune tunesrc 0 PWL\([^)]*\)[ \t]*\n", "Vtune tunesrc 0 {vtune}\n", 1),
    (r"^Vmibvco ib_vco ibvco 0[ \t]*\n(Vmibbuf [^\n]*\n)", r"\1" + TAIL_OFF, 1),
    (r" v\((?:ibvco|xcore\.nmirror|xcore\.tailbase|xcore\.tail)\)=[^ \n]+", "", 4),
    (r"^\* start-up kick\nIkick [^\n]*\n", "", 1),
    (r"^Xcoil tp tn vddcore 0 coil[ \t]*\n",
     "Xcoil tp tn vddcore 0 coil\n* the coil alone, on nodes of its own\nXlone cp cn vddcore 0 coil\n", 1),
    (r"^\.control\n.*?^\.endc\n", TANK_SOURCES + "\n" + TANK_CONTROL, 1),
)


def tank_deck(text):
    """The loaded tuning deck turned into the tank's AC bench, vtune and band as parameters."""
    for pattern, replacement, want in TANK_CHANGES:
        text, count = re.subn(pattern, lambda match: match.expand(replacement), text, flags=re.M | re.S)
        if count != want:
            raise MeasureError(f"{TUNE_DECK}: '{pattern[:40]}' matched {count} times, not {want}")
    return text


def tank_impedance(rows):
    """Frequency (Hz) and the complex impedances of the tank and the lone coil from the wrdata rows."""
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 5 or table.shape[0] < 5:
        raise MeasureError(f"tank AC table must have 5 columns and 5 or more rows, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError("non-finite values in the tank AC table")
    freq = table[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise")
    return freq, table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


def half_power_crossing(freq, magnitude, peak, level, step):
    """Frequency where the magnitude falls through level, walking from the peak by step (+1 or -1)."""
    index = peak
    while 0 <= index + step < len(freq):
        if magnitude[index + step] < level:
            a, b = magnitude[index], magnitude[index + step]
            return float(freq[index] + (a - level) / (a - b) * (freq[index + step] - freq[index]))
        index += step
    side = "below" if step < 0 else "above"
    raise MeasureError(f"no -3 dB point {side} the peak inside the sweep")


def tank_figures(freq, tank, coil):
    """The tank's parallel resistance, frequency and Q at its impedance peak, and the coil's own
    parallel resistance and Q at the same frequency.

    Q is f0 over the -3 dB bandwidth. Rp over w0 L, with L the lone coil's at f0, comes too.
    """
    magnitude = np.abs(tank)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(freq) - 1:
        raise MeasureError(f"the tank's peak lies at the sweep's edge, {freq[peak] / 1e6:.1f} MHz")
    # parabola through the peak and its neighbours
    below, top, above = magnitude[peak - 1:peak + 2]
    if not below - 2 * top + above < 0:
        raise MeasureError(f"the tank's impedance is flat at its peak, {freq[peak] / 1e6:.1f} MHz")
    shift = 0.5 * (below - above) / (below - 2 * top + above)
    f0 = float(freq[peak] + shift * (freq[peak + 1] - freq[peak]))
    rp = float(top - 0.25 * (below - above) * shift)
    low = half_power_crossing(freq, magnitude, peak, rp / math.sqrt(2), -1)
    high = half_power_crossing(freq, magnitude, peak, rp / math.sqrt(2), 1)
    coil_at = complex(np.interp(f0, freq, coil.real), np.interp(f0, freq, coil.imag))
    if coil_at.real <= 0 or coil_at.imag <= 0:
        raise MeasureError(f"the lone coil reads {coil_at:.3g} ohm at {f0 / 1e6:.1f} MHz, not lossy and inductive")
    inductance = coil_at.imag / (2 * math.pi * f0)
    return {
        "rp_ohm": rp,
        "f0_mhz": f0 / 1e6,
        "q": f0 / (high - low),
        "rp_over_wl": rp / (2 * math.pi * f0 * inductance),
        "coil_rp_ohm": abs(coil_at) ** 2 / coil_at.real,
        "coil_q": coil_at.imag / coil_at.real,
        "coil_l_nh": inductance * 1e9,
    }


def tank_check(setup, folder, jobs=2, temp=None, bands=TANK_BANDS, level=TANK_LEVEL, text=None):
    """The loaded tank with the pair's tail off at each band, figures named by band.

    text is the loaded tuning deck, or a changed copy of it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "vco_tank.sp"
    deck.write_text(tank_deck(deck_text(loaded=True) if text is None else text))
    work = [(band, dict(deck=deck, folder=folder / f"b{band}", setup=setup,
                        params={"band": band, "vtune": f"{level:.4f}"}, temp=temp))
            for band in bands]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {band: pool.submit(spice.run, **job) for band, job in work}
        results = {band: future.result() for band, future in futures.items()}
    figures = {}
    for band, result in results.items():
        for name, value in tank_figures(*tank_impedance(result.table(TANK_WAVE))).items():
            prefix = "" if name.startswith("coil") else "tank_"
            figures[f"{prefix}{name}_b{band}"] = value
    return figures


# Groups taken out of the tank one at a time for its loss split: the cell whose lines are cut
# (None for the deck's own lines) and the instance lines.
TANK_GROUPS = {
    "varactor_devices": ("vco_core", r"^XMv\d[pn] "),
    "varactor_slices": ("vco_core", r"^X(?:Mv|Cv|Rg)\d[pn] "),
    "bank_units": ("vco_core", r"^X(?:Cu\d+[pn]|Ms\d+|Rd\d+[pn]) "),
    "bank_bleeds": ("vco_core", r"^XRd\d+[pn] "),
    "base_networks": ("vco_core", r"^X[RC][ab] "),
    "pair": ("vco_core", r"^XQ[ab] "),
    "buffer": (None, r"^Xbuf "),
    "prescaler": (None, r"^X(?:pre|c2c) "),
}


def cut_lines(text, pattern, cell=None):
    """The netlist with the matching instance lines commented out, inside one subcircuit or anywhere."""
    lines, inside, count = [], cell is None, 0
    for line in text.splitlines():
        if cell is not None and re.match(rf"^\.subckt\s+{cell}\s", line, re.I):
            inside = True
        elif cell is not None and inside and re.match(r"^\.ends\b", line, re.I):
            inside = False
        if inside and re.match(pattern, line):
            line, count = "* cut " + line, count + 1
        lines.append(line)
    if count == 0:
        raise MeasureError(f"'{pattern}' matches no line{f' of {cell}' if cell else ''}")
    return "\n".join(lines) + "\n"


def tank_split(setup, folder, jobs=2, temp=None, groups=TANK_GROUPS):
    """The tank's figures with each group taken out, and what the group adds to the conductance
    beside the coil's (mS), which is 1/Rp less the coil's own 1/Rp at the tank's frequency."""
    folder = Path(folder)
    results = {"all": tank_check(setup, folder / "all", jobs, temp)}
    deck = deck_text(loaded=True)
    for name, (cell, pattern) in groups.items():
        if cell is None:
            other, text = setup, cut_lines(deck, pattern)
        else:
            other, text = dataclasses.replace(setup, netlist=cut_lines(setup.netlist, pattern, cell)), deck
        results[name] = tank_check(other, folder / name, jobs, temp, text=text)

    def load_ms(figures, band):
        return 1e3 / figures[f"tank_rp_ohm_b{band}"] - 1e3 / figures[f"coil_rp_ohm_b{band}"]

    table = {}
    for name, figures in results.items():
        for band in TANK_BANDS:
            table[(name, band)] = {
                "rp_ohm": figures[f"tank_rp_ohm_b{band}"],
                "f0_mhz": figures[f"tank_f0_mhz_b{band}"],
                "q": figures[f"tank_q_b{band}"],
                "load_ms": load_ms(figures, band),
                "share_ms": load_ms(results["all"], band) - load_ms(figures, band),
            }
    return table


def input_capacitance(setup, folder, temp=None):
    """Small-signal vtune capacitance (fF) over the window and the ib port voltages, at the operating point."""
    result = spice.run(CIN_DECK, folder, setup, {"band": 8}, temp)
    values = {k: v for k, v in result.figures.items() if k.startswith(("vtune_cap_ff_", "ib_"))}
    if len(values) != 7:
        raise MeasureError(f"{folder}: want five vtune capacitances and two port voltages, got {sorted(values)}")
    return values


def plot_tuning(figures, path, temp, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = figures["curves"][temp]
    levels = figures["levels"]
    fig, axis = plt.subplots(figsize=(7.2, 4.4), dpi=90)
    for band in sorted(curves):
        axis.plot(levels, np.asarray(curves[band]) / 1e3, marker=".", linewidth=1, label=str(band))
    axis.axvspan(*WINDOW, color="0.92", zorder=0)
    axis.axhspan(TARGET_MHZ[0] / 1e3, TARGET_MHZ[1] / 1e3, color="0.85", zorder=0)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(title, fontsize=9)
    axis.legend(title="band", fontsize=6, ncol=1, loc="center left", bbox_to_anchor=(1.01, 0.5))
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Tune every VCO band at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--plot", help="PNG of the curves at the corner's own temperature")
    parser.add_argument("--collect", action="store_true", help="read the finished runs in --out, run nothing")
    parser.add_argument("--band", type=int, help="run this band alone, at --temp")
    parser.add_argument("--temp", type=float, help="temperature of the --band run")
    parser.add_argument("--tank", action="store_true",
                        help="the loaded tank's AC run with the pair's tail off, bands 0 and 15 alone")
    parser.add_argument("--split", action="store_true",
                        help="the tank's AC run again without each group of its load in turn")
    args = parser.parse_args(argv)

    setup = spice.Setup.from_environment(args.corner, CELLS)
    if args.split:
        table = tank_split(setup, args.out, args.jobs, args.temp)
        Path(args.out, "split.json").write_text(json.dumps({f"{name} b{band}": row for (name, band), row in table.items()},
                                                           indent=1))
        print(f"{'without':18s} {'band':>4s} {'Rp ohm':>7s} {'f0 MHz':>7s} {'Q':>5s} {'load mS':>7s} {'share mS':>8s}")
        for (name, band), row in table.items():
            print(f"{name:18s} {band:4d} {row['rp_ohm']:7.1f} {row['f0_mhz']:7.1f} {row['q']:5.2f} "
                  f"{row['load_ms']:7.3f} {row['share_ms']:8.3f}")
        return
    if args.tank:
        figures = tank_check(setup, args.out, args.jobs, args.temp)
        Path(args.out, "tank.json").write_text(json.dumps(figures, indent=1))
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        return
    if args.band is not None:
        if args.temp is None:
            parser.error("--band wants --temp")
        figures = band_run(setup, args.out, args.band, args.temp, args.jobs)
        Path(args.out, "band.json").write_text(json.dumps(figures, indent=1))
        for name in ("reach_below_low_mhz", "reach_above_high_mhz", "vce_peak_max_v", "vbc_peak_max_v",
                     "tank_swing_v", "pre_swing_v", "vco_current_ma", "pre_current_ma", "analysis_s",
                     "analysis_s_run_max"):
            print(f"{name} = {figures[name]:.4g}")
        print("freq_mhz = " + " ".join(f"{value:.2f}" for value in figures["freq_mhz"]))
        return
    figures = collect(setup, args.out) if args.collect else tune(setup, args.out, args.jobs)
    record = Path(args.out, "figures.json")
    record.write_text(json.dumps(figures, indent=1, default=str))
    figures["vtune_cap_ff"] = input_capacitance(setup, Path(args.out) / "cin")
    record.write_text(json.dumps(figures, indent=1, default=str))
    if args.plot:
        title = (f"VCO tuning, schematic, corner {args.corner} at {setup.temp:g} C, "
                 f"make tuning CORNER={args.corner}\nrun {args.out}")
        plot_tuning(figures, args.plot, float(setup.temp), title)
    for name in ("vco_range_margin_mhz", "range_margin_low_mhz", "range_margin_high_mhz", "band_overlap_steps", "kvco_window_min", "kvco_window_max",
                 "vce_peak_max_v", "vbc_peak_max_v", "vco_current_ma", "buf_current_ma", "analysis_s_total",
                 "analysis_s_run_mean", "analysis_s_run_max"):
        print(f"{name} = {figures[name]:.4g}")
    if "cpu_s" in figures:
        print(f"cpu_s = {figures['cpu_s']:.4g}")
    for band, kvco in figures["kvco_mhz_per_v"].items():
        print(f"kvco_band{band}_mhz_per_v = {kvco:.4g}")


if __name__ == "__main__":
    main()
