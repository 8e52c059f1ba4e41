# Level shifter speed

## What failed

The first shifter was a plain cross-coupled pair: sg13_lv input inverters, 6 µm sg13_hv
pull-downs, 1 µm cross-coupled hv PMOS loads and one hv inverter on each side. In
bench/lvshift.sp (20 fF on out and outb, run folders build/runs/pump/lvshift-<corner>) its
worst delay was 629 ps at tt and 1105 ps at ss, and at ss a 0.3 ns input pulse did not reach
the output at all.

## Cause

An hv NMOS with its gate at vdd_lv carries only about 63 µA/µm at tt and 39 µA/µm at ss
(scratch DC run of a 1 µm device), against about 250 µA/µm for an hv PMOS with 3.3 V on its
gate. The pull-downs had to overpower PMOS loads that were fully on, and the node they
released then rose through the same weak loads. Widening the pull-downs alone did not help,
because their drain area loads the very node they pull.

## Fix

Each side now has a strong series pull-up that a delayed copy of its own node switches off
once the node is high, with a weak keeper holding it afterwards. The next pull-down then sees
only the keeper. The pull-down of xb is driven from the input pin directly, which saves an
inverter, and the wide devices are split into fingers with the kit's shared-diffusion
junction areas. The output inverters have equal NMOS and PMOS widths, which puts their trip
point low and speeds the late edge.

The worst delay is now 311 ps at tt, 482 ps at ss and 212 ps at ff, and a 0.3 ns pulse
comes out 441 ps wide at tt and 512 ps at ss (schematic, bench/lvshift.sp). The falling
edge of out stays about 130 ps (tt) slower than its rising edge, so pulses widen by that
much. Both pump inputs are taken from the out side of their shifters so that up and down
widen alike.
