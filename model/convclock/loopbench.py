"""Closed-loop runs in ngspice: the settling run and the ten cycles on transistors alone."""

import json
import resource
import tomllib
from time import perf_counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from convclock import filter as loop_filter
from convclock import loop as loop_model
from convclock import spice
from convclock.warm import (BANK_NODES, UNITS, WARM_NODES, bank_figures, bank_state, clamp_lines,
                            warm_state)
from convclock.measure import divider as divider_measure
from convclock.measure import loop as measure
from convclock.measure import pump as pump_measure
from convclock.measure import vco as vco_measure

T_REF = 10e-9
EDGE = 50e-12
T_ON = 0.15e-6  # the bias lines are let go at TEN_CLAMP, and settle well before this
TEN_CLAMP = 30e-9  # the bias lines are let go once the supplies and the oscillator are up
TEN_ARM = 80e-9  # the first divider edge after this starts the reference
TEN_FLUSH = (2e-9, 4e-9)  # a short reference pulse after the captured edge clears dn
TEN_HOLD = 6e-9  # cpout is let go after the flush and before the first reference edge
TEN_EDGES = 18
TEN_STEPS = ((3, -2.4e-9), (10, 4.8e-9))  # reference edge and its shift: earlier, then later
SYNTH = "xdut.xsynth"  # synth below the top level in the ten-cycle deck
GATE_SLACK = 0.1  # of vdd: a unit gate further from its rail is off the band
VCO_TAIL = 1e-9  # the last VCO edge must come this close to the run's end
STEP_AT = 0.9e-6
# The reference moves 2.5 ns earlier. The settling band is 10 % of the step, and the
# modulator's phase averaged over MOVING cycles still swings about 0.12 ns, so a 1 ns step
# left the band to the modulator instead of the loop.
STEP = -2.5e-9
SETTLE_STOP = 2.7e-6
FIRST_DIV = 6e-9  # first divider edge of the behavioural divider, at 100 MHz from phase 0
WORD = (19, 629146)  # 19.6
# At ss the ten cycles run near the top of the word range, where the moduli 17 to 19 meet the
# divider's least mode-control margin. The settling run stays at WORD.
TEN_WORDS = {"ss": (20, 471859)}  # 20.45
SETTLE_BAND = 0.1  # of the step; the averaged modulator phase stays well inside it
LOCK_WINDOW_NS = 1.5  # the modulator swings the divider phase by about +-1 ns
MOVING = 8  # cycles, averages the modulator's phase out of the step response
LOCKWIN_STEP_S = 0.3e-6
LOCKWIN_END_CYCLES = 40

SETTLE_NAMES = ["ref", "div", "up", "dn", "vtune", "p0", "p1", "p2", "p3", "ivdd", "ivdd_lv",
                "lockwin"]
TEN_NAMES = ["ref", "div", "up", "dn", "vtune", "tp", "tn", "p0", "p1", "p2", "p3", "ivdd",
             "ivdd_lv"] + [f"u{unit}" for unit in range(UNITS)]

SETTLE_DECK = "bench/loop_settle.sp"
FULL_DECK = "bench/loop_full.sp"
DIGITAL = ["bench/mash_dcosim.inc", "build/rtl/mash111.vvp"]
SETTLE_DIGITAL = ["bench/models/mash_direct.inc", "build/rtl/mash111.vvp"]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def word_value(word=WORD):
    integer, fraction = word
    return integer + (fraction | 1) / 2**20


def reference_pwl(first, stop, step_at=None, step=0.0, low=0.0, high=1.2):
    """The reference clock with its first edge starting at `first`, and its edges after
    step_at moved by step."""
    points = [(0.0, low)]
    k = 0
    while True:
        start = first + k * T_REF
        if step_at is not None and start >= step_at:
            start += step
        if start > stop:
            break
        points += [(start, low), (start + EDGE, high), (start + T_REF / 2, high),
                   (start + T_REF / 2 + EDGE, low)]
        k += 1
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def stimulus_text(first, stop, vdd_lv, step_at=None, step=0.0):
    pwl = reference_pwl(first, stop, step_at, step, high=vdd_lv)
    return ("* reference through its source impedance\n"
            f"vref ref_src 0 pwl({pwl})\nrref ref_src ref 50\n")


def ten_word(corner):
    return TEN_WORDS.get(corner, WORD)


def ten_point(setup, folder, jobs, fit):
    """Word, band and locked vtune of the ten cycles. A word of its own gets its band from the
    bands tuned around it, as the settling run's does."""
    word = ten_word(setup.corner)
    if word == WORD:
        return {"word": list(word), "band": fit["band"], "vtune": fit["vtune_lock"]}
    _, band, vtune = nearby_bands(setup, folder / "vco_ten", jobs, word_value(word) * 100.0)
    return {"word": list(word), "band": band, "vtune": vtune}


def pick_band(curves, target_mhz, centre=vco_measure.CENTRE):
    """The band whose curve crosses the target closest to the window centre."""
    best = None
    for band, freq in curves.items():
        levels = np.array(vco_measure.LEVELS)
        freq = np.array(freq)
        if not freq.min() <= target_mhz <= freq.max():
            continue
        vtune = float(np.interp(target_mhz, freq, levels))
        if best is None or abs(vtune - centre) < abs(best[1] - centre):
            best = (band, vtune)
    if best is None:
        raise spice.SimulationError(f"no band reaches {target_mhz:.1f} MHz")
    return best


def oscillator_points(levels, freq_mhz):
    """The tuning curve's (V, MHz) points, rounded as fit.spice gives them to the settling
    run's oscillator."""
    return [(float(f"{v:g}"), float(f"{f:.4f}")) for v, f in zip(levels, freq_mhz)]


def fit_text(levels, freq_mhz, div_delay, div_edge, cvco):
    pairs = ", ".join(f"{v:g}, {f:.4f}" for v, f in oscillator_points(levels, freq_mhz))
    return (f".func fvco_mhz(x) = {{pwl(x, {pairs})}}\n"
            f".param div_delay={div_delay:.4g} div_edge={div_edge:.4g} cvco={cvco:.4g}\n")


def read_waves(result, names):
    rows = np.array(result.table("loop.txt"))
    if rows.shape[1] != len(names) + 1:
        raise spice.SimulationError(f"{result.folder}: loop.txt has {rows.shape[1]} columns")
    return rows[:, 0], {name: rows[:, i + 1] for i, name in enumerate(names)}


def tune_bands(setup, folder, jobs, bands):
    """Tuning curves (MHz at vco_measure.LEVELS) of the given bands at the corner's temperature,
    one run a level from its operating point as the blocks bench takes them."""
    temp = float(setup.temp)
    vco_measure.run_levels(setup, folder, [(temp, band) for band in bands], jobs)
    curves = {}
    for band in bands:
        _, freq, _, _ = vco_measure.band_result(folder, temp, band)
        curves[band] = freq.tolist()
    return curves


def nearby_bands(setup, folder, jobs, target_mhz, start=vco_measure.BANDS // 2):
    """The band pick_band would choose from all bands, found by tuning only the bands around it.

    Band 0 is the fastest. We tune a band and its two neighbours, estimate from their centre
    frequencies which band meets the target, and move there until the best band has both of
    its neighbours tuned, or is an end band.
    """
    last = vco_measure.BANDS - 1
    curves = {}
    band = start
    for _ in range(vco_measure.BANDS):
        wanted = [b for b in (band - 1, band, band + 1) if 0 <= b <= last and b not in curves]
        curves.update(tune_bands(setup, folder, jobs, wanted))
        try:
            best, vtune = pick_band(curves, target_mhz)
        except spice.SimulationError:
            best = None
        if best is not None and all(b in curves for b in (best - 1, best + 1) if 0 <= b <= last):
            return curves, best, vtune
        guess = nearest_band(curves, target_mhz) if best is None else best
        if guess == band and best is None:
            raise spice.SimulationError(f"no band reaches {target_mhz:.1f} MHz")
        band = guess
    raise spice.SimulationError(f"band search for {target_mhz:.1f} MHz did not settle")


def nearest_band(curves, target_mhz):
    """The band whose window-centre frequency should be nearest the target, from a straight
    line through the centre frequencies of the bands tuned so far."""
    bands = np.array(sorted(curves), dtype=float)
    levels = np.array(vco_measure.LEVELS)
    centre = np.array([np.interp(vco_measure.CENTRE, levels, curves[b]) for b in sorted(curves)])
    slope, offset = np.polyfit(bands, centre, 1)
    if not slope < 0:
        raise spice.SimulationError("band search: the bands do not fall in frequency")
    guess = int(round((target_mhz - offset) / slope))
    return min(max(guess, 0), vco_measure.BANDS - 1)


def fitted_blocks(setup, folder, jobs):
    """What the behavioural oscillator and divider take from their benches at this corner."""
    target = word_value() * 100.0
    curves, band, vtune_lock = nearby_bands(setup, folder / "vco", jobs, target)
    swing = min(vco_measure.band_result(folder / "vco", float(setup.temp), tuned)[2]["tank_swing_v"]
                for tuned in curves)
    divider, _ = divider_measure.divider(setup, folder / "divider", fin=target * 1e6,
                                         moduli=(20,), periods=1, amp=swing / 2)
    levels = np.array(vco_measure.LEVELS)
    freq = np.array(curves[band])
    kvco = float(np.interp(vtune_lock, levels[1:], np.diff(freq) / np.diff(levels)))
    cin = vco_measure.input_capacitance(setup, folder / "vco_cin")
    cin_levels = np.array([0.8, 1.2, 1.6, 2.0, 2.4])
    cin_ff = np.array([cin[f"vtune_cap_ff_{round(level * 10)}"] for level in cin_levels])
    cvco = float(np.interp(vtune_lock, cin_levels, cin_ff)) * 1e-15
    corner_filter = loop_filter.at_corner(setup, folder / "lf")
    return {
        "filter": corner_filter.network.record(),
        "band": band,
        "bands_tuned": sorted(curves),
        "vtune_lock": vtune_lock,
        "kvco_mhz_per_v": kvco,
        "levels": levels.tolist(),
        "freq_mhz": freq.tolist(),
        "div_delay_s": divider["divider_delay_ps"] * 1e-12,
        "div_drive_amp_v": swing / 2,
        "cvco_f": cvco,
        "target_mhz": target,
    }


def settling_run(setup, folder, fit, state, offset_ns):
    """The settling run, its reference started at the pump bench's bleed offset ahead of the
    divider, as in lock."""
    vdd_lv = float(setup.params.get("vdd_lv", 1.2))
    div_edge = 60e-12
    first = FIRST_DIV + fit["div_delay_s"] + div_edge / 2 - offset_ns * 1e-9 - EDGE / 2
    files = {
        "stimulus.spice": stimulus_text(first, SETTLE_STOP, vdd_lv, STEP_AT, STEP)
        + "\n".join(clamp_lines(state, setup.vdd, "xdet", TEN_CLAMP)) + "\n",
        "fit.spice": fit_text(fit["levels"], fit["freq_mhz"], fit["div_delay_s"], div_edge,
                              fit["cvco_f"]),
    }
    params = {"t_on": f"{T_ON:.4g}", "tstep": "200p", "tstop": f"{SETTLE_STOP:.4g}",
              "word_int": WORD[0], "word_frac": WORD[1], "vtune0": f"{fit['vtune_lock']:.4f}"}
    result = spice.run(SETTLE_DECK, folder / "settle", setup, params, files=SETTLE_DIGITAL,
                       generated=files, timeout=4 * 3600)
    return run_waves(result, SETTLE_NAMES)


def run_waves(result, names):
    time, waves = read_waves(result, names)
    waves["reversals"] = result.figures.get("cosim_time_reversals", 0.0)
    waves["cpu_s"] = vco_measure.analysis_seconds(result.log)
    return time, waves


def run_edges(time, waves, level):
    """Reference edges after the loop closes, with the divider's phase error (ns) at each."""
    edges, error = measure.phase_error(measure.crossings(time, waves["ref"], level),
                                       measure.crossings(time, waves["div"], level))
    keep = edges > T_ON + T_REF
    return edges[keep], error[keep]


def settling_moduli(time, waves, edges, error_ns, level):
    """The modulus of each divider period of the settling run, from p at its divider edge.

    The behavioural divider takes p within 2 ps of its undelayed edge, so p read just after
    the delayed divider edge k is the modulus from edge k to edge k+1.
    """
    return modulus_at(time, waves, edges + error_ns * 1e-9 + 0.1e-9, level)


def settling_figures(time, waves, vdd_lv):
    """Lock, the step's settling time and peak, the pulses at lock, and the modulus sequence."""
    level = vdd_lv / 2
    edges, error = run_edges(time, waves, level)
    step = measure.averaged_step(edges, error, STEP_AT, STEP * 1e9, MOVING, SETTLE_BAND)
    vtune_at_edges = measure.sample_at(time, waves["vtune"], edges)
    up_width, dn_width = measure.mean_pulse_widths(time, waves["up"], waves["dn"], level)

    # lockwin as the lock detector samples it: set by the step, clear once settled
    outside = measure.flags_at(time, waves["lockwin"], edges, level)
    after_step = (edges >= STEP_AT) & (edges < STEP_AT + LOCKWIN_STEP_S)
    return {
        "edges": edges,
        "error_ns": error,
        "smooth_ns": step["smooth"],
        "moduli": settling_moduli(time, waves, edges, error, level),
        "phase_error_ns": step["settled"],
        "settle_time_us": step["settle_time_s"] * 1e6,
        "peak_error_ns": step["peak"],
        "up_width_ns": up_width,
        "dn_width_ns": dn_width,
        "least_up_excess_ns": measure.least_up_excess(time, waves["up"], waves["dn"], level),
        "locked": measure.locked(error, vtune_at_edges, LOCK_WINDOW_NS),
        "vtune_end": float(waves["vtune"][-1]),
        "lockwin_flags_step": int(np.count_nonzero(outside[after_step])),
        "lockwin_flags_end": int(np.count_nonzero(outside[-LOCKWIN_END_CYCLES:])),
    }


def model_filter(fit):
    """The corner's loop filter, with the VCO's measured input capacitance at vtune."""
    return loop_filter.LoopFilter.from_record(fit["filter"]).with_vco(fit["cvco_f"])


def model_curve(fit):
    """The band's tuning curve in Hz, at the points the settling run's oscillator takes."""
    if "levels" not in fit or "freq_mhz" not in fit:
        raise spice.SimulationError("model step: fit.json has no tuning curve")
    try:
        points = oscillator_points(fit["levels"], fit["freq_mhz"])
        return loop_model.TuningCurve([v for v, _ in points], [f * 1e6 for _, f in points],
                                      f"band {fit.get('band')}")
    except (TypeError, ValueError) as error:
        raise spice.SimulationError(f"model step: {error}") from error


def measured_pump(pump_figures, vdd):
    """The pump bench's currents from rail to rail, for the model's cross-check."""
    curve = pump_figures.get("compliance")
    names = ("vout_v", "up_a", "dn_a", "bleed_a")
    if not isinstance(curve, dict) or any(curve.get(name) is None for name in names):
        raise spice.SimulationError("model step: the pump figures have no compliance curve")
    try:
        return loop_model.MeasuredPump(*(curve[name] for name in names), vdd, "pump compliance")
    except ValueError as error:
        raise spice.SimulationError(f"model step: {error}") from error


def model_step(fit, pump_figures, edges, moduli, warmup=1500, pump=None):
    """The model's answer to the run's reference step, driven by the run's own moduli.

    The model first holds the word for `warmup` cycles from its ideal lock, then counts the
    run's modulus sequence edge for edge, with the step on the same reference edge. Its VCO
    follows the band's tuning curve, as the run's does, because the step swings vtune over
    most of a volt. Its edges are placed on the run's time axis and measured by the same
    function. `pump` (a MeasuredPump) replaces the constant pump currents.
    """
    edges = np.asarray(edges, dtype=float)
    moduli = np.asarray(moduli, dtype=float)
    if edges.size != moduli.size or edges.size < 2 * MOVING:
        raise spice.SimulationError(f"model step: {edges.size} edges and {moduli.size} moduli")
    loop = loop_model.Loop(icp=pump_figures["icp_up_ua"] * 1e-6,
                           ibleed=pump_figures["ibleed_ua"] * 1e-6,
                           kvco=fit["kvco_mhz_per_v"] * 1e6, n=word_value(), lf=model_filter(fit),
                           vtune_lock=fit["vtune_lock"], curve=model_curve(fit), pump=pump)
    stepped = edges >= STEP_AT
    shift = np.concatenate((np.zeros(warmup), np.where(stepped, STEP, 0.0)))
    sequence = np.concatenate((np.full(warmup, word_value()), moduli))
    t_ref, t_div, _, slipped = loop_model.simulate(loop, shift, sequence)
    if slipped:
        raise spice.SimulationError("model step: the model slipped a cycle")
    model_edges = t_ref[warmup:] - t_ref[warmup] + edges[0] - shift[warmup]
    error_ns = (t_div[warmup:] - t_ref[warmup:]) * 1e9
    step = measure.averaged_step(model_edges, error_ns, STEP_AT, STEP * 1e9, MOVING, SETTLE_BAND)
    return {
        "edges": model_edges,
        "smooth_ns": step["smooth"],
        "settle_time_us": step["settle_time_s"] * 1e6,
        "peak_error_ns": step["peak"],
        "phase_error_ns": step["settled"],
        "offset_ns": loop.offset * 1e9,
    }


def reference_edges(lead, steps=TEN_STEPS, edges=TEN_EDGES):
    """Rising and falling reference edges, in seconds after the captured divider edge."""
    shifts = dict(steps)
    rises, falls = [TEN_FLUSH[0]], [TEN_FLUSH[1]]
    shift = 0.0
    for k in range(edges):
        shift += shifts.get(k, 0.0)
        rise = T_REF - lead + k * T_REF + shift
        if rise <= falls[-1] + EDGE:
            raise ValueError(f"reference edge {k} at {rise:.3g} s overlaps the pulse before")
        rises.append(rise)
        falls.append(rise + T_REF / 2)
    return rises, falls


def ten_stimulus(state, bank, vtune, lead, vdd, vdd_lv):
    """The ten-cycle run's start: bias lines and bankdrv's nodes clamped while the loop powers
    up, cpout held at the locked vtune, and a reference that starts from the first divider
    edge after TEN_ARM."""
    since = "(time-1u*v(tcap))"
    rises, falls = reference_edges(lead)
    terms = [f"rising({since}-{rise:.5e})-rising({since}-{fall:.5e})"
             for rise, fall in zip(rises, falls)]
    lines = clamp_lines(state, vdd, f"{SYNTH}.xdet", TEN_CLAMP)
    lines += [""] + clamp_lines(bank, vdd, "xdut", TEN_CLAMP, nodes=BANK_NODES,
                                title="bankdrv's gates, reference, levels and senses")
    lines += [
        "",
        "* capture: armed rises once div is low after the arm time, seen at the next rising",
        "* divider edge, and tcap (in us) follows time until then",
        "carmed armed 0 1p",
        f"barmed 0 armed i=1p/30p*rising(time-{TEN_ARM:.4g})"
        f"*0.5*(1-tanh((v(div)-{vdd_lv / 2:g})/0.05))*(1-v(armed))",
        "cseen seen 0 1p",
        f"bseen 0 seen i=1p/30p*v(armed)*0.5*(1+tanh((v(div)-{vdd_lv / 2:g})/0.05))*(1-v(seen))",
        "ccap tcap 0 1p",
        "bcap 0 tcap i=1u*(1-v(seen))",
        "",
        "* cpout held at the locked tuning voltage until the reference takes over",
        f"bhold {SYNTH}.xdet.cpout 0 i=(1-rising({since}-{TEN_HOLD:.4g}))"
        f"*(v({SYNTH}.xdet.cpout)-{vtune:.4f})/10",
        "",
        "* reference through its source impedance",
        f"bref ref_src 0 v={vdd_lv:g}*(",
    ]
    lines += [f"+ {'+' if k else ' '}{term}" for k, term in enumerate(terms)]
    lines += ["+ )", "rref ref_src ref 50", ""]
    return "\n".join(lines)


def ten_cycles(setup, folder, band, vtune, lead_ns, state, bank, word=WORD):
    """All transistors, the whole top level with the band static, started in lock: the
    reference is placed on the loop's own divider edge at the bleed offset, and steps each
    way after two cycles."""
    vdd_lv = float(setup.params.get("vdd_lv", 1.2))
    rises, _ = reference_edges(lead_ns * 1e-9)
    stop = TEN_ARM + T_REF + rises[-1] + T_REF / 2
    files = {"stimulus.spice": ten_stimulus(state, bank, vtune, lead_ns * 1e-9, setup.vdd,
                                            vdd_lv)}
    params = dict(band=band, t_on=f"{TEN_CLAMP + 20e-9:.4g}", tstep="10p", tmax="10p",
                  tstop=f"{stop:.4g}", word_int=word[0], word_frac=word[1],
                  vtune0=f"{vtune:.4f}")
    result = spice.run(FULL_DECK, folder / "ten", setup, params, files=DIGITAL, generated=files,
                       timeout=4 * 3600)
    return run_waves(result, TEN_NAMES)


def modulus_at(time, waves, edges, level):
    bits = [measure.sample_at(time, waves[f"p{bit}"], edges) > level for bit in range(4)]
    return 16 + sum(bit_values.astype(int) << i for i, bit_values in enumerate(bits))


def ten_cycle_figures(time, waves, vdd, vdd_lv, offset_ns, steps=TEN_STEPS, cycles=6):
    """Count, correction sign and power of the all-transistor run.

    The reference's first rising edge is the flush pulse; the regular edges follow. Each
    step's shifted edge is judged against the bleed offset over the next `cycles` edges.
    """
    level = vdd_lv / 2
    ref_edges = measure.crossings(time, waves["ref"], level)
    div_edges = measure.crossings(time, waves["div"], level)
    vco_edges = measure.crossings(time, waves["tp"] - waves["tn"], 0.0)
    regular = ref_edges[1:]
    needed = max(k for k, _ in steps) + cycles + 2
    if regular.size < needed:
        raise spice.SimulationError(f"{regular.size} reference edges after the flush pulse, "
                                    f"need {needed}: the reference started late or never")
    start = regular[0]

    # A divider edge in the run's last VCO period has no VCO edge after it, so the count
    # stops at the last VCO edge. The oscillator must run to the end for that to hold.
    if vco_edges.size == 0 or vco_edges[-1] < time[-1] - VCO_TAIL:
        raise spice.SimulationError("the VCO stops before the run ends")
    judged = div_edges[(div_edges > start + 2 * T_REF) & (div_edges <= vco_edges[-1])]
    if judged.size < 4:
        raise spice.SimulationError(f"only {judged.size} divider edges after the loop closed")

    # the register loads p at each div edge, so the value before edge k sets period k
    moduli = modulus_at(time, waves, judged[:-1] - 0.5e-9, level)
    counts = measure.count_check(vco_edges, judged, moduli)

    edges, error = measure.phase_error(regular, div_edges)
    vtune_at = measure.sample_at(time, waves["vtune"], edges)
    periods = measure.cycle_periods(vco_edges, edges)
    checks = [measure.sign_check(edges, error, vtune_at, periods, regular[k] - 1e-9, offset_ns,
                                 cycles)
              for k, _ in steps]

    power = measure.supply_power_mw(time, {vdd: waves["ivdd"], vdd_lv: waves["ivdd_lv"]},
                                    start=start + 2 * T_REF)
    figures = {
        "count_ok": bool(counts["count_ok"]),
        "sign_ok": all(check["sign_ok"] for check in checks),
        "power_mw": power,
        "ten_cycles_judged": int(judged.size),
    }
    for number, check in enumerate(checks):
        figures[f"ten_step{number}_deviation_ns"] = check["deviation_ns"]
        figures[f"ten_step{number}_vtune_move_mv"] = check["vtune_move_v"] * 1e3
        figures[f"ten_step{number}_period_move_fs"] = check["period_move_s"] * 1e15
    return figures


def gate_figures(time, waves, band, vdd, since=TEN_CLAMP):
    """How far bankdrv's unit gates move after the clamps let go, and how far each ends from
    the rail that the band asks for (unit k high when band > k). A gate that ends more than
    GATE_SLACK of vdd off its rail fails the run."""
    time = np.asarray(time, dtype=float)
    held = time >= since
    if np.count_nonzero(held) < 2:
        raise spice.SimulationError("unit gates: fewer than two samples after the clamps")
    moves, ends, off = [], [], []
    for unit in range(UNITS):
        level = np.asarray(waves[f"u{unit}"], dtype=float)
        if level.size != time.size or not np.all(np.isfinite(level)):
            raise spice.SimulationError(f"unit {unit}: its gate wave is missing or garbled")
        moves.append(float(np.max(np.abs(level[held] - level[held][0]))))
        ends.append(float(level[-1]))
        off.append(abs(ends[-1] - (vdd if band > unit else 0.0)))
    worst = int(np.argmax(off))
    if off[worst] > GATE_SLACK * vdd:
        raise spice.SimulationError(f"unit {worst}'s gate ends at {ends[worst]:.3f} V, off the "
                                    f"rail that band {band} asks for")
    return {
        "ten_gate_move_mv": max(moves) * 1e3,
        "ten_gate_move_unit": int(np.argmax(moves)),
        "ten_gate_off_rail_mv": off[worst] * 1e3,
    }, ends


def loop_bench(setup, folder, jobs, plot=None):
    folder = Path(folder)
    start_wall, start_cpu = perf_counter(), children_cpu()
    fit = fitted_blocks(setup, folder, jobs)
    fit_wall, fit_cpu = perf_counter() - start_wall, children_cpu() - start_cpu
    pump_figures = pump_measure.measure(setup.corner, folder / "pump", workers=min(jobs, 2))
    fit.update(fit_wall_s=fit_wall, fit_cpu_s=fit_cpu)
    ten = fit["ten"] = ten_point(setup, folder, jobs, fit)
    (folder / "fit.json").write_text(json.dumps({"fit": fit, "pump": pump_figures}, indent=1,
                                                default=float))

    state = warm_state(setup, folder, fit["vtune_lock"])
    ten_state = state
    if ten["vtune"] != fit["vtune_lock"]:
        ten_state = warm_state(setup, folder / "ten_start", ten["vtune"])
    bank = bank_state(setup, folder, ten["band"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(settling_run, setup, folder, fit, state, pump_figures["offset_ns"])
        ten_job = pool.submit(ten_cycles, setup, folder, ten["band"], ten["vtune"],
                              pump_figures["offset_ns"], ten_state, bank[0], tuple(ten["word"]))
        settle = settle_job.result()
        ten = ten_job.result()
    return loop_figures(setup, fit, pump_figures, settle, ten, bank, plot)


def finished_run(folder):
    """A finished run's result, its log checked as spice.run checks a fresh one."""
    log_path = Path(folder) / "ngspice.log"
    if not log_path.is_file():
        raise spice.SimulationError(f"{folder}: no ngspice.log")
    log = log_path.read_text()
    reversals = 0
    for line in log.splitlines():
        if spice.REVERSAL in line and "time reversal" in line:
            reversals += 1
        elif any(bad in line for bad in spice.BAD) or (
                spice.FAILED.search(line) and "stepping failed" not in line):
            raise spice.SimulationError(f"{folder}: '{line.strip()}' in the log")
    figures = spice.parse_figures(log)
    if reversals:
        figures["cosim_time_reversals"] = float(reversals)
    return spice.Result(Path(folder), figures, log)


def collect(setup, folder, plot=None, pump_check=False):
    """The loop bench's figures from the finished runs in `folder`, run nothing."""
    folder = Path(folder)
    record = folder / "fit.json"
    if not record.is_file():
        raise spice.SimulationError(f"{folder}: no fit.json")
    stored = json.loads(record.read_text())
    settle = run_waves(finished_run(folder / "settle"), SETTLE_NAMES)
    ten = run_waves(finished_run(folder / "ten"), TEN_NAMES)
    bank = bank_figures(finished_run(folder / "bank"), ten_of(stored["fit"])["band"], setup.vdd)
    return loop_figures(setup, stored["fit"], stored["pump"], settle, ten, bank, plot,
                        pump_check)


def ten_of(fit):
    """The ten cycles' word, band and vtune; a fit.json from before they had their own holds
    the settling run's."""
    return fit.get("ten") or {"word": list(WORD), "band": fit["band"], "vtune": fit["vtune_lock"]}


def loop_figures(setup, fit, pump_figures, settle, ten_run, bank, plot=None, pump_check=False):
    """The loop bench's figures. bank is bankdrv's operating point and supply (uA) at the
    run's band, from bank_state. pump_check adds the model's agreement with the pump bench's
    currents from rail to rail in place of the constant ones, as pump_check_* figures."""
    vdd_lv = float(setup.params.get("vdd_lv", 1.2))
    time, waves = settle
    ten_time, ten_waves = ten_run
    run = settling_figures(time, waves, vdd_lv)
    model = model_step(fit, pump_figures, run["edges"], run["moduli"])
    if plot:
        plot_lock(time, waves, run, plot, lock_title(setup.corner, fit["band"]), model)
    agreement = measure.agreement(model["settle_time_us"], model["peak_error_ns"],
                                  run["settle_time_us"], run["peak_error_ns"])
    ten = ten_cycle_figures(ten_time, ten_waves, setup.vdd, vdd_lv, pump_figures["offset_ns"])
    _, bank_supply = bank
    ten_at = ten_of(fit)
    gates, ends = gate_figures(ten_time, ten_waves, ten_at["band"], setup.vdd)
    print(f"# ten cycles' end, unit gates u0 to u{UNITS - 1} (V): "
          + " ".join(f"{level:.3f}" for level in ends))
    figures = {
        "locked": int(run["locked"]),
        "count_ok": int(ten["count_ok"]),
        "sign_ok": int(ten["sign_ok"]),
        "power_mw": ten["power_mw"],
        "settle_time_us": run["settle_time_us"],
        "peak_error_ns": run["peak_error_ns"],
        "phase_error_ns": run["phase_error_ns"],
        "up_width_ns": run["up_width_ns"],
        "dn_width_ns": run["dn_width_ns"],
        "least_up_excess_ns": run["least_up_excess_ns"],
        "offset_ns": pump_figures["offset_ns"],
        "model_settle_time_us": model["settle_time_us"],
        "model_peak_error_ns": model["peak_error_ns"],
        "settle_error_pct": agreement["settle_error_pct"],
        "peak_error_pct": agreement["peak_error_pct"],
        "settle_error_margin_pct": agreement_limit("settle_error_pct")
        - agreement["settle_error_pct"],
        "peak_error_margin_pct": agreement_limit("peak_error_pct") - agreement["peak_error_pct"],
        "band": fit["band"],
        "vtune_lock_fit": fit["vtune_lock"],
        "ten_word": word_value(tuple(ten_at["word"])),
        "ten_band": ten_at["band"],
        "ten_vtune_lock": ten_at["vtune"],
        "vtune_end": run["vtune_end"],
        "lockwin_flags_step": run["lockwin_flags_step"],
        "lockwin_flags_end": run["lockwin_flags_end"],
        "kvco_mhz_per_v": fit["kvco_mhz_per_v"],
        "divider_delay_ps": fit["div_delay_s"] * 1e12,
        "settle_cosim_reversals": waves["reversals"],
        "ten_cosim_reversals": ten_waves["reversals"],
        "fit_wall_s": fit["fit_wall_s"],
        "fit_cpu_s": fit["fit_cpu_s"],
        "fit_bands_tuned": len(fit["bands_tuned"]),
        "settle_cpu_s": waves["cpu_s"],
        "ten_cpu_s": ten_waves["cpu_s"],
        "bankdrv_static_ua": bank_supply,
        "bankdrv_static_mw": bank_supply * 1e-3 * setup.vdd,
    }
    figures.update({name: value for name, value in ten.items() if name.startswith("ten_")})
    figures.update(gates)
    if pump_check:
        checked = model_step(fit, pump_figures, run["edges"], run["moduli"],
                             pump=measured_pump(pump_figures, setup.vdd))
        check = measure.agreement(checked["settle_time_us"], checked["peak_error_ns"],
                                  run["settle_time_us"], run["peak_error_ns"])
        figures.update({
            "pump_check_settle_time_us": checked["settle_time_us"],
            "pump_check_peak_error_ns": checked["peak_error_ns"],
            "pump_check_settle_error_pct": check["settle_error_pct"],
            "pump_check_peak_error_pct": check["peak_error_pct"],
        })
    return figures


def agreement_limit(figure):
    """The limits file's most for a loop figure that holds at every corner."""
    with open(spice.LIMITS, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    found = [row for row in rows if row.get("figure") == f"loop.{figure}"]
    if len(found) != 1 or "max" not in found[0] or "corners" in found[0]:
        raise spice.SimulationError(f"limits: no single row with a max for loop.{figure}")
    return float(found[0]["max"])


def lock_title(corner, band):
    return (f"make loop CORNER={corner}: settling run, band {band}, word {word_value():.4f}\n"
            "(schematic with behavioural VCO and divider; model driven by the run's moduli)")


def plot_lock(time, waves, run, path, title, model=None):
    """vtune and the divider phase error against time, as a small PNG."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=80)
    stride = max(1, time.size // 20000)
    top.plot(time[::stride] * 1e6, waves["vtune"][::stride], lw=0.8)
    top.set_ylabel("vtune (V)")
    top.grid(alpha=0.3)
    bottom.plot(run["edges"] * 1e6, run["error_ns"], ".", ms=1.5, label="each cycle")
    bottom.plot(run["edges"] * 1e6, run["smooth_ns"], lw=1.0, label=f"{MOVING}-cycle mean")
    if model is not None:
        bottom.plot(model["edges"] * 1e6, model["smooth_ns"], lw=1.0, ls="--",
                    label=f"model, {MOVING}-cycle mean")
    bottom.axvline(STEP_AT * 1e6, color="grey", lw=0.6, ls="--")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("div - ref (ns)")
    bottom.legend(loc="upper right", fontsize=7)
    bottom.grid(alpha=0.3)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Figures of a finished loop bench run.")
    parser.add_argument("folder", help="run folder of the loop bench, with fit.json")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--plot", help="write the lock transient to this PNG")
    parser.add_argument("--pump-check", action="store_true",
                        help="also run the model on the pump bench's measured currents")
    args = parser.parse_args(argv)
    figures = collect(spice.Setup.from_environment(args.corner), args.folder, args.plot,
                      args.pump_check)
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    main()
