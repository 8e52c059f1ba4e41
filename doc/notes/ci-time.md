# How CI schedules the benches, and what each time-out is sized from

CI (.ci/run) installs its system packages (make, python3, python3-venv and libpython3-dev,
after one apt-get update), runs `make setup` and `make test`, and then `signoff run` on each
configuration in signoff/, one after the other. Every Python that CI starts, the bench and
fault commands included, is the project's own environment in .venv, which `make setup` makes
from the python3 on PATH.

signoff plants each [[fault]] in a copy of the project under /var/tmp and runs the fault's
command, or the check it names, from the copy's root. A folder that holds pyvenv.cfg is copied
as an environment of the copy's own, so the commands name `.venv/bin/python` relative to the
root and never the project's absolute path or a console script. Python takes its prefix from
the pyvenv.cfg beside the path that started it, so the copy's own packages are the ones used.
We checked this on a plain copy (cp -a) of the project in /var/tmp: from its root
`.venv/bin/python` gave the copy's .venv as sys.prefix and took numpy from it, the mash_carry
fault's command passed there and failed with the patch applied, printing the text that the fault
expects, and `signoff sim signoff/convclock.toml pump --corner tt` ran the pump bench's command
from the copy's root at nice 10. `signoff run --only fault` was not run, because its clean run
of spec:one_sided_mismatch runs the whole spec check (every bench at every corner).

## Order and priority

signoff runs the bench points that the rows need in the order of the locked rows, on a pool of
as many threads as it has cores (-j, by default every core), and each command takes one. For
convclock that order is blocks at tt, ss and ff, the 20 pump samples, loop at the three
corners, logic, and the flow last. On 8 cores the three blocks runs and five pump samples start
at once, and loop, logic and the flow get their threads as the pump samples end. The flow is
therefore never first in line, and in the CI run of b322e68 it ran beside the simulations at
the same priority. Detailed routing took 13 minutes there, and the flow had not finished when its
20 minutes ran out.

The simulation benches now run under `nice -n 10` (their commands in signoff/convclock.toml and
signoff/prescaler.toml), and every ngspice run they start inherits it. The flow runs at the
priority that CI itself has, so the kernel gives the flow's threads about nine times the share
of a niced simulation, and the simulations take what the flow leaves. No core is added, and
the ordering is signoff's own, so on a machine with 2 cores the flow still waits for a free
thread, but once it starts it is not slowed by the simulations.

We measured the effect with flow/run.sh on two cores (taskset -c 6,7, FLOW_THREADS=2), once
alone and twice beside three busy loops pinned to the same two cores, which stand in for the
simulations:

| case | flow wall time (s) | detailed route (min:s) |
|---|---|---|
| alone | 389 | 4:44 |
| beside the load, load at nice 10 | 435 | 5:10 |
| beside the load, same priority | 1044 | 12:51 |

Each run ended with the same figures (setup slack 1.7034 ns, hold slack 0.1016 ns, no route,
DRC or DRV violations). With the load niced the flow took 12 % longer than alone, against 2.7
times as long at equal priority.

## Time-outs

Each command bench's time-out is at least twice its longest run in a loaded CI. The basis is the
CI run at cfd62c0 (8 cores, every bench at once, 2770 s) and the slower CI run of b322e68
(4230 s, a ratio of 1.53).

| bench | minutes | sized from |
|---|---|---|
| blocks | 110 | ended at most 32 min after the start at cfd62c0, 49 min at 1.53, about 55 with the flow ahead of it |
| loop | 110 | ended 29 to 32 min after the start, so as blocks |
| pump | 10 | one sample ran 11 s alone at tt (make pump); a tenth of a core and 1.53 give under 3 min |
| logic | 90 | 1182 CPU-s at cfd62c0; at 0.8 of a core beside the other simulations and 1.53, 38 min |
| flow | 60 | 359 s alone, but over 20 min beside the simulations at equal priority (detailed route 13 min), about 30 min in all; twice that holds where nice has no effect |
| divide (prescaler) | 30 | the whole prescaler configuration took 178 s at cfd62c0, alone after convclock |

## Wall and CPU time

The benches print a line as each ngspice run starts and ends, and as each group of runs in
blocks starts and ends, with its wall time (for example `run pump_lock tt in pump/tt/pump_lock:
done in 11 s`). signoff reads every "name = number" line of a bench's output as a figure, so
these lines never hold one, and spice.progress refuses a line that would read as a figure. The
last lines of blocks, pump and loop give `BENCH_cpu_s` and `BENCH_wall_s`. The flow prints a
line as it starts and its time as OpenROAD ends. As an example, `make setup loop CORNER=tt` at
9d35662 on two cores (.venv from Debian's Python 3.13) took 776 s and printed 70 progress lines.
Its longest quiet stretch was 9.5 min, while the settling run (570 s) and the ten cycles (396 s)
ran side by side. Its figures equal the tt column of the README's results (settling and peak
against the model 9.68 and 2.82 %, locked, count and sign right).

After each configuration CI prints each bench run's wall time from the modification times of
signoff's command.log.cmd (written as the command starts) and command.log (written until it
ends), so a bench that failed or timed out gets its time too. At the end CI prints its wall time
and its CPU time, the sum of bash's `times` for the shell and every child it has reaped. signoff
waits for each command and each command for its ngspice runs, so ngspice's CPU is in the sum
(`signoff sim signoff/convclock.toml pump --corner tt` ran its 20 samples, whose own
pump_cpu_s, ngspice's CPU, add up to 216 to 220 s, and `times` after it gave 238 s). A command
that times out is killed with its process group, and the CPU of what was killed before it was
reaped can be missing from the sum.

On a machine with 2 cores CI takes over two hours whatever the time-outs, because blocks, loop
and logic alone used at least 15,000 CPU-s at cfd62c0.

## Failure met on the way

The first clean-clone CI run with these changes (aac7d57) printed "CI CPU time: 0 s". The
trap called `times` inside a command substitution, and there it counts only the subshell,
which has reaped no child. The trap now runs `times` in the script's own shell and sums the
file it writes. The next clean-clone run (9a55025) printed 15006 s of CPU for 2183 s of wall
time.

## A slower machine

The clean-clone run at 64da989, on the machine the project has now, took 3385 s of wall time
and 23,481 s of CPU. Its code is that of the run at 120fba4 (2319 s, 16,194 CPU-s) but for the
divider's converter, which went back to the earlier cell, and every bench took about 1.45 times
the CPU seconds it took before (blocks 3068 to 3441 CPU-s a corner against 2049 to 2390). The
run is over the plan's bound of 50 minutes here. The blocks and loop benches of the three
corners run at once, so their 2127 to 2641 s of wall time set the spec check's 2714 s.
