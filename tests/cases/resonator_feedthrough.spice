* Resonator with electrode feedthrough
* The bench model with 0.5 fF between drive and sense electrodes, the kind of
* small change that once stopped the closed loop with 'timestep too small'.
.subckt resonator drive sense vp

* electrode capacitance and feedthrough
c0drive drive 0 13.35f
c0sense sense 0 13.35f
cfeed drive sense 0.5f

* motional branch at 2.5 V
bforce force 0 v = v(vp)/2.5*v(drive)
vmotion force motion_r 0
rm motion_r motion_l 196.5k
lm motion_l motion_c 0.1996
cm motion_c kick 0.1436a
rkick kick 0 1

* transducer currents (inverting transformer)
bdrive drive 0 i = v(vp)/2.5*i(vmotion)
bsense sense 0 i = v(vp)/2.5*i(vmotion)
.ends resonator
