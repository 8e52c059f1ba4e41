# Logic bench

The logic bench runs rtl/convclock_logic.sv in Icarus under cocotb and closes its loops
around a plant in Python (tests/logic/plant.py). `python3 -m convclock.logicbench` runs it
at tt, ss and ff, and `make logic` runs it and then stops, because the OpenROAD flow on the
logic is not built yet. The command prints `failures`, `cases` and, from a separate Icarus
reset test, `reset_unknown_outputs`.

## Plant

Every reference cycle the plant reads band, slow, pump_en and preset and sets the VCO period,
lo, hi and lockwin.

| part | what the plant does | where its numbers come from |
|---|---|---|
| VCO | frequency of the selected band at vtune, interpolated on the tuning curve | bench/vco_tune.sp at the corner's own temperature, run for each band when the logic first selects it |
| searchcnt | 2-bit ripple count of VCO/4 edges, cleared by count_clear, q0 and q1 0.3 and 0.5 ns late | behaviour in tests/logic/logic_tb.sv |
| divider | clk_div every 16 + p VCO periods | behaviour in tests/logic/logic_tb.sv |
| preset | vtune settles to vmid (1.6 V) with 0.1 µs | given |
| loop | vtune settles toward the point where the band makes the target, with 0.5 µs | given, near the settling run at tt |
| rails | an unreachable target drives vtune 0.2 V past the comparator's trip point | given |
| bank step | with slow high the frequency moves from the old curve to the new one over 5.5 µs | given, from the VCO note's gate slew |
| comparators | lo and hi with the set and clear points of each | bench/wincmp.sp at the corner |
| phase | up-minus-down width is the bleed offset plus the frequency error times 0.5 µs, and it slips by the frequency error times T every cycle while vtune sits at a rail | offset from bench/pump.sp at the corner |
| lockwin | high when that width lies outside the window | bench/lockwin.sp at the corner, or `--window-ns` |

The bands are tuned only when the logic selects them, so a search at one corner costs four
or five tuning runs and the bench never uses a band that it did not simulate. A band that the
logic never selected has no curve, and the plant fails rather than guess one.

## Cases

| case | corners | passes when |
|---|---|---|
| lock at 19.5, 19.6, 20.0, 20.25, 20.5 | tt, ss, ff | lock within 60 µs, held 5 µs with no loss or range error, vtune inside both comparators' clear points; or a range error that the end band's curve justifies |
| outside above (22.5) | tt | range error at band 0 that the curve justifies, and no lock for 5 µs |
| outside below (19.0) | ff | the same at band 15 |
| end band 0, end band 15 | tt | a target that the end band makes 80 mV inside its window edge locks in that band with no range error |
| word step 0.04 | tt | no restart, the clk_div side takes the new word, lock held 5 µs |
| word step 0.06 | tt | restart, lock cleared at once, relock, no loss flag |
| drift | tt | VCO slowed by 30 MHz over 40 µs: the tracker steps to a faster band, no loss or range error, vtune back inside the window |
| loss and relock | tt | an 8 ns phase kick drops lock and sets loss, the loop relocks, loss stays until cleared |
| reset in the search | tt | reset in the first count window gives the reset values at once and a cold start to lock |

The reset test (tests/logic/reset_tb.sv) runs the clocks and flags from an unknown start,
asserts reset and counts every output bit that is not 0 or 1 from the first reference edge in
reset until 40 cycles after its release.
