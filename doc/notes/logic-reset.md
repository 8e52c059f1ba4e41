# Reset release on clk_ref

rst_n asserts at once in every flop of the logic and is released through a two-flop reset
synchroniser (rtl/reset_sync.sv) on each clock. The clk_ref side has its own synchroniser
(ref_reset), whose output resets the register block, sequencer, lock detector, tracker, the flag
synchronisers and the sender of the word handshake. The clk_div side keeps its two
(div_reset, and mash_reset on rst_n and mash_run). Every flop of a domain therefore leaves
reset on the same edge, the second after rst_n rises, and that edge is timed by recovery and
removal checks in the flow. rst_n itself reaches only the synchronisers.

## What failed

rst_n went straight to the 300 or so clk_ref flops, and the SDC timed it as a clk_ref input 0.2
to 2.0 ns after the edge, although firmware and the datasheet treat it as asynchronous. The
sequencer set bias_en only on its IDLE to BIAS edge. A release that freed the state flops one
edge before the bias_en flop took IDLE to BIAS with bias_en still low, and nothing set it again:
the search ran and the loop closed with the bias off, and no flag said so.

## Fix

- ref_reset releases every clk_ref flop on one edge.
- The sequencer sets bias_en on every enabled edge, not only in IDLE, so a bias_en flop that
  leaves reset an edge late still comes up on the next edge. It is still a flop, so the bias
  enable cannot glitch when the state code changes several bits at once (COUNT to SAMPLE).
- The SDC gives rst_n the flags' treatment: an edge only to start the bound, 2.0 ns by
  set_max_delay -ignore_clock_latency, and no hold check. Recovery and removal from each
  synchroniser's output to the flops it resets are timed as ordinary clocked checks.

## Check

tests/rtl/tb_reset_release.sv runs convclock_logic with no VCO and releases rst_n at 0.15 and
0.05 ns before a clk_ref edge, 0.05 and 0.15 ns after one, and 2.5, 5 and 7.5 ns after one.
Each phase runs three ways: every flop group on time, the bias_en flop held at its reset value
one edge past the sequencer's release, and (at ±0.15 ns) the state flops held one edge late.
The testbench holds a group late by forcing the flop and releasing the force just after the
edge, so the flop keeps its reset value until its next assignment. tests/test_reset_release.py
expects the outputs reset within 1 ns of the assertion, the sequencer out of IDLE exactly 3
edges after the release (4 with the state late), bias_en high at most 2 edges after that, the
first count window 240 cycles after leaving IDLE (the bias wait and one settling time), and
bias_en never low again. A word written on the first or second edge after a release is lost
and one on the third or fourth is taken. It also runs two planted faults on copies: bias_en set only in IDLE,
where bias_en stays low in all seven late-bias runs, and a sequencer on the raw rst_n, which
leaves IDLE one edge after the release.

| RTL | leaves IDLE (edges after release) | bias_en with its flop an edge late | result |
|---|---|---|---|
| b322e68 (before the fix) | 1 at every phase | never high in 400 cycles, at all seven phases | fails |
| this change | 3 at every phase | one edge after leaving IDLE | passes |

The bench cannot show metastability. At a release near the edge the first flop of ref_reset
may resolve either way, which only moves the release by one edge for the whole domain.

The logic bench's reset test (tests/logic/reset_tb.sv) still counts no unknown output bit.

## Writes after reset

The register block now leaves reset on the second clk_ref edge after rst_n rises, so a write
on either of those edges is lost, and the datasheet asks for the first write on the third edge
or later. The first logic bench run with the synchroniser (`python3 -m convclock.logicbench
--jobs 2` at c69ef41) gave failures = 16 of 27 because every case wrote its word on the first
edge after the release and then searched for the reset word 20.0. The cases now wait two edges
before that write, and the rerun at 81a8dde gave failures = 2 (drift_tt and end_band15_tt,
both listed, doc/notes/logic-bench.md).

## Flow

`FLOW_THREADS=2 bash flow/run.sh` with this change gave the recovery and removal figures below
(extracted layout of the routed block, 5 % derate). The worst recovery is mash_reset to the
modulator's flops on clk_div, and the worst removal ref_reset and div_reset to their own
domains' flops at the fast corner. The path from rst_n to the synchronisers is now the block's
worst setup path, 1.32 ns inside its 2 ns bound at the slow corner.

| figure | slow | fast |
|---|---|---|
| recovery slack (ns) | 5.985 | 6.967 |
| removal slack (ns) | 0.528 | 0.176 |
