# Bias noise in the pump: counted twice

## What failed

The first pump noise estimate at tt (bench/pump_noise.sp, schematic) weighted each lock
state's noise current by its duty, as if every source were white. It gave 2.46 ps of jitter
from the bias alone, worst word 19.5, and 2.55 ps in total without the VCO.

## Cause

Duty weighting holds for noise that is white far beyond the reference, because every pulse
then picks an independent sample. The bias noise is slow. It scales the pump current and the
bleed together, since both come from the same reference voltage through xp13 and xp14. In
lock the up charge of a period equals the bleed's charge, so a common change of both moves
nothing at low frequency. Weighting the states separately threw that cancellation away and
also took the up state's noise at its duty instead of its duty squared.

## Fix

The pump's two bias currents now pass through zero-volt sources in the bench. Three extra
.noise runs read the pump reference (A), the bleed reference (B) and their difference, which
gives the correlation of every bias device. The slow noise at the output is then
|k A - l B|^2 with k = (d_up Iup - d_reset Idn) / I(ib_cp) and l = Ibleed / I(ib_bleed),
all measured at the corner. The pump's own devices are windowed properly: d^2 sinc^2(k d)
of their noise at f + k fref, summed over k, which is d^2 for slow noise and d for white.
Run build/noise/tt now gives 164 fs from the bias and 233 fs from the pump's own devices
(model on schematic noise, filter at its design values, word 19.5).
