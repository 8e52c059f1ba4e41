# Pump current lost to the switch drop

## What failed

The first pump bench at tt (bench/pump.sp, build/runs/pump/pump-tt, since rerun) gave an up
current of 241 µA instead of 500 µA, flat over the output range.

## Cause

The up switch sits between vdd and the source of the up current source. Its 50 mV drop
comes straight off the source's gate-source voltage, and with the source sized for a low
saturation voltage it runs close to weak inversion, where 50 mV halves the current. The down
side has the same error, smaller because its devices run at a higher overdrive.

## Fix

The diode of each mirror now has a scaled copy of the switches in its own source: a fifth of
the up switch, always on, under the PMOS diode, and a tenth of the down switch and of the
gate switch under the NMOS reference diode. Both sides then see the same drop. The up
current is now 511 µA and the down current 516 µA at tt, from a 50.2 µA ib_cp.
