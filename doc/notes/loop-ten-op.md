# Ten cycles: starting in lock

The ten reference cycles on transistors alone (bench/loop_full.sp) start in lock. The whole
loop still has no operating point in ngspice, so the run starts from power-up at 10 ps steps,
but three things in the bench's stimulus make that start short and put the loop at its
locked phase when the reference begins.

| part | what it does | from |
|---|---|---|
| bias clamps | vbp, vbn and vg of the bias cell, ib_cp and the pump's pu are pulled through 100 ohm to their settled values, scaled with the supply as it ramps, and let go at 30 ns | bench/loop_warm.sp at the same corner: the detector alone, pump output held at the locked vtune, 1.2 us at up to 0.3 ns steps, about 20 s of CPU |
| hold | cpout is held at the locked vtune through 10 ohm until 6 ns after the captured divider edge, so the filter stays where the `.ic` put it while the divider runs against a held reference | the fit's vtune_lock |
| captured reference | the first rising divider edge after 80 ns fixes the reference's phase. A 2 ns flush pulse 2 ns later clears the dn that the divider's earlier edges latched, and the regular edges follow at one period less the bleed offset after the captured edge | the pump bench's offset_ns |

The reference then steps twice: its fourth regular edge comes 2.4 ns early (the divider is
late, so vtune must rise and the VCO period shrink), and its eleventh 4.8 ns late (the
divider is early, so both turn round). `sign_check` in model/convclock/measure/loop.py judges
each step against the offset over the six cycles after it, and sign_ok needs both. The
reference is a B source of tanh edges (15 ps) behind the bench's 50 ohm, so it stays an
independent 100 MHz clock once placed.

Without the clamps the bias takes 0.4 to 0.9 us to settle (vbp within 5 mV by 0.89 us at ss),
and the old run judged its cycles while vbp was still 20 mV (tt) to 100 mV (ss) away from
its end. That start also gave power figures 3 to 10 mW too low.

## Results

The runs below were made outside CI with the fit and pump figures of the last signoff run
before this change, one corner at a time (schematic, all transistors; before the up switch was
gated at its driver, which the run does not use).

| figure | tt | ss | ff |
|---|---|---|---|
| every divider period holds its modulus | 1 | 1 | 1 |
| first step: deviation (ns), vtune over six cycles (mV), VCO period (fs) | +1.94, +479, -2179 | +1.93, +426, -1310 | +1.90, +496, -1648 |
| second step: deviation (ns), vtune (mV), VCO period (fs) | -3.55, -973, +5250 | -3.47, -852, +3620 | -3.62, -1081, +6233 |
| sign_ok | 1 | 1 | 1 |
| phase error at the first regular edge (ns, offset 1.59) | 1.20 | 1.20 | 1.18 |
| power from both supplies (mW) | 42.3 | 45.9 | 43.4 |
| time points, analysis CPU (s) | 27783, 1922 | 27730, 1855 | 28279, 1990 |
| the old start: CPU (s) | 3762 | 3379 | 4094 |

The signoff run that followed, with the up switch gated at its driver, gave count_ok and
sign_ok 1 at every corner, deviations of +1.90 to +1.95 ns and -3.44 to -3.59 ns, vtune moves
of +432 to +497 mV and -844 to -1073 mV, and 1733 to 2161 s of CPU (README).

A first version of the capture was level-sensitive: it fired at the arm time whenever div
was still high from an edge just before it, so at ff the reference was placed 2.1 ns off the
offset (first phase error -0.5 ns). The capture now arms only once div is low after 80 ns and
fires on the next rising edge.

The vtune moves are large because the proportional path gives Icp R1 times the phase change
over the period, about 4 V x 2.4 ns / 10 ns, before the later sections of the filter smooth it.
The run is about half as long as before (276 ns against 570 ns) at the same 10 ps steps.

The old power figures (39.1, 36.0 and 42.1 mW) were read while the bias was still settling, so
they were low. The up side's lag after a gate release is gone as well, since the up switch is
gated at its driver (doc/notes/pump-up-release.md), but the ten cycles do not gate the pump.

## Why the old start gave the wrong sign

The old run held the reference low until 0.45 us, and two things happened before then. The
divider starts by itself once the bias is up, while the reference is still held low, so its
first edge latches dn high until the first reference edge. And the pump's up side comes up well after its bleed and down side.

In the signoff run at ff the divider's first edge came at 297 ns, so dn was high for 150 ns
and vtune fell from 1.33 V to 0.05 V before the loop closed. The VCO then sat at the bottom of
its tuning curve (its period stayed at 512.8 ps over the ten cycles) and the divider 4.07 ns
ahead of its offset, and vtune crept up 42 mV instead of falling. At ss dn was high from 385
to 452 ns, and the up side was not yet up, so vtune fell 404 mV although the divider was 0.40
ns late. At tt the run happened to start 1.01 ns late with the up side just up, and passed.

The bias starts late by design (its start-up pull-up is weak, bench/bias.sp), and ib_bleed
follows it within a few nanoseconds because that node carries only its wire load. The down
mirror follows ib, which xc1 (4 pF) holds and ib_cp charges. The up source needs ib and then
pu. At power-up xc2 (8 pF from vdd) lifts pu to vdd with the supply, and xn12 then pulls it
down with about twice ib, so pu only starts to move once ib is well up and takes
0.9 V x 8 pF / 90 uA, about 80 ns, after that. The bench's own supply ramp (2 ns) and enable
(static from zero) are not the cause.

Power-up of the whole loop at 0.3 ns steps (reference held low, tank damped, divider left
out, as described under attempts), read from ib_cp and pu:

| corner | ib_cp 10 % | ib_cp 90 % | pu starts to fall | pu at 90 % of its swing | pu swing |
|---|---|---|---|---|---|
| ss | 380 ns | 511 ns | 467 ns | 625 ns | 3.02 to 2.03 V |
| tt | 295 ns | 374 ns | 359 ns | 453 ns | 3.19 to 2.23 V |
| ff | 221 ns | 276 ns | 269 ns | 333 ns | 3.34 to 2.44 V |

With the reference held low, vtune falls by 0.6 V over that time at every corner, which is
the bleed (72 to 89 uA) through R1 (8.9 kohm at ss) with no up current against it. In the
settling run at tt the same shows up between 0.30 and 0.44 us as a fall of vtune from 1.41 to
0.53 V, and it recovers once pu has settled.

A short deck of the bias, the shifters and the pump with its output held at 1.5 V
(supplies ramped, detector idle, 0.3 ns steps, 18 s of CPU at ss) gives the same: the net
output current is the bleed alone (66 to 77 uA) from 0.43 us, and pu reaches 2.09 V only at
0.65 us. The old ten-cycle run closes its loop at 0.45 us, inside this window at ss, and the
settling run's dip at tt ends at about 0.5 us.

The same lag follows a release of the gate, because xp8 holds pu at vdd while the pump is
gated. The deck above with the gate high until 1.2 us, then released with up held high
(about 25 s of CPU each):

| corner | up current, 10 % | up current, 90 % | up current |
|---|---|---|---|
| ss | 67 ns | 178 ns | 457 uA |
| tt | 60 ns | 130 ns | 518 uA |
| ff | 51 ns | 98 ns | 556 uA |

The down switch and the bleed respond at once, so for about 100 to 180 ns after the
sequencer closes the loop the pump can only sink. That is a property of the cell (cells/cp.spice),
not of the bench.

## Attempts to start in lock

| attempt | result | CPU |
|---|---|---|
| operating point of the whole loop, supplies at full value, filter by `.ic` (tt) | no convergence: gmin and source stepping and the transient operating point fail at the bandgap npn after the VBIC self-heating function is handed a NaN; the split of the detector is in the next section | |
| the same with `optran` | fails the same way | |
| the old start, loop closed at 0.45 us (last CI) | sign_ok 1 at tt, 0 at ss and ff; count_ok 1 everywhere | 3935 s tt, 3540 s ss, 4325 s ff |
| operating point at ss with the detector held idle by `.ic` as bench/pump_lock.sp does, filter by `.ic` | NaN in the first iteration, then gmin and source stepping and the transient operating point fail | 520 s |
| power-up at 1 ns steps, to hand its end to a 10 ps run | timestep too small at 74 ns (ss) at the npn pair of the divider's CML-to-CMOS stage | 105 s |
| the same with the tank damped by 10 ohm so that nothing oscillates | the same at 74 ns | |
| damped, gear, 1 ns steps | 42 ns in 87 s, slower than trap, stopped | |
| damped, gear, 2 ns steps, loose tolerances | timestep too small at 2.2 ns, same npn | 55 s |
| damped, trap, 0.3 ns steps | timestep too small at 267 ns (ss) as the bias starts, same npn | 318 s |
| damped, 0.3 ns, `rshunt=1e9` | the same at 264 ns | |
| damped, 0.3 ns, 1 Mohm on that pair's tail | the same at 382 ns (ss), 176 ns (tt) and 113 ns (ff) | 513 s at ss |
| damped, 0.3 ns, the divider left out of the power-up run | runs through at every corner; ib_cp and pu settled by 0.7 us at ss | 0.6 us: 122 s ss, 146 s tt, 140 s ff; 1 us: 246 s ss, 286 s tt, 282 s ff |
| a 10 ps run from every node of that power-up (`wrnodev`, `.ic`, `uic`), supplies held | timestep too small at the first time point, bandgap npn, at ss, tt and ff | 15 to 29 s |
| the same without the VBIC thermal and substrate nodes, without the bandgap nodes, with the divider left out again, with only the detector's nodes, with only the oscillator's nodes, with only the top level's nodes, with the supplies ramped, without the npn collectors | the same failure every time | about 15 s each |
| the same with the supplies alone set | the same failure; with only the filter and the detector set it passes the first time point and fails at 12.5 fs at the prescaler, which starts from zero under full supplies | |
| that state held by `.ic` without `uic`, so that only the devices' inner nodes are solved | dynamic gmin stepping fails, true gmin stepping still running after 8 min, stopped | over 480 s |
| the bias alone, restored from its nodes of the same state | ib_cp jumps to 8.3 V in the first step and the run stops | |

`wrnodev` writes the circuit's nodes but not the inner nodes of the PSP and VBIC models or the
coil's currents, and a restart from those nodes puts terminal voltages across inner nodes at
zero. That is the likely cause of the NaN at the first time point. ngspice 45 has no `wric`,
and a `stop` between runs prints "doAnalyses: pause requested", which the run checks take for
a failure, so a state cannot be handed over inside one run either.

## Splitting the detector

We split the detector and ran `op` on each part at tt:

| circuit | result |
|---|---|
| bias alone, en high | converges by dynamic gmin stepping |
| bias and the en shifter | converges |
| bias and pump, pump output held at 1.6 V | converges |
| bias and PFD | converges |
| bias and the up and down shifters, inputs from sources | converges |
| PFD with the up and down shifters, no bias | converges, by source stepping only |
| bias, PFD and the up shifter alone | fails |
| bias, PFD, shifters and pump, pump output held | fails |
| the same with the exact solutions of both parts as `.nodeset` | fails |
| the same with KLU, with `rshunt=1e9`, or with the shifters on a 1.2 V source of their own | fails |
| bias, pump and filter, pump output free | fails |

Held idle by `.ic` instead of `.nodeset`, the detector with bias, shifters and pump does
converge (bench/pump_lock.sp). The whole loop does not.
