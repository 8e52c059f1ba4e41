"""The VCO's device noise over its cycle, weighted by the impulse sensitivity at each phase."""

import math
from pathlib import Path

import numpy as np

from convclock import spice
from convclock.measure import noise as measure
from convclock.measure import vco as vco_measure

CYCLE_DECK = "bench/vco_cycle.sp"
PHASE_DECK = "bench/vco_phase_noise.sp"
CYCLE_RAW = "cycle.raw"
PHASE_RAW = "phase_noise.raw"

# every node that reaches the tank through a capacitor
COUPLED = (["xcore.basea", "xcore.baseb"]
           + [f"xcore.gate{k}{side}" for k in (1, 2, 3) for side in "pn"]
           + ["xcore.chan4p", "xcore.chan4n"]
           + [f"xcore.bank{k}{side}" for k in range(15) for side in "pn"]
           + ["xbuf.basep", "xbuf.basen"])
FEED_HENRY = 1e6

PHASES = 16
# The pair switches within about 2 Vt of its balance, some 0.13 rad of a cycle at the tank's
# swing, so the phases crowd there: spacing falls to 1 - CROWDING of the even spacing.
CROWDING = 0.9
MIN_PHASES = 8
MAX_GAP = math.pi / 2
SAVED_CYCLES = 2.5

GROUPS = [
    ("pair", ("xcore.xqa", "xcore.xqb", "xcore.xca", "xcore.xcb", "xcore.xra", "xcore.xrb",
              "xcore.xrtop", "xcore.xrbot", "xcore.xcbase")),
    ("tail", ("xcore.xqtail", "xcore.xrtail", "xcore.xqref", "xcore.xrref", "xcore.xqhelp",
              "xcore.xrhelp", "xcore.xrtailf", "xcore.xctailf")),
    # The bias cell's line into the tail mirror is the chip's own. At the balanced point its
    # noise cancels in the pair, so the stationary estimate could leave it with the bench.
    ("bias", ("xbias",)),
    ("varactor", tuple(f"xcore.{name}" for name in
                       [f"x{kind}{k}{side}" for kind in ("mv", "cv", "rg") for k in (1, 2, 3, 4)
                        for side in "pn"]
                       + [f"xms{k}" for k in range(15)]
                       + [f"x{kind}{k}{side}" for kind in ("cu", "rd") for k in range(15)
                          for side in "pn"]
                       + ["xrl1", "xrl2", "xrl3", "xcvvar", "xctap2", "xctap3", "xcfix"])),
    ("buffer", ("xbuf",)),
    ("coil", ("xcoil",)),
]
GROUP_NAMES = tuple(name for name, _ in GROUPS)
# the bench's own sources and loads, which the loop replaces by its blocks
BENCH = "bench"
BENCH_SHARE_LIMIT = 0.01

# Devices that reach the tank through a node both sides share. Their current splits by the
# instantaneous imbalance, so its sign turns over the cycle; the deck's unit test currents
# into these nodes give that sign. Every other device keeps one sign over the cycle.
SHARED = [
    ("tail", ("xcore.xqtail", "xcore.xrtail", "xcore.xqref", "xcore.xrref", "xcore.xqhelp",
              "xcore.xrhelp", "xcore.xrtailf", "xcore.xctailf", "xbias")),
    ("vbase", ("xcore.xrtop", "xcore.xrbot", "xcore.xcbase")),
    ("vvar", ("xcore.xrl1", "xcore.xrl2", "xcore.xrl3", "xcore.xcvvar", "xcore.xctap2",
              "xcore.xctap3")),
    ("vtune", ("rtune", "ctune")),
    ("buftail", ("xbuf.xqtail", "xbuf.xrtail", "xbuf.xqref", "xbuf.xrref", "xbuf.xqhelp",
                 "xbuf.xrhelp")),
    ("bufvbase", ("xbuf.xrtop", "xbuf.xrbot", "xbuf.xcbase")),
]

BOLTZMANN = 1.380649e-23
LEESON_FACTOR = 2.0  # noise factor of 3 dB


class VcoNoiseError(ValueError):
    pass


# phases and the average over the cycle

def cycle_phases(count=PHASES, crowding=CROWDING, offset=0.0):
    """Phases (rad) crowded around offset and offset + pi, and the weight of each in the
    cycle's mean.

    theta = offset + u - (crowding / 2) sin 2u on an even grid of u. The weight is the
    grid's share times dtheta/du, so the mean stays a rectangle rule in u, which converges
    fast for a periodic integrand.
    """
    if count < MIN_PHASES or not 0 <= crowding < 1:
        raise VcoNoiseError(f"want {MIN_PHASES} or more phases and crowding in [0, 1), got "
                            f"{count!r} and {crowding!r}")
    u = 2 * np.pi * np.arange(count) / count
    phases = offset + u - crowding / 2 * np.sin(2 * u)
    weights = (1 - crowding * np.cos(2 * u)) / count
    return phases, weights


def check_cycle(phases, weights):
    phases = np.asarray(phases, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if phases.ndim != 1 or phases.shape != weights.shape:
        raise VcoNoiseError("one weight a phase")
    if phases.size < MIN_PHASES:
        raise VcoNoiseError(f"{phases.size} phases, want {MIN_PHASES} or more")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(weights))):
        raise VcoNoiseError("non-finite phase or weight")
    if np.any(np.diff(phases) <= 0):
        raise VcoNoiseError("phases must rise")
    gaps = np.append(np.diff(phases), phases[0] + 2 * np.pi - phases[-1])
    if np.any(gaps <= 0) or gaps.max() > MAX_GAP:
        raise VcoNoiseError(f"the phases do not cover the cycle: they span "
                            f"{phases[-1] - phases[0]:.3f} rad with a largest gap of "
                            f"{gaps.max():.3f} rad, more than {MAX_GAP:.3f}")
    if np.any(weights <= 0) or not math.isclose(weights.sum(), 1, rel_tol=1e-9):
        raise VcoNoiseError(f"weights must be positive and add up to 1, not {weights.sum():.6g}")
    return phases, weights


# impulse sensitivity

def isf_series(phases, sensitivity, harmonics):
    """c0 and the cosine and sine terms of the sensitivity (rad/C) over phase, by least squares."""
    phases = np.asarray(phases, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if phases.shape != sensitivity.shape or phases.size < 2 * harmonics + 4:
        raise VcoNoiseError(f"want {2 * harmonics + 4} or more kicks for {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), sensitivity, rcond=None)
    return float(solution[0]), solution[1::2].copy(), solution[2::2].copy()


def isf_at(series, phases):
    c0, cosines, sines = series
    phases = np.asarray(phases, dtype=float)
    n = np.arange(1, len(cosines) + 1)
    return c0 + np.cos(np.outer(phases, n)) @ cosines + np.sin(np.outer(phases, n)) @ sines


# cyclostationary noise into phase

def source_phase_noise(f, phases, weights, isf, baseband, white, signs):
    """Free-running S_phi (rad^2/Hz) on f of independent sources modulated over the cycle.

    isf holds h (rad/C) at each phase, baseband the sources' densities (A^2/Hz) on f at each
    phase, shape (phases, sources, f), white their white level near the harmonics, shape
    (phases, sources), and signs the sign of each source's path to the tank at each phase.
    weights are each phase's share of the cycle's mean, as cycle_phases gives them.
    With alpha the source's signed amplitude, slow noise reaches the phase through the
    cycle's mean of h alpha and white noise through the mean of h^2 alpha^2 (Hajimiri and
    Lee, Section IV); the slow part of the white noise is counted once, with the slow noise.
    """
    phases, weights = check_cycle(phases, weights)
    isf = np.asarray(isf, dtype=float)
    baseband = np.asarray(baseband, dtype=float)
    white = np.asarray(white, dtype=float)
    signs = np.asarray(signs, dtype=float)
    f = np.asarray(f, dtype=float)
    count = phases.size
    if isf.shape != (count,) or baseband.ndim != 3 or baseband.shape[0] != count:
        raise VcoNoiseError(f"want {count} phases in every array, got the ISF {isf.shape} "
                            f"and baseband {baseband.shape}")
    if baseband.shape[2] != f.size or white.shape != baseband.shape[:2] or signs.shape != white.shape:
        raise VcoNoiseError(f"baseband {baseband.shape}, white {white.shape} and signs "
                            f"{signs.shape} do not match {f.size} frequencies")
    if not (np.all(np.isfinite(baseband)) and np.all(np.isfinite(white)) and np.all(np.isfinite(isf))):
        raise VcoNoiseError("non-finite ISF or noise density")
    if np.any(baseband < 0) or np.any(white < 0):
        raise VcoNoiseError("negative noise density")
    if not np.all(np.isin(signs, (-1.0, 1.0))):
        raise VcoNoiseError("signs must be +1 or -1")
    if not np.all(f > 0):
        raise VcoNoiseError("offsets must be positive")
    weighted = weights * isf
    slow = np.einsum("k,kjf->jf", weighted, signs[:, :, None] * np.sqrt(baseband)) ** 2
    white_all = np.einsum("k,kj->j", weights * isf ** 2, white)
    white_slow = np.einsum("k,kj->j", weighted, signs * np.sqrt(white)) ** 2
    return (slow + (white_all - white_slow)[:, None]) / (2 * np.pi * f) ** 2


# benches

def cycle_job(setup, folder, band, vtune, period, tstop, tstep):
    """The free-running transient up to tstop, the last few cycles saved."""
    params = {"band": band, "vtune": f"{vtune:.4f}", "tstop": f"{tstop * 1e9:.4f}n",
              "tsave": f"{(tstop - SAVED_CYCLES * period) * 1e9:.4f}n",
              "tstep": f"{tstep * 1e12:.4f}p"}
    return dict(deck=CYCLE_DECK, folder=Path(folder) / "cycle", setup=setup, params=params)


def read_cycle(result):
    """Time and every node's voltage over the saved cycles, tp, tn and the coupled nodes
    among them."""
    try:
        names, values = measure.read_raw(Path(result.folder) / CYCLE_RAW)
    except measure.MeasureError as error:
        raise VcoNoiseError(f"cycle run: {error}") from error
    if names[0] != "time":
        raise VcoNoiseError(f"{CYCLE_RAW} starts with {names[0]}, not time")
    nodes = {name[2:-1]: values[k] for k, name in enumerate(names)
             if name.startswith("v(") and name.endswith(")") and "#" not in name}
    missing = [node for node in ["tp", "tn"] + COUPLED if node not in nodes]
    if missing:
        raise VcoNoiseError(f"{CYCLE_RAW} lacks {', '.join(missing)}")
    return values[0], nodes


def cycle_states(time, nodes, count=PHASES, crowding=CROWDING):
    """Phases, weights and node voltages at each phase of the last whole saved cycle.

    Phase 0 is the rising crossing of v(tp, tn), as for the kicks. The crowded phases sit
    on the crossings of the pair's base difference, where it balances.
    """
    difference = nodes["tp"] - nodes["tn"]
    try:
        edges = vco_measure.rising_crossings(time, difference)
        balance = vco_measure.rising_crossings(time, nodes["xcore.baseb"] - nodes["xcore.basea"])
    except vco_measure.MeasureError as error:
        raise VcoNoiseError(f"cycle run: {error}") from error
    if len(edges) < 2:
        raise VcoNoiseError("the cycle run holds no whole cycle")
    start, period = edges[-2], edges[-1] - edges[-2]
    offset = (2 * np.pi * (balance[-1] - start) / period + np.pi) % (2 * np.pi) - np.pi
    phases, weights = cycle_phases(count, crowding, offset)
    times = start + (phases % (2 * np.pi)) / (2 * np.pi) * period
    states = [{name: float(np.interp(t, time, v)) for name, v in nodes.items()} for t in times]
    last = (time >= start) & (time <= start + period)
    swing = (difference[last].max() - difference[last].min()) / 2
    return phases, weights, states, {"period_s": period, "balance_rad": offset,
                                     "swing_v": float(swing)}


def held_text(state, phase):
    """Sources for the tank, feeds for the coupled nodes, and every other node's voltage at
    the phase as a nodeset.

    Without the nodesets the operating point failed at 5 of the 16 phases at ss (125 C),
    gmin and source stepping included (see the note on the operating point at a phase).
    """
    lines = [f"* tank and coupled nodes at {phase:.4f} rad",
             f"Vhp tp 0 {state['tp']:.6f}", f"Vhn tn 0 {state['tn']:.6f}"]
    for k, node in enumerate(COUPLED):
        lines += [f"Lfeed{k} {node} feed{k} {FEED_HENRY:g}", f"Vfeed{k} feed{k} 0 {state[node]:.6f}"]
    held = {"tp", "tn", *COUPLED}
    lines.append("* the rest from the cycle run")
    lines += [f".nodeset v({node})={value:.6f}" for node, value in sorted(state.items())
              if node not in held]
    return "\n".join(lines) + "\n"


def phase_jobs(setup, folder, band, vtune, phases, states):
    return [(k, dict(deck=PHASE_DECK, folder=Path(folder) / f"phase{k:02d}", setup=setup,
                     params={"band": band, "vtune": f"{vtune:.4f}"},
                     generated={"held.spice": held_text(state, phase)}))
            for k, (phase, state) in enumerate(zip(phases, states))]


def source_columns(names, values):
    """Frequency, total and one density per independent source: each part that ngspice
    lists for a device, or the device itself if it lists none.

    A bipolar's parts miss its total by up to a few percent where ngspice correlates two of
    them, so the parts are checked against the run's total noise rather than the device's.
    """
    if not names or names[0] != "frequency" or "onoise_spectrum" not in names:
        raise VcoNoiseError("noise plot has no frequency or onoise_spectrum")
    total = values[names.index("onoise_spectrum")]
    noise = [(k, name[len("onoise_"):]) for k, name in enumerate(names)
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    labels = {label for _, label in noise}
    devices = {label for label in labels
               if not any(label.startswith(other + "_") for other in labels if other != label)}
    sources = {}
    for k, label in noise:
        owner = [d for d in devices if label == d or label.startswith(d + "_")]
        if label not in devices:
            owner = max(owner, key=len)
            sources.setdefault(owner, []).append(k)
    paths, columns = [], []
    for device in sorted(devices):
        own = values[names.index(f"onoise_{device}")]
        parts = sources.get(device, [])
        if parts:
            added = np.sum(values[parts], axis=0)
            if np.any(np.abs(added - own) > 1e-3 * total):
                raise VcoNoiseError(f"the parts of {device} miss its total by more than "
                                    "0.1 % of the tank's noise")
            for k in parts:
                paths.append(measure.device_path(device))
                columns.append(values[k])
        else:
            paths.append(measure.device_path(device))
            columns.append(own)
    columns = np.array(columns)
    if np.any(columns < 0):
        worst = sorted({paths[j] for j in np.nonzero(np.any(columns < 0, axis=1))[0]})
        raise VcoNoiseError(f"negative noise density from {', '.join(worst)}")
    if not np.allclose(np.sum(columns, axis=0), total, rtol=1e-3, atol=0):
        raise VcoNoiseError("the sources do not add up to the total")
    return values[0], total, paths, columns


def belongs(path, prefixes):
    return any(path == p or path.startswith(p + ".") for p in prefixes)


def source_groups(paths, rules=GROUPS):
    groups = []
    for path in paths:
        name = next((name for name, prefixes in rules if belongs(path, prefixes)), BENCH)
        groups.append(name)
    missing = [name for name, _ in rules if name not in groups]
    if missing:
        raise VcoNoiseError(f"no device of group {', '.join(missing)} in the tank's noise")
    return groups


def source_signs(paths, transfers):
    """Sign of each source's path at one phase from the shared nodes' transfers."""
    signs = np.ones(len(paths))
    for j, path in enumerate(paths):
        for node, prefixes in SHARED:
            if belongs(path, prefixes):
                if node not in transfers:
                    raise VcoNoiseError(f"no transfer_{node} for {path}")
                signs[j] = -1.0 if transfers[node] < 0 else 1.0
                break
    return signs


def read_phase(result):
    names, values = measure.read_raw(Path(result.folder) / PHASE_RAW)
    if "inoise_spectrum" not in names:
        raise VcoNoiseError(f"{result.folder}: no inoise_spectrum")
    f, total, paths, columns = source_columns(names, values)
    # the held tank turns the test current into the sensed current one for one
    gain = total / values[names.index("inoise_spectrum")]
    if not np.allclose(gain, 1, rtol=1e-6):
        raise VcoNoiseError(f"{result.folder}: the sensed current is {gain.min():.4g} to "
                            f"{gain.max():.4g} times the test current, not 1")
    transfers = {node: result[f"transfer_{node}"] for node, _ in SHARED}
    return f, total, paths, columns, transfers


def cycle_noise(results, phases, weights, isf, f, f0, harmonic_weights):
    """Free-running S_phi on f by group, and the white density of each group over the cycle.

    results are the phase runs in phase order; harmonic_weights weigh the white level near
    n f0, n = 1, 2, ..., to one level a source, as the ISF's harmonics weigh it.
    """
    runs = [read_phase(result) for result in results]
    frequency, _, paths, _, _ = runs[0]
    harmonic_weights = np.asarray(harmonic_weights, dtype=float)
    harmonic_weights = harmonic_weights / harmonic_weights.sum()
    near = f0 * np.arange(1, harmonic_weights.size + 1)
    if not (frequency[0] <= f[0] and f[-1] <= frequency[-1] and near[-1] <= frequency[-1]):
        raise VcoNoiseError(f"the phase runs sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                            f"not {f[0]:.3g} to {max(f[-1], near[-1]):.3g} Hz")
    baseband, white, signs, bench = [], [], [], []
    groups = source_groups(paths)
    for (freq, total, other_paths, columns, transfers), result in zip(runs, results):
        if other_paths != paths or not np.allclose(freq, frequency):
            raise VcoNoiseError(f"{result.folder}: the sources or frequencies differ from phase 0")
        logs = np.log(columns + columns.max() * 1e-30 + 1e-300)
        baseband.append(np.exp(np.array([np.interp(np.log(f), np.log(freq), row) for row in logs])))
        at_near = np.exp(np.array([np.interp(np.log(near), np.log(freq), row) for row in logs]))
        white.append(at_near @ harmonic_weights)
        signs.append(source_signs(paths, transfers))
        in_bench = np.array([g == BENCH for g in groups])
        bench.append(columns[in_bench].sum(axis=0) / total if in_bench.any() else np.zeros_like(total))
    worst = max(float(np.max(b)) for b in bench)
    if worst > BENCH_SHARE_LIMIT:
        raise VcoNoiseError(f"the bench's own sources reach {worst:.1%} of the tank's noise at "
                            f"a phase, more than {BENCH_SHARE_LIMIT:.0%}")
    baseband, white, signs = np.array(baseband), np.array(white), np.array(signs)
    spectra = source_phase_noise(f, phases, weights, isf, baseband, white, signs)
    by_group, white_by_group = {}, {}
    for name in GROUP_NAMES:
        chosen = np.array([g == name for g in groups])
        by_group[name] = spectra[chosen].sum(axis=0)
        white_by_group[name] = white[:, chosen].sum(axis=1)
    return by_group, white_by_group


# Leeson's figure

def leeson_dbc(f0, q, swing, rp, temp_c, offset=1e6, factor=LEESON_FACTOR):
    """L(offset) in dBc/Hz, 10 log10(2 F k T / Ps (f0 / (2 Q offset))^2), with Ps the power
    that a differential peak swing delivers into the tank's Rp."""
    if not (f0 > 0 and q > 0 and swing > 0 and rp > 0 and offset > 0):
        raise VcoNoiseError(f"Leeson's figure needs positive f0, Q, swing, Rp and offset, got "
                            f"{f0!r}, {q!r}, {swing!r}, {rp!r}, {offset!r}")
    power = swing ** 2 / (2 * rp)
    kt = BOLTZMANN * (temp_c + 273.15)
    return 10 * math.log10(2 * factor * kt / power * (f0 / (2 * q * offset)) ** 2), power


# the free-running spectrum at a corner

def cycle_spectrum(setup, folder, jobs, band, vtune, cycle_result, isf, f):
    """Free-running S_phi on f of every group over the cycle, and the figures behind it.

    isf holds the kicks' phases, their shifts per coulomb and the harmonics' magnitudes.
    """
    time, nodes = read_cycle(cycle_result)
    phases, weights, states, cycle = cycle_states(time, nodes)
    results = spice.run_many(phase_jobs(setup, folder, band, vtune, phases, states), workers=jobs)
    series = isf_series(isf["phases"], isf["shifts"], len(isf["harmonics"]))
    f0 = 1 / cycle["period_s"]
    by_group, white = cycle_noise([results[k] for k in range(len(phases))], phases, weights,
                                  isf_at(series, phases), f, f0, np.asarray(isf["harmonics"]) ** 2)

    # Leeson's figure at the loop's band and vtune: the swing is the cycle run's, Rp and Q
    # are the loaded tank's with the pair's tail off at the same band and vtune
    tank = vco_measure.tank_check(setup, Path(folder) / "leeson_tank", jobs=1, bands=(band,),
                                  level=vtune)
    q, rp = tank[f"tank_q_b{band}"], tank[f"tank_rp_ohm_b{band}"]
    leeson, power = leeson_dbc(f0, q, cycle["swing_v"], rp, float(setup.temp))

    details = {"phases": phases, "weights": weights, "isf": isf_at(series, phases),
               "white": white, "f0_hz": f0, "balance_rad": cycle["balance_rad"],
               "swing_v": cycle["swing_v"], "tank_q": q, "tank_rp_ohm": rp,
               "signal_mw": power * 1e3, "leeson_1mhz_dbc": leeson}
    return by_group, details


def write_table(path, details):
    """Phase, weight, h and each group's white density, for the note and the review."""
    names = list(details["white"])
    lines = ["phase_rad weight isf_rad_per_c " + " ".join(f"{n}_a2_hz" for n in names)]
    for k, phase in enumerate(details["phases"]):
        row = [phase, details["weights"][k], details["isf"][k]]
        row += [details["white"][n][k] for n in names]
        lines.append(" ".join(f"{value:.6e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
