# Pump charge against up-pulse width

## What failed

The first loop's pump bench drove isolated pulses from 1.2 V sources into the level
shifters. It gave the charge of 2.24 ns for a 2 ns up pulse and of 0.65 ns for a 0.3 ns
pulse, so the charge bent by about 0.1 ns somewhere below 2 ns. In lock the up pulse spans
the reset plus the bleed offset plus the modulator's divider phase swing, which at the
first loop's 0.76 ns reset (tt) reached down to about 1.4 ns. A bend there folds the
modulator's shaped noise, which is what the one-sided pump is meant to avoid.

## How we measure it now

bench/pump_charge.sp drives the pump the way the loop does: ref and div go through 100 ohm
sources into the detector, and its up and dn go through both level shifters to the pump,
with the bias block running and the bleed on. The output is held at 1.6 V. div runs with a
period of 10.05 ns, so its lag grows by 50 ps every cycle, and 72 cycles take the up pulse
from the reset width to 3.35 ns above it. Each cycle's net charge, bleed included, is
integrated over its own 10 ns window (the first four cycles are left out).

The up width at which the net charge crosses zero is the lock point. The lock range adds
the modulator's divider phase swing to it, which is the running sum of (n - N) VCO periods
about its mean, worst of words 19.5, 19.6, 20.0, 20.25 and 20.5 (-0.92 to +0.92 ns, at
19.6). Over that range we fit a straight line and take the worst miss as an equivalent
width. The bend is the widest pulse whose charge misses the line through the upper half of
the lock range (lock point to the top of the range, and at least to 3.6 ns) by more than
10 ps.

`convclock.measure.pump.charge_measure(setup, folder)` runs the deck and returns these
figures and the curve itself (up width in s, net charge a cycle in C) for the model.

## Cause

Two things set the shape. The up current settles during each pulse, because the switched
source kicks its gate line and the source node recharges, so a short pulse carries a
little less than its share. That gives a smooth bow that grows toward short pulses, not a
sharp bend. The old bench also drove pulses shorter than the detector can ever make: through
the detector the up pulse is never shorter than the reset, because dn runs alongside it for
the whole reset.

## Fix

The wire loads added to the detector (3 to 5 fF on every internal node) slowed its reset
delay, and the reset grew from 0.76 to 1.18 ns at tt (0.83 ns at ff, 1.76 ns at ss). That
lifts the whole lock range by the same amount, away from the short pulses where the bow
grows. We kept the longer reset and changed nothing at the pump's switch node. The results
below are schematic, from bench/pump_charge.sp.

| figure | tt before (0.76 ns reset) | tt | ss | ff |
|---|---|---|---|---|
| reset at the detector (ns) | 0.76 | 1.18 | 1.76 | 0.83 |
| up pulse at lock (ns) | 2.46 | 2.84 | 3.43 | 2.49 |
| lock range of the up pulse (ns) | 1.54 to 3.38 | 1.92 to 3.76 | 2.51 to 4.35 | 1.57 to 3.41 |
| worst miss of a straight line over the lock range (ps) | 2.1 | 2.1 | 0.8 | 2.9 |
| worst miss of a straight line, 1.2 ns (or the reset) to 3.6 ns (ps) | 3.5 | 3.0 | 16.7 | 4.8 |
| widest pulse missing the upper line by 10 ps (ns) | 1.36 | 1.21 | 1.78 | 1.63 |
| lock range clear of it (ps) | 180 | 707 | 731 | -58 |
| charge slope over the lock range (uA) | 501 | 502 | 449 | 564 |
| CPU time (s) | 393 | not recorded | 366 | 351 |

At tt and ss the lock range stays clear of the bow. At ff the bottom 58 ps of the lock
range lie where the bow has grown past 10 ps against the upper line. The line fitted over
the lock range itself still holds every point within 2.9 ps, against the 100 ps that the
first loop's bench suggested. A wider margin at ff needs either a longer reset at ff, which
makes ss longer still (the reset spreads 2.1 to 1 over corners), or a smaller source node at
the up switch; neither was tried. The bow was later flattened with a larger cap on pu,
which clears the range at ff as well (note on the pump charge bend at ff).

The longer reset keeps both pump sources on for longer each cycle. At tt the up and down
pulses now add to 4.0 ns a cycle against 3.2 ns before, so the pump's noise share rises by
about 1 dB.
