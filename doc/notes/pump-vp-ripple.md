# Pump: VP following the pump's ground bounce

## What failed

VP carried 18 to 35 mV peak to peak at the clock against the bench ground in the amplitude step
bench, and 22 mV in the handoff run at ss_hot, against the plan's 15 mV. The pump's own ripple, VP
against vssp, was 0.16 to 0.37 mV in the pump bench.

## Cause

C_vp (C5, 15 pF) returned to vssp. The drivers' edge currents bounce vssp on its 1 nH package
model by 6 to 27 mV peak to peak, and at 100 MHz C_vp (106 Ohm) ties VP to vssp far more tightly
than R1 (78 kOhm) or the sink tie it to anything else, so VP followed the bounce. The resonator's
body sees VP against the amplifier's ground, so the bounce reached it in full.

## Fix

C_vp returns to vssa, a new port of the pump, the ground that the amplifier and the resonator
share. It carries only VP's own small current, so no clock current reaches vssa through it. The
pump bench (`signoff sim signoff/apuro.toml pump --corner ff_hot`) now gives 0.23 mV of ripple on
VP against the ground while vssp still bounces by 17 mV, and its rows hold at the four corners
(unloaded 3.83 to 3.96 V at -40 C and 1.08 V, hv stress 3.22 V at most). With C5 to the ground the
amplitude step bench at ff_hot gave 0.16 mV of VP ripple in place of 32 mV.
