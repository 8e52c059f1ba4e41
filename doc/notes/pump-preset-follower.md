# Preset follower against the bleed

## What failed

The first preset buffer was a 100 µA five-transistor follower that closed its loop through
the transmission gate at the pump output. In bench/pump_preset.sp at tt (preset and gate from
0.2 µs, pump output into the loop filter, vtune starting at 0 V) vtune stopped 143 mV below
vmid after 6 µs.

## Cause

The bleed is never gated, so the follower had to source its 80 µA all the time. A single-stage
follower supplies an output current only through an input difference of about I/gm, which
was 130 mV here. Its 20 µA of spare current also slewed the 150 pF of the filter slowly.

## Fix

A mirror of ib_bleed, switched by preset, now feeds 80 µA into the follower output, so the
follower carries no static load current. The tail was doubled to 200 µA, drawn only while
preset is high. The remaining settling follows the R1·C1 time constant of 1.1 µs, which the
follower cannot shorten because it drives the filter through R1. We also gave the output
node a defined level when preset is low, because the operating point did not converge with
it floating.

With the fix, vtune comes within 50 mV of vmid 1.98 µs after preset and within 30 mV after
2.86 µs at tt, and it ends 10 mV low (bench/pump_preset.sp, schematic). At ss the figures are
2.96 µs, 4.43 µs and 17 mV low. The bench still needs 1 GΩ shunts (the rshunt option) to find
its operating point, because of the bias npn devices.
