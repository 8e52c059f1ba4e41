# The output's noise through the right transfer

The noise model shaped the modulator's, the pump's and the edges' noise with G(z), the closed
loop as the reference edges see it. G(z) is periodic in fref, so it keeps the aliases of the
loop's response and folds the output's noise above fref/2 back into the band. The output's
phase is continuous, so its noise goes through the continuous forward path F(f), the filter and
the VCO answering each pump pulse, divided by the sampled loop gain that closes the loop at the
edges: F(f) / (1 + L(z)). Where the loop is narrow against fref that is G(f). The VCO's own noise
is high-passed by one minus the same transfer. G(z) stays where the divider's phase at the
edges is wanted (the loop's bandwidth and stability).

## Known answer

The worked example of Perrott's tutorial ("Fractional-N Frequency Synthesizer Design Using The
PLL Design Assistant and CppSim Programs", Noise Analysis, step A) is a second-order type-2
loop with K = 3.827e10, fp = 156.6 kHz, fz = 12.5 kHz, fref = 26 MHz and fout = 900 MHz, a
third-order MASH and a VCO at -165 dBc/Hz at 20 MHz. The tutorial's tool gives 244.372 fs from
10 kHz to 20 MHz. With G(z) our functions gave 324.0 fs (the modulator 281.4 fs); with the new
transfer they give 244.35 fs (the modulator 184.2 fs, the VCO 160.5 fs). The test in
tests/test_noise.py builds that loop from R1, C1 and C2 and holds the figure to 2 %.

## Effect on convclock

For our loop the two forms differ little, because the filter's extra poles roll the forward
path off well below fref/2. On the fitted parameters of the CI run at 64da989 at tt (model,
`python -m convclock.drift model --word W --fitted build/blocks/tt/fitted.json`), the jitter
rises from 850.8 to 860.6 fs at word 20.0 and from 877.8 to 888.2 fs at word 20.5, the
modulator's share from 711.8 to 723.5 fs and from 743.9 to 756.1 fs.
