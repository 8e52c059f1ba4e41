# Settling run: vtune rises before the loop closes

## What we saw

In the tt settling run, vtune climbs from its starting level (the fitted lock level, set by
.ic) over the first 0.1 µs, before the loop closes at 0.15 µs, and the loop then has to pull
it back.

In the settling run cut to 0.2 µs (bench/loop_settle.sp with the filter and pump nodes
written out, fit and warm-up at tt as the loop bench makes them, band 8 with a lock level of
1.394 V, schematic with the fitted VCO and divider, 82 s of analysis time), vtune starts at
1.387 V and peaks at 1.652 V at
64 ns. It is still at 1.614 V at 0.1 µs. Summed over C1 to C4 and Cvco, the filter gains
4.79 pC by 0.15 µs.

## Cause

The run clamps vbp, vbn, vg, ib_cp and pu to their settled values until 30 ns, but not the
bleed's bias line ib_bleed. That line gets only its 20 µA from the bias cell (xp14), and it has
to charge the gates of xn14, xn15 and xn25 in the pump, which are long devices. It reaches
0.5 V at 18 ns, 0.8 V at 37 ns and 0.9 V (of 0.911 V settled) at 65 ns. Until then the bleed
sinks much less than its 81 µA.

The reference, however, runs from 5 ns on, 1.7 ns ahead of the divider (LOCK_OFFSET in
model/convclock/loopbench.py), and so the pump gives an up pulse that is longer than the down
pulse by the locked bleed offset in every cycle. Without the bleed to take that charge away,
the filter gains about 75 µA on average at first (0.9 pC from 8 to 20 ns). Because the
current enters through R1 (7.94 k) before C1 takes it, vtune rises by the current times R1 on
top of the charge on C1. That is why 4.79 pC, only 27 mV over the whole filter, lifted vtune
by 0.26 V.

A smaller part remains once the bleed is up. LOCK_OFFSET is 1.7 ns, while the bleed offset at
tt is 1.588 ns (pump bench) and the locked run's up pulse exceeds its down pulse by 1.49 ns.
From 100 to 150 ns the filter still gained about 12 µA.

We ruled out the rest. The preset switch stays off, because preset_hv is low once the supply
is up and fo sits at vdd. The up and down shifters are both high from 2.5 to 3 ns, while the
PFD resets, and both low by 4 ns. The supply ramp pulled 0.72 pC out of the filter through
the pump's junctions at 0.6 ns, and all but 0.08 pC came back by 2.5 ns. The .ic on the
capacitors' inner nodes holds, with C1's inner node at 1.394 V.

## Fix proposed

- Clamp ib_bleed with the other bias lines. In model/convclock/warm.py, add
  `"ib_bleed": "ib_bleed"` to WARM_NODES, and in bench/loop_warm.sp measure
  `warm_ib_bleed` at tstop as the other lines are measured. The ten-cycle run takes the
  same clamps, so it gains the clamp as well.
- Place the reference at the measured bleed offset. settling_run should take the pump
  bench's offset_ns, as ten_cycles already does, instead of the fixed LOCK_OFFSET.

The runs that show it (tt, 0.2 µs, the same fit and warm-up):

| run | vtune at 0.1 µs (V) | highest vtune before 0.15 µs (V) | rise (V) | filter charge at 0.15 µs (pC) |
|---|---|---|---|---|
| as the bench runs it | 1.614 | 1.652 at 64 ns | 0.265 | 4.79 |
| ib_bleed clamped to 0.911 V until 30 ns | 1.456 | 1.480 at 143 ns | 0.092 | 1.73 |
| ib_bleed clamped, reference 1.588 ns ahead | 1.423 | 1.441 at 143 ns | 0.054 | 0.94 |

With the bleed line clamped, vtune stays within 15 mV of its start for the first 30 ns and
the filter charge stays within 0.5 pC of zero, cycle by cycle. The climb after 30 ns is the
offset error of the second item: the filter gained 11.8 µA from 100 to 150 ns with the
reference 1.7 ns ahead, and 6.5 µA with it 1.588 ns ahead. The rest suggests that the
offset in this deck is nearer 1.46 ns, close to the 1.49 ns by which the locked run's up
pulse exceeds its down pulse, but we did not run that.

The runs came from a scratch script under build/ that set the clamp and the offset in the
loop bench's module before each run. The model and the decks were not changed.

## In the product

WARM_NODES holds ib_bleed, bench/loop_warm.sp measures it, and the settling run starts its
reference at the pump bench's offset_ns, as the ten cycles do. The tt loop bench after the
change locked with count and sign right (build/loop/tt, outside CI).
