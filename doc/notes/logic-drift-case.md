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
