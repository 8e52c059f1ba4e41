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

from convclock import spice
from convclock.measure import pump as pump_measure

ROOT = spice.ROOT
RTL = ROOT / "rtl"
BENCH_DIR = ROOT / "tests" / "logic"
LOCKWIN_DECK = "bench/lockwin.sp"
WINCMP_DECK = "bench/wincmp.sp"
CORNERS = ("tt", "ss", "ff")
WORDS = (19.5, 19.6, 20.0, 20.25, 20.5)
FULL_CORNER = "tt"

# what the plant takes that no bench at the corner gives yet
TAU_US = 0.5
BANK_STEP_US = 5.5
DRIFT_MHZ = 30.0
DRIFT_US = 40.0
OUTSIDE_ABOVE_WORD = 22.5
# below every band at ff, whose covered range starts highest
OUTSIDE_BELOW_WORD = {"ff": 19.0}

# cases that fail today, each with its reason; they still count as failures
LISTED_MISSES = {}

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


def corner_setup(corner, cells):
    entry = spice.corner(corner)
    return spice.Setup(corner, spice.header_text(corner), spice.netlist_text(cells), float(entry["temp"]),
                       float(entry["vdd"]), dict(entry.get("params", {})))


def analog_figures(corner, folder, window_ns, jobs):
    """Comparator thresholds, phase window and bleed offset at the corner."""
    wincmp = spice.run(WINCMP_DECK, folder / "wincmp", corner_setup(corner, ["wincmp"]))
    figures = {"thresholds": thresholds(wincmp.figures)}
    if window_ns is None:
        # every listed cell, since the deck drives the lockwin cell from the PFD
        lockwin = spice.run(LOCKWIN_DECK, folder / "lockwin", corner_setup(corner, None))
        figures["window_ns"] = window(lockwin.figures)
    else:
        figures["window_ns"] = window_ns
    pump = pump_measure.measure(corner, folder / "pump", workers=jobs)
    figures["offset_ns"] = finite(pump, "offset_ns", "pump bench")
    return figures


def case_names(corner, full, words=WORDS):
    names = [f"lock_{w:g}_{corner}" for w in words]
    if full:
        names += [f"{name}_{corner}" for name in (
            "outside_above", "end_band0", "end_band15", "word_step_small", "word_step_large", "drift",
            "loss_relock", "reset_in_search")]
    if corner in OUTSIDE_BELOW_WORD:
        names.append(f"outside_below_{corner}")
    return names


def run_cases(corner, folder, analog, build):
    """The cocotb cases at one corner; the VCO bands are tuned as the logic selects them."""
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    config = {
        "corner": corner,
        "words": list(WORDS),
        "full": corner == FULL_CORNER,
        "outside_above_word": OUTSIDE_ABOVE_WORD,
        "outside_below_word": OUTSIDE_BELOW_WORD.get(corner),
        "drift_mhz": DRIFT_MHZ,
        "drift_us": DRIFT_US,
        "tau_us": TAU_US,
        "bank_step_us": BANK_STEP_US,
        "tune_folder": str(folder / "vco"),
        "tune_record": str(folder / "bands.jsonl"),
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


def build_bench(build):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[*rtl_sources(), BENCH_DIR / "logic_tb.sv"], hdl_toplevel="logic_tb",
                 build_dir=build, build_args=["-g2012"], always=True, log_file=build / "build.log")


def bands_tuned(folder):
    path = folder / "bands.jsonl"
    if not path.is_file():
        return []
    return [json.loads(line) for line in path.read_text().splitlines() if line.strip()]


def one_corner(corner, folder, window_ns, build):
    analog = analog_figures(corner, folder / corner, window_ns, jobs=1)
    return run_cases(corner, folder / corner, analog, build), bands_tuned(folder / corner)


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
    parser.add_argument("--jobs", type=int, default=2)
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
        bands = sorted(entry["band"] for entry in tuned[corner])
        print(f"# {corner}: bands tuned {bands}")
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
