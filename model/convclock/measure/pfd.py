"""Edges and pulse widths, and the detector bench."""

import numpy as np

from convclock import spice

CELLS = ["pfd", "lvshift", "lvshift_down"]
DECK = "bench/pfd.sp"
WAVES = "pfd_waves.txt"

# detector instances in the bench and their div delay against ref (s)
OFFSETS = {"m2": -2e-9, "m05": -50e-12, "z": 0.0, "p05": 50e-12, "p16": 1.6e-9, "p3": 3e-9,
           "p7": 7e-9}
SIGNALS = ["ref"] + [f"{pin}_{key}" for key in OFFSETS for pin in ("up", "dn")]
WINDOW = 20e-9
SMALL = ("m05", "p05")

# printed by the deck and found again from the waveforms
CROSS_CHECK = ("reset_ps", "reset_inphase_ps", "up_lag_ps", "dead_zone_error_ps")
CROSS_CHECK_PS = 2.0


class MeasureError(ValueError):
    pass


def _trace(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric") from error
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name}: need a 1-D trace of at least two samples")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds nan or inf")
    return array


def edges(t, v, level, rising=True):
    """Times where v crosses level in one direction, linearly interpolated."""
    time = _trace("time", t)
    signal = _trace("signal", v)
    if signal.size != time.size:
        raise MeasureError(f"signal: {signal.size} samples against {time.size} time points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time: not strictly increasing")
    if not np.isfinite(level):
        raise MeasureError("level: not finite")

    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def _edge_list(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{name}: not a list of edge times")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds nan or inf")
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name}: edge times not increasing")
    return array


def widths(start, stop):
    """Time from each start edge to the first stop edge after it.

    A start edge with no stop edge after it is left out. Raises when no pair is found.
    """
    start = _edge_list("start edges", start)
    stop = _edge_list("stop edges", stop)
    index = np.searchsorted(stop, start, side="right")
    paired = index < stop.size
    if not np.any(paired):
        raise MeasureError("widths: no stop edge follows any start edge")
    return stop[index[paired]] - start[paired]


def pulse_widths(t, v, level):
    """Widths of the high pulses of v, each from a rising edge to the next falling one."""
    return widths(edges(t, v, level, rising=True), edges(t, v, level, rising=False))


def first_pulse(t, v, level, after):
    """Start and width of the first high pulse that starts after a given time."""
    rises = edges(t, v, level, rising=True)
    rises = rises[rises > after]
    if rises.size == 0:
        raise MeasureError(f"no rising edge after {after:.3g} s")
    falls = edges(t, v, level, rising=False)
    return rises[0], widths(rises[:1], falls)[0]


def wave_columns(rows, names=SIGNALS):
    """Split a wrdata table (time and value for each vector) into named traces."""
    try:
        table = np.asarray(rows, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError("wave table: ragged or not numeric") from error
    if table.ndim != 2 or table.shape[0] < 2:
        raise MeasureError("wave table: need at least two rows of columns")
    if table.shape[1] != 2 * len(names):
        raise MeasureError(f"wave table: {table.shape[1]} columns, expected {2 * len(names)}")
    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], time):
            raise MeasureError("wave table: time columns differ")
    return time, {name: table[:, 2 * i + 1] for i, name in enumerate(names)}


def detector_figures(time, traces, level, window=WINDOW):
    """Pulse widths in one reference cycle at each phase offset, in ps."""
    figures = {}
    net_error = {}
    for key, offset in OFFSETS.items():
        _, up = first_pulse(time, traces[f"up_{key}"], level, window)
        _, dn = first_pulse(time, traces[f"dn_{key}"], level, window)
        figures[f"up_{key}_ps"] = up * 1e12
        figures[f"dn_{key}_ps"] = dn * 1e12
        net_error[key] = (up - dn - offset) * 1e12
        figures[f"net_error_{key}_ps"] = net_error[key]

    figures["reset_ps"] = figures["dn_p16_ps"]
    figures["reset_inphase_ps"] = min(figures["up_z_ps"], figures["dn_z_ps"])
    figures["up_lag_ps"] = figures["up_p16_ps"]
    figures["dead_zone_error_ps"] = max(abs(net_error[key]) for key in SMALL)
    figures["linearity_error_ps"] = max(abs(value) for value in net_error.values())
    return figures


def cross_check(python, deck, names=CROSS_CHECK, tolerance=CROSS_CHECK_PS):
    """The deck's own measures and the waveform analysis must agree."""
    for name in names:
        if name not in deck:
            raise MeasureError(f"the deck printed no '{name}'")
        if abs(python[name] - deck[name]) > tolerance:
            raise MeasureError(f"{name}: deck {deck[name]:.1f} ps, waveforms {python[name]:.1f} ps")


def measure(corner, folder, temp=None):
    """Run the detector bench at one corner and return its figures (schematic)."""
    setup = spice.Setup.from_environment(corner, cells=CELLS)
    result = spice.run(DECK, folder, setup, temp=temp)
    level = float(setup.params["vdd_lv"]) / 2
    time, traces = wave_columns(result.table(WAVES))
    figures = detector_figures(time, traces, level)
    cross_check(figures, result.figures)
    for name, value in result.figures.items():
        figures.setdefault(name, value)
    return figures


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Detector bench at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args(argv)
    figures = measure(args.corner, args.out, args.temp)
    for name in sorted(figures):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
