"""The loop around the logic: VCO bands from measured tuning curves, comparators, phase window."""

import math
from dataclasses import dataclass, field

import numpy as np

REFERENCE_HZ = 100e6
T_REF_NS = 10.0
VMID = 1.6


class PlantError(ValueError):
    pass


@dataclass
class Thresholds:
    """Comparator trip points in volts, as the wincmp bench prints them."""

    lo_set_v: float
    lo_clear_v: float
    hi_set_v: float
    hi_clear_v: float

    def __post_init__(self):
        values = (self.lo_set_v, self.lo_clear_v, self.hi_set_v, self.hi_clear_v)
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise PlantError(f"comparator thresholds must be finite numbers, got {values}")
        if not self.lo_set_v <= self.lo_clear_v < self.hi_clear_v <= self.hi_set_v:
            raise PlantError(f"thresholds out of order: lo {self.lo_set_v}/{self.lo_clear_v}, "
                             f"hi {self.hi_clear_v}/{self.hi_set_v}")


class Curves:
    """Frequency (MHz) against vtune for each band, band 0 the fastest.

    `source` gives one band's (levels, freq_mhz); it is asked once a band, when the logic
    first needs that band away from the preset level, so a slow measurement runs only for the
    bands in use. `point` gives one band's frequency at `point_v` alone, which is all that a
    search trial with the preset holding vtune needs. `side` gives (level, freq_mhz) of the
    band's "low" or "high" end, which a search trial below or above the preset level needs
    with the point. `rail` gives (level, freq_mhz) of the band at the pump's "bottom" or "top"
    rail. It is asked when vtune in the band passes beyond the outermost measured level on
    that side, or when the loop runs toward that rail (see `reach`), and the curve then
    interpolates out to the rail. Without a rail source the curve holds its end values.
    """

    def __init__(self, source, point=None, point_v=None, point_tolerance=1e-3, side=None, rail=None):
        if point is not None and (point_v is None or not math.isfinite(point_v)):
            raise PlantError("a point source needs its level")
        if side is not None and point is None:
            raise PlantError("a side source needs a point source")
        self.source = source
        self.point = point
        self.point_v = point_v
        self.point_tolerance = point_tolerance
        self.side = side
        self.rail = rail
        self.table = {}
        self.points = {}
        self.sides = {}
        self.rails = {}
        self.failed = {}

    def curve(self, band):
        if not 0 <= band <= 15:
            raise PlantError(f"band {band} outside 0..15")
        if band in self.failed:
            raise PlantError(f"band {band}: {self.failed[band]}")
        if band not in self.table:
            try:
                levels, freq = self.source(band)
            except Exception as error:
                # a failed measurement is not run again by the next case
                self.failed[band] = f"{type(error).__name__}: {error}"
                raise PlantError(f"band {band}: {self.failed[band]}") from error
            levels = np.asarray(levels, dtype=float)
            freq = np.asarray(freq, dtype=float)
            if levels.ndim != 1 or levels.shape != freq.shape or levels.size < 2:
                raise PlantError(f"band {band}: levels and frequencies must be equal 1-D lists")
            if not (np.all(np.isfinite(freq)) and np.all(np.diff(levels) > 0)):
                raise PlantError(f"band {band}: levels must rise and frequencies be finite")
            if np.any(np.diff(freq) <= 0):
                raise PlantError(f"band {band}: frequency does not rise with vtune")
            self.table[band] = (levels, freq)
        return self.with_rails(band, *self.table[band])

    def with_rails(self, band, levels, freq):
        """The measured levels with the band's rail points added outside them."""
        bottom, top = self.rails.get((band, "bottom")), self.rails.get((band, "top"))
        if bottom is not None:
            levels, freq = np.insert(levels, 0, bottom[0]), np.insert(freq, 0, bottom[1])
        if top is not None:
            levels, freq = np.append(levels, top[0]), np.append(freq, top[1])
        return levels, freq

    def measured(self, band):
        """Every level run for the band so far, with its frequency, rising in vtune."""
        if band in self.table:
            return self.curve(band)
        known = {self.point_v: self.points[band]} if band in self.points else {}
        for kind in ("low", "high"):
            if (band, kind) in self.sides:
                level, mhz = self.sides[(band, kind)]
                known[level] = mhz
        levels = np.array(sorted(known), dtype=float)
        return self.with_rails(band, levels, np.array([known[level] for level in levels], dtype=float))

    def at_rail(self, band, kind):
        """The band's frequency at the "bottom" or "top" rail, run once and kept."""
        if band in self.failed:
            raise PlantError(f"band {band}: {self.failed[band]}")
        if (band, kind) not in self.rails:
            inner, _ = self.measured(band)
            try:
                level, mhz = (float(value) for value in self.rail(band, kind))
            except Exception as error:
                self.failed[band] = f"{type(error).__name__}: {error}"
                raise PlantError(f"band {band}: {self.failed[band]}") from error
            beyond = inner.size > 0 and (level < inner[0] if kind == "bottom" else level > inner[-1])
            if not (math.isfinite(level) and math.isfinite(mhz) and mhz > 0 and beyond):
                raise PlantError(f"band {band}: {kind} rail {mhz} MHz at {level} V, not beyond "
                                 f"the measured levels {inner.tolist()}")
            self.rails[(band, kind)] = (level, mhz)
            levels, freq = self.measured(band)
            if np.any(np.diff(freq) <= 0):
                raise PlantError(f"band {band}: frequency does not rise with vtune out to the {kind} rail, "
                                 f"{freq.round(3).tolist()} MHz at {levels.tolist()} V")
        return self.rails[(band, kind)]

    def reach(self, band, vtune):
        """Run the band's rail on the side where vtune lies beyond every measured level."""
        if self.rail is None:
            return
        levels, _ = self.measured(band)
        if vtune < levels[0] and (band, "bottom") not in self.rails:
            self.at_rail(band, "bottom")
        elif vtune > levels[-1] and (band, "top") not in self.rails:
            self.at_rail(band, "top")

    def at_point(self, band):
        if band in self.failed:
            raise PlantError(f"band {band}: {self.failed[band]}")
        if band not in self.points:
            try:
                mhz = float(self.point(band))
            except Exception as error:
                self.failed[band] = f"{type(error).__name__}: {error}"
                raise PlantError(f"band {band}: {self.failed[band]}") from error
            if not math.isfinite(mhz) or mhz <= 0:
                raise PlantError(f"band {band}: point frequency {mhz}")
            self.points[band] = mhz
        return self.points[band]

    def at_side(self, band, kind):
        if band in self.failed:
            raise PlantError(f"band {band}: {self.failed[band]}")
        if (band, kind) not in self.sides:
            try:
                level, mhz = (float(value) for value in self.side(band, kind))
            except Exception as error:
                self.failed[band] = f"{type(error).__name__}: {error}"
                raise PlantError(f"band {band}: {self.failed[band]}") from error
            beyond = level < self.point_v if kind == "low" else level > self.point_v
            if not (math.isfinite(level) and math.isfinite(mhz) and mhz > 0 and beyond):
                raise PlantError(f"band {band}: {kind} end {mhz} MHz at {level} V")
            self.sides[(band, kind)] = (level, mhz)
        return self.sides[(band, kind)]

    def frequency(self, band, vtune):
        """MHz at vtune, interpolated on the levels run so far.

        A single vtune beyond them runs the rail on its side first. Beyond the rail itself,
        which only the preset's start from 0 V reaches, the rail's value holds.
        """
        if not 0 <= band <= 15:
            raise PlantError(f"band {band} outside 0..15")
        scalar = np.ndim(vtune) == 0
        if band not in self.table and self.point is not None and scalar:
            if abs(vtune - self.point_v) <= self.point_tolerance:
                return self.at_point(band)
            if self.side is None:
                self.curve(band)
            else:
                self.at_side(band, "low" if vtune < self.point_v else "high")
                self.at_point(band)
        else:
            self.curve(band)
        if scalar:
            self.reach(band, vtune)
        levels, freq = self.measured(band)
        return np.interp(vtune, levels, freq)

    def kvco(self, band, vtune):
        """MHz/V of the measured step at vtune, or of the end step beyond the levels run."""
        levels, freq = self.curve(band)
        slopes = np.diff(freq) / np.diff(levels)
        step = int(np.clip(np.searchsorted(levels, vtune) - 1, 0, slopes.size - 1))
        return float(slopes[step])

    def vtune_for(self, band, mhz, low, high):
        """vtune where the band makes mhz, or None when that lies outside low..high."""
        levels, freq = self.curve(band)
        if not freq[0] <= mhz <= freq[-1]:
            return None
        vtune = float(np.interp(mhz, freq, levels))
        return vtune if low <= vtune <= high else None


def checked_path(name, path, rising=None):
    """(time_us, value) arrays of a measured path, time rising from zero."""
    try:
        time_us, value = (np.asarray(part, dtype=float) for part in path)
    except (TypeError, ValueError) as error:
        raise PlantError(f"{name}: garbled path") from error
    if time_us.ndim != 1 or time_us.shape != value.shape or time_us.size < 2:
        raise PlantError(f"{name}: want equal lists of 2 or more")
    if not (np.all(np.isfinite(time_us)) and np.all(np.isfinite(value))):
        raise PlantError(f"{name}: non-finite path")
    if time_us[0] != 0 or np.any(np.diff(time_us) <= 0):
        raise PlantError(f"{name}: time must rise from zero")
    return time_us, value


def blend(curves, old, new, share, vtune):
    if share >= 1.0 or old == new:
        return curves.frequency(new, vtune)
    return (1 - share) * curves.frequency(old, vtune) + share * curves.frequency(new, vtune)


@dataclass
class Plant:
    """One reference cycle at a time: vtune, the comparators, the VCO and the phase window.

    With the loop closed, vtune settles toward the point where the selected band makes the
    target, with time constant tau_us. The phase between divider and reference then sits
    at the bleed offset plus the frequency error times tau. A target that the band can't
    reach drives vtune to the pump's rail and the phase slips.

    vtune starts at 0 V and holds while the bias is off. The preset moves it along its
    measured paths: "power_on" from 0 V with the bias starting, "rise" from 0 V and "fall"
    from the pump's top with the bias up. A restart with the bias up leaves the filter at rest
    at vtune, so `lock_path` gives the path from that state for vtune rounded to 10 mV. Where
    no such path applies (a start with the bias just on, or a plant without `lock_path`), the
    drive joins the fitting path where it last passes vtune, and `joins` records it. Past a
    path's end vtune closes on preset_v with preset_tau_us. A slewed band step blends the old and the new curve by the measured
    fraction of the step against time, "in" for a unit turning on (a slower band) and "out"
    for one turning off.
    """

    curves: Curves
    thresholds: Thresholds
    window_ns: tuple
    offset_ns: float
    rails_v: tuple
    preset_paths: dict
    bank_steps: dict
    tau_us: float = 0.5
    preset_tau_us: float = 0.1
    preset_v: float = VMID
    # (band, vtune, target_mhz) to the loop's settling in us; tau_us when None
    settling: object = None
    # level (V, to 10 mV) to the preset's path from a filter at rest at that level
    lock_path: object = None

    target_mhz: float = 2000.0
    drift_mhz: float = 0.0
    vtune: float = 0.0
    lo: bool = False
    hi: bool = False
    phase_ns: float = 0.0
    slipping: bool = False
    band_from: int = 8
    band_to: int = 8
    share: float = 1.0
    step_us: float = 0.0
    kick_ns: float = 0.0
    powered: bool = False
    preset_path: object = None
    preset_us: float = 0.0
    history: list = field(default_factory=list)
    joins: list = field(default_factory=list)
    lock_starts: list = field(default_factory=list)

    def __post_init__(self):
        low, high = self.window_ns
        if not (math.isfinite(low) and math.isfinite(high) and low < high):
            raise PlantError(f"phase window {self.window_ns} ns is not an interval")
        if not low < self.offset_ns < high:
            raise PlantError(f"bleed offset {self.offset_ns} ns lies outside the window {self.window_ns} ns")
        if self.tau_us <= 0 or self.preset_tau_us <= 0:
            raise PlantError("settling times must be positive")
        if not 0 < self.preset_v < 3.3:
            raise PlantError(f"preset level {self.preset_v} V")
        bottom, top = self.rails_v
        if not (math.isfinite(bottom) and math.isfinite(top) and 0 <= bottom < self.preset_v < top):
            raise PlantError(f"rails {self.rails_v} V do not hold the preset level {self.preset_v} V")
        paths = {}
        for name in ("power_on", "rise", "fall"):
            if name not in self.preset_paths:
                raise PlantError(f"no preset path '{name}'")
            paths[name] = checked_path(f"preset path {name}", self.preset_paths[name])
        self.preset_paths = paths
        steps = {}
        for name in ("in", "out"):
            if name not in self.bank_steps:
                raise PlantError(f"no bank step '{name}'")
            time_us, fraction = checked_path(f"bank step {name}", self.bank_steps[name])
            if abs(fraction[0]) > 0.05 or abs(fraction[-1] - 1) > 0.05:
                raise PlantError(f"bank step {name} runs from {fraction[0]:.3f} to {fraction[-1]:.3f}, not 0 to 1")
            steps[name] = (time_us, fraction)
        self.bank_steps = steps
        self.phase_ns = self.offset_ns

    def loop_tau_us(self, goal):
        if self.settling is None:
            return self.tau_us
        tau = float(self.settling(self.band_to, goal, self.target_mhz))
        if not (math.isfinite(tau) and tau > 0):
            raise PlantError(f"loop settling {tau} us")
        return tau

    @property
    def rails(self):
        return tuple(self.rails_v)

    def frequency(self, vtune=None):
        vtune = self.vtune if vtune is None else vtune
        return blend(self.curves, self.band_from, self.band_to, self.share, vtune) + self.drift_mhz

    def locked_vtune(self):
        """Where the loop settles: the blended curve's crossing of the target, or a rail.

        A target beyond the curve's end on one side sends the loop toward that rail, so the
        bands in the blend get their rail level first.
        """
        low, high = self.rails
        bands = {self.band_to} if self.share >= 1.0 or self.band_from == self.band_to else \
            {self.band_from, self.band_to}
        spans = [self.curves.curve(band)[0] for band in sorted(bands)]
        bottom, top = max(levels[0] for levels in spans), min(levels[-1] for levels in spans)
        if self.target_mhz < float(self.frequency(bottom)):
            for band in sorted(bands):
                self.curves.reach(band, low)
        elif self.target_mhz > float(self.frequency(top)):
            for band in sorted(bands):
                self.curves.reach(band, high)
        levels = np.linspace(low, high, 201)
        freq = self.frequency(levels)
        if self.target_mhz < freq[0]:
            return low, False
        if self.target_mhz > freq[-1]:
            return high, False
        return float(np.interp(self.target_mhz, freq, levels)), True

    def select(self, band, slow):
        if band != self.band_to:
            self.band_from, self.band_to = self.band_to, band
            self.share = 0.0 if slow else 1.0
            self.step_us = 0.0
        if self.share < 1.0:
            self.step_us += T_REF_NS * 1e-3
            time_us, fraction = self.bank_steps["in" if self.band_to > self.band_from else "out"]
            self.share = 1.0 if self.step_us >= time_us[-1] else float(np.interp(self.step_us, time_us, fraction))

    def preset_start(self):
        """The path and the time on it from which the preset drive moves vtune.

        With the bias up the drive starts from the filter at rest at vtune, on that level's own
        path. Otherwise a path can overshoot early, while the filter's large capacitor still
        lags, so we join it where it passes vtune for the last time.
        """
        if self.powered and self.lock_path is not None:
            level = round(self.vtune, 2)
            name = f"lock {level:.2f}"
            if name not in self.preset_paths:
                time_us, vtune = checked_path(f"preset path {name}", self.lock_path(level))
                if abs(vtune[0] - level) > 0.005:
                    raise PlantError(f"preset path {name} starts at {vtune[0]:.4f} V")
                self.preset_paths[name] = (time_us, vtune)
            self.lock_starts.append(level)
            return name, 0.0
        name = "fall" if self.vtune > self.preset_v else "rise" if self.powered else "power_on"
        time_us, vtune = self.preset_paths[name]
        if abs(self.vtune - vtune[0]) > 0.005:
            self.joins.append((name, round(self.vtune, 4)))
        short = np.nonzero(vtune > self.vtune)[0] if name == "fall" else np.nonzero(vtune < self.vtune)[0]
        if short.size == 0:
            return name, 0.0
        k = short[-1]
        if k == time_us.size - 1:
            return name, float(time_us[-1])
        share = (self.vtune - vtune[k]) / (vtune[k + 1] - vtune[k])
        return name, float(time_us[k] + share * (time_us[k + 1] - time_us[k]))

    def preset_drive(self, dt_us):
        if self.preset_path is None:
            self.preset_path, self.preset_us = self.preset_start()
            self.powered = True
        self.preset_us += dt_us
        time_us, vtune = self.preset_paths[self.preset_path]
        if self.preset_us <= time_us[-1]:
            self.vtune = float(np.interp(self.preset_us, time_us, vtune))
        else:
            left = (vtune[-1] - self.preset_v) * math.exp(-(self.preset_us - time_us[-1]) / self.preset_tau_us)
            self.vtune = self.preset_v + left

    def step(self, band, slow, pump_en, preset, bias_en=True):
        """Advance one reference cycle; returns (vco period in fs, lo, hi, outside)."""
        self.select(band, slow)
        dt_us = T_REF_NS * 1e-3
        tau_us = self.tau_us
        if not (preset and not pump_en):
            self.preset_path = None
        if not bias_en:
            # without the bias the pump and the preset are off and the filter holds vtune
            if pump_en:
                raise PlantError("pump_en with the bias off")
            self.powered = False
            self.preset_path = None
            self.slipping = True
            self.phase_ns = self.offset_ns + T_REF_NS / 2
        elif preset and not pump_en:
            self.preset_drive(dt_us)
            self.slipping = True
            self.phase_ns = self.offset_ns + T_REF_NS / 2
        elif pump_en and not preset:
            goal, reachable = self.locked_vtune()
            tau_us = self.loop_tau_us(goal)
            self.vtune += (goal - self.vtune) * (1 - math.exp(-dt_us / tau_us))
            error = (self.target_mhz - float(self.frequency())) / self.target_mhz
            if reachable and abs(goal - self.vtune) < 0.5:
                self.slipping = False
                self.phase_ns = self.offset_ns + error * tau_us * 1e3
            else:
                # open loop at a rail: the divider gains error times T every cycle
                self.slipping = True
                self.phase_ns += error * T_REF_NS
                self.phase_ns = self.offset_ns + ((self.phase_ns - self.offset_ns + T_REF_NS / 2) % T_REF_NS
                                                  - T_REF_NS / 2)
        else:
            raise PlantError(f"pump_en {pump_en} with preset {preset}: the pump fights the preset")

        if self.kick_ns:
            self.phase_ns += self.kick_ns
            self.kick_ns *= math.exp(-dt_us / tau_us)
            if abs(self.kick_ns) < 1e-3:
                self.kick_ns = 0.0

        self.compare()
        low, high = self.window_ns
        outside = not (low <= self.phase_ns <= high)
        period_fs = int(round(1e9 / float(self.frequency())))
        return period_fs, self.lo, self.hi, outside

    def compare(self):
        t = self.thresholds
        if self.vtune < t.lo_set_v:
            self.lo = True
        elif self.vtune > t.lo_clear_v:
            self.lo = False
        if self.vtune > t.hi_set_v:
            self.hi = True
        elif self.vtune < t.hi_clear_v:
            self.hi = False


def range_error_justified(curves, band, target_mhz, thresholds):
    """True when no band can make the target inside the window, judged on the end band alone.

    Band 0 is the fastest and band 15 the slowest, so a target above band 0 at hi_clear or
    below band 15 at lo_clear is out of every band's reach.
    """
    if band == 0:
        return target_mhz > float(curves.frequency(0, thresholds.hi_clear_v))
    if band == 15:
        return target_mhz < float(curves.frequency(15, thresholds.lo_clear_v))
    return False


def drift_to_level(curves, band, target_mhz, level_v, top_v):
    """Drift (MHz the VCO slows by) that moves the band's lock on target_mhz up to level_v, on
    the band's curve out to the pump's top rail at top_v."""
    if not (math.isfinite(level_v) and math.isfinite(top_v) and level_v < top_v):
        raise PlantError(f"level {level_v} V lies at or beyond the top rail {top_v} V, where the loop "
                         "can't hold lock")
    size = float(curves.frequency(band, level_v)) - target_mhz
    if not (math.isfinite(size) and size > 0):
        raise PlantError(f"band {band} makes {target_mhz + size:.3f} MHz at {level_v:.3f} V, not above "
                         f"the target {target_mhz:.3f} MHz, so no slowing drift takes vtune there")
    return size


def word_code(word):
    """Register value of a word: integer in bits 24..20, fraction in 19..0."""
    if not 16 <= word < 32:
        raise PlantError(f"word {word} outside 16..32")
    code = int(round(word * (1 << 20)))
    return code


def search_count(mhz, cycles=128):
    """VCO/4 edges in `cycles` reference periods, the count the band search compares."""
    return int(math.floor(mhz * 1e6 / 4 * cycles / REFERENCE_HZ))
