# Pump charge bend at ff

## What failed

At ff the bottom of the up pulse's lock range reached into the bow of the charge at short
pulses. The charge missed its upper line by 10 ps at 1.629 ns, while the lock range started
at 1.568 ns, so the range cleared the bend by -62 ps (bench/pump_charge.sp, schematic, 129 s
of CPU). tt and ss cleared it by about 700 ps.

## Cause

When the up switch closes, xp9 forms its channel and kicks pu. pu carried 8 pF (xc2), and
the 100 uA diode xp7 restores it over tens of ns, so the up current creeps up through each
pulse. The charge then bends upward as a square of the width at short pulses. A larger
cap on pu makes the kick smaller and slows its recovery, and both flatten the bow.

## Attempts

All runs are bench/pump_charge.sp at ff through `charge_measure` on a copy of the cell
(schematic, 129 to 149 s of CPU each).

| attempt | lock point (ns) | lock range bottom (ns) | bend (ns) | clear (ps) | line miss over the range (ps) |
|---|---|---|---|---|---|
| cell before the change | 2.488 | 1.568 | 1.629 | -62 | 2.9 |
| 1. xc1 at 16 pF | 2.623 | 1.702 | 1.730 | -28 | 3.0 |
| 2. down release fix alone (85 fF from ib to dnd) | 2.697 | 1.776 | 1.780 | -4 | 3.0 |
| 3. xc2 at 16 pF alone | 2.443 | 1.523 | none | 656 | 1.3 |
| 2 and xc2 at 12 pF | 2.663 | 1.742 | 1.479 | 263 | 2.1 |
| 2 and xc2 at 16 pF | 2.645 | 1.725 | none | 858 | 1.5 |

"none" means no pulse in the sweep (down to the 0.83 ns reset) misses the line by 10 ps.

The fixes on the down side (attempts 1 and 2) take the sag out of the down current, so a
cycle's down charge grows and the lock point moves up by 135 to 210 ps. The bend moves up
with it, because the upper line now starts higher, so the range still does not clear it.
The bow itself only shrinks with more capacitance on pu (attempt 3).

## Fix

xc2 is now 12 pF (90 um square), together with the down release fix (see the note on the
pump down current after a gate release). 12 pF leaves a 254 ps margin at ff, and 16 pF
would cost another 2,700 um2 for a margin that the row does not need.

## Measurement

With the larger down charge the lock point at ss moved to 3.65 ns, above the 3.6 ns where
the upper line used to end, so `charge_figures` failed with fewer than three points to fit.
The upper line now runs from the lock point to the top of the lock range, and at least to
3.6 ns. Ending it at the top of the range alone would have moved the old cell's ff figure
from -62 to +39 ps, so the 3.6 ns floor stays. The tests cover a lock point above 3.6 ns.

## Results

bench/pump_charge.sp through `charge_measure` on the committed cell, schematic.

| figure | tt | ss | ff |
|---|---|---|---|
| reset at the detector (ns) | 1.181 | 1.763 | 0.829 |
| up pulse at lock (ns) | 3.035 | 3.647 | 2.654 |
| lock range of the up pulse (ns) | 2.114 to 3.953 | 2.726 to 4.565 | 1.734 to 3.572 |
| widest pulse missing the upper line by 10 ps (ns) | 1.210 (none) | 1.840 | 1.479 |
| lock range clear of it (ps) | 904 | 886 | 254 |
| worst miss of a straight line over the lock range (ps) | 1.4 | 0.6 | 2.0 |
| charge slope over the lock range (uA) | 505 | 450 | 568 |
| CPU (s) | 180 | 200 | 174 |

The whole blocks bench at ff (`signoff sim signoff/convclock.toml blocks --corner ff -j 3`,
schematic, 2204 s of CPU) gave the same pump_bend_clear_ps of 254 ps and met every row of
that corner. Against the last signoff run the reference spur moved from -60.6 to -60.9 dBc,
the jitter from 904.4 to 904.1 fs and the fractional spur from -68.0 to -69.9 dBc. At tt
(2702 s of CPU) it gave 904 ps and met every row, with the reference spur at -63.6 dBc
(-63.4 before), the jitter at 882.7 fs (883.5) and the fractional spur at -70.4 dBc (-69.6).
The blocks bench was not rerun at ss.

Before the change the up pulse at lock was 2.84, 3.43 and 2.49 ns. Note that the noise
estimate takes the up pulse from the DC offset and the reset, so it does not see the extra
0.16 to 0.2 ns of up pulse a cycle, which adds about 0.3 dB to the up source's share.
