# Logic: sequencer, lock detector, tracker and registers

The logic sits beside the modulator at 1.2 V and is written for sg13g2_stdcell. Its top is
rtl/convclock_logic.sv. Everything runs on clk_ref (100 MHz) except the modulator and the
receiving half of the word handshake, which run on clk_div, and the count extension, which
runs on the searchcnt cell's q1.

## Start-up

After reset the sequencer enables the bias and waits 200 reference cycles (2 µs). It then
searches the band with the pump gated, the preset holding vtune at vmid and the modulator held
in reset, so p = 4 (N = 20) and the prescaler's p1 and p0 stay low. Each trial band gets 40
cycles (0.4 µs) to settle and then a window of exactly 128 cycles in which the searchcnt cell
counts VCO/4 edges. The count is compared with 32 times the word, which is what a VCO at the
target would give (word 20.0 gives 640, one count is 3.125 MHz).

The search is binary over the four bits. Band 0 is the fastest, so a trial whose count
reaches the target keeps its bit and the search goes on toward slower bands. The last kept
trial and the last rejected one are adjacent bands on either side of the target, and we keep
the one whose count is nearer. When no trial reaches the target, band 0 is counted once more,
since it was never a trial. A whole search takes four or five windows, about 7 to 8.5 µs.

Then the loop is closed (pump on, preset off, modulator running, slow high) and the sequencer
waits the lock time of 600 cycles. An end band that still sees its comparator then (hi in
band 0, lo in band 15) is a range error. Any other band is left to the tracker, so a target
that only a window edge of an end band reaches still locks.

For example, with the tt tuning curves (bench/vco_tune.sp at 27 °C, schematic) word 20.0
(target 640) counts about 628 in band 8 (rejected), 654 in band 4 (kept), 641 in band 6
(kept) and 635 in band 7 (rejected). Band 6 is one count away and band 7 five, so band 6 is
kept and the loop settles at vtune 1.43 V.

## Search count

The searchcnt cell is a 2-bit ripple counter on the CML-to-CMOS output. Its q1 clocks two
8-bit counters in the logic: rise_count counts q1 rises and fall_count copies it on each q1
fall. At the end of the window both q1 q0 and the two counters are sampled on clk_ref. While
the cell reads 0 or 1, rise_count last moved two VCO/4 periods ago or more, and while it reads
2 or 3 fall_count did, so the total is {rise_count, q1, q0} or {fall_count, q1, q0} and never
needs a counter that is moving. The sample goes through a second flop before it is used. The
ripple itself (q0 falls before q1 rises) can make one sample read up to two counts low.

## Lock and loss of lock

A reference cycle is good when the lockwin cell's output is low (the up-minus-down width lay
inside its window) and both comparators are low. Lock is declared after 64 good cycles in a
row. Once locked, 4 cycles in a row outside the window drop lock and set the sticky loss flag.
The comparators alone never drop lock, because a tracker step moves vtune through a window
edge on purpose.

## Drift tracker

While the loop runs, a comparator that has held for 16 cycles steps the band by one toward
the window (hi to a faster band, lo to a slower one). With slow high the bank slews, so the
tracker then ignores both comparators for the programmed bank wait plus 100 cycles. A step
past band 0 or 15 is a range error.

The wait must cover the whole gate swing of a slewed bank unit, not only the part where the
frequency moves, because a falling gate spends most of its swing before the unit turns off.
The swing is longest at ss and 125 °C, about 154 µs at 0.1 µA into 4 pF (the VCO plan's
estimate), so the bank wait resets to 16384 cycles (164 µs) and can be set up to 65535.
tests/logic/tracker_tb.sv checks the wait at both values.

## Word changes

The register block keeps the word that the last search was made for. The sequencer raises
search_start on the edge that starts every search (at the end of the bias wait, after reset or
enable, and on any restart), and the word register is copied then. A word written on that same
edge is the one copied, because the search's target follows the word register from then on.

A word write 0.05 or more (52429 in units of 2^-20) away from the searched word restarts the
search and clears lock without setting the loss flag. A smaller write goes live through a
toggle handshake: the clk_ref side holds the word still until the clk_div side has taken it
and its acknowledge is back.

We compare with the searched word and not with the previous write, because small writes add
up. For example, in the logic bench at tt a search at 19.60 picks band 9 with vtune at 1.80 V.
Writes of +0.04 each would all pass a guard on the previous write, but band 9 can't make 19.76
inside the pump's range, so vtune runs into the rail and the loop slips. With the searched
word, 19.68 is 0.08 from 19.60 and searches again at the second write, and the walk then
searches again at every second write. A write that arrives during a search and stays inside
0.05 changes the target of the trials still to come. tests/rtl/tb_regs_guard.sv checks the
rule with the sequencer, and the logic bench's case word_walk runs the walk against the plant.

## Ports

| port | dir | width | clock | function |
|---|---|---|---|---|
| clk_ref | in | 1 | | 100 MHz reference |
| clk_div | in | 1 | | divider output, 81 to 128 MHz |
| rst_n | in | 1 | async | reset, active low, released on each clock through a synchroniser |
| reg_write | in | 1 | clk_ref | register write strobe |
| reg_address | in | 2 | clk_ref | register address |
| reg_write_data | in | 32 | clk_ref | write data |
| reg_read_data | out | 32 | clk_ref | read data of the addressed register, one cycle later |
| lo | in | 1 | async | wincmp: vtune below vlo |
| hi | in | 1 | async | wincmp: vtune above vhi |
| lockwin | in | 1 | async | lockwin cell: up-minus-down width outside its window |
| q0, q1 | in | 1 each | async | searchcnt cell's count of VCO/4 edges |
| bias_en | out | 1 | clk_ref | bias enable |
| pump_en | out | 1 | clk_ref | pump ungated |
| preset | out | 1 | clk_ref | preset switch holds vtune at vmid |
| count_clear | out | 1 | clk_ref | holds the searchcnt cell at 00 |
| band | out | 4 | clk_ref | bank code, band 0 the fastest |
| slow | out | 1 | clk_ref | slews the bank; low during the search |
| p | out | 4 | clk_div | divider modulus, N = 16 + p |
| locked | out | 1 | clk_ref | lock detected |
| loss | out | 1 | clk_ref | sticky loss of lock |
| range_error | out | 1 | clk_ref | no band reaches the target |

## Registers

| address | name | bits | reset | function |
|---|---|---|---|---|
| 0 | control | 0 enable, 1 band override, 7:4 override band, 8 restart, 9 clear loss, 10 clear refused | enable 1, band 8 | bits 8 to 10 act once and read 0 |
| 1 | word | 24:20 integer, 19:0 fraction | 20.0 | 19.0 up to 28.0 less one LSB are taken, any other write is refused; a write 0.05 or more from the word of the last search restarts the search |
| 2 | bank wait | 15:0 | 16384 | reference cycles the tracker waits after a step, on top of its own 100 |
| 3 | status | 0 lo, 1 hi, 2 locked, 3 loss, 4 range error, 7:5 state, 15:8 last count bits 9:2, 16 word refused | | read only |

With the band override set, the sequencer skips the search and closes the loop in the given
band. A refused word write leaves the word as it was and sets word refused until a control
write with clear refused (doc/notes/logic-word-range.md).
