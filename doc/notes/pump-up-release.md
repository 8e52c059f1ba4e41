# Pump up current after a gate release

## What failed

After the sequencer released the pump's gate, the down switch and the bleed acted at once,
but the up current took 100 to 180 ns to come back. For that time the loop could only sink.
In bench/pump_gate.sp (bias, shifters and pump on transistors, output held at 1.5 V, up
asserted while gated and held after the release) the up current reached 90 % of its step
178.5 ns after the release at ss, 130.6 ns at tt and 97.0 ns at ff (schematic).

## Cause

The gate cut the up side at its reference. xp8 pulled pu to vdd and xn13 switched off the
100 uA that holds pu at its level. After a release that 100 uA had to slew the 8 pF on pu
(xc2) back down by about 1 V before xp9 carried its share again.

## Fix

The up switch is now gated at its driver. Its inverter became a NAND of up and gateb, so
gate holds upd high and the switch off. The up reference runs all the time, with xp8 gone and
xn13 tied on, so the reference branch still sees a fifth of the down side's gate switch and
the mirror ratio is unchanged. The dummy's driver is the same NAND on upb, which keeps equal
loads on up and upb and keeps the dummy's edge in step with the switch. The down side is gated
as before.

The NAND's series NMOS (xn27, 12 um) slows the edge that turns the switch on. We widened the
input NMOS from 3 to 3.5 um, which brought the up pulse back to within 4.3 ps of its old width
at tt. With 3 um it came out 9.5 ps short, and with a 24 um series device 5 ps short.

The gate deck runs without the rshunt option. The 1 GΩ shunts would pull sup, which floats
while the switch is off, to ground. Leakage holds it at 2.56 V at tt and 2.76 V at ff.
The deck uses gear integration because trap rang from point to point in the held output's
current after a release.

## Results

The times are counted from gate's falling edge at the pump's pin. A time is where the current
passes that fraction of its step for good, from the bleed alone before the release to the
operating point with that side on (bench/pump_gate.sp, schematic, `python -m
convclock.measure.pump --corner <corner>` on the cell before and after the change).

| corner | up 10 % before (ns) | up 90 % before (ns) | up 10 % (ns) | up 90 % (ns) | dn 10 % (ns) | dn 90 % (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|
| ss | 67.5 | 178.5 | 0.91 | 1.18 | 0.81 | 21.2 | 38 |
| tt | 60.6 | 130.6 | 0.65 | 0.84 | 0.57 | 22.0 | 28 |
| ff | 49.6 | 97.0 | 0.48 | 0.63 | 0.43 | 21.0 | 28 |

The up current now returns faster than the down current. It jumps to 93 to 97 % of its step
within 2 ns and reaches 99 % after 35 to 56 ns, because xp9's gate capacitance kicks pu by
about 14 mV when sup comes back up to vdd and the reference takes that long to restore it.
Note that the down side has a longer tail of the same kind. It reaches 76 to 83 % within 2 ns and
90 % only after 21 to 22 ns (24.7 to 27.6 ns with the old cell), as xn8 kicks ib.

In the pump bench at tt (`measure` of convclock.measure.pump, 161 s of CPU) the up, down and
bleed currents, their spread over the output range, the mismatch (-0.865 %) and the offset
(1.588 ns) are unchanged to 1e-4. The up pulses moved by +3.2 ps (2 ns), +4.3 ps (0.3 ns)
and +1.5 ps (5 ns), the down pulses by less than 0.1 ps, and the charge of both 0.3 ns
pulses from -53.3 to -50.8 fC. The gated up and down currents stay at 0.0 uA.

The pump deck alone at ss and ff gives the same picture (320 s and 274 s of CPU). The currents
are unchanged, the up pulses moved by +1.3 to +5.0 ps and the charge of both 0.3 ns pulses
by +2.5 fC at each corner. The preset into the filter (bench/pump_preset.sp at tt, 14 s of
CPU) comes within 50 mV of vmid after 2.405 us and within 30 mV after 3.485 us, both within
1 ns of the last signoff run.

The 20 mismatch samples of bench/pump_lock.sp at tt, with signoff's sample headers and seeds
1 to 20, give a least one-sided margin of 793 ps (mean 832 ps, 636 s of CPU for the 20). The
last signoff run gave 786 ps (mean 839 ps). Each sample draws its mismatch in netlist order,
so the draws are not device for device the same as before.

The charge against up width (bench/pump_charge.sp) moved by a few ps. At ff the bend stays at
1.63 ns and the lock range starts 4 ps lower, at 1.568 ns, so the bend now sits 62 ps inside
it instead of 58 ps. Over the lock range the charge stays within 2.90 ps of a line at ff and
2.13 ps at tt (442 s and 455 s of CPU).
