"""Noise spectra from ngspice's ASCII raw files, device by device, and the charge-kick ISF."""

from pathlib import Path

import numpy as np

from convclock.measure import vco as vco_measure


class MeasureError(ValueError):
    pass


# raw files

def read_raw(path):
    """(names, values) of an ASCII raw file with one real plot; values[i] is variable i."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file at {path}")
    text = path.read_text()
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise MeasureError(f"{path}: no Values section")
    fields = {}
    lines = head.splitlines()
    names = []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [row.split("\t")[2] if len(row.split("\t")) > 3 else None
                     for row in lines[number + 1:]]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: want a real plot, got flags {fields.get('Flags')!r}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: no variable or point count") from error
    if len(names) != count or None in names:
        raise MeasureError(f"{path}: {len(names)} variable lines for {count} variables")
    try:
        numbers = np.array(body.split(), dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: values that are not numbers") from error
    if numbers.size != points * (count + 1):
        raise MeasureError(f"{path}: {numbers.size} values, want {points} points of {count + 1}")
    table = numbers.reshape(points, count + 1)
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point indices out of order")
    values = table[:, 1:].T
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: non-finite values")
    return names, values


def device_spectra(names, values, output="onoise"):
    """Frequency, total and one spectrum per device from a noise1 plot.

    ngspice writes each device's total as onoise_DEVICE and its parts as onoise_DEVICE_PART.
    The device totals must add up to onoise_spectrum, which catches a name that was read
    as a part or a part read as a device.
    """
    index = {name: k for k, name in enumerate(names)}
    for needed in ("frequency", f"{output}_spectrum"):
        if needed not in index:
            raise MeasureError(f"noise plot has no {needed}")
    frequency = values[index["frequency"]]
    total = values[index[f"{output}_spectrum"]]
    prefix = f"{output}_"
    noise_names = sorted({name for name in names
                          if name.startswith(prefix) and name != f"{output}_spectrum"})
    devices = {}
    for name in noise_names:
        if any(name.startswith(other + "_") for other in noise_names if other != name):
            continue
        path = device_path(name[len(prefix):])
        devices[path] = devices.get(path, 0) + values[index[name]]
    if not devices:
        raise MeasureError("noise plot lists no devices")
    # A fully-on hv NMOS can come out with negative thermal noise; such a run is not used.
    negative = sorted(path for path, s in devices.items() if np.any(s < 0))
    if negative:
        raise MeasureError(f"negative noise density from {', '.join(negative)}")
    added = np.sum(list(devices.values()), axis=0)
    if not np.allclose(added, total, rtol=1e-3, atol=0):
        worst = np.max(np.abs(added / total - 1))
        raise MeasureError(f"device spectra add up to {worst:.1%} off the total")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies must be positive and rise")
    return frequency, total, devices


def device_path(name):
    """Instance path in lower case, without the type letter that ngspice puts in front of a
    device inside a subcircuit: 'n.xcp.xn14.nsg13_hv_nmos' gives 'xcp.xn14.nsg13_hv_nmos'."""
    parts = name.lower().split(".")
    if len(parts) >= 2 and len(parts[0]) == 1:
        parts = parts[1:]
    return ".".join(parts)


def group(devices, rules, default=None):
    """Spectra added by group; rules are (group, instance prefixes), first match wins."""
    groups = {}
    for path, spectrum in devices.items():
        for name, prefixes in rules:
            if any(path == p or path.startswith(p + ".") for p in prefixes):
                break
        else:
            if default is None:
                raise MeasureError(f"device {path} belongs to no group")
            name = default
        groups[name] = groups.get(name, 0) + spectrum
    return groups


# impulse sensitivity

def rising_crossings(time, signal):
    try:
        return vco_measure.rising_crossings(time, signal)
    except vco_measure.MeasureError as error:
        raise MeasureError(str(error)) from error


def kick_times(first, count, spacing_cycles, period):
    """Kick k lands k/count of a period later in its slot, so the kicks sweep one cycle."""
    if count < 2 or spacing_cycles < 4 or not period > 0:
        raise MeasureError("want two or more kicks, four or more cycles apart")
    k = np.arange(count)
    return first + (k * spacing_cycles + k / count) * period


def kick_charges(count, charge):
    """Kicks of alternating sign, so the ISF's fit cancels the kicks' own second-order
    phase shift."""
    return charge * np.where(np.arange(count) % 2 == 0, 1.0, -1.0)


def kick_pwl(times, charges, width):
    """A triangular current pulse of the given charge (C) and base `width` at each time."""
    if not width > 0:
        raise MeasureError("kick width must be positive")
    if len(times) != len(charges):
        raise MeasureError("one charge a kick")
    points = ["0 0"]
    for t, charge in zip(times, charges):
        peak = 2 * charge / width
        points += [f"{t - width / 2:.9e} 0", f"{t:.9e} {peak:.6e}", f"{t + width / 2:.9e} 0"]
    return " ".join(points)


def isf_from_crossings(edges, kicks, charges, before=8, settle=8, after=8):
    """Phase (rad) of each kick in the cycle and the phase shift per coulomb it left.

    We fit a line to the `before` rising crossings ahead of each kick and compare the
    crossings `settle` to `settle + after` cycles later with its extension, so the
    amplitude has recovered and the shift is the lasting one. A later crossing is a phase
    lag, which we count negative. Long windows average out the simulator's own scatter of
    the crossings, which is a few tenths of a picosecond at 200 steps a cycle.
    """
    edges = np.asarray(edges, dtype=float)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), np.shape(kicks))
    if np.any(charges == 0):
        raise MeasureError("kick charge must be nonzero")
    phases, shifts, periods = [], [], []
    for t, charge in zip(kicks, charges):
        ahead = np.nonzero(edges < t)[0]
        if len(ahead) < before:
            raise MeasureError(f"fewer than {before} crossings before the kick at {t:.4g} s")
        last = ahead[-1]
        first_after = last + 1 + settle
        if first_after + after > len(edges):
            raise MeasureError(f"record ends before the kick at {t:.4g} s has settled")
        fit_index = np.arange(last - before + 1, last + 1)
        slope, intercept = np.polyfit(fit_index, edges[fit_index], 1)
        later = np.arange(first_after, first_after + after)
        delay = float(np.mean(edges[later] - (intercept + slope * later)))
        phases.append(2 * np.pi * (t - edges[last]) / slope)
        shifts.append(-2 * np.pi * delay / slope / charge)
        periods.append(slope)
    periods = np.array(periods)
    third = max(1, len(periods) // 3)
    drift = abs(np.mean(periods[-third:]) - np.mean(periods[:third])) / np.mean(periods)
    if drift > 2e-4 or np.ptp(periods) > 5e-3 * np.mean(periods):
        raise MeasureError(f"the period moves by {drift:.2%} from the first kicks to the last, "
                           f"or by {np.ptp(periods) / np.mean(periods):.2%} between kicks: "
                           "not settled")
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(shifts)[order], float(np.mean(periods))


def isf_coefficients(phases, sensitivity, harmonics=4):
    """Fourier coefficients c0..cH of the sensitivity over phase (rad/C), by least squares.

    h(theta) = c0 + sum cn cos(n theta + psi_n); we return c0 and each |cn|.
    """
    phases = np.asarray(phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.shape != sensitivity.shape or phases.size < 2 * harmonics + 4:
        raise MeasureError(f"want {2 * harmonics + 4} or more kicks for {harmonics} harmonics")
    if np.max(np.diff(np.sort(np.concatenate([phases % (2 * np.pi), [2 * np.pi]])))) > np.pi / 4:
        raise MeasureError("the kicks leave a gap wider than an eighth of the cycle")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), sensitivity, rcond=None)
    c0 = solution[0]
    cn = [np.hypot(solution[2 * n - 1], solution[2 * n]) for n in range(1, harmonics + 1)]
    return float(c0), np.array(cn)


# edges

def crossing_slope(time, signal, level, rising, after):
    """dV/dt (V/s) at the first crossing of `level` after time `after`, rising or falling."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 3:
        raise MeasureError("time and signal must be equal 1-D arrays of 3 or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    index = index[time[index] >= after]
    if index.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} V "
                           f"after {after:.3g} s")
    k = index[0]
    slope = (signal[k + 1] - signal[k]) / (time[k + 1] - time[k])
    return float(abs(slope))


def edge_sigma(rest_noise, slopes):
    """rms timing error (s) of a set of edges, each its node's rest noise (V^2) over its slope.

    rest_noise maps node to V^2, slopes maps (node, edge) to V/s; the edges are independent.
    """
    total = 0.0
    for (node, _), slope in slopes.items():
        if node not in rest_noise:
            raise MeasureError(f"no rest noise for node {node}")
        if not (slope > 0 and rest_noise[node] >= 0):
            raise MeasureError(f"node {node}: slope {slope!r} or noise {rest_noise[node]!r} is not usable")
        total += rest_noise[node] / slope ** 2
    return float(np.sqrt(total))
