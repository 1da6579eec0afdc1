# Closed loop: envelope floor before the growth is visible

## What failed

The first closed-loop run at tt showed an envelope of 5 to 14 uV at 940 MHz from the start,
where the 1 mV kick should give about 1 uV at the amplifier output. The floor was the same at
880, 920 and 960 MHz, and the log-envelope fit from 0.3 us read 0.46 us against 0.37 us for
the clean growth after 1 us.

## Cause

res_drive carries about 10 mV p-p of point-to-point ringing near the Nyquist rate of the
10 ps step, which is the usual behaviour of trapezoidal integration on stiff nodes. The first
demodulator resampled the waveform onto a uniform grid by linear interpolation, and the
resampling aliased that ringing into a broadband floor. A rectangular window also let the
0.47 V output level leak into the product, because 200 ns is not a whole number of periods of
the bare resonator's warped frequency.

## Fix

The demodulator now weights each 200 ns window with a Hann window, removes the window's mean,
and integrates on the simulator's own time points by the trapezoidal rule, which sums the
alternating ringing to nearly zero. The floor fell to about 1 uV off the carrier. A coherent
component of about 4.5 uV at the carrier is still seen for the first 0.8 us at tt, so the
fitted growth time constant (0.378 us) lies a few percent above the clean value. Tighter
tolerances (reltol 1e-5 or 1e-6) were tried and stopped with 'timestep too small' in the
first 0.1 us.
