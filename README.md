# convclock

convclock is a fractional-N clock synthesizer IP for IHP SG13G2. It makes 1.95 to 2.05 GHz
from a 100 MHz reference to clock the 8-bit 2 GS/s ADC of a BiCMOS receiver, so the sample
rate can be set finely and converter spurs moved off the band of interest. A deliberate,
untrimmed bleed current holds the loop at a static phase offset of about 1.6 ns, so the
charge pump works one-sided and up/down mismatch cannot fold the modulator's shaped
quantization noise into the band.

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
doc/datasheet.md.

## Results

Every figure below comes from one run of .ci/run in a clean clone on this machine at commit
64da989, with 8 cores and nothing else running, except the rows marked with the later clean-clone CI run at 5d8c468,
which doc/datasheet.md gives whole (the VCO's noise over its cycle, the model on the
tuning curve). It ran `signoff run signoff/convclock.toml`
(every bench at once), which ended SIGNOFF OPEN, then `signoff run signoff/prescaler.toml`,
which ended SIGNOFF PASS. Model rows come from the model fed with the parameters that the same
corner's benches of that run fitted. Every bench with the divider simulates the prescaler's
extracted layout. doc/datasheet.md, which `make datasheet` builds, now comes from the reports of
the later clean-clone CI run at 67ec12f, with the redrawn prescaler and the shortened divider
mode-control loop, and gives every row, the block figures and the plots with the run of each.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| VCO range margin, both temperature ends (MHz) | 115 | 31.4 | 24.8 | >= 0 | schematic, extracted prescaler at the bounding bands |
| Band overlap, both temperature ends (step) | 1.10 | 0.946 | 1.26 | >= 0.5 | schematic |
| Phase margin, worst band and tuning point (deg) | 56.5 | 55.4 | 58.1 | >= 50 | model |
| Loop bandwidth, word 20.0 (MHz) | 1.42 | 1.35 | 1.28 | 1.275 to 1.725 (tt) | model |
| Integrated jitter, 10 kHz to 50 MHz, worst word (fs), run at 5d8c468 | 885 | 827 | 905 | <= 1500 (tt), 1200 stretch | model on device noise, an estimate |
| of which the modulator (fs), run at 5d8c468 | 762 | 578 | 830 |  | model |
| Reference spur (dBc) | -63.6 | -66.4 | -60.9 | <= -40 | model on the pump's ripple and the measured Kvco |
| Fractional spur, floor bound (dBc) | -70.4 | -72.0 | -69.9 | <= -45 (stretch) | model on the measured charge curve |
| Divider phase error, -40 to 125 C at 5 C/ms, four ramps (ns) | 1.16 | 1.09 | 1.48 | <= 2.5 | model |
| Bank steps, ramp from hi / from lo | 1 / 1 | 1 / 1 | 1 / 1 | >= 1 each | model |
| Cycle slips through the same ramp | 0 | 0 | 0 | 0 | model |
| Cold start to lock detect, worst word (us) | 10.28 | 12.02 | 10.39 | <= 20 | model on the benches and the RTL's cycles |
| Cold start, filter nodes' range (V) | 0.08 to 2.97 | 0.11 to 2.89 | 0.06 to 2.89 | 0 to vdd | model on the pump's measured currents |
| One-sided margin, 41 words in steps of 0.025 (ps) | 624 | 630 | 616 | >= 0 | model |
| One-sided margin, 20 mismatch samples, least (ps) | 918 |  |  | >= 0 | schematic, pump bench |
| Lock from preset codes with a phase error | 1 | 1 | 1 | 1 | schematic, settling run with the VCO and divider fitted |
| Count and sign of the correction, ten cycles (word 20.45 at ss), run at 67ec12f | 1 / 1 | 1 / 1 | 1 / 1 | 1 | schematic with the extracted prescaler |
| Divider periods that miss their modulus, 16 to 24, 1.95 to 2.10 GHz in 10 MHz steps, -40 and 125 C, run at 67ec12f | 0 | 0 | 0 | 0 (the project's own row) | schematic with the extracted prescaler |
| Power from both supplies in lock (mW) | 55.5 | 50.6 | 63.1 | <= 90 (tt) | schematic with the extracted prescaler |
| Model against the settling run, settling / peak (%), run at 5d8c468 | 7.3 / 2.2 | 5.7 / 2.2 | 2.4 / 2.5 | <= 20 | model against schematic |
| Lock window flagged after the phase step / in lock (cycles) | 9 / 0 | 16 / 0 | 5 / 0 |  | schematic, settling run |
| Prescaler fmax, every modulus (GHz) | 3.5 (top of the grid) | 2.75 | 3.5 (top of the grid) | >= 2.5 | extracted layout |
| cml2cmos's CMOS output fmax, every modulus (GHz) | 3.25 | 2.25 | 3.5 (top of the grid) |  | extracted prescaler, schematic cml2cmos, unmet aim of 2.5 (signoff/pending, divider-margin) |
| Divider delay (ps) | 1191 | 1475 | 949 |  | schematic with the extracted prescaler |
| Pump's charge bend below the lock range (ps) | 904 | 886 | 254 |  | schematic |
| Logic bench, failed cases of 27 | 1 |  |  | 0 | RTL, unmet (case end_band15_tt, a listed miss) |
| Routed logic, worst setup / worst hold slack over both corners (ns) | 1.325 / 0.111 |  |  | >= 0 | stock OpenROAD flow, 5 % derate |
| Routed logic, worst recovery / removal slack over both corners (ns) | 5.985 / 0.176 |  |  |  | stock OpenROAD flow, 5 % derate |
| Routed logic, route / DRC / DRV violations | 0 / 0 / 0 |  |  | 0 | stock OpenROAD flow, KLayout DRC |

The failed logic case and every other open item stand in `signoff/pending`.

```
make setup loop CORNER=tt
make test
```

The first command makes the project's own Python environment in .venv from the python3 on
PATH and installs requirements.txt into it, compiles the modulator for ngspice and runs the
closed loop at the typical corner (21 minutes on a machine with 8 cores shared with two other
simulations; in the CI run above, with every bench running at once, the loop benches took 23
to 26 minutes). It prints a line as each simulation run starts and ends, with
its wall time. The second runs the unit tests of the measurements, the model, the modulator
and the logic. Both need PDK_ROOT set to the folder that holds ihp-sg13g2 (/opt/pdk on our
machines).

Every make target, CI step and signoff bench runs its Python from .venv, so a system Python
that refuses a pip install of its own (PEP 668, as Debian's does) serves as well as any other.
On Debian, making the environment needs the python3-venv package. In a fresh clone of 9d35662
with Debian's own Python 3.13 first on PATH, an empty HOME and two cores, `make setup` took 16 s
and `make test` 60 s (it draws and extracts the prescaler first; 836 tests passed).

The closed loop runs in two parts at each corner (doc/notes/loop-split.md). The settling run
keeps every block on transistors but the VCO and divider, which are fitted to their benches at
the corner, and takes a 2.5 ns reference step with the modulator running at word 19.6. The ten
cycles run the whole top level on transistors (the prescaler as extracted), bankdrv with the
band static included, with the modulator's RTL in d_cosim, start in lock and then step the
reference 2.4 ns early and 4.8 ns late (doc/notes/loop-ten-op.md,
doc/notes/loop-ten-bankdrv.md). They run at word 19.6 at tt and ff and at 20.45 at ss, near
the top of the range, where moduli 17 to 19 once lost their swallows
(doc/notes/divider-mode-control.md).

The jitter is an estimate. ngspice's devices are silent in transient, so the VCO's share comes
from its impulse sensitivity (32 charge kicks in one transient) and from .noise at 16 phases of
its cycle with the tank held, each device weighted by the ISF at its phase
(doc/notes/vco-noise-cycle.md). The pump, bleed, bias, filter and detector shares come from
.noise at their lock states (doc/notes/noise-estimate.md). Every share reaches the output
through the continuous forward path over the sampled loop gain, which a test holds to the
worked example of Perrott's tutorial (doc/notes/noise-output-transfer.md). The fractional spur is a floor bound, because at 65536
cycles a word no line stands 10 dB above the floor (doc/notes/model-frac-spur.md).

The drift rows are judged on four ramps at each corner, -40 to 125 C and back at 5 C/ms. Two
start from the search's own lock at words 19.5 and 20.5 and take no bank step, because the
tuning curves move by only 2.3 to 3.8 MHz over temperature. The other two start from the worst
lock that the logic allows, 2 mV inside the hi and the lo comparator's set level, in the band
pair with the largest measured step whose lock there is a word of 19.5 to 20.5. In the run
above each of these took exactly one bank step at tt, ss and ff, one toward each comparator,
and a ramp from a level that takes none fails the run. The step's size comes from the tuning
curves at the step's own vtune and its course in time from the bank step bench
(doc/notes/model-drift-coldstart.md). The cold start runs the sequencer's search of
rtl/seq.sv on the corner's tuning curves and waits for the lock detector of rtl/lockdet.sv.
It and the drift ramps give the pump its measured current against output voltage and hold
the filter's nodes within the supplies (doc/notes/model-pump-compliance.md).

Four faults are planted by patches in tests/faults/ (doc/notes/faults.md): the modulator's
first carry a cycle early, caught by the RTL comparison against the reference model, two
slips in the pump's bleed mirror that leave a fourth of the bleed, caught by row
one_sided_mismatch, and an open in the prescaler's layout, caught by LVS. All four were
caught in the run above.

## The drawn prescaler

The prescaler is drawn by layout/prescaler.py from the kit's PCells and signed off in its own
configuration, signoff/prescaler.toml, which ended SIGNOFF PASS in the run above: DRC and LVS
clean, extracted, its bench divide met at every corner, and the planted open in the layout
caught by LVS. Its netlist from signoff's extraction is what the blocks and loop benches
simulate. The layout is 543 by 136 um, far over the stretch aim (doc/notes/prescaler-layout.md).

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| fmax, every modulus of the pair at op (GHz) | 3.5 (top of the grid) | 2.5 | 3.5 (top of the grid) | >= 2.5 | extracted, bench divide |
| fmax at cml2cmos's CMOS output (GHz) | 3.0 | 2.0 | 3.5 | | extracted, bench divide |
| fmax before the layout (GHz) | 4.0 (top of the grid) | 3.6 | | | schematic with 200 uA gates and 4 fF estimates, bench divide at commit 493346a |
| divider delay (ps) | 1191 | 1475 | 949 | | extracted, blocks bench of the run above |
| divider delay before the layout (ps) | 1191 | 1499 | 939 | | schematic with 200 uA gates and 4 fF estimates, blocks bench of an earlier signoff run |
| drive, least swing a side (V) | 0.193 | 0.139 | 0.248 | | bench divide's own tuning runs |
| prescaler current, ib included (mA) | 7.22 | 6.50 | 8.11 | | extracted, bench divide |
| area (um2) | 73,522 | | | <= 6000 (stretch, missed) | extracted layout |
| wiring capacitance (fF) | 1906 | | | | extracted layout |

The grid of bench divide is 2.0, 2.5, 3.0 and 3.5 GHz, each run stepping through the moduli 4
to 7 with mi high, 4 with mi low, and 4 with mi toggling every five input cycles. The first
extracted layouts could not divide by 5 to 7 at 2 GHz: with 15 to 30 fF of wire on each
shifted copy the 200 uA gates were too slow, so the gate currents were doubled at the same
swing and cell 1's mi gate takes its own shifted copy of cell 2's e
(doc/notes/prescaler-layout-speed.md). The DRC and LVS failures met on the way are in
doc/notes/prescaler-layout-drc-lvs.md.

![prescaler layout, make layout-plot](doc/layout_prescaler.png)

## The thermometer bank

The bank is 15 equal units in vco_core, each a pair of 0.14 pF cap_cmim with an sg13_hv switch
between them, and a tracker step moves exactly one of them. bankdrv decodes band[3:0] into the
15 unit gates, unit k high when the band is above k, and slews each gate with a starved
inverter of about 0.1 uA into 4 pF. The switch acts only between about 0.4 and 1.6 V of gate,
so each unit also has two fast paths that take its gate quickly to the edge of that range and
leave only the passage across it to the slow slope. The fast rise stops where a sense device
trips against a shared level that drifts with temperature like the switch, and the fast fall
stops at a shared level of about 1.05 V. With slow low (the search) a bypass moves every gate
within 79 ns. The slope comes from a local rppd reference, since the cell has no ib port
(doc/notes/bankdrv-design.md). The oscillator runs hold the unit gates at the levels that
bankdrv holds (bench/bank_hold.inc), and the loop's ten cycles run the top level less bankdrv
(synth), so no oscillator run carries the driver's 159 MOS devices. The plan and the review
of it with numbers are in doc/notes/vco-bank-plan.md and the design review (K1 to K6). The
search now holds its last band for 40 reference cycles with slow low before it closes the loop,
so the last unit arrives through the bypass (doc/notes/logic-close-hold.md).

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| wrong unit outputs over 16 codes, -40 C | 0 | 0 | 0 | schematic, bench bankdrv, outside CI |
| unit 7's gate slope, -40 / 125 C, rising (mV/us) | 25.9 / 26.4 | 19.7 / 20.2 | 34.5 / 35.0 | schematic, bench bankdrv_ramp, outside CI |
| code change to the switch's range, longest, in / out (us) | 2.33 / 1.06 | 1.28 / 1.46 | 3.51 / 0.83 | schematic, bench bankdrv_ramp, outside CI |
| gate's full swing to 1 %, longest (us) | 112.0 | 135.1 | 91.2 | schematic, bench bankdrv_ramp, outside CI |
| bankdrv supply current with band 7, most (uA) | 23.9 | 20.3 | 28.4 | schematic, bench bankdrv_ramp, outside CI |

These come from `python3 -m convclock.measure.bank` at each corner on the cell at d61bb3d. The
range is entered at 0.5 V rising and 1.2 V falling. Before the fast paths a unit turning off
entered it about 80 us after its code change.

The step is measured as frequency against time (`make bank-step CORNER=tt`): the oscillator's
frequency at a staircase of unit 7's gate levels, band 7's other units static and vtune at 1.6
V, composed with the gate against time from bench bankdrv_ramp. The switch follows its gate
six orders of magnitude faster than the ramp, so the two runs compose; it is a transistor
measurement in two runs, not one transient (doc/notes/vco-bank-step.md). The blocks bench
runs it at every corner and both temperature ends and hands it to fitted.json for the drift
model, and the logic bench's plant takes its step time from the gate ramps at each corner.
The tracker's wait of 16384 cycles covers the frequency's full swing, which ends before the
gate's, and the bench fails where the wait is less than 1.2 times the longest swing. The drift
ramps hold off for the same reset value plus the tracker's 100 settle cycles. In the CI
run at 64da989 (blocks bench, schematic with the extracted prescaler) the step of about 19 MHz
took these times, both directions and both temperature ends:

| figure | tt | ss | ff |
|---|---|---|---|
| code change to 10 % of the step (us) | 2.3 to 6.4 | 1.8 to 7.4 | 1.5 to 6.7 |
| step, 10 to 90 % (us) | 12.6 to 19.6 | 16.2 to 25.5 | 10.1 to 14.9 |
| full swing, longest (us) | 60.0 | 81.5 | 41.0 |
| step size at 1.6 V (MHz) | 19.3 to 19.4 | 18.9 to 19.0 | 19.8 |

Before the fast paths a unit turning off reached 10 % of its step 72 to 106 us after the code
change, and the logic bench's case drift_tt lost lock while it waited
(doc/notes/logic-drift-case.md).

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
MHz at the bounding points. In the clean-clone CI run at 67ec12f the divider counted every
modulus at that swing at the corner's VCO top (band 0 at 2.4 V: 2.18, 2.09 and 2.28 GHz at tt,
ss and ff), at -40 C, 125 C and the corner's own temperature, and the divider bench counted all
288 periods of every modulus exactly from 1.95 to 2.10 GHz in 10 MHz steps at -40 and 125 C at
each corner (doc/notes/divider-mode-control.md). In that run the three loaded runs at ff 125 C
were made without self-heating, because their operating point failed with it
(doc/notes/vco-loaded-op.md).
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
CI prints that list, its wall time and its CPU seconds at the end of every run, whatever the
outcome, and each bench run's wall time after each configuration.

The CI run at 67ec12f (clean clone, 8 cores, nothing else running) took 4753 s of wall time and
29,347 s of CPU, over the plan's bound of 50 minutes and the specification's aim of 30
(signoff/pending, ci-time). signoff/convclock.toml took 4275 s and signoff/prescaler.toml 341 s.
The blocks benches took 2591 to 2646 s of wall time and 2460 to 2661 s of CPU a corner, the
loop benches 2062 to 2685 s and 1856 to 2360 s, the divider benches 1960 to 2707 s and 3019 to
3438 s, and the logic bench 1395 s and 1201 s. The divider bench, which steps every modulus
across 1.95 to 2.10 GHz at both temperature ends, added about 9,800 CPU-s and ended last. The
simulations run at nice 10, so the OpenROAD flow, which signoff starts last, keeps its cores
and took 417 s beside them (doc/notes/ci-time.md).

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
| doc/ | the datasheet (made by `make datasheet`), the design review, design notes with the failures met and fixed, plots |

## Make targets

| target | what it does |
|---|---|
| `make setup` | the project's Python environment in .venv (from the python3 on PATH, or BASE_PYTHON=path) with requirements.txt, and the modulator's compiled model for d_cosim |
| `make test` | pytest over tests/ |
| `make blocks CORNER=ss` | every block bench at the corner, fitted.json, then the model on it (phase margin, bandwidth, one-sided margin, jitter, reference and fractional spurs, drift ramp, cold start) |
| `make divider CORNER=ss` | the divider at every modulus 16 to 24 with its input stepped from 1.95 to 2.10 GHz in 10 MHz steps, at -40 and 125 C (build/divider/CORNER; doc/notes/divider-mode-control.md) |
| `make pump CORNER=tt` | the pump in lock, one mismatch sample when SIGNOFF_SEED is set, and its one-sided margin |
| `make loop CORNER=ff` | the settling run and the ten cycles on transistors at the corner; writes doc/lock_CORNER.png |
| `make tuning CORNER=tt` | every band's tuning curve at the corner; writes doc/tuning_CORNER.png |
| `make bank-step CORNER=tt` | unit 7's step as frequency against time at both temperature ends; writes doc/bank_step_CORNER.png |
| `make noise CORNER=tt` | the jitter estimate by source on a few bands; writes doc/noise_CORNER.png |
| `make logic` | the logic bench at tt, ss and ff and the reset test, then the OpenROAD flow on the logic (as `make flow`) |
| `make flow` | convclock_logic through the stock OpenROAD flow on ihp-sg13g2 (build/flow), then its slack at the slow and fast corners and its route, DRC and DRV violations from the flow's reports (doc/notes/logic-flow.md) |
| `make model WORD=19.6` | phase margin, bandwidth, jitter and reference spur at one word from the corner's fitted.json (FITTED=path, default build/blocks/CORNER/fitted.json, which the blocks bench writes first when it is missing) |
| `make drift CORNER=tt RATE=5` | the -40 to 125 C ramp and the cold start through the model from the corner's fitted.json, built as for make model; writes doc/drift_CORNER.png and doc/coldstart_CORNER.png |
| `make crossings` | each block's shortest bench at ss cold, ff hot at low supply and with the passives swapped, outside CI (doc/notes/crossings.md) |
| `make layout CORNER=tt` | draws the prescaler (build/layout/prescaler.gds), extracts it with `signoff extract`, then runs the loop at the corner on the extracted prescaler (as `make loop`, with its plot) |
| `make layout-plot` | doc/layout_prescaler.png from the GDS, by KLayout in batch |
| `make datasheet` | doc/datasheet.md from the last signoff reports in build/signoff/ (RUN_NAME="..." names their run, which the reports do not record); a missing report is made first by a whole `signoff run` of its configuration, and a report that lacks a section stops it with an error |

## Tools

ngspice 45 with the kit's OSDI models, KLayout 0.30 with the kit's PCells for the layout,
Icarus Verilog 13 for d_cosim and the logic bench,
Python 3.11 or newer with numpy, scipy, control, matplotlib, pytest and cocotb (pinned in
requirements.txt and installed into .venv by `make setup`), the kit under `$PDK_ROOT/ihp-sg13g2`, and the machine's `signoff` command for
sign-off and the prescaler's extraction.
