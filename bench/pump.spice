Apuro pump bench

* feed the supplies through the package
vsupply supply 0 {vdd}
lsupply supply vddl 1n
rsupply vddl vddp 0.2
lground 0 vssl 1n
rground vssl vssp 0.2

* drive the 100 MHz clock through 50 Ohm with 100 ps edges
vclock clocksrc 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clocksrc clk 50

* step the load current: none, then 10, 30 and 60 uA
* A 200 uA kick at the 10 and 30 uA steps pulls C_vp (15 pF) most of the way to
* the level that 95 kOhm predicts, so each step settles in the run's 1 us.
.param cvp=15p rguess=95k kick=200u
.param tkick1={cvp*10u*rguess/kick} tkick2={cvp*20u*rguess/kick}
vdetector detsupply 0 {vdd}
iload detsupply iload pwl(0 0 1.2u 0 1.201u {10u+kick} {1.201u+tkick1} {10u+kick}
+ {1.202u+tkick1} 10u 2.2u 10u 2.201u {30u+kick} {2.201u+tkick2} {30u+kick}
+ {2.202u+tkick2} 30u 3.2u 30u 3.201u 60u)

x1 vddp vssp clk iload vp 0 pump

* start the chain near its unloaded levels (clk low, so phi1 low and phi2 high)
.ic v(x1.n1)={1.87*vdd} v(x1.n2)={2.74*vdd} v(x1.n3)={3.6*vdd} v(vp)={3.6*vdd}
+ v(x1.f1a)={vdd} v(x1.f1b)={1.87*vdd} v(x1.f2a)={1.87*vdd} v(x1.f2b)={2.74*vdd}
+ v(x1.f3a)={2.74*vdd} v(x1.f3b)={3.6*vdd}

.options method=gear reltol=1e-3

.control
save v(supply) v(vp) v(vddp) v(vssp) v(iload) i(vsupply) v(x1.n1) v(x1.n2) v(x1.n3)
+ v(x1.f1a) v(x1.f1b) v(x1.f2a) v(x1.f2b) v(x1.f3a) v(x1.f3b) v(x1.s1) v(x1.s2)
tran 0.1n 4.2u 0 0.2n

* check that the run reached its end
let tend = time[length(time)-1]
if tend < 4.19u
  echo "pump bench stopped early at $&tend s"
  quit 1
end

* settle each step by Aitken extrapolation over three equal windows
* The output time constant Rout C_vp is near 1.4 us, longer than a step.
let starts = vector(4)
let starts[0] = 0
let starts[1] = 1.2u
let starts[2] = 2.2u
let starts[3] = 3.2u
let settled = vector(4)
let taus = vector(4)
let k = 0
while k < 4
  let w0 = starts[k] + 0.25u
  let span = 0.25u
  if k = 0
    let w0 = 0.3u
    let span = 0.3u
  end
  let w1 = w0 + span
  let w2 = w1 + span
  let w3 = w2 + span
  meas tran a0 avg v(vp) from=$&w0 to=$&w1
  meas tran a1 avg v(vp) from=$&w1 to=$&w2
  meas tran a2 avg v(vp) from=$&w2 to=$&w3
  let d1 = a1 - a0
  let d2 = a2 - a1
  let settled[k] = a2
  let taus[k] = 0
  if abs(d2) > 1m
    let r = d2/d1
    if r > 0 & r < 0.95
      let settled[k] = a2 - d2*d2/(d2 - d1)
      let taus[k] = span/ln(1/r)
    end
  end
  let this = settled[k]
  echo "step $&k: windows $&a0 $&a1 $&a2 V, settled $&this V"
  let k = k + 1
end
let unloaded = settled[0]
let rout = (settled[1] - settled[2])/20u

* measure the ripple at 30 uA: vp against the analog ground, where C_vp returns, with the drift
* removed, and the bounce of vssp
let output = v(vp)
meas tran ripple_start find output at=3.1u
meas tran ripple_end find output at=3.2u
let detrended = output - ripple_start - (ripple_end - ripple_start)*(time - 3.1u)/0.1u
meas tran ripple pp detrended from=3.1u to=3.2u
meas tran bounce pp v(vssp) from=3.1u to=3.2u

* measure the supply power unloaded and at 30 uA
meas tran vsource avg v(supply) from=0 to=4.2u
meas tran isupply0 avg i(vsupply) from=0.9u to=1.2u
meas tran isupply30 avg i(vsupply) from=2.95u to=3.2u
meas tran viload30 avg v(iload) from=2.95u to=3.2u

* find the largest hv voltages (each core pair is a gate pair and a channel pair)
let pairs = vector(19)
let pairs[0] = vecmax(abs(v(x1.f1a) - v(x1.f1b)))
let pairs[1] = vecmax(abs(v(x1.f1a) - v(vddp)))
let pairs[2] = vecmax(abs(v(x1.f1b) - v(vddp)))
let pairs[3] = vecmax(abs(v(x1.f1a) - v(x1.n1)))
let pairs[4] = vecmax(abs(v(x1.f1b) - v(x1.n1)))
let pairs[5] = vecmax(abs(v(x1.f2a) - v(x1.f2b)))
let pairs[6] = vecmax(abs(v(x1.f2a) - v(x1.n1)))
let pairs[7] = vecmax(abs(v(x1.f2b) - v(x1.n1)))
let pairs[8] = vecmax(abs(v(x1.f2a) - v(x1.n2)))
let pairs[9] = vecmax(abs(v(x1.f2b) - v(x1.n2)))
let pairs[10] = vecmax(abs(v(x1.f3a) - v(x1.f3b)))
let pairs[11] = vecmax(abs(v(x1.f3a) - v(x1.n2)))
let pairs[12] = vecmax(abs(v(x1.f3b) - v(x1.n2)))
let pairs[13] = vecmax(abs(v(x1.f3a) - v(x1.n3)))
let pairs[14] = vecmax(abs(v(x1.f3b) - v(x1.n3)))
* add the gates of M6 (vddp) and M7 (n1) against source and drain
let pairs[15] = vecmax(abs(v(vddp) - v(x1.s2)))
let pairs[16] = vecmax(abs(v(vddp) - v(x1.s1)))
let pairs[17] = vecmax(abs(v(x1.n1) - v(x1.s1)))
let pairs[18] = vecmax(abs(v(x1.n1) - v(vp)))
let gate_stress = vecmax(pairs)
let channel = vector(2)
let channel[0] = vecmax(abs(v(x1.s1) - v(x1.s2)))
let channel[1] = vecmax(abs(v(vp) - v(x1.s1)))
let stress = gate_stress
if vecmax(channel) > stress
  let stress = vecmax(channel)
end

* find the least reverse bias of the isolated wells (p-well to ring, ring to substrate)
let wells = vector(6)
let wells[0] = vecmin(v(x1.n1) - v(vddp))
let wells[1] = vecmin(v(x1.n2) - v(x1.n1))
let wells[2] = vecmin(v(x1.n3) - v(x1.n2))
let wells[3] = vecmin(v(x1.n1) - v(vssp))
let wells[4] = vecmin(v(x1.n2) - v(vssp))
let wells[5] = vecmin(v(x1.n3) - v(vssp))
let well_reverse = vecmin(wells)

* print the figures
let vp10 = settled[1]
let vp30 = settled[2]
let vp60 = settled[3]
let tau_us = taus[1]/1u
let rout_kohm = rout/1k
let ripple_mv = ripple/1m
let bounce_mv = bounce/1m
let power_mw = -isupply30*vsource/1m
let power_unloaded_mw = -isupply0*vsource/1m
echo "unloaded_v = $&unloaded"
echo "vp_10ua_v = $&vp10"
echo "vp_30ua_v = $&vp30"
if vp60 > 0.7
  echo "vp_60ua_v = $&vp60"
else
  echo "at 60 uA the pump cannot hold vp above 0.7 V (linear estimate $&vp60 V)"
end
echo "rout_kohm = $&rout_kohm"
echo "tau_us = $&tau_us"
echo "ripple_mv = $&ripple_mv"
echo "vssp_bounce_mv = $&bounce_mv"
echo "power_mw = $&power_mw"
echo "power_unloaded_mw = $&power_unloaded_mw"
echo "iload_pin_v = $&viload30"
echo "hv_stress_v = $&stress"
echo "hv_gate_stress_v = $&gate_stress"
echo "well_reverse_min_v = $&well_reverse"
.endc

.end
