# Extracted prescaler: the solver, not the devices, took the time

A tuning level run with the extracted prescaler in place of 40 fF took 94 s of analysis
against 4.7 s. ngspice's profile (rusage all) put 54 s of it in matrix factoring: the
extraction adds about 1900 capacitors and as many nodes, and the default sparse solver
factors that matrix slowly. With `.option klu` the same run took 27 s, with 4.7 s of
factoring. The divider's start run went from 289 s to 113 s, and its waveforms agreed with the
sparse run's to 1e-8 V. The tt loop bench's ten cycles went from 2558 to 1051 CPU-s and its
settling run from 1917 to 1134 CPU-s (build/loop/tt, outside CI, which also held the unit
gates static instead of carrying bankdrv).

The decks that carry the extracted prescaler in a transient (divider, divide, div_cells,
loop_warm, loop_settle and loop_full) set klu. vco_tune set it too until the CI run at d7da26e:
there its operating point ran into NaN on a singular gmin step at 125 C (tt band 0 at 2.4 V
with the prescaler, ff band 0 at 0.6 V with the stand-in), and the blocks bench stopped at tt
and ff. The same two runs converged without KLU, the loaded one in 57 s of analysis, so the
tuning deck runs without it. The .noise decks do not, because KLU
breaks .noise in this ngspice. With the prescaler and KLU the input capacitance deck's
operating point failed at ss 27 C, so that deck carries the prescaler's stand-in instead
(doc/notes/vco-real-load.md).

With KLU, device evaluation leads: a loaded level run at ff spends 34 of its 48 s loading the
matrix, at 4.7 Newton iterations a time point while the prescaler divides. That is why the
sweep keeps a stand-in for the prescaler.

After that change the blocks bench at ff stopped on another loaded run (band 15 at 0.8 V,
125 C), whose operating point failed without KLU and converged with it. The operating point
with the extracted prescaler at 125 C sits on a narrow ridge where either solver can fail, so
vco.level_run runs a level once more with KLU when its operating point fails, for the sweep
and the loaded runs alike.
