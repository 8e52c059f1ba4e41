"""Cold start through the model: bias, the sequencer's band search, loop lock and lock detect."""

import math
from dataclasses import dataclass, field

import numpy as np

from convclock import loop as loop_model
from convclock import mash
from convclock.fitted_loop import (RTL, SYNC_CYCLES, T_REF, Curves, ModelError, Thresholds,
                                   loop_at, modulator, need, number, rtl_parameters)

WORDS = (19.5, 20.0, 20.5)
PHASES = 8  # starting phases of the divider against the reference, over one period
RUN_CYCLES = 1500


@dataclass(frozen=True)
class Sequencer:
    bias_cycles: int
    settle_cycles: int
    count_cycles: int
    good_cycles: int
    bad_cycles: int

    @classmethod
    def from_rtl(cls, folder=RTL):
        seq = rtl_parameters("seq", folder)
        lockdet = rtl_parameters("lockdet", folder)
        try:
            return cls(seq["BIAS_CYCLES"], seq["SETTLE_CYCLES"], seq["COUNT_CYCLES"],
                       lockdet["GOOD_CYCLES"], lockdet["BAD_CYCLES"])
        except KeyError as error:
            raise ModelError(f"RTL: no parameter {error}") from error

    @property
    def trial_cycles(self):
        """SETTLE, COUNT, two SAMPLE cycles and DECIDE."""
        return self.settle_cycles + self.count_cycles + 3


def target_count(word):
    """The search's target, word[24:15] rounded by word[14], as seq.sv forms it."""
    integer, fraction = mash.word_code(word)
    code = (integer << mash.FRACTION_BITS) | fraction
    return (code >> 15) + ((code >> 14) & 1)


def band_count(mhz, count_cycles):
    """VCO/4 edges that the searchcnt cell and its extension count in the window."""
    return int(math.floor(mhz * 1e6 * count_cycles * T_REF / 4))


def search(count, target):
    """seq.sv's binary search. count(band) gives the count of a trial; returns the band and
    the trials as (band, count)."""
    bit_index, last_trial, code, band = 3, False, 0, 8
    fast_valid = slow_valid = False
    fast_count = slow_count = 0
    trials = []
    while True:
        snap = count(band)
        trials.append((band, snap))
        fast_error = fast_count - target
        slow_error = target - slow_count
        if last_trial:
            pick = code + 1 if slow_valid and snap - target > slow_error else code
            return pick, trials
        if snap >= target:
            new_code, fast_valid, fast_count = band, True, snap
        else:
            new_code, slow_valid, slow_count = code, True, snap
        if bit_index != 0:
            band = (band if snap >= target else code) | (1 << (bit_index - 1))
            bit_index -= 1
            code = new_code
        elif snap >= target:
            return (band + 1 if slow_valid and snap - target > slow_error else band), trials
        elif not fast_valid:
            last_trial, band = True, 0
        else:
            return (code + 1 if fast_error > target - snap else code), trials


def bias(fitted):
    table = need(fitted, "bias")
    settle = number(need(table, "settle_s"), "bias/settle_s")
    vmid = number(need(table, "vmid_v"), "bias/vmid_v")
    if not settle > 0:
        raise ModelError(f"bias settling time {settle} s must be positive")
    return settle, vmid


def search_at(fitted, curves, word, temp, sequencer=None):
    """Band, trials and cycles of the search at temp, vtune held at the bias cell's vmid."""
    sequencer = sequencer or Sequencer.from_rtl()
    _, vmid = bias(fitted)
    rows = curves.rows(temp)
    band, trials = search(lambda b: band_count(curves.frequency(rows[b], vmid), sequencer.count_cycles),
                          target_count(word))
    return band, trials, len(trials) * sequencer.trial_cycles


@dataclass
class LockRun:
    phase_s: float
    cycles: int  # reference cycles from the loop's closing to the locked flag, or None
    error_s: np.ndarray
    vtune_v: np.ndarray
    slipped: bool
    nodes_v: dict = field(default_factory=dict)  # filter node: (lowest, highest) V


def detect(error, vtune, window, thresholds, good_cycles, bad_cycles):
    """lockdet.sv on the model's cycles: the index of the cycle whose flags set the `locked`
    that holds to the end of the run, or None."""
    lo = hi = locked = False
    good = bad = 0
    since = None
    for k, (e, v) in enumerate(zip(error, vtune)):
        if v < thresholds.lo_set_v:
            lo = True
        elif v > thresholds.lo_clear_v:
            lo = False
        if v > thresholds.hi_set_v:
            hi = True
        elif v < thresholds.hi_clear_v:
            hi = False
        outside = not window[0] <= e <= window[1]
        if not locked:
            good = 0 if outside or lo or hi else good + 1
            if good == good_cycles:
                locked, since, bad = True, k, 0
        else:
            # a comparator alone never drops lock
            bad = bad + 1 if outside else 0
            if bad == bad_cycles:
                locked, since, good = False, None, 0
    return since


def lock_runs(fitted, curves, band, temp, word, window, thresholds, sequencer, vmid,
              phases=PHASES, cycles=RUN_CYCLES):
    """The loop closing at vmid with the divider at each starting phase."""
    target = word * 1e-6 / T_REF
    row = curves.rows(temp)[band]
    start = curves.frequency(row, vmid)
    landing = curves.vtune_for(row, target)
    if landing is None:
        return []
    if abs(landing - vmid) > 0.05:
        kvco = (target - start) / (landing - vmid)
    else:
        kvco = curves.slope(row, vmid)
    moduli = modulator(word, cycles)
    loop = loop_at(fitted, kvco, vmid, float(np.mean(moduli)))
    n_sequence = moduli - (start - target) * 1e6 * T_REF
    runs = []
    for k in range(phases):
        shift = -(k - phases // 2) * T_REF / phases
        t_ref, t_div, vtune, slipped, nodes = loop_model.simulate(
            loop, np.full(cycles, shift), n_sequence, node_range=True)
        error = t_div - t_ref
        found = detect(error, vtune, window, thresholds, sequencer.good_cycles,
                       sequencer.bad_cycles)
        runs.append(LockRun(-shift, None if found is None else found + 1 + SYNC_CYCLES,
                            error, vtune, slipped, nodes))
    return runs


@dataclass
class WordStart:
    word: float
    band: int
    trials: list
    closed_cycles: int
    runs: list
    hold_cycles: int = 1

    @property
    def locked(self):
        return bool(self.runs) and all(r.cycles is not None for r in self.runs)

    @property
    def lock_cycles(self):
        if not self.locked:
            return RUN_CYCLES
        return max(r.cycles for r in self.runs)

    @property
    def node_range_v(self):
        """Lowest and highest voltage of any filter node over every starting phase."""
        low = min(low for run in self.runs for low, _ in run.nodes_v.values())
        high = max(high for run in self.runs for _, high in run.nodes_v.values())
        return low, high

    @property
    def time_s(self):
        return (self.closed_cycles + self.hold_cycles + self.lock_cycles) * T_REF

    @property
    def start_s(self):
        """pump_en and preset change once CLOSE has held the band for its settling cycles."""
        return (self.closed_cycles + self.hold_cycles) * T_REF


def lock_window(fitted):
    low = number(need(fitted, "lockwin", "window_lo_s"), "lockwin/window_lo_s")
    high = number(need(fitted, "lockwin", "window_hi_s"), "lockwin/window_hi_s")
    if not low < high:
        raise ModelError(f"lock window {low} to {high} s is empty")
    return low, high


def cold_start(fitted, words=WORDS):
    curves = Curves(fitted)
    thresholds = Thresholds.from_fitted(fitted)
    sequencer = Sequencer.from_rtl()
    _, vmid = bias(fitted)
    window = lock_window(fitted)
    temp = number(need(fitted, "corner", "temp_c"), "corner/temp_c")
    results = []
    for word in words:
        band, trials, search_cycles = search_at(fitted, curves, word, temp, sequencer)
        runs = lock_runs(fitted, curves, band, temp, word, window, thresholds, sequencer, vmid)
        results.append(WordStart(word, band, trials, 1 + sequencer.bias_cycles + search_cycles, runs,
                                  sequencer.settle_cycles))
    return results, sequencer


def figures(fitted, words=WORDS):
    results, sequencer = cold_start(fitted, words)
    settle, _ = bias(fitted)
    top = max(results, key=lambda r: (not r.locked, r.time_s))
    wait = (1 + sequencer.bias_cycles) * T_REF
    result = {
        "lock_time_us": top.time_s * 1e6,
        "lock_detected": int(all(r.locked for r in results)),
        "lock_worst_word": top.word,
        "lock_search_us": (top.closed_cycles - 1 - sequencer.bias_cycles) * T_REF * 1e6,
        "lock_loop_us": (top.lock_cycles + top.hold_cycles) * T_REF * 1e6,
        "lock_band": top.band,
        "bias_settle_us": settle * 1e6,
        "bias_wait_margin_us": (wait - settle) * 1e6,
        "lock_vtune_min_v": min(float(np.min(run.vtune_v)) for r in results for run in r.runs),
        "lock_vtune_max_v": max(float(np.max(run.vtune_v)) for r in results for run in r.runs),
        "lock_node_min_v": min(r.node_range_v[0] for r in results if r.runs),
        "lock_node_max_v": max(r.node_range_v[1] for r in results if r.runs),
    }
    return result, results, comments(results)


def comments(results):
    lines = ["# lock_*: model, cold start at the corner's own temperature, fed by the bias bench "
             "(settling and vmid), the VCO tuning bench (search counts at vmid), lockwin and "
             "wincmp (lock detector's window and comparators), pump, filter and VCO input "
             "capacitance benches of this corner, the pump's currents against its output "
             "voltage (compliance sweep), sequencer and lock detector cycles from rtl/seq.sv "
             "and rtl/lockdet.sv; lock_node_*: every filter node over the closing runs"]
    for r in results:
        trials = " ".join(f"{band}:{count}" for band, count in r.trials)
        state = "" if r.locked else f", no lock detect within {RUN_CYCLES * T_REF * 1e6:g} us"
        if r.runs:
            low, high = r.node_range_v
            vtune_low = min(float(np.min(run.vtune_v)) for run in r.runs)
            vtune_high = max(float(np.max(run.vtune_v)) for run in r.runs)
            state += (f", filter nodes {low:.3f} to {high:.3f} V, vtune {vtune_low:.3f} to "
                      f"{vtune_high:.3f} V")
        lines.append(f"# lock word {r.word:g}: trials (band:count) {trials}, band {r.band}, "
                     f"closed at {r.closed_cycles * T_REF * 1e6:.2f} us, locked flag "
                     f"{r.lock_cycles} cycles later, worst of {len(r.runs)} starting phases{state}")
    return lines


def plot(results, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(2, 1, figsize=(7.2, 5.6), dpi=80, sharex=True)
    for r in results:
        start = r.start_s
        worst = max(r.runs, key=lambda run: run.cycles if run.cycles is not None else RUN_CYCLES)
        time = (start + np.arange(len(worst.error_s)) * T_REF) * 1e6
        axes[0].plot(time, worst.error_s * 1e9, linewidth=0.6, label=f"word {r.word:g}, band {r.band}")
        axes[1].plot(time, worst.vtune_v, linewidth=0.8, label=f"word {r.word:g}")
        axes[0].axvline(r.time_s * 1e6, color=axes[0].lines[-1].get_color(), linestyle=":", linewidth=1)
    axes[0].set_ylabel("divider minus reference (ns)")
    axes[1].set_ylabel("vtune (V)")
    axes[1].set_xlabel("time from reset (us); dotted: lock detect")
    axes[0].legend(fontsize=7)
    axes[0].set_title(title, fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
