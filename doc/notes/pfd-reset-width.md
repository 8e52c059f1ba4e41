# Detector reset width and the level shifter

## What failed

The first detector had its output inverters inside the reset loop, with a delay of two
inverters of 0.5 um channel length. Against the first level shifter (a small input
inverter) it gave a reset pulse of 522 ps at tt. When the level shifter was rebuilt with a
wide input stage, the same detector gave 641 ps at tt in the detector bench (bench/pfd.sp,
scratch runs under build/runs/pfd/scratch), because the up and dn outputs now charged
roughly 50 fF before the reset AND saw them. The shifter's own delay had also come out
well above the 150 ps (tt) and 250 ps (ss) that the reset was first sized for.

## Cause

The reset width depended on the load of the next block, and the rule of a reset at least
twice the shifter delay at ss was being met against an assumed shifter rather than the
real one.

## Fix

The outputs now have their own large inverters driven from the flip-flop's internal node,
and the reset AND and the keepers use a separate small inverter (upi, dni), so the level
shifter load no longer enters the reset loop. The reset delay was then sized against the
real shifter cell, loaded with 30 fF on each output (runs build/runs/pfd/pfd-<corner>).
If the shifter gets faster, the reset should be shortened by reducing the channel length
of XPr1 to XNr2, because the reset width adds to both pump pulses.
