* Resonator bench model
* Ring-shape anchored contour-mode disk, motional branch normalised at 2.5 V
* polarization and scaled by eta = V(vp)/2.5 V, so Rm and Lm go as 1/eta^2 and
* Cm as eta^2. Ideal sources are fine here because the model is part of the bench.
.subckt resonator drive sense vp

* electrode capacitance
c0drive drive 0 13.35f
c0sense sense 0 13.35f

* motional branch at 2.5 V
bforce force 0 v = v(vp)/2.5*v(drive)
vmotion force motion_r 0
rm motion_r motion_l 196.5k
lm motion_l motion_c 0.1996
cm motion_c kick 0.1436a

* The kick is set with .ic v(kick) = -1m without uic. During the operating point
* the motional capacitor then holds 1 mV above its rest voltage while no current
* flows in the branch; rkick returns the node to ground at once after t = 0.
rkick kick 0 1

* transducer currents (inverting transformer)
bdrive drive 0 i = v(vp)/2.5*i(vmotion)
bsense sense 0 i = v(vp)/2.5*i(vmotion)
.ends resonator
