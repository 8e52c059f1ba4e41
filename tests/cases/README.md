| file | contents |
|---|---|
| fitted_tt_madeup_bank_step.json | fitted.json of a full CI run at tt, with the comparator thresholds and bias settling of the same run's wincmp and bias benches added, and a bank step (vco/bank_step) made up for the tests, not measured |
| spice_*.sp | decks that end well, abort, or fail a measurement |
| datasheet/ | a made-up convclock report (report.json, table.md, values.csv) with its limits and pending lines, a top-level netlist without outn, and a divide bench log, for tests/test_datasheet.py |
| flow/corners.rpt | the flow's corner slack report in its own format, typed in, with a hold miss at the fast corner |
| flow/route_metrics.json, flow/finish_metrics.json | excerpts of the flow's route and final metrics, typed in with made-up violations |
| flow/drc_markers.xml, flow/drc_clean.xml | KLayout report databases (lyrdb format, XML) cut down by hand, one with three markers in two items of M1.b and one density marker, one clean |
