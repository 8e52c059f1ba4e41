Design review
=============

The plan was reviewed before any circuit work by readers who had no part in it and worked
only from the requirements and the plan. A second reading of the plan added cases S1 to S3.
No circuit was simulated in either reading. Each fault below has a test or run in the project,
or a row in ``signoff/pending`` until that part is built.

Severity is high where the fault stops the loop from locking or breaks a binding row, and
medium where it eats margin that another row needs.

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
     - Row phase_margin at every corner, not met yet (41.5 deg at ff, listed in pending);
       the pump bench prints Icp R1, which holds at 4.04 to 4.10 V.
   * - R2
     - An unslewed 23.5 MHz bank step moves the divider phase by 2.2 to 2.9 ns, which with the
       modulator's 1.03 ns exceeds a quarter reference period and trips loss of lock.
     - high
     - Tracker bank changes are slewed by an RC on the switch gates and bypassed during the
       search. The lock detector window is the offset plus or minus 2 ns.
     - Rows drift_phase_error and drift_cycle_slips; a VCO bench through the 0111 to 1000
       carry; the logic bench's tracker case. Not built yet, listed in pending.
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
     - Search counter bench; logic bench search cases; row cold_start. The logic is not
       built yet.
   * - R7
     - At ss and word 20.5, band 0 reads one count short at vmid, a range error is flagged
       and the loop never locks although vhi would reach the target.
     - high
     - The loop closes in the end band too. A range error needs the end band's comparator
       to hold after the lock time.
     - Logic bench end-band cases; model cold start at word 20.5 ss. Not built yet.
   * - R8
     - A word write of 0.5 while locked drives vtune into the pump's limit and slips a cycle
       every 130 reference cycles.
     - medium
     - A write that moves the target by more than 0.05 restarts the search.
     - Logic bench word-change cases; model word step. Not built yet.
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
     - bench/vco_slew.sp at tt (schematic) confirms it on transistors: through the carry
       every bit is on at once and the VCO sits 120 to 140 MHz below both codes from 0.6 to
       4 us after the step, in both directions. The first-cut bank is still binary. Listed in
       pending.
   * - S2
     - The lock detector's window of the offset plus or minus 2 ns has no circuit to measure
       it. Sampling on the reference clock cannot tell 3 ns from 6 ns, and gate delays drift
       over corners.
     - high
     - A transistor phase-window cell feeds the lock detector, measured at every corner and
       used by the model and the logic bench.
     - Not built yet, listed in pending.
   * - S3
     - A 5 us gate RC does not give a 5 us frequency change. The switched capacitance moves
       from 10 % to 90 % over a few hundred millivolts of gate swing, so the step is nearly
       unslewed for the loop.
     - high
     - Specify the slew as VCO frequency against time, measure it on transistors at each
       corner in both directions, and drive the drift model and the tracker wait with it.
     - bench/vco_slew.sp measures frequency against time. At tt the first 10 to 90 %
       passage of the 0111 to 1000 step takes 0.16 us, against a 5.5 us gate RC. Other
       corners and the drift model are not built yet, listed in pending.
