"""The loop built from a fitted parameter file: the corner's measured parameters, the
logic's timing from the RTL, and the model loop that drift, cold start, spurs and the
blocks bench take from them."""

import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from convclock import filter as loop_filter
from convclock import loop as loop_model
from convclock import loopbench, mash, spice
from convclock.measure import pump as pump_measure
from convclock.measure import vco as vco_measure

FITTED = "fitted.json"
RTL = spice.ROOT / "rtl"
T_REF = 10e-9
SYNC_CYCLES = 2  # sync2 on lo, hi and lockwin
TEMP_LOW, TEMP_HIGH = vco_measure.TEMPS
EXTRAPOLATE_V = 0.05
MODEL_CYCLES = 1500
WORD_TARGET_MHZ = 2000.0
ONE_SIDED_WORDS = pump_measure.FINE_WORDS


class ModelError(spice.SimulationError):
    pass


def print_figures(figures, stream=sys.stdout):
    for name, value in figures.items():
        if isinstance(value, bool):
            value = int(value)
        if isinstance(value, (int, float)) and math.isfinite(value):
            print(f"{name} = {value:.6g}", file=stream)
        else:
            raise spice.SimulationError(f"figure {name} has no finite value: {value!r}")


# fitted parameters

def temp_key(temp):
    return f"{float(temp):g}"


def need(table, *path):
    """table[path[0]][path[1]]..., failing on a missing or unmeasured entry."""
    value = table
    for key in path:
        if not isinstance(value, dict) or key not in value or value[key] is None:
            raise spice.SimulationError(f"fitted parameters: no {'/'.join(map(str, path))}")
        value = value[key]
    return value


def window_steps(levels, window=vco_measure.WINDOW):
    return [[float(low), float(high)] for low, high in zip(levels[:-1], levels[1:])
            if low >= window[0] - 1e-9 and high <= window[1] + 1e-9]


def cvco_at(fitted, vtune):
    table = need(fitted, "vco", "input_capacitance")
    levels = np.asarray(need(table, "levels_v"), dtype=float)
    farad = np.asarray(need(table, "farad"), dtype=float)
    if levels.size < 2 or levels.shape != farad.shape or not np.all(np.isfinite(farad)):
        raise spice.SimulationError("fitted parameters: garbled VCO input capacitance")
    if not levels[0] - 1e-9 <= vtune <= levels[-1] + 1e-9:
        raise spice.SimulationError(f"no VCO input capacitance at {vtune} V")
    return float(np.interp(vtune, levels, farad))


def measured_pump(fitted):
    """The pump's currents against its output voltage, from the pump bench's rail-to-rail
    sweep."""
    pump = need(fitted, "pump")
    if not isinstance(pump, dict) or not isinstance(pump.get("compliance"), dict):
        raise ModelError("fitted parameters: no pump/compliance, the pump's currents from rail "
                         "to rail that the blocks bench stores; run the blocks bench again")
    curve = pump["compliance"]
    missing = [name for name in ("vout_v", "up_a", "dn_a", "bleed_a") if curve.get(name) is None]
    if missing:
        raise ModelError(f"fitted parameters: pump/compliance has no {', '.join(missing)}")
    vdd = number(need(fitted, "corner", "vdd"), "corner/vdd")
    try:
        result = loop_model.MeasuredPump(curve["vout_v"], curve["up_a"], curve["dn_a"],
                                         curve["bleed_a"], vdd, "pump/compliance")
    except ValueError as error:
        raise ModelError(f"fitted parameters: pump/compliance: {error}") from error
    if result.vout[0] > 1e-6 or result.vout[-1] < vdd - 0.05 - 1e-6:
        raise ModelError(f"fitted parameters: pump/compliance runs {result.vout[0]:.3g} to "
                         f"{result.vout[-1]:.3g} V, not 0 to {vdd:.3g} V")
    return result


def model_loop(fitted, kvco_mhz_per_v, cvco, word, pump=None, vtune=None):
    """The loop at one Kvco, VCO input capacitance and mean modulus. `pump` (a MeasuredPump)
    replaces the constant pump currents in the time-domain runs, and `vtune` is where those
    runs start, with every filter node at that voltage."""
    network = loop_filter.LoopFilter.from_record(need(fitted, "filter")).with_vco(cvco)
    extra = {} if vtune is None else {"vtune_lock": float(vtune)}
    return loop_model.Loop(icp=need(fitted, "pump", "icp_up_a"),
                           ibleed=need(fitted, "pump", "ibleed_a"),
                           kvco=kvco_mhz_per_v * 1e6, n=word, lf=network, pump=pump, **extra)


def word_band(fitted, target_mhz=WORD_TARGET_MHZ):
    """The band the search picks for the target, and its window-centre Kvco (MHz/V)."""
    own = temp_key(need(fitted, "corner", "temp_c"))
    curves = {int(b): f for b, f in need(fitted, "vco", "frequency_mhz", own).items()}
    band, _ = loopbench.pick_band(curves, target_mhz)
    return band, float(need(fitted, "vco", "kvco_centre_mhz_per_v", own, str(band)))


def one_sided_sweep(fitted, words=ONE_SIDED_WORDS, cycles=MODEL_CYCLES):
    """Least divider-minus-reference phase (s) over the modulator's sequence at each word, and
    the word where it is least (model).

    In lock the up pulse outlasts the down pulse by exactly this phase, so the pump stays
    one-sided while it is positive.
    """
    _, kvco = word_band(fitted)
    cvco = cvco_at(fitted, vco_measure.CENTRE)
    least, worst = np.inf, None
    for word in words:
        integer, fraction = mash.word_code(word)
        n_mash, _ = mash.run(integer, fraction, cycles)
        loop = model_loop(fitted, kvco, cvco, float(np.mean(integer + n_mash)))
        t_ref, t_div, _, slipped = loop_model.simulate(loop, np.zeros(cycles), integer + n_mash)
        if slipped:
            raise spice.SimulationError(f"model slipped at word {word}")
        settle = cycles // 3
        margin = float(np.min(t_div[settle:] - t_ref[settle:]))
        if margin < least:
            least, worst = margin, word
    if not np.isfinite(least):
        raise spice.SimulationError("no one-sided margin")
    return least, worst


def one_sided_margin_ps(fitted, words=ONE_SIDED_WORDS, cycles=MODEL_CYCLES):
    return one_sided_sweep(fitted, words, cycles)[0] * 1e12


def loop_figures(fitted, word=20.0):
    """Phase margin at every band and window step of the corner's own temperature, each
    with its step's Kvco and the VCO input capacitance at the step's middle, and the
    bandwidth at the band that the word picks (model, sampled and continuous)."""
    own = temp_key(need(fitted, "corner", "temp_c"))
    steps = need(fitted, "vco", "window_steps_v")
    slopes = need(fitted, "vco", "kvco_mhz_per_v", own)
    if not slopes:
        raise spice.SimulationError("fitted parameters: no bands")
    worst, worst_continuous = None, None
    for band, values in slopes.items():
        if len(values) != len(steps):
            raise spice.SimulationError(f"band {band}: {len(values)} window steps, want {len(steps)}")
        for (low, high), kvco in zip(steps, values):
            vtune = 0.5 * (low + high)
            loop = model_loop(fitted, kvco, cvco_at(fitted, vtune), word)
            _, margin = loop_model.margins(loop)
            _, continuous, _ = loop_model.continuous_figures(loop)
            if not (np.isfinite(margin) and np.isfinite(continuous)):
                raise spice.SimulationError(f"band {band} at {vtune} V: no phase margin")
            if worst is None or margin < worst[0]:
                worst = (margin, int(band), vtune, float(kvco))
            if worst_continuous is None or continuous < worst_continuous:
                worst_continuous = continuous

    band, kvco = word_band(fitted)
    centre = model_loop(fitted, kvco, cvco_at(fitted, vco_measure.CENTRE), word)
    crossover, _ = loop_model.margins(centre)
    continuous_crossover, _, continuous_bandwidth = loop_model.continuous_figures(centre)
    return {
        "phase_margin_deg": float(worst[0]),
        "phase_margin_band": worst[1],
        "phase_margin_vtune_v": worst[2],
        "phase_margin_kvco_mhz_per_v": worst[3],
        "phase_margin_continuous_deg": float(worst_continuous),
        "loop_bw_mhz": loop_model.bandwidth(centre) / 1e6,
        "loop_bw_continuous_mhz": continuous_bandwidth / 1e6,
        "crossover_mhz": crossover / 1e6,
        "crossover_continuous_mhz": continuous_crossover / 1e6,
        "word_band": band,
        "kvco_word_mhz_per_v": kvco,
    }


# the logic's parameters, from the RTL

def rtl_parameters(module, folder=RTL):
    """The integer parameters of an RTL module, as convclock_logic instantiates it."""
    path = folder / f"{module}.sv"
    if not path.is_file():
        raise ModelError(f"no RTL source {path}")
    text = path.read_text()
    header = re.search(rf"\bmodule\s+{module}\s*#\s*\((.*?)\)\s*\(", text, re.S)
    if not header:
        raise ModelError(f"{path.name}: no parameter list in module {module}")
    values = {name: int(value) for name, value in
              re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", header.group(1))}
    if not values:
        raise ModelError(f"{path.name}: no integer parameters in module {module}")
    top = folder / "convclock_logic.sv"
    if not top.is_file():
        raise ModelError(f"no RTL source {top}")
    # the model reads the defaults, so an override in the top would go unseen
    if re.search(rf"^\s*{module}\s*#", top.read_text(), re.M):
        raise ModelError(f"convclock_logic overrides the parameters of {module}")
    return values


def rtl_width(module, signal, folder=RTL):
    text = (folder / f"{module}.sv").read_text()
    found = re.search(rf"logic\s*\[(\d+):0\]\s*{signal}\b", text)
    if not found:
        raise ModelError(f"{module}.sv: no declaration of {signal}")
    return int(found.group(1)) + 1


# measured parameters

def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"fitted parameters: {name} = {value!r} is not a finite number")
    return float(value)


@dataclass(frozen=True)
class Thresholds:
    lo_set_v: float
    lo_clear_v: float
    hi_set_v: float
    hi_clear_v: float

    @classmethod
    def from_fitted(cls, fitted):
        table = need(fitted, "wincmp")
        values = {name: number(need(table, name), f"wincmp/{name}")
                  for name in ("lo_set_v", "lo_clear_v", "hi_set_v", "hi_clear_v")}
        if not values["lo_set_v"] <= values["lo_clear_v"] < values["hi_clear_v"] <= values["hi_set_v"]:
            raise ModelError(f"window comparator thresholds out of order: {values}")
        return cls(**values)


class Curves:
    """Tuning curves against band, temperature and vtune, linear between bench temperatures."""

    def __init__(self, fitted):
        self.levels = np.asarray(need(fitted, "vco", "levels_v"), dtype=float)
        table = need(fitted, "vco", "frequency_mhz")
        if self.levels.ndim != 1 or self.levels.size < 2 or np.any(np.diff(self.levels) <= 0):
            raise ModelError("fitted parameters: VCO levels must rise")
        try:
            temps = sorted(table, key=float)
            self.temps = np.array([float(t) for t in temps])
        except (TypeError, ValueError) as error:
            raise ModelError(f"fitted parameters: garbled temperature keys {list(table)}") from error
        if len(temps) < 2 or self.temps[0] > TEMP_LOW or self.temps[-1] < TEMP_HIGH:
            raise ModelError(f"tuning curves at {list(temps)} C do not span {TEMP_LOW:g} to {TEMP_HIGH:g} C")
        bands = sorted(table[temps[0]], key=int)
        self.bands = [int(b) for b in bands]
        if self.bands != list(range(len(bands))):
            raise ModelError(f"fitted parameters: bands {self.bands} are not 0 to {len(bands) - 1}")
        rows = []
        for temp in temps:
            if sorted(table[temp], key=int) != bands:
                raise ModelError(f"fitted parameters: the bands at {temp} C differ from those at {temps[0]} C")
            rows.append([table[temp][b] for b in bands])
        try:
            self.freq = np.asarray(rows, dtype=float)
        except (TypeError, ValueError) as error:
            raise ModelError("fitted parameters: garbled tuning curves") from error
        if self.freq.shape != (len(temps), len(bands), self.levels.size):
            raise ModelError(f"fitted parameters: tuning curves of shape {self.freq.shape}")
        if not np.all(np.isfinite(self.freq)):
            raise ModelError("fitted parameters: non-finite tuning curve")
        if np.any(np.diff(self.freq, axis=2) <= 0):
            raise ModelError("fitted parameters: a tuning curve does not rise with vtune")

    @property
    def top_band(self):
        return self.bands[-1]

    def rows(self, temp):
        """Every band's curve (MHz at each level) at temp."""
        if not self.temps[0] - 1e-9 <= temp <= self.temps[-1] + 1e-9:
            raise ModelError(f"no tuning curve at {temp} C")
        k = int(np.clip(np.searchsorted(self.temps, temp) - 1, 0, len(self.temps) - 2))
        share = (temp - self.temps[k]) / (self.temps[k + 1] - self.temps[k])
        return (1 - share) * self.freq[k] + share * self.freq[k + 1]

    def frequency(self, row, vtune):
        """MHz on one curve; straight on beyond the end levels for up to EXTRAPOLATE_V."""
        levels = self.levels
        if not levels[0] - EXTRAPOLATE_V <= vtune <= levels[-1] + EXTRAPOLATE_V:
            raise ModelError(f"vtune {vtune:.3f} V lies beyond the measured levels")
        k = int(np.clip(np.searchsorted(levels, vtune) - 1, 0, levels.size - 2))
        slope = (row[k + 1] - row[k]) / (levels[k + 1] - levels[k])
        return float(row[k] + slope * (vtune - levels[k]))

    def slope(self, row, vtune):
        """MHz/V of the curve's segment at vtune."""
        levels = self.levels
        k = int(np.clip(np.searchsorted(levels, vtune) - 1, 0, levels.size - 2))
        return float((row[k + 1] - row[k]) / (levels[k + 1] - levels[k]))

    def vtune_for(self, row, mhz):
        """vtune where the curve makes mhz, or None beyond its reach."""
        levels = self.levels
        low = row[0] - (row[1] - row[0]) / (levels[1] - levels[0]) * EXTRAPOLATE_V
        high = row[-1] + (row[-1] - row[-2]) / (levels[-1] - levels[-2]) * EXTRAPOLATE_V
        if not low <= mhz <= high:
            return None
        k = int(np.clip(np.searchsorted(row, mhz) - 1, 0, levels.size - 2))
        return float(levels[k] + (mhz - row[k]) * (levels[k + 1] - levels[k]) / (row[k + 1] - row[k]))


def modulator(word, cycles):
    integer, fraction = mash.word_code(word)
    n_mash, _ = mash.run(integer, fraction, cycles)
    return (integer + n_mash).astype(float)


def loop_at(fitted, kvco_mhz_per_v, vtune, n, start=None):
    """The loop on the measured pump with the VCO input capacitance at vtune, starting at
    `start` (default vtune)."""
    cvco = cvco_at(fitted, float(np.clip(vtune, *vco_measure.WINDOW)))
    return model_loop(fitted, kvco_mhz_per_v, cvco, n, measured_pump(fitted),
                      vtune if start is None else start)


def newest_fitted(corner=None):
    folder = spice.ROOT / "build" / "blocks"
    found = sorted(folder.glob(f"{corner or '*'}/{FITTED}"), key=lambda p: p.stat().st_mtime)
    return found[-1] if found else None


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no fitted parameters at {path}")
    try:
        fitted = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from error
    if not isinstance(fitted, dict):
        raise ModelError(f"{path}: not a table of fitted parameters")
    return fitted


