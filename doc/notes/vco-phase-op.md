# Operating point of the VCO held at a phase of its cycle

## What failed

The first run of bench/vco_phase_noise.sp at ss (125 C, band 3) lost the operating point at
5 of the 16 phases (0.30, 2.25, 3.44, 5.39 and 5.91 rad, all with the pair switched). Newton,
dynamic and true gmin stepping, source stepping and the transient operating point all failed,
and ngspice named a bipolar of the bias cell (xbias.xq1). Every phase at tt converged, and so
did the failing ones when any few of the held feeds were left out.

## Cause

The solve has many ideal sources (the tank, 42 coupled nodes through their feeds) around the
bias cell's beta multiplier, which also has a solution at zero current. Whether it converged
depended on small changes of the start: a nodeset of the tail at 1.78 or 1.845 V worked,
1.82 and 1.87 V failed, and `.option noopiter` or `reltol=1e-4` fixed one phase but not
another. We did not find a setting that converged at every phase.

## Fix

The cycle deck now writes every node's voltage over its last 2.5 cycles (cycle.raw, about
15 MB), and each phase run takes the voltages at its phase as nodesets for every node that it
does not hold. Every phase then converged at ss and ff (runs build/noise/ss and ff). The
held sources are unchanged, and rerunning the tt phases with the nodesets gave the same
figures to 0.001 dB.
