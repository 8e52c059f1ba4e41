# The search closed the loop before its last band had arrived

The sequencer set the search's final band as it entered CLOSE and raised slow on the next
reference cycle, so bankdrv's bypass had 10 ns to move the last unit. The bypass needs about
100 ns (77 ns worst at ss -40 C, doc/notes/bankdrv-design.md). When the nearer band was the
faster one, the unit's gate was left part way and then ramped down through the starved driver
at about 25 mV/us, so its 18 to 19 MHz reached the tank 33 to 69 us after the loop closed. The
loop first locked on the slower neighbour with vtune 0.5 to 0.8 V higher, which could trip hi
and make the tracker step a second unit (design review, case K1, worked from the plan; not seen
in a run).

CLOSE now holds the picked band with the pump gated, the preset on and slow low for
SETTLE_CYCLES (40 cycles, 400 ns), the settling time that every trial band gets, and only then
enables the pump, releases the preset, starts the modulator and raises slow. The lock time
counts from there. The band override enters CLOSE the same way. tests/rtl/tb_seq_search.sv
fails if the band moves or slow rises before the pump is enabled, and tests/test_drift.py checks
that the loop closes exactly 40 cycles after the pick on five searches. The cold-start model
adds the same 40 cycles. Logic bench case band_override drives the override through the same hold
at tt and checks it against the plant (doc/notes/logic-bench.md).
