# convclock

convclock is a fractional-N clock synthesizer IP for IHP SG13G2. It makes 1.95 to 2.05 GHz
from a 100 MHz reference to clock the 8-bit 2 GS/s ADC of a BiCMOS receiver, so the sample
rate can be set finely and converter spurs moved off the band of interest. A deliberate,
untrimmed bleed current holds the loop at a static phase offset of about 1.6 ns, so the
charge pump works one-sided and up/down mismatch cannot fold the modulator's shaped
quantization noise into the band.

```
make setup loop CORNER=tt
make test
```

The first command installs the Python packages, compiles the modulator for ngspice and runs
the closed loop at the typical corner (about 40 minutes on a machine with 8 cores). The second
runs the unit tests of the measurements, the model, the modulator and the logic. Both need
PDK_ROOT set to the folder that holds ihp-sg13g2 (/opt/pdk on our machines).

## Block diagram

```
 ref 100M ─►┌─────┐ up ┌────────┐   ┌──────────┐ vtune ┌──────────────┐ tp/tn ┌─────────┐
            │ pfd ├───►│ cp +   ├──►│ lf, 4th  ├──┬───►│ vco_core +   ├──┬───►│ cml_buf ├─► ADC clock
 div ──────►│ 1.2V├───►│ bleed  │   │ order RC │  │    │ coil (pi,Q11)│  │    └─────────┘
   ▲        └──┬──┘ dn └───▲────┘   └──────────┘  │    └──────▲───────┘  │
   │     lockwin◄┘     preset│vmid      wincmp ◄────┘     band[3:0]        │
   │  ┌─ prescaler: CML 2/3, CML 2/3 ─┬─ cml2cmos ─ cmos_div23 ─ cmos_div23 ◄┘
   │  │                               └─ searchcnt
   └──┴─ divsync: retimer, modulus register ─ div ─ convclock_logic: MASH 1-1-1, sequencer,
                                                    lock detector, tracker, registers
```

The word runs from 19.5 to 20.5. The modulator adds -3 to +4, so the divider counts 16 to 24
and its output, 81 to 128 MHz, clocks the modulator. The logic (rtl/, top convclock_logic)
searches the band at start-up with the pump gated, closes the loop, flags lock from the
lockwin cell and steps the bank when a window comparator trips. Its ports and registers are in
doc/notes/logic-design.md.

## Results

The bank, the VCO's load and tail current, and the solver changed after the run below (see
The thermometer bank); the tables of this section and the loop's are from that earlier run.
Every figure below comes from one run of .ci/run in a clean clone on this machine, at commit
ef28de1 (`signoff run signoff/convclock.toml`, all benches at once on 8 cores, then
`signoff run signoff/prescaler.toml`). Block figures are schematic, from the corner's own
benches (all bands at -40 and 125 C and at the corner's own temperature), except that every
bench with the divider simulates the prescaler's extracted layout. The model rows
come from the model fed with the fitted parameters that the same corner's benches wrote to
fitted.json, with the loop filter valued from cells/lf.spice at that corner. Rows that are not
met stand in `signoff/pending`.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| VCO range margin, both temperature ends (MHz) | 112 | 23.3 | 35.6 | >= 0 | schematic |
| Band overlap, both temperature ends (step) | 0.920 | 0.841 | 1.12 | >= 0.5 | schematic |
| VCO pair's peak Vce over the sweep (V) | 1.58 | 1.58 | 1.59 | 1.5 (design) | schematic |
| Phase margin, worst band and window step (deg) | 56.7 | 55.1 | 57.8 | >= 50 | model |
| Loop bandwidth, word 20.0 (MHz) | 1.44 | 1.32 | 1.25 | 1.275 to 1.725 (tt) | model |
| One-sided margin over words (ps) | 669 | 676 | 661 | >= 0 | model |
| One-sided margin, 20 mismatch samples, least (ps) | 793 | | | >= 0 | schematic, pump bench |
| Integrated jitter, 10 kHz to 50 MHz, worst word (fs) | 903 | 810 | 913 | <= 1500 (tt), 1200 stretch | model on device noise, an estimate |
| of which the modulator (fs) | 761 | 558 | 821 | 900 (design) | model |
| Reference spur (dBc) | -63.8 | -67.5 | -60.1 | <= -40 | schematic ripple with measured Kvco |
| Fractional spur, 28 words near integer and half-integer, floor bound (dBc) | -69.5 | -72.5 | -68.0 | <= -45 (stretch) | model on the measured charge curve |
| Divider phase error through -40 to 125 C and back at 5 C/ms, words 19.5 and 20.5 (ns) | 0.771 | 0.771 | 0.772 | <= 2.5 | model |
| Cycle slips through the same ramp | 0 | 0 | 0 | 0 | model |
| Cold start to lock detect, worst of words 19.5, 20.0 and 20.5 (us) | 9.82 | 11.56 | 9.97 | <= 20 | model on the corner's benches and the RTL's cycles |
| of which the band search (us) | 6.84 | 8.55 | 6.84 | | model |
| Pump up current (uA) | 511 | 454 | 578 | | schematic |
| PFD reset over shifter delay | 3.49 | 3.37 | 3.57 | >= 2 at ss (design) | schematic |
| Pump charge against up width, deviation from a line over the lock range (ps) | 2.1 | 0.8 | 2.9 | | schematic |
| Lock window, up minus down width (ns) | -0.59 to 4.08 | -0.83 to 3.70 | -0.47 to 4.30 | offset +- 2 ns (design) | schematic |
| Divider counts exact, N = 16 to 24, at the corner's temperature and at -40 and 125 C (flag) | 0 (125 C) | 1 | 1 | 1 | extracted prescaler, tank's drive |
| Divider delay (ps) | 1192 | 1480 | 949 | | extracted prescaler, tank's drive |
| Largest Vbc of a CML pair over the three temperatures, prescaler / cml2cmos (V) | +0.041 / -0.115 | +0.022 / -0.131 | +0.027 / -0.094 | <= 0 (design) | extracted prescaler, tank's drive |
| Divider power, bias inputs included (mW) | 27.3 | 23.4 | 32.2 | | extracted prescaler, tank's drive |

The divider figures come from the divider driven as the tank drives it: a sine at the least
tank swing over the levels of the same corner's tuning runs (0.198, 0.174 and 0.214 V a side
at tt, ss and ff), on vdd, through 138 ohm, the tank's loss resistance a side. Its bias
currents come from the bias cell, div and cnt drive the detector's level shifter and the
search counter, and the other cells and the level above carry estimated wire loads
(doc/notes/divider-cml-levels.md). In that run the divider at tt 125 C lost the swallow of
every odd modulus (17 counted 16), because the p0 inverters' slow edges on the 8 um switch
gates came late. The commit after it widens the p0 and p1 inverters, and with it the divider
bench counted every modulus at tt -40, 27 and 125 C, ss -40 and 125 C and ff -40 and 125 C
(one run each outside CI, extracted prescaler, doc/notes/prescaler-layout-speed.md), and
`signoff run signoff/prescaler.toml` on that commit passed again with the same figures. The
whole CI was not run on it. The
pairs' Vbc reaches +0.04 V at -40 C with the doubled gate currents, far from the npn's
saturation.

## The drawn prescaler

The prescaler is drawn by layout/prescaler.py from the kit's PCells and signed off in its own
configuration, signoff/prescaler.toml, which ended SIGNOFF PASS in the run above: DRC and LVS
clean, extracted, its bench divide met at every corner, and the planted open in the layout
caught by LVS. Its netlist from signoff's extraction is what the blocks and loop benches
simulate. The layout is 543 by 136 um, far over the stretch aim (doc/notes/prescaler-layout.md).

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| fmax, every modulus of the pair at op (GHz) | 3.5 (top of the grid) | 3.0 | 3.5 (top of the grid) | >= 2.5 | extracted, bench divide |
| fmax at cml2cmos's CMOS output (GHz) | 3.0 | 2.0 | 3.5 | | extracted, bench divide |
| fmax before the layout (GHz) | 4.0 (top of the grid) | 3.6 | | | schematic with 200 uA gates and 4 fF estimates, bench divide at commit 493346a |
| divider delay (ps) | 1192 | 1480 | 949 | | extracted, blocks bench of the run above |
| divider delay before the layout (ps) | 1191 | 1499 | 939 | | schematic with 200 uA gates and 4 fF estimates, blocks bench of the signoff run before |
| drive, least swing a side (V) | 0.210 | 0.176 | 0.239 | | bench divide's own tuning runs |
| prescaler current, ib included (mA) | 7.22 | 6.50 | 8.12 | | extracted, bench divide |
| area (um2) | 73,522 | | | <= 6000 (stretch, missed) | extracted layout |
| wiring capacitance (fF) | 1901 | | | | extracted layout |

The grid of bench divide is 2.0, 2.5, 3.0 and 3.5 GHz, each run stepping through the moduli 4
to 7 with mi high, 4 with mi low, and 4 with mi toggling every five input cycles. The first
extracted layouts could not divide by 5 to 7 at 2 GHz: with 15 to 30 fF of wire on each
shifted copy the 200 uA gates were too slow, so the gate currents were doubled at the same
swing and cell 1's mi gate takes its own shifted copy of cell 2's e
(doc/notes/prescaler-layout-speed.md). The DRC and LVS failures met on the way are in
doc/notes/prescaler-layout-drc-lvs.md.

![prescaler layout, make layout-plot](doc/layout_prescaler.png)

No bank step is taken in the drift ramp at words 19.5 and 20.5, because the tuning curves move
by at most 2.3 to 3.8 MHz between -40 and 125 C, so the drift figure is the modulator's own
divider phase swing (signoff/pending, drift-bank-steps). The cold start runs the sequencer's search of rtl/seq.sv on
the corner's tuning curves at the bias cell's vmid, closes the loop from eight starting phases
and waits for the lock detector of rtl/lockdet.sv (doc/notes/model-drift-coldstart.md). The
fractional spur is a floor bound: at 65536 cycles a word no line stands 10 dB above the floor,
and longer runs resolve lines of -78 to -80 dBc at ss only (doc/notes/model-frac-spur.md).

The jitter is an estimate: ngspice's devices are silent in transient, so the VCO's share comes
from its impulse sensitivity (32 charge kicks in one transient) and the tank's noise from
.noise, and the pump, bleed, bias, filter and detector shares from .noise at their lock
states (doc/notes/noise-estimate.md). The static phase offset (T Ibleed / Icp) is 1.58 to
1.59 ns at every corner, and Icp R1 is 4.06 V at tt.

The phase-noise plot comes from `make noise CORNER=tt` (model on schematic noise, on a few
bands around word 20.0). That run loads the filter with the VCO's largest input capacitance,
where the blocks bench takes the one at the window centre, so it integrated to 749 fs when the
blocks bench of the signoff run before gave 846 fs (903 fs in the one above, whose level-run
tuning curves give a steeper Kvco at the word's band). The tuning curves from `make tuning CORNER=tt` read back from the
blocks bench's tt runs of the signoff run before this one (schematic). The oscillator has not
changed since, and its tt figures in the table above are the same to the digits shown.

![phase noise by source at tt](doc/noise_tt.png)

![tuning curves at tt](doc/tuning_tt.png)

The closed loop runs in two parts at each corner (doc/notes/loop-split.md). The settling run
keeps every block on transistors but the VCO and divider, which are fitted to their benches at
the corner, and takes a 2.5 ns reference step at 0.9 us with the modulator running at word
19.6. The ten cycles run every block on transistors (the prescaler as extracted), with the modulator's RTL in d_cosim. They
start in lock: the bias lines are clamped to values from a short warm-up deck until 30 ns,
and the reference is placed on the loop's own divider edge at the bleed offset, then steps
2.4 ns early and 4.8 ns late (doc/notes/loop-ten-op.md). Both runs take the bias lines from
that deck, so neither waits 0.4 to 0.9 us for the bias to start.

| figure | tt | ss | ff | limit | run |
|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | settling run |
| phase error in lock, div after ref (ns) | 1.46 | 1.44 | 1.46 | | settling run |
| up / down pulse at lock (ns) | 2.67 / 1.18 | 3.25 / 1.77 | 2.31 / 0.83 | one-sided | settling run |
| least up pulse beyond the down pulse, last 64 cycles (ns) | 0.84 | 0.84 | 0.81 | > 0 | settling run |
| settling time after the step, 8-cycle mean within 0.25 ns (us) | 0.373 | 0.433 | 0.403 | | settling run |
| peak error after the step, 8-cycle mean (ns) | +2.53 | +2.59 | +2.54 | | settling run |
| model settling time / peak (us / ns) | 0.373 / +2.53 | 0.373 / +2.54 | 0.373 / +2.54 | | model driven by the run's moduli |
| model against run, settling / peak (%) | 0.0 / 0.1 | 13.8 / 1.8 | 7.4 / 0.2 | 20 | model against the settling run |
| every divider period holds the modulus that the modulator set | 1 | 1 | 1 | 1 | ten cycles, all transistors |
| correction of the right sign, both steps | 1 | 1 | 1 | 1 | ten cycles, all transistors |
| divider beyond its offset after each step (ns) | +2.01 / -3.39 | +2.61 / -2.22 | +1.96 / -3.47 | | ten cycles, all transistors |
| vtune over the six cycles after each step (mV) | +506 / -963 | +485 / -800 | +523 / -1061 | | ten cycles, all transistors |
| power from both supplies (mW) | 55.6 | 54.3 | 61.2 | 90 (tt) | ten cycles, all transistors (the modulator's RTL draws nothing here) |
| CPU time, settling run / ten cycles (s) | 2207 / 2558 | 1917 / 2351 | 2156 / 3021 | | ngspice's analysis time, all benches running at once |

The up pulse exceeds the down pulse, which is the PFD's reset width, by the bleed offset, so
the pump works one-sided in lock. The settling band is 10 % of the step. With the old 1 ns
step that band lay inside the 8-cycle mean of the modulator's phase, so run and model both
read 2.66 us at every corner (doc/notes/loop-settle-band.md). The settling run ends at 2.7 us,
so its phase error in lock is the mean of 64 cycles 1.1 us after the step, while the filter's
slow tail is still closing the last 0.1 ns. The power figures of earlier runs (39.1, 36.0 and
42.1 mW) were read while the bias was still settling, and the new ones are higher for that
reason.

The lock plot was drawn by `python3 -m convclock.loopbench` from the tt loop run of the CI
run above (schematic with the fitted VCO and divider, the divider fitted on the extracted
prescaler, and the model beside it). `make loop
CORNER=tt` draws the same plot from a run of its own.

![lock transient at tt](doc/lock_tt.png)

The drift and cold start plots were drawn by `make drift CORNER=tt` with FITTED set to the tt
blocks run's fitted.json of the CI run above (model).

![drift ramp at tt](doc/drift_tt.png)

![cold start at tt](doc/coldstart_tt.png)

The logic bench (cocotb on Icarus, around a plant built from each corner's tuning levels,
comparators, lock window, pump currents, preset and model-loop settling) ran 24 cases at tt,
ss and ff with no failure, and the Icarus reset test left no unknown output (1141 s of CPU and
1067 s of wall time in the same signoff run). Its cases and results are in
doc/notes/logic-bench.md. The tracker waits 16384 reference cycles after a bank step.

Three faults are planted by patches in tests/faults/ (doc/notes/faults.md): the modulator's
first carry a cycle early, caught by the RTL comparison against the reference model, and two
slips in the pump's bleed mirror that leave a fourth of the bleed, caught by row
one_sided_mismatch. The model's one-sided margin moves from +669 to -522 ps at tt with the
first of them.

That CI run, in a clean clone with an empty HOME, took 5562 s of wall time on 8 cores, over
the 75 minutes that CI should keep to and far over the specification's aim of 30:
signoff/convclock.toml took 4720 s (the spec check 4389 s, the faults 330 s) and
signoff/prescaler.toml 707 s (bench divide 695 s). The loop bench at ff is the longest (its
fit 837 s of wall time, then the ten cycles 3021 s of CPU), and the blocks bench used 3860 to
4980 s of CPU a corner (signoff/pending, ci-time). The ten cycles draw 7 to 9 mW more than
before, the prescaler's doubled gate currents.

## The thermometer bank

The bank is 15 equal units in vco_core, each a pair of 0.14 pF cap_cmim with an sg13_hv switch
between them, and a tracker step moves exactly one of them. bankdrv decodes band[3:0] into the
15 unit gates, unit k high when the band is above k, and slews each gate with a starved
inverter of about 0.1 uA into 4 pF; with slow low (the search) a bypass moves every gate within
77 ns. Its slope comes from a local rppd reference, since the cell has no ib port
(doc/notes/bankdrv-design.md). The oscillator runs hold the unit gates at the levels that
bankdrv holds (bench/bank_hold.inc), and the loop's ten cycles run the top level less bankdrv
(synth), so no oscillator run carries the driver's 159 MOS devices. The plan and the review
of it with numbers are in doc/notes/vco-bank-plan.md and the design review (K1 to K6). The
search now holds its last band for 40 reference cycles with slow low before it closes the loop,
so the last unit arrives through the bypass (doc/notes/logic-close-hold.md).

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| wrong unit outputs over 16 codes, -40 C | | 0 | | schematic, bench bankdrv, outside CI |
| unit 7's gate slope, -40 / 125 C (mV/us) | 26.3 / 26.8 | 20.1 / 20.5 | 35.1 / 35.5 | schematic, bench bankdrv_ramp, outside CI |
| gate's full swing to 1 %, longest (us) | 127.0 | 158.4 | 100.2 | schematic, bench bankdrv_ramp, outside CI |
| bankdrv supply current, most (uA) | 21.6 | 18.2 | 25.8 | schematic, bench bankdrv_ramp, outside CI |

The step is measured as frequency against time (`make bank-step CORNER=tt`): the oscillator's
frequency at a staircase of unit 7's gate levels, band 7's other units static and vtune at 1.6
V, composed with the gate against time from bench bankdrv_ramp. The switch follows its gate
six orders of magnitude faster than the ramp, so the two runs compose; it is a transistor
measurement in two runs, not one transient (doc/notes/vco-bank-step.md). The blocks bench
runs it at every corner and both temperature ends and hands it to fitted.json for the drift
model, and the logic bench's plant takes its step time from the gate ramps at each corner.
The tracker's wait of 16384 cycles covers the frequency's full swing, which ends before the
gate's. In the CI run at a3b3870 (blocks bench, schematic with the extracted prescaler) the
step of about 19 MHz took these times, both directions and both temperature ends:

| figure | tt | ss | ff |
|---|---|---|---|
| step, 10 to 90 % (us) | 12.4 to 19.6 | 15.9 to 25.4 | 9.8 to 14.9 |
| full swing, longest (us) | 113.2 | 131.2 | 94.9 |
| step size at 1.6 V (MHz) | 19.3 to 19.4 | 18.9 to 19.0 | 19.8 |

![bank step at tt, make bank-step](doc/bank_step_tt.png)

The tuning runs tune the VCO with the bias cell's currents, the top level's wire loads and
the extracted prescaler with its converter on the tank. A level run with the extracted cell
takes 35 to 57 s against about 5 s, so the sweep over every band at three temperatures, the
input capacitance, noise and ISF decks take a 5 fF stand-in for the prescaler's input, and
the blocks bench runs the real load at the bounding points (band 0 at 2.4 V, band 15 at 0.8
and 0.6 V, -40 and 125 C). The range row takes the worse of the two, the pair's stress the
worse of the two, and the divider the loaded tank's least swing (doc/notes/vco-real-load.md).
In the same CI run the loaded runs gave a range margin of 115.1, 31.4 and 24.8 MHz at tt, ss
and ff, overlap of 1.095, 0.946 and 1.259 steps, a peak Vce of 1.456, 1.447 and 1.471 V, a
loaded least swing of 0.363, 0.277 and 0.487 V, and a stand-in error of -0.06, 0.14 and -0.15
MHz at the bounding points. The divider counted every modulus at that swing at -40 C, 125 C
and the corner's own temperature.
The VCO's tail now takes the bias cell's flat current, which keeps the pair's Vbc at +0.12 V at
ff 125 C where the beta multiplier's current gave +0.31 V, and the tail's base is filtered,
which removed the 1 to 2 MHz wander of the tuning count (doc/notes/vco-tune-wander.md). The
divider's and the loop's decks use KLU, which cut their runs by a factor of 1.7 to 2.6, and a
tuning level run whose operating point fails is run once more with KLU
(doc/notes/bench-time-klu.md).

## Sign-off

The machine's `signoff` command is the project's sign-off, and the project needs it:
`signoff run signoff/convclock.toml` runs every bench at the corners of the locked limits
file and holds each figure to the specification, and `signoff run signoff/prescaler.toml`
checks the drawn prescaler (DRC, LVS, extraction) and runs its bench divide on the extracted
netlist. Magic's extraction that signoff makes is the netlist that every bench with the
divider simulates. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists
every row not met yet with its reason, and every part of the specification not built yet.
CI prints that list and its wall time at the end of every run, whatever the outcome.

## Repository

| folder | contents |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE; mmd.spice and convclock.spice are the levels above |
| layout/ | the prescaler's klayout.db script and the layout plot's script |
| bench/ | plain ngspice decks, indexed in bench/README.md |
| bench/models/ | the modulator as the settling run clocks it from the fitted oscillator and divider |
| rtl/ | synthesisable SystemVerilog: the modulator, sequencer, lock detector, tracker, registers and the top convclock_logic |
| model/convclock/ | the loop model, the noise model, the bench runners and the measurements |
| tests/ | unit tests; tests/logic holds the cocotb bench and the Icarus reset test, tests/cases inputs we wrote |
| signoff/ | the locked limits (copies), the two configurations (convclock, and the drawn prescaler of kind analog) and the pending list |
| doc/ | the design review, design notes with the failures met and fixed, plots |

## Make targets

| target | what it does |
|---|---|
| `make setup` | Python packages and the modulator's compiled model for d_cosim |
| `make test` | pytest over tests/ |
| `make blocks CORNER=ss` | every block bench at the corner, fitted.json, then the model on it (phase margin, bandwidth, one-sided margin, jitter, reference and fractional spurs, drift ramp, cold start) |
| `make pump CORNER=tt` | the pump in lock, one mismatch sample when SIGNOFF_SEED is set, and its one-sided margin |
| `make loop CORNER=ff` | the settling run and the ten cycles on transistors at the corner; writes doc/lock_CORNER.png |
| `make tuning CORNER=tt` | every band's tuning curve at the corner; writes doc/tuning_CORNER.png |
| `make bank-step CORNER=tt` | unit 7's step as frequency against time at both temperature ends; writes doc/bank_step_CORNER.png |
| `make noise CORNER=tt` | the jitter estimate by source on a few bands; writes doc/noise_CORNER.png |
| `make logic` | the logic bench at tt, ss and ff and the reset test, then stops with an error because the flow is not built yet |
| `make flow` | convclock_logic through the stock OpenROAD flow on ihp-sg13g2 (build/flow), then its slack at the slow and fast corners and its route, DRC and DRV violations from the flow's reports (doc/notes/logic-flow.md) |
| `make model WORD=19.6` | phase margin, bandwidth, jitter and reference spur at one word from a fitted.json (FITTED=path, default the newest blocks run) |
| `make drift CORNER=tt RATE=5` | the -40 to 125 C ramp and the cold start through the model from the corner's fitted.json; writes doc/drift_CORNER.png and doc/coldstart_CORNER.png |
| `make crossings` | each block's shortest bench at ss cold, ff hot at low supply and with the passives swapped, outside CI (doc/notes/crossings.md) |
| `make layout CORNER=tt` | draws the prescaler (build/layout/prescaler.gds), extracts it with `signoff extract`, then runs the loop at the corner on the extracted prescaler (as `make loop`, with its plot) |
| `make layout-plot` | doc/layout_prescaler.png from the GDS, by KLayout in batch |
| `make datasheet` | not built yet; it stops with an error, and signoff/pending lists it |

## Tools

ngspice 45 with the kit's OSDI models, KLayout 0.30 with the kit's PCells for the layout,
Icarus Verilog 13 for d_cosim and the logic bench,
Python 3.11 with numpy, scipy, control, matplotlib, pytest and cocotb (installed by
`make setup`), and the kit under `$PDK_ROOT/ihp-sg13g2`.
