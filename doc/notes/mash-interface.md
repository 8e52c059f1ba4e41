# MASH 1-1-1 modulator

The modulator in rtl/mash111.sv sets the divider modulus once a clk_div cycle. Three 20-bit
accumulators in cascade each add the registered residue of the stage before, and the carries
are combined as z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3. The output n_mash runs from -3
to +4 and carries the third stage's error shaped by (1 - z^-1)^3. The Python reference in
model/convclock/mash.py steps the same registers and is compared with the RTL cycle by cycle.

## Ports

| port | width | direction | meaning |
|---|---|---|---|
| clk_div | 1 | in | divider output, 1.2 V logic, up to 128 MHz |
| rst_n | 1 | in | asynchronous reset, active low |
| word_int | 5 | in | integer part of the word, 19 or 20 |
| word_frac | 20 | in | fraction code, word = word_int + word_frac / 2^20 |
| p | 4 | out | divider code p = N - 16, registered on clk_div |
| n_mash | 4, signed | out | modulator value, registered on clk_div |

Words from 19.5 to 20.5 keep p between 0 and 8. The integer part alone sets the range, since
word_int = 19 gives p = 0..7 and word_int = 20 gives p = 1..8. The RTL does not check the word,
so the register block must keep it in range. The reference raises on a word outside 19.5..20.5.

Reset clears the accumulators and holds p at 4 (N = 20) and n_mash at 0. The band search can
therefore hold the modulator in reset to count at N = 20 with p1 = p0 = 0. The first stage's
carry reaches the output two cycles after the third's, so a new word shows in the mean after a
latency of two cycles.

## Odd LSB

The parameter ODD_LSB (default 1) forces the fraction's LSB to 1. Every word then gives the
first accumulator a cycle of 2^20 steps, so fractions with few bits set do not fall into short
cycles with tones inside the loop bandwidth, and the shaped noise follows the formula. The cost
is a frequency offset of at most 2^-20 of the reference, 95 Hz at 100 MHz. A word of exactly
20.0 is no longer quiet with the LSB set, and it then carries the same shaped noise as any
other word. ODD_LSB = 0 gives the plain modulator.

## Build and co-simulation

The compiled model for ngspice comes from

```
mkdir -p build/rtl
iverilog -g2012 -s mash111 -o build/rtl/mash111.vvp rtl/mash111.sv
```

bench/mash_dcosim.inc holds the subcircuit mash_dcosim (clk_div rst_n p0 p1 p2 p3) with the
parameters word_int and word_frac. It takes clk_div and rst_n as 1.2 V analog nodes through
adc_bridges at vdd_lv / 2, runs the module by d_cosim with simulation "ivlng", and drives
p0..p3 through dac_bridges at vdd_lv and 2 kohm, our estimate of a standard cell's output drive.
The d_cosim delay of 100 ps is an estimate of the flops' clock-to-output time. The signed value
stays inside the subcircuit as digital nodes xmash.nd3..nd0 (MSB first). A deck uses it as

```
.include mash_dcosim.inc
.param word_int=19 word_frac=629146
xmash clk_div rst_n p0 p1 p2 p3 mash_dcosim word_int={word_int} word_frac={word_frac}
```

and the run gets both files with `spice.run(deck, folder, setup, params,
files=["bench/mash_dcosim.inc", "build/rtl/mash111.vvp"])`, which copies them into the run
folder, where the include names mash111.vvp. The command-line runner has no way to pass files,
so tests/rtl/run_cosim.py runs bench/mash_cosim.sp through spice.run, after compiling the model
with the command above.

## Results

tests/test_mash.py (60 tests, about 5 s) checks the spectrum of 2^16 samples at word_int = 19,
word_frac = 629147 against (1/12)(2 sin(pi f T))^6 in eight sub-bands from 0.05 to 0.45 of the
clock rate. The model's sub-band errors are between -0.10 and +0.12 dB against a tolerance of
0.5 dB, and the same check rejects a second-order formula and a doubled power. It also checks
the range, the mean, the RTL in Icarus against the reference over 3000 cycles at eight words,
a reset in mid-run, Yosys synthesis with read_slang, and garbled input.

bench/mash_cosim.sp runs 200 cycles of a 100 MHz clk_div through the include file. The RTL
model in d_cosim matched the reference on every cycle in these runs.

| run folder (build/runs/mash/) | corner | word_int, word_frac | cycles equal | n_mean |
|---|---|---|---|---|
| cosim-w19p6-tt | tt, 27 C | 19, 629147 | 200 of 200 | 19.59 |
| cosim-w19p5-tt | tt, 27 C | 19, 524288 | 200 of 200 | 19.5 |
| cosim-w20p5-tt | tt, 27 C | 20, 524288 | 200 of 200 | 20.5 |
| cosim-w20p25-tt | tt, 27 C | 20, 262144 | 200 of 200 | 20.255 |
| cosim-w20p0-tt | tt, 27 C | 20, 0 | 200 of 200 | 20 |
| cosim-w19p6-ss | ss, 125 C | 19, 629147 | 200 of 200 | 19.59 |
| cosim-w19p6-ff | ff, -40 C | 19, 629147 | 200 of 200 | 19.59 |

The mean over 200 cycles departs from the word by the two cycles of latency and the bounded
second difference of the last residues. Every run held N = 20 during reset and showed no p
sample away from the logic levels.

A synthesis in Yosys with the sg13g2_stdcell slow library (1.08 V, 125 C) and OpenSTA at a
7.8 ns clock (128 MHz), 10 fF output loads and no wires, gave 74 flops, 7022 um^2 and a worst
path of 4.74 ns with 2.86 ns slack (build/runs/mash/sta-slow). The logic flow with placement
and wires has not been run here.
