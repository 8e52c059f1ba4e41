# bankdrv: the fast rise overshoots its sense

With a sense device on the gate and a follower into the pull-up node, a 2 um / 1 um follower
charged the 4 pF from 0 to 0.6 V in about 50 ns. The sense device's drain r<k> has to fall by
about 0.8 V before the follower turns off, and with only 0.1 uA against it that took long
enough for the gate to run 0.1 to 0.15 V past the trip. At ff -40 C the fast rise ended at
0.59 V, past the switch's 10 % point at 0.50 V, so the fast path did part of the 10 to 90 %
swing: 7.2 us against 9.85 us before (schematic, bench/bankdrv_ramp.sp composed with the level
runs of build/base; run build/scratch/runs/t2, sense 4 um / 0.45 um).

A 1 um / 10 um follower slowed the fast rise to about 0.5 us and left 8.1 us at ff -40 C. A
16 um sense device gave 9.1 us. With a 40 um / 0.45 um sense device and the 1 um / 10 um
follower the rise hands over at 0.49 V at ff -40 C and the 10 to 90 % time is 10.07 us (runs
tA and final). The wide sense device adds about 40 fF to each gate, which lowers the slow
slope by about 1 %.

The sense device is now 2 um / 0.45 um on 7 to 90 nA and trips against the shared level vt
(see bankdrv: the rising step at ss 125 C starts after 12.8 us). It overshoots vt by 0.06 to
0.11 V, and vt is set so that the rise still hands over at 0.49 V at ff -40 C (10.05 us, run
build/bank_step/ff). The unit capacitors grew to 52.1 um square for the gate capacitance the
narrower device no longer adds.
