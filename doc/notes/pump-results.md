# Pump, bias, filter and level shifter results

All figures are schematic results from the benches named below, run with the project runner
under build/runs/pump/. CPU time is for one ngspice thread.

## Level shifter (bench/lvshift.sp, 20 fF on each output)

| corner | out rise | out fall | outb fall | outb rise | worst | 0.3 ns pulse out | CPU |
|---|---|---|---|---|---|---|---|
| tt 27 °C | 180 ps | 311 ps | 274 ps | 217 ps | 311 ps | 441 ps | 2.6 s |
| ss 125 °C | 282 ps | 482 ps | 423 ps | 341 ps | 482 ps | 512 ps | 1.9 s |
| ff -40 °C | 124 ps | 212 ps | 192 ps | 145 ps | 212 ps | 393 ps | 2.0 s |
| ss -40 °C | 221 ps | 381 ps | 328 ps | 274 ps | 381 ps | 463 ps | 2.8 s |
| ff 125 °C | 167 ps | 286 ps | 260 ps | 192 ps | 286 ps | 432 ps | 2.7 s |

## Bias (bench/bias.sp, consumer diodes on every port, the vco's 60 k ladder on vvar)

| corner | ib_cp | ib_bleed | ib_vco | ib_c2c | ib_cmp | vlo | vmid | vhi | vvar | own current | settled after en | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 °C | 50.2 µA | 20.1 µA | 103 µA | 51.5 µA | 10.3 µA | 0.800 V | 1.600 V | 2.403 V | 2.951 V | 83 µA | 0.83 µs | 4.8 s |
| tt -40 °C | 50.8 µA | 20.3 µA | 86.5 µA | 43.3 µA | 8.7 µA | 0.802 V | 1.605 V | 2.410 V | 2.951 V | 75 µA | 0.80 µs | 7.1 s |
| tt 125 °C | 49.0 µA | 19.6 µA | 137 µA | 68.5 µA | 13.7 µA | 0.797 V | 1.595 V | 2.395 V | 2.950 V | 99 µA | 1.19 µs | 5.7 s |
| ss 125 °C | 44.8 µA | 17.9 µA | 119 µA | 59.4 µA | 11.9 µA | 0.800 V | 1.600 V | 2.403 V | 2.802 V | 87 µA | 1.32 µs | 4.8 s |
| ss -40 °C | 46.3 µA | 18.5 µA | 75.6 µA | 37.8 µA | 7.6 µA | 0.804 V | 1.608 V | 2.415 V | 2.802 V | 67 µA | 0.95 µs | 4.7 s |
| ff -40 °C | 56.3 µA | 22.5 µA | 100 µA | 50.2 µA | 10.1 µA | 0.802 V | 1.604 V | 2.409 V | 3.098 V | 87 µA | 0.68 µs | 7.2 s |
| ff 125 °C | 54.3 µA | 21.7 µA | 160 µA | 80.1 µA | 16.0 µA | 0.796 V | 1.593 V | 2.392 V | 3.098 V | 113 µA | 1.06 µs | 6.1 s |

ib_buf and ib_pre equal ib_vco. The taps vlo, vmid and vhi are the flat current times an rppd
string, so they stay within 0.5 % of their values, and ib_cp times an rppd resistor stays as
flat. ib_cp itself follows 1/R of rppd, which is what keeps Icp·R1 constant. The
beta-multiplier outputs move from 0.73× to 1.55× of their tt value over corners and
temperature, as a beta multiplier does. vvar is 0.894·vdd, set by a 7 k rppd from vdd into
the vco's ladder, which draws 42 to 58 µA. Own current is the supply current less the seven
delivered currents and the vvar current.

## Pump (bench/pump.sp, driven through two level shifters, bias block included)

Currents are at 1.6 V. Deviation is the worst change of the current over 0.55 to 2.65 V.
The pulse figures give the charge of the fourth of four pulses 10 ns apart, as an
equivalent width at the measured current.

| figure | tt 27 °C | ss 125 °C | ff -40 °C |
|---|---|---|---|
| up current | 511.5 µA | 454.0 µA | 578.2 µA |
| down current | 515.9 µA | 461.3 µA | 578.6 µA |
| bleed | 81.2 µA | 72.4 µA | 91.4 µA |
| up deviation, 0.55 to 2.65 V | 0.91 % | 1.55 % | 0.86 % |
| down deviation, 0.55 to 2.65 V | 2.70 % | 2.47 % | 2.96 % |
| up/down mismatch | -0.86 % | -1.60 % | -0.08 % |
| R1 (equal rppd) | 7.94 kΩ | 8.90 kΩ | 7.08 kΩ |
| Icp·R1 (up) | 4.06 V | 4.04 V | 4.10 V |
| bleed offset at 10 ns | 1.588 ns | 1.595 ns | 1.580 ns |
| current with gate high, up or down on | below 0.002 µA | below 0.002 µA | below 0.001 µA |
| 2 ns up / down pulse | 2.24 / 2.18 ns | 2.38 / 2.33 ns | 2.17 / 2.06 ns |
| 0.3 ns up / down pulse | 0.65 / 0.74 ns | 0.76 / 0.85 ns | 0.58 / 0.66 ns |
| 5 ns up pulse | 5.26 ns | 5.36 ns | 5.18 ns |
| net charge, up and down 0.3 ns together | -52 fC | -49 fC | -50 fC |
| CPU | 129 s | 274 s | 228 s |

With the wire loads later added inside the pump (3 to 5 fF on each internal net), a rerun at
tt gave the same currents within 0.1 µA, the same pulse figures within 5 ps and -53 fC for
both 0.3 ns pulses together (127 s CPU for the pump and bias benches). ss and ff were not rerun.

Icp·R1 spans 4.04 to 4.10 V, within ±0.8 % of its mean. It sits 2.3 % above the 3.97 V of
the filter values because the mirrors give 511 µA rather than 500 µA at tt.

### After the down-release and charge-bend changes

Both switches are now gated at their drivers, xc3 cancels the down source's kick on ib and
xc2 is 12 pF. We reran bench/pump.sp at each corner (`measure` of convclock.measure.pump on
the committed cell, 57, 132 and 111 s of CPU at tt, ss and ff). The DC figures (currents,
deviation, mismatch, R1, Icp·R1, offset and the gated currents) came out equal to the last
signoff run to 0.1 µA and 0.001 ns. The pulse figures moved because the down current no
longer sags during a pulse.

| figure | tt 27 °C | ss 125 °C | ff -40 °C |
|---|---|---|---|
| 2 ns up / down pulse | 2.27 / 2.54 ns | 2.40 / 2.62 ns | 2.19 / 2.46 ns |
| 0.3 ns up / down pulse | 0.65 / 0.80 ns | 0.77 / 0.89 ns | 0.58 / 0.74 ns |
| 5 ns up pulse | 5.27 ns | 5.36 ns | 5.21 ns |
| net charge, up and down 0.3 ns together | -84 fC | -64 fC | -96 fC |

The one-sided margin over 20 mismatch samples (`signoff sim signoff/convclock.toml pump`,
seeds 1 to 20, schematic) is at least 969 ps at tt, 968 ps at ss and 931 ps at ff, against
793 ps at tt before (295 s of CPU at tt, 601 s for ss and ff together). The pump noise and
ripple decks of the blocks bench, rerun on the new cell with the loop and widths of the last
signoff run, give these figures, against 262, 346 and 198 fs and -63.4, -66.6 and
-60.6 dBc there (model on schematic noise and ripple).

| figure | tt | ss | ff |
|---|---|---|---|
| jitter from the pump (fs) | 260 | 341 | 197 |
| reference spur (dBc) | -63.6 | -66.4 | -60.9 |

The preset deck at tt settles as before, within 50 mV of vmid after 2.407 us and within
30 mV after 3.488 us.

## Preset (bench/pump_preset.sp, pump into the loop filter from 0 V)

| corner | within 50 mV | within 30 mV | error at 9.9 µs | CPU |
|---|---|---|---|---|
| tt 27 °C | 1.98 µs | 2.86 µs | -10 mV | 11 s |
| ss 125 °C | 2.96 µs | 4.43 µs | -17 mV | 13 s |
| ff -40 °C | 1.41 µs | 2.01 µs | -6 mV | 10 s |

## Design choices

The pump switches sit at the sources of its current sources. At ss with the output at
2.65 V only 0.49 V remain for the up side, which leaves no room for a cascode and a drain
switch on top of the source. A switch at the source costs 0.1 V in triode, and its edges
reach the output only through the source device, so most of the switch charge goes to the
rails. The drop is copied into both mirror diodes. Both switches follow the out edges of
their shifters. The loop filter holds the values of the note Loop filter values, with 0.098 mm² of
cap_cmim, of which C1 takes 0.095 mm².

## Not run

We ran no mismatch or Monte Carlo samples, no noise analysis of the pump or the bias, no
supply or temperature sweep of the pump beyond the three corners, and no closed-loop run.
The level shifter was run at its three corners and at ss and ff with the other temperature end.
