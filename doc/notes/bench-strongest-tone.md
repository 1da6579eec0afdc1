# Closed loop: strongest tone at ss_cold

## What failed

In the whole signoff run at ss_cold the loop bench printed oscillates = 0. The envelope grew
with a time constant of 0.70 us, but the strongest tone within 1% of 940 MHz lay 1500 ppm from
the bare resonator.

## Cause

At ss_cold the oscillation reaches only about 6 uV at the amplifier output after 2 us. The
first tone search resampled the waveform onto a uniform grid at 7.6 GHz by linear
interpolation, which aliased the millivolt point-to-point ringing of trapezoidal integration
and the clock edges into the band, above the oscillation.

## Fix

The tone search now integrates a Hann-weighted Fourier sum by the trapezoidal rule on the
simulator's own time points over a grid of frequencies, then refines the peak by a parabola.
The same ss_cold run then gave the tone 25 ppm from the bare resonator and oscillates = 1. A
test with point-to-point ringing on jittered time points guards it.
