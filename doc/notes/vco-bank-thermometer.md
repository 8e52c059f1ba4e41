# Thermometer bank: a trial cell three times slower to simulate

The binary bank connects every unit at once when a slewed carry step (0111 to 1000) passes
through its codes (second review, case S1). We built the planned thermometer bank on a trial
copy of cells/vco_core.spice: 15 equal units, each with the LSB's cap_cmim, switch and two
rppd bleeds, one static sg13_hv gate per unit as decoder (unit k on when the band is at least
k), and a starved inverter per unit that ramps its gate with 0.1 uA into 4 pF. The slope
current is a copy of the cell's ib, and bypass devices switch a unit in 42 to 76 ns while
slow is low. The cell keeps its ports.

## What it measured

A transient through all 16 codes at ss -40 C gave the right thermometer code at every code.
The bank step was measured as frequency against time from two decks: the gate of unit 8
against time through the step, with the bias cell and the tank held at its operating point,
and the oscillator's frequency at a staircase of that gate's levels. Schematic, run one corner
at a time outside CI:

| corner | temperature | 10 to 90 %, in / out (us) | full gate swing (us) | unit step (MHz) | least tank swing (V) |
|---|---|---|---|---|---|
| tt | -40 C | 16.7 / 16.8 | 142.7 | 18.98 | 0.459 |
| tt | 125 C | 16.6 / 16.6 | 88.8 | 19.01 | 0.437 |
| ss | -40 C | 19.4 / 19.4 | 170.7 | 18.12 | 0.421 |
| ss | 125 C | 20.4 / 20.3 | 107.3 | 18.34 | 0.397 |
| ff | -40 C | 8.9 / 8.9 | 116.0 | 18.29 | 0.496 |
| ff | 125 C | 11.4 / 11.5 | 71.4 | 19.25 | 0.449 |

The fastest step is 8.9 us at ff -40 C, against the 6.4 us the plan asks for. The longest
gate swing is at ss -40 C rather than ss 125 C, because the slope follows the beta
multiplier's ib, which rises when hot. Its 170.7 us is longer than the tracker's 16384-cycle
wait, so the wait must grow to at least 17100 cycles or the slope current by about 5 %. At
ff -40 C the frequency against gate wanders by about 1.5 MHz below 0.5 V of gate and
overshoots its final value by up to 12 % between 0.9 and 1.5 V, which we don't understand
yet. The ss -40 C slew run was slow with every start we tried.

The bank's own parasitics (3 fF on each of its 30 nodes and the rim of 15 small capacitors)
moved the bands down by 12.5 to 14.4 MHz on band 0 and 2.5 to 3.1 MHz on band 15 at tt 27 C.
The ss 125 C top margin fell from 22.9 to 10.8 MHz, and the ff -40 C bottom margin rose from
35.9 to 38.8 MHz.

## Why it is not in the product

The cell went from 22 MOS devices to 230, and ngspice evaluates every one at each 10 ps step
of an oscillator run. A tuning run took 266 to 293 s at tt against 84 to 109 s for the binary
bank. 45 ns runs split the cost: 12.9 s for the binary bank, 23.0 s with the 15 units alone,
40.2 s with the drivers and 59 to 85 s with the decoder. The VCO sweep in blocks would grow
from about 75 to about 230 CPU-minutes a corner, and the bank step measurement adds about 20
more, so CI could not finish. The loop's ten cycles, the noise decks and the logic bench's
tuning runs carry the same cell.

## Next

Moving the decoder and the starved drivers into a cell of their own, which the tuning benches
replace by the gate levels that its outputs hold in steady state, leaves the 15 units and 30
bleeds in the oscillator runs, still about 1.8 times the binary cell. A merged decoder and
driver on a shared predecode would cut the logic to about 116 devices (estimate, not run). The
VCO sweep must also get shorter before the bank fits CI.

## What the product took

The product splits the trial cell as its last section proposed (doc/notes/vco-bank-plan.md).
vco_core holds the 15 units and their gates are ports. bankdrv (cells/bankdrv.spice) holds the
decoder and one starved driver a unit, 159 MOS devices, with a local rppd slope reference
instead of a copy of ib. The oscillator runs hold the unit gates through bench/bank_hold.inc,
and the loop's ten cycles run the top level without bankdrv (synth). A level run of band 7 at
tt took 3.1 to 3.7 s with the 15 units against 3.0 to 3.2 s with the binary core (design review,
case K4), so the units alone cost little. The 1.8 times above was measured with the trial's
drivers and decoder in the run.
