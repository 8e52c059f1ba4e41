# Drift ramps with the reset wait, and a drift case from the search's own lock

After each bank step the tracker ignores both comparators for bank_wait plus its own
SETTLE_CYCLES. Neither the sequencer nor a bench writes bank_wait, so out of reset the IP waits
16384 + 100 = 16484 reference cycles (164.8 µs). The drift model used to take the longest
measured gate swing, rounded up, as the wait, which is what we would program but not what the
logic does unless its user writes the register. The model now reads the reset value from
rtl/regs.sv and the settle cycles from rtl/tracker.sv, and stops with an error when the reset
line can't be read or the value does not fit the tracker's counters.

## Drift rows with the reset wait

We ran `env PYTHONPATH=model .venv/bin/python -m convclock.drift drift --corner C --rate 5
--fitted build/blocks/C/fitted.json` at tt, ss and ff on the fitted parameters of the CI build
in this worktree (model on schematic blocks), once at 64da989 with the old wait and once at
2c86d74 with the reset wait. Each run took 13 to 15 s.

| corner | wait before (cycles) | hold-off now (cycles) | longest gate swing (cycles) | margin (cycles) | margin (of the swing) |
|---|---|---|---|---|---|
| tt | 5999 | 16484 | 5999 (60.0 µs) | 10485 | 1.75 |
| ss | 8153 | 16484 | 8153 (81.5 µs) | 8331 | 1.02 |
| ff | 4096 | 16484 | 4096 (41.0 µs) | 12388 | 3.02 |

| corner | drift_phase_error before (ns) | after (ns) | drift_cycle_slips before | after |
|---|---|---|---|---|
| tt | 1.160 | 1.160 | 0 | 0 |
| ss | 1.089 | 1.089 | 0 | 0 |
| ff | 1.482 | 1.482 | 0 | 0 |

Both rows are met with the reset wait (limits 2.5 ns and 0 slips), and no figure moved. Every
ramp takes at most one bank step (the two from the comparators' levels take one each, the two
from the words' own locks none), and the wait only matters for a second step. The ramps print
the wait, the swing and the margin on the line that starts with `# drift bank_wait`.

## Drift case from the lock

Case drift_tt drifts 30 MHz whatever the lock point. The new case drift_from_lock locks word
20.0, reads the band the search picked and vtune there, and sizes the drift so that the band's
own curve (the plant's, out to the pump's top rail) would need hi_set + 0.2 V. It drifts at the
drift case's 0.75 MHz/µs and then checks what drift_tt checks. It runs at tt, ss and ff, while
the rest of the full case list runs at tt alone. drift_tt is unchanged.

We ran `nice -n 10 env PYTHONPATH=model .venv/bin/python -m convclock.logicbench --jobs 2` at
3a054ff (schematic plant, the logic's RTL in Icarus), 602 s wall and 925 CPU-s. The flow that
`make logic` runs after it was not run. All 30 cases passed except end_band15_tt, the listed
miss. drift_tt passed (band 7 to 6).

| corner | band at lock | vtune at lock (V) | drift (MHz) | over (µs) | peak vtune (V) | band after | vtune after (V) |
|---|---|---|---|---|---|---|---|
| tt | 7 | 1.854 | 18.12 | 24.2 | 2.491 | 6 | 1.866 |
| ss | 3 | 1.918 | 14.14 | 18.9 | 2.433 | 2 | 1.780 |
| ff | 12 | 1.863 | 17.97 | 24.0 | 2.550 | 11 | 1.880 |

In the same run lock_20_ff picked band 11 (1.191 V) at ff, so which side of the near tie the
search takes at word 20.0 changes from case to case. To see the other side of each tie we also ran the case with the band
override in place of the search, on the same run's analog figures, in a scratch copy of the
cases that was not committed.

| corner | band (override) | vtune at lock (V) | drift (MHz) | peak vtune (V) | band after | vtune after (V) |
|---|---|---|---|---|---|---|
| tt | 6 | 1.157 | 38.79 | 2.488 | 5 | 1.862 |
| ss | 2 | 1.119 | 36.79 | 2.432 | 1 | 1.772 |
| ff | 11 | 1.191 | 36.39 | 2.548 | 10 | 1.879 |

## A step soon after lock

In one of those scratch runs we overrode ss to band 4, which makes 2000 MHz only above the
window. The tracker stepped to band 3 during the hold after lock, and the drift that followed
took vtune to 2.611 V with no second step, because the tracker was still in its 164.8 µs
hold-off. At word 20.0 the search picks band 2 or 3 at ss, so no case covers this, but a
band override near a window edge followed by fast drift would meet the same blind spell.
