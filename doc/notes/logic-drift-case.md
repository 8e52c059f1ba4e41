# Logic bench: the drift case no longer reaches hi

Case drift_tt locks word 20.0, then slows the plant's VCO by 30 MHz over 40 us and expects the
tracker to step to a faster band. With the thermometer bank's tuning curves at tt, bands 6 and
7 both reach 2000 MHz inside the window, and the search's nearer-count compare picked band 6
(vtune 1.157 V) in this case, where case lock_20_tt had picked band 7 (1.854 V). From 1.157 V
the 30 MHz drift lifts vtune to 2.203 V, short of hi at 2.41 V, so the tracker is never asked
to step and the case fails (CI run at d7da26e, and `python3 -m convclock.logicbench --corners
tt` after it, with a temporary log in the case that was not committed).

The case's drift was sized for a lock near the window centre. The fix is to size the drift
from the lock point, so that vtune passes hi with margin whichever band the search picks.
That change has not been made, and the case stays in as a listed miss (signoff/pending, row
logic_failures).

## On the measured plant

Once the plant's rails, start and bank step were measured, the case failed in another way
(`python3 -m convclock.logicbench --jobs 2` at 21d0a0e, and the case alone with a temporary
trace in a scratch copy of the cases, not committed). Its own search now picks band 7 (vtune
1.854 V), the other side of the near tie. The drift lifts vtune past hi at -14.6 MHz and the
tracker steps to band 6 with slow high. A unit turning off moves the frequency late, though:
the bank step reaches 10 % only 88.6 µs after the code change at tt. The drift goes on at
0.75 MHz/µs meanwhile. Above 2.4 V the plant holds band 7's curve at its 2.4 V value, so the
loop can't follow, vtune runs to the pump's top rail (3.18 V) within 1 µs, and the phase slips
out of the lock window at -17.5 MHz, 3.4 µs after the step began.

The falling unit's delay alone rules the case out, whatever the curve does above 2.4 V. To
pass, the loop would have to absorb 66 MHz of drift (88.6 µs at 0.75 MHz/µs) past hi before
the step moves anything. So the case's drift rate, and not only its size, would have to be
matched to the bank step. The case stays in as a listed miss with this reason.

## With the curve out to the rail

Once the plant ran band 7 at the pump's top rail (3.181 V, 2027.4 MHz at tt against 2014.7 MHz
at 2.4 V), the case failed later and in a third way (`python3 -m convclock.logicbench
--corners tt --jobs 2` at 0548d57, and the case alone with a temporary trace in a scratch copy
of the cases, not committed). The search again picks band 7 and vtune passes hi at about
-14.6 MHz, after which the tracker steps to band 6. When lock drops, about 20 µs after that
code change, the falling unit has moved the frequency by less than 0.1 % of the step. This time the loop follows
band 7's curve above 2.4 V, at about 16 MHz/V, and keeps lock until vtune reaches the rail at
-27.4 MHz. From there the phase slips. The drift stops at -30 MHz, and lock drops 0.8 µs later,
in the hold after the drift, which the case reports as 'lock dropped after the drift'.

Band 7 gains only 12.6 MHz from 2.4 V to the rail, far less than the 66 MHz the loop would
have to absorb while the step waits, so the conclusion above stands. The case stays in as a
listed miss with the new reason.

Which band the case locks in is still a near tie that small plant changes flip. The same
command at tt on f19d1e0, the commit before the rail runs, picked band 6 for this case and
failed it as in the first section ('band 6 to 6: no step toward faster bands'). Its listed
reason there was the one from 21d0a0e.

## With the two-slope bank driver

bankdrv now takes each unit's gate quickly to the edge of the switch's range and slews slowly
only across it (Bank driver, section Fast paths). In the logic bench's plant at tt 27 C the
step reaches 10 % 4.5 µs after the code change when a unit turns off, against 88.6 µs before,
with a 10 to 90 % time of 14.85 µs. The case passed in the logic bench run at 1255e96
(`python3 -m convclock.logicbench --jobs 3`, schematic plant, all 26 cases at tt, ss and ff):
the search locks band 7 at 1.854 V, the drift lifts vtune past hi, the tracker steps to band
6, and lock holds through the drift and the hold after it. The case itself was not changed,
and its listed reason was removed.

Which band the search picks at word 20.0 is still a near tie. Where it picks band 6 the drift
lifts vtune only to about 2.2 V, short of hi, and the case would fail with no step toward
faster bands, as in the first section.
