"""Self-checking cases of convclock_logic, run by cocotb with the plant closing the loop."""

import json
import math
import os
import traceback
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

import plant as plant_model

CONTROL, WORD, BANK_WAIT, STATUS = 0, 1, 2, 3
LOCK_LIMIT_US = 60.0
HOLD_US = 5.0


class CaseFailure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


def load_config():
    path = os.environ.get("CONVCLOCK_LOGIC_CONFIG")
    if not path:
        raise RuntimeError("CONVCLOCK_LOGIC_CONFIG is not set")
    return json.loads(Path(path).read_text())


def band_curves(config):
    """Measured tuning curves: given in the configuration, or run band by band on demand.

    A band first needed by a search trial is run at the preset's level alone, a trial while
    vtune is still on its way to that level adds the window's end on that side, and a band
    that the loop closes in gets both ends. A band whose vtune passes beyond a window end, or
    whose loop runs toward a rail, adds the pump's rail on that side. Each level is a run of
    its own.
    """
    given = config.get("curves")
    if given is not None:
        levels = config["levels"]

        def from_table(band):
            if str(band) not in given:
                raise plant_model.PlantError(f"no curve for band {band}")
            return levels, given[str(band)]
        return plant_model.Curves(from_table)

    from convclock import logicbench, spice
    from convclock.measure import vco

    setup = spice.Setup.from_environment(config["corner"], vco.CELLS)
    folder = Path(config["tune_folder"])
    record = Path(config["tune_record"])
    decks = config["tune_decks"]

    runs = {}

    def measured(kind, band):
        if (kind, band) in runs:
            return runs[(kind, band)]
        levels = decks[kind]["levels"]
        result = spice.run(decks[kind]["deck"], folder / f"{kind}-b{band}", setup,
                           logicbench.staircase_params(band))
        levels, freq = logicbench.staircase_curve(result.table(vco.WAVE_FILE), levels)
        with record.open("a") as handle:
            handle.write(json.dumps({"band": band, "kind": kind, "levels": levels.tolist(),
                                     "freq_mhz": freq.round(3).tolist(),
                                     "analysis_s": vco.analysis_seconds(result.log)}) + "\n")
        runs[(kind, band)] = float(freq[0])
        return runs[(kind, band)]

    def point(band):
        return measured("preset", band)

    def side(band, kind):
        return decks[kind]["levels"][0], measured(kind, band)

    def curve(band):
        levels = [decks[kind]["levels"][0] for kind in ("low", "preset", "high")]
        return levels, [measured("low", band), point(band), measured("high", band)]

    return plant_model.Curves(curve, point=point, point_v=decks["preset"]["levels"][0], side=side, rail=side)


def loop_settling(config, curves):
    """The model loop's settling at the corner, for the band and vtune where the loop settles."""
    given = config.get("loop")
    if given is None:
        return None

    import numpy as np

    from convclock import filter as loop_filter
    from convclock import logicbench

    network = loop_filter.LoopFilter.from_record(given["filter"])
    record = Path(config["settling_record"])
    known = {}

    def settling(band, vtune, target_mhz):
        vtune = round(float(vtune), 1)
        n = round(target_mhz / 100.0, 2)
        key = (band, vtune, n)
        if key not in known:
            kvco = curves.kvco(band, vtune) * 1e6
            cvco = float(np.interp(vtune, given["cvco_levels"], given["cvco_f"]))
            known[key] = logicbench.loop_settling_us(given["icp_a"], given["ibleed_a"], kvco, n,
                                                     network.with_vco(cvco))
            with record.open("a") as handle:
                handle.write(json.dumps({"band": band, "vtune": vtune, "n": n, "kvco_mhz_per_v": kvco / 1e6,
                                         "cvco_pf": cvco * 1e12, "tau_us": round(known[key], 4)}) + "\n")
        return known[key]
    return settling


def lock_paths(config):
    """The preset's path after a restart from lock, run once a 10 mV level at the corner."""
    if "lock_folder" not in config:
        return None

    from convclock import logicbench
    from convclock.measure import vco

    setup = logicbench.corner_setup(config["corner"], logicbench.PRESET_CELLS)
    folder = Path(config["lock_folder"])
    record = Path(config["lock_record"])
    known = {}

    def path(level):
        key = f"{level:.2f}"
        if key not in known:
            known[key], result = logicbench.lock_start_path(setup, folder, level)
            with record.open("a") as handle:
                handle.write(json.dumps({"level_v": level, "end_v": known[key][1][-1],
                                         "within_50mv_us": round(logicbench.path_settled_us(
                                             known[key], config["preset_v"], 0.05), 3),
                                         "analysis_s": vco.analysis_seconds(result.log)}) + "\n")
        return known[key]
    return path


class Bench:
    def __init__(self, dut, config):
        self.dut = dut
        self.config = config
        self.curves = band_curves(config)
        self.settling = loop_settling(config, self.curves)
        self.lock_path = lock_paths(config)
        self.thresholds = plant_model.Thresholds(**config["thresholds"])
        self.plant = None
        self.cycles = 0
        self.running = False
        self.error = None
        self.count_starts = []
        self.clear_before = 1
        self.case_cycle = 0

    def new_plant(self, word):
        self.plant = plant_model.Plant(
            curves=self.curves, thresholds=self.thresholds, window_ns=tuple(self.config["window_ns"]),
            offset_ns=self.config["offset_ns"], rails_v=tuple(self.config["rails_v"]),
            preset_paths=self.config["preset_paths"], bank_steps=self.config["bank_steps"],
            preset_v=self.config["preset_v"], preset_tau_us=self.config["preset_tau_us"],
            settling=self.settling, lock_path=self.lock_path)
        self.plant.target_mhz = word * 100.0

    async def loop(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_ref)
            self.cycles += 1
            if not self.running:
                continue
            try:
                period, lo, hi, outside = self.plant.step(
                    int(dut.band.value), bool(dut.slow.value), bool(dut.pump_en.value),
                    bool(dut.preset.value), bool(dut.bias_en.value))
            except Exception as error:
                self.error = f"plant: {type(error).__name__}: {error}"
                self.running = False
                continue
            clear = int(dut.count_clear.value)
            if self.clear_before and not clear:
                self.count_starts.append([round((self.cycles - self.case_cycle) / 100.0, 2),
                                          round(self.plant.vtune, 4), self.plant.preset_path])
            self.clear_before = clear
            dut.vco_period_fs.value = period
            dut.lo.value = int(lo)
            dut.hi.value = int(hi)
            dut.lockwin.value = int(outside)

    async def edge(self):
        await RisingEdge(self.dut.clk_ref)
        if self.error:
            raise CaseFailure(self.error)

    async def cycles_of(self, count):
        for _ in range(count):
            await self.edge()

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_address.value = address
        dut.reg_write_data.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_ref)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.reg_address.value = address
        await FallingEdge(dut.clk_ref)
        await FallingEdge(dut.clk_ref)
        return int(dut.reg_read_data.value)

    async def start(self, word):
        """Reset, then the word written while the bias settles, as firmware would."""
        dut = self.dut
        self.new_plant(word)
        self.count_starts = []
        self.clear_before = 1
        self.case_cycle = self.cycles
        self.error = None
        self.running = True
        dut.rst_n.value = 0
        await self.cycles_of(5)
        dut.rst_n.value = 1
        # the logic leaves reset on the second edge after the release, and a write before it is lost
        await self.cycles_of(2)
        await self.write(WORD, plant_model.word_code(word))
        self.start_cycle = self.cycles

    async def wait_for(self, name, value, limit_us):
        dut = self.dut
        for _ in range(int(limit_us * 100)):
            await self.edge()
            if int(getattr(dut, name).value) == value:
                return (self.cycles - self.start_cycle) / 100.0
        return None

    async def hold(self, us, watch=None):
        """Cycles with lock held; returns the first trouble seen. watch, if given, is called
        every cycle."""
        dut = self.dut
        for _ in range(int(us * 100)):
            await self.edge()
            if watch is not None:
                watch()
            if not int(dut.locked.value):
                return "lock dropped"
            if int(dut.loss.value):
                return "loss flagged"
            if int(dut.range_error.value):
                return "range error flagged"
        return None

    def window_ok(self):
        t = self.thresholds
        return t.lo_clear_v < self.plant.vtune < t.hi_clear_v


# cases

async def lock_at(bench, word):
    await bench.start(word)
    dut = bench.dut
    time_us = await bench.wait_for("locked", 1, LOCK_LIMIT_US)
    band = int(dut.band.value)
    if time_us is None:
        if int(dut.range_error.value):
            justified = plant_model.range_error_justified(bench.curves, band, bench.plant.target_mhz,
                                                          bench.thresholds)
            check(justified, f"range error in band {band}, but the band reaches {bench.plant.target_mhz:.1f} MHz")
            return {"band": band, "range_error": 1}
        raise CaseFailure(f"no lock in {LOCK_LIMIT_US} us, band {band}, vtune {bench.plant.vtune:.3f} V")
    trouble = await bench.hold(HOLD_US)
    check(trouble is None, f"{trouble} after lock in band {band}")
    check(bench.window_ok(), f"locked with vtune {bench.plant.vtune:.3f} V outside the window")
    return {"band": band, "lock_us": time_us, "vtune_v": round(bench.plant.vtune, 4)}


async def outside_every_band(bench, word):
    await bench.start(word)
    dut = bench.dut
    flagged = await bench.wait_for("range_error", 1, LOCK_LIMIT_US)
    band = int(dut.band.value)
    check(flagged is not None, f"no range error for {word * 100:.0f} MHz, band {band}")
    check(plant_model.range_error_justified(bench.curves, band, bench.plant.target_mhz, bench.thresholds),
          f"range error in band {band}, which reaches {word * 100:.0f} MHz")
    for _ in range(int(HOLD_US * 100)):
        await bench.edge()
        check(not int(dut.locked.value), "lock asserted with the target out of range")
    return {"band": band, "range_error_us": flagged}


async def end_band(bench, band):
    """A target that the end band makes just inside its window edge, beyond it at vmid."""
    t = bench.thresholds
    if band == 0:
        vtune = t.hi_clear_v - 0.08
    else:
        vtune = t.lo_clear_v + 0.08
    target = float(bench.curves.frequency(band, vtune))
    word = round(target / 100.0 * (1 << 20)) / (1 << 20)
    result = await lock_at(bench, word)
    check(result.get("band") == band, f"locked in band {result.get('band')}, not the end band {band}")
    check("range_error" not in result, "range error at an end band that reaches the target")
    result["word"] = word
    return result


async def word_step(bench, step, restarts):
    base = 20.0
    result = await lock_at(bench, base)
    dut = bench.dut
    band_before = int(dut.band.value)
    new = base + step
    bench.plant.target_mhz = new * 100.0
    await bench.write(WORD, plant_model.word_code(new))
    bench.start_cycle = bench.cycles
    await bench.cycles_of(3)
    searching = int(dut.preset.value) == 1
    check(searching == restarts,
          f"a step of {step} {'should' if restarts else 'should not'} restart the search")
    if restarts:
        check(not int(dut.locked.value), "lock still asserted after the restart")
        time_us = await bench.wait_for("locked", 1, LOCK_LIMIT_US)
        check(time_us is not None, "no relock after the restart")
        check(not int(dut.loss.value), "a restart flagged loss of lock")
        result.update(relock_us=time_us, vtune_relock_v=round(bench.plant.vtune, 4))
    else:
        await bench.cycles_of(20)
        word_div = int(dut.dut.word_handshake.word_div.value)
        check(word_div == plant_model.word_code(new), f"clk_div side holds {word_div:#x}")
    trouble = await bench.hold(HOLD_US)
    check(trouble is None, f"{trouble} after the word step")
    result.update(band_before=band_before, band_after=int(dut.band.value))
    return result



async def word_refused(bench, word):
    """A word whose modulus could leave 16 to 31 is refused: the loop holds lock on the old word
    with the refused flag set, and the flag stays until its control bit clears it."""
    base = 20.0
    result = await lock_at(bench, base)
    dut = bench.dut
    band_before = int(dut.band.value)
    await bench.write(WORD, plant_model.word_code(word))
    check(not int(dut.dut.restart.value), f"the write of {word} restarted the search")
    await bench.cycles_of(20)
    check(not int(dut.preset.value), f"the write of {word} opened the loop")
    word_div = int(dut.dut.word_handshake.word_div.value)
    check(word_div == plant_model.word_code(base), f"clk_div side holds {word_div:#x}, not the old word")
    readback = await bench.read(WORD)
    check(readback == plant_model.word_code(base), f"word reads {readback:#x} after the refused write")
    status = await bench.read(STATUS)
    check(status >> 16 & 1, f"status {status:#07x}: refused flag not set")
    trouble = await bench.hold(HOLD_US)
    check(trouble is None, f"{trouble} after the refused write")
    check(int(dut.band.value) == band_before, f"band {band_before} to {int(dut.band.value)}")
    check(bench.window_ok(), f"vtune {bench.plant.vtune:.3f} V outside the window")
    status = await bench.read(STATUS)
    check(status >> 16 & 1, f"status {status:#07x}: refused flag did not stay set")
    await bench.write(CONTROL, 0x401)
    status = await bench.read(STATUS)
    check(not status >> 16 & 1, f"status {status:#07x}: refused flag not cleared by its control bit")
    check(int(dut.locked.value), "clearing the refused flag dropped lock")
    result.update(band_after=int(dut.band.value), vtune_after_v=round(bench.plant.vtune, 4))
    return result

async def word_walk(bench, start, step, writes, gap_us):
    """Small writes that walk away from the searched word: once the walk is 0.05 from the word
    the last search was made for, the guard must search again, so the band follows the target."""
    result = await lock_at(bench, start)
    dut = bench.dut
    band_before = int(dut.band.value)

    def closed_loop():
        if int(dut.pump_en.value) and not int(dut.preset.value):
            check(not bench.plant.slipping, f"cycle slip in band {int(dut.band.value)}, vtune "
                                            f"{bench.plant.vtune:.3f} V, word {word:.2f}")
        check(not int(dut.loss.value), f"loss flagged at word {word:.2f}")
        check(not int(dut.range_error.value), f"range error at word {word:.2f}")

    # restart is high for the cycle after the write's edge
    restarts = []
    for k in range(1, writes + 1):
        word = round(start + k * step, 6)
        bench.plant.target_mhz = word * 100.0
        await bench.write(WORD, plant_model.word_code(word))
        if int(dut.dut.restart.value):
            restarts.append(k)
        closed_loop()
        if k < writes:
            for _ in range(int(gap_us * 100)):
                await bench.edge()
                closed_loop()
    check(restarts and restarts[0] <= 2, f"restarts at writes {restarts}: none by the second write")

    last_write = bench.cycles
    relock_us = None
    while bench.cycles - last_write < int(LOCK_LIMIT_US * 100):
        await bench.edge()
        closed_loop()
        if int(dut.locked.value):
            relock_us = (bench.cycles - last_write) / 100.0
            break
    check(relock_us is not None, f"no lock {LOCK_LIMIT_US} us after the last write, band {int(dut.band.value)}, "
                                 f"vtune {bench.plant.vtune:.3f} V")
    for _ in range(int(HOLD_US * 100)):
        await bench.edge()
        closed_loop()
        check(int(dut.locked.value), f"lock dropped at word {word:.2f}")
    check(bench.window_ok(), f"vtune {bench.plant.vtune:.3f} V outside the window after the walk")
    result.update(band_before=band_before, band_after=int(dut.band.value), restart_writes=restarts,
                  relock_us=relock_us, vtune_after_v=round(bench.plant.vtune, 4))
    return result

async def drift(bench, total_mhz, over_us):
    """The VCO slows as if warmed: vtune climbs to hi and the tracker must step a faster band."""
    result = await lock_at(bench, 20.0)
    dut = bench.dut
    band_before = int(dut.band.value)
    steps = int(over_us * 100)
    for k in range(steps):
        bench.plant.drift_mhz = -total_mhz * (k + 1) / steps
        await bench.edge()
        check(not int(dut.loss.value), f"loss of lock at {bench.plant.drift_mhz:.1f} MHz drift")
        check(not int(dut.range_error.value), "range error during the drift")
    trouble = await bench.hold(3 * HOLD_US)
    check(trouble is None, f"{trouble} after the drift")
    band_after = int(dut.band.value)
    check(band_after < band_before, f"band {band_before} to {band_after}: no step toward faster bands")
    check(bench.window_ok(), f"vtune {bench.plant.vtune:.3f} V outside the window after the drift")
    result.update(band_before=band_before, band_after=band_after)
    return result


async def drift_from_lock(bench, word, past_hi_v, rate_mhz_per_us):
    """The drift case sized from the search's own lock: the VCO slows by as much as would take
    vtune past hi by past_hi_v on the curve of the band that the search picked."""
    result = await lock_at(bench, word)
    dut = bench.dut
    check("range_error" not in result, f"range error at word {word} in band {result['band']}")
    band_before = int(dut.band.value)
    vtune_lock = bench.plant.vtune
    level = bench.thresholds.hi_set_v + past_hi_v
    total_mhz = plant_model.drift_to_level(bench.curves, band_before, bench.plant.target_mhz, level,
                                           bench.config["rails_v"][1])
    result.update(vtune_lock_v=round(vtune_lock, 4), level_v=round(level, 4), drift_mhz=round(total_mhz, 3),
                  drift_us=round(total_mhz / rate_mhz_per_us, 2))

    peak = {"vtune_v": vtune_lock, "hi_us": None, "step_us": None}
    start = bench.cycles

    def sized(message):
        return (f"{message} (lock in band {band_before} at {vtune_lock:.3f} V, drift {total_mhz:.1f} MHz, "
                f"peak vtune {peak['vtune_v']:.3f} V)")

    def watch():
        peak["vtune_v"] = max(peak["vtune_v"], bench.plant.vtune)
        if peak["hi_us"] is None and bench.plant.hi:
            peak["hi_us"] = (bench.cycles - start) / 100.0
        if peak["step_us"] is None and int(dut.band.value) != band_before:
            peak["step_us"] = (bench.cycles - start) / 100.0

    steps = int(math.ceil(total_mhz / rate_mhz_per_us * 100))
    for k in range(steps):
        bench.plant.drift_mhz = -total_mhz * (k + 1) / steps
        await bench.edge()
        watch()
        check(not int(dut.loss.value), sized(f"loss of lock at {bench.plant.drift_mhz:.1f} MHz drift, "
                                             f"vtune {bench.plant.vtune:.3f} V"))
        check(not int(dut.range_error.value), sized("range error during the drift"))
    trouble = await bench.hold(3 * HOLD_US, watch)
    result.update(peak_vtune_v=round(peak["vtune_v"], 4), hi_us=peak["hi_us"], step_us=peak["step_us"])
    check(trouble is None, sized(f"{trouble} after the drift"))
    band_after = int(dut.band.value)
    check(band_after < band_before, sized(f"band {band_before} to {band_after}: no step toward faster bands"))
    check(bench.window_ok(), sized(f"vtune {bench.plant.vtune:.3f} V outside the window after the drift"))
    result.update(band_before=band_before, band_after=band_after, vtune_after_v=round(bench.plant.vtune, 4))
    return result


async def loss_and_relock(bench):
    result = await lock_at(bench, 20.0)
    dut = bench.dut
    bench.plant.kick_ns = 8.0
    lost = await bench.wait_for("locked", 0, 2.0)
    check(lost is not None, "an 8 ns phase kick did not drop lock")
    check(int(dut.loss.value) == 1, "loss flag not set")
    relock = await bench.wait_for("locked", 1, LOCK_LIMIT_US)
    check(relock is not None, "no relock after the kick")
    check(int(dut.loss.value) == 1, "loss flag did not stay set")
    await bench.write(CONTROL, 0x201)
    await bench.cycles_of(2)
    check(int(dut.loss.value) == 0, "loss flag not cleared by its control bit")
    check(int(dut.locked.value) == 1, "clearing the loss flag dropped lock")
    return result


async def band_override(bench, word, band):
    """Firmware sets the band itself: no search, the override band held through CLOSE's hold."""
    t = bench.thresholds
    target = word * 100.0
    reach = bench.curves.vtune_for(band, target, t.lo_clear_v, t.hi_clear_v)
    check(reach is not None, f"band {band} does not make {target:.1f} MHz inside the window, "
                             "so the case's band does not suit this corner")

    await bench.start(word)
    dut = bench.dut
    control = 0x3 | (band << 4)
    await bench.write(CONTROL, control)
    readback = await bench.read(CONTROL)
    check(readback == control, f"control reads {readback:#x} after writing {control:#x}")

    # bias wait: reset band, loop open, no count window
    while int(dut.band.value) != band:
        await bench.edge()
        check(bench.cycles - bench.start_cycle < 400, f"band {int(dut.band.value)} 4 us after reset, "
                                                       f"not the override band {band}")
        check(int(dut.band.value) in (8, band), f"band {int(dut.band.value)} before the override")
        check(not int(dut.pump_en.value), "pump enabled before the override band was set")
        check(int(dut.count_clear.value), "a count window opened, so the search ran")
    override_cycle = bench.cycles

    # CLOSE's hold: the unit moves through the bypass with the pump gated
    while not int(dut.pump_en.value):
        check(int(dut.band.value) == band, f"band moved to {int(dut.band.value)} in the hold")
        check(not int(dut.slow.value), "slow raised in the hold")
        check(int(dut.preset.value), "preset released in the hold")
        check(int(dut.count_clear.value), "a count window opened, so the search ran")
        await bench.edge()
        check(bench.cycles - override_cycle <= 100, "pump still gated 1 us after the override")
    hold = bench.cycles - override_cycle
    check(hold == 40, f"pump enabled {hold} cycles after the override band, not 40")
    check(int(dut.slow.value) and not int(dut.preset.value), "slow and the preset did not change with the pump")

    def closed(locked):
        check(not bench.plant.slipping, f"cycle slip {(bench.cycles - override_cycle - hold) / 100:.2f} us "
                                        f"after the loop closed, vtune {bench.plant.vtune:.3f} V")
        check(int(dut.band.value) == band, f"band moved to {int(dut.band.value)} after the loop closed")
        check(not int(dut.loss.value), "loss flagged")
        check(not int(dut.range_error.value), f"range error in band {band}, which reaches the target")
        if locked:
            check(int(dut.locked.value), "lock dropped")

    # loop closed: lock in the override band
    lock_us = None
    while bench.cycles - bench.start_cycle < int(LOCK_LIMIT_US * 100):
        await bench.edge()
        closed(False)
        if int(dut.locked.value):
            lock_us = (bench.cycles - bench.start_cycle) / 100.0
            break
    check(lock_us is not None, f"no lock in {LOCK_LIMIT_US} us, vtune {bench.plant.vtune:.3f} V")

    # held past CLOSE's range check and into the tracker
    while int(dut.dut.state_code.value) != 7:
        await bench.edge()
        closed(True)
        check(bench.cycles - override_cycle <= 700, "no tracking 7 us after the override")
    for _ in range(int(HOLD_US * 100)):
        await bench.edge()
        closed(True)
    check(bench.window_ok(), f"vtune {bench.plant.vtune:.3f} V outside the window")
    status = await bench.read(STATUS)
    check(status & 0xfc == 0xe4, f"status {status:#06x}: want locked and tracking, no loss or range error")
    return {"band": band, "lock_us": lock_us, "hold_cycles": hold, "vtune_v": round(bench.plant.vtune, 4),
            "curve_vtune_v": round(reach, 4)}


RESET_VALUES = {"bias_en": 0, "pump_en": 0, "preset": 1, "count_clear": 1, "band": 8, "slow": 0,
                "p": 4, "locked": 0, "loss": 0, "range_error": 0}


async def reset_in_search(bench):
    await bench.start(20.0)
    dut = bench.dut
    await bench.cycles_of(200 + 40 + 64)
    check(int(dut.count_clear.value) == 0, "not counting at the reset point")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    for name, value in RESET_VALUES.items():
        check(int(getattr(dut, name).value) == value, f"{name} is {getattr(dut, name).value} in reset")
    await bench.cycles_of(10)
    dut.rst_n.value = 1
    bench.start_cycle = bench.cycles
    time_us = await bench.wait_for("locked", 1, LOCK_LIMIT_US)
    check(time_us is not None, "no lock after the reset")
    return {"band": int(dut.band.value), "lock_us": time_us}


def case_table(config):
    corner = config["corner"]
    cases = {f"lock_{w:g}_{corner}": (lock_at, (w,)) for w in config["words"]}
    if config.get("full"):
        cases.update({
            f"outside_above_{corner}": (outside_every_band, (config["outside_above_word"],)),
            f"end_band0_{corner}": (end_band, (0,)),
            f"end_band15_{corner}": (end_band, (15,)),
            f"word_step_small_{corner}": (word_step, (0.04, False)),
            f"word_step_large_{corner}": (word_step, (0.06, True)),
            f"word_walk_{corner}": (word_walk, (19.6, 0.04, 7, 5.0)),
            f"word_refused_{corner}": (word_refused, (18.9,)),
            f"drift_{corner}": (drift, (config["drift_mhz"], config["drift_us"])),
            f"loss_relock_{corner}": (loss_and_relock, ()),
            f"reset_in_search_{corner}": (reset_in_search, ()),
            f"band_override_{corner}": (band_override, (config["override_word"], config["override_band"])),
        })
    cases[f"drift_from_lock_{corner}"] = (drift_from_lock, (20.0, config["drift_past_hi_v"],
                                                             config["drift_mhz"] / config["drift_us"]))
    if config.get("outside_below_word"):
        cases[f"outside_below_{corner}"] = (outside_every_band, (config["outside_below_word"],))
    chosen = config.get("only")
    return {name: entry for name, entry in cases.items() if not chosen or name in chosen}


def preset_starts(bench):
    """The restarts from lock and the joins of a measured path in the case's last plant."""
    model = bench.plant
    if model is None:
        return {}
    return {"lock_starts_v": list(model.lock_starts), "joins": [list(join) for join in model.joins],
            "count_starts": bench.count_starts}


@cocotb.test()
async def cases(dut):
    config = load_config()
    bench = Bench(dut, config)
    cocotb.start_soon(bench.loop())
    results = {}
    for name, (function, args) in case_table(config).items():
        try:
            figures = await function(bench, *args)
            results[name] = {"pass": True, **figures, **preset_starts(bench)}
        except CaseFailure as error:
            results[name] = {"pass": False, "reason": str(error), **preset_starts(bench)}
        except Exception as error:
            results[name] = {"pass": False, "reason": f"{type(error).__name__}: {error}",
                             "trace": traceback.format_exc(limit=4), **preset_starts(bench)}
        bench.running = False
        dut._log.info("%s: %s", name, results[name])
        Path(config["results"]).write_text(json.dumps(results, indent=1))
