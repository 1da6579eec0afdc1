Bias start-up on supply ramps

.param fast_ramp=10n
.param slow_ramp=10u
.param ramp_start=100n

* load the outputs with the amplifier, the detector and the pump's sink diode
.subckt next_stages vdda ibias_tia ibias_det vref
xtia vdda 0 sense drive 0 0 0 ibias_tia tia
xdetector vdda 0 drive vref ibias_det iload detector
xsink iload iload 0 0 sg13_lv_nmos w=24u l=4u ng=4 m=1
csense sense 0 13.35f
cdrive drive 0 13.35f
.ends

* forced copy on a steady supply
vforced_supply forced_supply 0 {vdd}
lforced forced_supply forced_r 1n
rforced forced_r vdd_forced 0.2
vpower_forced vdd_forced bias_vdd_forced 0
xforced bias_vdd_forced 0 tia_forced det_forced vref_forced bias
vtia_forced tia_forced tia_forced_load 0
vdet_forced det_forced det_forced_load 0
xload_forced vdd_forced tia_forced_load det_forced_load vref_forced next_stages

* fast supply ramp
vfast fast_supply 0 pwl(0 0 {ramp_start} 0 {ramp_start+fast_ramp} {vdd})
lfast fast_supply fast_r 1n
rfast fast_r vdd_fast 0.2
xfast vdd_fast 0 tia_fast det_fast vref_fast bias
vtia_fast tia_fast tia_fast_load 0
vdet_fast det_fast det_fast_load 0
xload_fast vdd_fast tia_fast_load det_fast_load vref_fast next_stages

* slow supply ramp
vslow slow_supply 0 pwl(0 0 {ramp_start} 0 {ramp_start+slow_ramp} {vdd})
lslow slow_supply slow_r 1n
rslow slow_r vdd_slow 0.2
xslow vdd_slow 0 tia_slow det_slow vref_slow bias
vtia_slow tia_slow tia_slow_load 0
vdet_slow det_slow det_slow_load 0
xload_slow vdd_slow tia_slow_load det_slow_load vref_slow next_stages

* hold the forced copy's core in its running state for the operating point
.nodeset v(xforced.vbp)={vdd-0.6} v(xforced.vbn)=0.4

.options method=gear reltol=1e-4
.save v(vdd_fast) v(vdd_slow) v(vref_forced) v(vref_fast) v(vref_slow)
+ v(vdd_forced) v(xforced.su) v(xfast.su) v(xslow.su) i(vpower_forced)
+ i(vtia_forced) i(vdet_forced) i(vtia_fast) i(vdet_fast) i(vtia_slow) i(vdet_slow)
+ @n.xforced.xm11.nsg13_hv_nmos[ids] @n.xforced.xm1.nsg13_lv_nmos[ids]

.control
set num_threads=1
echo "bias: transient with fast and slow supply ramps"
tran 5n 13u 0 5n
let tend = time[length(time)-1]
if tend < 12.99u
  echo "bias: run stopped early at $&tend s"
  quit 1
end

* take the operating values from the forced copy
meas tran itia avg i(vtia_forced) from=12u to=13u
meas tran idet avg i(vdet_forced) from=12u to=13u
meas tran vref_forced_v avg v(vref_forced) from=12u to=13u
meas tran ipower avg i(vpower_forced) from=12u to=13u
meas tran vsupply avg v(vdd_forced) from=12u to=13u
if ( itia < 5u ) | ( idet < 5u )
  echo "bias: forced copy did not start"
  quit 1
end

* find the last sample outside 10% for each ramp, currents and vref apart
let samples = length(time)
let fast_bias = 0
let fast_vref = 0
let slow_bias = 0
let slow_vref = 0
let k = 0
while k < samples
  if ( abs(i(vtia_fast)[k] - itia) > 0.1*itia ) | ( abs(i(vdet_fast)[k] - idet) > 0.1*idet )
    let fast_bias = k
  end
  if abs(v(vref_fast)[k] - vref_forced_v) > 0.1*vref_forced_v
    let fast_vref = k
  end
  if ( abs(i(vtia_slow)[k] - itia) > 0.1*itia ) | ( abs(i(vdet_slow)[k] - idet) > 0.1*idet )
    let slow_bias = k
  end
  if abs(v(vref_slow)[k] - vref_forced_v) > 0.1*vref_forced_v
    let slow_vref = k
  end
  let k = k + 1
end
let fast_last = fast_bias
if fast_vref > fast_last
  let fast_last = fast_vref
end
let slow_last = slow_bias
if slow_vref > slow_last
  let slow_last = slow_vref
end
if ( time[fast_last] > 12u ) | ( time[slow_last] > 12u )
  echo "bias: a ramped copy did not settle within 10%"
  quit 1
end

* count start-up from the end of each ramp
* A copy that settles while its supply still rises has started by the ramp's end. Its time is
* zero, and the supply it needed is printed instead of a negative time.
let ramp_end = vector(4)
let ramp_end[0] = 110n
let ramp_end[1] = 110n
let ramp_end[2] = 10.1u
let ramp_end[3] = 10.1u
let last = vector(4)
let last[0] = fast_bias
let last[1] = fast_vref
let last[2] = slow_bias
let last[3] = slow_vref
let delay = vector(4)
let j = 0
while j < 4
  let delay[j] = 0
  let sample = last[j]
  if time[sample] > ramp_end[j]
    let delay[j] = (time[sample] - ramp_end[j])/1u
  end
  let j = j + 1
end
let fast_bias_us = delay[0]
let fast_vref_us = delay[1]
let slow_bias_us = delay[2]
let slow_vref_us = delay[3]
let fast_us = vecmax(delay[0,1])
let slow_us = vecmax(delay[2,3])
let startup_us = vecmax(delay)
let slow_supply_v = v(vdd_slow)[slow_last]
print fast_bias_us fast_vref_us slow_bias_us slow_vref_us slow_supply_v

* read vref and the start-up node after the ramps
meas tran vref_v avg v(vref_fast) from=12u to=13u
meas tran vref_slow_v avg v(vref_slow) from=12u to=13u
meas tran su_forced avg v(xforced.su) from=12u to=13u
meas tran su_fast avg v(xfast.su) from=12u to=13u
meas tran su_slow avg v(xslow.su) from=12u to=13u
let nodes = vector(3)
let nodes[0] = su_forced
let nodes[1] = su_fast
let nodes[2] = su_slow
let startup_node_v = vecmax(nodes)

* compare the kick device M11 with the core branch M1 in the forced copy
meas tran ikick avg @n.xforced.xm11.nsg13_hv_nmos[ids] from=12u to=13u
meas tran icore avg @n.xforced.xm1.nsg13_lv_nmos[ids] from=12u to=13u
let startup_current_ppm = 1e6*ikick/icore
let ibias_ua = itia/1u
let ibias_det_ua = idet/1u
let power_uw = ipower*vsupply/1u
print fast_us slow_us startup_us vref_v vref_slow_v vref_forced_v startup_node_v startup_current_ppm
print ibias_ua ibias_det_ua power_uw

* vref over the supply range on the forced copy
alter vforced_supply dc=1.08
op
alter vforced_supply dc=1.32
op
let vref_low = op1.vref_forced
let vref_high = op2.vref_forced
let vref_supply_pct = 100*(vref_high - vref_low)/tran1.vref_forced_v
print vref_low vref_high vref_supply_pct
.endc
.end
