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
the closed loop at the typical corner (about 40 minutes on one machine with 8 cores). The
second runs the unit tests of the measurements, the model and the modulator.

## Block diagram

```
 ref 100M ─►┌─────┐ up ┌────────┐   ┌──────────┐ vtune ┌──────────────┐ tp/tn ┌─────────┐
            │ pfd ├───►│ cp +   ├──►│ lf, 4th  ├──┬───►│ vco_core +   ├──┬───►│ cml_buf ├─► ADC clock
 div ──────►│ 1.2V├───►│ bleed  │   │ order RC │  │    │ coil (pi,Q11)│  │    └─────────┘
   ▲        └─────┘ dn └───▲────┘   └──────────┘  │    └──────▲───────┘  │
   │                 preset│vmid      wincmp ◄────┘     band[3:0]        │
   │  ┌─ prescaler: CML 2/3, CML 2/3 ─┬─ cml2cmos ─ cmos_div23 ─ cmos_div23 ◄┘
   │  │                               └─ searchcnt
   └──┴──── div ────── MASH 1-1-1 (rtl/mash111.sv, clocked by div) ──► p[3:0], N = 16 + p
```

The word runs from 19.5 to 20.5. The modulator adds -3 to +4, so the divider counts 16 to 24
and its output, 81 to 128 MHz, clocks the modulator.

## Results

Block figures come from `make blocks CORNER=tt|ss|ff` run on this machine (schematic, all
bands at -40 and 125 C and at the corner's own temperature), and the model rows from the
model fed with those figures. Rows that are not met stand in `signoff/pending`.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| VCO range margin, both temperature ends (MHz) | 111 | 22.9 | 35.9 | >= 0 | schematic |
| Band overlap, both temperature ends (step) | 0.932 | 0.789 | 1.12 | >= 0.5 | schematic |
| Phase margin, worst band and window step (deg) | 48.2 | 52.3 | 41.5 | >= 50 | model on schematic figures |
| Loop bandwidth, word 20.0 (MHz) | 1.43 | 1.26 | 1.54 | 1.275 to 1.725 (tt) | model on schematic figures |
| One-sided margin over words (ps) | 669 | 676 | 661 | >= 0 | model on schematic figures |
| Pump up current (uA) | 511 | 454 | 578 |  | schematic |
| PFD reset over shifter delay | 2.24 | 2.13 | 2.34 | >= 2 at ss (design) | schematic |
| Divider counts exact, N = 16 to 24 (flag) | 1 | 1 | 1 | 1 | schematic |

Icp R1 holds at 4.04 to 4.10 V over the three corners, and the static phase offset
(T Ibleed / Icp) at 1.58 to 1.60 ns. The blocks draw 3.9 mA (vco_core), 3.9 mA (cml_buf)
and 4.0 mA (divider) at tt.

The closed loop at tt comes from `make loop CORNER=tt` on this machine (band 8, word
19.6 with the modulator running, a 1 ns reference step at 1.6 us). The settling run keeps
every block on transistors but the VCO and divider, which are fitted to their benches at
the corner (doc/notes/loop-split.md). Rows that are not met stand in `signoff/pending`.

| figure | tt | limit | run |
|---|---|---|---|
| locked | 1 | 1 | settling run, schematic with fitted VCO and divider |
| phase error in lock, div after ref (ns) | 1.68 | | settling run |
| up / down pulse at lock (ns) | 2.45 / 0.76 | one-sided | settling run |
| least up pulse beyond the reset over the run's last cycles (ns) | 0.76 | > 0 | settling run |
| settling time after the step, 8-cycle mean within 0.1 ns (us) | 2.66 | | settling run |
| peak error after the step, 8-cycle mean (ns) | 1.11 | | settling run |
| model settling time / peak (us / ns) | 0.95 / 0.97 | within 20 % | model on the run's fitted figures |
| model against run, settling / peak (%) | 64 / 12 | 20 | model against the settling run |
| every divider period holds the modulus that the modulator set | 1 | 1 | ten cycles, all transistors |
| correction of the right sign | 0 | 1 | ten cycles, all transistors |
| power from both supplies (mW) | 39.0 | 90 | ten cycles, all transistors (the modulator's RTL draws nothing here) |

The settling run took 1704 s and the ten cycles 2075 s of CPU time at tt. The up pulse exceeds the down pulse, which
is the PFD's reset width, by the bleed offset, so the pump works one-sided in lock.

![lock transient at tt](doc/lock_tt.png)

![tuning curves at tt](doc/tuning_tt.png)


## Sign-off

The machine's `signoff` command is the project's sign-off, and the project needs it:
`signoff run signoff/convclock.toml` runs every bench at the corners of the locked limits
file and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists
every row not met yet with its reason, and every part of the specification not built yet.
CI prints that list at the end of every run.

## Repository

| folder | contents |
|---|---|
| cells/ | one leaf block a file, hand-written SPICE; mmd.spice and convclock.spice are the levels above |
| bench/ | plain ngspice decks, one or more a block, and the loop decks |
| bench/models/ | what the settling run puts in place of the oscillator and divider |
| rtl/ | synthesisable SystemVerilog (the modulator) |
| model/convclock/ | the loop model, the bench runner and the measurements |
| tests/ | unit tests; tests/cases holds inputs we wrote, tests/fixtures files from elsewhere |
| signoff/ | the locked limits (a copy), the configuration and the pending list |
| doc/ | the design review, design notes with the failures met and fixed, plots |

## Make targets

| target | what it does |
|---|---|
| `make setup` | Python packages and the modulator's compiled model for d_cosim |
| `make test` | pytest over tests/ |
| `make blocks CORNER=ss` | every block bench at the corner, then the model on the measured figures |
| `make pump CORNER=tt` | the pump and bias benches alone |
| `make loop CORNER=ff` | the settling run and the ten cycles on transistors at the corner |
| `make signoff` | `signoff run signoff/convclock.toml` |
| `make model`, `drift`, `layout`, `logic`, `datasheet` | not built yet; they stop with an error, and signoff/pending lists them |

## Tools

ngspice 45 with the kit's OSDI models, Icarus Verilog 13 for d_cosim, Python 3.11 with numpy,
scipy, control, matplotlib and pytest (installed by `make setup`), and the kit under
`$PDK_ROOT/ihp-sg13g2`.
