# Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project
(patch -p1). Its first lines say that it is a deliberate test bug and what it breaks. A fault
counts when an item that passes on the clean copy fails on the patched one. A bench that stops
with an error is no catch. The faults are slips a designer could make in the pump's bleed
mirror, in the modulator and in the prescaler's layout.

| Fault | Patch | What it plants | Caught by |
|---|---|---|---|
| mash_carry | mash_carry.patch | rtl/mash111.sv adds the first carry one cycle early (c1_d[0] for c1_d[1]) | the RTL-against-reference comparison in tests/test_mash.py |
| bleed_ratio | bleed_ratio.patch | the bleed sink xn15 in cells/cp.spice loses its m=4, so the bleed is 20 uA | row one_sided_mismatch, once the lock deck covers the failing side (see below); moves row one_sided |
| bleed_diode | bleed_diode.patch | the bleed mirror's diode xn14 gets m=4 as a copy of xn15, so the ratio is 1 and the bleed is 20 uA | as bleed_ratio |
| layout_tail_via | layout_tail_via.patch | layout/prescaler.py leaves out the Via3 that joins the left lane of the ma1 latch's tail to its track | lvs of signoff/prescaler.toml |

## Modulator carry

With the first carry one cycle early the first stage's quantization error is no longer
cancelled. The mean divide ratio stays right, so the loop still locks, and the logic bench's
cases do not compare the divide sequence. The catch is the model's pytest, which runs the RTL
in Icarus against the Python modulator cycle by cycle. The entry in signoff/convclock.toml is
an own test with the patch:

    [[fault]]
    name = "mash_carry"
    patch = "tests/faults/mash_carry.patch"
    command = "env PYTHONPATH=model python3 -m pytest -q tests/test_mash.py -k rtl"
    says = "FAILED tests/test_mash.py::test_rtl_matches_reference"

On a clean copy the command passes (10 tests in 4 s). On the patched copy 7 fail: six of the
eight words and the reset in mid-run. The two words with a zero fraction still pass, because
their first carry never fires in the 3000 cycles of the test. `signoff run
signoff/convclock.toml --only faults` passed the entry in 10 to 21 s (two runs). The logic
bench was not run with the patch.

In the next full signoff run the same command ran for 19 minutes at full CPU and was stopped,
so signoff failed the entry. pytest was building its own diff of the two 3000-row lists for
each failing word. The comparison now names the first row where the RTL and the reference
part, and the patched copy fails in 4 s.

## Bleed mirror

Both bleed faults cut the bleed to a quarter. The static phase offset T Ibleed/Icp then
falls from 1.59 ns to about 0.4 ns, below the modulator's divider phase swing (0.92 ns at
word 19.6), so the pump works two-sided in lock. The pump bench judges exactly this: its
lock phase is set by the bleed charge against the up current, and row one_sided_mismatch
takes the lock phase minus the swing over 20 mismatch samples at tt (25 to 31 s of CPU a
sample).

These are the runs, all schematic at tt with `signoff sim signoff/convclock.toml pump
--samples 2` on copies of the project:

| Copy | Sample 1 (ps) | Sample 2 (ps) | Row |
|---|---|---|---|
| clean | 823.9 | 869.0 | met |
| bleed_ratio | no figure | no figure | not measured |
| bleed_diode | no figure | no figure | not measured |
| clean, wider lock deck | 810.2 | 857.0 | met |
| bleed_ratio, wider lock deck | -424.7 | -399.3 | missed |
| bleed_diode, wider lock deck | -420.2 | -396.2 | missed |

The lock deck as it first stood could not report a failing sample. div's lag started at
0.9 ns and grew by 0.3 ns a cycle, and the first cycle is left out, so the counted cycles span
up-minus-dn widths of 1.2 to 2.1 ns. A lock phase below 1.2 ns, which is every margin below
about 0.28 ns, leaves the net charge positive in every counted cycle, and the bench stops with
"net charge must rise through zero once along the sweep". With the bleed at 20 uA the net
charge was +324 fC in the first counted cycle (1.21 ns, sample 1). signoff reports that as not
measured, so a crash is no catch.

The wider lock deck above is a trial copy of bench/pump_lock.sp with phase0 = -0.3 ns and step
= 0.6 ns, the same 52 ns run. Its counted cycles span 0.3 to 2.1 ns, so margins from about
-0.62 to +1.18 ns can be reported. The coarser step lowers the clean margins by 12 to 14 ps.
Over all 20 seeds of the row the trial deck gave 786.2 to 898.7 ps, least at sample 14,
against 800.2 to 909.5 ps with the old deck, with 23.7 to 29.1 s of CPU a sample.
bench/pump_lock.sp now has the wider span, and the full signoff run after it gave the same
786.2 ps least margin and caught both bleed faults. The entries are:

    [[fault]]
    name = "bleed_ratio"
    patch = "tests/faults/bleed_ratio.patch"
    fails = "spec:one_sided_mismatch"

    [[fault]]
    name = "bleed_diode"
    patch = "tests/faults/bleed_diode.patch"
    fails = "spec:one_sided_mismatch"

After the pump's down release fix the down pulses carry their full current, which lifts the
lock phase by about 0.17 ns. Both patches were rebased on the new cell, and `signoff run
signoff/convclock.toml --only faults -j 3` caught both: row one_sided_mismatch gave -255.2 ps
(bleed_ratio) and -250.7 ps (bleed_diode) at tt, sample 3, against at least +969 ps on the
clean cell. The clean spec run that the faults check adds was stopped, because at one job it
reruns every bench of the spec. Note that the clean samples now reach a margin of 1092 ps,
so the lock deck, which reports margins up to about 1.18 ns, has less than 0.1 ns of room left
at the top.

The model row one_sided moves too. With the pump and bias benches of blocks rerun on the
bleed_ratio copy at tt (ibleed 20.3 uA, icp_up 511.5 uA, offset 0.397 ns, 137 s of CPU) and
everything else from the last CI run's fitted parameters at tt, the model's one-sided margin
falls from +669 ps to -522 ps. The whole blocks bench was not rerun with the patch. A fault
aimed at row one_sided would rerun it at every corner, 5070 to 5930 s of CPU each in the last
CI run, so the pump row is the one to aim at.

## Faults that the pump row does not catch

The bench judges one-sidedness and nothing else, so two other slips in the pump path pass it,
as they should:

- The up source at x10 of its reference (xp9 m=80) raises the charge slope by about 40 %. The
  lock phase falls to about 1.13 ns, read from the net charge (-241 fC at 0.91 ns, +88 fC at
  1.21 ns, sample 1), so the margin is still about +0.2 ns. The present deck stopped on it
  because 1.13 ns lies in its left-out first cycle.
- A shorter detector reset narrows both pulses alike. To first order the lock phase is still
  the bleed charge over the up current, so the margin does not move. This was not run. The
  reset is printed by the blocks bench (reset_over_shift), which has no row.

## Prescaler layout

The layout fault sits in signoff/prescaler.toml. Its build removes the GDS and draws it again
from the patched script, and the LVS check fails. Run by hand on the patched script, LVS
reported 173 nets in the layout against 172 in the schematic, with the ma1 tail transistor's
collector and one clock transistor's emitter on a net of their own.
