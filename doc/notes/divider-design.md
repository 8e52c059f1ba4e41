# Multi-modulus divider

The divider is a chain of four 2/3 cells after Vaucher. Cell k divides its clock by 2, or by
3 once per output cycle when its modulus bit is high and its mi input asks for it, so the
chain divides by N = 16 + 8 p3 + 4 p2 + 2 p1 + p0. The loop uses N = 16 to 24 and the cells
reach 31. Cells 1 and 2 are the npn13G2 CML prescaler, cml2cmos brings cell 2's output to
3.3 V, and cells 3 and 4 are static sg13_hv logic.

## Cells

Every cell holds two flip-flops on the rising edge of its clock.

| flip-flop | next state | role |
|---|---|---|
| a | not(a or (e and p)) | the divided output; a stays low one more cycle when e and p are both high |
| e | mi and a | the modulus output mo, high for one clock cycle after a falls |

For example, with p and mi both high and the cell in a = 1, e = 0, the next three rising
clock edges give (a, e) = (0, 1), (0, 0) and (1, 0). a stays low for two clock cycles, and the
cell has divided by 3. With p low, the state after (0, 1) is (1, 0) again and the cell divides
by 2, and with mi low e never rises.

The next cell is clocked by the falling edge of a, and it samples its own mi only at the clock
edge where its a falls. So a cell's mo changes just after the cell before it has sampled, and
it must settle within one output cycle of that cell, less the setup of that cell's e master.
Cell 2's mi is the tightest case, because cell 3's mo comes back from CMOS to CML through
cml2cmos, cell 3 and the prescaler's two mi inverters within four input cycles. At ss 125 C it
arrives 1.1 ns after op rises, and it must arrive about 0.55 ns before the next op edge or
cell 1 loses its swallow (doc/notes/divider-mode-control.md).

| block | devices | current |
|---|---|---|
| prescaler | 8 CML latches and 6 two-level gates, 200 uA tails in cell 1 and 100 uA in cell 2, 1.5 k and 3 k rppd loads for 0.3 V swing, a copy 0.4 V lower of every net that drives an upper base, clock followers with a 0.85 V shift | ib_pre 100 uA of the flat current, unit tail 100 uA per emitter |
| cml2cmos | npn followers with a 0.8 V shift, an npn pair with 7.5 k loads and 1.5 V swing, a PMOS pair into an NMOS mirror, one inverter | ib_c2c 50 uA of the flat current, 200 uA pair tail |
| cmos_div23 | two static transmission-gate flip-flops, an AOI21 and a NAND, output inverters, mo one inverter after the e flip-flop's slave | dynamic only |
| divsync | the div retimer on cnt and the 4-bit modulus register on div | dynamic only |

The prescaler's latches and gates use two-level series gating, with the data at the upper
level and the clock or second input one Vbe lower. Every upper base takes its net through a
0.4 V resistive shift, so no switching pair saturates (doc/notes/divider-cml-levels.md). Its outputs op and on are cell 2's a
inverted, so op rises when a2 falls, and its mo is cell 1's e.

The prescaler's static bits p0 and p1 and the CMOS mi steer their gate's tail through an hv
NMOS pair instead of a lower npn pair, so they need no level shift.

## div and the modulus register

The retimer and the modulus register are the leaf cell divsync. div is mo of cell 4 sampled
by a flip-flop on cnt, the clock of cell 3. mo4 has passed
through two hv flip-flops, and the resampling takes their delay and its spread out of the div
edge. div then stays high for two or three cnt cycles (3.5 to 5 ns at 2.3 GHz).

p is loaded into a 4-bit register on the rising edge of div, and the cells read the register.
Counted from the cnt edge that makes div, the cells read p3 four input cycles later, p2 at
eight, p1 at ten and p0 at eleven. The value loaded at div edge k sets the period from edge k
to k+1.

p may change from 0.1 ns after a div rising edge until 0.3 ns before the next one. The
modulator, clocked by div through lvshift_down and back through a 1.2 V to 3.3 V shifter,
delivers its new value 0.4 to 0.7 ns after the edge, well inside this window. Its output then
sets the period after the next div edge, one cycle later than a divider without the register.

## Bench

bench/divider.sp drives the divider as the tank does: a sine at the tank's least measured
swing on each side, on a common mode at vdd (the coil's centre tap), through 138 ohm, the
tank's loss resistance a side at Q = 11. The blocks bench takes the swing from the same
corner's tuning runs. The bias currents come from the bias cell, whose lines are clamped to
their settled values (from bench/loop_warm.sp) until 10 ns, as in the loop runs. div is
loaded by lvshift_down and cnt by the search counter, with the top level's wire loads. A short
run that holds the first modulus finds the first regular div period, and the stepped run
places its modulus changes from it. model/convclock/measure/divider.py follows each div edge
back through cnt and op to the input edge that started it, counts the input cycles between
those edges, and reads the largest Vbc of every npn in the prescaler and cml2cmos. A
transistor that shares its emitter with another counts as a switching pair. The window check
(`--window`) writes the modulus at both ends of its window on the same deck. The blocks
bench runs the divider at the corner's own temperature and at -40 and 125 C, one period a
modulus, and the loop's fit runs it at the loop's frequency for the delay. bench/div_cells.sp gives each block's supply current with
ideal bias currents.

## Results

The divider's figures at the tank's drive, at every corner and both temperature ends, are in
doc/notes/divider-cml-levels.md, and the blocks bench prints them on every signoff run.

The table below is the first cut, before the prescaler's redesign, the wire loads and the
divsync cell, on the first bench (0.4 V a side at vdd - 0.3 V through 50 ohm, ideal bias
currents, beta-multiplier tails). It no longer stands for the design. All figures are
schematic, from transient runs with the 8 ps step. Runs are folders under
build/runs/div. The delay is from the input's rising zero crossing to div at vdd/2, and its
spread is the largest minus the smallest over every measured edge of every modulus, so it
holds the timestep's noise of a few picoseconds as well.

| corner | input | moduli | counts | delay | spread | current | run | cnt load |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 2.3 GHz | 16 to 24 | exact | 988 ps | 21 ps | 4.03 mA | final-tt-2g3-a, -b | searchcnt |
| tt, 27 C | 2.3 GHz | 16 to 24 | exact | 969 ps | 12 ps | 4.02 mA | sweep-tt-2g3 | 10 fF |
| ss, 125 C | 2.3 GHz | 16 to 24 | exact | 1232 ps | 42 ps | 4.03 mA | final-ss-2g3 | searchcnt |
| ss, 125 C | 2.3 GHz | 16 to 24 | exact | 1214 ps | 26 ps | 4.02 mA | sweep-ss-2g3 | 10 fF |
| ff, -40 C | 2.3 GHz | 16 to 24 | exact | 862 ps | 15 ps | 4.05 mA | sweep-ff-2g3 | 10 fF |
| ss, 125 C | 1.8 GHz | 16, 20, 24 | exact | 1230 ps | 27 ps | 3.95 mA | sweep-ss-1g8 | 10 fF |

The current is the divider's own supply with both bias inputs, over four output periods.
The spread grew with the search counter as the cnt load. We expect the cause to be the
counter's four states loading cnt differently from edge to edge, but a run with the counter
held in clear, which would show it, was not made.

The modulus window check (16, 23, 24, 17 written 0.1 ns after and 0.3 ns before div edges,
10 fF on cnt) gave the written periods at tt, ss and ff (window-tt, window-ss, window-ff). At ss the divider also
counted N = 24 exactly with the tank common mode at vdd and 0.6 V on each side
(stress-ss-cm0-a0.6), with 0.3 V on each side (stress-ss-a0.3), and at 2.8 GHz
(margin-ss-2g8, searchcnt load).

Block currents at 2.3 GHz with cell 3 dividing its 575 MHz clock by 3 (bench/div_cells.sp,
runs cells-tt, cells-ss, cells-ff), bias inputs included:

| block | tt | ss | ff | budget |
|---|---|---|---|---|
| prescaler | 3.26 mA | 3.26 mA | 3.26 mA | 6 mA |
| cml2cmos | 0.51 mA | 0.52 mA | 0.50 mA | 1 mA |
| cmos_div23 | 0.11 mA | 0.10 mA | 0.12 mA | 0.5 mA |
| ib_pre port | 1.72 V | 1.46 V | 1.70 V | below vdd - 0.7 V |
| ib_c2c port | 1.28 V | 1.42 V | 1.16 V | below vdd - 0.7 V |

Not run: the temperature ends at tt, mismatch, the full 1.8 GHz sweep (three moduli only),
supply noise, and the div output through lvshift_down into the detector's own input.
