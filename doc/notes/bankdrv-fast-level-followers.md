# bankdrv: fast paths held by bias levels alone

The first try at the fast paths put a follower on each unit's starved nodes with its gate on a
shared bias level: an nmos from vdd into the pull-up node p<k>, its gate one Vgs above a
divided copy of a zero-TC diode (about 0.43 V), and a pmos from the pull-down node n<k> to vss,
its gate one pmos Vgs below that diode (about 1.1 V). Each follower was meant to turn itself
off as the gate reached the level.

Neither path did what was meant (schematic, a scratch copy of the cell, bench/bankdrv_ramp.sp
at tt, ss and ff and at -40 and 125 C, composed with the level runs of build/base; run
build/scratch/runs/t1):

- The rising step did not change at all (to 10 % still 22.5 us at tt -40 C). The pull-up node
  sits one pmos threshold above the gate while the starved source feeds it, about 1.2 V with
  the well at vdd, so a follower whose level was meant for the gate was off from the start.
- The falling fast path stopped near 1.5 V instead of 1.1 V, and the step reached 10 % after
  19.2 us at tt -40 C and 21.4 us at ss -40 C. The pmos replica, with its well at vdd, could
  not pass its 0.1 uA with 1.14 V on its source, so its gate (vgb) went to 0 V and the
  followers carried the body effect of a 2 V well bias.

The fix: the rise is now switched by a sense device on the gate itself (an nmos whose 0.1 uA
trip ends the fast rise), and the follower into p<k> only supplies the current. The falling
follower and its replica sit in wells tied to their own sources, so vgb follows fl and the
fast fall hands over at 1.01 to 1.08 V (Bank driver, section Fast paths).
