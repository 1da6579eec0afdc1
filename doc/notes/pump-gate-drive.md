# Pump: gate drive collapse under load

The first cut set Rout with the flying capacitors alone (0.15 pF each, 3 stages, no series
resistor). It gave 4.2 V unloaded at tt but only 17 uA at vp = 1.5 V and 15 uA at 2.5 V, where
about 27 uA and 17 uA were expected, so the output curve flattened as the load rose. Wider switches
made it worse, because their capacitance lowered the swing on the flying nodes.

The cause is the per-stage droop I/(2 f C), which reached 0.5 to 1 V. The droop subtracts from the
cross-coupled gate drive of the opposite switch, which is only a vddp (about 1 V) against an hv
threshold of 0.57 V at tt and 0.72 V at ss, -40 C. The switches then ran near threshold for most of
each half period.

The fix makes the core stiff (0.6 pF flying capacitors, 10 um nMOS and 20 um pMOS switches, 0.94 pF
on n3) and sets Rout with a 78 kOhm rppd between n3 and vp. The pump current is now linear in vp
(95.6 kOhm at tt), the gate drive holds to 60 uA, and the core stays above vddp when vp is pulled
low. The resistor also filters the clock ripple on vp to below 0.5 mV.
