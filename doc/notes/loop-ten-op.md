# Ten cycles: no operating point for the whole loop

## What failed

We tried to start the all-transistor run in lock from an operating point instead of from
power-up: supplies at their full value, every filter node held at the locked vtune by `.ic`,
and a small differential `.ic` on the tank to start the oscillator. At tt the operating point
does not converge. Dynamic and true gmin stepping, source stepping and the transient
operating point all fail, and ngspice stops with a time step too small at the bandgap npn
(xq1 in the bias cell), after a warning that the VBIC self-heating function was handed a NaN.
The same happens with `optran 0 0 0 1n 3u 1u` and `optran 0 0 0 10p 100n 20n`, where the
transient operating point ramps the supplies.

## What we found

We split the detector and ran `op` on each part at tt:

| circuit | result |
|---|---|
| bias alone, en high | converges by dynamic gmin stepping |
| bias and the en shifter | converges |
| bias and pump, pump output held at 1.6 V | converges |
| bias and PFD | converges |
| bias and the up and down shifters, inputs from sources | converges |
| PFD with the up and down shifters, no bias | converges, by source stepping only |
| bias, PFD and the up shifter alone | fails |
| bias, PFD, shifters and pump, pump output held | fails |
| the same with the exact solutions of both parts as `.nodeset` | fails |
| the same with KLU, with `rshunt=1e9`, or with the shifters on a 1.2 V source of their own | fails |
| bias, pump and filter, pump output free | fails |

So the smallest failing case is the bias with a PFD output driving a shifter. Each part has an
operating point that ngspice finds by a different method, and together neither method works.
We have not found the node that stops Newton. Suspects are the node between the series nmos
of the PFD's reset gate, which floats while both inputs are low, and the shifter's latch.
The bleed draining a filter that has no DC path is a separate case. Two ways around the operating point were also
tried and dropped. ngspice 45 has no `wric` to write a settled state as `.ic` lines, and an
`alter` of a pulse source's delay between `stop` and `resume` did not move its edges.

## Where this leaves the run

The ten cycles still start from power-up (doc/notes/loop-start.md) and cost as much CPU time
as before. The correction's sign is now judged against the bleed offset that the pump bench
measures at the corner, by `sign_check` in model/convclock/measure/loop.py: with the divider
later than its offset at the first judged edge, vtune must rise and the VCO period must
shrink over the next six cycles, and the reverse.

At tt (`make loop CORNER=tt` run with `--jobs 2`, all transistors) the divider sits 1.36 ns
beyond the 1.59 ns offset at the first judged edge (0.47 us), so vtune should rise. It falls
94 mV over six cycles and the VCO period grows by 63 fs, so sign_ok stays 0. The settling
run shows why. Its detector is the same transistors from the same power-up, and between 0.30
and 0.45 us its vtune falls from 1.41 to 0.67 V although the up pulses are longer than the
down pulses. It is back above 1.2 V only at 0.6 us. The pump's bleed and down side come up
before its up side, and the ten cycles start at 0.45 us inside that dip. The settling run
closes its loop at 0.6 us for this reason.

Starting the ten cycles at 0.6 us would add about 0.15 us of the all-transistor run, which
took 3758 s of ngspice analysis time on a loaded machine. Starting in lock needs an operating
point of the detector first.
