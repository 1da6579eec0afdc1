# Detector: rectifier loss against temperature

## What failed

The first peak hold (discharge 0.9 uA, replica discharge 4.1 uA) put the 30 uA point at 0.615 Vpp at ss_cold, 0.568 Vpp at tt and 0.521 Vpp at ff_hot, a spread of about ±8%. The held peak rises by only 0.66 V per volt of peak amplitude, because the source-coupled pair rectifies at 940 MHz with a soft, exponential turn-on. The voltage lost in that turn-on scales with the thermal voltage.

## Cause

The replica pair sees a DC input, so its offset follows nUt ln((Itail - Ireplica)/Ireplica). With the replica current 4.6 times the discharge current, the two offsets had different temperature slopes, and the difference moved the threshold by about 0.18 mV/K.

## Fix

The replica discharge was reduced to 1.4 times the signal discharge (M11 against M7, both 8 um long so that the ratio holds over process). The loss of the signal pair and the offset of the replica now move together. A sweep of the replica current at 0.5 Vpp over tt, ss_cold, ff_hot and tt at -40 C and 85 C gave a residual of ±1.6 mV in the held peak, about ±1% of the threshold. vref was lowered to about 0.149 V to keep the threshold at 0.5 Vpp.
