# Bias bench: negative start-up time on the slow ramp

## What failed

The bias bench printed slow_us = -4.13 at tt. It also printed power_uw = 32.7, which was the
supply current of the reference copy in microamps, diode loads included, not its power.

## Cause

The slow ramp takes 10 us to reach 1.2 V. The core starts near 0.59 V, and the output current
enters the 10% band at 0.70 V, 5.97 us into the run, while the supply is still rising. The bench
subtracted the end of the ramp (10.1 us) from that time. The figure was right in what it measured,
a copy that was ready 4.13 us before its supply, but it is not a start-up time after the supply
settles, which the row asks for. The power
line multiplied the source current by 1e6 and left out the supply voltage.

## Fix

Each ramp now counts its start-up from the end of its ramp and prints zero when its outputs were
already inside the band. The supply at which the slow copy entered the band for good is printed as
slow_supply_v (0.68 to 0.81 V over the corners and crossings), so an early or late start shows
there. The start-up also waits for vref, and both output currents are checked. power_uw is now
the bias block's own current, through a separate source, times its supply voltage (39.2 uW at tt).
