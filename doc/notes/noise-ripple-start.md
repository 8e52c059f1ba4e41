# Ripple bench stopped at its first step

## What failed

The first bench/pump_ripple.sp at tt stopped at 53 fs with "Timestep too small" in the
bandgap start-up transistor xbias.xq3.

## Cause

We had set abstol to 1e-14 A and chgtol to 1e-18 C together with reltol 1e-5, to resolve a
ripple that we expected in microvolts. The self-heating node of the npn could not meet those
absolute limits.

## Fix

The absolute tolerances are back at their defaults, with reltol 1e-4 and vntol 10 nV. The
ripple line came out at 0.54 mV, far above the microvolts we had feared. Against reltol 1e-5
over 300 ns it agrees within 0.1 %, at 97 s of CPU instead of 243 s.
