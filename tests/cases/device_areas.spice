** small netlist for the device area count
.subckt block vdd vss a b
XM1 a b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XM2 a b vdd vdd sg13_lv_pmos w=4e-6
+ l=0.25e-6 ng=2 m=2
XC1 a vss cap_cmim w=10e-6 l=10e-6 m=1
XR1 a b vss rppd w=0.5e-6 l=100.0e-6 m=1 b=0
XQ1 a a vss vss npn13G2 Nx=2 selft=0
xsub a b vss child
.ends
.subckt child x y z
XC2 x z cap_cmim w=20u l=5u m=1
.ends
