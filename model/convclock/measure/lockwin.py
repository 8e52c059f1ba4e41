"""Lock window cell: the up-minus-dn widths at which its flag flips, found again from the waves."""

import numpy as np

from convclock import spice
from convclock.measure import pfd as pfd_measure

DECK = "bench/lockwin.sp"
CELLS = ["pfd"]
CELL_FILE = "cells/lockwin.spice"
WAVES = "lockwin_waves.txt"
SIGNALS = ("ref", "up_hi", "dn_hi", "out_hi", "up_lo", "dn_lo", "out_lo")
PERIOD = 10e-9
WARMUP = 4
DECK_FIGURES = ("window_hi_ns", "window_lo_ns", "lockwin_power_uw")
CROSS_CHECK_NS = 0.005


class MeasureError(ValueError):
    pass


def cycle_differences(time, ref, up, dn, level, period=PERIOD):
    """Reference edge times and the up-minus-dn width of the pulse pair at each edge.

    A pair belongs to the reference edge that its up pulse starts at. Its dn pulse is the
    one that rises within half a period of that edge, before it when div leads. A pair that
    the run cuts off is left out.
    """
    ref_edges = pfd_measure.edges(time, ref, level, rising=True)
    up_rise = pfd_measure.edges(time, up, level, rising=True)
    up_fall = pfd_measure.edges(time, up, level, rising=False)
    dn_rise = pfd_measure.edges(time, dn, level, rising=True)
    dn_fall = pfd_measure.edges(time, dn, level, rising=False)
    edges, differences = [], []
    for edge in ref_edges:
        ups = up_rise[np.abs(up_rise - edge) < period / 4]
        dns = dn_rise[np.abs(dn_rise - edge) < period / 2]
        if ups.size != 1 or dns.size != 1:
            continue
        if not (np.any(up_fall > ups[0]) and np.any(dn_fall > dns[0])):
            continue
        up_width = pfd_measure.widths(ups, up_fall)[0]
        dn_width = pfd_measure.widths(dns, dn_fall)[0]
        edges.append(edge)
        differences.append(up_width - dn_width)
    if not edges:
        raise MeasureError("no reference edge has an up and dn pulse pair")
    return np.array(edges), np.array(differences)


def flags_at_next_edge(time, out, level, edges, period=PERIOD):
    """The flag of each cycle: out at the next reference edge, as the logic samples it."""
    samples = np.interp(np.asarray(edges) + period, time, out)
    if np.asarray(edges)[-1] + period > time[-1]:
        samples[-1] = np.nan
    return samples > level, np.isfinite(samples)


def flip_point(differences, flags):
    """Midpoint between the last clear cycle and the first flagged one of a monotonic sweep.

    The sweep must start clear and stay flagged once it has flipped, so a cell that
    flickers near its threshold or never flips raises.
    """
    differences = np.asarray(differences, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if differences.size != flags.size or differences.size < 2:
        raise MeasureError("need a flag for every width, two or more")
    step = np.diff(differences)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError("the widths do not move one way through the sweep")
    if flags[0]:
        raise MeasureError("the sweep starts flagged")
    first = np.argmax(flags)
    if not flags[first]:
        raise MeasureError("the flag never flips")
    if not np.all(flags[first:]):
        raise MeasureError("the flag clears again after it flipped")
    return float((differences[first - 1] + differences[first]) / 2)


def wave_columns(rows, names=SIGNALS):
    return pfd_measure.wave_columns(rows, names)


def window_figures(time, traces, level, warmup=WARMUP):
    """window_lo_ns and window_hi_ns from the two sweeps."""
    figures = {}
    for side in ("hi", "lo"):
        edges, differences = cycle_differences(time, traces["ref"], traces[f"up_{side}"],
                                               traces[f"dn_{side}"], level)
        flags, valid = flags_at_next_edge(time, traces[f"out_{side}"], level, edges)
        keep = valid & (np.arange(edges.size) >= warmup)
        figures[f"window_{side}_ns"] = flip_point(differences[keep], flags[keep]) * 1e9
    if figures["window_lo_ns"] >= figures["window_hi_ns"]:
        raise MeasureError("the window's low edge is not below its high edge")
    return figures


def netlist(setup):
    """The setup's cells, with the window cell added from its file while the list lacks it."""
    if ".subckt lockwin" in setup.netlist.lower():
        return setup.netlist
    path = spice.ROOT / CELL_FILE
    if not path.is_file():
        raise MeasureError(f"no lockwin cell at {path}")
    return setup.netlist + "\n" + path.read_text()


def measure(corner, folder, temp=None):
    """Run the window bench at one corner and return its figures (schematic)."""
    setup = spice.Setup.from_environment(corner, cells=CELLS)
    setup.netlist = netlist(setup)
    result = spice.run(DECK, folder, setup, temp=temp)
    level = float(setup.params["vdd_lv"]) / 2
    time, traces = wave_columns(result.table(WAVES))
    figures = window_figures(time, traces, level)
    for name in DECK_FIGURES:
        if name not in result.figures:
            raise MeasureError(f"the deck printed no '{name}'")
    for name in ("window_hi_ns", "window_lo_ns"):
        if abs(figures[name] - result.figures[name]) > CROSS_CHECK_NS:
            raise MeasureError(f"{name}: deck {result.figures[name]:.3f} ns, "
                               f"waveforms {figures[name]:.3f} ns")
    figures["lockwin_power_uw"] = result.figures["lockwin_power_uw"]
    if not figures["lockwin_power_uw"] > 0:
        raise MeasureError(f"cell power {figures['lockwin_power_uw']} uW: sign or wiring wrong")
    return figures


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Lock window bench at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args(argv)
    figures = measure(args.corner, args.out, args.temp)
    for name in sorted(figures):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
