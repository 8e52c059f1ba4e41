# Figure parser and repeated figures

## What failed

Once the figure parser refused a figure printed twice with two values, the first signoff run
of the merged benches stopped the logic bench with "figure lo_clear_v printed twice, 0.816472
and 0.816472". The blocks bench runs the same deck and would have failed at every corner.

## Cause

bench/wincmp.sp measures lo_clear_v with .meas, which prints it to seven digits, and then
echoes it into the log with six. The two lines differ in the last digit.

## Fix

Repeats that agree to 1e-5 are taken as one figure, and a repeat that really differs still
fails. tests/test_spice.py holds both cases. The second signoff run went through with this fix.
