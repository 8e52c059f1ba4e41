# Ten cycles: bankdrv in the loop

The ten reference cycles on transistors (bench/loop_full.sp) now run convclock, the whole top
level: the band's four level shifters and slow's, bankdrv, and synth. Until this change they
ran synth alone and held the 15 unit gates with bench/bank_hold.inc, fifteen voltage sources
through 5 kohm onto the gates. That put ideal sources between analog blocks in the run that
judges transistor_count, transistor_sign and power, and left bankdrv's supply out of the
power row. bank_hold.inc stays a fixture of the oscillator benches (vco_tune.sp, vco_noise.sp
and the bank step bench), which do not judge the loop.

The band is static in the run, as it is in lock. The band bits b0 to b3 sit at the fit's band
and slow is high, each driven from a 1.2 V source through 1 kohm as the logic drives them.
The unit gates have no source of their own. With slow high, each gate is held by bankdrv's
starved 0.1 uA driver on its 4 pF.

## Start

A gate driven at 0.1 uA into 4 pF takes tens of microseconds to reach its rail, and the
trip level pt runs on 7 to 90 nA. The run is 276 ns long, so bankdrv cannot start from
power-up. We clamp its nodes to their operating point instead, the same way the bias lines
are clamped (doc/notes/loop-ten-op.md).

| nodes | settled value from | clamped |
|---|---|---|
| unit gates u0 to u14 | bench/loop_bank.sp: bankdrv alone at the band with slow high, one operating point at the corner (about 1 s of CPU) | through 100 ohm, scaled with the supply as it ramps, let go at 30 ns |
| slope reference nbias, pbias; fast-fall level fl, vgb; trip level ta, vt, pt | the same operating point | the same |
| each unit's sense node r0 to r14 | the same operating point | the same |

The operating-point deck also gives bankdrv's supply current at the band, and the loop bench
refuses it if a unit gate there is more than 10 % of vdd from the rail the band asks for (unit
k high when band > k). bankdrv's vdd is the top level's vdd, so its current reaches the power
figure through i(vsup) with the rest of the loop.

The run writes the 15 gates. The loop bench prints their levels at the end, the largest move
of any gate after the clamps let go (ten_gate_move_mv), and the largest distance from the
asked rail at the end (ten_gate_off_rail_mv). A gate that ends more than 10 % of vdd off its
rail fails the bench.

## Results

The runs were made outside CI, one ten-cycle run a corner from the fit, pump offset and bias
lines of the clean-clone CI run at 9a55025 (schematic, all transistors, the prescaler as
extracted). The "before" column is that CI run. Lock comes from the settling run, which
carries neither bank_hold.inc nor bankdrv, so it is the CI run's figure at every corner.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| band | 9 | 9 | 5 | 5 | 14 | 14 |
| lock | 1 | 1 | 1 | 1 | 1 | 1 |
| count_ok / sign_ok | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| power from both supplies (mW) | 55.429 | 55.491 | 50.590 | 50.643 | 63.059 | 63.138 |
| bankdrv at its operating point (uA, mW) | | 23.4, 0.077 | | 20.2, 0.063 | | 27.6, 0.096 |
| step deviations (ns) | +2.102, -3.041 | +2.102, -3.040 | +2.259, -2.784 | +2.258, -2.784 | +2.063, -3.182 | +2.062, -3.184 |
| unit gates at the end, high / low (V) | | 3.298 / 0.000 | | 3.133 / 0.000 | | 3.463 / 0.000 |
| largest gate move after 30 ns (mV) | | 0.13 | | 0.12 | | 0.14 |
| ten-cycle CPU (s), old deck rerun here / new deck | 429 | 581 | 453 | 577 | 600 | 846 |

The whole loop bench then ran at tt through signoff, with bankdrv in its cell list
(`signoff sim signoff/convclock.toml loop --corner tt`). It gave the same figures as the
ten-cycle run above with lock, count, sign and power met, 627 s of CPU for the ten cycles and
1466 s for the bench.

Every high gate ends at the supply less the 0.1 ohm package drop, and every low gate within
0.1 mV of ground. The power rose by 0.062, 0.053 and 0.079 mW against bankdrv's 0.077, 0.063
and 0.096 mW at its operating point. To see where bankdrv's current goes, we ran a scratch copy
of the tt deck for 160 ns with a zero-volt source in series with bankdrv's vdd (not kept). It
read 23.7 uA from 60 ns on, against 23.4 uA at the operating point, so bankdrv draws its static
current in the run and the current reaches i(vsup). The rest of the loop drew about 5 uA less
than with the held gates, which we did not trace. The step figures moved by up to 13 fs of VCO
period, because the two decks start differently.

The ten cycles cost 27 to 41 % more CPU. The old deck rerun beside the new one on this machine
took 429 to 600 s, where the CI run at 9a55025 took 727 to 893 s with every core busy. Scaled
by the same ratios, we estimate 930 to 1260 s a corner in CI (not run), longer than the
settling run beside it (846 to 1020 s there), so the ten cycles now set the loop bench's time.

## The count at the run's end

The first ss run stopped in the count check with "the VCO edges do not span the divider
edges". The new start puts the loop's divider phase about 1.5 ns earlier than before against
the fixed end of the run, so the last divider edge (275.58 ns) fell after the last VCO edge
(275.30 ns); the divider delay at ss is 1.57 ns. The check asked for a VCO edge after every
divider edge. The count now stops at the last VCO edge, and the bench fails instead if the
oscillator stops more than 1 ns before the run ends. The ss run then judged 16 divider
periods, as before.
