v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Envelope detector} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vssa}
C {iopin.sym} -300 80 0 0 {name=p3 lab=in}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vref}
C {iopin.sym} -300 160 0 0 {name=p5 lab=ibias}
C {iopin.sym} -300 200 0 0 {name=p6 lab=iload}
T {Bias mirrors} 0 -150 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vssa}
T {10 uA input diode, long L for matching} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=vssa}
T {copy of 10 uA for the pMOS line} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 0 0 0 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 30 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 960 -30 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 960 0 0 1 {name=l12 lab=vdda}
T {pMOS diode, 10 uA at moderate Vsg} 880 45 0 0 0.2 0.2 {}
T {Input coupling} 0 310 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 100 460 0 0 {name=C1 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 430 0 1 {name=l13 lab=in}
C {lab_pin.sym} 100 490 0 1 {name=l14 lab=ac}
T {60 fF, 0.9 of the swing reaches ac} 40 505 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 460 0 0 {name=R1 w=0.5e-6 l=100.0e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 430 0 1 {name=l15 lab=ac}
C {lab_pin.sym} 520 490 0 1 {name=l16 lab=vssa}
T {52 kOhm holds ac at 0 V DC, 50 MHz corner} 460 505 0 0 0.2 0.2 {}
C {capa.sym} 940 460 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 940 430 0 1 {name=l17 lab=ac}
C {lab_pin.sym} 940 490 0 1 {name=l18 lab=vssa}
T {wire estimate} 880 505 0 0 0.2 0.2 {}
T {Peak hold} 0 770 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 920 0 0 {name=M4 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 950 0 1 {name=l19 lab=cs}
C {lab_pin.sym} 80 920 0 0 {name=l20 lab=vbp}
C {lab_pin.sym} 120 890 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 120 920 0 1 {name=l22 lab=vdda}
T {20 uA tail, slew above the input} 40 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 920 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 950 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 500 920 0 0 {name=l24 lab=ac}
C {lab_pin.sym} 540 890 0 1 {name=l25 lab=cs}
C {lab_pin.sym} 540 920 0 1 {name=l26 lab=vdda}
T {short L keeps input load near 6 fF} 460 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 920 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 950 0 1 {name=l27 lab=pk}
C {lab_pin.sym} 920 920 0 0 {name=l28 lab=pk}
C {lab_pin.sym} 960 890 0 1 {name=l29 lab=cs}
C {lab_pin.sym} 960 920 0 1 {name=l30 lab=vdda}
T {matches M5, charges the hold} 880 965 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 920 0 0 {name=C3 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 890 0 1 {name=l31 lab=pk}
C {lab_pin.sym} 1360 950 0 1 {name=l32 lab=vssa}
T {0.1 pF hold, halves the hold pole inside the fast loop} 1300 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 920 0 0 {name=M7 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 890 0 1 {name=l33 lab=pk}
C {lab_pin.sym} 1760 920 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 1800 950 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 1800 920 0 1 {name=l36 lab=vssa}
T {discharge near 0.9 uA} 1720 965 0 0 0.2 0.2 {}
C {capa.sym} 2200 920 0 0 {name=C4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 890 0 1 {name=l37 lab=cs}
C {lab_pin.sym} 2200 950 0 1 {name=l38 lab=vssa}
T {wire estimate} 2140 965 0 0 0.2 0.2 {}
C {capa.sym} 100 1180 0 0 {name=C5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1150 0 1 {name=l39 lab=pk}
C {lab_pin.sym} 100 1210 0 1 {name=l40 lab=vssa}
T {wire estimate} 40 1225 0 0 0.2 0.2 {}
T {Threshold replica} 0 1490 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1640 0 0 {name=M8 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1670 0 1 {name=l41 lab=csr}
C {lab_pin.sym} 80 1640 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 120 1610 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 120 1640 0 1 {name=l44 lab=vdda}
T {same tail as M4} 40 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1640 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1670 0 1 {name=l45 lab=vssa}
C {lab_pin.sym} 500 1640 0 0 {name=l46 lab=vref}
C {lab_pin.sym} 540 1610 0 1 {name=l47 lab=csr}
C {lab_pin.sym} 540 1640 0 1 {name=l48 lab=vdda}
T {same as M5} 460 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1640 0 0 {name=M10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1670 0 1 {name=l49 lab=pkr}
C {lab_pin.sym} 920 1640 0 0 {name=l50 lab=pkr}
C {lab_pin.sym} 960 1610 0 1 {name=l51 lab=csr}
C {lab_pin.sym} 960 1640 0 1 {name=l52 lab=vdda}
T {same as M6} 880 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 1640 0 0 {name=C6 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1360 1610 0 1 {name=l53 lab=pkr}
C {lab_pin.sym} 1360 1670 0 1 {name=l54 lab=vssa}
T {same as C3} 1300 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1640 0 0 {name=M11 l=8u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1610 0 1 {name=l55 lab=pkr}
C {lab_pin.sym} 1760 1640 0 0 {name=l56 lab=ibias}
C {lab_pin.sym} 1800 1670 0 1 {name=l57 lab=vssa}
C {lab_pin.sym} 1800 1640 0 1 {name=l58 lab=vssa}
T {1.4 x M7 cancels the rectifier loss over temperature} 1720 1685 0 0 0.2 0.2 {}
C {capa.sym} 2200 1640 0 0 {name=C7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 1610 0 1 {name=l59 lab=csr}
C {lab_pin.sym} 2200 1670 0 1 {name=l60 lab=vssa}
T {wire estimate} 2140 1685 0 0 0.2 0.2 {}
C {capa.sym} 100 1900 0 0 {name=C8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1870 0 1 {name=l61 lab=pkr}
C {lab_pin.sym} 100 1930 0 1 {name=l62 lab=vssa}
T {wire estimate} 40 1945 0 0 0.2 0.2 {}
T {Gain stage} 0 2210 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2360 0 0 {name=M12 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2390 0 1 {name=l63 lab=cs3}
C {lab_pin.sym} 80 2360 0 0 {name=l64 lab=vbp}
C {lab_pin.sym} 120 2330 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 120 2360 0 1 {name=l66 lab=vdda}
T {10 uA tail} 40 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2360 0 0 {name=M13 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2390 0 1 {name=l67 lab=ga}
C {lab_pin.sym} 500 2360 0 0 {name=l68 lab=pk}
C {lab_pin.sym} 540 2330 0 1 {name=l69 lab=cs3}
C {lab_pin.sym} 540 2360 0 1 {name=l70 lab=cs3}
T {weak inversion, a quarter of the gate load on the hold} 460 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2360 0 0 {name=M14 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2390 0 1 {name=l71 lab=gb}
C {lab_pin.sym} 920 2360 0 0 {name=l72 lab=pkr}
C {lab_pin.sym} 960 2330 0 1 {name=l73 lab=cs3}
C {lab_pin.sym} 960 2360 0 1 {name=l74 lab=cs3}
T {same as M13} 880 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 2360 0 0 {name=R2 w=0.5e-6 l=115.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 2330 0 1 {name=l75 lab=ga}
C {lab_pin.sym} 1360 2390 0 1 {name=l76 lab=vssa}
T {60 kOhm, 0.3 V output common mode} 1300 2405 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1780 2360 0 0 {name=R3 w=0.5e-6 l=115.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1780 2330 0 1 {name=l77 lab=gb}
C {lab_pin.sym} 1780 2390 0 1 {name=l78 lab=vssa}
T {same as R2} 1720 2405 0 0 0.2 0.2 {}
C {capa.sym} 2200 2360 0 0 {name=C9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 2330 0 1 {name=l79 lab=cs3}
C {lab_pin.sym} 2200 2390 0 1 {name=l80 lab=vssa}
T {wire estimate} 2140 2405 0 0 0.2 0.2 {}
C {capa.sym} 100 2620 0 0 {name=C10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 2590 0 1 {name=l81 lab=ga}
C {lab_pin.sym} 100 2650 0 1 {name=l82 lab=vssa}
T {wire estimate} 40 2665 0 0 0.2 0.2 {}
C {capa.sym} 520 2620 0 0 {name=C11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 2590 0 1 {name=l83 lab=gb}
C {lab_pin.sym} 520 2650 0 1 {name=l84 lab=vssa}
T {wire estimate} 460 2665 0 0 0.2 0.2 {}
T {Transconductor and output} 0 2930 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3080 0 0 {name=M15 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3110 0 1 {name=l85 lab=ct}
C {lab_pin.sym} 80 3080 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 120 3050 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 120 3080 0 1 {name=l88 lab=vdda}
T {10 uA tail sets the Iload ceiling} 40 3125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3080 0 0 {name=M16 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3110 0 1 {name=l89 lab=nd}
C {lab_pin.sym} 500 3080 0 0 {name=l90 lab=ga}
C {lab_pin.sym} 540 3050 0 1 {name=l91 lab=s16}
C {lab_pin.sym} 540 3080 0 1 {name=l92 lab=s16}
T {weak inversion, body at its own source} 460 3125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3080 0 0 {name=M17 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3110 0 1 {name=l93 lab=vssa}
C {lab_pin.sym} 920 3080 0 0 {name=l94 lab=gb}
C {lab_pin.sym} 960 3050 0 1 {name=l95 lab=s17}
C {lab_pin.sym} 960 3080 0 1 {name=l96 lab=s17}
T {same as M16} 880 3125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 3080 0 0 {name=M18 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 3050 0 1 {name=l97 lab=nd}
C {lab_pin.sym} 1340 3080 0 0 {name=l98 lab=nd}
C {lab_pin.sym} 1380 3110 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 1380 3080 0 1 {name=l100 lab=vssa}
T {1:1 nMOS mirror} 1300 3125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 3080 0 0 {name=M19 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 3050 0 1 {name=l101 lab=od}
C {lab_pin.sym} 1760 3080 0 0 {name=l102 lab=nd}
C {lab_pin.sym} 1800 3110 0 1 {name=l103 lab=vssa}
C {lab_pin.sym} 1800 3080 0 1 {name=l104 lab=vssa}
T {same as M18} 1720 3125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 3080 0 0 {name=M20 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3110 0 1 {name=l105 lab=od}
C {lab_pin.sym} 2180 3080 0 0 {name=l106 lab=od}
C {lab_pin.sym} 2220 3050 0 1 {name=l107 lab=vdda}
C {lab_pin.sym} 2220 3080 0 1 {name=l108 lab=vdda}
T {output mirror unit} 2140 3125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3340 0 0 {name=M21 l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3370 0 1 {name=l109 lab=iload}
C {lab_pin.sym} 80 3340 0 0 {name=l110 lab=od}
C {lab_pin.sym} 120 3310 0 1 {name=l111 lab=vdda}
C {lab_pin.sym} 120 3340 0 1 {name=l112 lab=vdda}
T {10 units, halves the ceiling and the fast loop's gain} 40 3385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3340 0 0 {name=M22 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3370 0 1 {name=l113 lab=od}
C {lab_pin.sym} 500 3340 0 0 {name=l114 lab=vbp}
C {lab_pin.sym} 540 3310 0 1 {name=l115 lab=vdda}
C {lab_pin.sym} 540 3340 0 1 {name=l116 lab=vdda}
T {about 0.5 uA dead zone, zero Iload at zero amplitude} 460 3385 0 0 0.2 0.2 {}
C {capa.sym} 940 3340 0 0 {name=C12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 940 3310 0 1 {name=l117 lab=ct}
C {lab_pin.sym} 940 3370 0 1 {name=l118 lab=vssa}
T {wire estimate} 880 3385 0 0 0.2 0.2 {}
C {capa.sym} 1360 3340 0 0 {name=C13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1360 3310 0 1 {name=l119 lab=nd}
C {lab_pin.sym} 1360 3370 0 1 {name=l120 lab=vssa}
T {wire estimate} 1300 3385 0 0 0.2 0.2 {}
C {capa.sym} 1780 3340 0 0 {name=C14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1780 3310 0 1 {name=l121 lab=od}
C {lab_pin.sym} 1780 3370 0 1 {name=l122 lab=vssa}
T {wire estimate} 1720 3385 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 3340 0 0 {name=R16 w=0.5e-6 l=6.7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 3310 0 1 {name=l123 lab=s16}
C {lab_pin.sym} 2200 3370 0 1 {name=l124 lab=ct}
T {3.5 kOhm degeneration flattens the Iload slope} 2140 3385 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 3600 0 0 {name=R17 w=0.5e-6 l=6.7e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 3570 0 1 {name=l125 lab=s17}
C {lab_pin.sym} 100 3630 0 1 {name=l126 lab=ct}
T {same as R16} 40 3645 0 0 0.2 0.2 {}
