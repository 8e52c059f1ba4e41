"""Phase noise and jitter by source through the loop, and the reference spur."""

import math
import resource
from dataclasses import replace
from pathlib import Path

import numpy as np

from convclock import loop as loop_model
from convclock import spice
from convclock import vco_noise
from convclock.measure import noise as measure

BAND = (10e3, 50e6)
WORDS = (19.5, 19.6, 20.0, 20.25, 20.5)
MASH_ORDER = 3
GRID_POINTS = 600


class NoiseError(ValueError):
    pass


# spectra on the integration grid

def grid(band=BAND, points=GRID_POINTS):
    return np.geomspace(band[0], band[1], points)


def on_grid(frequency, spectrum, f):
    """A measured one-sided PSD interpolated log-log onto f, which it must cover."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.ndim != 1 or frequency.shape != spectrum.shape or frequency.size < 2:
        raise NoiseError("frequency and spectrum must be equal 1-D arrays of 2 or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(spectrum))):
        raise NoiseError("non-finite noise spectrum")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("noise frequencies must be positive and rise")
    if np.any(spectrum < 0):
        raise NoiseError("negative noise density")
    f = np.asarray(f, dtype=float)
    if f.min() < frequency[0] * (1 - 1e-9) or f.max() > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                         f"not {f.min():.3g} to {f.max():.3g} Hz")
    floor = np.max(spectrum) * 1e-30 + 1e-300
    return np.exp(np.interp(np.log(f), np.log(frequency), np.log(spectrum + floor)))


def integrated_jitter(f, phase_noise, f_vco, band=BAND):
    """rms jitter (s) of a one-sided phase noise S_phi (rad^2/Hz) over the band."""
    f = np.asarray(f, dtype=float)
    phase_noise = np.asarray(phase_noise, dtype=float)
    if f.shape != phase_noise.shape or f.ndim != 1:
        raise NoiseError("f and phase noise must be equal 1-D arrays")
    if not np.all(np.isfinite(phase_noise)) or np.any(phase_noise < 0):
        raise NoiseError("phase noise must be finite and not negative")
    if not f_vco > 0:
        raise NoiseError(f"output frequency {f_vco!r} must be positive")
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise NoiseError("frequencies must rise")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"the grid does not span {band[0]:.3g} to {band[1]:.3g} Hz")
    inside = f[(f > band[0]) & (f < band[1])]
    points = np.concatenate([[band[0]], inside, [band[1]]])
    values = np.interp(np.log(points), np.log(f), phase_noise)
    variance = np.trapezoid(values, points)
    return math.sqrt(variance) / (2 * math.pi * f_vco)


# transfers to the output phase

def output_transfer(loop, f):
    """F(f) / (1 + L(z)), the closed loop as the output's phase sees it.

    The loop corrects at the reference edges, so its sampled gain L(z) sets the feedback, but
    the filter and the VCO answer a pump pulse in continuous time, so the forward path is the
    continuous L(f). The sampled G(z) would fold the output's noise above fref/2 back into the
    band. Where the loop is narrow against fref both forms equal G(f).
    """
    forward = loop_model.continuous_open_loop(loop, f)
    return forward / (1 + loop_model.sampled_open_loop(loop, f))


def pump_phase_noise(loop, f, current_noise):
    """Output S_phi from a one-sided noise current (A^2/Hz) at the pump output."""
    gain = np.abs(output_transfer(loop, f)) ** 2
    return (2 * math.pi * loop.n / loop.icp) ** 2 * gain * current_noise


def edge_phase_noise(loop, f, time_noise):
    """Output S_phi from a one-sided timing noise (s^2/Hz) at the detector's inputs."""
    gain = np.abs(output_transfer(loop, f)) ** 2
    return (2 * math.pi * loop.f_vco) ** 2 * gain * time_noise


def vco_phase_noise(loop, f, free_running):
    """Output S_phi from the free-running VCO's S_phi, high-passed by 1 - F / (1 + L(z))."""
    return np.abs(1 - output_transfer(loop, f)) ** 2 * free_running


def mash_phase_noise(loop, f, order=MASH_ORDER):
    """Output S_phi (one-sided) of the modulator's quantization noise.

    The modulus error has the two-sided PSD (T/12)(2 sin pi f T)^(2m) in VCO cycles squared
    per Hz; the divider sums it, which takes one power of the shaping off, and the closed loop carries
    the divider's phase to the output (Perrott, Trott and Sodini, Section VI-D).
    """
    if order < 1:
        raise NoiseError(f"order {order!r} must be 1 or more")
    t = loop.t_ref
    shaped = (t / 12) * (2 * np.sin(np.pi * np.asarray(f) * t)) ** (2 * (order - 1))
    gain = np.abs(output_transfer(loop, f)) ** 2
    return 2 * (2 * math.pi) ** 2 * shaped * gain


def white_edge_noise(sigma, t_ref):
    """One-sided PSD (s^2/Hz) of a timing error with rms sigma, fresh at every reference edge."""
    if sigma < 0 or not t_ref > 0:
        raise NoiseError("edge sigma must be zero or more and the period positive")
    return 2 * sigma ** 2 * t_ref


def vco_free_running(f, c0, harmonics, baseband, near_harmonics):
    """Free-running one-sided S_phi (rad^2/Hz) from the ISF and the tank's noise currents.

    h(theta) = c0 + sum cn cos(n theta + psi_n) in rad/C. Noise at baseband reaches the phase
    through c0, noise near n f0 through cn (Hajimiri and Lee, Sections III and IV):
    S_phi(f) = (c0^2 S_i(f) + sum cn^2/2 S_i(n f0)) / (2 pi f)^2.
    `baseband` is S_i on f; `near_harmonics` holds S_i at n f0 for n = 1, 2, ...
    """
    f = np.asarray(f, dtype=float)
    harmonics = np.asarray(harmonics, dtype=float)
    near_harmonics = np.asarray(near_harmonics, dtype=float)
    if harmonics.shape != near_harmonics.shape:
        raise NoiseError("one noise density per ISF harmonic")
    upconverted = c0 ** 2 * np.asarray(baseband) + np.sum(harmonics ** 2 / 2 * near_harmonics)
    return upconverted / (2 * math.pi * f) ** 2


# jitter over words

def source_phase_noise(loop, f, sources):
    """Output S_phi of each source. Sources are (kind, spectrum on f): kind 'current' at the
    pump output, 'time' at the detector's inputs, 'vco' free-running at the output."""
    result = {}
    for name, (kind, spectrum) in sources.items():
        if kind == "current":
            result[name] = pump_phase_noise(loop, f, spectrum)
        elif kind == "time":
            result[name] = edge_phase_noise(loop, f, spectrum)
        elif kind == "vco":
            result[name] = vco_phase_noise(loop, f, spectrum)
        else:
            raise NoiseError(f"source {name}: unknown kind '{kind}'")
    result["mash"] = mash_phase_noise(loop, f)
    return result


def jitter_by_source(loop, sources, words=WORDS, band=BAND, f=None):
    """Jitter (fs) of each source and in total at each word, and the worst word's figures."""
    if not words:
        raise NoiseError("no words")
    f = grid(band) if f is None else f
    per_word = {}
    for word in words:
        at_word = replace(loop, n=float(word))
        spectra = source_phase_noise(at_word, f, sources)
        figures = {name: integrated_jitter(f, s, at_word.f_vco, band) * 1e15
                   for name, s in spectra.items()}
        figures["total"] = integrated_jitter(f, sum(spectra.values()), at_word.f_vco, band) * 1e15
        per_word[float(word)] = figures
    worst = max(per_word, key=lambda w: per_word[w]["total"])
    return worst, per_word


# reference spur

def line_amplitude(time, signal, frequency, periods):
    """Amplitude of the line at `frequency` over the last whole `periods` of the record.

    A straight line is fitted with it, so a slow drift of vtune does not leak into the line.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 8:
        raise NoiseError("time and signal must be equal 1-D arrays of 8 or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise NoiseError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise NoiseError("time must rise")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise NoiseError(f"record of {time[-1] - time[0]:.4g} s is shorter than {periods} periods")
    start = time[-1] - span
    uniform = np.linspace(start, time[-1], 64 * periods, endpoint=False)
    values = np.interp(uniform, time, signal)
    phase = 2 * np.pi * frequency * uniform
    basis = np.column_stack([np.ones_like(uniform), uniform - start, np.cos(phase), np.sin(phase)])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(solution[2], solution[3]))


def spur_dbc(kvco, amplitude, f_ref):
    """Narrow-band FM sideband (dBc) of a vtune line of amplitude A (V) at f_ref, Kvco in Hz/V."""
    if not (kvco > 0 and amplitude > 0 and f_ref > 0):
        raise NoiseError(f"spur needs positive Kvco, amplitude and f_ref, got "
                         f"{kvco!r}, {amplitude!r}, {f_ref!r}")
    return 20 * math.log10(kvco * amplitude / (2 * f_ref))


# benches

PUMP_NOISE_DECK = "bench/pump_noise.sp"
RIPPLE_DECK = "bench/pump_ripple.sp"
ISF_DECK = "bench/vco_isf.sp"
VCO_NOISE_DECK = "bench/vco_noise.sp"
PUMP_STATES = ("off", "up", "both")
PUMP_GROUPS = [("bleed", ("xcp.xn14", "xcp.xn15")), ("bias", ("xbias",)),
               ("pump", ("xcp", "xlsup", "xlsdn"))]
FILTER_GROUPS = [("filter", ("xlf",))]
VCO_GROUPS = [("vco", ("xcore", "xcoil", "xbuf"))]
# the bench's own sources, drivers and loads, which the loop replaces by its blocks
BENCH = "bench"
BENCH_SHARE_LIMIT = 0.01

KICKS = 32
KICK_SPACING = 17  # cycles: 8 to settle and 8 to fit after, which the next kick fits before it
# about 6 % of the tank's charge swing; smaller kicks drown in the simulator's own scatter
KICK_CHARGE = 100e-15
KICK_WIDTH = 10e-12
KICK_FIRST = 40e-9
STEPS_PER_CYCLE = 200
HARMONICS = 4
RIPPLE_CYCLES = 16
RIPPLE_LAST = 5


def lock_duty(offset, reset, t_ref):
    """Fractions of the period with the pump off, up alone, and up and down together."""
    if offset < 0 or reset < 0 or offset + reset >= t_ref:
        raise NoiseError(f"offset {offset!r} and reset {reset!r} do not fit in {t_ref!r}")
    return {"off": 1 - (offset + reset) / t_ref, "up": offset / t_ref, "both": reset / t_ref}


def windowed(frequency, spectrum, duty, f_ref, f, terms=60):
    """Lock-average PSD on f of a stationary noise that reaches the output only during a
    pulse of `duty` every reference period: sum over k of d^2 sinc^2(k d) S(|f + k f_ref|).

    The k = 0 term is the slow noise, which the pulse scales by its duty; the others fold
    the noise near the reference harmonics down. Beyond the sweep the last density holds.
    """
    if not 0 <= duty <= 1:
        raise NoiseError(f"duty {duty!r} must lie in [0, 1]")
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if np.any(spectrum < 0) or not np.all(np.isfinite(spectrum)):
        raise NoiseError("noise density must be finite and not negative")
    f = np.asarray(f, dtype=float)
    if f.min() < frequency[0] * (1 - 1e-9):
        raise NoiseError(f"spectrum starts at {frequency[0]:.3g} Hz, above {f.min():.3g} Hz")
    log_f, log_s = np.log(frequency), np.log(spectrum + np.max(spectrum) * 1e-30 + 1e-300)
    result = np.zeros_like(f)
    for k in range(-terms, terms + 1):
        weight = duty ** 2 * np.sinc(k * duty) ** 2
        if weight == 0:
            continue
        shifted = np.abs(f + k * f_ref)
        shifted = np.maximum(shifted, frequency[0])
        result += weight * np.exp(np.interp(np.log(shifted), log_f, log_s))
    return result


def read_groups(path, rules):
    """Frequency and grouped spectra of one noise run, the bench's own part checked and
    dropped."""
    names, values = measure.read_raw(path)
    f, total, devices = measure.device_spectra(names, values)
    groups = measure.group(devices, rules, BENCH)
    bench = groups.pop(BENCH, np.zeros_like(f))
    if np.any(bench > BENCH_SHARE_LIMIT * total):
        raise NoiseError(f"{Path(path).name}: the bench's own sources exceed "
                         f"{BENCH_SHARE_LIMIT:.0%} of the noise")
    return f, groups, names, values, total


def pump_noise(folder):
    """Grouped spectra of the pump runs: the three lock states, the bias references and
    the filter, all on one frequency sweep."""
    folder = Path(folder)
    runs = {}
    frequency = None
    for name in PUMP_STATES + ("ref_cp", "ref_bleed", "ref_diff"):
        f, groups, *_ = read_groups(folder / f"noise_{name}.raw", PUMP_GROUPS)
        runs[name] = groups
        frequency = f if frequency is None else frequency
        if not np.allclose(f, frequency):
            raise NoiseError(f"noise_{name}: frequencies differ from the other runs")
    f, groups, names, values, total = read_groups(folder / "noise_filter.raw", FILTER_GROUPS)
    if not np.allclose(f, frequency):
        raise NoiseError("noise_filter: frequencies differ from the other runs")
    # onoise at vtune over |Z|^2 is the current at the pump node
    index = {name: k for k, name in enumerate(names)}
    runs["filter"] = {"filter": groups["filter"] * values[index["inoise_spectrum"]] / total}
    return frequency, runs


def bias_noise(runs, gain_cp, gain_bleed):
    """Slow lock-average noise current from the bias: gain_cp times the pump reference's
    noise less gain_bleed times the bleed reference's, with their correlation.

    The three reference runs give |A|^2, |B|^2 and |A - B|^2 of every bias device, so
    |kA - lB|^2 = k^2 |A|^2 + l^2 |B|^2 - k l (|A|^2 + |B|^2 - |A - B|^2).
    """
    a, b, d = (runs[name]["bias"] for name in ("ref_cp", "ref_bleed", "ref_diff"))
    cross = (a + b - d) / 2
    if np.any(np.abs(cross) > np.sqrt(a * b) * (1 + 1e-6) + 1e-300):
        raise NoiseError("the bias reference runs give a correlation beyond 1")
    combined = gain_cp ** 2 * a + gain_bleed ** 2 * b - 2 * gain_cp * gain_bleed * cross
    return np.maximum(combined, 0)


def pump_sources(frequency, runs, duty, currents, f, f_ref):
    """Lock-average noise current (A^2/Hz) on f of the pump, bleed, bias and filter.

    currents holds the pump's up, down and bleed currents and the two bias currents into
    the pump (A). The pump's own devices are windowed by the time they drive the output;
    the bleed runs all the time; the bias reaches the output through both references, and
    in lock their slow parts cancel as far as the up charge matches the bleed's.
    """
    up_duty = duty["up"] + duty["both"]
    up = runs["up"]["pump"]
    down = np.maximum(runs["both"]["pump"] - up, 0)
    pump = (windowed(frequency, up, up_duty, f_ref, f)
            + windowed(frequency, down, duty["both"], f_ref, f)
            + windowed(frequency, runs["off"]["pump"], duty["off"], f_ref, f))
    gain_cp = (up_duty * currents["up"] - duty["both"] * currents["down"]) / currents["port_cp"]
    gain_bleed = currents["bleed"] / currents["port_bleed"]
    bias = bias_noise(runs, gain_cp, gain_bleed)
    return {
        "pump": ("current", pump),
        "bleed": ("current", on_grid(frequency, runs["off"]["bleed"], f)),
        "bias": ("current", on_grid(frequency, bias, f)),
        "filter": ("current", on_grid(frequency, runs["filter"]["filter"], f)),
    }


def vco_jobs(setup, folder, band, vtune, f_estimate):
    """The kick transient, the tank's noise currents and the free-running cycle, all at the
    band and vtune that the loop locks on; the noise runs around the estimated harmonics and
    the cycle ends where the first kick lands, so all three can run at once."""
    period = 1 / f_estimate
    kicks = measure.kick_times(KICK_FIRST, KICKS, KICK_SPACING, period)
    stop = kicks[-1] + (KICK_SPACING + 2) * period
    tstep = period / STEPS_PER_CYCLE
    params = {"band": band, "vtune": f"{vtune:.4f}", "tstop": f"{stop * 1e9:.4f}n",
              "tstep": f"{tstep * 1e12:.4f}p"}
    charges = measure.kick_charges(KICKS, KICK_CHARGE)
    kick_text = f"* charge kicks\nIisf tn tp PWL({measure.kick_pwl(kicks, charges, KICK_WIDTH)})\n"
    isf = dict(deck=ISF_DECK, folder=Path(folder) / "isf", setup=setup, params=params,
               generated={"kicks.spice": kick_text})
    tank = dict(deck=VCO_NOISE_DECK, folder=Path(folder) / "tank", setup=setup,
                params={"band": band, "vtune": f"{vtune:.4f}", "f0": f"{f_estimate:.6e}"})
    cycle = vco_noise.cycle_job(setup, folder, band, vtune, period, KICK_FIRST - KICK_WIDTH, tstep)
    return kicks, isf, tank, cycle


def vco_spectrum(isf_result, tank_folder, kicks, f):
    """Free-running S_phi on f from the kicks and the tank's noise at the balanced operating
    point, taken as stationary over the cycle, and the figures behind it."""
    table = np.asarray(isf_result.table("isf.txt"), dtype=float)
    if table.ndim != 2 or table.shape[1] != 2:
        raise NoiseError(f"isf.txt has shape {table.shape}, want time and tank voltage")
    edges = measure.rising_crossings(table[:, 0], table[:, 1])
    charges = measure.kick_charges(len(kicks), KICK_CHARGE)
    phases, shifts, period = measure.isf_from_crossings(edges, kicks, charges)
    c0, cn = measure.isf_coefficients(phases, shifts, HARMONICS)
    f0 = 1 / period

    names, values = measure.read_raw(Path(tank_folder) / "vco_noise_base.raw")
    base_f, base_total, devices = measure.device_spectra(names, values, "onoise")
    base = input_referred(names, values, devices, base_f, base_total)
    near = []
    for n in range(1, HARMONICS + 1):
        names, values = measure.read_raw(Path(tank_folder) / f"vco_noise_h{n}.raw")
        hf, htotal, hdevices = measure.device_spectra(names, values, "onoise")
        spectrum = input_referred(names, values, hdevices, hf, htotal)
        if not hf[0] <= n * f0 <= hf[-1]:
            raise NoiseError(f"harmonic {n} at {n * f0:.4g} Hz lies outside the noise sweep "
                             f"{hf[0]:.4g} to {hf[-1]:.4g} Hz")
        near.append(float(np.interp(n * f0, hf, spectrum)))
    baseband = on_grid(base_f, base, f)
    free = vco_free_running(f, c0, cn, baseband, near)
    details = {"f0_hz": f0, "isf_c0": c0, "isf_rms": math.sqrt(c0 ** 2 + np.sum(cn ** 2) / 2),
               "tank_noise_a2_hz": near[0], "isf_phases": phases, "isf_shifts": shifts,
               "isf_harmonics": cn}
    return free, details


def input_referred(names, values, devices, frequency, total):
    """The VCO's own devices referred to the test current at the tank (A^2/Hz)."""
    index = {name: k for k, name in enumerate(names)}
    referred = values[index["inoise_spectrum"]] / total
    groups = measure.group({path: s * referred for path, s in devices.items()}, VCO_GROUPS, BENCH)
    if "vco" not in groups:
        raise NoiseError("no VCO device in the tank's noise")
    if np.any(groups.get(BENCH, 0) > BENCH_SHARE_LIMIT * total * referred):
        raise NoiseError(f"the VCO bench's own sources exceed {BENCH_SHARE_LIMIT:.0%} of the noise")
    return groups["vco"]


def ripple_job(setup, folder, offset, reset, cvco, vlock=1.6):
    params = {"tup": f"{(offset + reset) * 1e9:.4f}n", "tdn": f"{reset * 1e9:.4f}n",
              "cvco": f"{cvco * 1e15:.2f}f", "vlock": vlock,
              "tstop": f"{RIPPLE_CYCLES * 10}n"}
    return dict(deck=RIPPLE_DECK, folder=Path(folder) / "ripple", setup=setup, params=params)


def ripple_amplitude(result, f_ref=100e6):
    table = np.asarray(result.table("ripple.txt"), dtype=float)
    if table.ndim != 2 or table.shape[1] != 4:
        raise NoiseError(f"ripple.txt has shape {table.shape}, want two time and value pairs")
    return line_amplitude(table[:, 0], table[:, 1], f_ref, RIPPLE_LAST)


EDGE_DECK = "bench/edge_noise.sp"
EDGE_NODES = {"up": "lv", "dn": "lv", "upo": "hv", "dno": "hv", "div": "lv"}
# the edges that move the pump's charge in a cycle; div's falling edge moves nothing
EDGES = [("up", True), ("up", False), ("dn", True), ("dn", False), ("upo", True),
         ("upo", False), ("dno", True), ("dno", False), ("div", True)]
EDGE_AFTER = 14e-9  # the second cycle, clear of the power-up state


def edge_job(setup, folder, offset):
    return dict(deck=EDGE_DECK, folder=Path(folder) / "edges", setup=setup,
                params={"offset": f"{offset * 1e9:.4f}n"})


def edge_sigma(result, vdd_lv, vdd):
    """rms timing error (s) a reference cycle of the detector's and shifters' edges."""
    table = np.asarray(result.table("edges.txt"), dtype=float)
    if table.ndim != 2 or table.shape[1] != 6:
        raise NoiseError(f"edges.txt has shape {table.shape}, want time and five nodes")
    columns = {node: table[:, k + 1] for k, node in enumerate(EDGE_NODES)}
    rest = {node: result[f"rest_noise_{node}"] for node in EDGE_NODES}
    slopes = {}
    for node, rising in EDGES:
        level = (vdd_lv if EDGE_NODES[node] == "lv" else vdd) / 2
        slopes[(node, rising)] = measure.crossing_slope(table[:, 0], columns[node], level, rising,
                                                        EDGE_AFTER)
    return measure.edge_sigma(rest, slopes)


def operating_point(vco_figures, temp, target_mhz=2000.0):
    """Band and vtune that the search picks for the target, from the tuning curves."""
    from convclock import loopbench

    curves = {int(b): f for b, f in vco_figures["curves"][temp].items()}
    return loopbench.pick_band(curves, target_mhz)


def figures(setup, folder, jobs, loop, vco_figures, pump_figures, pfd_figures):
    """Jitter by source (worst word) and the reference spur at this corner.

    The jitter is an estimate from device noise at operating points and simulated
    sensitivities, since ngspice's devices are silent in transient. `loop` is the corner's
    loop at word 20; the words move only its N. The VCO figures
    give the tuning curves at the corner's own temperature and the largest window Kvco.
    """
    folder = Path(folder)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    temp = float(setup.temp)
    band, vtune = operating_point(vco_figures, temp)
    offset = pump_figures["offset_ns"] * 1e-9
    reset = pfd_figures["reset_ps"] * 1e-12
    if "vdd_lv" not in setup.params:
        raise NoiseError(f"corner {setup.corner} sets no vdd_lv")
    vdd_lv = float(setup.params["vdd_lv"])

    kicks, isf, tank, cycle = vco_jobs(setup, folder, band, vtune, 2000e6)
    work = [("isf", isf), ("cycle", cycle), ("tank", tank),
            ("pump", dict(deck=PUMP_NOISE_DECK, folder=folder / "pump_noise", setup=setup,
                          params={"cvco": f"{loop.lf.cvco * 1e15:.2f}f"})),
            ("ripple", ripple_job(setup, folder, offset, reset, loop.lf.cvco)),
            ("edges", edge_job(setup, folder, offset))]
    results = spice.run_many(work, workers=min(jobs, 2))

    f = grid()
    frequency, runs = pump_noise(results["pump"].folder)
    currents = {"up": pump_figures["icp_up_ua"] * 1e-6, "down": pump_figures["icp_dn_ua"] * 1e-6,
                "bleed": pump_figures["ibleed_ua"] * 1e-6,
                "port_cp": results["pump"]["port_cp_ua"] * 1e-6,
                "port_bleed": results["pump"]["port_bleed_ua"] * 1e-6}
    sources = pump_sources(frequency, runs, lock_duty(offset, reset, loop.t_ref), currents, f,
                           1 / loop.t_ref)
    stationary, vco_details = vco_spectrum(results["isf"], results["tank"].folder, kicks, f)
    isf_figures = {"phases": vco_details["isf_phases"], "shifts": vco_details["isf_shifts"],
                   "harmonics": vco_details["isf_harmonics"]}
    vco_groups, cycle_details = vco_noise.cycle_spectrum(setup, folder / "vco_cycle", jobs, band,
                                                         vtune, results["cycle"], isf_figures, f)
    vco_noise.write_table(folder / "vco_cycle" / "nmf.txt", cycle_details)
    free = sum(vco_groups.values())
    sources["vco"] = ("vco", free)
    sigma = edge_sigma(results["edges"], vdd_lv, setup.vdd)
    sources["edges"] = ("time", np.full_like(f, white_edge_noise(sigma, loop.t_ref)))

    worst, per_word = jitter_by_source(loop, sources)
    amplitude = ripple_amplitude(results["ripple"])
    kvco_max = vco_figures["kvco_window_max"] * 1e6
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)

    result = {"jitter_fs": per_word[worst]["total"], "jitter_word": worst}
    for name, value in per_word[worst].items():
        if name != "total":
            result[f"jitter_{name}_fs"] = value
    result["jitter_mash_share_pct"] = 100 * (per_word[worst]["mash"] / per_word[worst]["total"]) ** 2

    def at_1mhz(free_running):
        return 10 * math.log10(float(on_grid(f, free_running, [1e6])[0]) / 2)

    result.update({
        "vco_pn_1mhz_dbc": at_1mhz(free),
        **{f"vco_pn_1mhz_{name}_dbc": at_1mhz(s_phi) for name, s_phi in vco_groups.items()},
        "vco_pn_1mhz_stationary_dbc": at_1mhz(stationary),
        "vco_leeson_1mhz_dbc": cycle_details["leeson_1mhz_dbc"],
        "vco_leeson_swing_v": cycle_details["swing_v"],
        "vco_leeson_rp_ohm": cycle_details["tank_rp_ohm"],
        "vco_leeson_q": cycle_details["tank_q"],
        "vco_leeson_signal_mw": cycle_details["signal_mw"],
        "vco_isf_rms": vco_details["isf_rms"],
        "vco_isf_c0": vco_details["isf_c0"],
        "vco_f0_mhz": vco_details["f0_hz"] / 1e6,
        "edge_sigma_fs": sigma * 1e15,
        "ripple_uv": amplitude * 1e6,
        "ref_spur_dbc": spur_dbc(kvco_max, amplitude, 1 / loop.t_ref),
        "noise_cpu_s": (spent.ru_utime + spent.ru_stime) - (start.ru_utime + start.ru_stime),
    })
    return result, {"f": f, "word": worst, "sources": sources, "loop": replace(loop, n=worst)}


# plot and standalone run

LABELS = {"vco": "VCO", "pump": "pump switches and sources", "bleed": "bleed", "bias": "bias",
          "filter": "filter resistors", "edges": "detector and shifter edges", "mash": "modulator"}


def plot(spectra, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f, loop = spectra["f"], spectra["loop"]
    curves = source_phase_noise(loop, f, spectra["sources"])
    fig, axis = plt.subplots(figsize=(7.2, 4.4), dpi=80)
    for name, s_phi in sorted(curves.items()):
        axis.semilogx(f, 10 * np.log10(s_phi / 2 + 1e-300), linewidth=1, label=LABELS.get(name, name))
    axis.semilogx(f, 10 * np.log10(sum(curves.values()) / 2), color="k", linewidth=1.6, label="total")
    axis.set_ylim(-170, -80)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def tuning_subset(setup, folder, jobs, bands):
    """Tuning curves of a few bands at the corner's own temperature, for a run of this
    module alone; the blocks bench passes every band at both temperature ends instead."""
    from convclock.measure import vco as vco_measure

    params = {"tfirst": f"{vco_measure.FIRST_S * 1e9:g}n", "tseg": f"{vco_measure.SEGMENT_S * 1e9:g}n"}
    work = [(band, dict(deck=vco_measure.TUNE_DECK, folder=Path(folder) / f"b{band}", setup=setup,
                        params=dict(params, band=band))) for band in bands]
    results = spice.run_many(work, workers=jobs)
    curves, slopes = {}, []
    for band, result in results.items():
        levels, freq = vco_measure.tuning_curve(result.table(vco_measure.WAVE_FILE))
        curves[band] = freq.tolist()
        slopes += vco_measure.window_slopes(levels, freq).tolist()
    temp = float(setup.temp)
    return {"curves": {temp: curves}, "kvco_window_max": max(slopes),
            "kvco": {b: vco_measure.centre_kvco(vco_measure.LEVELS, c) for b, c in curves.items()}}


def main(argv=None):
    import argparse
    import json
    import sys

    from convclock import filter as loop_filter
    from convclock.measure import pfd as pfd_measure
    from convclock.measure import pump as pump_measure
    from convclock.measure import vco as vco_measure

    parser = argparse.ArgumentParser(description="Jitter by source and reference spur at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--bands", default="6,7,8,9,10", help="bands to tune for the operating point")
    parser.add_argument("--plot", help="PNG of the phase noise by source")
    args = parser.parse_args(argv)

    folder = spice.ROOT / "build" / "noise" / args.corner
    setup = spice.Setup.from_environment(args.corner)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        pump_figures = pump_measure.measure(args.corner, folder / "pump", workers=min(args.jobs, 2))
        pfd_figures = pfd_measure.measure(args.corner, folder / "pfd")
        bands = [int(b) for b in args.bands.split(",")]
        vco_figures = tuning_subset(setup, folder / "tune", args.jobs, bands)
        cin = vco_measure.input_capacitance(setup, folder / "vco_cin")
        cvco = max(v for k, v in cin.items() if k.startswith("vtune_cap_ff_")) * 1e-15
        band, _ = operating_point(vco_figures, float(setup.temp))
        corner_filter = loop_filter.at_corner(setup, folder / "lf")
        loop = loop_model.Loop(icp=pump_figures["icp_up_ua"] * 1e-6,
                               ibleed=pump_figures["ibleed_ua"] * 1e-6,
                               kvco=vco_figures["kvco"][band] * 1e6, n=20.0,
                               lf=corner_filter.with_vco(cvco))
        result, spectra = figures(setup, folder, args.jobs, loop, vco_figures, pump_figures,
                                  pfd_figures)
    except (spice.SimulationError, NoiseError, measure.MeasureError, vco_noise.VcoNoiseError,
            vco_measure.MeasureError, loop_filter.FilterError, loop_model.LoopError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["band"] = band
    result["kvco_mhz_per_v"] = vco_figures["kvco"][band]
    result["kvco_window_max_mhz_per_v"] = vco_figures["kvco_window_max"]
    result["cvco_ff"] = cvco * 1e15
    result["run_cpu_s"] = (spent.ru_utime + spent.ru_stime) - (start.ru_utime + start.ru_stime)
    (folder / "figures.json").write_text(json.dumps(result, indent=1, sort_keys=True))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        title = (f"phase noise by source, corner {args.corner}, word {spectra['word']:g}, model on "
                 f"schematic noise\n(make noise CORNER={args.corner}, "
                 f"run build/noise/{args.corner})")
        plot(spectra, args.plot, title)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
