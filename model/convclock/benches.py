"""The command benches blocks, pump and loop: block decks, fitted figures and the model."""

import argparse
import json
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from convclock import filter as loop_filter
from convclock import loop as loop_model
from convclock import loopbench, mash, noise, spice, spur
from convclock.measure import bankstep
from convclock.measure import divider as divider_measure
from convclock.measure import lockwin as lockwin_measure
from convclock.measure import pfd as pfd_measure
from convclock.measure import pump as pump_measure
from convclock.measure import vco as vco_measure


FITTED = "fitted.json"


def workers():
    count = os.environ.get("CONVCLOCK_JOBS")
    if count:
        return max(1, int(count))
    return max(1, (os.cpu_count() or 2) // 3)


def print_figures(figures, stream=sys.stdout):
    for name, value in figures.items():
        if isinstance(value, bool):
            value = int(value)
        if isinstance(value, (int, float)) and math.isfinite(value):
            print(f"{name} = {value:.6g}", file=stream)
        else:
            raise spice.SimulationError(f"figure {name} has no finite value: {value!r}")


WORDS = (19.5, 19.6, 20.0, 20.25, 20.5)
MODEL_CYCLES = 1500
WORD_TARGET_MHZ = 2000.0


# fitted parameters

def temp_key(temp):
    return f"{float(temp):g}"


def need(table, *path):
    """table[path[0]][path[1]]..., failing on a missing or unmeasured entry."""
    value = table
    for key in path:
        if not isinstance(value, dict) or key not in value or value[key] is None:
            raise spice.SimulationError(f"fitted parameters: no {'/'.join(map(str, path))}")
        value = value[key]
    return value


def window_steps(levels, window=vco_measure.WINDOW):
    return [[float(low), float(high)] for low, high in zip(levels[:-1], levels[1:])
            if low >= window[0] - 1e-9 and high <= window[1] + 1e-9]


def fitted_parameters(setup, vco_figures, pump_figures, divider_figures, cin, corner_filter):
    """What the model takes from this corner's benches, in the form of fitted.json."""
    levels = list(vco_measure.LEVELS)
    curves = {temp_key(t): {str(b): list(map(float, f)) for b, f in bands.items()}
              for t, bands in vco_figures["curves"].items()}
    steps = window_steps(levels)
    kvco, centre = {}, {}
    for temp, bands in curves.items():
        kvco[temp], centre[temp] = {}, {}
        for band, freq in bands.items():
            kvco[temp][band] = [float(s) for s in vco_measure.window_slopes(levels, freq)]
            centre[temp][band] = float(vco_measure.centre_kvco(levels, freq))
    drift = None
    ends = [temp_key(t) for t in vco_measure.TEMPS]
    if all(t in curves for t in ends):
        span = vco_measure.TEMPS[1] - vco_measure.TEMPS[0]
        cold, hot = curves[ends[0]], curves[ends[1]]
        drift = {
            "from_c": vco_measure.TEMPS[0],
            "to_c": vco_measure.TEMPS[1],
            "frequency_mhz_per_c": {
                b: (vco_measure.frequency_at(levels, hot[b], vco_measure.CENTRE)
                    - vco_measure.frequency_at(levels, cold[b], vco_measure.CENTRE)) / span
                for b in cold},
            "kvco_centre_mhz_per_v_per_c": {
                b: (centre[ends[1]][b] - centre[ends[0]][b]) / span for b in cold},
        }
    cin_levels = sorted(float(name.rsplit("_", 1)[1]) / 10 for name in cin
                        if name.startswith("vtune_cap_ff_"))
    cin_farad = [cin[f"vtune_cap_ff_{round(level * 10)}"] * 1e-15 for level in cin_levels]
    record = corner_filter.network.record()
    record.update(bias_v=loop_filter.BIAS, model_error_pct=corner_filter.error * 100)
    return {
        "corner": {"name": setup.corner, "temp_c": float(setup.temp), "vdd": float(setup.vdd),
                   "params": dict(setup.params)},
        "vco": {
            "levels_v": levels,
            "window_v": list(vco_measure.WINDOW),
            "centre_v": vco_measure.CENTRE,
            "window_steps_v": steps,
            "frequency_mhz": curves,
            "kvco_mhz_per_v": kvco,
            "kvco_centre_mhz_per_v": centre,
            "drift": drift,
            "input_capacitance": {"levels_v": cin_levels, "farad": cin_farad, "band": 8},
        },
        "pump": {
            "icp_up_a": pump_figures["icp_up_ua"] * 1e-6,
            "icp_dn_a": pump_figures["icp_dn_ua"] * 1e-6,
            "mismatch_pct": pump_figures["icp_mismatch_pct"],
            "ibleed_a": pump_figures["ibleed_ua"] * 1e-6,
            "icp_r1_v": pump_figures["icp_r1_v"],
            "offset_s": pump_figures["offset_ns"] * 1e-9,
        },
        "divider": {"delay_s": divider_figures["divider_delay_ps"] * 1e-12},
        "filter": record,
        # filled once the noise benches have run
        "noise": None,
    }


def cvco_at(fitted, vtune):
    table = need(fitted, "vco", "input_capacitance")
    levels = np.asarray(need(table, "levels_v"), dtype=float)
    farad = np.asarray(need(table, "farad"), dtype=float)
    if levels.size < 2 or levels.shape != farad.shape or not np.all(np.isfinite(farad)):
        raise spice.SimulationError("fitted parameters: garbled VCO input capacitance")
    if not levels[0] - 1e-9 <= vtune <= levels[-1] + 1e-9:
        raise spice.SimulationError(f"no VCO input capacitance at {vtune} V")
    return float(np.interp(vtune, levels, farad))


def model_loop(fitted, kvco_mhz_per_v, cvco, word):
    network = loop_filter.LoopFilter.from_record(need(fitted, "filter")).with_vco(cvco)
    return loop_model.Loop(icp=need(fitted, "pump", "icp_up_a"),
                           ibleed=need(fitted, "pump", "ibleed_a"),
                           kvco=kvco_mhz_per_v * 1e6, n=word, lf=network)


def word_band(fitted, target_mhz=WORD_TARGET_MHZ):
    """The band the search picks for the target, and its window-centre Kvco (MHz/V)."""
    own = temp_key(need(fitted, "corner", "temp_c"))
    curves = {int(b): f for b, f in need(fitted, "vco", "frequency_mhz", own).items()}
    band, _ = loopbench.pick_band(curves, target_mhz)
    return band, float(need(fitted, "vco", "kvco_centre_mhz_per_v", own, str(band)))


def one_sided_margin_ps(fitted, words=WORDS, cycles=MODEL_CYCLES):
    """Least divider-minus-reference phase over the modulator's sequence at each word (model).

    In lock the up pulse outlasts the down pulse by exactly this phase, so the pump stays
    one-sided while it is positive.
    """
    _, kvco = word_band(fitted)
    cvco = cvco_at(fitted, vco_measure.CENTRE)
    least = np.inf
    for word in words:
        integer, fraction = mash.word_code(word)
        n_mash, _ = mash.run(integer, fraction, cycles)
        loop = model_loop(fitted, kvco, cvco, float(np.mean(integer + n_mash)))
        t_ref, t_div, _, slipped = loop_model.simulate(loop, np.zeros(cycles), integer + n_mash)
        if slipped:
            raise spice.SimulationError(f"model slipped at word {word}")
        settle = cycles // 3
        least = min(least, float(np.min(t_div[settle:] - t_ref[settle:])))
    if not np.isfinite(least):
        raise spice.SimulationError("no one-sided margin")
    return least * 1e12


def loop_figures(fitted, word=20.0):
    """Phase margin at every band and window step of the corner's own temperature, each
    with its step's Kvco and the VCO input capacitance at the step's middle, and the
    bandwidth at the band that the word picks (model, sampled and continuous)."""
    own = temp_key(need(fitted, "corner", "temp_c"))
    steps = need(fitted, "vco", "window_steps_v")
    slopes = need(fitted, "vco", "kvco_mhz_per_v", own)
    if not slopes:
        raise spice.SimulationError("fitted parameters: no bands")
    worst, worst_continuous = None, None
    for band, values in slopes.items():
        if len(values) != len(steps):
            raise spice.SimulationError(f"band {band}: {len(values)} window steps, want {len(steps)}")
        for (low, high), kvco in zip(steps, values):
            vtune = 0.5 * (low + high)
            loop = model_loop(fitted, kvco, cvco_at(fitted, vtune), word)
            _, margin = loop_model.margins(loop)
            _, continuous, _ = loop_model.continuous_figures(loop)
            if not (np.isfinite(margin) and np.isfinite(continuous)):
                raise spice.SimulationError(f"band {band} at {vtune} V: no phase margin")
            if worst is None or margin < worst[0]:
                worst = (margin, int(band), vtune, float(kvco))
            if worst_continuous is None or continuous < worst_continuous:
                worst_continuous = continuous

    band, kvco = word_band(fitted)
    centre = model_loop(fitted, kvco, cvco_at(fitted, vco_measure.CENTRE), word)
    crossover, _ = loop_model.margins(centre)
    continuous_crossover, _, continuous_bandwidth = loop_model.continuous_figures(centre)
    return {
        "phase_margin_deg": float(worst[0]),
        "phase_margin_band": worst[1],
        "phase_margin_vtune_v": worst[2],
        "phase_margin_kvco_mhz_per_v": worst[3],
        "phase_margin_continuous_deg": float(worst_continuous),
        "loop_bw_mhz": loop_model.bandwidth(centre) / 1e6,
        "loop_bw_continuous_mhz": continuous_bandwidth / 1e6,
        "crossover_mhz": crossover / 1e6,
        "crossover_continuous_mhz": continuous_crossover / 1e6,
        "word_band": band,
        "kvco_word_mhz_per_v": kvco,
    }


def run_deck(deck, setup, folder):
    return dict(spice.run(deck, folder, setup).figures)


def blocks(setup, folder, jobs):
    """Every leaf block's bench at this corner, the fitted parameters, then the model."""
    folder = Path(folder)
    corner_filter = loop_filter.at_corner(setup, folder / "lf")
    vco_figures = vco_measure.tune(setup, folder / "vco", jobs)

    # the real load at the bounding points; the row takes the worse of the two ranges, the
    # pair's worse stress, and the divider the loaded tank's least swing
    loaded = vco_measure.loaded_check(setup, folder / "vco_loaded", jobs, sweep=folder / "vco")
    vco_figures["vco_range_margin_standin_mhz"] = vco_figures["vco_range_margin_mhz"]
    vco_figures["vco_range_margin_mhz"] = min(vco_figures["vco_range_margin_mhz"],
                                              loaded["loaded_range_margin_mhz"])
    vco_figures["vce_peak_max_v"] = max(vco_figures["vce_peak_max_v"], loaded["loaded_vce_peak_max_v"])
    vco_figures["vbc_peak_max_v"] = max(vco_figures["vbc_peak_max_v"], loaded["loaded_vbc_peak_max_v"])
    vco_figures.update(loaded)

    # the bank's codes at -40 C, and unit 7's step, which takes band 7 and 8 from the sweep
    from convclock.measure import bank

    code_figures = bank.codes(setup, folder / "bank_codes")
    bank_step, bank_figures, bank_table = bankstep.measure(setup, folder / "bank_step", jobs,
                                                           tuned=folder / "vco")

    # the loaded tank's least swing drives the divider, whose runs go on beside the shorter
    # benches
    with ThreadPoolExecutor(max_workers=1) as pool:
        divider_job = pool.submit(divider_measure.over_temperatures, setup, folder / "divider",
                                  amp=loaded["loaded_tank_swing_min_v"] / 2)
        pump_figures = pump_measure.measure(setup.corner, folder / "pump", workers=min(jobs, 2))
        pfd_figures = pfd_measure.measure(setup.corner, folder / "pfd")
        cin = vco_measure.input_capacitance(setup, folder / "vco_cin")
        charge_figures, charge_curve = pump_measure.charge_measure(setup, folder / "pump_charge")
        lockwin_figures = lockwin_measure.measure(setup.corner, folder / "lockwin")
        wincmp_figures = run_deck("bench/wincmp.sp", setup, folder / "wincmp")
        searchcnt_figures = run_deck("bench/searchcnt.sp", setup, folder / "searchcnt")
        divider_figures = divider_job.result()

    fitted = fitted_parameters(setup, vco_figures, pump_figures, divider_figures, cin,
                               corner_filter)
    fitted["pump"]["charge_curve"] = {"width_s": [float(w) for w in charge_curve["width_s"]],
                                      "charge_c": [float(q) for q in charge_curve["charge_c"]]}
    fitted["lockwin"] = {"window_lo_s": lockwin_figures["window_lo_ns"] * 1e-9,
                         "window_hi_s": lockwin_figures["window_hi_ns"] * 1e-9}
    fitted["vco"]["bank_step"] = bank_step
    folder.mkdir(parents=True, exist_ok=True)
    (folder / FITTED).write_text(json.dumps(fitted, indent=1))
    fitted = json.loads((folder / FITTED).read_text())

    figures = {
        "vco_range_margin_mhz": vco_figures["vco_range_margin_mhz"],
        "band_overlap_steps": vco_figures["band_overlap_steps"],
        "range_margin_low_mhz": vco_figures["range_margin_low_mhz"],
        "range_margin_high_mhz": vco_figures["range_margin_high_mhz"],
        "vce_peak_max_v": vco_figures["vce_peak_max_v"],
        "vbc_peak_max_v": vco_figures["vbc_peak_max_v"],
        "kvco_window_min_mhz_per_v": vco_figures["kvco_window_min"],
        "kvco_window_max_mhz_per_v": vco_figures["kvco_window_max"],
        "vco_current_ma": vco_figures["vco_current_ma"],
        "buf_current_ma": vco_figures["buf_current_ma"],
        "icp_up_ua": pump_figures["icp_up_ua"],
        "icp_dn_ua": pump_figures["icp_dn_ua"],
        "ibleed_ua": pump_figures["ibleed_ua"],
        "icp_r1_v": pump_figures["icp_r1_v"],
        "offset_ns": pump_figures["offset_ns"],
        "reset_ps": pfd_figures["reset_ps"],
        "reset_over_shift": pfd_figures["reset_over_shift"],
        "divider_count_ok": divider_figures["divider_count_ok"],
        "divider_delay_ps": divider_figures["divider_delay_ps"],
        "divider_current_ma": divider_figures["divider_current_ma"],
        "divider_power_mw": divider_figures["divider_current_ma"] * setup.vdd,
        "divider_drive_amp_v": loaded["loaded_tank_swing_min_v"] / 2,
        "vco_range_margin_standin_mhz": vco_figures["vco_range_margin_standin_mhz"],
        "loaded_margin_low_mhz": loaded["loaded_margin_low_mhz"],
        "loaded_margin_high_mhz": loaded["loaded_margin_high_mhz"],
        "loaded_vce_peak_max_v": loaded["loaded_vce_peak_max_v"],
        "loaded_vbc_peak_max_v": loaded["loaded_vbc_peak_max_v"],
        "loaded_tank_swing_min_v": loaded["loaded_tank_swing_min_v"],
        "loaded_pre_swing_min_v": loaded["loaded_pre_swing_min_v"],
        "standin_error_mhz": loaded["standin_error_mhz"],
        "vco_sweep_cpu_s": vco_figures["cpu_s"],
        "prescaler_vbc_max_v": divider_figures["prescaler_vbc_max_v"],
        "cml2cmos_vbc_max_v": divider_figures["cml2cmos_vbc_max_v"],
    }
    for prefix, table in (("wincmp", wincmp_figures), ("searchcnt", searchcnt_figures),
                          ("pump", charge_figures)):
        for name, value in table.items():
            figures[f"{prefix}_{name}"] = value
    figures.update(lockwin_figures)
    # the wrong outputs by name go to the log; their count is the figure
    for code, unit, level in code_figures["wrong"]:
        print(f"# bank code {code}: unit {unit} at {level}")
    figures.update({name: value for name, value in code_figures.items() if name != "wrong"})
    figures.update(bank_figures)
    print("\n".join(bankstep.comments(bank_table, setup.corner)))
    figures["vtune_cap_max_ff"] = max(need(fitted, "vco", "input_capacitance", "farad")) * 1e15
    figures.update(corner_filter.figures())
    figures.update(loop_figures(fitted))
    figures["one_sided_margin_ps"] = one_sided_margin_ps(fitted)

    # jitter and spur on the loop at word 20.0
    _, kvco = word_band(fitted)
    centre = model_loop(fitted, kvco, cvco_at(fitted, vco_measure.CENTRE), 20.0)
    noise_figures, _ = noise.figures(setup, folder / "noise", jobs, centre, vco_figures,
                                     pump_figures, pfd_figures)
    figures.update(noise_figures)
    fitted["noise"] = {name: value for name, value in noise_figures.items()
                       if name.startswith(("jitter_", "vco_", "edge_", "ripple_"))}

    # drift ramp and cold start on the model
    from convclock import coldstart, drift

    fitted["wincmp"] = {name: wincmp_figures[name]
                        for name in ("lo_set_v", "lo_clear_v", "hi_set_v", "hi_clear_v")}
    fitted["bias"] = {"settle_s": pump_figures["bias_settle_us"] * 1e-6,
                      "vmid_v": pump_figures["vmid"]}
    (folder / FITTED).write_text(json.dumps(fitted, indent=1))
    drift_figures, _, drift_lines = drift.figures(fitted)
    start_figures, _, start_lines = coldstart.figures(fitted)
    figures.update(drift_figures)
    figures.update(start_figures)
    print("\n".join(drift_lines + start_lines))

    # fractional spurs on the model
    figures.update(spur.figures(fitted))
    return figures


def pump(setup, folder, jobs):
    """The pump in lock, one mismatch sample when signoff gives a seed, and its one-sided margin."""
    return pump_measure.lock_sample(setup, folder / "pump_lock", os.environ.get("SIGNOFF_SEED"))


def loop(setup, folder, jobs, plot=None):
    """The settling run on the fitted oscillator and divider, then ten cycles on transistors."""
    return loopbench.loop_bench(setup, folder, jobs, plot)


COMMANDS = {"blocks": blocks, "pump": pump, "loop": loop}


def main(argv=None):
    parser = argparse.ArgumentParser(description="convclock command benches")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("--corner", help="corner of the limits file (default: signoff's)")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--plot", help="loop: write the lock transient to this PNG")
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "runs"
    else:
        if not args.corner:
            parser.error("--corner is needed outside signoff")
        folder = spice.ROOT / "build" / args.command / args.corner
    setup = spice.Setup.from_environment(args.corner)
    jobs = args.jobs or workers()

    try:
        if args.command == "loop":
            figures = loop(setup, folder, jobs, args.plot)
        else:
            figures = COMMANDS[args.command](setup, folder, jobs)
    except (spice.SimulationError, loop_filter.FilterError, loop_model.LoopError) as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.json").write_text(json.dumps(figures, indent=1, sort_keys=True))
    print_figures(figures)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{args.command}_cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"{args.command} at {setup.corner}: figures in {folder / 'figures.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
