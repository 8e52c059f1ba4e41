# One-sided margin with pump mismatch

The bleed keeps the pump one-sided only while the up pulse outlasts the dn pulse in every
cycle, with the pump's own mismatch and no trim. The command bench `pump` measures that on
one mismatch sample a run, and signoff runs it for 20 fixed seeds (row one_sided_mismatch).

## How a sample is drawn

The kit's corner libraries each have a mismatch section (mos_tt_mismatch, res_typ_mismatch
and so on). Their device subcircuits add agauss() terms to threshold, mobility and geometry,
drawn once when ngspice reads the netlist, from the `.option seed` value. signoff's header
for a sample already selects these sections and sets the seed. When the bench runs outside
signoff with SIGNOFF_SEED set, it switches every library that has one to its mismatch
section and adds the seed itself, so sample 1 gives the same figures either way (823.87 ps
both times at tt).

## The run

bench/pump_lock.sp holds the bias block, the detector, both level shifters and the pump,
all on transistors, with the output held at 1.6 V. ref and div come from 100 ohm sources
with 50 ps edges, and div's lag grows by 0.6 ns a cycle from -0.3 ns, so the four judged
cycles span 0.3 to 2.1 ns of lag. A 0.3 ns step from 0.9 ns spanned only 1.2 to 2.1 ns, so a
sample with less than about 0.28 ns of margin stopped the bench instead of failing the row.
The wider span moved the least margin of the 20 seeds at tt from 800 to 786 ps and the
nominal one from 845 to 832 ps (make pump CORNER=tt), at the same CPU time. The table below
is from the narrower span. The up current fitted over the wider span reads 489 uA at tt
nominal instead of 511 uA, because it now takes in the short pulses below the charge bend.
The model takes its pump current from the pump's DC sweep, not from this slope. The first cycle is left out. The lock point is where the net charge a cycle,
bleed included, crosses zero, and the up-minus-dn width there is the sample's lock phase.
The up current is the slope of the charge against the up width, and the bleed is the
output current at the operating point, where both switches are off. Later in a cycle the
output still carries a few uA of the last pulse's tail (86 uA against 81 uA at tt, 7 ns
after the reference edge), so that is not a clean bleed reading. The down current is not
printed on its own. It enters the lock phase through the net charge.

The one-sided margin is the lock phase plus the most negative divider phase swing of the
modulator, the running sum of (n - N) VCO periods about its mean, worst of words 19.5,
19.6, 20.0, 20.25 and 20.5. That swing is -0.92 ns, at 19.6. The docstring of
`one_sided_margin` lists what the figure assumes.

## Results

All figures are schematic, from the command bench at each corner with seeds 1 to 20 at tt
and 1 to 5 at ss and ff (signoff runs the row at tt). The nominal run is the same deck
without mismatch.

| figure | tt nominal | tt, 20 samples | ss, 5 samples | ff, 5 samples |
|---|---|---|---|---|
| one-sided margin, least (ps) | 845 | 800 | 765 | 807 |
| one-sided margin, mean and sigma (ps) | | 852, 27 | 805, 31 | 824, 19 |
| lock phase, up minus dn (ns) | 1.765 | 1.721 to 1.830 | 1.686 to 1.765 | 1.728 to 1.773 |
| up pulse at lock (ns) | 2.948 | 2.902 to 3.011 | 3.421 to 3.557 | 2.554 to 2.614 |
| dn pulse, the reset (ns) | 1.182 | 1.161 to 1.217 | 1.735 to 1.792 | 0.820 to 0.841 |
| up current, charge slope (uA) | 511 | 451 to 547 | 403 to 441 | 596 to 636 |
| bleed (uA) | 81.2 | 72.4 to 87.6 | 69.0 to 75.5 | 89.2 to 95.2 |
| CPU time a sample (s) | 32 | 27.6 | 30.0 | 27.1 |

The mismatch moves the up current by 6 % (one sigma) at tt, because the bias block's own
offsets scale every current it makes. The bleed follows, so the lock phase moves by only
27 ps (one sigma). The lock phase sits about 0.17 ns above the bleed offset T Ibleed/Icp
(1.59 ns), because the down source delivers more charge than the up source while both
run through the reset. That only widens the margin.

Note that a slewed bank step moves the divider phase by 0.5 to 1 ns for a while, which can
take up all of the least margin (765 ps at ss). The pump may then work both ways during the
step. That is a transient, and the drift rows judge it in the model.
