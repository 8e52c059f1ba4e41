# Logic through the OpenROAD flow

The logic (top module convclock_logic, rtl/*.sv) goes through the stock OpenROAD flow scripts
installed at /opt/orfs/flow, on the ihp-sg13g2 platform with sg13g2_stdcell at 1.2 V.
`bash flow/run.sh` (also `make flow`, and the second half of `make logic`) empties build/flow,
runs the flow's `make finish drc` there with flow/config.mk as its design configuration, and
then reads the figures below from the flow's own reports with model/convclock/flow.py. The script
is the command bench `flow` of signoff/convclock.toml. A failed flow step, or a report that is
missing or can't be read, ends the script with a non-zero exit.

The script sets FLOW_HOME (default /opt/orfs/flow) and PDK_ROOT (default /opt/pdk) itself.
KLayout and OpenROAD want a writable HOME, so when HOME is empty, as in CI, it points HOME at
build/flow/home. The flow uses 3 threads (FLOW_THREADS changes that). The flow's own
`make lvs` fails as installed, so it is not run.

## Figures

| figure | read from | meaning |
|---|---|---|
| setup_slack_ns | reports/.../6_corners.rpt | worst setup slack over the slow and fast corners, 5 % derate |
| hold_slack_ns | reports/.../6_corners.rpt | worst hold slack over the slow and fast corners, 5 % derate |
| recovery_slack_ns, removal_slack_ns | reports/.../6_corners.rpt | worst recovery and removal slack over both corners |
| SIDE_slack_slow_ns, SIDE_slack_fast_ns | reports/.../6_corners.rpt | each of the four at each corner |
| route_violations | logs/.../5_2_route.json | detailed-route violations plus nets with antenna violations |
| drc_violations | reports/.../6_drc.lyrdb | markers of the platform's KLayout deck (sg13g2_minimal) on 6_final.gds |
| drv_violations | logs/.../6_report.json | max slew, capacitance and fanout violations at both corners |

6_corners.rpt is written by flow/corner_report.tcl at the end of the final report, after the
flow has extracted the routed block with its RC rules. It takes the worst slack of each corner
(OpenROAD 26Q2 calls them scenes), over every path group, asynchronous checks included, and
then the worst recovery and removal slack of the asynchronous path group alone. A corner
without a recovery or removal check writes inf, which the figure script refuses, as it refuses
a missing or repeated line. Setup can be worst at the fast corner and hold at the slow one
(q1 is fastest where the logic is fastest), so every figure takes the worse of the two.

## Settings

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog through read_slang, which is built into this Yosys |
| CORNERS | slow fast | both corners are repaired, not only the one the platform loads |
| SLOW_LIB_FILES, FAST_LIB_FILES | 1.08 V 125 C, 1.32 V -40 C | the platform's stdcell corners |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns | repair aims past zero |
| ABC_CLOCK_PERIOD_IN_PS | 7100 | the SDC sets periods through variables, which the platform's scan can't read |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | |
| PDN_TCL, CORE_MARGIN | flow/pdn.tcl, 2 um | the platform's grid without its core ring (see DRC below) |
| MAKE_TRACKS | flow/make_tracks.tcl | tracks at 0.48 um across and 0.42 um up on Metal1 to Metal5, the cells' own grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 on Metal2 to Metal5 |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 50 um | Liberty's fanout limit of 8 holds on clock nets too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | timing is repaired after the SDC is read again with the tree built |
| PRE_DETAIL_ROUTE_TCL | flow/decaps.tcl | decaps and fillers placed before detailed routing |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decaps after routing |
| USE_FILL, FILL_CONFIG | 1, flow/fill.json | metal fill, closer on Metal2 and Metal3 than the platform's |

The port delays in the SDC count from the mean clock arrival at the registers
(at_mean_arrival from /opt/signoff/sdc.tcl). Before the tree exists that is plain `-clock`.
Once the tree is built, flow/post_cts.tcl sets `::clock_tree_built`, sources the SDC again
(through CONVCLOCK_SDC, because SDC_FILE is no longer set in that step), so each port delay gets
a reference pin at the register nearest the mean arrival, and then runs the flow's
repair_timing_helper and detailed_placement. The flow writes these delays into every later SDC.

## Constraints

| clock | port | period | source |
|---|---|---|---|
| clk_ref | clk_ref | 10 ns | reference, 100 MHz |
| clk_div | clk_div | 7.8 ns | divider output at its fastest (N = 16 at 2.05 GHz gives 128 MHz) |
| q1 | q1 | 7.1 ns | searchcnt's second stage, VCO/16, 141 MHz with the VCO at 2.25 GHz |

q1 clocks the count extension on both edges, so rise_count to fall_count is a half-period
path. Every clock has 0.2 ns of setup and 0.05 ns of hold uncertainty, and the derates are 0.95
early and 1.05 late on every cell and net. Inputs are driven by sg13g2_buf_4 and outputs carry
20 fF, about a level shifter's input and the wire to it.

| ports | clock | delay (min, max) |
|---|---|---|
| reg_write, reg_address, reg_write_data | clk_ref | 0.2, 2.0 ns in |
| reg_read_data, bias_en, pump_en, preset, count_clear, band, slow, locked, loss, range_error | clk_ref | 0.0, 2.0 ns out |
| p | clk_div | 0.0, 2.0 ns out |
| lo, hi, lockwin, rst_n | clk_ref at 0 ns | held to 2 ns by set_max_delay, no hold check |
| q0 | q1 at 0 ns | in the q1 crossing below |

The domains are asynchronous, and each crossing keeps a bound (set_max_delay
-ignore_clock_latency) with its hold check removed:

- clk_ref to clk_div and back, one clk_div period (7.8 ns). The word crosses by the toggle
  handshake in word_sync, its request and acknowledge through sync2, and the resets reach the
  clk_div side through reset_sync.
- q1 to clk_ref, 3 ns. The sequencer samples the extension and q1 q0 at the end of the count
  window, and the half that it picks has been still for two VCO/4 periods (3.5 ns at 2.25 GHz).
- clk_ref to q1, 3 ns. count_clear also clears the extension, and its release must reach the
  extension before the first q1 rise, two VCO/4 periods after the cell's own release.

rst_n reaches only the reset synchronisers (ref_reset on clk_ref, div_reset and mash_reset on
clk_div), so it is bounded like the flags. Recovery and removal are timed from each
synchroniser's output to every flop it resets, as clocked checks of its own domain.

## Results

The last run is `signoff sim signoff/convclock.toml flow` at commit a3f5557, with HOME empty
and CI=true. It took 6 min 12 s of wall time and 13 min 45 s of CPU on 3 threads. Detailed
routing took 237 s of that and the KLayout DRC about 30 s. The run before it, at cced6e2
(the same flow with two SDC comments fewer), gave the same figures.

| figure | value | limit |
|---|---|---|
| setup_slack_ns (slow) | 1.710 | >= 0 |
| hold_slack_ns (fast) | 0.115 | >= 0 |
| route_violations | 0 | 0 |
| drc_violations | 0 | 0 |
| drv_violations | 0 | 0 |

The worst setup path at the slow corner is a comparator flag into its synchroniser against
the 2 ns bound. Among the clocked paths clk_ref has 2.29 ns and clk_div 2.72 ns. At the fast
corner the slow corner's hold slack is 0.347 ns, and the fast corner's setup slack 1.884 ns.
The block is 332.6 um square and holds 3036 cells (341 flip-flops) in 46,648 um2, plus 6134
decaps and fillers.

The word guard keeps the searched word in 25 more flip-flops. `FLOW_THREADS=2 bash flow/run.sh`
at commit 9d7f6b1, which has the guard, against the same command at 552df6f before it:

| figure | 552df6f | 9d7f6b1 |
|---|---|---|
| setup_slack_ns (slow) | 1.710 | 1.703 |
| hold_slack_ns (fast) | 0.115 | 0.102 |
| route, DRC and DRV violations | 0, 0, 0 | 0, 0, 0 |
| cells (flip-flops) | 3036 (341) | 3101 (366) |
| cell area (um2) | 46,648 | 48,196 |
| die area (um2) | 110,639 | 114,379 |
| flow time on 2 threads (s) | 419 | 429 |

The reset synchroniser on clk_ref and the word range guard add three flip-flops, a buffer tree
on the synchronised reset (synthesis maps 61 buf_4 and buf_8 against 17) and the word
register's refusal. Both columns are `FLOW_THREADS=2 bash flow/run.sh`, at b322e68 and with the
change (commit c69ef41); the b322e68 run read its figures with that commit's script, which
kept only slow setup and fast hold, so its other two slacks are read from its corner report.

| figure | b322e68 | c69ef41 |
|---|---|---|
| setup slack, slow and fast (ns) | 1.703, 1.882 | 1.325, 1.736 |
| hold slack, slow and fast (ns) | 0.322, 0.102 | 0.345, 0.111 |
| recovery slack, slow and fast (ns) | not reported | 5.985, 6.967 |
| removal slack, slow and fast (ns) | not reported | 0.528, 0.176 |
| route, DRC and DRV violations | 0, 0, 0 | 0, 0, 0 |
| cells (flip-flops) | 3101 (366) | 3240 (369) |
| cell area (um2) | 48,196 | 50,105 |
| die area (um2) | 114,379 | 119,526 |
| flow time on 2 threads, wall and CPU (s) | 373, 656 | 365, 636 |

The worst setup path is now rst_n into mash_reset against its 2 ns bound (1.325 ns at the slow
corner), and the comparator flags come next. The worst removal is ref_reset to the tracker's
hold-off counter and div_reset to the word handshake's receiver, 0.18 ns at the fast corner.

## DRC and density

The platform's minimal deck checks the kit's global density of Activ (35 to 55 %), Metal1 to
Metal5 (35 to 60 %) and TopMetal1 and TopMetal2 (25 to 70 %) over the whole GDS. The stock flow
leaves a small block far below that. The kit's own filler script
(libs.tech/klayout/tech/scripts/filler.py) fills only inside a seal ring, so on a block it adds
nothing. We got there in four runs. The densities below were counted with a short KLayout
script on merged shapes over the block's box, which is not committed.

| run | change | markers | where it stood |
|---|---|---|---|
| 1 | stock fill cells, no metal fill | 14 | every density rule (Activ 24.9 %, Metal2 7 %, TopMetal1 10.7 %) |
| 2 | decaps before detailed routing, the platform's metal fill | 6 | Activ 33.6 %, Metal2 17 %, Metal3 19 % |
| 3 | grid without its ring, 2 um margin, Metal2 and Metal3 fill 0.9 um apart and 0.5 um from wires | 2 | Metal2 30 %, Metal3 32 % |
| 4 | Metal2 and Metal3 fill down to 1 by 0.6 um, 0.6 um apart and 0.45 um from wires | 0 | Activ 40.1 %, Metal2 36.3 %, Metal3 39.9 % |

Metal2 is the closest, 1.3 points above its floor. The core ring's band held no Activ, so the
grid now runs its TopMetal stripes to the block's edge, where the chip's grid can meet them.

## Failures met

| symptom | cause | fix |
|---|---|---|
| final report stopped with 'invalid command name sta::worst_slack_corner' | OpenROAD 26Q2 has scenes, not corners, in its STA commands | sta::worst_slack_scene and report_checks -scenes |
| one max fanout violation, clkbuf_0_clk_div driving 16 | at CTS_BUF_DISTANCE 100 um the H-tree put no buffers between the root and 16 leaf buffers | CTS_BUF_DISTANCE 50 um |
| DPL-0002, a gap of 2 sites could not be filled | filler_placement with decaps alone before routing | sg13g2_fill_2 and sg13g2_fill_1 in the same call |
| our fill rules had no effect | the platform's config.mk sets FILL_CONFIG with a plain assignment after the design's file is read | `override export FILL_CONFIG` |
| 14, then 6, then 2 density markers | see the table above | see the table above |
