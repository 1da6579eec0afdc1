# Pump: isolbox model and cold start

With an isolbox instance under each stage's nMOS (p-well at the stage input, n-well at the stage
output), a run from the operating point without `.ic` stopped with "timestep too small". At tt and
ff_hot it stopped within the first 15 ns, at the supply nodes, under gear. At -40 C (ss_cold and
tt) the operating point itself failed, with the isolbox's inner diode (dinner) named. At start-up
each stage output is below its input, so the isolated p-well to n-well junction is forward biased
while the chain charges, and the isolbox model, which is made for reverse bias, does not converge
there. A run with only the isolbox's n-well to substrate diode kept converged. Well selectors
(two small pMOS per stage that tie the n-well to the higher of input and output) cured the start-up
at tt and ff_hot but not the operating point at -40 C.

The isolbox instances were therefore left out, with the nMOS bulks still tied to the stage inputs,
and a note in the schematic says that these nMOS need an isolated p-well in layout. Cold starts now
converge at tt, ss_cold and ff_hot under gear. Leaving the wells out removed their capacitance from
n1 and n2, which raised the n1 ripple at the gate of M7 and the hv stress at tt from 3.16 to 3.34 V.
The 0.29 pF reservoirs C7 and C8 on n1 and n2 brought it back to 3.09 V. The unloaded output moved
by less than 15 mV.
