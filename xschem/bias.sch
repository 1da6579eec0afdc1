v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias and threshold reference} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vssa}
C {iopin.sym} -300 80 0 0 {name=p3 lab=ibias_tia}
C {iopin.sym} -300 120 0 0 {name=p4 lab=ibias_det}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vref}
T {Beta multiplier} 0 -150 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=2u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=n1}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vssa}
T {weak inversion at 2.5 uA, long L against DIBL} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=2u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=n2}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=rs}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vssa}
T {4 x M1, 36 mV across R1} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=M3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 960 30 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=vssa}
T {cascode pins M1 drain, supply rejection} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=M4 l=0.5u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 1340 0 0 0 {name=l14 lab=vcn}
C {lab_pin.sym} 1380 30 0 1 {name=l15 lab=n2}
C {lab_pin.sym} 1380 0 0 1 {name=l16 lab=vssa}
T {cascode pins M2 drain to match M1} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 0 0 0 {name=R1 w=0.5e-6 l=34.6e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 -30 0 1 {name=l17 lab=rs}
C {lab_pin.sym} 1780 30 0 1 {name=l18 lab=vssa}
T {18 kOhm sets 2.5 uA core current} 1720 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M5 l=4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l19 lab=vbp}
C {lab_pin.sym} 2180 0 0 0 {name=l20 lab=vbp}
C {lab_pin.sym} 2220 -30 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 2220 0 0 1 {name=l22 lab=vdda}
T {long L for matching and low CLM} 2140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 260 0 0 {name=M6 l=4u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 80 260 0 0 {name=l24 lab=vbp}
C {lab_pin.sym} 120 230 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 120 260 0 1 {name=l26 lab=vdda}
T {same as M5} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l27 lab=vcn}
C {lab_pin.sym} 500 260 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} 540 230 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 540 260 0 1 {name=l30 lab=vdda}
T {half current for the cascode bias} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 260 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 230 0 1 {name=l31 lab=vcn}
C {lab_pin.sym} 920 260 0 0 {name=l32 lab=vcn}
C {lab_pin.sym} 960 290 0 1 {name=l33 lab=vssa}
C {lab_pin.sym} 960 260 0 1 {name=l34 lab=vssa}
T {narrow diode lifts vcn one Vdsat above vbn} 880 305 0 0 0.2 0.2 {}
C {capa.sym} 1360 260 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1360 230 0 1 {name=l35 lab=vbn}
C {lab_pin.sym} 1360 290 0 1 {name=l36 lab=vssa}
T {wire estimate} 1300 305 0 0 0.2 0.2 {}
C {capa.sym} 1780 260 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1780 230 0 1 {name=l37 lab=vbp}
C {lab_pin.sym} 1780 290 0 1 {name=l38 lab=vssa}
T {wire estimate} 1720 305 0 0 0.2 0.2 {}
C {capa.sym} 2200 260 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 230 0 1 {name=l39 lab=vcn}
C {lab_pin.sym} 2200 290 0 1 {name=l40 lab=vssa}
T {wire estimate} 2140 305 0 0 0.2 0.2 {}
C {capa.sym} 100 520 0 0 {name=C4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 490 0 1 {name=l41 lab=n1}
C {lab_pin.sym} 100 550 0 1 {name=l42 lab=vssa}
T {wire estimate} 40 565 0 0 0.2 0.2 {}
C {capa.sym} 520 520 0 0 {name=C5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 490 0 1 {name=l43 lab=n2}
C {lab_pin.sym} 520 550 0 1 {name=l44 lab=vssa}
T {wire estimate} 460 565 0 0 0.2 0.2 {}
C {capa.sym} 940 520 0 0 {name=C6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 940 490 0 1 {name=l45 lab=rs}
C {lab_pin.sym} 940 550 0 1 {name=l46 lab=vssa}
T {wire estimate} 880 565 0 0 0.2 0.2 {}
T {Start-up} 0 830 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 980 0 0 {name=M9 l=40u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1010 0 1 {name=l47 lab=su}
C {lab_pin.sym} 80 980 0 0 {name=l48 lab=vssa}
C {lab_pin.sym} 120 950 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 120 980 0 1 {name=l50 lab=vdda}
T {weak pull-up, below M10's least pull-down (0.7 at ff, 1.32 V, -40 C, slow passives)} 40 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 980 0 0 {name=M10 l=2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 950 0 1 {name=l51 lab=su}
C {lab_pin.sym} 500 980 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 540 1010 0 1 {name=l53 lab=vssa}
C {lab_pin.sym} 540 980 0 1 {name=l54 lab=vssa}
T {half of M1, holds su below 25 mV once the core runs} 460 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 980 0 0 {name=M11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 950 0 1 {name=l55 lab=vbp}
C {lab_pin.sym} 920 980 0 0 {name=l56 lab=su}
C {lab_pin.sym} 960 1010 0 1 {name=l57 lab=vssa}
C {lab_pin.sym} 960 980 0 1 {name=l58 lab=vssa}
T {hv for a 0.6 V threshold: off with su at 25 mV and at 85 C, kicks vbp low while su is high} 880 1025 0 0 0.2 0.2 {}
C {capa.sym} 1360 980 0 0 {name=C7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1360 950 0 1 {name=l59 lab=su}
C {lab_pin.sym} 1360 1010 0 1 {name=l60 lab=vssa}
T {wire estimate} 1300 1025 0 0 0.2 0.2 {}
T {Current outputs} 0 1290 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1440 0 0 {name=M12 l=4u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1470 0 1 {name=l61 lab=ibias_tia}
C {lab_pin.sym} 80 1440 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 120 1410 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 120 1440 0 1 {name=l64 lab=vdda}
T {4 x M5, 10 uA} 40 1485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1440 0 0 {name=M13 l=4u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1470 0 1 {name=l65 lab=ibias_det}
C {lab_pin.sym} 500 1440 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 540 1410 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 540 1440 0 1 {name=l68 lab=vdda}
T {4 x M5, 10 uA} 460 1485 0 0 0.2 0.2 {}
T {Threshold reference} 0 1750 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1900 0 0 {name=M14 l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1930 0 1 {name=l69 lab=vx}
C {lab_pin.sym} 80 1900 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 120 1870 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} 120 1900 0 1 {name=l72 lab=vdda}
T {5 uA into Q1} 40 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 1900 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 540 1870 0 1 {name=l73 lab=vx}
C {lab_pin.sym} 500 1900 0 0 {name=l74 lab=vx}
C {lab_pin.sym} 540 1930 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 540 1900 0 1 {name=l76 lab=vssa}
T {CTAT Vbe near 0.7 V} 460 1945 0 0 0.2 0.2 {}
T {self-heating off: 4 uW, and its thermal node stalls the cold operating point} 460 1965 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 1900 0 0 {name=R2 w=0.5e-6 l=726.9e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 1870 0 1 {name=l77 lab=vx}
C {lab_pin.sym} 940 1930 0 1 {name=l78 lab=vref}
T {divider with R3 takes 0.14 of Vbe} 880 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1900 0 0 {name=R3 w=0.5e-6 l=118.8e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1870 0 1 {name=l79 lab=vref}
C {lab_pin.sym} 1360 1930 0 1 {name=l80 lab=vssa}
T {sets the divider ratio} 1300 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 1900 0 0 {name=M15 l=4u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 1930 0 1 {name=l81 lab=vref}
C {lab_pin.sym} 1760 1900 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 1800 1870 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 1800 1900 0 1 {name=l84 lab=vdda}
T {PTAT 0.9 uA into R2 || R3 cancels the Vbe slope} 1720 1945 0 0 0.2 0.2 {}
C {capa.sym} 2200 1900 0 0 {name=C8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 1870 0 1 {name=l85 lab=vx}
C {lab_pin.sym} 2200 1930 0 1 {name=l86 lab=vssa}
T {wire estimate} 2140 1945 0 0 0.2 0.2 {}
C {capa.sym} 100 2160 0 0 {name=C9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 2130 0 1 {name=l87 lab=vref}
C {lab_pin.sym} 100 2190 0 1 {name=l88 lab=vssa}
T {wire estimate} 40 2205 0 0 0.2 0.2 {}
