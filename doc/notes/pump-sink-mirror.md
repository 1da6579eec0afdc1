# Pump: sink mirror ratio

The first sink used hv nMOS for the diode and the mirror (W 20 um, L 1 um) under a 10 um cascode
with its gate at vddp. At ss, 1.08 V, -40 C it pulled only 0.84 to 0.90 of iload, because the
cascode left the mirror drain at 0.16 to 0.26 V and the mirror was in triode. A second try with lv
nMOS of L = 1 um pulled 1.13 to 1.38 of iload at ff, 1.32 V, 85 C, because the mirror ran in weak
inversion with 0.16 V on the diode against 0.6 V on the mirror drain, and drain-induced barrier
lowering shifted its threshold.

The fix keeps lv nMOS for M4 and M5 (their low threshold leaves the detector 0.6 V or more of
headroom at the iload pin) but at L = 4 um, and widens the cascode M6 to 40 um. The ratio is now
0.94 to 0.95 at ss_cold and 1.03 to 1.07 at ff_hot, for 30 and 60 uA with vp from 0.5 to 4.5 V.
