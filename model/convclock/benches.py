"""The command benches blocks, pump and loop: block decks, fitted figures and the model."""

import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from convclock import filter as loop_filter
from convclock import loop as loop_model
from convclock import coldstart, drift, loopbench, noise, spice, spur
from convclock.fitted_loop import (FITTED, ONE_SIDED_WORDS, cvco_at, loop_figures, model_loop,
                                   need, one_sided_sweep, print_figures, temp_key,
                                   window_steps, word_band)
from convclock.measure import bankstep
from convclock.measure import divider as divider_measure
from convclock.measure import lockwin as lockwin_measure
from convclock.measure import pfd as pfd_measure
from convclock.measure import pump as pump_measure
from convclock.measure import vco as vco_measure


def workers():
    count = os.environ.get("CONVCLOCK_JOBS")
    if count:
        return max(1, int(count))
    return max(1, (os.cpu_count() or 2) // 3)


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
            "compliance": pump_figures["compliance"],
        },
        "divider": {"delay_s": divider_figures["divider_delay_ps"] * 1e-12},
        "filter": record,
        # filled once the noise benches have run
        "noise": None,
    }


def run_deck(deck, setup, folder):
    return dict(spice.run(deck, folder, setup).figures)


def blocks(setup, folder, jobs):
    """Every leaf block's bench at this corner, the fitted parameters, then the model."""
    folder = Path(folder)

    def step(name):
        return spice.Stage(f"blocks {setup.corner}: {name}")

    with step("filter"):
        corner_filter = loop_filter.at_corner(setup, folder / "lf")
    with step("vco tuning"):
        vco_figures = vco_measure.tune(setup, folder / "vco", jobs)

    # the real load at the bounding points; the row takes the worse of the two ranges, the
    # pair's worse stress, and the divider the loaded tank's least swing
    with step("vco with the real load"):
        loaded = vco_measure.loaded_check(setup, folder / "vco_loaded", jobs, sweep=folder / "vco")
    vco_figures["vco_range_margin_standin_mhz"] = vco_figures["vco_range_margin_mhz"]
    vco_figures["vco_range_margin_mhz"] = min(vco_figures["vco_range_margin_mhz"],
                                              loaded["loaded_range_margin_mhz"])
    vco_figures["vce_peak_max_v"] = max(vco_figures["vce_peak_max_v"], loaded["loaded_vce_peak_max_v"])
    vco_figures["vbc_peak_max_v"] = max(vco_figures["vbc_peak_max_v"], loaded["loaded_vbc_peak_max_v"])
    vco_figures.update(loaded)

    # the loaded tank's impedance with the pair's tail off, beside its coil alone
    with step("vco tank with the pair off"):
        tank_figures = vco_measure.tank_check(setup, folder / "vco_tank", jobs)

    # the bank's codes at -40 C, and unit 7's step, which takes band 7 and 8 from the sweep
    from convclock.measure import bank

    with step("bank codes and step"):
        code_figures = bank.codes(setup, folder / "bank_codes")
        bank_step, bank_figures, bank_table = bankstep.measure(setup, folder / "bank_step", jobs,
                                                               tuned=folder / "vco")

    # The loaded tank's least swing drives the divider at the VCO's top, band 0 at the window's
    # upper edge, so the count is checked as high as the loop's oscillator reaches at this
    # corner. Its runs go on beside the shorter benches.
    divider_fin = divider_measure.top_frequency(loaded["loaded_top_mhz"])
    with step("divider, pump, pfd and lock window"), ThreadPoolExecutor(max_workers=1) as pool:
        divider_job = pool.submit(divider_measure.over_temperatures, setup, folder / "divider",
                                  amp=loaded["loaded_tank_swing_min_v"] / 2, fin=divider_fin)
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
        "divider_fin_ghz": divider_fin / 1e9,
        "loaded_top_mhz": loaded["loaded_top_mhz"],
        "loaded_runs_selfheat_off": loaded["loaded_runs_selfheat_off"],
        "vco_range_margin_standin_mhz": vco_figures["vco_range_margin_standin_mhz"],
        "loaded_margin_low_mhz": loaded["loaded_margin_low_mhz"],
        "loaded_margin_high_mhz": loaded["loaded_margin_high_mhz"],
        "loaded_vce_peak_max_v": loaded["loaded_vce_peak_max_v"],
        "loaded_vbc_peak_max_v": loaded["loaded_vbc_peak_max_v"],
        "loaded_tank_swing_min_v": loaded["loaded_tank_swing_min_v"],
        "loaded_pre_swing_min_v": loaded["loaded_pre_swing_min_v"],
        "standin_error_mhz": loaded["standin_error_mhz"],
        **tank_figures,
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
    margin, worst_word = one_sided_sweep(fitted)
    figures.update(one_sided_margin_ps=margin * 1e12, one_sided_worst_word=worst_word,
                   one_sided_words=len(ONE_SIDED_WORDS))

    # jitter and spur on the loop at word 20.0
    _, kvco = word_band(fitted)
    centre = model_loop(fitted, kvco, cvco_at(fitted, vco_measure.CENTRE), 20.0)
    with step("noise"):
        noise_figures, _ = noise.figures(setup, folder / "noise", jobs, centre, vco_figures,
                                         pump_figures, pfd_figures)
    figures.update(noise_figures)
    fitted["noise"] = {name: value for name, value in noise_figures.items()
                       if name.startswith(("jitter_", "vco_", "edge_", "ripple_"))}

    # drift ramp and cold start on the model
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


def finish(name, corner, folder, figures, start):
    """A command bench's figures.json and printed figures, its children's CPU and its wall time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.json").write_text(json.dumps(figures, indent=1, sort_keys=True))
    print_figures(figures)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{name}_cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"{name}_wall_s = {time.monotonic() - start:.1f}")
    print(f"{name} at {corner}: figures in {folder / 'figures.json'}")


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
    start = time.monotonic()

    try:
        with spice.Stage(f"{args.command} {setup.corner}"):
            if args.command == "loop":
                figures = loop(setup, folder, jobs, args.plot)
            else:
                figures = COMMANDS[args.command](setup, folder, jobs)
    except (spice.SimulationError, loop_filter.FilterError, loop_model.LoopError) as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1
    finish(args.command, setup.corner, folder, figures, start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
