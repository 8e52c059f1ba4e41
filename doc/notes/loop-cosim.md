# Settling run: one Icarus instance

## What failed

The first settling deck ran the modulator and a behavioural divider as two d_cosim instances
of Icarus. ngspice stopped at once with "This VVP simulation has already run and can not be
reused": one ngspice process holds one vvp simulation.

## Fix

The behavioural divider is no longer Verilog. One d_osc runs at f(vtune)/N, where f(vtune)
is the VCO's tuning curve from its bench at the corner and N comes from the modulator's p
outputs. Its phase reaches a whole cycle exactly when the VCO would have counted N cycles,
so it gives the divider edges directly, and no VCO edge has to be simulated. The modulator is
the only d_cosim instance, clocked by that edge, and p follows within 2 ps so that the next
cycle's rate uses the new modulus. A d_buffer adds the divider delay from the divider bench.
