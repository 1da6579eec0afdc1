Apuro tia step response and local loop margins

* Supplies through the package model
vsup vdd_src 0 {vdd}
lvdd vdd_src vdd_l 1n
rvdd vdd_l vdda 0.2
lvss 0 vss_l 1n
rvss vss_l vssa 0.2

* Bias from an ideal bench source
ibias vdda ibias dc 10u

* Trim code 4 through 50 Ohm
vtrim2 trim2_src 0 {vdd}
rtrim2 trim2_src trim2 50
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1 50
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0 50

* Resonator C0 at both ports and the detector input
c0sense res_sense 0 13.35f
c0drive res_drive 0 13.35f
cdet res_drive 0 20f

* Input current step of 20 nA, small enough to keep the output within 50 mV
istep 0 res_sense dc 0 pwl(0 0 2n 0 2.1n 20n)

x1 vdda vssa res_sense res_drive trim2 trim1 trim0 ibias tia

* Loop-gain probes: an AC current into one node of each loop, and a large
* capacitor that holds a controlling node of the same loop at AC ground.
* The return ratio follows from Blackman's formula, T = Z(killed)/Z(closed) - 1.
iprobe_in 0 res_sense dc 0 ac 0
iprobe_rgc 0 x1.rgc_in dc 0 ac 0
iprobe_cs1 0 x1.cs1_in dc 0 ac 0
iprobe_cs2 0 res_drive dc 0 ac 0
ckill_in x1.fvf_gate vssa 1e-18
ckill_rgc x1.rgc_shift vssa 1e-18
ckill_cs1 x1.cs1_mid vssa 1e-18
ckill_cs2 x1.cs2_gp vssa 1e-18

.options method=gear reltol=1e-4
.save v(res_drive) v(res_sense) v(x1.rgc_in) v(x1.cs1_in)

.control
set num_threads=1
echo "tia_step: transient of the input step"
tran 10p 80n
meas tran vbase avg v(res_drive) from=1n to=2n
meas tran vpeak max v(res_drive) from=2n to=80n
meas tran vlow min v(res_drive) from=2n to=80n
meas tran vfinal avg v(res_drive) from=75n to=80n
let excursion = abs(vpeak - vbase)
if abs(vlow - vbase) > excursion
  let excursion = abs(vlow - vbase)
end
let band = 0.02 * excursion
let deviation = abs(v(res_drive) - vfinal)
meas tran tsettle when deviation=band cross=last
let settle_ns = (tsettle - 2e-9) * 1e9
let excursion_mv = excursion * 1e3
print excursion_mv
print settle_ns

echo "tia_step: loop gains"
alter iprobe_in acmag=1
ac dec 40 1e6 1e11
alter ckill_in capacitance=1
ac dec 40 1e6 1e11
alter ckill_in capacitance=1e-18
alter iprobe_in acmag=0
alter iprobe_rgc acmag=1
ac dec 40 1e6 1e11
alter ckill_rgc capacitance=1
ac dec 40 1e6 1e11
alter ckill_rgc capacitance=1e-18
alter iprobe_rgc acmag=0
alter iprobe_cs1 acmag=1
ac dec 40 1e6 1e11
alter ckill_cs1 capacitance=1
ac dec 40 1e6 1e11
alter ckill_cs1 capacitance=1e-18
alter iprobe_cs1 acmag=0
alter iprobe_cs2 acmag=1
ac dec 40 1e6 1e11
alter ckill_cs2 capacitance=1
ac dec 40 1e6 1e11

* Form each return ratio in the last plot
let t_in = ac2.v(res_sense) / ac1.v(res_sense) - 1
let t_rgc = ac4.v(x1.rgc_in) / ac3.v(x1.rgc_in) - 1
let t_cs1 = ac6.v(x1.cs1_in) / ac5.v(x1.cs1_in) - 1
let t_cs2 = ac8.v(res_drive) / ac7.v(res_drive) - 1
foreach loop in in rgc cs1 cs2
  let tm = mag(t_$loop)
  let tp = 180 / pi * cph(t_$loop)
  let margin_$loop = 180
  if vecmax(tm) > 1
    meas ac fcross when tm=1 fall=last
    meas ac phcross find tp at=fcross
    let margin_$loop = 180 + phcross - 360 * floor((180 + phcross) / 360)
  end
end
let margin_input_deg = margin_in
let margin_booster_deg = margin_rgc
let margin_stage1_deg = margin_cs1
let margin_stage2_deg = margin_cs2
print margin_input_deg
print margin_booster_deg
print margin_stage1_deg
print margin_stage2_deg
.endc
.end
