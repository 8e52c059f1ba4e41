"""Multi-modulus divider: cycle counts, input-to-div delay and current from bench/divider.sp."""

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from convclock import spice
from convclock import warm

DECK = "bench/divider.sp"
CELLS = ["bias", "lvshift", "cp", "prescaler", "cml2cmos", "cmos_div23", "divsync",
         "lvshift_down", "searchcnt"]
COLUMNS = ("time", "vin", "vop", "cnt", "div", "idd")
MODULI_FILE = "moduli.spice"
CLAMPS_FILE = "clamps.spice"
VBC_FILE = "vbc.spice"
# The tank's least swing a side (V peak) and its loss resistance a side: Q wL / 2 of the
# coil's 2 nH at Q = 11 and 2 GHz. The blocks bench passes the swing its own VCO runs measured.
AMP = 0.195
RTANK = 138
CML_CELLS = ("prescaler", "cml2cmos")
# The bias lines are let go once the supplies are up, and Vbc is read after the release.
CLAMP = 10e-9
VMID = 1.6
# The bias cell's start-up sense transistor sits in deep saturation, and at some modulus
# writes the solver cannot find a step for it (ff -40 C at 8 ps). A run that stops so is
# made once more with the next finer step.
STEPS = (7e-12, 6e-12)
MODULI = range(16, 25)
PERIODS = 2
# A first guess at the first div edge and its long period. The stepped run places its changes
# from a run that measured them instead, and the analysis checks where every change falls.
SETTLE = 3e-9
FIRST_EXTRA = 4
SPARE_CYCLES = 4
START_SLACK = 5e-9
EARLY = 0.1e-9
LATE = 0.3e-9


class MeasureError(ValueError):
    pass


def crossings(time, values, level, rising=True):
    """Times where values cross level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    below = values < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def latest_before(edges, moment, what):
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(edges, moment, side="right") - 1
    if index < 0:
        raise MeasureError(f"no {what} edge before {moment:.4g} s")
    return index


def causes(input_edges, op_edges, cnt_edges, div_edges):
    """Index of the input edge that starts each div edge.

    The chain is followed backwards: div is retimed by cnt, cnt is the converted op, and op
    follows the input within one cycle. Each stage is shorter than its own clock period, so
    the latest earlier edge is the cause, and the delay may span several input cycles.
    """
    found = []
    for moment in np.asarray(div_edges, dtype=float):
        cnt = cnt_edges[latest_before(cnt_edges, moment, "cnt")]
        op = op_edges[latest_before(op_edges, cnt, "op")]
        found.append(latest_before(input_edges, op, "input"))
    return np.array(found, dtype=int)


def edge_delays(input_edges, op_edges, cnt_edges, div_edges):
    """Delay from the input edge that starts each div edge."""
    input_edges = np.asarray(input_edges, dtype=float)
    index = causes(input_edges, op_edges, cnt_edges, div_edges)
    return (np.asarray(div_edges, dtype=float) - input_edges[index]).tolist()


def chain_counts(input_edges, op_edges, cnt_edges, div_edges):
    """Input cycles between the edges that start consecutive div edges.

    Counting between the div edges themselves miscounts by one whenever the delay puts div
    within a few picoseconds of an input edge, as it does at ff at 2.3 GHz.
    """
    if len(div_edges) < 2:
        raise MeasureError("fewer than two output edges")
    return np.diff(causes(input_edges, op_edges, cnt_edges, div_edges)).tolist()


def average(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("averaging window outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def step_plan(moduli, fin, periods=PERIODS, start=None):
    """Moduli of the run's periods, the times at which the bits change, and the stop time.

    Period 0 runs from the first div edge after start-up and is longer than its modulus. Each
    modulus then holds for `periods` periods, and a change is written in the middle of the
    period before the one it sets, since the register loads at each div edge. `start` gives
    the first two div edges where a run without changes has measured them.
    """
    moduli = [int(modulus) for modulus in moduli]
    if not moduli or periods < 1:
        raise MeasureError("no moduli or no periods")
    sequence = [modulus for modulus in moduli for _ in range(periods)]
    if start is None:
        edges = [SETTLE, SETTLE + (sequence[0] + FIRST_EXTRA) / fin]
    else:
        edges = [float(start[0]), float(start[1])]
        if not 0 < edges[0] < edges[1]:
            raise MeasureError("the first two div edges must be positive and in order")
    for modulus in sequence:
        edges.append(edges[-1] + modulus / fin)
    writes = []
    for period in range(2, len(sequence) + 1):
        if sequence[period - 1] != sequence[period - 2]:
            writes.append((0.5 * (edges[period - 1] + edges[period]), sequence[period - 1], period))
    stop = edges[-1] + (0.5 * sequence[-1] + SPARE_CYCLES) / fin
    return {"fin": fin, "first": sequence[0], "sequence": sequence, "writes": writes, "stop": stop}


def bit_level(modulus, bit):
    return f"{{vdd*{((modulus - 16) >> bit) & 1}}}"


def bit_sources(plan, edge=50e-12):
    """PWL sources for the four modulus bits of a plan, in the 3.3 V domain."""
    lines = ["* modulus bits as the modulator's shifters drive them"]
    for bit in range(4):
        points = [f"0 {bit_level(plan['first'], bit)}"]
        previous = plan["first"]
        for time, modulus, _ in plan["writes"]:
            points.append(f"{time:.6g} {bit_level(previous, bit)} {time + edge:.6g} {bit_level(modulus, bit)}")
            previous = modulus
        lines.append(f"vp{bit} p{bit}s 0 pwl(" + " ".join(points) + ")")
    return "\n".join(lines) + "\n"


def analyse(rows, plan, vdd):
    """Counts, delays and current of every modulus of a stepped run.

    Every change must land inside the period before the one it sets, at least EARLY after
    its start and LATE before its end, or the run does not test what it claims.
    """
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(COLUMNS):
        raise MeasureError(f"expected {len(COLUMNS)} columns ({' '.join(COLUMNS)})")
    time, vin, vop, cnt, div, idd = table.T
    input_edges = crossings(time, vin, 0.0)
    op_edges = crossings(time, vop, 0.0)
    cnt_edges = crossings(time, cnt, vdd / 2)
    div_edges = crossings(time, div, vdd / 2)
    sequence = plan["sequence"]
    skip = plan.get("skip", 0)
    if div_edges.size < skip + len(sequence) + 2:
        raise MeasureError(f"{div_edges.size} div edges, {skip + len(sequence) + 2} needed")
    used = div_edges[skip:skip + len(sequence) + 2]
    for moment, modulus, period in plan["writes"]:
        start, end = used[period - 1], used[period]
        if not start + EARLY <= moment <= end - LATE:
            raise MeasureError(f"the change to {modulus} at {moment * 1e9:.3f} ns misses its period, "
                               f"{start * 1e9:.3f} to {end * 1e9:.3f} ns")
    counts = chain_counts(input_edges, op_edges, cnt_edges, used[1:])
    delays = edge_delays(input_edges, op_edges, cnt_edges, used[1:])
    results = []
    for modulus in dict.fromkeys(sequence):
        periods = [k for k, value in enumerate(sequence) if value == modulus]
        mine = [delays[k + 1] for k in periods]
        results.append({
            "modulus": modulus,
            "counts": [counts[k] for k in periods],
            "count_ok": all(counts[k] == modulus for k in periods),
            "delay": float(np.mean(mine)),
            "delay_min": float(np.min(mine)),
            "delay_max": float(np.max(mine)),
            "current": average(time, idd, used[periods[0] + 1], used[periods[-1] + 2]),
        })
    return results


def figures(results):
    """Block figures from per-modulus analyses."""
    if not results:
        raise MeasureError("no moduli analysed")
    out = {"divider_count_ok": 1 if all(item["count_ok"] for item in results) else 0}
    for item in sorted(results, key=lambda item: item["modulus"]):
        out[f"divider_delay_ps_n{item['modulus']}"] = item["delay"] * 1e12
    low = min(item["delay_min"] for item in results)
    high = max(item["delay_max"] for item in results)
    out["divider_delay_ps"] = float(np.mean([item["delay"] for item in results])) * 1e12
    out["divider_delay_spread_ps"] = (high - low) * 1e12
    out["divider_current_ma"] = max(item["current"] for item in results) * 1e3
    return out


def subcircuits(text):
    """Ports and instance lines of every subcircuit in a netlist, by lower-case name."""
    found, current = {}, None
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = {"ports": [w for w in words[2:] if "=" not in w], "devices": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            found[current]["devices"].append([w for w in words if "=" not in w])
    return found


def npn_terminals(text, cell, instance, nets, only=CML_CELLS):
    """(block, device, collector, base, emitter) of every npn13G2 below `instance` of `cell`,
    with the node names that ngspice gives them; `nets` are the instance's connections."""
    table = subcircuits(text)
    out = []

    def walk(name, path, mapping, block):
        if name not in table:
            raise MeasureError(f"no subcircuit {name}")
        block = block or (name if name in only else None)
        for words in table[name]["devices"]:
            kind, nodes = words[-1], words[1:-1]
            full = [mapping.get(node, f"{path}.{node}") for node in nodes]
            if kind == "npn13g2":
                if block:
                    out.append((block, f"{path}.{words[0]}", full[0], full[1], full[2]))
            elif kind in table:
                ports = table[kind]["ports"]
                if len(ports) != len(full):
                    raise MeasureError(f"{path}.{words[0]}: {len(full)} nodes for {kind}'s {len(ports)} ports")
                walk(kind, f"{path}.{words[0]}", dict(zip(ports, full)), block)

    ports = table.get(cell, {}).get("ports")
    if ports is None or len(ports) != len(nets):
        raise MeasureError(f"{instance}: {len(nets)} nets for {cell}")
    walk(cell, instance, {port: net.lower() for port, net in zip(ports, nets)}, None)
    return out


def vbc_lines(terminals, start, stop):
    """Control lines that measure the largest base-collector voltage of each transistor. They
    go after the deck's own control block, which runs the transient."""
    lines = ["* largest Vbc of every CML transistor", ".control"]
    for number, (block, _, collector, base, _) in enumerate(terminals):
        lines.append(f"let vbc_{number} = v({base}) - v({collector})")
        lines.append(f"meas tran vbc_{block}_{number} max vbc_{number} from={start:.4g} to={stop:.4g}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def in_pair(terminals):
    """Whether each transistor shares its emitter with another, as a switching pair does;
    tails, mirrors and followers have an emitter of their own."""
    emitters = [item[4] for item in terminals]
    return [emitters.count(emitter) > 1 for emitter in emitters]


def worst_vbc(run_figures, terminals):
    """Largest Vbc of each CML block's switching pairs, and of its other transistors, with the
    device that has it."""
    out = {}
    for number, ((block, device, *_), paired) in enumerate(zip(terminals, in_pair(terminals))):
        name = f"vbc_{block}_{number}"
        if name not in run_figures:
            raise MeasureError(f"no measure {name} for {device}")
        value = run_figures[name]
        if not math.isfinite(value):
            raise MeasureError(f"{device}: Vbc is not finite")
        key = (block, "pair" if paired else "other")
        if key not in out or value > out[key][0]:
            out[key] = (value, device)
    missing = [block for block in CML_CELLS if (block, "pair") not in out]
    if missing:
        raise MeasureError(f"no switching pair found in {', '.join(missing)}")
    return out


MMD_NETS = ["vdd_div", "0", "ckp", "ckn", "p0", "p1", "p2", "p3", "ib_pre", "ib_c2c", "div", "cnt"]


def clamps_text(state, vdd):
    """The bias cell's lines clamped to their settled values until CLAMP."""
    return "\n".join(warm.clamp_lines(state, vdd, "", CLAMP, warm.BIAS_NODES)) + "\n"


def drive_run(setup, folder, fin, amp, rtank, plan, stop, temp=None, state=None):
    """One run of the divider bench: the tank's drive, the bias cell started on its settled
    lines, and the modulus bits of `plan`. Returns the run and the CML transistors measured."""
    if state is None:
        state = warm.warm_state(setup, folder, VMID, temp)
    text = setup.netlist + "\n" + (spice.ROOT / "cells" / "mmd.spice").read_text()
    terminals = npn_terminals(text, "mmd", "xmmd", MMD_NETS)
    generated = {
        MODULI_FILE: bit_sources(plan),
        CLAMPS_FILE: clamps_text(state, setup.vdd),
        VBC_FILE: vbc_lines(terminals, CLAMP, stop),
    }
    params = {"fin": f"{fin:.6g}", "amp": f"{amp:.4g}", "rtank": rtank, "tstop": f"{stop:.6g}"}
    return stepped_run(DECK, folder, setup, params, temp, generated), terminals, state


def stepped_run(deck, folder, setup, params, temp=None, generated=None, steps=STEPS):
    """One run at the first time step of `steps` (parameter tmax), made again at the next
    finer one when ngspice stops on a time step too small."""
    for number, step in enumerate(steps):
        try:
            return spice.run(deck, folder, setup, {**params, "tmax": f"{step:.3g}"}, temp,
                             generated=generated)
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or number == len(steps) - 1:
                raise
            print(f"divider: {folder} stopped on a time step at {step * 1e12:.0f} ps, run again at "
                  f"{steps[number + 1] * 1e12:.0f} ps")


def regular_start(edges, first, fin):
    """Index k of the div edge that starts the long period before the first regular one: the
    period after edge k + 1 holds `first` input cycles to within half a cycle. The supply ramp
    can leave one or two stray edges before it."""
    edges = np.asarray(edges, dtype=float)
    for k in range(edges.size - 2):
        if abs((edges[k + 2] - edges[k + 1]) * fin - first) < 0.5:
            return k
    raise MeasureError(f"no regular period of {first} cycles in {edges.size} div edges")


def first_edges(setup, folder, fin, amp, rtank, first, temp=None, state=None):
    """The div edges that start the long period and the first regular one, from a run that
    holds the first modulus, and how many stray edges come before them. The start-up moves
    them by a few nanoseconds over corners and temperature."""
    still = {"first": int(first), "writes": []}
    stop = SETTLE + (4 * int(first) + FIRST_EXTRA) / fin + START_SLACK
    run, _, _ = drive_run(setup, f"{folder}/start", fin, amp, rtank, still, stop, temp, state)
    table = np.asarray(run.table("divider.txt"), dtype=float)
    edges = crossings(table[:, 0], table[:, 4], setup.vdd / 2)
    skip = regular_start(edges, first, fin)
    return edges[skip], edges[skip + 1], skip


def divider(setup, folder, fin=2.3e9, amp=AMP, moduli=MODULI, periods=PERIODS, temp=None,
            rtank=RTANK):
    """One run through the moduli in turn at the tank's drive, with the bias cell's currents;
    the block figures and the per-modulus results."""
    state = warm.warm_state(setup, folder, VMID, temp)
    *start, skip = first_edges(setup, folder, fin, amp, rtank, moduli[0], temp, state)
    plan = dict(step_plan(moduli, fin, periods, start), skip=skip)
    run, terminals, _ = drive_run(setup, f"{folder}/run", fin, amp, rtank, plan, plan["stop"], temp,
                                  state)
    results = analyse(run.table("divider.txt"), plan, setup.vdd)
    found = figures(results)
    for (block, kind), (value, device) in worst_vbc(run.figures, terminals).items():
        if kind == "pair":
            found[f"{block}_vbc_max_v"] = value
        print(f"{block}: largest Vbc of a {kind} transistor {value:.3f} V at {device}")
    return found, results


def top_frequency(top_mhz, grid_mhz=10.0):
    """The divider's check frequency: the VCO's top, rounded up to the grid."""
    if not (math.isfinite(top_mhz) and top_mhz > 0):
        raise MeasureError(f"no VCO top frequency: {top_mhz!r}")
    return math.ceil(top_mhz / grid_mhz - 1e-9) * grid_mhz * 1e6


def over_temperatures(setup, folder, amp=AMP, temps=(-40.0, 125.0), periods=1, fin=2.3e9):
    """The divider run at the corner's own temperature and at both ends, in parallel, one
    period a modulus by default to keep the blocks bench's time down.

    The count flag holds only if every run counts exactly. The delay and current are the
    corner's own, which the model takes; the largest Vbc of each block is over all runs.
    """
    own = float(setup.temp)
    chosen = sorted(set(float(temp) for temp in temps) | {own})
    with ThreadPoolExecutor(max_workers=len(chosen)) as pool:
        futures = {temp: pool.submit(divider, setup, f"{folder}/t{temp:g}", fin=fin, amp=amp,
                                     periods=periods, temp=None if temp == own else temp)
                   for temp in chosen}
        runs = {temp: future.result() for temp, future in futures.items()}
    return combine(runs, own)


def combine(runs, own):
    """Block figures from divider runs keyed by temperature."""
    if own not in runs:
        raise MeasureError("no run at the corner's own temperature")
    found = dict(runs[own][0])
    found["divider_count_ok"] = 1 if all(run[0]["divider_count_ok"] == 1 for run in runs.values()) else 0
    for block in CML_CELLS:
        name = f"{block}_vbc_max_v"
        values = [run[0][name] for run in runs.values() if name in run[0]]
        if len(values) != len(runs):
            raise MeasureError(f"a run has no {name}")
        found[name] = max(values)
    for temp, (figures_at, results) in sorted(runs.items()):
        for item in results:
            print(f"divider {temp:g} C n{item['modulus']}: counts {item['counts']} "
                  f"delay {item['delay'] * 1e12:.1f} ps")
        print(f"divider {temp:g} C: count_ok {figures_at['divider_count_ok']}, "
              f"delay {figures_at['divider_delay_ps']:.1f} ps, current {figures_at['divider_current_ma']:.3f} mA, "
              + ", ".join(f"{block} Vbc {figures_at[f'{block}_vbc_max_v']:.3f} V" for block in CML_CELLS))
    found["divider_temps_run"] = len(runs)
    return found


def change_plan(edge, fin, sequence, early, late):
    """Change times for moduli a, b, c, d around div edge `edge`, and the counts they must give.

    b is written `early` after the edge, c `late` before the edge two periods on, d `early`
    after that edge. The register loads at each div edge, so a value written in one period
    sets the next: the periods from `edge` on are a, b, c, d, d.
    """
    if early <= 0 or late <= 0:
        raise MeasureError("early and late must be positive")
    a, b, c, d = sequence
    second = edge + (a + b) / fin
    times = (edge + early, second - late, second + early)
    return times, [a, b, c, d, d]


def p_window(setup, folder, fin=2.3e9, amp=AMP, sequence=(16, 23, 24, 17), early=0.1e-9,
             late=0.3e-9, temp=None, rtank=RTANK):
    """Write the modulus at both ends of the stated window around the div edge that starts the
    first regular period, and check the periods that follow."""
    first = sequence[0]
    state = warm.warm_state(setup, folder, VMID, temp)
    _, edge, _ = first_edges(setup, folder, fin, amp, rtank, first, temp, state)
    times, expected = change_plan(edge, fin, sequence, early, late)
    plan = {"first": first, "writes": [(moment, modulus, None) for moment, modulus in zip(times, sequence[1:])]}
    change, _, _ = drive_run(setup, f"{folder}/change", fin, amp, rtank, plan,
                             edge + (sum(expected) + 1) / fin, temp, state)
    table = np.asarray(change.table("divider.txt"), dtype=float)
    time = table[:, 0]
    div = crossings(time, table[:, 4], setup.vdd / 2)
    start = int(np.argmin(np.abs(div - edge)))
    if abs(div[start] - edge) > 0.5 / fin:
        raise MeasureError("the change run lost the static run's edge")
    used = div[start:start + len(expected) + 1]
    counts = chain_counts(crossings(time, table[:, 1], 0.0), crossings(time, table[:, 2], 0.0),
                          crossings(time, table[:, 3], setup.vdd / 2), used)
    return {"divider_pchange_ok": 1 if counts == expected else 0}, counts, expected


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Divider counts and delay over moduli 16 to 24.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--fin", type=float, default=2.3e9)
    parser.add_argument("--amp", type=float, default=AMP, help="tank swing a side, V peak")
    parser.add_argument("--rtank", type=float, default=RTANK)
    parser.add_argument("--moduli", default="16-24", help="first-last or a comma list")
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--window", action="store_true",
                        help="check the modulus write window instead of the sweep")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if "-" in args.moduli:
        first, last = (int(item) for item in args.moduli.split("-"))
        moduli = range(first, last + 1)
    else:
        moduli = [int(item) for item in args.moduli.split(",")]
    setup = spice.Setup.from_environment(args.corner, CELLS)
    if args.window:
        found, counts, expected = p_window(setup, args.out, args.fin, args.amp, temp=args.temp,
                                            rtank=args.rtank)
        print(f"counts {counts}, expected {expected}")
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        return
    found, results = divider(setup, args.out, fin=args.fin, amp=args.amp, moduli=moduli,
                             periods=args.periods, temp=args.temp, rtank=args.rtank)
    for item in results:
        print(f"n{item['modulus']}: counts {item['counts']} delay {item['delay'] * 1e12:.1f} ps "
              f"current {item['current'] * 1e3:.3f} mA")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if not math.isfinite(found["divider_delay_ps"]):
        raise SystemExit("delay is not finite")


if __name__ == "__main__":
    main()
