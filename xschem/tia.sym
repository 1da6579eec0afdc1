v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 180 100 180 {}
L 4 -100 -10 -100 180 {}
L 4 100 -10 100 180 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 110 -30 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdda dir=inout}
L 7 -120 10 -100 10 {}
T {vdda} -95 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vssa dir=inout}
L 7 -120 30 -100 30 {}
T {vssa} -95 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=res_sense dir=in}
L 7 -120 50 -100 50 {}
T {res_sense} -95 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=res_drive dir=out}
L 7 -120 70 -100 70 {}
T {res_drive} -95 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=trim2 dir=in}
L 7 -120 90 -100 90 {}
T {trim2} -95 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=trim1 dir=in}
L 7 -120 110 -100 110 {}
T {trim1} -95 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=trim0 dir=in}
L 7 -120 130 -100 130 {}
T {trim0} -95 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=ibias dir=in}
L 7 -120 150 -100 150 {}
T {ibias} -95 144 0 0 0.2 0.2 {}
