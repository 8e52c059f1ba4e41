# Down level shifter fall delay

## What failed

The first down level shifter (thick-oxide inverter on vdd_lv, 4 um PMOS and 1 um NMOS,
then a thin-oxide inverter) had a fall delay of 211 ps at tt and 290 ps at ss into 10 fF,
above the 200 ps aimed for at tt (scratch runs build/runs/pfd/scratch/lsd-<corner>).

## Cause

The thick-oxide PMOS sees only vdd_lv as gate drive, about 0.4 V above its threshold at ss,
while the NMOS gets the full 3.3 V. Its trip point sits low, and the rising edge of the
inner node is slow.

## Fix

The PMOS was widened to 8 um and the NMOS narrowed to 0.6 um, and the output inverter has
an equal-width NMOS for a low trip point. In the detector bench, driving a detector input,
the shifter gives 107 ps rise and 129 ps fall at tt.
