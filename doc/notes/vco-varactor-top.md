# VCO varactor: no NMOS knee at the top of the window

## What failed

The first varactor had five NMOS slices with their source and drain on vtune and their gates
fed from taps, the top one from vdd. Band 7 at tt and 27 °C (bench/vco_tune.sp, schematic,
runs build/runs/vco/try1-b7 and build/runs/vco/q1-tt-27-b7) tuned at 31 to 36 MHz/V from 0.8
to 2.0 V but only 12 to 17 MHz/V from 2.0 to 2.4 V, and flat above that.

## Cause

The source and drain sit on vtune while the bulk is on vss, so the threshold rises with vtune.
An AC sweep of one sg13_hv_nmos (rfmode=1, 16/2 µm) put the inversion knee at vtune 1.55 V for a
gate at 2.7 V, 1.75 V at 3.0 V and 2.05 V at 3.3 V. The slope is only 0.78 V of knee per volt of
gate, so no gate bias inside the supply reaches a knee at 2.2 to 2.4 V.

## Fix

The top slice is an sg13_hv_pmos with its gate on vtune and its channel side AC-coupled to the
tank and held at vdd through 10 k. Its capacitance falls as vtune rises, so the sign of the
gain is kept, and its bulk sits on vdd, so there is no body effect. Its C-V curve is broad and
steepest near 2.4 V. The three NMOS slices now sit at knees near 0.95, 1.35 and 1.75 V and
share the window below it.
