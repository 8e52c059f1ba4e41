# Divider count at ff

## What failed

The modulus window check at ff (build/runs/div/window-ff, 2.3 GHz) reported the periods
17, 22, 24, 17, 17 where 16, 23, 24, 17, 17 were written. The sweep at the same corner had
passed every modulus.

## Cause

The measurement, not the divider. It counted input edges between div edges, and at ff the
delay from the input edge to div is 862 ps, within 8 ps of two input cycles (870 ps). A
change of modulus moved the delay by a few picoseconds, div crossed an input edge, and one
cycle moved from one period to the next. The two periods still summed to 39.

## Fix

model/convclock/measure/divider.py now follows each div edge back through cnt and op to the
input edge that started it, and counts input cycles between those edges. The count no longer
depends on where div falls within an input cycle. A unit test puts div 10 ps either side of
an input edge. The window check at ff passes with the same simulation data, and the sweeps at
tt, ss and ff give the same counts as before.
