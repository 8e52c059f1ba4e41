"""Charge pump and bias: pump currents over the compliance range, Icp R1, bias outputs."""

import re

import numpy as np

from convclock import spice

PUMP_DECK = "bench/pump.sp"
BIAS_DECK = "bench/bias.sp"
PUMP_CELLS = ["bias", "lvshift", "cp"]
BIAS_CELLS = ["bias"]
SWEEP_FILE = "pump_dc.txt"
FILTER_CELL = "cells/lf.spice"
R1_LINE = re.compile(r"^xr1\s+\S+\s+\S+\s+\S+\s+rppd\s+w=(\S+)\s+l=(\S+)", re.M | re.I)

CENTRE = 1.6
LOW = 0.55
HIGH = 2.65
PERIOD_NS = 10.0

BIAS_FIGURES = ("ib_cp", "ib_bleed", "ib_vco", "ib_buf", "ib_pre", "ib_c2c", "ib_cmp")
BIAS_VOLTAGES = ("vmid", "vlo", "vhi", "vvar")
DECK_FIGURES = ("pulse_up_2ns_ns", "pulse_dn_2ns_ns", "pulse_up_0p3ns_ns", "pulse_dn_0p3ns_ns",
                 "pulse_up_5ns_ns", "q_both_0p3ns_fc", "gated_up_ua", "gated_dn_ua")


class MeasureError(ValueError):
    pass


def sweep_columns(rows):
    """Output voltage and up, down and bleed currents (uA) from the wrdata rows.

    wrdata with one scale writes the sweep scale, then v(out), iup, idn and ibleed.
    """
    table = np.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 5 or table.shape[0] < 3:
        raise MeasureError(f"sweep table must have 5 columns and 3 or more rows, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError("non-finite values in the sweep")
    volts = table[:, 1]
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("the output voltage must rise along the sweep")
    return volts, table[:, 2], table[:, 3], table[:, 4]


def worst_deviation(volts, current, reference, low, high):
    """Largest |I/reference - 1| in percent over low..high."""
    if volts[0] > low + 1e-9 or volts[-1] < high - 1e-9:
        raise MeasureError(f"sweep {volts[0]:.3g}..{volts[-1]:.3g} V does not cover {low}..{high} V")
    inside = (volts >= low - 1e-9) & (volts <= high + 1e-9)
    return float(np.max(np.abs(current[inside] / reference - 1)) * 100)


def sweep_figures(rows, centre=CENTRE, low=LOW, high=HIGH):
    volts, up, down, bleed = sweep_columns(rows)
    if not volts[0] <= centre <= volts[-1]:
        raise MeasureError(f"window centre {centre} V is outside the sweep")
    icp_up = float(np.interp(centre, volts, up))
    icp_dn = float(np.interp(centre, volts, down))
    ibleed = float(np.interp(centre, volts, bleed))
    for name, value in (("up", icp_up), ("down", icp_dn), ("bleed", ibleed)):
        if value <= 0:
            raise MeasureError(f"{name} current {value:.4g} uA at the centre: sign or wiring wrong")
    dev_up = worst_deviation(volts, up, icp_up, low, high)
    dev_dn = worst_deviation(volts, down, icp_dn, low, high)
    return {
        "icp_up_ua": icp_up,
        "icp_dn_ua": icp_dn,
        "ibleed_ua": ibleed,
        "icp_dev_up_pct": dev_up,
        "icp_dev_dn_pct": dev_dn,
        "icp_dev_pct": max(dev_up, dev_dn),
        "icp_mismatch_pct": (icp_up - icp_dn) / (0.5 * (icp_up + icp_dn)) * 100,
    }


def offset_ns(ibleed_ua, icp_up_ua, period_ns=PERIOD_NS):
    """Static phase offset: the up pulse that returns one period's bleed charge."""
    if icp_up_ua <= 0 or ibleed_ua <= 0:
        raise MeasureError("offset needs positive bleed and up currents")
    return period_ns * ibleed_ua / icp_up_ua


def r1_geometry(text, where="netlist"):
    """Width and length of the rppd named xr1."""
    found = R1_LINE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"{where}: expected one rppd xr1, found {len(found)}")
    return found[0]


def check_r1_copy(root=spice.ROOT):
    """The pump bench measures R1 on a copy; it must have the filter's geometry."""
    cell = r1_geometry((root / FILTER_CELL).read_text(), FILTER_CELL)
    bench = r1_geometry((root / PUMP_DECK).read_text(), PUMP_DECK)
    if cell != bench:
        raise MeasureError(f"R1 copy in {PUMP_DECK} is w,l={bench}, the filter has {cell}")
    return cell


def pump_figures(result):
    figures = sweep_figures(result.table(SWEEP_FILE))
    r1 = result["r1_ohm"]
    if not r1 > 0:
        raise MeasureError(f"R1 of {r1} ohm")
    figures["r1_ohm"] = r1
    figures["icp_r1_v"] = figures["icp_up_ua"] * 1e-6 * r1
    figures["offset_ns"] = offset_ns(figures["ibleed_ua"], figures["icp_up_ua"])
    for name in DECK_FIGURES:
        figures[name] = result[name]
    return figures


def bias_figures(result):
    figures = {}
    for name in BIAS_FIGURES:
        value = result[f"bias_{name}_ua"]
        if not value > 0:
            raise MeasureError(f"bias output {name} carries {value} uA")
        figures[f"{name}_ua"] = value
    for name in BIAS_VOLTAGES:
        figures[name] = result[f"bias_{name}"]
    figures["bias_own_ua"] = result["bias_own_ua"]
    figures["bias_settle_us"] = result["bias_settle_us"]
    return figures


def measure(corner, folder, temp=None, workers=2):
    """Run the pump and bias benches at one corner and return their figures."""
    check_r1_copy()
    pump_setup = spice.Setup.from_environment(corner, cells=PUMP_CELLS)
    bias_setup = spice.Setup.from_environment(corner, cells=BIAS_CELLS)
    jobs = [
        ("pump", dict(deck=PUMP_DECK, folder=f"{folder}/pump", setup=pump_setup, temp=temp)),
        ("bias", dict(deck=BIAS_DECK, folder=f"{folder}/bias", setup=bias_setup, temp=temp)),
    ]
    results = spice.run_many(jobs, workers=workers)
    figures = pump_figures(results["pump"])
    figures.update(bias_figures(results["bias"]))
    return figures
