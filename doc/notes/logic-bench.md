# Logic bench

The logic bench runs rtl/convclock_logic.sv in Icarus under cocotb and closes its loops
around a plant in Python (tests/logic/plant.py). `python3 -m convclock.logicbench` runs it
at tt, ss and ff, and `make logic` runs it and then the stock OpenROAD flow on the logic
(doc/notes/logic-flow.md). The command prints `failures`, `cases` and, from a separate Icarus
reset test, `reset_unknown_outputs`.

## Plant

Every reference cycle the plant reads band, slow, pump_en, preset and bias_en and sets the VCO
period, lo, hi and lockwin.

| part | what the plant does | where its numbers come from |
|---|---|---|
| VCO | frequency of the selected band at vtune, interpolated on the tuning curve out to the pump's rails | the VCO tuning bench's circuit at the corner's own temperature, run for a band and level when the logic first needs it (below) |
| searchcnt | 2-bit ripple count of VCO/4 edges, cleared by count_clear, q0 and q1 0.3 and 0.5 ns late | behaviour in tests/logic/logic_tb.sv |
| divider | clk_div every 16 + p VCO periods | behaviour in tests/logic/logic_tb.sv |
| start | vtune starts at 0 V and holds while bias_en is low | a filter discharged by a power-down |
| preset | vtune follows the preset's measured path: from 0 V with the bias starting, and from the filter at rest at vtune after a restart with the bias up | runs of bench/pump_preset.sp at the corner, one a restart level (below) |
| loop | vtune settles toward the point where the band makes the target, with the model loop's settling time there | convclock.loop with the corner's pump currents, filter and Cvco (below) |
| rails | an unreachable target drives vtune to the rail where the pump's net pull has fallen to half | bench/pump.sp's up and down sweeps toward each rail at the corner (below) |
| bank step | with slow high the frequency moves from the old curve to the new one by the measured fraction of the step, one for a unit turning on (a slower band) and one for a unit turning off | the bank-step bench at the corner's temperature: bankdrv's gate ramps through the oscillator's frequency at unit 7's gate levels |
| comparators | lo and hi with the set and clear points of each | bench/wincmp.sp at the corner |
| phase | up-minus-down width is the bleed offset plus the frequency error times the loop's settling time, and it slips by the frequency error times T every cycle while vtune sits at a rail | offset from bench/pump.sp's current sweeps at the corner, narrowed to 1.5 to 1.7 V |
| lockwin | high when that width lies outside the window | bench/lockwin.sp at the corner, or `--window-ns` |

Every case starts from power-on. The sequencer holds bias_en low in reset, so vtune stays at
0 V until the bias wait begins and then follows the preset's power-on path. The search's first
trials therefore count with vtune still on its way to the preset's level (about 50 mV short at
the first count at tt), and the plant reads those counts off the tuning curve. Each case
writes its word on the third reference edge after rst_n rises, the first that the logic takes
now that its reset is released through a synchroniser (doc/notes/logic-reset.md).

### Tuning runs

The bands are tuned only when the logic needs them, and only at the levels it needs. A search
trial with vtune within 1 mV of the preset's level needs the band at that level alone. A trial
while vtune is still rising adds the window's low end (0.8 V), one after a fall from above adds
the high end (2.4 V), and a band that the loop closes in gets both. The plant interpolates
linearly between the levels run.

Beyond the window the band is run at the pump's rail on that side (see Rails), so the curve
goes on straight out to the rail instead of holding its 0.8 or 2.4 V value. This run is made
when vtune in the band passes a window end, or when the loop heads for a rail because the
target lies beyond the band's frequency at that end (both bands of a slewed step then get the
rail). Every band and level is run once a corner, and a failed rail run fails the band like
any other level. Below the bottom rail, which only the preset's start from 0 V reaches, the
curve keeps its bottom-rail value. That stretch clocks the divider and the search counter
only during the bias wait, where no count window is open, but it sets where their edges fall
when the search starts, which can flip a near tie (see Results). The tuning deck runs at every corner's rails, up to
3.36 V at ff, so no rail level had to be lowered.

Within the window, against the six-level curves of the last CI run, dropping 1.2 and
2.0 V moves the curve by up to 1.3 MHz (3.1 MHz in band 9 at ff), which is 50 mV or less of
vtune at the lock point. A search trial reads the curve at most 72 mV below the preset's level
(ss, first trial), close to the measured point. There the straight line to 0.8 V strays from
the curve by the difference in slope times that distance, which we estimate at 0.5 MHz for a
7 MHz/V difference, a sixth of a count.

Each level is a run of its own: the VCO tuning deck with its vtune staircase replaced by one
level (convclock.logicbench's staircase_deck), so the circuit, loads and bias stay those of the
VCO bench. The bench stops if the deck's staircase lines change. The run starts from the
operating point at that level, the oscillator is up after 14 ns, and the frequency is counted
over the next 12 ns (at least 20 cycles). That is 26 ns a level, against 260 ns for the VCO
bench's six levels. A step between levels would cost more, because a 0.8 V step of vtune
through the deck's 5 kΩ still moves the frequency by 1.5 MHz 24 ns later.

At 2.4 V the frequency itself wanders by about ±1 MHz over roughly 100 ns with vtune held
(band 8 at tt, counted in 8 ns windows over 160 ns), so a 2.4 V level is good to about 1 MHz
(35 mV of vtune) whichever way it is counted. At the preset's level the run agrees with a
level reached by a step to 0.06 MHz. A band never selected has no curve, and the plant fails
rather than guess one.

### Preset

bench/pump_preset.sp runs the pump with its gate and preset high into the loop filter for
10 µs and writes vtune. The logic bench runs it three times a corner, and once more for
every level that a restart from lock starts at:

| run | start | time zero |
|---|---|---|
| rise | bias up from the operating point, vtune at 0 V (the bleed pulls it there) | preset and gate rising |
| fall | bias up, up held on until time zero, so vtune starts at the pump's top (3.27 V at tt) | preset and gate rising, up falling |
| power on | bias off with the preset and gate high, as in reset, and the filter held at 0 V for the operating point | en rising |
| from lock | bias up, the preset and gate high, and every filter node held at the restart's vtune for the operating point | the operating point |

The power-on run needs the `.ic` line, because with the bias off the operating point leaves
the filter at about 1.1 V (doc/notes/logic-power-on-preset.md). The power-on path overshoots
early at tt and ff (to 1.646 V at 0.30 µs at ff), while the follower drives the small
capacitors and C1 still lags behind R1.

A restart with the bias up comes after the loop has been closed, so C1 sits at vtune. The
plant then takes the path of a run from that state. The run's `.ic` holds out, vtune and the
nodes of C1 and C3 at vtune rounded to 10 mV, and its settling measures are cut because a
start near vmid never crosses them. It is made when a case at the corner first restarts from
that level, is recorded with the other runs (preset_lock.jsonl in the corner's folder, and a
line of the bench's output), and serves every later restart from the same level. The drive
starts at time zero on that path, so vtune can step by up to 5 mV at the restart.

From lock the follower has only C1's small difference to carry through R1 (about 21 µA for
0.17 V), so vtune comes within 50 mV of the preset's level in 20 to 30 ns. C1's charge then
pulls it back part of the way (from 1.97 V at tt to 1.631 V at 0.1 µs), and that difference
fades over the following microseconds (1.601 V at 2.4 µs). The fall from the pump's top is
much slower, because there the follower has to sink about 210 µA into R1.

The old rule, joining the rise, fall or power-on path where it last passes the present vtune,
is kept in two places only. A drive with the bias just on after a reset that left the filter
charged (case reset in the search) joins the power-on path, and a plant built without the
lock runs (the unit tests) joins the rise or the fall. Every join is listed in the case's
results and printed by the bench. A restart from lock also assumes that the loop had settled
before it, which every restart in the cases does by several microseconds.

Past the 10 µs of a run, vtune closes on the preset's level with the time constant of the
rise's last approach, which is exponential. We take that constant from the times at which the
rise stays within 50 and 30 mV of vmid, over the log of the two distances to where vtune ends
(1.53 µs at tt). The preset's level is vmid plus the rise's end error (1.592 V at tt). The
bias start-up delays the power-on path by 0.18 to 0.35 µs against the rise (see Results).

### Rails

A target that the band can't reach sends vtune toward a rail. The pump's net pull toward the
top (up minus the bleed) and toward the bottom (down plus the bleed) stays near its centre
value until the current source runs out of headroom and then fades within about 0.1 V. The
plant's rail is where that pull has fallen to half its value at 1.6 V. Where vtune finally
stops depends on the detector's duty while it slips, which the plant does not model, but past
that knee the pull is too weak to move vtune much further. At tt the pull-up falls from
430.9 µA at 1.6 V to half at 3.18 V, and the pull-down from 593 µA to half at 0.09 V.

The pump's currents come from the pump bench's three current sweeps, narrowed to 1.5 to 1.7 V
and without its pulse transient, since the plant needs only the currents at the window centre.
The rails come from two more sweeps of the same deck, up on from 2.2 V to vdd and down on from
0 to 1 V, where the deck's output current is the net pull itself. The gate checks and the
bench's rail-to-rail sweeps of all three currents are left out. At ss this deck takes 31 s,
against 119 s with the rail-to-rail sweeps, with the same centre currents.

### Bank step

The bank step is the bank-step bench's composition (doc/notes/vco-bank-step.md) at the
corner's own temperature: bankdrv's gate ramps for unit 7 through the oscillator's frequency
at 11 levels of that gate, as a fraction of the step against time for each direction. A unit
turning on moves the frequency early, a unit turning off late:

| corner | 10 and 90 %, unit on (µs) | 10 and 90 %, unit off (µs) |
|---|---|---|
| tt, 27 °C | 21.7, 36.2 | 88.6, 103.4 |
| ss, 125 °C | 30.9, 55.8 | 97.0, 122.4 |
| ff, -40 °C | 14.0, 23.9 | 75.4, 85.6 |

The plant applies unit 7's step, at vtune 1.6 V, to every slewed band step.

### Loop settling

The loop's settling time comes from the model loop (convclock.loop.simulate) with the pump's
measured up and bleed currents, the filter cell valued at the corner (convclock.filter's
at_corner), Cvco from bench/vco_cin.sp at vtune, Kvco from the band's measured step at vtune
and N from the word. We shorten the reference period by 1 MHz worth after 600 cycles of lock
and take the time after which vtune stays within 1/e of its move. For a first-order settling
that is its time constant, and it also covers the type-II loop's overshoot. At tt it came to
0.18 to 0.23 µs over the lock points, against the 0.5 µs given before, so the plant's phase
error after a frequency error is now about 2.5 times smaller. Each band and vtune (to 0.1 V)
is run once a case set.

## Cases

| case | corners | passes when |
|---|---|---|
| lock at 19.5, 19.6, 20.0, 20.25, 20.5 | tt, ss, ff | lock within 60 µs, held 5 µs with no loss or range error, vtune inside both comparators' clear points; or a range error that the end band's curve justifies |
| outside above (22.5) | tt | range error at band 0 that the curve justifies, and no lock for 5 µs |
| outside below (19.0) | ff | the same at band 15 |
| end band 0, end band 15 | tt | a target that the end band makes 80 mV inside its window edge locks in that band with no range error |
| word step 0.04 | tt | no restart, the clk_div side takes the new word, lock held 5 µs |
| word step 0.06 | tt | restart, lock cleared at once, relock, no loss flag |
| word walk (19.60, seven writes of +0.04 each 5 µs apart) | tt | a restart by the second write, lock within 60 µs of the last write and held 5 µs with vtune inside the window, and no slip, loss or range error while the loop is closed |
| word refused (18.9 from lock at 20.0) | tt | no restart, the word and the clk_div side keep 20.0, word_refused set, lock held 5 µs in the same band with vtune inside the window, and clear_refused clears the flag with lock held |
| drift | tt | VCO slowed by 30 MHz over 40 µs: the tracker steps to a faster band, no loss or range error, vtune back inside the window |
| loss and relock | tt | an 8 ns phase kick drops lock and sets loss, the loop relocks, loss stays until cleared |
| reset in the search | tt | reset in the first count window gives the reset values at once and a cold start to lock |
| band override (word 20.0, band 7) | tt | written in the bias wait, the override sets band 7 with no count window, then the pump stays gated, the preset on and slow low for exactly 40 cycles, after which the three change together; lock within 60 µs with no slip, then band 7, lock and no loss or range error held through CLOSE's range check and 5 µs of tracking, and the status register reads locked and tracking |

The override case checks the path that firmware takes when it sets the band itself. Its band
must reach the word inside the window on the corner's measured curve, or the case fails before
it starts. Bands 7 and 6 both make 2000 MHz at tt (at about 1.85 and 1.16 V), and the search
picks either, so the case takes band 7, the pick of case lock_20 in the last CI run and the one
whose lock point lies nearer the preset's level. Both bands are tuned by the word 20.0 cases
anyway, so the case adds no tuning run. A slip is the plant leaving its settling model for the
open-loop phase ramp, which it does at a rail or more than 0.5 V from its lock point. The plant
moves the band at once while slow is low, so the case checks the hold on the logic's outputs.
It does not show the bypass itself, which the bankdrv bench times (every gate within 5 % of
vdd 77 ns after the worst code change, doc/notes/bankdrv-design.md).

The walk case's steps would each pass a guard on the previous write (see the word guard note).
Its restarts are read on the logic's own restart pulse, because a write during a search leaves
the preset on either way. A slip is checked whenever the pump runs with the preset off, as in
the override case.

The reset test (tests/logic/reset_tb.sv) runs the clocks and flags from an unknown start,
asserts reset and counts every output bit that is not 0 or 1 from the first reference edge in
reset until 40 cycles after its release.

## Results

Run build/logic of `python3 -m convclock.logicbench --jobs 2` at commit 71fb081 (RTL in
Icarus against the plant on schematic tuning levels out to the pump's rails, comparator
thresholds, lock window, pump currents and rails, preset paths including those from lock, bank
step and model-loop settling of each corner). It gave failures = 1, cases = 26 and reset_unknown_outputs = 0. The
failed case is drift_tt ('lock dropped after the drift'), which signoff/pending lists under
logic_failures (doc/notes/logic-drift-case.md). Every other case passed.

The same command on the RTL with the reset synchroniser and the word range (commit 81a8dde,
whose RTL, cases and plant equal the run's tree) gave failures = 2, cases = 27 and
reset_unknown_outputs = 0, in 514 s of wall time and 820 s of CPU. drift_tt fails as before.
end_band15_tt now fails and is listed: its word 18.360 is refused (doc/notes/logic-word-range.md),
so the search runs for the reset word 20.0 while the plant aims at 1836 MHz, and no lock
follows. The new case word_refused_tt passed, holding lock in band 6 at 1.157 V with the flag
set. Every figure in the table below came out the same, lock times included, because the cases
now write two edges later and the synchroniser releases the logic two edges later. A first run
of that RTL, with the cases still writing on the first edge after rst_n rose, gave failures =
16: the write fell inside the synchronised reset, was lost, and the cases searched for 20.0.

| case | tt | ss | ff |
|---|---|---|---|
| word 19.5: band, vtune at lock | 9, 1.42 V | 5, 1.58 V | 14, 1.23 V |
| word 19.6 | 9, 1.80 V | 4, 1.21 V | 14, 1.63 V |
| word 20.0 | 7, 1.85 V | 3, 1.92 V | 12, 1.86 V |
| word 20.25 | 5, 1.31 V | 1, 1.20 V | 10, 1.45 V |
| word 20.5 | 4, 1.44 V | 0, 1.26 V | 9, 1.67 V |
| reset to lock detect (µs) | 9.92 | 9.92 to 11.63 | 9.92 |
| outside every band | 22.5: range error in band 0 at 16.96 µs | | 19.0: range error in band 15 at 15.25 µs |
| end band 0 (word 21.707) | band 0, vtune 2.31 V, no range error | | |
| end band 15 (word 18.360) | band 15, vtune 0.90 V, no range error | | |
| word step 0.04 / 0.06 | no restart, band 7 / restart and relock 7.93 µs after the write at vtune 1.37 V, band 7 to 6 | | |
| word walk from 19.60 | restarts at writes 2, 4 and 6, band 9 to 7, lock 2.92 µs after the last write at vtune 1.42 V | | |
| drift 30 MHz over 40 µs | fails, lock dropped 0.8 µs after the drift | | |
| 8 ns phase kick | loss flagged, relocked, flag held until cleared | | |
| reset in the first count window | reset values at once, lock at 9.93 µs in band 6 | | |
| band override 7 at word 20.0 | pump enabled 40 cycles after the band, lock at 3.09 µs, vtune 1.85 V, band 7 held | | |

The rail runs of this run, with each band's value at the nearer window end:

| corner | band | rail (V) | at the rail (MHz) | at the window end (MHz) | slope beyond the window (MHz/V) | needed by |
|---|---|---|---|---|---|---|
| tt | 8 | 0.093 | 1946.95 | 1951.39 at 0.8 V | 6.3 | the preset's start from 0 V |
| tt | 0 | 3.181 | 2188.63 | 2173.64 at 2.4 V | 19.2 | outside above, loop toward the top rail |
| tt | 6 | 3.181 | 2048.26 | 2035.32 at 2.4 V | 16.6 | drift, the slewed step from band 7 |
| tt | 7 | 3.181 | 2027.38 | 2014.73 at 2.4 V | 16.2 | drift, vtune past 2.4 V |
| ss | 8 | 0.111 | 1865.48 | 1871.88 at 0.8 V | 9.3 | the preset's start from 0 V |
| ff | 8 | 0.084 | 2041.02 | 2043.80 at 0.8 V | 3.9 | the preset's start from 0 V |
| ff | 15 | 0.084 | 1921.10 | 1923.25 at 0.8 V | 3.0 | outside below, loop toward the bottom rail |

The flat hold was off by up to 15 MHz at the top rail and 6.4 MHz at the bottom one. Above
2.4 V the curves keep about 60 % of their slope in the upper window, and below 0.8 V they
flatten to 3 to 9 MHz/V. The tuning deck ran at the other rails too (single-level runs of
the same deck by hand: band 0 at 3.362 V at ff, 2299.8 MHz, and at 2.989 V at ss, 2090.0 MHz,
band 15 at 0.111 V at ss, 1752.2 MHz, and at 3.362 V at ff, 1980.1 MHz).

| figure at the corner | tt | ss | ff |
|---|---|---|---|
| lo set and clear (V) | 0.784, 0.816 | 0.784, 0.816 | 0.784, 0.816 |
| hi clear and set (V) | 2.390, 2.410 | 2.389, 2.411 | 2.392, 2.408 |
| lock window (ns) | -0.59 to 4.08 | -0.83 to 3.70 | -0.47 to 4.30 |
| up and bleed current (µA) | 512.0, 81.3 | 454.5, 72.5 | 578.8, 91.4 |
| bleed offset (ns) | 1.588 | 1.595 | 1.580 |
| rails (V) | 0.093, 3.181 | 0.111, 2.989 | 0.084, 3.362 |
| preset level (V), time constant (µs) | 1.592, 1.53 | 1.584, 1.81 | 1.600, 1.23 |
| vtune within 50 mV of the preset level (µs): rise, fall, power-on | 2.04, 2.13, 2.29 | 2.74, 2.73, 3.09 | 1.57, 1.73, 1.75 |
| vtune at the first count window's start, 2.4 µs after bias_en (V) | 1.545 | 1.512 | 1.571 |
| loop settling over the cases (µs) | 0.18 to 0.29 | 0.19 to 0.24 | 0.19 to 0.20, 3.66 at the bottom rail |
| bands run at the preset level, the low end, the high end, the bottom and the top rail | 13, 13, 10, 1, 3 | 8, 8, 5, 1, 0 | 7, 6, 6, 2, 0 |

The search starts with vtune short of the preset's level, so its first trials count a band
slower than it is at that level. Word 20.0 is a near tie at tt (bands 7 and 6 at 637 and 644
counts against 640) and at ff (bands 12 and 11), and the cases that lock it pick either. The
rail runs changed the picks, against a run of the same command at tt on f19d1e0, the commit
before them. There lock_20, both word steps and the drift case took band 6 and the kick and
reset cases band 7. Here lock_20, the word steps, the drift and the kick take band 7 and the
reset case band 6. Word 20.0 at ff took band 12, where the run at 2d0a2f6 took band 11. The search's trials all lie inside the
window, so the only change before them is band 8's frequency below 0.8 V while vtune rises
from 0 V, which moves the VCO's edges against the count windows.
At ss, word 20.5 lies above band 1 at the preset's level, so no trial reached the target and
band 0 was counted in a fifth window, which is why its lock came later. The override case
locks 6.8 µs sooner than a search, because the sequencer goes from the bias wait straight into
CLOSE's 40-cycle hold and the lock detector's 64 good cycles.

### Restart from lock

The restarts all lie at tt, in the 0.06 word step and the walk. To compare the preset's path
from lock with the old joining, the two cases were run again with logic_cases at 66c2992 and
the lock runs left out of the case configuration, so that the plant joined the rise or the
fall. That rerun took its tt figures from a run of the same command on c6b9db5, whose analog
results equal this run's. The first count window after each
restart opened with vtune at:

| restart | from (V) | joining the rise or fall (V) | from lock (V) |
|---|---|---|---|
| word step 0.06 | 1.875 | 1.739, fall | 1.617 |
| walk, write 2 | 1.970 | 1.740, fall | 1.625 |
| walk, write 4 | 1.550 | 1.560, rise | 1.588 |
| walk, write 6 | 1.852 | 1.739, fall | 1.614 |

Against the preset's level (1.592 V), the first count now sits 4 to 33 mV off instead of 32
to 148 mV, and the fourth count within 2 mV instead of 6 mV. The picks did not change. The step
still goes from band 7 to 6 and relocks 7.93 µs after the write at 1.37 V, and the walk still
restarts at writes 2, 4 and 6, goes from band 9 to 7, and locks 2.92 µs after the last write at
1.42 V. The relock time is set by the search's four count windows and the lock detector's count,
which do not depend on vtune, so only a pick that the changed counts flip would move it. The
reset case still joins the power-on path, at 1.561 V.

## CPU

The run above made 83 tuning runs of 26 ns (417 s of ngspice analysis: 182, 117 and 117 s at tt,
ss and ff) and four preset runs from lock at tt (24 s), and took 1073 s of CPU and 663 s of
wall time with two ngspice processes. At tt alone, 7267569 took 423 s of CPU and 422 s of wall
time, against 386 s and 385 s for the same command on c6b9db5, before the runs from lock. The
run at 4cf9fb2 made 83 tuning runs (409 s of analysis) in 1008 s of CPU and 626 s of wall time,
and at tt alone 0548d57 made 40 tuning runs (190 s of analysis) in 366 s of CPU. f19d1e0, before the
rail runs, made 36 (185 s) in 410 s, while the test suite ran beside it. The rest of the CPU is
the corners' other analog benches (lockwin, wincmp, the pump deck, the preset runs, the
bank step's 11 gate-level oscillator runs, the filter cell and Cvco) and the Icarus cases. tt
runs beside ss and then ff, so the wall time is that of ss and ff.

The run at 2d0a2f6 made 74 tuning runs (325 s of analysis) and took 849 s of CPU and 570 s of
wall time, and the one at a62cbec 62 runs, 729 s and 447 s. An earlier run with 66 tuning runs
took 1104 s and 713 s, and a CI run that tuned each selected band over the VCO bench's six
levels (30 runs of 260 ns) took 3241 s and 3029 s.
