"""Multi-modulus divider: cycle counts, input-to-div delay and current from bench/divider.sp."""

import math

import numpy as np

from convclock import spice

DECK = "bench/divider.sp"
CHANGE_DECK = "bench/div_pchange.sp"
CELLS = ["bias", "prescaler", "cml2cmos", "cmos_div23", "lvshift_down", "searchcnt"]
COLUMNS = ("time", "vin", "vop", "cnt", "div", "idd")
MODULI = range(16, 25)
SETTLE = 3e-9
SPARE_PERIODS = 2

# the tank as the prescaler sees it: least swing of the VCO bench (peak to peak on each side),
# common mode at vdd through the centre tap, and Q w L of one side of the coil at 2 GHz
LEAST_SWING = 0.39
TANK_OHM = 140.0

# CML cells and their instances in the divider decks; Vbc is judged on the pairs of each cell,
# and the tail and mirror transistors of both are listed as a group of their own
CML_CELLS = {"prescaler": "xpre", "cml2cmos": "xc2c"}
TAILS = "tail"
GROUPS = tuple(CML_CELLS) + (TAILS,)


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


def logical_lines(text):
    """SPICE lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and instance lines of every subcircuit, names lower case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            found[current][1].append(words)
    return found


def instance(words):
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise MeasureError(f"cannot read instance '{' '.join(words)}'")
    return plain[0], plain[1:-1], plain[-1]


def cml_transistors(text, top_line):
    """(label, base, collector, group) of every npn13G2 in the CML cells whose collector is not
    the supply.

    A device that shares its emitter with another is in a pair and grouped by its cell, the
    rest are tails and mirrors. top_line is the bench's divider instance, and nets are named as
    ngspice names them there.
    """
    circuits = subcircuits(text)
    top, top_nodes, top_model = instance(top_line.lower().split())
    if top_model not in circuits:
        raise MeasureError(f"no subcircuit {top_model}")
    top_ports, top_lines = circuits[top_model]
    outer = dict(zip(top_ports, top_nodes))
    devices = []
    for words in top_lines:
        name, nodes, model = instance(words)
        if model not in CML_CELLS:
            continue
        ports, lines = circuits[model]
        inner = {port: outer.get(node, f"{top}.{node}") for port, node in zip(ports, nodes)}
        cell = []
        for device in lines:
            device_name, device_nodes, device_model = instance(device)
            if device_model != "npn13g2":
                continue
            collector, base, emitter = (inner.get(node, f"{top}.{name}.{node}")
                                        for node in device_nodes[:3])
            if collector != inner["vdd"]:
                cell.append((f"{model}_{device_name}", base, collector, emitter))
        emitters = [emitter for _, _, _, emitter in cell]
        for label, base, collector, emitter in cell:
            devices.append((label, base, collector, model if emitters.count(emitter) > 1 else TAILS))
    found = {label.split("_")[0] for label, _, _, group in devices if group != TAILS}
    if found != set(CML_CELLS):
        raise MeasureError(f"CML transistors found only in {sorted(found)}")
    return devices


def vbc_probes(devices, start, stop):
    """A .control block that measures the largest Vbc of each device between start and stop."""
    lines = ["* base-collector voltages", ".control"]
    for index, (label, base, collector, _) in enumerate(devices):
        lines.append(f"let vbc{index} = v({base}) - v({collector})")
        lines.append(f"meas tran vbc_{label} max vbc{index} from={start:.6g} to={stop:.6g}")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def worst_vbc(figures, devices):
    """The largest Vbc in each group and the device that has it."""
    worst = {}
    for label, _, _, group in devices:
        name = f"vbc_{label}"
        if name not in figures:
            raise MeasureError(f"no {name} in the run")
        value = figures[name]
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
        if group not in worst or value > worst[group][0]:
            worst[group] = (value, label)
    missing = set(GROUPS) - set(worst)
    if missing:
        raise MeasureError(f"no devices in {sorted(missing)}")
    return worst


def analyse(rows, modulus, vdd, periods):
    """Counts, delays and current over the last `periods` output periods of one run."""
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(COLUMNS):
        raise MeasureError(f"expected {len(COLUMNS)} columns ({' '.join(COLUMNS)})")
    time, vin, vop, cnt, div, idd = table.T
    input_edges = crossings(time, vin, 0.0)
    op_edges = crossings(time, vop, 0.0)
    cnt_edges = crossings(time, cnt, vdd / 2)
    div_edges = crossings(time, div, vdd / 2)
    if div_edges.size < periods + 1:
        raise MeasureError(f"{div_edges.size} div edges, {periods + 1} needed")
    used = div_edges[-(periods + 1):]
    counts = chain_counts(input_edges, op_edges, cnt_edges, used)
    delays = edge_delays(input_edges, op_edges, cnt_edges, used)
    return {
        "modulus": modulus,
        "counts": counts,
        "count_ok": all(count == modulus for count in counts),
        "delay": float(np.mean(delays)),
        "delay_min": float(np.min(delays)),
        "delay_max": float(np.max(delays)),
        "current": average(time, idd, used[0], used[-1]),
    }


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
    for group in GROUPS:
        out[f"divider_vbc_{group}_v"] = max(item["vbc"][group][0] for item in results)
    out["divider_vbc_max_v"] = max(out[f"divider_vbc_{cell}_v"] for cell in CML_CELLS)
    return out


def worst_devices(results):
    """The device that sets each group's largest Vbc over all moduli."""
    return {group: max((item["vbc"][group] for item in results), key=lambda pair: pair[0])[1]
            for group in GROUPS}


def stop_time(modulus, fin, periods):
    return SETTLE + (periods + SPARE_PERIODS + 1) * modulus / fin


def deck_instance(deck):
    """The divider's instance line in a bench deck."""
    text = (spice.ROOT / deck).read_text()
    lines = [line for line in logical_lines(text) if line.lower().startswith("xmmd ")]
    if len(lines) != 1:
        raise MeasureError(f"{deck}: want one xmmd instance, found {len(lines)}")
    return lines[0]


def probed_devices(setup, deck):
    levels = (spice.ROOT / "cells" / "mmd.spice").read_text()
    return cml_transistors(setup.netlist + "\n" + levels, deck_instance(deck))


def tank_params(fin, swing, vcmdrop, rtank):
    if not swing > 0:
        raise MeasureError(f"tank swing must be positive, got {swing}")
    return {"fin": f"{fin:.6g}", "amp": f"{swing / 2:.6g}", "vcmdrop": vcmdrop, "rtank": rtank}


def divider(setup, folder, jobs, fin=2.3e9, swing=LEAST_SWING, moduli=MODULI, periods=4,
            temp=None, vcmdrop=0.0, rtank=TANK_OHM):
    """Run the bench once a modulus and return the block figures and the per-modulus results.

    swing is the tank's peak-to-peak voltage on each side.
    """
    devices = probed_devices(setup, DECK)
    batch = []
    for modulus in moduli:
        tstop = stop_time(modulus, fin, periods)
        params = dict(tank_params(fin, swing, vcmdrop, rtank), p=modulus - 16, tstop=f"{tstop:.6g}")
        generated = {"vbc.spice": vbc_probes(devices, tstop / 2, tstop)}
        batch.append((modulus, {"deck": DECK, "folder": f"{folder}/n{modulus}", "setup": setup,
                                "params": params, "temp": temp, "generated": generated}))
    runs = spice.run_many(batch, workers=jobs)
    results = []
    for modulus, run in sorted(runs.items()):
        item = analyse(run.table("divider.txt"), modulus, setup.vdd, periods)
        item["vbc"] = worst_vbc(run.figures, devices)
        results.append(item)
    return figures(results), results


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


def p_window(setup, folder, fin=2.3e9, swing=LEAST_SWING, sequence=(16, 23, 24, 17),
             early=0.1e-9, late=0.3e-9, edge_index=2, temp=None, vcmdrop=0.0, rtank=TANK_OHM):
    """Write the modulus at both ends of the stated window and check the periods that follow."""
    first = sequence[0]
    devices = probed_devices(setup, DECK)
    tank = tank_params(fin, swing, vcmdrop, rtank)
    tstop = SETTLE + (edge_index + 1.5) * first / fin
    static = spice.run(DECK, f"{folder}/static", setup,
                       dict(tank, p=first - 16, tstop=f"{tstop:.6g}"), temp,
                       generated={"vbc.spice": vbc_probes(devices, tstop / 2, tstop)})
    table = np.asarray(static.table("divider.txt"), dtype=float)
    edges = crossings(table[:, 0], table[:, 4], setup.vdd / 2)
    if edges.size <= edge_index:
        raise MeasureError(f"static run has {edges.size} div edges, edge {edge_index} wanted")
    edge = edges[edge_index]
    times, expected = change_plan(edge, fin, sequence, early, late)
    params = dict(tank, tstop=f"{edge + (sum(expected) + 1) / fin:.6g}")
    params.update({f"p{name}": value - 16 for name, value in zip("abcd", sequence)})
    params.update({f"t{k + 1}": f"{value:.6g}" for k, value in enumerate(times)})
    change = spice.run(CHANGE_DECK, f"{folder}/change", setup, params, temp)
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
    parser.add_argument("--swing", type=float, default=LEAST_SWING,
                        help="tank swing, peak to peak on each side (V)")
    parser.add_argument("--vcmdrop", type=float, default=0.0)
    parser.add_argument("--rtank", type=float, default=TANK_OHM)
    parser.add_argument("--moduli", default="16-24", help="first-last or a comma list")
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--jobs", type=int, default=2)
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
        found, counts, expected = p_window(setup, args.out, args.fin, args.swing, temp=args.temp,
                                            vcmdrop=args.vcmdrop, rtank=args.rtank)
        print(f"counts {counts}, expected {expected}")
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        return
    found, results = divider(setup, args.out, args.jobs, args.fin, args.swing, moduli,
                             args.periods, args.temp, args.vcmdrop, args.rtank)
    for item in results:
        print(f"n{item['modulus']}: counts {item['counts']} delay {item['delay'] * 1e12:.1f} ps "
              f"current {item['current'] * 1e3:.3f} mA")
    for cell, device in worst_devices(results).items():
        print(f"largest Vbc in {cell}: {device}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if not math.isfinite(found["divider_delay_ps"]):
        raise SystemExit("delay is not finite")


if __name__ == "__main__":
    main()
