# MASH co-simulation: outputs before the first event

With rst_n held low from t = 0, bench/mash_cosim.sp read p = 0 (N = 16) until the first clk_div
edge instead of the reset value 4. p2 rose only at 5.16 ns, and N during reset ran from 16 to 20
(build/runs/mash/start-low-tt, the deck with that reset, tt, 27 C, RTL model in d_cosim). The
d_cosim instance runs the Verilog only on an input event, and a reset that is low from the start
never makes one.

The bench now starts rst_n high and pulls it low at 0.2 ns. p2 then rises at 0.37 ns, and N is
20 through the whole reset (build/runs/mash/start-high-tt, same deck as bench/mash_cosim.sp with
one added measure). A loop deck that uses bench/mash_dcosim.inc should start its reset the same
way.
