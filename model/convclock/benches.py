"""The command benches blocks, pump and loop: block decks, fitted figures and the model."""

import argparse
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from convclock import filter as loop_filter
from convclock import loop as loop_model
from convclock import loopbench, mash, spice
from convclock.measure import divider as divider_measure
from convclock.measure import pfd as pfd_measure
from convclock.measure import pump as pump_measure
from convclock.measure import vco as vco_measure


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


def model_loop(pump_figures, kvco_mhz_per_v, word, cvco=loop_filter.CVCO):
    lf = loop_filter.nominal(cvco)
    return loop_model.Loop(icp=pump_figures["icp_up_ua"] * 1e-6,
                           ibleed=pump_figures["ibleed_ua"] * 1e-6,
                           kvco=kvco_mhz_per_v * 1e6, n=word, lf=lf)


def one_sided_margin_ps(pump_figures, kvco_mhz_per_v, cvco, words=WORDS, cycles=MODEL_CYCLES):
    """Least divider-minus-reference phase over the modulator's sequence at each word (model).

    In lock the up pulse outlasts the down pulse by exactly this phase, so the pump stays
    one-sided while it is positive.
    """
    least = np.inf
    for word in words:
        integer, fraction = mash.word_code(word)
        n_mash, _ = mash.run(integer, fraction, cycles)
        loop = model_loop(pump_figures, kvco_mhz_per_v, float(np.mean(integer + n_mash)), cvco)
        t_ref, t_div, _, slipped = loop_model.simulate(loop, np.zeros(cycles), integer + n_mash)
        if slipped:
            raise spice.SimulationError(f"model slipped at word {word}")
        settle = cycles // 3
        least = min(least, float(np.min(t_div[settle:] - t_ref[settle:])))
    return least * 1e12


def loop_figures(pump_figures, vco_figures, cvco):
    """Phase margin over bands and the window, and the bandwidth at word 20.0 (model)."""
    margins = []
    for band, slopes in vco_figures["per_temp_slopes"].items():
        for kvco in slopes:
            loop = model_loop(pump_figures, kvco, 20.0, cvco)
            margins.append(loop_model.margins(loop)[1])
    centre = model_loop(pump_figures, vco_figures["kvco_word20"], 20.0, cvco)
    crossover, _ = loop_model.margins(centre)
    return {
        "phase_margin_deg": float(min(margins)),
        "loop_bw_mhz": loop_model.bandwidth(centre) / 1e6,
        "crossover_mhz": crossover / 1e6,
    }


def run_deck(deck, setup, folder):
    return dict(spice.run(deck, folder, setup).figures)


def blocks(setup, folder, jobs):
    """Every leaf block's bench at this corner, then the model on what they gave."""
    vco_figures = vco_measure.tune(setup, folder / "vco", jobs)
    pump_figures = pump_measure.measure(setup.corner, folder / "pump", workers=min(jobs, 2))
    pfd_figures = pfd_measure.measure(setup.corner, folder / "pfd")
    divider_figures, _ = divider_measure.divider(setup, folder / "divider", jobs)
    cin = vco_measure.input_capacitance(setup, folder / "vco_cin")
    cvco = max(value for name, value in cin.items() if name.startswith("vtune_cap_ff_")) * 1e-15
    wincmp_figures = run_deck("bench/wincmp.sp", setup, folder / "wincmp")
    searchcnt_figures = run_deck("bench/searchcnt.sp", setup, folder / "searchcnt")

    own = float(setup.temp)
    curves = {int(b): f for b, f in vco_figures["curves"][own].items()}
    band, _ = loopbench.pick_band(curves, 2000.0)
    levels = np.array(vco_measure.LEVELS)
    window = (levels >= vco_measure.WINDOW[0]) & (levels <= vco_measure.WINDOW[1])
    slopes = {b: np.diff(np.array(f)[window]) / np.diff(levels[window]) for b, f in curves.items()}
    vco_figures["per_temp_slopes"] = slopes
    vco_figures["kvco_word20"] = float(vco_figures["kvco_mhz_per_v"][band])

    figures = {
        "vco_range_margin_mhz": vco_figures["vco_range_margin_mhz"],
        "band_overlap_steps": vco_figures["band_overlap_steps"],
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
    }
    for prefix, table in (("wincmp", wincmp_figures), ("searchcnt", searchcnt_figures)):
        for name, value in table.items():
            figures[f"{prefix}_{name}"] = value
    figures["vtune_cap_max_ff"] = cvco * 1e15
    figures.update(loop_figures(pump_figures, vco_figures, cvco))
    figures["one_sided_margin_ps"] = one_sided_margin_ps(pump_figures, vco_figures["kvco_word20"],
                                                         cvco)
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
    except spice.SimulationError as error:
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
