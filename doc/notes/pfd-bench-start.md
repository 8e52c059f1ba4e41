# Detector bench start-up and phase history

## What failed

The first detector bench runs had two faults. At ff (-40 C) the operating point did not
converge ("Transient op failed, timestep too small" on node ref) with seven detectors and
fourteen level shifters in one deck. At every corner the detector with div 2 ns ahead of ref
reported an up pulse of 8.5 ns instead of a dn pulse of 2 ns plus the reset.

## Cause

A tristate detector fed with two clocks of equal frequency has two steady states for a
given phase, div leading by 2 ns or lagging by 8 ns, and the history of the first edges
picks one. The first div edge fell at t = 0, or later inside the power-up reset of the
detector, so it was lost and the ref edge came first. The convergence failure came from the
many bistable nodes in the TSPC flip-flops and the cross-coupled shifters.

## Fix

The bench ramps every supply from zero over 0.5 ns and starts the transient with uic, so
the circuit wakes up from the trivial all-zero state. The first input edge now comes at
3 ns, after the power-up reset has ended, so the earlier of ref and div is seen first at
every offset. Each detector also has its own reference source, because a shared source
loaded by eight inputs gave ref a slower edge than div and showed as a 7 ps skew.
