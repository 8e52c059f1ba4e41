# make model and make drift in a fresh clone

`make model WORD=19.6` in a fresh clone stopped with "no build/blocks/*/fitted.json; run make
blocks", because both targets only looked for the newest blocks run. A new user had to know
that the model reads its parameters from the blocks bench and run that first.

The corner's build/blocks/CORNER/fitted.json is now a prerequisite of both targets (FITTED
overrides it). Make builds it with the blocks bench at that corner when it is missing, and only
then, since the bench takes about half an hour. `.DELETE_ON_ERROR` removes a half-written
fitted.json when the bench fails, so a later make runs it again.

A fresh clone of 34275ef with an empty HOME ran `make setup`, then `make model WORD=19.6` with
CONVCLOCK_JOBS=1 while other runs shared the machine. Make drew the prescaler, extracted it,
ran the blocks bench at tt (1907 s wall, 2311 CPU-s, schematic with the extracted prescaler)
and then the model at word 19.6 (phase margin 56.2°, jitter 839 fs, model), and exited 0.
`make drift` was not run in that clone. tests/test_make.py checks both plans with `make -n`.
