# Plan budgets against the first transistor circuit

The first transistor circuit was measured at tt with the benches of this project (schematic
figures from a whole `signoff run`). Most of the plan's budgets hold. The ones below did not,
and each is kept open here until a later revision closes it.

| budget | plan | measured at tt | why |
|---|---|---|---|
| abs(Zt) after trim | 650 kOhm | 405 kOhm | Within 2.0 mW the regulated-cascode load, the trim segment and the mirror ratio move gain and phase together, and the parasitics of long rppd resistors cost gain. VP_eq is 1.74 V, still inside 1.0 to 1.9 V, and the growth time constant is 0.42 us. |
| abs(Zt) at every corner | 400 kOhm | 311 kOhm at ss_cold | As above. The specification's 300 kOhm holds. |
| trim step | 10 degrees max | 3 to 14 degrees | The binary series chain changes the feedback resistance linearly while the phase follows its logarithm. |
| input resistance | below 1 kOhm | 1.45 kOhm at 940 MHz | The flipped-voltage-follower input meets it at low frequency only. |
| VP ripple at the clock | 15 mV p-p | 24 mV p-p | The pump's own ripple is below 0.5 mV. The rest is vssp bounce across the 1 nH package model, which VP follows through C_vp. |
| CPU of a closed-loop run | 5 min | 6.9 to 10.6 min | About 220,000 points at the 10 ps step with about 130 PSP devices. |
| Leeson estimate (stretch) | -110 dBc/Hz | -102 dBc/Hz | Set by the amplifier's white output noise at 940 MHz. |

The pump delivers 26 uA at VP_eq at tt, inside the 10 to 60 uA range that the detector was
designed for, and cannot hold 60 uA above 0.7 V at any corner. The detector's steepness at
equilibrium is 37 to 64, well above 12, because its dead zone and weak-inversion transconductor
turn on sharply.
