# Divider wire loads

The divider and its neighbours are simulated as schematics with an estimated capacitance on
every wire, as the specification asks, until the blocks are drawn and extracted. Each load is
a plain capacitor to vss under the label "wire loads, estimated until drawn", in the cell that
holds the wire. A port driven from outside a cell carries no load inside that cell. Its wire is
loaded once, at the level above.

## Retimer and modulus register

The div retimer and the 4-bit modulus register moved out of mmd into the leaf cell divsync,
with the same 88 devices, sizes and connections. mmd now holds only the instances of
prescaler, cml2cmos, the two cmos_div23 cells and divsync, and its wires.

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 3.3 V |
| cnt | in | clock of cell 3, from cml2cmos |
| mo4 | in | mo of cell 4, resampled on cnt |
| p0 to p3 | in | modulus bits at 3.3 V |
| p0r to p3r | out | modulus register, loaded on the rising edge of div |
| div | out | divider output, to lvshift_down and the register clock |

divsync is a leaf cell in signoff/convclock.toml and is listed in the blocks and loop
benches and among the divider measurement's cells, so every deck that includes mmd.spice
gets it.

## Loads

| where | nets | load each |
|---|---|---|
| cmos_div23 | its 20 internal nets | 5 fF on ckb and a, 4 fF on na and e, 3 fF on the rest |
| searchcnt | its 26 internal nets | 5 fF on clr, 4 fF on c1, clrn, t0, t1 and ck1, 3 fF on the rest |
| divsync | its 29 internal nets | 5 fF on divn, 4 fF on cntb, 3 fF on the rest |
| mmd | op, on | 10 fF |
| mmd | o3, mo3, mo4, p0r to p3r | 10 fF |
| mmd | cnt, div | 15 fF |
| detector | up, dn, up_hv, upb_hv, dn_hv, dnb_hv, div | 15 fF |
| detector | cpout | 10 fF |
| convclock | tp, tn, div_hv | 15 fF |
| convclock | p0_hv to p3_hv, b0_hv to b3_hv | 10 fF |

A net inside a cell is short, so we give it 3 fF and raise the nets that reach several gates
across the cell to 4 or 5 fF, such as the clock complements, a in cmos_div23, divn, which
clocks all four register bits, and clr. The series nodes inside the stacks get 3 fF like the other nets,
which is pessimistic where the layout shares their diffusion. A wire between blocks is
longer and gets 10 fF. The nets that set the loop's timing, the tank, cnt, div and the pump's
up and dn on both sides of their shifters, get 15 fF, so that the estimate errs on the slow
side where the timing matters.

The 15 fF on tp and tn add 7.5 fF across a tank of about 3.2 pF (2 nH at 2 GHz), which lowers
every band by roughly 0.1 %. The loop benches, which would show it, were not run.

## Results at tt

All runs are at tt, 27 C, with the runner's single ngspice thread, one run at a time, in
folders under build/. The runs marked before use the cells as they were before the move,
and the others use the move and the loads together. The move was not simulated on its own.
The divider runs come from the divider measurement. The before runs of the two other benches
took the cells from the previous commit through the same runner.

bench/divider.sp at 2.3 GHz, moduli 16 to 24, two periods each:

| run | counts | delay | spread | current |
|---|---|---|---|---|
| div-tt-before | 16 to 24, exact | 999 ps | 20 ps | 4.03 mA |
| div-tt | 16 to 24, exact | 1197 ps | 18 ps | 4.20 mA |

The loads add 198 ps to the delay from the input edge to div. Following each div edge back
through cnt and op in the two runs' tables splits it into 18 ps in the prescaler (113 to 131 ps), 43 ps in cml2cmos
(487 to 530 ps) and 137 ps from cnt to div (399 to 536 ps), where divsync's own loads and the
15 fF on div come on top of the bench's 10 fF and lvshift_down.

| bench | run before | run after | result |
|---|---|---|---|
| bench/searchcnt.sp | searchcnt-tt-before | searchcnt-tt | reads 1, 0 and 2 in both, q0 delay 355 to 473 ps, current 81 to 115 uA |
| bench/div_cells.sp, 2.3 GHz, 60 ns | div-cells-tt-before | div-cells-tt | cell 3 divides 575 MHz by 3 in both, cmos_div23 0.106 to 0.155 mA, prescaler and cml2cmos unchanged |

The unit tests pass. A test checks that every cell that mmd instances is a listed leaf cell.

## Not run

These tt runs were made on the old divider bench (0.4 V a side through 50 ohm, ideal bias
currents) and before the prescaler's redesign. The runs at the tank's drive, every corner and
both temperature ends are in the note on the CML levels. The delay grew by a fifth at tt, and
the cells read the register a fixed number of input cycles after the retiming edge, so the
modulus window check must be run again on the new divider.
