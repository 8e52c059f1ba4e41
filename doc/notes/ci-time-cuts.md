# CI time: where the CPU goes and what was cut

The clean-clone CI run at 64da989 took 23,481 CPU-s on 8 cores. The blocks and loop benches of
the three corners run at once, and several of their ngspice runs are the same deck at the same
corner with the same parameters. The loop bench tunes the bands around its word exactly as the
blocks bench tunes every band, and both run the pump and bias decks and the divider's warm-up.
The divide bench of the prescaler configuration then runs six of the blocks bench's loaded
tuning runs again. In that run 138 groups of runs had equal inputs (see below), and every group
gave byte-equal outputs.

## The run store

CI now empties build/runstore after `make test` and names it in CONVCLOCK_RUN_STORE. Every
ngspice run that the benches start through spice.run is keyed by a digest of its inputs: the
simulator, every file in its run folder (deck, header, parameters, levels, generated stimulus,
copied Verilog) and the cells that the deck reaches. The cells are compared as ngspice reads
them, so comments, case, spacing, the order of the subcircuits and cells that the deck never
instantiates leave the key alone. That is what lets the divide bench, whose netlist holds the
prescaler and the fixtures only, meet the blocks bench's runs.

A run whose key is in the store is not run. Its outputs and what ngspice printed are copied into
the run's own folder, and the log is judged exactly as a fresh one. Only runs that passed are
kept. While one bench runs a key, it holds the key's lock, so a bench that meets the same run
waits for it instead of running it beside it. The progress line names the folder that made the
run (for example `taken from the same run in build/signoff/convclock/spec/loop/tt/runs/vco/t27-b8/v600`).

The store lives for one CI run only, so every figure still comes from a bench run at that corner
in the same CI run. Outside CI nothing is stored unless the variable is set. A relative path is
taken from the project's root, so a fault's copy keeps a store of its own, and a patched cell or
deck changes the key of every run that reads it.

## Savings

Per corner, from the CI run at 64da989. ngspice's analysis time is wall time, and on the loaded
machine the benches' own CPU figures come to 0.63 to 0.69 of it for the tuning runs (blocks) and
0.74 to 0.80 for the divide bench, so the CPU-s below are analysis time times that ratio. The
pump deck prints no analysis time. Its CPU was measured alone on this machine (78 CPU-s at tt
with the bias deck, 221 and 175 s at ss and ff, the bias deck's 7 s added) and scaled by 1.34,
the tuning runs' CPU in that CI run over their CPU alone (4.1 against 3.1 s for band 8 at 1.2 V,
tt).

| repeated run | runs a corner (tt, ss, ff) | CPU-s saved, tt | ss | ff |
|---|---|---|---|---|
| tuning levels of the loop's bands at the corner's temperature | 24, 42, 36 | 174 | 357 | 315 |
| pump and bias decks | 2, 2, 2 | 105 | 306 | 243 |
| divider warm-up at the corner's temperature | 1, 1, 1 | 20 | 15 | 17 |
| divide's loaded tuning runs and warm-up | 7, 7, 7 | 171 | 172 | 225 |
| total | | 470 | 850 | 800 |

That is about 2100 CPU-s of the 23,481 in all, short of the 3000 that CI needs to come off. Which bench runs a
shared run first depends on timing, and the other one waits for it or takes it. At ff the loop
bench tunes bands at -40 C while the blocks bench sweeps -40 C first, so part of the saving
there comes from waiting on the lock. The sweep's own CPU figure (vco_sweep_cpu_s) and the
loop's fit_cpu_s fall with the runs that a bench takes, while the per-run analysis times it
reports stay those of the run that made them.

## Checks

Equal inputs gave equal outputs throughout. Over every run folder of the CI run at 64da989,
keyed as the store keys them with the output files left out, 138 groups of two or more runs had
one key, and in all 138 the output files (tank.txt, pump_dc.txt, pump_compliance.txt and the
rest) were byte-equal. No group had different outputs.

The store was then run on this machine at tt with the CI run's own headers and netlists, one
ngspice run at a time at nice 10:

| check | CPU-s, first bench | CPU-s, second bench | result |
|---|---|---|---|
| band 8 at 27 C, loop's netlist, then the blocks bench's | 19.0 | 0.0 | six levels taken, curve equal to the CI run's to every digit |
| band 15 at 0.8 V, 125 C, loaded: blocks, then divide | 16.5 | 0.0 | taken, tank.txt equal to the CI run's, swing 0.363192 V |
| pump and bias: loop, then blocks | 78.4 | 0.0 | both taken, figures equal to the CI run's fit.json |
| blocks' six loaded runs and divider warm-up, then the divide bench (one job) | 104 | 439 | six swing runs and the warm-up taken, two swing runs and the seven divide runs run, all seven divide figures equal to the CI run's |

The pytest file tests/test_runstore.py covers the key (comments, case, order and unused cells
leave it, any change to a used cell, a newly used cell or another deck file moves it) and the
runner (a second run is taken, other cells and failed runs run again, no store runs all, and
four runs of one key side by side run once).

## Looked at and not cut

- Saving only the written vectors in the ten-cycle run (a save line with the wrdata vectors)
  left loop.txt byte-equal to the CI run's and took 610 s against 607 s without it (tt, full
  run, alone). Memory fell from 2.16 GB to 0.19 GB, the CPU did not. The settling run over its
  first 0.4 us gave the same picture (84.5 s against 81.3 s, equal loop.txt).
- The settling run's co-simulated modulator costs little. Over the first 0.4 us at tt the run
  took 81.3 s of analysis with the modulator and 79.4 s with its bits held by sources. A quarter
  of its time points are rejected either way (4133 and 4175 of about 16,700), and device loading
  takes 86 % of the time.
- The ten-cycle run has 10,063 equations, and device loading takes 77 % of its time (tt).
- The pump deck spends 184 of its 221 CPU-s at ss in its operating points. Every one of its 334
  solves (the DC sweeps' points and the op lines) gives up on plain Newton and converges by
  dynamic gmin stepping, 1157 iterations a solve at ss against about 200 at tt (the first op and
  one sweep alone), and ngspice reports once that the temperature limiting function received
  NaN. The deck's comment says its sweeps need itl2 at some ff points, so this was left alone.
  It is the largest item left outside the loop's two long runs.
- The logic bench builds its own corner headers, which lack signoff's bondpad library and seed
  line, so its bank step and lock window runs never meet the blocks bench's. With equal headers
  about 250 s of analysis at ss and ff would be shared.
