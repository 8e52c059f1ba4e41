| file | contents |
|---|---|
| fitted_tt_madeup_bank_step.json | fitted.json of a full CI run at tt, with the comparator thresholds and bias settling of the same run's wincmp and bias benches added, and a bank step (vco/bank_step) made up for the tests, not measured |
| spice_*.sp | decks that end well, abort, or fail a measurement |
| datasheet/ | a made-up convclock report (report.json, table.md, values.csv) with its limits and pending lines, a top-level netlist without outn, and a divide bench log, for tests/test_datasheet.py |
