# VCO tuning: the count's wander and step tail

## What we saw

At a fixed vtune the tuning bench's count wandered by about 1 MHz between 8 and 50 ns, a
vtune step left a tail of 0.3 to 0.6 MHz past 42 ns, and at 2.4 V the frequency jumped by
about 2 MHz some 24 to 56 ns into the level (doc/notes/bench-time-vco-divider.md).

## Cause

The tail transistor XQtail (Nx=8, m=5) in vco_core has its base straight on the mirror line
nmirror. That node is held only by the emitter of XQhelp (Nx=1, a few tens of µA) and the
50 k of XRhelp. The tail node swings about 220 mV peak to peak at twice the tank frequency,
and the tail device's junction capacitances couple it onto nmirror, which then carries a
ripple of 345 mV peak to peak at 2.4 V and 320 mV at 1.2 V. The helper follower pulls up
hard and down only through 50 k, so it rectifies the ripple, and the mean of nmirror is no
longer fixed by the mirror. Its mean over one cycle jumped from 1.17 to 1.26 V within a few
cycles at 2.4 V, and the tail current's ripple moved with it.

The pair answers by settling into states where its two halves conduct unequally (the base
means differ by up to 5 mV a cycle, and the two transistors' self-heating nodes by up to
0.9 K), and by flipping between those states every few tens of ns. Each flip moves the
frequency by about 2 MHz for 5 to 15 ns, which is the 2.4 V jump. At 1.2 V the same
mechanism gives a steady scatter instead of distinct jumps. With self-heating off in every
npn13G2 the 2.4 V run flipped once in 200 ns instead of three times, so the heating helps
but is not needed, and neither the solver's tolerances nor its time step cause the wander.

## How it was found

Every run below is the level deck that `PYTHONPATH=model python3 -m convclock.measure.vco
--corner tt --band 8 --temp 27 --jobs 2 --out build/trace/b8` writes (bench/vco_tune.sp,
schematic, tt, 27 C, band 8), held for 200 ns from the operating point instead of 20 ns,
with the candidate nodes written out. The frequency is counted in 5 ns windows, and node
means are taken over the whole cycles inside each window. The spread is over the windows
from 40 to 200 ns.

| run | change to the core or the deck | 1.2 V, std / peak to peak (MHz) | 2.4 V, std / peak to peak (MHz) |
|---|---|---|---|
| as drawn | none | 0.30 / 1.28 | 0.64 / 2.73 |
| pair without self-heating | selft=0 on XQa and XQb | 0.39 / 1.52 | 0.66 / 2.55 |
| no self-heating | selft=0 on every npn13G2 of the core and buffer | 0.36 / 1.81 | 0.44 / 2.18 |
| tight tolerances | reltol=1e-5, vntol=1e-8, abstol=1e-14 (steps of 2.7 to 7.3 ps) | 0.39 / 1.65 | 0.60 / 2.59 |
| bypass only | ideal 5 pF from nmirror to vss | 0.19 / 0.47 | 0.21 / 0.52 |
| tail base filter | XQtail's base fed from nmirror through an ideal 2 k, with 5 pF to vss | 0.011 / 0.039 | 0.010 / 0.042 |
| tail base filter, kit devices | the same as rppd w=0.5u l=3.9u and cap_cmim w=57.7u l=57.7u | | 0.009 / 0.046 |

The other slow nodes stayed quiet in the runs as drawn. Over 60 to 200 ns the window means
of the ladder taps, vvar and vbase moved by less than 0.13 mV, and those of the varactor
gates, chan4p and the bank's bleed nodes by less than 0.9 mV, all together with the tank's
own mean. The window means of nmirror moved by 11 to 12 mV, and during the flip at 67 to
79 ns of the 2.4 V run its mean over one cycle went from 1.17 to 1.26 V. The pair's
self-heating nodes have a time constant of only 5.2 ns (rth 3260 K/W and cth 1.6 pJ/K at
Nx=4 in the kit's model).

A bypass capacitor alone is not the fix. It takes the ripple down to 28 mV, but the
beta-helper loop then rings with a period of about 10 ns, and nmirror's mean swings by
30 mV from one window to the next. The series resistor keeps that capacitance out of the
helper's loop. With it the ripple is 0.9 mV on nmirror and 2.6 mV on the tail base, the two
halves of the pair stay within 0.01 K of each other, and the count is flat to 0.05 MHz.

Note that the fixed 10 ps step reads every frequency about 2.5 MHz (0.13 %) low at 2 GHz,
which is the trapezoidal rule's phase error at 50 steps a cycle (1986.6 MHz against
1989.1 MHz with 2.7 ps steps at 2.4 V). The offset is the same at every level, so it is not
part of the wander and barely moves Kvco, but it does move the band ends.

## Step tail

A step from 2.0 to 2.4 V at 20 ns through the bench's 5 k, held to 170 ns, shows what is left
once the tail base is filtered. The count settles with a single time constant of about 9 ns.
It is 0.70 MHz short 22 ns after the step, 0.23 MHz at 32 ns, 0.08 MHz at 42 ns and within
0.04 MHz from 52 ns on. The top slice's channel nodes follow the same time constant, because
they take their level from vdd through the 10 k of XRg4p and XRg4n: chan4p rises 50 mV with
the step and is 12 mV high at 22 ns and 1.4 mV high at 42 ns. Through the PMOS gate it also
drags vtune itself, which is still 3 mV short 22 ns after the step.

The ladder taps rise 1.5 to 1.8 mV at the step and relax over more than 100 ns, but with the
taps held by ideal sources at their settled levels the count followed the same curve within
0.015 MHz, so the ladder is not the tail.
A 1 k feed for the top slice (XRg4p and XRg4n at l=1.95u) settles chan4p within 5 ns, but it
lowers the 2.4 V frequency by 3.7 MHz and the tank swing by 4 %, so we do not propose it.

Without the filter the same step carries the wander on top of this (1986.2 to 1986.8 MHz
from 60 to 170 ns), which a staircase reads as a tail past 42 ns. The 150 ns staircase at
-40 C, band 0 was not rerun.

## Fix proposed

In cells/vco_core.spice, move XQtail's base from nmirror to a new node tailbase, and add:

| element | nodes | value |
|---|---|---|
| XRtailf | nmirror tailbase vss | rppd w=0.5u l=3.9u, about 2 k |
| XCtailf | tailbase vss | cap_cmim w=57.7u l=57.7u, about 5 pF |

The filter's corner is near 16 MHz, which is far below the 4 GHz ripple and far above
anything the loop asks of the bias. The tail's base current drops 4.5 mV across the resistor.

The fix costs swing, because the ripple on nmirror had been boosting the tail current in
step with the tank. In the 200 ns runs the core current fell from 3.89 to 3.84 mA and the
tank swing (one side, peak to peak, over the last 12 ns) from 0.500 to 0.457 V at 2.4 V and
from 0.474 to 0.427 V at 1.2 V. The pair's peak Vce fell from 1.525 to 1.512 V, and the
frequency rose by 0.1 MHz at 2.4 V and 0.6 MHz at 1.2 V. Before the cell is changed the VCO
sweep, the divider bench at the new least swing and the noise bench must be rerun at every
corner. If the prescaler needs the swing back, the tail current has to rise; that was not
tried. cml_buf has the same mirror, and its tail base ripple has not been looked at.

With the fix the level runs' 8 to 20 ns count reads 0.13 MHz (1.2 V) and 0.21 MHz (2.4 V)
above the count over 26 to 50 ns, which is the thermal and chan4p settling after the kick.

## In the product

cells/vco_core.spice now feeds XQtail's base through XRtailf (2 k) and XCtailf (5 pF). The
tuning decks give the new node a nodeset, because at 125 C the operating point failed without
it.
