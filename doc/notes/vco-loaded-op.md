# Loaded tuning runs: the operating point at ss and ff 125 C

The loaded tuning deck (bench/vco_tune.sp with the extracted prescaler and cml2cmos on the tank)
starts each level run from its DC operating point. At 125 C that point sits on a narrow ridge,
and a run whose operating point fails is made once more with KLU (doc/notes/cml2cmos-speed.md).

## What failed

When the prescaler's two mi inverters were widened (doc/notes/divider-mode-control.md), the
new extraction lost the operating point at every loaded point at ss and ff 125 C (band 0 at
2.4 V, band 15 at 0.6, 0.8 and 2.4 V), with the default solver and with KLU. ngspice reported
that the temperature limiting function received NaN, and gmin stepping, source stepping and
the transient operating point all failed. The prescaler configuration ended SIGNOFF FAIL on
prescaler_fmax, whose drive comes from these runs. tt 125 C and every point at -40 C still
converged.

## Cause

The failure follows the extracted netlist's device order, not the circuit. The old extraction
with the new numbering and the old inverter widths failed the same way, and ten sizings of the
mi inverters from 2 to 6 um each lost ff 125 C (one of them kept ss). With the prescaler's
clock at rest on both sides every CML latch is balanced, so the DC problem has several
solutions, and the transistors' self-heating turns a large Newton step into NaN. The same deck
converged at every one of these points with the self-heating of every npn13G2 switched off
(selft=0).

Shunts of 100 G instead of 1 G from every node solved ss but not ff. Shunts of 10 M solved both
but moved the swing by 20 %. A larger or smaller gmin, more iterations, more gmin and
source steps, a tighter reltol, noopiter, other transient operating point settings and
nodesets on the mi inverters did not help.

## Fix

vco.level_run now goes down a ladder until one rung converges:

1. the deck as written,
2. the same with KLU,
3. the operating point with self-heating off, written out, and every node voltage but the
   thermal nodes given as nodesets to the run with self-heating on and KLU,
4. the run itself with self-heating off, which its log marks with `level_selfheat_off = 1`.

Rung 3 gives the run that the deck would have given. On the old extraction at tt 125 C it
reproduced the first rung's swing to 7 digits, and at ss 125 C the new extraction's rung 3 gave
the frequency of the old extraction's KLU run to 0.001 MHz. Rung 4 put the frequency 0.07 to 0.10 MHz higher and the
swing 0.05 % larger than rungs 1 to 3 at tt and ss 125 C. Self-heating in the prescaler and
cml2cmos alone moves neither the frequency (0.0003 MHz) nor the swing. The blocks bench prints
loaded_runs_selfheat_off, the number of its loaded runs that took rung 4.

Outside CI, the divide bench's four swing points at 125 C, run through level_run from a
scratch script, took rung 3 at ss and rung 4 at ff (about 95 s for the eight on 8 cores).
