Envelope detector amplitude steps

.param rout_tia=1k
.param freq=940e6

* supplies
vsup supply 0 {vdd}
lsup supply sup_r 1n
rsup sup_r vdda 0.2
vsupb supplyb 0 {vdd}
lsupb supplyb supb_r 1n
rsupb supb_r vddb 0.2
vsupp supplyp 0 {vdd}
lsupp supplyp supp_r 1n
rsupp supp_r vddp 0.2

* bias cell loaded by the amplifier's bias input diode, the exact device of its cell
x2 vddb 0 ibias_tia ibias_det vref bias
xtia ibias_tia ibias_tia 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* amplifier output: 0.6 V DC, amplitude steps 0.4, 0.6, 0.4, 0.5 Vpp
vamp amp 0 pwl(0 0 5n 0.2 250n 0.2 252n 0.3 500n 0.3 502n 0.2 750n 0.2 752n 0.25 950n 0.25)
bsig source 0 v = 0.6 + v(amp)*sin(2*pi*freq*time)
rout source in {rout_tia}

* Detector loaded by the pump, vp held inside the VP_eq range. The pump's clock stays stopped,
* because its sink loads iload all the same, and with the clock running from the operating point
* the wells' kit diodes, modelled for reverse bias only, went forward in the first cycles and the
* step fell to 0.1 ps at ff_hot.
x1 vdda 0 in vref ibias_det iload detector
viload iload pump_in 0
vclk clk_source 0 0
rclk clk_source clk 50
xpump vddp 0 clk pump_in vp 0 pump
vhold vp 0 1.5

* filter the 940 MHz ripple off the held peak for the step figures
epeak peak_buffer 0 x1.pk 0 1
rpeak peak_buffer peak 2k
cpeak peak 0 1p

.options method=gear reltol=1e-4
.save v(peak) v(amp) i(viload) i(vsup) v(supply) v(vref) v(x1.pk) v(x1.pkr)

.control
set num_threads=1
echo "detector: transient of 950 ns"
tran 20p 950n 0 20p

* settled levels before and after each step
meas tran p04a avg v(peak) from=200n to=250n
meas tran p06 avg v(peak) from=450n to=500n
meas tran p04b avg v(peak) from=700n to=750n
meas tran p05 avg v(peak) from=900n to=950n
meas tran i04 avg i(viload) from=700n to=750n
meas tran i06 avg i(viload) from=450n to=500n
meas tran i05 avg i(viload) from=900n to=950n
meas tran isup avg i(vsup) from=900n to=950n
meas tran vref_v avg v(vref) from=900n to=950n
meas tran vsupply avg v(supply) from=900n to=950n

* extremes after each step
meas tran pmax max v(peak) from=250n to=500n
meas tran pmin min v(peak) from=500n to=750n

* crossing levels for the response times
let rise = p06 - p04a
let fall = p06 - p04b
let up63 = p04a + 0.632*rise
let up90 = p04a + 0.9*rise
let down63 = p06 - 0.632*fall
let down90 = p06 - 0.9*fall
meas tran tup63 when v(peak)=$&up63 rise=1 td=250n
meas tran tup90 when v(peak)=$&up90 rise=1 td=250n
meas tran tdown63 when v(peak)=$&down63 fall=1 td=500n
meas tran tdown90 when v(peak)=$&down90 fall=1 td=500n

* check that every measure ran before printing
if ( rise < 0.01 ) | ( fall < 0.01 )
  echo "detector: held peak did not follow the amplitude steps"
  quit 1
end
let overshoot_up = 100*(pmax - p06)/rise
let overshoot_down = 100*(p04b - pmin)/fall
let overshoot_pct = overshoot_up
if overshoot_down > overshoot_up
  let overshoot_pct = overshoot_down
end
let attack_ns = (tup90 - 250n)*1e9
let decay_ns = (tdown90 - 500n)*1e9
let pole_up_ns = (tup63 - 250n)*1e9
let pole_down_ns = (tdown63 - 500n)*1e9
let pole_ns = pole_up_ns
if pole_down_ns > pole_up_ns
  let pole_ns = pole_down_ns
end
let iload_ua_04 = i04*1e6
let iload_ua_05 = i05*1e6
let iload_ua_06 = i06*1e6
let power_uw = -isup*vsupply*1e6
print overshoot_pct attack_ns decay_ns pole_ns
print iload_ua_04 iload_ua_05 iload_ua_06 power_uw
print vref_v
.endc
.end
