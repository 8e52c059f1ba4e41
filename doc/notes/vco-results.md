# VCO core, coil and clock buffer: design and bench results

All figures here come from schematic simulation of cells/vco_core.spice, cells/coil.spice and
cells/cml_buf.spice with bench/vco_tune.sp, at the corners of the limits file. The run
folders are under build/runs/vco/. CPU time is the analysis time that ngspice reports, on one
thread.

These figures were made with the earlier fixture (40 fF for the prescaler, ideal bias currents,
bases at 0.82 vdd and the binary bank). The benches now load the tank with the prescaler cell,
the bias cell and the wire estimates, and their figures are in doc/notes/vco-real-load.md.

## Design

The coil is a 2 nH differential pi model with its centre tap on vdd. Its series loss sets
Q = 11 at 2 GHz, and each end has 100 fF to vss. The kit has no inductor model, so the coil
is made of plain L, R and C and stays outside every drawn block.

An npn13G2 cross-coupled pair (Nx = 4 each) drives the tank. Its bases are AC-coupled
through 0.5 pF and biased at 0.82 vdd, so the collectors swing above vdd without
forward-biasing the base-collector junctions. The tail mirrors ib with a beta helper and
0.4 V of emitter degeneration. The 4-bit bank is binary cap_cmim (0.137 pF a side for the
LSB) switched differentially by sg13_hv_nmos devices. Each switch gate is fed from its band
bit through 500 k and 5 pF, which slews a change over about 5.5 µs (10 to 90 %). A
transmission gate bypasses the resistor while slow is low.

The varactor has four slices, each AC-coupled to both tank nodes through 0.6 pF. Three are
sg13_hv_nmos devices (rfmode=1) with source and drain on vtune and gates fed from taps of a
60 k ladder on vvar, which puts their knees near 0.95, 1.35 and 1.75 V. The fourth is an
sg13_hv_pmos with its gate on vtune and its channel side held at vdd, which covers the top
of the window (see the note on the varactor's top slice). The frequency rises with vtune.

The buffer is an npn13G2 pair with 115 ohm loads, AC-coupled to the tank through 0.2 pF,
with its own base bias and a tail mirrored from its ib.

| port | value | note |
|---|---|---|
| vvar | 2.95 V at vdd 3.3 V (0.894 vdd) | sinks 50 µA into the 60 k ladder, bypassed by 4 pF inside |
| ib (vco_core) | 100 µA | port at 1.81 to 2.13 V (ss 125 °C to ss -40 °C) |
| ib (cml_buf) | 100 µA | same port voltages |
| b0..b3 | 3.3 V logic, b3 the MSB | band 0 is the fastest band |
| slow | 3.3 V logic | high slews the bank gates, low bypasses the RC |

## Bench

bench/vco_tune.sp runs one band at one temperature. The bits come through 1 k from 3.3 V
levels, ib from a current source through 1 k, and vvar from a 0.894 vdd source through 1 k.
As written, the deck steps vtune through 0.6, 0.8, 1.2, 1.6, 2.0 and 2.4 V through 5 k, each
level held 42 ns (50 ns for the first, which includes the start-up kick); the noise and
crossing benches run it that way. The blocks bench and the loop's fit run it one level a run
instead, from the operating point, with an 8 ns start and a 12 ns count, because the
frequency creeps for well over 42 ns after a step (doc/notes/bench-time-vco-divider.md). The
tank drives the buffer, 40 fF a side stands for the prescaler input, and each buffer output
has 170 fF (ADC clock input and wire load). The step is 10 ps with trap.
model/convclock/measure/vco.py counts rising zero crossings of the differential tank voltage
over the count and checks that vtune holds its level there. `python3 -m convclock.measure.vco
--corner C --out FOLDER` runs all 16 bands at -40 °C, 125 °C and the corner's own
temperature, two at a time.

The overlap is the shared window range of two adjacent bands in units of their step at
1.6 V, least over the 15 pairs. The range margin is how far the contiguous covered range
reaches beyond 1950 and 2050 MHz, the lesser of the two.

## Results

Runs tune2-tt, tune2-ss and tune2-ff (bench/vco_tune.sp, schematic). The input capacitance
and the ib port voltages come from bench/vco_cin.sp at the operating point (runs cin-tt-t27,
cin-ss-t125, cin-ss-t-40, cin-ff-t-40, band 8).

| figure | tt | ss | ff |
|---|---|---|---|
| range margin, least of -40 and 125 °C (MHz) | 111.0 (125 °C) | 22.9 (125 °C) | 35.9 (-40 °C) |
| band overlap, least (steps) | 0.93 (125 °C) | 0.79 (125 °C) | 1.12 (125 °C) |
| covered range at the corner's own temperature (MHz) | 1825 to 2165 | 1749 to 2073 | 1914 to 2265 |
| band step at 1.6 V (MHz) | 16.0 to 24.4 | 15.4 to 24.0 | 16.3 to 24.6 |
| Kvco at 1.6 V over the bands, own temperature (MHz/V) | 22.3 to 34.4 | 18.3 to 29.6 | 24.1 to 40.0 |
| Kvco of single steps in the window, both ends (MHz/V) | 13.4 to 35.6 | 15.7 to 34.1 | 18.0 to 42.2 |
| Kvco at 1.6 V of the band nearest 2.0 GHz (MHz/V) | 27.5 (band 6) | 27.0 (band 2) | 26.4 (band 11) |
| vco_core supply, coil and ib included (mA) | 3.88 | 3.92 | 3.87 |
| cml_buf supply, ib included (mA) | 3.87 | 3.91 | 3.84 |
| tank swing, one side, least (V peak to peak) | 0.42 | 0.39 | 0.45 |
| buffer output swing, one side, least (V peak to peak) | 0.54 | 0.49 | 0.44 |
| vtune capacitance at 0.8 / 1.6 / 2.4 V (fF) | 1318 / 806 / 577 | 1248 / 754 / 518 | 1383 / 896 / 626 |
| runs, CPU time total / mean / longest (s) | 48, 2547 / 53 / 77 | 32, 1823 / 57 / 79 | 32, 1597 / 50 / 67 |

The figures in build/runs/vco/tune2-*/figures.json hold every
tuning curve, the Kvco of each band and the per-temperature breakdown. doc/tuning_tt.png
shows the tt curves at 27 °C from run tune2-tt.

## Open points

The gain is not held to 24 to 38 MHz/V everywhere. It grows with f³ across the bands, so the
bands far from 2.0 GHz leave that range, and at 125 °C the step from 2.0 to 2.4 V falls to
13 to 21 MHz/V in most bands, where the PMOS slice flattens. In the band nearest 2.0 GHz the
centre gain stays between 26 and 31 MHz/V at every corner and temperature end.

The vtune input capacitance (0.37 to 1.38 pF over the window, corners and temperature ends)
is larger than the filter's first-cut C4 of 0.37 pF, so the filter's last pole has to be
redone with this load.

The slewed bank does not give a slewed frequency change. bench/vco_slew.sp steps the code
from 0111 to 1000 and back with slow high and vtune held at 1.6 V (runs slew-tt/step7to8 and
slew-tt/step8to7, tt, 27 °C, schematic, 758 and 762 s CPU). A rising gate turns its switch on
about 0.4 µs after the step and a falling gate turns its switch off only after about 4 µs, so
through the carry every bit is on at once. In both directions the frequency falls to about
1846 MHz (the band 15 level, about 120 to 140 MHz below both codes) from 0.6 to 4 µs after the
step, and it reaches the new band only after about 5 µs. The first passage from 10 to 90 % of
the step 0111 to 1000 takes 0.16 µs, so even a single bit changes the frequency in a fraction of
a microsecond, not over the 5 µs of the gate slew. The tracker's drift case needs a different
bank drive, for example a thermometer-coded bank in which a step moves one unit.

The prescaler input was taken as 40 fF a side, not as the prescaler cell itself.
