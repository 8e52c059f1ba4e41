Design review
=============

The plan was reviewed before any circuit work by readers who had no part in it and worked
only from the requirements and the plan. A second reading of the plan added cases S1 to S3.
No circuit was simulated in either reading. The first loop on transistors was then read as a
design review (F1 to F11), and the second-cut VCO and filter plan that answers F2 was read by
one reviewer with no part in it before its circuit work (V1 and V2, worked with the loop
model and small-signal runs of one bank unit at tt, ss and ff). Cases L1 and N1 were found
while building the logic and the noise estimate, T1 while planting the faults, C1 and C2 in
the crossing runs, P1, P2 and D1 while starting the loop and building the cold start, and
B1 while shortening the benches. The project after its logic, model and corner work was
read once more by one reader with no part in it (G1 to G7), with the model run on a tt fitted
parameter file, one Icarus run of the register block and one clean CI run. The thermometer
bank plan was read by one reviewer with no part in it before its circuit work (K1 to K6), with
transients of one bank unit under a 2 GHz tank swing at ss and ff at -40 and 125 C and at tt,
DC runs of the unit switch's resistance, operating points of an rppd and diode slope reference
over process, temperature and vdd, the tuning runs of band 7 at tt, band 0 at ss 125 C and
band 15 at ff -40 C, band 7's level runs against the binary core, and a parse of the top level.
The project after its flow, datasheet and drift work was read by one reader with no part in it
(J1 to J7), with Icarus runs of the logic and the modulator, the flow's figure script on a
made-up corner report, the loop model on a tt parameter file and one clean CI run. The
project with the thermometer bank was read once more by one reader with no part in it (H1 to
H10), with two runs of the bank driver's ramp bench, one VCO run of the tuning path's step
response, AC runs of the loaded tank, the noise functions on a published worked example and
one clean CI run. Case H11 was found at ss near the top of the word range.
Each fault below has a test or run in the project, or a row in ``signoff/pending`` until that
part is built.

Severity is high where the fault stops the loop from locking or breaks a binding row,
medium where it eats margin that another row needs, and low where it misses a design aim or
a bench setting and touches no row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A beta-multiplier pump current scales as 1/(mu Cox R^2), so Icp R1 grows 1.5x at ss
       and the phase margin falls to 45 deg, or 34 deg where Kvco reaches 45 MHz/V.
     - high
     - Icp and the bleed come from one flat reference voltage over an rppd matched to R1.
       Kvco is held to 24 to 38 MHz/V by staggered varactor slices. The filter puts the
       crossover at 0.85 MHz with the zero at a sixth of it and poles at 6, 12 and 25 times.
     - Row phase_margin at every corner, band and window step (see F1 and F2); the pump
       bench prints Icp R1, which holds at 4.04 to 4.10 V.
   * - R2
     - An unslewed 23.5 MHz bank step moves the divider phase by 2.2 to 2.9 ns, which with the
       modulator's 1.03 ns exceeds a quarter reference period and trips loss of lock.
     - high
     - Tracker bank changes are slewed by an RC on the switch gates and bypassed during the
       search. The lock detector window is the offset plus or minus 2 ns.
     - Rows drift_phase_error and drift_cycle_slips from the model's ramp at every corner
       (tests/test_drift.py steps a band both ways with a slewed and an unslewed step); the
       logic bench's drift case, in which a 30 MHz drift over 40 us steps the band once and
       lock holds. The gate RC is not a frequency slew (S3).
   * - R3
     - A MOS varactor with its gate on the tank and its channel on vtune has its knee near
       2.4 to 2.5 V, so Kvco is near zero at the window centre.
     - high
     - The varactor slices are AC-coupled to the tank and biased from vvar, which puts the
       knee at the window centre.
     - VCO tuning bench per band at -40 and 125 C; rows vco_range and band_overlap.
   * - R4
     - The modulator's divider phase spans two VCO periods each way (1.02 ns at 1.95 GHz).
       If the level shifter swallows a short reset pulse at ss, the smallest up pulse goes
       negative and the pump works both ways.
     - high
     - The bleed is 0.16 Icp, an offset of about 1.6 ns. The PFD reset pulse is at least twice
       the shifter delay at ss, and the pump bench drives the pump through the shifters.
     - Rows one_sided and one_sided_mismatch; the PFD bench prints the reset over the
       shifter delay; the loop run prints the up and down pulse widths at lock.
   * - R5
     - At vtune 2.5 V and 3.135 V only 0.43 V remain for the up switch, cascode and source
       at 125 C, so long pulses lose charge and folding returns.
     - medium
     - The window is 0.8 to 2.4 V, and the pump holds its current from 0.25 V below to
       0.25 V above it at ss.
     - Pump bench: up and down current over the compliance range at each corner.
   * - R6
     - Counting 128 reference cycles at N = 20 resolves 15.6 MHz, so a search can stop a band
       off and leave vtune outside the window.
     - high
     - The search counts VCO/4 edges on a 2-bit hv ripple counter (3.1 MHz a count) and
       compares the two nearest bands.
     - Search counter bench; logic bench search cases at tt, ss and ff; row cold_start, whose
       model runs the search of seq.sv on the corner's curves (checked against seq.sv in
       Icarus by tests/test_drift.py).
   * - R7
     - At ss and word 20.5, band 0 reads one count short at vmid, a range error is flagged
       and the loop never locks although vhi would reach the target.
     - high
     - The loop closes in the end band too. A range error needs the end band's comparator
       to hold after the lock time.
     - Logic bench end-band and outside-every-band cases, and row cold_start at words 19.5,
       20.0 and 20.5.
   * - R8
     - A word write of 0.5 while locked drives vtune into the pump's limit and slips a cycle
       every 130 reference cycles.
     - medium
     - A write that lies 0.05 or more from the word of the last search restarts the search
       (G1).
     - Logic bench word steps of 0.04 and 0.06, and case word_walk. The model's word step is
       not built yet.
   * - R9
     - The first filter values give 1.40 MHz at 30 MHz/V and 1.19 MHz at 26 MHz/V, below the
       bandwidth limit.
     - medium
     - The loop is centred at a crossover of 0.85 MHz, and the row is judged at the
       window-centre Kvco of the band that the search picks for word 20.0.
     - Row loop_bandwidth.
   * - R10
     - At ff the phase step settles to 1 % in 4.06 us, so a 4 us settling run is too short.
     - medium
     - The settling run lasts up to 8 us. Where the all-transistor run exceeds 30 minutes a
       corner, the split run stands in.
     - Loop bench; the CPU time of the all-transistor run is recorded in the README.
   * - S1
     - With a binary bank and equal gate RCs, the 7 to 8 step turns the rising gate on well
       before the three falling gates turn off, so for about a time constant all 15 units
       are connected and the VCO drops by about 8 steps. The divider slips within a few
       cycles.
     - high
     - Build the bank from 15 equal thermometer units so that a tracker step moves one
       switch. Simulate the 7 to 8 step both ways on transistors.
     - bench/vco_slew.sp at tt (schematic) confirmed it on the binary bank: through the carry
       every bit is on at once and the VCO sits 120 to 140 MHz below both codes from 0.6 to
       4 us after the step, in both directions. A trial thermometer cell gave the right code
       at all 16 codes at ss -40 C. The product bank is now 15 equal units in vco_core, with
       the decoder and slewed drivers in bankdrv, whose bench gives the right code at all 16
       codes at -40 C in the blocks bench at every corner, and the bank step bench moves one
       unit from 7 to 8 and back (doc/notes/vco-bank-plan.md, doc/notes/bankdrv-design.md).
   * - S2
     - The lock detector's window of the offset plus or minus 2 ns has no circuit to measure
       it. Sampling on the reference clock cannot tell 3 ns from 6 ns, and gate delays drift
       over corners.
     - high
     - A transistor phase-window cell feeds the lock detector, measured at every corner and
       used by the model and the logic bench.
     - cells/lockwin.spice with bench/lockwin.sp in the blocks bench at every corner (window
       -0.59 to 4.08 ns at tt, -0.83 to 3.70 ns at ss, -0.47 to 4.30 ns at ff, schematic).
       The logic bench runs the same deck at tt, ss and ff for its plant.
   * - S3
     - A 5 us gate RC does not give a 5 us frequency change. The switched capacitance moves
       from 10 % to 90 % over a few hundred millivolts of gate swing, so the step is nearly
       unslewed for the loop.
     - high
     - Specify the slew as VCO frequency against time, measure it on transistors at each
       corner in both directions, and drive the drift model and the tracker wait with it.
     - The blocks bench measures unit 7's step as frequency against time at every corner and
       both temperature ends, both directions, from bankdrv's gate ramp and the oscillator's
       frequency at a staircase of gate levels (schematic, composed from two runs), prints
       the 10 to 90 % time and the full swing, and hands it to fitted.json for the drift
       model (doc/notes/vco-bank-step.md). The logic bench's plant takes its step time from
       the gate ramps.
   * - F1
     - The model built its filter from fixed typical values at every corner but took the
       corner's pump current, so at ss it saw Icp R1 = 3.60 V where the circuit has 4.04 V and
       capacitors 10 % too small. With the corner's own values the worst phase margin is
       about 47 deg at ss and ff.
     - high
     - The model's filter is cells/lf.spice itself, each element valued through ngspice at the
       corner and joined by nodal analysis.
     - Row phase_margin at every corner and the loop bandwidth at tt; tests/test_filter.py holds
       the model against an .ac of the whole cell at tt, ss and ff within 0.5 %, and blocks
       prints lf_model_error_pct at every corner.
   * - F2
     - C4 was sized for 0.3 pF of VCO input, but the VCO measures 0.5 to 1.4 pF at vtune, so
       the last pole sits near 7 MHz. With each corner's own elements the worst phase margin
       is 46.5 to 47.9 deg. Single window steps of Kvco span 13 to 42 MHz/V.
     - high
     - Redesign the filter's last sections around the measured Cvco(vtune) and narrow the
       VCO's gain spread, for at least 53 deg at every corner, band and window step, with the
       modulator's share of the jitter at or under 0.9 ps.
     - Row phase_margin at every corner, band and window step, with the Cvco of each step.
       The second-cut filter is in cells/lf.spice (doc/notes/vco-filter-plan.md). The VCO's
       gain spread is not narrowed yet. Blocks prints jitter_mash_fs and
       jitter_mash_share_pct.
   * - F3
     - The sign check compared the sign of the mean phase error with the vtune change, but in
       lock the divider trails by the 1.6 ns offset, so a reference leading by 1 ns calls for
       a falling vtune, which the check called wrong. The run also started 0.45 us after
       power-up with vtune still sagging.
     - high
     - The sign check judges the correction against the pump bench's offset. The whole loop
       has no operating point in ngspice, so the run starts in lock another way: the bias
       lines are clamped to values from a short warm-up deck at the corner until 30 ns,
       cpout is held at the locked vtune, and the reference is placed on the loop's own
       divider edge at the offset, then steps 2.4 ns early and 4.8 ns late. The run takes
       about 1900 s of CPU against 3400 to 4100 s.
     - Row transistor_sign at every corner, with both steps judged
       (doc/notes/loop-ten-op.md); tests/test_loop_measure.py covers the sign check, the
       review's case included, and tests/test_loopbench.py the stepped reference and a
       reference that never starts.
   * - F4
     - The settling run's 8-cycle mean carried the modulator's divider phase while the model
       ran without the modulator, so settling compared 2.66 us with 0.95 us.
     - medium
     - The model is driven with the run's own modulus sequence, and one function gives
       settling and peak for both, the peak with its sign.
     - Rows model_settling and model_peak at every corner; tests/test_loopbench.py drives the
       model with a held word, a bumped word and the modulator's own sequence. The 10 % band
       of the old 1 ns step (0.1 ns) lay inside the 8-cycle mean of the modulator's phase,
       which swings about 0.12 ns, so run and model left it on the same cycle and both gave
       2.66 us at every corner. The step is now 2.5 ns, and the loop settles in about 0.4 us
       (doc/notes/loop-settle-band.md).
   * - F5
     - No test reached the code behind count_ok, sign_ok, power_mw, locked, settling, peak,
       phase_margin, loop_bw or one_sided_margin. A swapped supply-current sign gave a
       negative power that passed, and the figure parser could take a value from the next
       line.
     - high
     - Known-answer, both-order and garbled-input tests for each judged figure. A negative
       power fails, the parser reads one line a figure, and failed measures, aborted runs and
       empty logs fail.
     - pytest in CI: tests/test_loop_measure.py, tests/test_loopbench.py, tests/test_benches.py
       and tests/test_spice.py.
   * - F6
     - The cells held only devices, with no wire load inside them or between blocks. 10 fF on
       a prescaler latch node adds about 15 ps against a 227 ps half period at 2.2 GHz.
     - medium
     - Estimated wire capacitors inside the cells (3 to 5 fF) and between blocks (10 to
       20 fF), removed from a block only when it is drawn and extracted.
     - Built for the divider side: 3 to 5 fF on every net inside prescaler, cml2cmos,
       cmos_div23, divsync and searchcnt, 10 to 15 fF between the blocks in mmd and on tp,
       tn, div, up and dn in the top level. The divider bench counts every modulus with them
       at every corner and temperature end. The pump, PFD and lock window carry their wire
       estimates (PFD bench at every corner). vco_core carries 3 to 5 fF on its tank, tail,
       bases, bank nodes and unit gates. The prescaler is drawn: its estimates are gone and every bench
       with the divider simulates its extracted netlist, which carries 15 to 30 fF on a
       latch's shifted copy rather than the 4 fF estimated, and twice the gate currents
       (doc/notes/prescaler-layout-speed.md).
   * - F7
     - The divider bench drove 0.4 V a side at vdd - 0.3 V while the tank gives 0.39 to 0.48 V
       peak to peak a side at vdd. Bias currents were ideal sources, and the VCO was loaded
       with 40 fF in place of the prescaler.
     - medium
     - Drive the divider at the tank's least measured swing and common mode, take bias
       currents from the bias cell, and load the VCO with the prescaler cell.
     - The divider bench drives the divider at the least tank swing of the same corner's
       tuning runs, on vdd, through 138 ohm, with its bias from the bias cell (see G3). The
       tuning deck loads the tank with the extracted prescaler and cml2cmos and takes the
       bias cell's currents, but only the blocks bench's runs at the bounding points carry
       that load; the sweep takes a 5 fF stand-in because a loaded run costs 35 to 57 s
       (pending vco-load-breakdown). The divider is driven at the loaded least swing.
   * - F8
     - The CML tails came from the beta multiplier (0.73 to 1.55 times over corners) into rppd
       loads, so the CML-to-CMOS input pair reached Vbc of +0.7 V at ss 125 C.
     - high
     - Feed the CML tails from the flat current so their swings hold over corners, and keep
       Vbc at or under 0 V at ss 125 C.
     - The prescaler and cml2cmos tails take the flat current. The divider bench prints the
       largest Vbc of every switching pair, at or under 0 V at every corner and temperature
       end (-0.07 V in the prescaler and -0.21 V in cml2cmos at ss 125 C, schematic).
   * - F9
     - The pump's charge bends by about 0.1 ns below 2 ns of up pulse, inside the 1.4 to
       3.5 ns that the up pulse spans in lock, so the bend folds shaped noise.
     - medium
     - Measure charge against width in 50 ps steps from 1.2 to 3.6 ns at each corner, keep
       the lock range clear of the bend and give the model the measured curve.
     - bench/pump_charge.sp in the blocks bench at every corner, which hands the charge curve
       to fitted.json. With xc2 at 12 pF, which flattens the up source's bow, and the down
       current no longer sagging, the lock range clears the bend by 904, 886 and 254 ps at
       tt, ss and ff (charge_measure run alone, schematic), and the blocks bench at ff gives
       254 ps too (note Pump charge bend at ff).
   * - F10
     - The VCO pair's peak Vce is 1.54 V at tt and about 1.65 to 1.7 V at ff cold, at the
       npn13G2's open-base breakdown.
     - high
     - Lower the base bias or its feed resistance so peak Vce stays at or under 1.5 V at ff
       -40 C.
     - The bases sit at 0.85 vdd and the tail takes the bias cell's flat current. The
       blocks bench prints the pair's peak Vce over the sweep and the loaded runs at both
       temperature ends (vce_peak_max_v); the loaded band 0 run at ff -40 C gave 1.471 V and
       the peak Vbc at ff 125 C +0.117 V (schematic, outside CI).
   * - F11
     - CI took 53 minutes before the jitter, mismatch and fault runs were added, a failing run
       dropped the pending list, a README figure was computed by no code, and the plots did
       not name the command that made them.
     - medium
     - Cut the ten-cycle run and the loop bench's own fit, print the pending list and the
       wall time whatever the outcome, compute or drop the figure, and name each plot's
       make command.
     - .ci/run prints the pending list and the wall time on every exit. The README's least
       up pulse beyond the down pulse is computed by the loop bench from the settling run.
       Each plot names its make command. The ten cycles start in lock (F3), the settling run
       is 2.7 us long instead of 4.8 us, the VCO sweep counts each level in a run of its own,
       and the divider bench steps through every modulus in one run. The last CI took 3429 s
       on 8 cores, within 75 minutes and above the specification's aim of 30 (pending
       ci-time).
   * - V1
     - Review of the second-cut VCO plan. A slew current of 0.1 uA into 4 pF follows 1/R of
       rppd and the capacitor follows cap_cmim, and the unit's turn-on region moves, so the
       10 to 90 % step takes about 3.7 us at ff -40 C against the plan's 6.4 us. At ss 125 C
       the full gate swing takes 15400 reference cycles, more than the plan's 14000-cycle
       wait.
     - medium
     - Size the slope current at ff -40 C, derive each corner's slew limit from the drift
       model on the measured frequency against time, and make the tracker wait at least
       15500 cycles (16384).
     - bank_wait is 16 bits and resets to 16384 cycles; tests/logic/tracker_tb.sv counts
       16484 cycles of wait after a step from reset and 65635 at 0xffff. On the trial
       thermometer cell the longest gate swing was 170.7 us at ss -40 C. The product's
       bankdrv takes its slope from a local rppd reference; its longest gate swing is
       158.4 us (ss -40 C), and the wait is judged on the frequency's full swing, which the
       blocks bench prints (case K5).
   * - V2
     - Review of the second-cut VCO plan. A cut of 41.9 fF in the fixed capacitor between tp
       and tn is 84 fF a side, not 40 fF, so the ss top margin would end at 20 to 27 MHz.
     - medium
     - Size the cut from the load measured on the tuning bench plus 37 fF a side, and print
       the margin at each end of the range.
     - Blocks prints range_margin_low_mhz and range_margin_high_mhz. The cut was sized this
       way on a trial copy (33.6 fF between tp and tn) and is not in the cell yet.
   * - L1
     - The band search counted 129 reference cycles instead of 128, so every count came out
       3 to 5 high at 2 GHz and a near tie picked the wrong band.
     - medium
     - The count is sampled on the window's last edge.
     - Logic bench lock cases at tt, ss and ff, and the count test at 997 sampling phases.
   * - N1
     - Pump noise weighted by each state's duty counts the bias noise that the up and bleed
       currents share twice, and gave 2.46 ps from the bias alone. In lock the up charge
       equals the bleed charge, so the shared noise cancels at low frequency.
     - medium
     - The pump's noise is windowed by the lock pulses with the measured correlation of the
       two references.
     - Row jitter; tests/test_noise.py checks the cancellation and the window.
   * - T1
     - The pump lock deck spanned 1.2 to 2.1 ns of up-minus-down width, so a sample with less
       than about 0.28 ns of one-sided margin stopped the bench instead of failing its row,
       and a planted bleed fault was no catch.
     - medium
     - div's lag starts at -0.3 ns and grows by 0.6 ns a cycle over the same run.
     - Faults bleed_ratio and bleed_diode, each caught by row one_sided_mismatch (-414 ps at
       tt with bleed_ratio, make pump on a patched copy, against 832 ps clean).
   * - C1
     - bench/bias.sp stopped at ff 125 C and 3.135 V with a time step too small in the
       bandgap npn, because the trap integrator stalled with a 2 ns maximum step.
     - low
     - The deck's maximum step is 0.5 ns. The currents at tt, ss and ff move by at most
       0.03 uA.
     - make crossings, bias rows (settles in 0.57 us there).
   * - C2
     - The down shifter's falling edge took 206 ps at ss -40 C against its 200 ps aim.
     - low
     - XPin widened to 12 um and XNin to 0.8 um.
     - make crossings, lvshift_down rows (160 ps at ss -40 C, rise 113 ps).
   * - P1
     - The pump's gate pulls pu to vdd, so after a release the 100 uA reference must slew the
       8 pF on pu back down and the up current reaches 90 % only 98 to 178 ns later, while
       the down side and the bleed act at once. The same lag follows power-up.
     - high
     - The up switch's driver and its dummy's are NANDs with gateb, xp8 is gone and xn13 is
       tied on, so the up reference runs while gated and the mirror ratio holds.
     - bench/pump_gate.sp at ss, tt and ff, outside CI: the up current is at 90 % 1.18,
       0.84 and 0.63 ns after a release, against 178.5, 130.6 and 97.0 ns before. The pump
       bench at tt keeps its currents and offset, and one_sided_mismatch at tt keeps 793 ps
       (doc/notes/pump-up-release.md). The lag after power-up is taken out of the loop
       runs by their bias clamps.
   * - P2
     - After a gate release the down current reaches 76 to 83 % within 2 ns, but 90 % only
       21 to 28 ns later, because xn8's gate charge kicks ib, which carries only its 4 pF.
     - medium
     - The down switch is gated at its driver as the up switch is, and a second gated stage
       drives an 85 fF cap from dnc to ib, which hands back the charge that xn8 draws when
       the switch closes.
     - bench/pump_gate.sp at ss, tt and ff, outside CI: the down current is at 90 % 0.71,
       0.51 and 0.40 ns after a release and within 1 % of its settled value from 1.5 ns on.
       A 12 or 16 pF xc1 and the driver gating alone were tried first (note Pump down
       current after a gate release).
   * - B1
     - At a fixed vtune the tuning bench's count wanders by about 1 MHz between 8 and 50 ns,
       a vtune step leaves a tail of 0.3 to 0.6 MHz past 42 ns, and at 2.4 V the frequency
       jumps by about 2 MHz. No re-timing of the bench reproduces the old staircase to
       0.2 MHz.
     - low
     - The cause is the tail mirror: the tail node's ripple at twice the tank frequency
       reached nmirror through XQtail's junctions, the follower rectified it, and the pair
       flipped between unequal states. XQtail's base is now fed through 2 k and 5 pF, which
       cut the spread from 0.64 to 0.01 MHz at 2.4 V (tt, schematic, outside CI).
     - doc/notes/vco-tune-wander.md; every level run of the blocks bench.
   * - D1
     - The lock detector sets its flag about 1 us after the loop closes in the model, while
       the phase is still settling inside the window.
     - medium
     - Open. The window and the 64 good cycles stand as designed.
     - Row cold_start (doc/notes/model-drift-coldstart.md).
   * - G1
     - The register block compares each word write with the previous word, not with the word
       of the last search. Seven writes of +0.04 from 19.60 cause no restart, and vtune climbs
       to 2.31 V. Word 19.88 then needs 2.46 V, above hi, so the tracker steps 8 to 7 through
       the binary carry and about 20 reference cycles slip.
     - high
     - Compare every write with the word of the last search and restart the search when they
       differ by more than 0.05.
     - The register block takes the word at the edge that starts every search (the end of
       the bias wait and every restart) and restarts when a write lies 0.05 or more from it
       (doc/notes/logic-word-guard.md). tests/test_regs_guard.py runs the register block and
       the sequencer in Icarus, and the logic bench's case word_walk at tt writes
       seven steps of +0.04 from a lock at 19.60 and passes on a restart at the second write,
       a relock and no slip.
   * - G2
     - The drift rows are met by construction. From every word's own search vtune stays
       within 1.09 to 1.96 V while the tuning curves move 2.3 to 3.8 MHz over temperature, so
       no ramp reaches a comparator and no bank step is taken. From a lock at the hi clear
       level the ramp steps 8 to 7 at 99 C and slips.
     - high
     - Start each corner's ramp from the worst legal lock, vtune at the clear levels of the
       band pair with the largest measured step, with the step measured in frequency against
       time on transistors. A ramp that takes no bank step fails the run.
     - At every corner the blocks bench adds two ramps to those of words 19.5 and 20.5. Each
       starts 2 mV inside a comparator's set level, in the band pair with the largest step
       whose lock there is a word of 19.5 to 20.5, and runs from the temperature end whose
       first leg moves vtune toward that level. A lock reached from inside the window keeps
       the flag clear up to the set level, which makes it worse than one at the clear level.
       From the clear level the lo ramp at ss takes no step, because the drift there moves
       vtune 8 mV against 31 mV of hysteresis. Each step's size comes from the tuning curves
       at the step's vtune and its course in time from the bank step bench. Each ramp prints
       its steps, and an edge ramp that takes none fails the run (rows drift_phase_error and
       drift_cycle_slips, figures drift_hi_steps and drift_lo_steps).
   * - G3
     - The divider counted every modulus only on a bench that drove it harder than the tank
       does (0.4 V a side at vdd - 0.3 V through 50 ohm) with ideal bias currents. At the
       tank's least swing with the bias cell and wire loads it miscounted N = 21 at ss, and
       the prescaler's upper-level pairs sat at Vbc +0.37 to +0.44 V at ss 125 C.
     - high
     - Every net that drives an upper base in the prescaler takes a resistive shift of 0.4 V
       with a speed-up capacitor, and the lower levels and the cml2cmos input shift further.
       The CML tails take the flat current. The retimer and modulus register moved into the
       leaf cell divsync, and every divider cell carries its wire loads. cmos_div23 and the
       retimer were widened when the loads made mo4 miss its retiming edge at ss 125 C.
     - The blocks bench drives the divider from a source at the least tank swing of the
       corner's own tuning runs, on vdd, through 138 ohm, with the bias cell and the next
       stages, at the corner's temperature and at -40 and 125 C, and prints every modulus's
       count, the delay and the largest pair Vbc (doc/notes/divider-cml-levels.md,
       doc/notes/divider-retime-ss.md). Row prescaler_fmax is judged on the drawn block's
       extracted netlist by bench divide of its own configuration, at the least swing of the
       corner's tuning runs, with the bias cell and cml2cmos.
   * - G4
     - The one-sided margin is judged on five words only. A sweep in steps of 0.025 at tt
       gives 616 ps at word 19.55 against 669 ps over the five.
     - medium
     - Judge row one_sided over a word sweep in steps of 0.025 or finer, both ends included.
     - Row one_sided takes the least margin over the 41 words from 19.5 to 20.5 in steps of
       0.025 and prints the word where it is least (one_sided_worst_word). The pump bench's
       mismatch samples take their divider phase swing over the same words.
   * - G5
     - CI took 3429 s of its 4500 s bound, and every pending fix adds oscillator runs: the
       loaded VCO costs 1.7 to 2.8 times a tuning run and the trial thermometer bank 3 times.
     - medium
     - Keep the bank's decoder and drivers in a cell of their own, driven statically by the
       tuning benches, tune only the bands and levels that the rows need, and hold CI at or
       under 75 minutes.
     - bankdrv is a cell of its own and the oscillator runs hold the unit gates through a
       fixture. The decks with the extracted prescaler use KLU (doc/notes/bench-time-klu.md).
       CI prints its wall time at the end of every run. Pending ci-time.
   * - G6
     - The pump leads the in-band phase noise at about -110 dBc/Hz from 100 kHz to 1 MHz at
       tt. The jitter row is met (903 fs, of which the modulator 761 fs).
     - low
     - A design aim, not a fault. Lower the flicker of the pump and the bleed where drift and
       compliance allow.
     - Jitter by source printed by the blocks bench.
   * - G7
     - The cold-start model closes the loop with vtune swinging from -0.08 to 2.67 V at tt and
       -0.32 to 2.77 V at ff, where the pump has no current, so the cold-start figure assumes
       currents that the pump cannot deliver.
     - medium
     - Give the model the pump's measured current against output voltage at the corner and
       clip its nodes to the supplies.
     - The pump bench sweeps the up, down and bleed currents from 0 V to vdd, and the cold
       start and the drift ramps run the loop on that sweep at the corner, with every filter
       node held within the supplies (doc/notes/model-pump-compliance.md). Row cold_start at
       every corner, which prints the nodes' range (lock_node_min_v, lock_node_max_v) and
       each word's range in its comment lines.
   * - K1
     - The sequencer sets the search's final band as it enters CLOSE and raises slow one
       reference cycle later, so the bypass gets 10 ns where the plan needs about 100 ns. When
       the nearer band is the faster one, the unit's gate is left near 1.9 to 2.1 V (100 ns
       taken as five time constants) and falls at 19 to 34 mV/us, so the unit's 18 to 19 MHz
       reach the tank 33 to 69 us after the loop closes. Until then the loop locks on the
       slower neighbour, 0.48 to 0.80 V of vtune higher (a unit step over 24 to 38 MHz/V). From
       a search lock at 2.0 V that is 2.48 to 2.80 V, above hi (2.41 V), so the tracker steps a
       second unit 16 cycles after CLOSE's 600. At the low gains it is also above the pump's
       2.65 V, so no lock comes within the 20 us of cold start. The band override goes live
       the same way, with up to eight units ramping at once.
     - high
     - The sequencer holds slow low for its settle count (40 cycles) after the final band or the
       override is set, and closes the loop and starts the tracker only after it.
     - rtl/seq.sv holds the picked band with the pump gated, the preset on and slow low for
       SETTLE_CYCLES (40) after CLOSE is entered, then closes the loop; the override enters
       CLOSE the same way. tests/rtl/tb_seq_search.sv, run by tests/test_drift.py on five
       searches, fails if the band moves or slow rises before the pump is enabled and checks
       that the loop closes exactly 40 cycles after the pick. The cold-start model counts the
       hold. Logic bench case band_override (tt) writes the override in the bias wait and fails
       if a count window opens, the band moves, slow rises or the preset is released before the
       pump is enabled exactly 40 cycles after the override band is set, or if the loop then
       slips, loses lock, flags a range error or leaves the band.
   * - K2
     - The loop's ten-cycle run on transistors carries bankdrv although its band is static. The
       top level holds 700 MOS devices, 145 npn13G2, 192 rppd and 94 cap_cmim with the new
       core, and bankdrv adds about 207 MOS devices (the trial cell's 230 less the core's 23)
       and fifteen 4 pF cap_cmim. That is 30 % more MOS devices in the run that already takes
       3021 CPU-s at ff, the longest in CI, so about 900 CPU-s more (estimate from the device
       count, not run).
     - medium
     - The ten-cycle run holds the unit gates with bench/bank_hold.inc behind the band's level
       shifters, as the oscillator runs do. bankdrv's static current comes from its own bench
       and is added to the power, and one operating point of the top level with bankdrv checks
       its wiring at one code.
     - Superseded by H3. The ten cycles carry bankdrv, and its current reaches the power row
       through the loop's own supply. The ten cycles took 27 to 41 % more CPU in runs outside
       CI (doc/notes/loop-ten-bankdrv.md). The loop bench prints the ten cycles' CPU time at
       every corner, and CI its wall time (pending ci-time).
   * - K3
     - The committed core has the unit gate ports, but cells/convclock.spice still connects
       b0_hv to b3_hv and slow_hv to it. ngspice stops on the top level with "too few nodes:
       xvco" (parse at tt), so bench/loop_full.sp, the ten cycles on transistors, cannot run
       at any corner, and count_ok, sign_ok and power have no figure. bench/vco_slew.sp, which
       the slew step of convclock.measure.vco runs, has the same fault.
     - high
     - Wire bankdrv into the top level in the same change as the core, or hold the unit gates
       there with the fixture until bankdrv exists. vco_slew.sp moves to the unit gates or
       gives way to the bank step bench.
     - bankdrv was wired into the top level before the loop was run again, and
       bench/vco_slew.sp gave way to the bank step bench. Bench loop at every corner in CI.
   * - K4
     - The plan cuts the VCO sweep to three levels at the temperature ends because each
       oscillator run would cost 1.8 times as much. With the gates held by the fixture it
       does not: band 7's 20 ns level runs at tt 27 C (0.8, 1.2, 1.6 and 2.4 V, run in pairs
       on the same load) took 3.10 to 3.66 s of analysis with the 15 units against 2.95 to
       3.24 s with the binary core of the commit before, 1.01 to 1.13 times. The core grows
       from 22 to 23 MOS devices, 30 to 48 rppd and 27 to 45 cap_cmim, plus 50 wire loads and
       the fixture's 45 ideal elements.
     - low
     - Keep the six levels at both temperature ends.
     - convclock.measure.vco prints analysis_s for every band, and CI its wall time.
   * - K5
     - By the plan's rule the tracker's wait must cover the longest gate swing plus 10 %. An
       rppd (0.5 by 115 um) into a diode-connected sg13_hv_nmos (10 by 2 um), 39 uA at tt,
       gives a slope from 0.754 (ss 125 C, 3.135 V) to 1.341 (ff -40 C, 3.465 V) times the
       nominal 25 mV/us, with cap_cmim at its corner.
       The full swing then takes 166.3 us at ss, past the 165.0 us (16384, 100 and 16 cycles)
       after which the tracker can step again, and the rule would raise the reset value to
       about 18300 cycles. The frequency is done well before that. In the falling direction
       the unit's capacitance changes by 99 % once the gate is below 0.39 to 0.59 V at ss,
       134 to 146 us after the step, and the fastest 10 to 90 % is 8.7 us (ff -40 C, smallest
       tank swing), above the 6.4 us that the drift model needs.
     - low
     - Judge the wait on the falling step's 99 % time plus the loop's settling (0.18 to
       0.25 us), not on the gate's full swing. The reset value of 16384 then holds with 13 %
       margin at ss 125 C and 3.135 V.
     - The bank step bench prints the falling 99 % time at every corner and both temperature
       ends against the 16500 cycles between two tracker steps.
   * - K6
     - The bank step bench measures the frequency per gate level at the window centre, but a
       tracker step starts with vtune at a clear level. Band 7 at tt 27 C runs at 1954.1,
       1976.1 and 1998.2 MHz at 0.8, 1.6 and 2.4 V, and the step follows f cubed, so the 8 to
       7 step at hi is 3.4 % larger than at the centre and the 7 to 8 step at lo 3.3 %
       smaller. The tank swing moves the unit's 10 to 90 % gate range too, from 0.290 to
       0.369 V at ff -40 C for 0.18 to 0.30 V a side.
     - low
     - Run each direction's staircase with vtune at the clear level it starts from, on the band
       pair with the largest step (G2).
     - In part. The drift model takes each step's size from the tuning curves at the step's
       own vtune, so the difference in size is in the drift rows. The step's course in time
       still comes from the bank step bench with vtune at the window centre. Pending
       bank-step-at-level.
   * - J1
     - rst_n reached the clk_ref flops with no synchroniser, and the sequencer set bias_en only
       in IDLE. A release that frees the state flops one edge before the bias_en flop takes
       the sequencer from IDLE to BIAS with bias_en still low, and nothing sets it again
       (Icarus, the bias_en flop held in reset one edge longer: bias_en low after 2250 cycles
       with the pump on). The loop never locks and no flag is raised.
     - high
     - A reset synchroniser on clk_ref (asserted at once, released on clk_ref) drives every
       clk_ref flop, and rst_n reaches only the three synchronisers. The sequencer sets
       bias_en on every enabled edge, so it is high in every state but IDLE. The SDC treats
       rst_n as asynchronous and times recovery and removal from the synchronisers.
     - tests/test_reset_release.py releases the reset at seven phases against clk_ref (0.05
       and 0.15 ns either side of an edge among them), each once more with the bias_en flop
       held an edge late, and expects bias_en within two edges of leaving IDLE and the search
       to start. It fails on the old logic. The flow prints recovery and removal slack at
       both corners (doc/notes/logic-reset.md).
   * - J2
     - The flow's script kept the slow corner's setup and the fast corner's hold only. A
       corner report with fast setup at -0.35 ns and slow hold at -0.12 ns passed.
     - medium
     - setup_slack_ns and hold_slack_ns are the worst over both corners, and each corner's
       figure is printed beside them.
     - tests/test_flow.py, known-answer cases with the fast setup and the slow hold the worst,
       in both orders.
   * - J3
     - Any 25-bit word was taken. At word 18.9 the modulator's n = -3 makes p = 15, so the
       divider counts 31 instead of 15 about every 10,240 cycles. Band 15 reaches down to
       1823 MHz at tt, so the search finds a band for 1890 MHz, the loop locks and then slips
       about every 100 us with no flag. Words of 28 and above wrap the same way.
     - high
     - A word write whose integer part lies outside 19 to 27 is refused. The word keeps its
       value, no search starts, and STATUS bit 16 (word_refused) is set until a CONTROL
       write with bit 10 clears it. Words the divider can count but no band reaches still
       go to the search and its range error.
     - tests/test_word_range.py writes 18.9, 18.999, 19.0, 27.0, the top legal word
       (28.0 less one LSB) and 28.0. Logic bench case word_refused_tt writes 18.9 in lock and
       holds lock on the old word with the flag set. Case end_band15_tt, whose word at tt is
       18.360, now fails and is listed (signoff/pending, logic_failures).
   * - J4
     - make setup ran pip into the first python3 on PATH, and a managed system Python
       refuses that (PEP 668), so the README's first command failed for a new user.
     - medium
     - make setup makes the project's own environment (.venv) from the python3 on PATH, and
       every make target, CI step, bench and fault command runs its Python from it.
     - make setup and make test in a fresh clone with Debian's own Python 3.13 first on PATH
       and an empty HOME (doc/notes/ci-time.md), and .ci/run on every landing.
   * - J5
     - A bank unit's gate slewed from its rail at about 25 mV/us, and the switch acts only
       between about 0.4 and 1.6 V, so a unit turning off moved the frequency only about 89 us
       after its code change (22 us turning on). Case drift_tt lost lock while vtune ran to
       the pump's rail.
     - high
     - bankdrv takes each gate quickly to the edge of the switch's range and slews slowly only
       across it. The fast rise stops where a sense device trips against a shared level that
       drifts like the switch, and the fast fall stops at a shared level of about 1.05 V.
     - The bank step bench prints the time to 10 % beside the 10 to 90 % time at every corner
       and both temperature ends, and checks the tracker's reset wait against the longest full
       swing. In the bank step runs outside CI (schematic) the step reached 10 % within 1.5 to
       7.4 us at every corner and both temperature ends, both ways, and the 10 to 90 % time was
       10.05 us or more. The blocks bench of every CI run prints the same figures. Case drift_tt
       passes in the logic bench (doc/notes/vco-bank-step.md).
   * - J6
     - The committed drift plot drew only the two ramps from the search's own lock, which take
       no bank step, and its title carried a temporary folder's path.
     - low
     - The plot draws the ramps from the hi and lo comparators' levels with the band code, the
       bank's movement, vtune and the divider phase error across each bank step, and the ramps
       from the search's own lock in a smaller panel. Titles give the make command with the
       fitted file relative to the project.
     - tests/test_drift.py (panels, titles without a temporary path, a result list without an
       edge ramp refused) and doc/drift_tt.png, made from the fitted file of the CI run that
       the README names.
   * - J7
     - The flow bench had not finished after its 20 minutes in a slower CI run (4230 s), where
       it ran beside the simulations at the same priority and detailed routing alone took 13
       minutes. signoff ended FAIL on five flow rows that the flow meets in 359 s alone.
     - high
     - The simulation benches run at nice 10, so the flow, which signoff starts last, keeps its
       cores. Every command bench's time-out is at least twice its longest run in a loaded CI
       (doc/notes/ci-time.md).
     - .ci/run prints each bench's wall time and CPU and the run's CPU seconds. Beside three busy
       loops the flow took 435 s with the loops niced against 1044 s at equal priority (389 s
       alone). pending ci-time gives the CPU total.
   * - H1
     - The drawn prescaler's row had no margin at the real drive. Bench divide at ss drove the
       least loaded swing (0.279 V peak to peak a side, band 15 at 0.6 V, 125 C) and found
       fmax 2.5 GHz on a 0.5 GHz grid against the limit of 2.5 GHz, and cml2cmos's CMOS output
       followed only to 2.0 GHz. For /6 and /7 the prescaler's output is low for only two
       input cycles, and the converter's mid node rose too slowly to cross its inverter's
       threshold in that time.
     - medium
     - Bench divide takes the least loaded swing over both temperature ends, steps its grid by
       0.25 GHz from 2.0 to 3.5 GHz and prints the CMOS output's fmax beside the prescaler's.
       A faster cml2cmos (1.7 V pair swing, wider pull-up, 1.3:1 mirror) followed every
       modulus to 2.75 GHz at ss, but the divider with it counted 16 for N = 17 to 19 at tt
       125 C, so the earlier cell is kept. A faster converter needs the modulus path retimed
       with it. The drawn prescaler is unchanged.
     - Row prescaler_fmax on the extracted layout, and cmos_fmax_ghz printed at every corner.
       In the CI run at 64da989 the prescaler reaches 2.75 GHz at ss, its aim, and the CMOS output 2.25 GHz there
       (doc/notes/cml2cmos-speed.md, doc/notes/divide-bench-drive-grid.md). Pending
       divider-margin.
   * - H2
     - The divider's crossing runs counted N = 16, 20, 21 and 24 only, so the prescaler never
       divided by 6 or 7 at the crossings.
     - medium
     - The crossing runs count every N from 16 to 24, one period each, at the crossing's own
       least loaded swing.
     - doc/notes/crossings.md. N = 16 to 24, N = 22 and 23 among them, count exactly at
       ss_cold, ff_hot_low and ff_wcs with the kept cml2cmos (schematic, extracted prescaler,
       outside CI). At ss_bcs the bias warm-up deck stops on a time step too small before the
       first divider run, so the divider is not judged there. Pending
       crossings-every-modulus.
   * - H3
     - bench/loop_full.sp held the 15 unit gates with bench/bank_hold.inc, ideal sources
       through 5 kohm between analog blocks, so count, sign and power on transistors were
       judged on a netlist that the specification does not allow, and bankdrv's supply was
       outside the power row.
     - medium
     - The ten cycles run the whole top level with the band bits static at the fit's band and
       slow high, each from a 1.2 V source through 1 kohm. bankdrv's gate, reference, level
       and sense nodes start clamped to its operating point at the band (bench/loop_bank.sp)
       until 30 ns. bank_hold.inc stays a fixture of the oscillator benches only.
     - Rows lock, transistor_count, transistor_sign and power at every corner. The loop bench
       prints the unit gate levels at the end and their largest move, and fails a gate that
       ends more than 10 % of vdd off its rail. Outside CI at tt, ss and ff the gates moved at
       most 0.14 mV and bankdrv drew 0.063 to 0.096 mW of the power
       (doc/notes/loop-ten-bankdrv.md).
   * - H4
     - The model settles 10 reference cycles ahead of the settling run at ss (model_settling
       19.1 % against its 20 %, 4 cycles at tt and ff). The model takes one linear Kvco
       (23.9 MHz/V at 1.99 V) while the 2.5 ns step swings vtune by about 0.8 V across a curve
       whose single-step gains span 16 to 34 MHz/V at ss.
     - medium
     - Trace the difference on both trajectories and give the model the band's fitted tuning
       curve, which the settling run's oscillator already uses. The step and its band stay.
     - Rows model_settling and model_peak at every corner, with their margins printed. The
       model's VCO follows the band's fitted tuning curve. Recomputed from the CI run at
       64da989's settling runs: model_settling 7.3 / 5.7 / 2.4 % at tt / ss / ff, model_peak
       2.2 / 2.2 / 2.5 %. The three cycles left at ss come from the pump's up current falling
       near vdd, which the gated model takes as constant (doc/notes/model-tuning-curve.md).
   * - H5
     - The drift model programs the tracker's wait as the longest measured gate swing rounded
       up (13120 cycles at ss, 9488 at ff), while the register block resets bank_wait to 16384
       and neither the sequencer nor a bench writes it, so the drift rows are judged with a
       wait that the IP does not use.
     - medium
     - Judge the drift rows with the reset value, and print the measured swing beside the wait
       with its margin.
     - Rows drift_phase_error and drift_cycle_slips. The ramps hold off for bank_wait's reset
       value of 16384 read from the register block plus the tracker's 100 settle cycles, and
       print the longest measured swing beside it with the margin. On the fitted parameters of
       the CI run at 64da989 (model): 8331 cycles of margin at ss, 1.02 times its swing of 8153
       cycles. The rows did not move (1.160, 1.089 and 1.482 ns, no slip), because no ramp
       takes a second step (doc/notes/drift-wait-and-case.md).
   * - H6
     - A 0.1 V vtune step at tt (band 7, 27 C, 100 ohm source) reaches 87 % of its 1.53 MHz
       in 8 ns, 95 % in 24 ns and the last 4.5 % with a time constant of 100 to 150 ns, set by
       the varactor taps' ladder. At a fixed vtune the frequency holds within 5 kHz over
       800 ns.
     - low
     - None. The slow part costs about 1 to 1.5 degrees of phase near crossover, and the
       model's static gain is about 4.5 % high there.
     - The phase_margin row at every corner (worst 55.4 degrees in the clean CI run at
       9a55025, limit 50). The project ran no step run of its own for this case.
   * - H7
     - Case drift_tt sizes its 30 MHz drift for a lock near the window centre. With the
       thermometer bank's curves the search at word 20.0 picks band 6 (vtune 1.16 V) or band 7
       (1.85 V), and from band 6 the drift lifts vtune only to 2.20 V, short of hi (2.41 V),
       so the tracker is never asked to step.
     - medium
     - Keep drift_tt, and add a case whose drift is sized from its own lock point so that
       vtune passes hi by at least 0.2 V whichever band the search picks, at tt, ss and ff.
     - Logic bench case drift_from_lock at tt, ss and ff sizes its drift from the band and
       vtune its search picked so that vtune reaches hi plus 0.2 V. Outside CI (RTL, logic
       bench at 3a054ff) it passed at every corner from bands 7, 3 and 12, and with the other
       band of each tie forced by the override from bands 6, 2 and 11. Case drift_tt is kept
       and passes since the bank driver's fast paths (J5) (doc/notes/drift-wait-and-case.md).
   * - H8
     - The loaded tank runs well below its coil's Q (tt, 27 C, vtune 0.8 V, the tuning deck
       with the extracted prescaler, tail off): Q 7.9 at band 0 and 7.3 at band 15 against
       the coil's 11.4 and 10.0. The small swing at band 15 sets H1's margin.
     - low
     - A design aim. The blocks bench prints the tank's and the coil's figures at bands 0 and
       15 at every corner, so a change to the tank shows its effect.
     - Blocks bench: an AC run of the loaded tank with the tail off prints tank_rp_ohm,
       tank_f0_mhz and tank_q (f0 over the -3 dB bandwidth) beside coil_rp_ohm and coil_q.
       Outside CI at tt (schematic, extracted prescaler): 213.6 ohm and Q 7.94 at 2117.9 MHz
       (band 0), 171.1 ohm and Q 7.34 at 1836.4 MHz (band 15). The coil is 68 to 73 % of the
       tank's conductance, the varactor slices most of the rest (doc/notes/vco-tank-q.md).
   * - H9
     - The VCO's noise is taken from .noise at the pair's balanced operating point and treated
       as stationary over the whole cycle. The pair is that noisy only near its zero
       crossings, so the estimate overstates the pair's share: -115.6 dBc/Hz at 1 MHz at tt,
       about 11.5 dB above Leeson's figure for this tank.
     - medium
     - Take .noise at 8 to 16 phases of the cycle, form the noise-modulating function and
       integrate it against the ISF. Print the VCO's noise by device group beside Leeson's
       figure.
     - The jitter row's VCO share and the phase-noise plot take .noise at 16 phases of the
       cycle, with the tank and its coupled nodes held, each noise part weighted by the
       measured ISF. Standalone runs (schematic, model, `python -m convclock.noise`):
       -116.8 / -114.6 / -118.4 dBc/Hz at 1 MHz at tt / ss / ff against -115.6 / -114.9 /
       -116.4 stationary, Leeson's figure with F = 2 -122.5 / -120.1 / -125.0. The remaining
       5.5 to 6.6 dB is the pair and tail (an effective F of 4.3 to 5.3 dB) and the bias
       cell's flicker through the tail, -119.1 dBc/Hz at tt. With the review's own inputs
       Leeson's formula gives -121.0 dBc/Hz, not -127 (doc/notes/vco-noise-cycle.md).
   * - H10
     - The output's noise is shaped by the sampled closed loop G(z), which folds the
       continuous output's high-offset noise below fref/2. On the worked example of Perrott's
       "Fractional-N Frequency Synthesizer Design Using The PLL Design Assistant and CppSim
       Programs" (Noise Analysis, part A) the project's functions give 324.0 fs where the
       tutorial's tool gives 244.4 fs.
     - medium
     - Shape the output's noise with the continuous forward path over the sampled loop gain,
       keep G(z) for the divider's phase at the edges, and test the jitter against the
       tutorial's published example.
     - tests/test_noise.py builds the tutorial's loop from R1, C1 and C2 and holds its jitter
       from 10 kHz to 20 MHz to 244.372 fs within 2 %. The new transfer gives 244.35 fs. On the
       fitted parameters of the CI run at 64da989 at tt the model's jitter at word 20.0 rises
       from 850.8 to 860.6 fs (doc/notes/noise-output-transfer.md). The jitter row.
   * - H11
     - At ss 125 C, N = 17 to 19 lost swallows at 1.95 to 2.07 GHz, with cell 3's mo late at
       the prescaler.
     - high
     - Wider mi inverters, mo one stage after cell 3's slave.
     - Row divider_sweep (doc/notes/divider-mode-control.md).
