# Word guard against the previous write

The register block restarts the search when a word write moves the target by 0.05 or more.
It compared each write with the word before it, so a walk of small writes never restarted,
however far it went. In the logic bench at tt the search for 19.60 picks band 9 with vtune at
1.80 V. Band 9 can't make 19.76 inside the pump's range, so by the fourth write of +0.04 vtune
runs toward the rail and the loop slips.

The guard now compares every write with the word that the last search was made for. The
sequencer raises search_start on the edge that starts each search (the end of the bias wait
after reset or enable, and every restart, whether from the control register or from the guard),
and the register block copies the word then. The sequencer starts no search of its own after a
loss of lock or a range error, so those are all the starts.

## Checks

tests/rtl/tb_regs_guard.sv runs the register block with the sequencer. Seven writes of +0.04
from 19.60 restart at the second, fourth and sixth write, writes up to one LSB short of 0.05 on
either side of the searched word never restart, a write of exactly 0.05 does, and a control
restart or an enable takes the word written since. tests/test_regs_guard.py runs it, and runs
it again with the old comparison and with a search_start that misses restarts, which both fail.

The logic bench's case word_walk (`PYTHONPATH=model python3 -m convclock.logicbench --corners tt
--jobs 2` at commit 5eb31ed) locks 19.60 in band 9, writes seven steps of +0.04 each 5 µs
apart, restarts at writes 2, 4 and 6 and relocks in band 7 2.92 µs after the last write, with
vtune at 1.42 V and no slip. The same case on a copy of that commit with the old comparison
put back fails with a cycle slip in band 9 at word 19.76 and vtune 2.285 V. Both runs use the
plant on schematic tuning levels.
