# Pump: testbench run time and supply ringing

The first testbench took 46 s of CPU per microsecond of simulated time, about 590 time points per
clock cycle. The 1 nH supply and ground inductors rang against the pump's own capacitance at about
1.6 GHz with little damping, which held the time step near 30 ps for the whole cycle. A 200 uA
kick at each load step and Aitken extrapolation could not make up for that.

The fix adds a 38 pF supply decoupling capacitor (C6) inside the pump and runs the bench with
reltol 1e-3 under gear. The bench now takes about 8 s of CPU per microsecond and 35 s in all. A
damping resistor in series with the decoupling capacitor was tried and doubled the ringing, because
the driver edge currents then flowed through it.

The ringing also showed that vp against the bench ground moves with vssp (8 to 26 mV peak to peak),
while vp against vssp carries below 0.5 mV of clock ripple. The bench prints both, as ripple_mv and
vssp_bounce_mv.
