# Pump down current after a gate release

## What failed

Once the up side was gated at its driver, the down side became the slow one. After a gate
release the down current reached 76 to 83 % of its step within 2 ns and 90 % only 21.0 ns
(ff), 22.0 ns (tt) and 21.2 ns (ss) after the release (bench/pump_gate.sp, schematic).

## Cause

While the switch is off, sdn floats up until xn8 cuts off, about 0.4 V at tt. When the
switch closes, sdn falls to a few tens of mV and xn8 draws its channel charge from its gate
line ib. ib carries only xc1 (4 pF) and the mirror gates, and only the 50 uA diode xn7
restores it, so the down current sagged by about 20 % and came back with a time constant
of tens of ns.

The same dip happens on every down pulse in lock, not only after a release. In a run with
one 1.1 ns down pulse every 10 ns at tt, ib fell from 1.013 V to 0.965 V during each pulse
and the down current sat near 520 uA instead of 595 uA. Each pulse therefore carried about
110 fC less than its width at the DC current would give.

## Attempts

All figures are schematic, from bench/pump_gate.sp run through `release_measure` of
convclock.measure.pump on a copy of the cell, 7 to 13 s of CPU a run.
"At 2 ns" is the down current 2 ns after the release as a fraction of its step.

| attempt | corner | dn 90 % (ns) | at 2 ns |
|---|---|---|---|
| cell before the change | tt | 22.0 | 80.0 % |
| 1. xc1 at 8 pF | ss | 2.51 | 88.9 % |
| 1. xc1 at 12 pF | ss / tt / ff | 1.60 / 1.49 / 5.64 | 91.6 / 91.1 / 89.2 % |
| 1. xc1 at 16 pF | tt | 1.11 | 93.0 % |
| 2. down switch gated at its driver, xn11 tied on | tt | 19.9 | |
| 3. as 2, with a cap from ib to dnd, 60 fF | tt | 0.65 | 94.8 % |
| 3. as 2, with a cap from ib to dnd, 85 fF | ss / tt / ff | 0.93 / 0.65 / 0.49 | 100.5 / 100.5 / 99.1 % |
| 3. as 2, with a cap from ib to dnd, 120 fF | tt | 0.66 | 108.3 % |
| 3. as 2, with a cap from ib to dnd, 200 fF | tt | 0.71 | 127.2 % |

A larger xc1 only shrinks the dip, so it needs 16 pF (about 104 um square) to stay above
90 % and still leaves a slow tail. Gating at the driver alone changes nothing, because sdn
floats just as far while the switch is off. It does give a node that rises exactly when the
down current starts, which attempt 3 uses. A MIM cap from that node to ib hands back the
charge that xn8 draws, and 85 fF cancels it to within 1 % at every corner.

With the cap hung on dnd itself the down switch got slower. From dn at the pin to dnd the
delay grew from 252 to 461 ps on the rising edge and from 257 to 410 ps on the falling edge
at ss, and a 0.3 ns pulse no longer drove dnd past 2.4 V. The cap now has a gated stage of
its own (dnc), a copy of the NOR that drives dnd, so dnd only carries the NOR's own
series device. That leaves 293 and 300 ps at ss (1.7 ns pulse), 205 and 207 ps at tt and
158 ps on both edges at ff (0.3 ns pulses), against 253, 177 and 135 ps before, with the
width at dnd within 5 ps of the old cell.

## Fix

The down switch is now gated at its driver, as the up switch is. xp17 has a wide PMOS
(xp24) in series and an NMOS (xn29) pulls dnd low while gate is high, so the driver is a NOR
of dnbd and gate. xn11 is tied on, which keeps the drop that xn22 copies into the reference.
A second NOR (xn30, xp25, xp26, xn31) drives dnc, and the 85 fF cap xc3 runs from dnc to ib.

## Results

Times from gate's falling edge at the pump's pin, as in the up-release note (bench/pump_gate.sp,
schematic, `python -m convclock.measure.pump --corner <corner>` on the committed cell).

| corner | dn 10 % (ns) | dn 90 % (ns) | up 10 % (ns) | up 90 % (ns) | CPU (s) |
|---|---|---|---|---|---|
| ss | 0.40 | 0.71 | 0.72 | 0.96 | 11.5 |
| tt | 0.30 | 0.51 | 0.52 | 0.70 | 8.5 |
| ff | 0.24 | 0.40 | 0.40 | 0.53 | 10.2 |

The down current stays within 1 % of its settled value from 1.5 ns on. The up side got a
little faster as well (1.18, 0.84 and 0.63 ns before), because the gate pin now drives the
two NORs too.

Note that the down pulses in lock now carry their full current, so a cycle's down charge
grew. In bench/pump.sp the 2 ns down pulse now counts as 2.54 ns at tt (2.18 before) and
the two 0.3 ns pulses together give -84 fC (-51 before). The up pulse at lock is about
0.19 ns longer at tt, so the one-sided margin grew too. The other figures of that run are in
the pump results note, and the charge against width in the note on the charge bend at ff.
