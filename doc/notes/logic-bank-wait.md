# Tracker wait shorter than the bank's gate swing

The tracker's wait after a bank step was a 12-bit register, reset to 600 reference cycles and
at most 4095 (41 µs). The second-cut bank slews each unit's gate with about 0.1 µA into 4 pF,
and at ss and 125 °C the full swing takes about 154 µs (the VCO plan's estimate, case V1 of
the design review). A falling gate spends most of that swing before its unit turns off, so a
tracker that looks again after 41 µs can step a second time while the first step is still on
its way, and two units then move together.

The bank wait is now 16 bits wide in rtl/regs.sv, rtl/tracker.sv and rtl/convclock_logic.sv,
and resets to 16384 cycles (164 µs, on top of the tracker's own 100). tests/logic/tracker_tb.sv
runs the register block and the tracker with a comparator held, and counts 16484 cycles of
wait after a step from reset and 65635 after 0xffff is written. The same test on a tracker
whose port is cut back to 12 bits counts 100 and 4195 cycles, which is how the old width
failed: 16384 is 0 in 12 bits.

The logic bench's 24 cases pass with the new reset value. The drift case needs only one step,
so the longer wait does not show there. The wait is still an estimate until the slew bench
measures the swing at ss and 125 °C.
