Bias start-up on supply ramps

.param fast_ramp=10n
.param slow_ramp=10u
.param ramp_start=100n

* reference copy on a steady supply
vref_sup ref_supply 0 {vdd}
lref ref_supply ref_r 1n
rref ref_r vdd_ref 0.2
x0 vdd_ref 0 tia_ref det_ref vref ref_bias
vtia_ref tia_ref tia_ref_d 0
xtia_ref tia_ref_d tia_ref_d 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vdet_ref det_ref det_ref_d 0
xdet_ref det_ref_d det_ref_d 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1

* fast supply ramp
vfast fast_supply 0 pwl(0 0 {ramp_start} 0 {ramp_start+fast_ramp} {vdd})
lfast fast_supply fast_r 1n
rfast fast_r vdd_fast 0.2
x1 vdd_fast 0 tia_fast det_fast vref_fast bias
vtia_fast tia_fast tia_fast_d 0
xtia_fast tia_fast_d tia_fast_d 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vdet_fast det_fast det_fast_d 0
xdet_fast det_fast_d det_fast_d 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1

* slow supply ramp
vslow slow_supply 0 pwl(0 0 {ramp_start} 0 {ramp_start+slow_ramp} {vdd})
lslow slow_supply slow_r 1n
rslow slow_r vdd_slow 0.2
x2 vdd_slow 0 tia_slow det_slow vref_slow bias
vtia_slow tia_slow tia_slow_d 0
xtia_slow tia_slow_d tia_slow_d 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vdet_slow det_slow det_slow_d 0
xdet_slow det_slow_d det_slow_d 0 0 sg13_lv_nmos w=2u l=1u ng=2 m=1

* the reference copy only needs vref as a label
.subckt ref_bias vdda vssa ibias_tia ibias_det vref
x0 vdda vssa ibias_tia ibias_det vref bias
.ends

.options method=gear reltol=1e-4
.save v(x1.su) i(vtia_ref) i(vdet_ref) i(vtia_fast) i(vdet_fast) i(vtia_slow) i(vdet_slow) v(vref) v(vref_fast) v(vref_slow) i(vref_sup)

.control
set num_threads=1
echo "bias: transient with fast and slow supply ramps"
tran 5n 13u 0 5n

* operating values from the copy on a steady supply
meas tran iref avg i(vtia_ref) from=12u to=13u
meas tran vref_v avg v(vref) from=12u to=13u
meas tran isup avg i(vref_sup) from=12u to=13u
if iref < 5u
  echo "bias: reference copy did not start"
  quit 1
end
let low = 0.9*iref
let high = 1.1*iref

* last sample outside the 10% band for each ramp
meas tran ifast_end avg i(vtia_fast) from=12u to=13u
meas tran islow_end avg i(vtia_slow) from=12u to=13u
let samples = length(time)
let k = 0
let tfast = 0
let tslow = 0
while k < samples
  if abs(i(vtia_fast)[k] - iref) > 0.1*iref
    let tfast = time[k]
  end
  if abs(i(vtia_slow)[k] - iref) > 0.1*iref
    let tslow = time[k]
  end
  let k = k + 1
end
if ( tfast > 12u ) | ( tslow > 12u )
  echo "bias: a ramped copy did not settle within 10%"
  quit 1
end
let fast_us = (tfast - 110n)*1e6
let slow_us = (tslow - 10.1u)*1e6
let startup_us = fast_us
if slow_us > startup_us
  let startup_us = slow_us
end
if startup_us < 0
  let startup_us = 0
end
let ibias_ua = iref*1e6
let power_uw = -isup*1e6
print fast_us slow_us startup_us vref_v ibias_ua power_uw

* vref over the supply range on the steady copy
alter vref_sup dc=1.08
op
alter vref_sup dc=1.32
op
let vref_low = op1.vref
let vref_high = op2.vref
let vref_supply_pct = 100*(vref_high - vref_low)/tran1.vref_v
print vref_low vref_high vref_supply_pct
.endc
.end
