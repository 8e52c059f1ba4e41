"""Closed-loop runs in ngspice: the settling run and the ten cycles on transistors alone."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from convclock import filter as loop_filter
from convclock import loop as loop_model
from convclock import spice
from convclock.measure import divider as divider_measure
from convclock.measure import loop as measure
from convclock.measure import pump as pump_measure
from convclock.measure import vco as vco_measure

T_REF = 10e-9
EDGE = 50e-12
T_ON = 0.6e-6  # bias settled at every corner (bench/bias.sp gives at most 0.4 us)
TEN_ON = 0.45e-6
STEP_AT = 1.6e-6
STEP = -1e-9  # the reference moves 1 ns earlier
SETTLE_STOP = 4.8e-6
TEN_CYCLES = 12  # the first two after the loop closes are not judged
FIRST_DIV = 6e-9  # first divider edge of the behavioural divider, at 100 MHz from phase 0
LOCK_OFFSET = 1.7e-9  # divider behind the reference in lock, the bleed offset and some
WORD = (19, 629146)  # 19.6
SETTLE_BAND = 0.1  # of the step; the averaged modulator phase stays well inside it
LOCK_WINDOW_NS = 1.5  # the modulator swings the divider phase by about +-1 ns
MOVING = 8  # cycles, averages the modulator's phase out of the step response

SETTLE_DECK = "bench/loop_settle.sp"
FULL_DECK = "bench/loop_full.sp"
DIGITAL = ["bench/mash_dcosim.inc", "build/rtl/mash111.vvp"]
SETTLE_DIGITAL = ["bench/models/mash_direct.inc", "build/rtl/mash111.vvp"]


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
    return f"* reference through its source impedance\nvref ref_src 0 pwl({pwl})\nrref ref_src ref 50\n"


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


def fit_text(levels, freq_mhz, div_delay, div_edge, cvco):
    pairs = ", ".join(f"{v:g}, {f:.4f}" for v, f in zip(levels, freq_mhz))
    return (f".func fvco_mhz(x) = {{pwl(x, {pairs})}}\n"
            f".param div_delay={div_delay:.4g} div_edge={div_edge:.4g} cvco={cvco:.4g}\n")


def read_waves(result, names):
    rows = np.array(result.table("loop.txt"))
    if rows.shape[1] != len(names) + 1:
        raise spice.SimulationError(f"{result.folder}: loop.txt has {rows.shape[1]} columns")
    return rows[:, 0], {name: rows[:, i + 1] for i, name in enumerate(names)}


def band_bits(band):
    return {f"b{bit}": (band >> bit) & 1 for bit in range(4)}


def fitted_blocks(setup, folder, jobs):
    """What the behavioural oscillator and divider take from their benches at this corner."""
    target = word_value() * 100.0
    vco = vco_measure.tune(setup, folder / "vco", jobs, temps=[setup.temp])
    curves = {int(band): freq for band, freq in vco["curves"][float(setup.temp)].items()}
    band, vtune_lock = pick_band(curves, target)
    divider, _ = divider_measure.divider(setup, folder / "divider", jobs, fin=target * 1e6,
                                         moduli=(20,))
    levels = np.array(vco_measure.LEVELS)
    freq = np.array(curves[band])
    kvco = float(np.interp(vtune_lock, levels[1:], np.diff(freq) / np.diff(levels)))
    cin = vco_measure.input_capacitance(setup, folder / "vco_cin")
    cin_levels = np.array([0.8, 1.2, 1.6, 2.0, 2.4])
    cin_ff = np.array([cin[f"vtune_cap_ff_{round(level * 10)}"] for level in cin_levels])
    cvco = float(np.interp(vtune_lock, cin_levels, cin_ff)) * 1e-15
    return {
        "band": band,
        "vtune_lock": vtune_lock,
        "kvco_mhz_per_v": kvco,
        "levels": levels.tolist(),
        "freq_mhz": freq.tolist(),
        "div_delay_s": divider["divider_delay_ps"] * 1e-12,
        "cvco_f": cvco,
        "target_mhz": target,
    }


def settling_run(setup, folder, fit):
    vdd_lv = float(setup.params.get("vdd_lv", 1.2))
    div_edge = 60e-12
    first = FIRST_DIV + fit["div_delay_s"] + div_edge / 2 - LOCK_OFFSET - EDGE / 2
    files = {
        "stimulus.spice": stimulus_text(first, SETTLE_STOP, vdd_lv, STEP_AT, STEP),
        "fit.spice": fit_text(fit["levels"], fit["freq_mhz"], fit["div_delay_s"], div_edge,
                              fit["cvco_f"]),
    }
    params = {"t_on": f"{T_ON:.4g}", "tstep": "200p", "tstop": f"{SETTLE_STOP:.4g}",
              "word_int": WORD[0], "word_frac": WORD[1], "vtune0": f"{fit['vtune_lock']:.4f}"}
    result = spice.run(SETTLE_DECK, folder / "settle", setup, params, files=SETTLE_DIGITAL,
                       generated=files, timeout=4 * 3600)
    names = ["ref", "div", "up", "dn", "vtune", "p0", "p1", "p2", "p3", "ivdd", "ivdd_lv"]
    time, waves = read_waves(result, names)
    waves["reversals"] = result.figures.get("cosim_time_reversals", 0.0)
    waves["cpu_s"] = vco_measure.analysis_seconds(result.log)
    return time, waves


def settling_figures(time, waves, vdd_lv):
    """Lock, the step's settling time and peak, and the pulse widths at lock.

    The phase error is averaged over MOVING cycles, which takes out most of the modulator's
    divider phase, and settling is judged within SETTLE_BAND of the step.
    """
    level = vdd_lv / 2
    edges, error = measure.phase_error(measure.crossings(time, waves["ref"], level),
                                       measure.crossings(time, waves["div"], level))
    keep = edges > T_ON + T_REF
    edges, error = edges[keep], error[keep]
    smooth = moving_average(error)
    vtune_at_edges = measure.sample_at(time, waves["vtune"], edges)
    settled = measure.settled_value(smooth)
    band = SETTLE_BAND * abs(STEP) * 1e9
    up_width, dn_width = measure.mean_pulse_widths(time, waves["up"], waves["dn"], level)
    return {
        "edges": edges,
        "error_ns": error,
        "smooth_ns": smooth,
        "phase_error_ns": settled,
        "settle_time_us": measure.settling_time(edges, smooth, STEP_AT, band, settled) * 1e6,
        "peak_error_ns": measure.peak_error(edges, smooth, STEP_AT, settled),
        "up_width_ns": up_width,
        "dn_width_ns": dn_width,
        "locked": measure.locked(error, vtune_at_edges, LOCK_WINDOW_NS),
        "vtune_end": float(waves["vtune"][-1]),
    }


def moving_average(values, length=MOVING):
    values = np.asarray(values, dtype=float)
    if values.size < length:
        raise spice.SimulationError(f"{values.size} cycles are fewer than the average's {length}")
    kernel = np.ones(length) / length
    averaged = np.convolve(values, kernel, mode="valid")
    return np.concatenate((np.full(length - 1, averaged[0]), averaged))


def model_step(fit, pump_figures):
    """The model's answer to the same reference step, measured as on the run."""
    lf = loop_filter.nominal(fit["cvco_f"])
    loop = loop_model.Loop(icp=pump_figures["icp_up_ua"] * 1e-6,
                           ibleed=pump_figures["ibleed_ua"] * 1e-6,
                           kvco=fit["kvco_mhz_per_v"] * 1e6, n=word_value(), lf=lf,
                           vtune_lock=fit["vtune_lock"])
    response = loop_model.step_response(loop, step=STEP, cycles=400)
    error_ns = response.error * 1e9
    smooth = moving_average(error_ns)
    settled = measure.settled_value(smooth)
    band = SETTLE_BAND * abs(STEP) * 1e9
    return {
        "settle_time_us": measure.settling_time(response.t_ref, smooth, response.t_step, band,
                                                settled) * 1e6,
        "peak_error_ns": measure.peak_error(response.t_ref, smooth, response.t_step, settled),
        "phase_error_ns": settled,
        "offset_ns": loop.offset * 1e9,
    }


def ten_cycles(setup, folder, band, vtune):
    """All transistors: the filter starts at the locked vtune, the reference starts at TEN_ON
    once the bias has settled, and the loop runs TEN_CYCLES from there."""
    vdd_lv = float(setup.params.get("vdd_lv", 1.2))
    stop = TEN_ON + TEN_CYCLES * T_REF
    files = {"stimulus.spice": stimulus_text(TEN_ON, stop, vdd_lv)}
    params = dict(band_bits(band), t_on=f"{TEN_ON:.4g}", tstep="10p", tstop=f"{stop:.4g}",
                  word_int=WORD[0], word_frac=WORD[1], vtune0=f"{vtune:.4f}")
    result = spice.run(FULL_DECK, folder / "ten", setup, params, files=DIGITAL, generated=files,
                       timeout=4 * 3600)
    names = ["ref", "div", "up", "dn", "vtune", "tp", "tn", "p0", "p1", "p2", "p3", "ivdd",
             "ivdd_lv"]
    time, waves = read_waves(result, names)
    waves["reversals"] = result.figures.get("cosim_time_reversals", 0.0)
    waves["cpu_s"] = vco_measure.analysis_seconds(result.log)
    return time, waves


def modulus_at(time, waves, edges, level):
    bits = [measure.sample_at(time, waves[f"p{bit}"], edges) > level for bit in range(4)]
    return 16 + sum(bit_values.astype(int) << i for i, bit_values in enumerate(bits))


def ten_cycle_figures(time, waves, vdd, vdd_lv):
    """Count, correction sign and power of the all-transistor run."""
    level = vdd_lv / 2
    ref_edges = measure.crossings(time, waves["ref"], level)
    div_edges = measure.crossings(time, waves["div"], level)
    vco_edges = measure.crossings(time, waves["tp"] - waves["tn"], 0.0)
    judged = div_edges[div_edges > TEN_ON + 2 * T_REF]
    if judged.size < 4:
        raise spice.SimulationError(f"only {judged.size} divider edges after the loop closed")

    # the register loads p at each div edge, so the value before edge k sets period k
    moduli = modulus_at(time, waves, judged[:-1] - 0.5e-9, level)
    counts_ok = measure.count_check(vco_edges, judged, moduli)

    # a reference ahead of the divider must raise vtune, and a higher vtune a faster VCO
    edges, error = measure.phase_error(ref_edges[ref_edges > TEN_ON], div_edges)
    vtune_at = measure.sample_at(time, waves["vtune"], edges)
    lead = float(np.mean(error))
    rise = float(vtune_at[-1] - vtune_at[0])
    periods = np.diff(vco_edges[vco_edges > TEN_ON])
    half = periods.size // 2
    speedup = float(np.mean(periods[:half]) - np.mean(periods[half:]))
    sign_ok = (lead > 0) == (rise > 0) and (rise > 0) == (speedup > 0)

    window = time > TEN_ON + 2 * T_REF
    power = (-np.mean(waves["ivdd"][window]) * vdd - np.mean(waves["ivdd_lv"][window]) * vdd_lv)
    return {
        "count_ok": bool(counts_ok),
        "sign_ok": bool(sign_ok),
        "power_mw": power * 1e3,
        "ten_lead_ns": lead,
        "ten_vtune_rise_mv": rise * 1e3,
        "ten_vco_speedup_fs": speedup * 1e15,
        "ten_cycles_judged": int(judged.size),
    }


def loop_bench(setup, folder, jobs, plot=None):
    folder = Path(folder)
    fit = fitted_blocks(setup, folder, jobs)
    pump_figures = pump_measure.measure(setup.corner, folder / "pump", workers=min(jobs, 2))
    vdd_lv = float(setup.params.get("vdd_lv", 1.2))

    with ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(settling_run, setup, folder, fit)
        ten_job = pool.submit(ten_cycles, setup, folder, fit["band"], fit["vtune_lock"])
        time, waves = settle_job.result()
        ten_time, ten_waves = ten_job.result()

    run = settling_figures(time, waves, vdd_lv)
    if plot:
        plot_lock(time, waves, run, plot, f"settling run at {setup.corner}, band {fit['band']}, "
                  f"word {word_value():.4f} (schematic, behavioural VCO and divider)")
    model = model_step(fit, pump_figures)
    agreement = measure.agreement(model["settle_time_us"], model["peak_error_ns"],
                                  run["settle_time_us"], run["peak_error_ns"])
    ten = ten_cycle_figures(ten_time, ten_waves, setup.vdd, vdd_lv)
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
        "model_settle_time_us": model["settle_time_us"],
        "model_peak_error_ns": model["peak_error_ns"],
        "settle_error_pct": agreement["settle_error_pct"],
        "peak_error_pct": agreement["peak_error_pct"],
        "band": fit["band"],
        "vtune_lock_fit": fit["vtune_lock"],
        "vtune_end": run["vtune_end"],
        "kvco_mhz_per_v": fit["kvco_mhz_per_v"],
        "divider_delay_ps": fit["div_delay_s"] * 1e12,
        "settle_cosim_reversals": waves["reversals"],
        "ten_cosim_reversals": ten_waves["reversals"],
        "settle_cpu_s": waves["cpu_s"],
        "ten_cpu_s": ten_waves["cpu_s"],
    }
    for name in ("ten_lead_ns", "ten_vtune_rise_mv", "ten_vco_speedup_fs", "ten_cycles_judged"):
        figures[name] = ten[name]
    return figures


def plot_lock(time, waves, run, path, title):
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
    bottom.axvline(STEP_AT * 1e6, color="grey", lw=0.6, ls="--")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("div - ref (ns)")
    bottom.legend(loc="upper right", fontsize=7)
    bottom.grid(alpha=0.3)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
