# Window comparator polarity and hysteresis

## What failed

The first window comparator run (bench/wincmp.sp, tt, scratch run
build/runs/pfd/scratch/wincmp-tt) had the lo output inverted (high while vtune was inside
the window) and a hysteresis of only 1.7 mV on hi.

## Cause

The lo comparator uses a PMOS pair with NMOS loads, which mirrors the hi comparator, so its
output mirror had to be crossed the other way. The cross-coupled loads were 0.7 times the
diode loads, and below 1 a cross-coupled pair only lowers the load resistance: it gives no
positive feedback and no hysteresis.

## Fix

The lo output mirror was swapped, and the cross-coupled loads are now 1.15 times the diode
loads, which gives 16 to 33 mV of hysteresis across tt, ss and ff.
