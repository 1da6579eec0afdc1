v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -70 120 -70 {}
L 4 -120 70 120 70 {}
L 4 -120 -70 -120 70 {}
L 4 120 -70 120 70 {}
L 4 -150 -40 -120 -40 {}
L 4 -150 -10 -120 -10 {}
L 4 -150 20 -120 20 {}
L 4 -150 50 -120 50 {}
L 4 120 0 150 0 {}
L 4 120 50 150 50 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=vddp dir=inout}
B 5 -152.5 -12.5 -147.5 -7.5 {name=vssp dir=inout}
B 5 -152.5 17.5 -147.5 22.5 {name=clk dir=in}
B 5 -152.5 47.5 -147.5 52.5 {name=iload dir=inout}
B 5 147.5 -2.5 152.5 2.5 {name=vp dir=out}
B 5 147.5 47.5 152.5 52.5 {name=vssa dir=inout}
T {vddp} -115 -46 0 0 0.2 0.2 {}
T {vssp} -115 -16 0 0 0.2 0.2 {}
T {clk} -115 14 0 0 0.2 0.2 {}
T {iload} -115 44 0 0 0.2 0.2 {}
T {vp} 95 -6 0 0 0.2 0.2 {}
T {vssa} 85 44 0 0 0.2 0.2 {}
T {@symname} -40 -66 0 0 0.25 0.25 {}
T {@name} 125 -90 0 0 0.2 0.2 {}
