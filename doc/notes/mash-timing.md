# MASH timing: adders in series

The first version fed each accumulator stage with the new residue of the stage before, so one
clock period held three 20-bit adders in series, then the cancellation sum and the p adder.
A Yosys synthesis with the sg13g2_stdcell slow library (1.08 V, 125 C) and OpenSTA at 7.8 ns
(128 MHz, no wires) gave a 6.85 ns path and 0.75 ns slack, too little for placement, wires and
clock skew.

We now feed each stage with the registered residue of the stage before and delay the carries
to match, z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3. The noise transfer is unchanged and
the output is the old sequence two cycles later. The same synthesis and STA give 4.74 ns and
2.86 ns slack (build/runs/mash/sta-slow), for three more flops.
