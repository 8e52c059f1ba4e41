"""Each block's shortest bench at the crossings of process, temperature, supply and passives."""

import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from convclock import fitted_loop, spice
from convclock import filter as loop_filter
from convclock import loop as loop_model
from convclock.measure import divider as divider_measure
from convclock.measure import lockwin as lockwin_measure
from convclock.measure import pfd as pfd_measure
from convclock.measure import prescaler as prescaler_measure
from convclock.measure import pump as pump_measure
from convclock.measure import vco as vco_measure

# Each crossing starts from a corner of the limits file and changes some of its keys. The
# bipolars follow the transistors, the diodes follow the process as they do at the corners.
CROSSINGS = {
    "ss_cold": ("ss", {"temp": -40}),
    "ff_hot_low": ("ff", {"temp": 125, "vdd": 3.135, "params": {"vdd_lv": 1.14}}),
    "ss_bcs": ("ss", {"res": "bcs", "cap": "bcs"}),
    "ff_wcs": ("ff", {"res": "wcs", "cap": "wcs"}),
}

BLOCKS = ("bias", "lvshift", "searchcnt", "wincmp", "filter", "pfd", "lockwin", "pump",
          "divider", "vco_cin", "vco_b0", "vco_b15")
DERIVED = ("lvshift_down", "loop")
ORDER = ("bias", "pfd", "lvshift", "lvshift_down", "pump", "filter", "loop", "vco_cin", "vco_b0",
         "vco_b15", "divider", "wincmp", "searchcnt", "lockwin")
CELLS = {
    "bias": pump_measure.BIAS_CELLS,
    "lvshift": ["lvshift"],
    "searchcnt": ["searchcnt"],
    "wincmp": ["wincmp"],
    "filter": ["lf"],
    "pfd": pfd_measure.CELLS,
    "lockwin": lockwin_measure.CELLS,
    "pump": pump_measure.PUMP_CELLS,
    "divider": divider_measure.CELLS,
    "vco_cin": vco_measure.CELLS,
    "vco_b0": vco_measure.CELLS,
    "vco_b15": vco_measure.CELLS,
}

# criteria, each the one its bench or the plan uses at the corners
BIAS_SETTLE_US = 2.0
RESET_OVER_SHIFT = 2.0
LVSHIFT_PULSE_PS = 300.0
LVSHIFT_DOWN_PS = 200.0
ICP_R1_TT_V = 4.06  # tt, last signoff run
ICP_R1_SPREAD = 0.08
RC_SPREAD = (0.8, 1.23)
# every modulus, so the prescaler divides by 4, 5, 6 and 7; 22 and 23 hold op low for only
# two input cycles, the shortest pulse cml2cmos must follow
DIVIDER_MODULI = tuple(range(16, 25))
LOCKWIN_EDGES_NS = (-0.4, 3.6)
PHASE_MARGIN_DEG = 50.0
WORD = 20.0


class CrossingError(ValueError):
    pass


# setups

def crossing(name):
    """The crossing's corner entry: its base corner with the crossing's changes."""
    if name not in CROSSINGS:
        raise CrossingError(f"unknown crossing '{name}', there are {sorted(CROSSINGS)}")
    base, changes = CROSSINGS[name]
    entry = dict(spice.corner(base))
    entry["params"] = dict(entry.get("params", {}))
    for key, value in changes.items():
        if key == "params":
            entry["params"].update(value)
        else:
            entry[key] = value
    entry["name"] = name
    entry["base"] = base
    return entry


def header_text(entry):
    return spice.entry_header(entry)


def setup(name, cells=None):
    entry = crossing(name)
    return spice.Setup(name, header_text(entry), spice.netlist_text(cells), float(entry["temp"]),
                       float(entry["vdd"]), dict(entry["params"]))


# blocks

def check(text, ok):
    return [text, bool(ok)]


def run_bias(bench_setup, folder):
    figures = pump_measure.bias_figures(spice.run(pump_measure.BIAS_DECK, folder, bench_setup))
    return figures, [check("every output carries current", True),
                     check(f"settles within {BIAS_SETTLE_US:g} us", figures["bias_settle_us"] <= BIAS_SETTLE_US)]


def run_lvshift(bench_setup, folder):
    figures = dict(spice.run("bench/lvshift.sp", folder, bench_setup).figures)
    return figures, [check(f"0.3 ns pulse out at least {LVSHIFT_PULSE_PS:g} ps wide",
                           figures["pulse_out_ps"] >= LVSHIFT_PULSE_PS)]


def run_searchcnt(bench_setup, folder):
    figures = dict(spice.run("bench/searchcnt.sp", folder, bench_setup).figures)
    return figures, [check("reads 01, 00, 10", figures["count_ok"] == 1)]


def run_wincmp(bench_setup, folder):
    figures = dict(spice.run("bench/wincmp.sp", folder, bench_setup).figures)
    hysteresis = min(figures["lo_hysteresis_mv"], figures["hi_hysteresis_mv"])
    return figures, [check("outputs right at every level", figures["logic_ok"] == 1),
                     check("hysteresis on both thresholds", hysteresis > 0)]


def filter_values(bench_setup, folder):
    network = loop_filter.at_corner(bench_setup, folder).network
    return {element.name: element.value for element in network.elements}, network


def run_filter(bench_setup, folder):
    values, network = filter_values(bench_setup, folder)
    typical, _ = filter_values(spice.Setup.from_environment("tt", ["lf"]), Path(folder) / "tt")
    figures = {"r1_kohm": values["xr1"] / 1e3, "c1_pf": values["xc1"] * 1e12,
               "c2_pf": values["xc2"] * 1e12, "c4_pf": values["xc4"] * 1e12,
               "rc_over_tt": values["xr1"] * values["xc1"] / (typical["xr1"] * typical["xc1"]),
               "record": network.record()}
    low, high = RC_SPREAD
    return figures, [check("model within 0.5 % of the cell's .ac", True),
                     check(f"R1 C1 within {low:g} to {high:g} of tt", low <= figures["rc_over_tt"] <= high)]


def run_pfd(bench_setup, folder):
    result = spice.run(pfd_measure.DECK, folder, bench_setup)
    level = float(bench_setup.params["vdd_lv"]) / 2
    time_axis, traces = pfd_measure.wave_columns(result.table(pfd_measure.WAVES))
    figures = pfd_measure.detector_figures(time_axis, traces, level)
    pfd_measure.cross_check(figures, result.figures)
    for name, value in result.figures.items():
        figures.setdefault(name, value)
    return figures, [check("deck and waveforms agree", True),
                     check(f"reset at least {RESET_OVER_SHIFT:g} shifter delays",
                           figures["reset_over_shift"] >= RESET_OVER_SHIFT)]


def run_lockwin(bench_setup, folder):
    bench_setup.netlist = lockwin_measure.netlist(bench_setup)
    result = spice.run(lockwin_measure.DECK, folder, bench_setup)
    level = float(bench_setup.params["vdd_lv"]) / 2
    time_axis, traces = lockwin_measure.wave_columns(result.table(lockwin_measure.WAVES))
    figures = lockwin_measure.window_figures(time_axis, traces, level)
    for name in ("window_hi_ns", "window_lo_ns"):
        if abs(figures[name] - result[name]) > lockwin_measure.CROSS_CHECK_NS:
            raise lockwin_measure.MeasureError(f"{name}: deck {result[name]:.3f} ns, "
                                               f"waveforms {figures[name]:.3f} ns")
    figures["lockwin_power_uw"] = result["lockwin_power_uw"]
    low, high = LOCKWIN_EDGES_NS
    return figures, [check(f"low edge below {low:g} ns", figures["window_lo_ns"] < low),
                     check(f"high edge above {high:g} ns", figures["window_hi_ns"] > high)]


def run_pump(bench_setup, folder):
    pump_measure.check_r1_copy()
    figures = pump_measure.pump_figures(spice.run(pump_measure.PUMP_DECK, folder, bench_setup))
    figures["one_sided_margin_ps"] = pump_measure.one_sided_margin(figures["offset_ns"] * 1e-9) * 1e12
    spread = abs(figures["icp_r1_v"] / ICP_R1_TT_V - 1)
    return figures, [check("currents positive at 1.6 V", True),
                     check("one-sided over the modulator's swing", figures["one_sided_margin_ps"] >= 0),
                     check(f"Icp R1 within {ICP_R1_SPREAD:.0%} of tt", spread <= ICP_R1_SPREAD)]


def divider_drive(name, folder):
    """The least loaded tank swing a side at the crossing's own temperature, and where it is,
    from the tuning runs that the prescaler's divide bench makes."""
    swing_setup = setup(name, vco_measure.CELLS)
    results = {key: vco_measure.level_run(**job)
               for key, job in prescaler_measure.swing_jobs(swing_setup, folder, temps=(swing_setup.temp,))}
    return prescaler_measure.least_swing(results)


def run_divider(bench_setup, folder):
    folder = Path(folder)
    amp, (temp, band, level) = divider_drive(bench_setup.corner, folder / "swing")
    found, results = divider_measure.divider(bench_setup, folder, amp=amp, moduli=DIVIDER_MODULI, periods=1)
    figures = dict(found)
    figures["counts"] = [count for item in results for count in item["counts"]]
    figures.update({"drive_amp_v": amp, "drive_band": band, "drive_vtune_v": level, "drive_temp_c": temp})
    moduli = ", ".join(str(modulus) for modulus in DIVIDER_MODULI)
    return figures, [check(f"counts N = {moduli} exactly", found["divider_count_ok"] == 1)]


def run_vco_cin(bench_setup, folder):
    figures = vco_measure.input_capacitance(bench_setup, folder, bench_setup.temp)
    return figures, [check("operating point found", True)]


def run_vco(bench_setup, folder, band):
    params = {"tfirst": f"{vco_measure.FIRST_S * 1e9:g}n", "tseg": f"{vco_measure.SEGMENT_S * 1e9:g}n",
              "band": band}
    result = spice.run(vco_measure.TUNE_DECK, folder, bench_setup, params)
    levels, frequency = vco_measure.tuning_curve(result.table(vco_measure.WAVE_FILE))
    below, above = vco_measure.end_margins(levels, frequency)
    figures = {name: result[name] for name in ("vco_current_ma", "buf_current_ma", "tank_swing_v",
                                               "buf_swing_v")}
    figures.update(vco_measure.pair_stress({band: result.figures}))
    figures.update({"band": band, "levels": list(levels), "freq_mhz": frequency.round(2).tolist(),
                    "reach_below_low_mhz": below, "reach_above_high_mhz": above,
                    "analysis_s": vco_measure.analysis_seconds(result.log)})
    if band == 0:
        return figures, [check("band 0 at 2.4 V above 2050 MHz", above >= 0)]
    return figures, [check(f"band {band} at 0.8 V below 1950 MHz", below >= 0)]


RUNNERS = {
    "bias": run_bias, "lvshift": run_lvshift, "searchcnt": run_searchcnt, "wincmp": run_wincmp,
    "filter": run_filter, "pfd": run_pfd, "lockwin": run_lockwin, "pump": run_pump,
    "divider": run_divider, "vco_cin": run_vco_cin,
    "vco_b0": lambda s, f: run_vco(s, f, 0), "vco_b15": lambda s, f: run_vco(s, f, 15),
}


# rows from other rows

def lvshift_down_row(pfd_row):
    figures = {name: pfd_row["figures"][name] for name in ("lvshift_down_rise_ps", "lvshift_down_fall_ps")}
    worst = max(figures.values())
    return figures, [check(f"both edges within {LVSHIFT_DOWN_PS:g} ps", worst <= LVSHIFT_DOWN_PS)]


def loop_row(rows):
    """Phase margin of the model on this crossing's filter, pump, input capacitance and the
    window steps of bands 0 and 15 (the bands that bound Kvco), at word 20.0."""
    cin = rows["vco_cin"]["figures"]
    levels = sorted(float(name.rsplit("_", 1)[1]) / 10 for name in cin if name.startswith("vtune_cap_ff_"))
    fitted = {
        "filter": rows["filter"]["figures"]["record"],
        "pump": {"icp_up_a": rows["pump"]["figures"]["icp_up_ua"] * 1e-6,
                 "ibleed_a": rows["pump"]["figures"]["ibleed_ua"] * 1e-6},
        "vco": {"input_capacitance": {"levels_v": levels,
                                      "farad": [cin[f"vtune_cap_ff_{round(v * 10)}"] * 1e-15 for v in levels]}},
    }
    worst = None
    for block in ("vco_b0", "vco_b15"):
        figures = rows[block]["figures"]
        for (low, high), kvco in zip(fitted_loop.window_steps(figures["levels"]),
                                     vco_measure.window_slopes(figures["levels"], figures["freq_mhz"])):
            vtune = 0.5 * (low + high)
            model = fitted_loop.model_loop(fitted, float(kvco), fitted_loop.cvco_at(fitted, vtune), WORD)
            _, margin = loop_model.margins(model)
            if worst is None or margin < worst[0]:
                worst = (float(margin), figures["band"], vtune, float(kvco))
    figures = {"phase_margin_deg": worst[0], "band": worst[1], "vtune_v": worst[2], "kvco_mhz_per_v": worst[3]}
    return figures, [check(f"phase margin at least {PHASE_MARGIN_DEG:g} deg", worst[0] >= PHASE_MARGIN_DEG)]


# running and recording

def row_path(out, name, block):
    return Path(out) / name / block / "row.json"


def record(out, name, block, figures=None, checks=(), error=None, seconds=None):
    row = {"block": block, "crossing": name, "figures": figures or {}, "checks": list(checks),
           "error": error, "wall_s": seconds}
    row["status"] = "pass" if error is None and checks and all(ok for _, ok in checks) else "fail"
    path = row_path(out, name, block)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(row, indent=1, default=float))
    return row


def first_complaint(folder):
    """The simulator's first complaint in a run's log, which a long tail can push out of the error."""
    logs = sorted(Path(folder).rglob("ngspice.log")) if Path(folder).is_dir() else []
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            if "Timestep too small" in line:
                return "\n" + line.strip()
    return ""


def run_block(out, name, block):
    start = time.time()
    folder = Path(out) / name / block / "run"
    try:
        figures, checks = RUNNERS[block](setup(name, CELLS[block]), folder)
    except (spice.SimulationError, loop_filter.FilterError, loop_model.LoopError, ValueError,
            KeyError) as error:
        return record(out, name, block, error=f"{type(error).__name__}: {error}{first_complaint(folder)}",
                      seconds=time.time() - start)
    return record(out, name, block, figures, checks, seconds=time.time() - start)


def load(out, name, block):
    path = row_path(out, name, block)
    return json.loads(path.read_text()) if path.is_file() else None


def derive(out, name):
    """The rows that follow from others, once those have passed or failed."""
    rows = {block: load(out, name, block) for block in BLOCKS}
    makers = {"lvshift_down": (("pfd",), lambda: lvshift_down_row(rows["pfd"])),
              "loop": (("filter", "pump", "vco_cin", "vco_b0", "vco_b15"), lambda: loop_row(rows))}
    for block, (needs, make) in makers.items():
        if any(rows[need] is None for need in needs):
            continue
        failed = [need for need in needs if rows[need]["error"]]
        if failed:
            record(out, name, block, error=f"no figures from {', '.join(failed)}")
            continue
        try:
            figures, checks = make()
        except (spice.SimulationError, loop_filter.FilterError, loop_model.LoopError, ValueError,
                KeyError) as error:
            record(out, name, block, error=f"{type(error).__name__}: {error}")
            continue
        record(out, name, block, figures, checks)


KEY_FIGURES = {
    "bias": [("ib_cp_ua", "ib_cp {:.1f} uA"), ("ib_vco_ua", "ib_vco {:.0f} uA"), ("bias_settle_us", "settles {:.2f} us")],
    "lvshift": [("delay_max_ps", "worst {:.0f} ps"), ("pulse_out_ps", "0.3 ns pulse {:.0f} ps")],
    "lvshift_down": [("lvshift_down_rise_ps", "rise {:.0f} ps"), ("lvshift_down_fall_ps", "fall {:.0f} ps")],
    "searchcnt": [(("count_first", "count_cleared", "count_second"), "counts {:.0f}, {:.0f}, {:.0f}"),
                  ("q0_delay_ps", "q0 {:.0f} ps")],
    "wincmp": [(("lo_set_v", "lo_clear_v"), "lo {:.4f} to {:.4f} V"),
               (("hi_clear_v", "hi_set_v"), "hi {:.4f} to {:.4f} V")],
    "filter": [("r1_kohm", "R1 {:.2f} k"), ("c1_pf", "C1 {:.1f} pF"), ("rc_over_tt", "R1 C1 {:.3f} of tt")],
    "pfd": [("reset_ps", "reset {:.0f} ps"), ("shift_delay_ps", "shifter {:.0f} ps"),
            ("reset_over_shift", "ratio {:.2f}")],
    "lockwin": [(("window_lo_ns", "window_hi_ns"), "window {:.2f} to {:.2f} ns")],
    "pump": [("icp_up_ua", "up {:.0f}"), ("icp_dn_ua", "dn {:.0f}"), ("ibleed_ua", "bleed {:.1f} uA"),
             ("icp_r1_v", "Icp R1 {:.2f} V"), ("offset_ns", "offset {:.3f} ns"),
             ("one_sided_margin_ps", "margin {:.0f} ps")],
    "divider": [("counts", "counts {}"), ("drive_amp_v", "drive {:.4f} V a side"),
                ("divider_delay_ps", "delay {:.0f} ps"), ("divider_current_ma", "{:.2f} mA")],
    "vco_cin": [(("vtune_cap_ff_8", "vtune_cap_ff_16", "vtune_cap_ff_24"), "{:.0f}, {:.0f}, {:.0f} fF")],
    "vco_b0": [("freq_mhz", "{}"), ("reach_above_high_mhz", "reach {:+.1f} MHz"),
               ("vce_peak_max_v", "Vce {:.2f} V"), ("tank_swing_v", "swing {:.2f} V")],
    "vco_b15": [("freq_mhz", "{}"), ("reach_below_low_mhz", "reach {:+.1f} MHz"),
                ("vce_peak_max_v", "Vce {:.2f} V"), ("tank_swing_v", "swing {:.2f} V")],
    "loop": [("phase_margin_deg", "PM {:.1f} deg"), ("band", "band {}"), ("vtune_v", "at {:.1f} V"),
             ("kvco_mhz_per_v", "{:.1f} MHz/V")],
}


def key_text(block, figures):
    parts = []
    for names, form in KEY_FIGURES[block]:
        names = names if isinstance(names, tuple) else (names,)
        values = [figures.get(name) for name in names]
        if any(value is None for value in values):
            continue
        if names == ("freq_mhz",):
            values = [f"{values[0][1]:.0f} to {values[0][-1]:.0f} MHz"]
        elif names == ("counts",):
            values = [" ".join(str(count) for count in values[0])]
        parts.append(form.format(*values))
    return ", ".join(parts)


def error_text(text):
    """The error's first line and the simulator's own complaint, on one line, paths cut short."""
    lines = text.splitlines()
    chosen = lines[:1] + [line for line in lines[1:] if "Timestep too small" in line][:1]
    return re.sub(r"(/[^/\s:]+)+/", "", " ".join(line.strip() for line in chosen)).replace("|", "/")


def table(out, names, blocks):
    lines = ["| block | crossing | key figures | result | criterion |", "|---|---|---|---|---|"]
    failures = 0
    for block in blocks:
        for name in names:
            row = load(out, name, block)
            if row is None:
                lines.append(f"| {block} | {name} | | not run | |")
                failures += 1
                continue
            if row["error"]:
                lines.append(f"| {block} | {name} | {error_text(row['error'])} | fail | runs |")
                failures += 1
                continue
            missed = [text for text, ok in row["checks"] if not ok]
            criterion = "; ".join(missed or [text for text, _ in row["checks"]])
            lines.append(f"| {block} | {name} | {key_text(block, row['figures'])} | {row['status']} | {criterion} |")
            failures += row["status"] != "pass"
    return "\n".join(lines), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Each block's shortest bench at the crossings.")
    parser.add_argument("--crossing", action="append", help="crossing name (default: all)")
    parser.add_argument("--block", action="append", help="block name (default: all)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "crossings"))
    parser.add_argument("--table", action="store_true", help="print the recorded rows, run nothing")
    args = parser.parse_args(argv)

    names = args.crossing or list(CROSSINGS)
    try:
        for name in names:
            crossing(name)
    except CrossingError as error:
        parser.error(str(error))
    blocks = args.block or list(BLOCKS + DERIVED)
    unknown = sorted(set(blocks) - set(BLOCKS + DERIVED))
    if unknown:
        parser.error(f"unknown blocks {unknown}")

    if not args.table:
        work = [(name, block) for block in BLOCKS if block in blocks for name in names]
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            for row in pool.map(lambda item: run_block(args.out, *item), work):
                print(f"{row['block']} at {row['crossing']}: {row['status']} ({row['wall_s']:.0f} s)",
                      file=sys.stderr)
    for name in names:
        derive(args.out, name)
    text, failures = table(args.out, names, [block for block in ORDER if block in blocks])
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
