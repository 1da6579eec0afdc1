v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dickson charge pump} -1400 -400 0 0 0.5 0.5 {}
C {iopin.sym} -1400 -250 0 0 {name=p1 lab=vddp}
C {iopin.sym} -1400 -210 0 0 {name=p2 lab=vssp}
C {ipin.sym} -1400 -170 0 0 {name=p3 lab=clk}
C {iopin.sym} -1400 -130 0 0 {name=p4 lab=iload}
C {opin.sym} -1400 -90 0 0 {name=p5 lab=vp}
C {iopin.sym} -1400 -50 0 0 {name=p6 lab=vssa}
T {Phase drivers} -1400 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 120 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 150 0 1 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -1280 90 0 1 {name=l2 sig_type=std_logic lab=vddp}
C {lab_pin.sym} -1280 120 0 1 {name=l3 sig_type=std_logic lab=vddp}
C {lab_pin.sym} -1320 120 0 0 {name=l4 sig_type=std_logic lab=clk}
T {small load on the clk pin} -1210 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 210 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 180 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -1280 240 0 1 {name=l6 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -1280 210 0 1 {name=l7 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -1320 210 0 0 {name=l8 sig_type=std_logic lab=clk}
T {half the pMOS width for equal edges} -1210 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 340 0 0 {name=M13 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 370 0 1 {name=l9 sig_type=std_logic lab=pre2}
C {lab_pin.sym} -1280 310 0 1 {name=l10 sig_type=std_logic lab=vddp}
C {lab_pin.sym} -1280 340 0 1 {name=l11 sig_type=std_logic lab=vddp}
C {lab_pin.sym} -1320 340 0 0 {name=l12 sig_type=std_logic lab=clkb}
T {taper of 4} -1210 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 430 0 0 {name=M12 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 400 0 1 {name=l13 sig_type=std_logic lab=pre2}
C {lab_pin.sym} -1280 460 0 1 {name=l14 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -1280 430 0 1 {name=l15 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -1320 430 0 0 {name=l16 sig_type=std_logic lab=clkb}
T {half the pMOS width for equal edges} -1210 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 560 0 0 {name=M15 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 590 0 1 {name=l17 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -1280 530 0 1 {name=l18 sig_type=std_logic lab=vddp}
C {lab_pin.sym} -1280 560 0 1 {name=l19 sig_type=std_logic lab=vddp}
C {lab_pin.sym} -1320 560 0 0 {name=l20 sig_type=std_logic lab=pre2}
T {drives three 0.6 pF flying caps} -1210 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 650 0 0 {name=M14 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 620 0 1 {name=l21 sig_type=std_logic lab=phi2}
C {lab_pin.sym} -1280 680 0 1 {name=l22 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -1280 650 0 1 {name=l23 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -1320 650 0 0 {name=l24 sig_type=std_logic lab=pre2}
T {half the pMOS width for equal edges} -1210 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 780 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 810 0 1 {name=l25 sig_type=std_logic lab=pre1a}
C {lab_pin.sym} -1280 750 0 1 {name=l26 sig_type=std_logic lab=vddp}
C {lab_pin.sym} -1280 780 0 1 {name=l27 sig_type=std_logic lab=vddp}
C {lab_pin.sym} -1320 780 0 0 {name=l28 sig_type=std_logic lab=clkb}
T {as M10, M11, so phi1 trails phi2 by one small stage} -1210 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 870 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 840 0 1 {name=l29 sig_type=std_logic lab=pre1a}
C {lab_pin.sym} -1280 900 0 1 {name=l30 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -1280 870 0 1 {name=l31 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -1320 870 0 0 {name=l32 sig_type=std_logic lab=clkb}
T {half the pMOS width for equal edges} -1210 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 1000 0 0 {name=M19 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 1030 0 1 {name=l33 sig_type=std_logic lab=pre1b}
C {lab_pin.sym} -1280 970 0 1 {name=l34 sig_type=std_logic lab=vddp}
C {lab_pin.sym} -1280 1000 0 1 {name=l35 sig_type=std_logic lab=vddp}
C {lab_pin.sym} -1320 1000 0 0 {name=l36 sig_type=std_logic lab=pre1a}
T {taper of 4} -1210 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 1090 0 0 {name=M18 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 1060 0 1 {name=l37 sig_type=std_logic lab=pre1b}
C {lab_pin.sym} -1280 1120 0 1 {name=l38 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -1280 1090 0 1 {name=l39 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -1320 1090 0 0 {name=l40 sig_type=std_logic lab=pre1a}
T {half the pMOS width for equal edges} -1210 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 1220 0 0 {name=M21 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 1250 0 1 {name=l41 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -1280 1190 0 1 {name=l42 sig_type=std_logic lab=vddp}
C {lab_pin.sym} -1280 1220 0 1 {name=l43 sig_type=std_logic lab=vddp}
C {lab_pin.sym} -1320 1220 0 0 {name=l44 sig_type=std_logic lab=pre1b}
T {drives three 0.6 pF flying caps} -1210 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 1310 0 0 {name=M20 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 1280 0 1 {name=l45 sig_type=std_logic lab=phi1}
C {lab_pin.sym} -1280 1340 0 1 {name=l46 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -1280 1310 0 1 {name=l47 sig_type=std_logic lab=vssp}
C {lab_pin.sym} -1320 1310 0 0 {name=l48 sig_type=std_logic lab=pre1b}
T {half the pMOS width for equal edges} -1210 1300 0 0 0.2 0.2 {}
T {Cross-coupled stages, nMOS in isolated p-wells} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -250 -250 0 0 {name=M1a l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -220 0 1 {name=l49 sig_type=std_logic lab=f1a}
C {lab_pin.sym} -230 -280 0 1 {name=l50 sig_type=std_logic lab=n1}
C {lab_pin.sym} -230 -250 0 1 {name=l51 sig_type=std_logic lab=n1}
C {lab_pin.sym} -270 -250 0 0 {name=l52 sig_type=std_logic lab=f1b}
T {passes charge to the stage output at 0.95 V gate drive (ss, 1.08 V)} -160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -250 -130 0 0 {name=M1b l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -100 0 1 {name=l53 sig_type=std_logic lab=f1b}
C {lab_pin.sym} -230 -160 0 1 {name=l54 sig_type=std_logic lab=n1}
C {lab_pin.sym} -230 -130 0 1 {name=l55 sig_type=std_logic lab=n1}
C {lab_pin.sym} -270 -130 0 0 {name=l56 sig_type=std_logic lab=f1a}
T {as M1a} -160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 -10 0 0 {name=M1c l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -40 0 1 {name=l57 sig_type=std_logic lab=f1a}
C {lab_pin.sym} -230 20 0 1 {name=l58 sig_type=std_logic lab=vddp}
C {lab_pin.sym} -230 -10 0 1 {name=l59 sig_type=std_logic lab=vddp}
C {lab_pin.sym} -270 -10 0 0 {name=l60 sig_type=std_logic lab=f1b}
T {refills the flying cap from the stage input, half the pMOS width} -160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 110 0 0 {name=M1d l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -230 80 0 1 {name=l61 sig_type=std_logic lab=f1b}
C {lab_pin.sym} -230 140 0 1 {name=l62 sig_type=std_logic lab=vddp}
C {lab_pin.sym} -230 110 0 1 {name=l63 sig_type=std_logic lab=vddp}
C {lab_pin.sym} -270 110 0 0 {name=l64 sig_type=std_logic lab=f1a}
T {as M1c} -160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/dantenna.sym} -250 230 0 0 {name=D1 model=dantenna l=7.5u w=6.9u spiceprefix=X}
C {lab_pin.sym} -250 200 0 1 {name=l200 sig_type=std_logic lab=n1}
C {lab_pin.sym} -250 260 0 1 {name=l201 sig_type=std_logic lab=vddp}
T {isolated p-well of M1c, M1d (7.5 by 6.9 um) to its ring at the stage output} -160 220 0 0 0.2 0.2 {}
C {sg13g2_pr/dpantenna.sym} -250 340 0 0 {name=D4 model=dpantenna l=9.6u w=9.0u spiceprefix=X}
C {lab_pin.sym} -250 310 0 1 {name=l202 sig_type=std_logic lab=n1}
C {lab_pin.sym} -250 370 0 1 {name=l203 sig_type=std_logic lab=vssp}
T {ring to substrate over the isolbox outline (9.6 by 9.0 um)} -160 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -250 450 0 0 {name=C1a model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -250 420 0 1 {name=l65 sig_type=std_logic lab=f1a}
C {lab_pin.sym} -250 480 0 1 {name=l66 sig_type=std_logic lab=phi1}
T {0.6 pF, core Rout near 17 kOhm} -160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -250 560 0 0 {name=C1b model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -250 530 0 1 {name=l67 sig_type=std_logic lab=f1b}
C {lab_pin.sym} -250 590 0 1 {name=l68 sig_type=std_logic lab=phi2}
T {as C1a} -160 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -250 0 0 {name=M2a l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -220 0 1 {name=l69 sig_type=std_logic lab=f2a}
C {lab_pin.sym} 670 -280 0 1 {name=l70 sig_type=std_logic lab=n2}
C {lab_pin.sym} 670 -250 0 1 {name=l71 sig_type=std_logic lab=n2}
C {lab_pin.sym} 630 -250 0 0 {name=l72 sig_type=std_logic lab=f2b}
T {passes charge to the stage output at 0.95 V gate drive (ss, 1.08 V)} 740 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -130 0 0 {name=M2b l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -100 0 1 {name=l73 sig_type=std_logic lab=f2b}
C {lab_pin.sym} 670 -160 0 1 {name=l74 sig_type=std_logic lab=n2}
C {lab_pin.sym} 670 -130 0 1 {name=l75 sig_type=std_logic lab=n2}
C {lab_pin.sym} 630 -130 0 0 {name=l76 sig_type=std_logic lab=f2a}
T {as M2a} 740 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 -10 0 0 {name=M2c l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -40 0 1 {name=l77 sig_type=std_logic lab=f2a}
C {lab_pin.sym} 670 20 0 1 {name=l78 sig_type=std_logic lab=n1}
C {lab_pin.sym} 670 -10 0 1 {name=l79 sig_type=std_logic lab=n1}
C {lab_pin.sym} 630 -10 0 0 {name=l80 sig_type=std_logic lab=f2b}
T {refills the flying cap from the stage input, half the pMOS width} 740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 110 0 0 {name=M2d l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 80 0 1 {name=l81 sig_type=std_logic lab=f2b}
C {lab_pin.sym} 670 140 0 1 {name=l82 sig_type=std_logic lab=n1}
C {lab_pin.sym} 670 110 0 1 {name=l83 sig_type=std_logic lab=n1}
C {lab_pin.sym} 630 110 0 0 {name=l84 sig_type=std_logic lab=f2a}
T {as M2c} 740 100 0 0 0.2 0.2 {}
C {sg13g2_pr/dantenna.sym} 650 230 0 0 {name=D2 model=dantenna l=7.5u w=6.9u spiceprefix=X}
C {lab_pin.sym} 650 200 0 1 {name=l204 sig_type=std_logic lab=n2}
C {lab_pin.sym} 650 260 0 1 {name=l205 sig_type=std_logic lab=n1}
T {isolated p-well of M2c, M2d (7.5 by 6.9 um) to its ring at the stage output} 740 220 0 0 0.2 0.2 {}
C {sg13g2_pr/dpantenna.sym} 650 340 0 0 {name=D5 model=dpantenna l=9.6u w=9.0u spiceprefix=X}
C {lab_pin.sym} 650 310 0 1 {name=l206 sig_type=std_logic lab=n2}
C {lab_pin.sym} 650 370 0 1 {name=l207 sig_type=std_logic lab=vssp}
T {ring to substrate over the isolbox outline (9.6 by 9.0 um)} 740 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 450 0 0 {name=C2a model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 420 0 1 {name=l85 sig_type=std_logic lab=f2a}
C {lab_pin.sym} 650 480 0 1 {name=l86 sig_type=std_logic lab=phi1}
T {0.6 pF, core Rout near 17 kOhm} 740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 650 560 0 0 {name=C2b model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 650 530 0 1 {name=l87 sig_type=std_logic lab=f2b}
C {lab_pin.sym} 650 590 0 1 {name=l88 sig_type=std_logic lab=phi2}
T {as C2a} 740 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -250 0 0 {name=M3a l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 -220 0 1 {name=l89 sig_type=std_logic lab=f3a}
C {lab_pin.sym} 1570 -280 0 1 {name=l90 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1570 -250 0 1 {name=l91 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1530 -250 0 0 {name=l92 sig_type=std_logic lab=f3b}
T {passes charge to the stage output at 0.95 V gate drive (ss, 1.08 V)} 1640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -130 0 0 {name=M3b l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 -100 0 1 {name=l93 sig_type=std_logic lab=f3b}
C {lab_pin.sym} 1570 -160 0 1 {name=l94 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1570 -130 0 1 {name=l95 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1530 -130 0 0 {name=l96 sig_type=std_logic lab=f3a}
T {as M3a} 1640 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 -10 0 0 {name=M3c l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -40 0 1 {name=l97 sig_type=std_logic lab=f3a}
C {lab_pin.sym} 1570 20 0 1 {name=l98 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1570 -10 0 1 {name=l99 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1530 -10 0 0 {name=l100 sig_type=std_logic lab=f3b}
T {refills the flying cap from the stage input, half the pMOS width} 1640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 110 0 0 {name=M3d l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 80 0 1 {name=l101 sig_type=std_logic lab=f3b}
C {lab_pin.sym} 1570 140 0 1 {name=l102 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1570 110 0 1 {name=l103 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1530 110 0 0 {name=l104 sig_type=std_logic lab=f3a}
T {as M3c} 1640 100 0 0 0.2 0.2 {}
C {sg13g2_pr/dantenna.sym} 1550 230 0 0 {name=D3 model=dantenna l=7.5u w=6.9u spiceprefix=X}
C {lab_pin.sym} 1550 200 0 1 {name=l208 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1550 260 0 1 {name=l209 sig_type=std_logic lab=n2}
T {isolated p-well of M3c, M3d (7.5 by 6.9 um) to its ring at the stage output} 1640 220 0 0 0.2 0.2 {}
C {sg13g2_pr/dpantenna.sym} 1550 340 0 0 {name=D6 model=dpantenna l=9.6u w=9.0u spiceprefix=X}
C {lab_pin.sym} 1550 310 0 1 {name=l210 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1550 370 0 1 {name=l211 sig_type=std_logic lab=vssp}
T {ring to substrate over the isolbox outline (9.6 by 9.0 um)} 1640 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 450 0 0 {name=C3a model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1550 420 0 1 {name=l105 sig_type=std_logic lab=f3a}
C {lab_pin.sym} 1550 480 0 1 {name=l106 sig_type=std_logic lab=phi1}
T {0.6 pF, core Rout near 17 kOhm} 1640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 560 0 0 {name=C3b model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1550 530 0 1 {name=l107 sig_type=std_logic lab=f3b}
C {lab_pin.sym} 1550 590 0 1 {name=l108 sig_type=std_logic lab=phi2}
T {as C3a} 1640 550 0 0 0.2 0.2 {}
T {Output} 2500 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -250 0 0 {name=C4 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -280 0 1 {name=l109 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2500 -220 0 1 {name=l110 sig_type=std_logic lab=vssp}
T {0.94 pF reservoir on n3} 2590 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -250 0 0 {name=C7 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -280 0 1 {name=l111 sig_type=std_logic lab=n1}
C {lab_pin.sym} 3400 -220 0 1 {name=l112 sig_type=std_logic lab=vssp}
T {0.29 pF, steadies n1 (gate of M7)} 3490 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 -120 0 0 {name=C8 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -150 0 1 {name=l113 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3400 -90 0 1 {name=l114 sig_type=std_logic lab=vssp}
T {0.29 pF reservoir on n2} 3490 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3400 10 0 0 {name=R2 w=0.5e-6 l=338e-6 model=rhigh body=vssp spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 -20 0 1 {name=l212 sig_type=std_logic lab=n1}
T {1 MOhm, holds n1 to n3 at vddp while the clock is stopped} 3490 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 3400 40 0 1 {name=l213 sig_type=std_logic lab=vddp}
C {sg13g2_pr/rhigh.sym} 3400 140 0 0 {name=R3 w=0.5e-6 l=338e-6 model=rhigh body=vssp spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 110 0 1 {name=l214 sig_type=std_logic lab=n2}
T {as R2} 3490 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 3400 170 0 1 {name=l215 sig_type=std_logic lab=n1}
C {sg13g2_pr/rhigh.sym} 3400 270 0 0 {name=R4 w=0.5e-6 l=338e-6 model=rhigh body=vssp spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3400 240 0 1 {name=l216 sig_type=std_logic lab=n3}
T {as R2} 3490 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 3400 300 0 1 {name=l217 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 2500 -120 0 0 {name=R1 w=0.5e-6 l=150e-6 model=rppd body=vssp spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -150 0 1 {name=l115 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2500 -90 0 1 {name=l116 sig_type=std_logic lab=vp}
T {78 kOhm, sets Rout near 95 kOhm and filters the clock ripple} 2590 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 10 0 0 {name=C5 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -20 0 1 {name=l117 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2500 40 0 1 {name=l118 sig_type=std_logic lab=vssa}
T {C_vp 15 pF, integrates the net pump current} 2590 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 140 0 0 {name=C6 model=cap_cmim w=160e-6 l=160e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 110 0 1 {name=l119 sig_type=std_logic lab=vddp}
C {lab_pin.sym} 2500 170 0 1 {name=l120 sig_type=std_logic lab=vssp}
T {38 pF supply decoupling, halves the supply ringing of 20 pF} 2590 130 0 0 0.2 0.2 {}
T {Load sink} 2500 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 440 0 0 {name=M4 l=4u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 410 0 1 {name=l121 sig_type=std_logic lab=iload}
C {lab_pin.sym} 2520 470 0 1 {name=l122 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2520 440 0 1 {name=l123 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2480 440 0 0 {name=l124 sig_type=std_logic lab=iload}
T {receives iload, L 4 um for the mirror ratio, 0.31 to 0.47 V at the pin} 2590 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 560 0 0 {name=M5 l=4u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 530 0 1 {name=l125 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2520 590 0 1 {name=l126 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2520 560 0 1 {name=l127 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2480 560 0 0 {name=l128 sig_type=std_logic lab=iload}
T {mirrors M4 at 1:1} 2590 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 680 0 0 {name=M6 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 650 0 1 {name=l129 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2520 710 0 1 {name=l130 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2520 680 0 1 {name=l131 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2480 680 0 0 {name=l132 sig_type=std_logic lab=vddp}
T {cascode at vddp, holds s2 near 0.25 V at ss and below vddp} 2590 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 800 0 0 {name=M7 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 770 0 1 {name=l133 sig_type=std_logic lab=vp}
C {lab_pin.sym} 2520 830 0 1 {name=l134 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2520 800 0 1 {name=l135 sig_type=std_logic lab=vssp}
C {lab_pin.sym} 2480 800 0 0 {name=l136 sig_type=std_logic lab=n1}
T {gate from n1 keeps its Vds near 3 V at Vunl 4.7 V} 2590 790 0 0 0.2 0.2 {}
T {Wire estimates} -250 800 0 0 0.3 0.3 {}
C {devices/capa.sym} -250 900 0 0 {name=CW1 m=1 value=5f}
C {lab_pin.sym} -250 870 0 1 {name=l137 sig_type=std_logic lab=f1a}
C {lab_pin.sym} -250 930 0 1 {name=l138 sig_type=std_logic lab=vssp}
T {wire estimate} -230 890 0 0 0.15 0.15 {}
C {devices/capa.sym} -100 900 0 0 {name=CW2 m=1 value=5f}
C {lab_pin.sym} -100 870 0 1 {name=l139 sig_type=std_logic lab=f1b}
C {lab_pin.sym} -100 930 0 1 {name=l140 sig_type=std_logic lab=vssp}
T {wire estimate} -80 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 50 900 0 0 {name=CW3 m=1 value=5f}
C {lab_pin.sym} 50 870 0 1 {name=l141 sig_type=std_logic lab=f2a}
C {lab_pin.sym} 50 930 0 1 {name=l142 sig_type=std_logic lab=vssp}
T {wire estimate} 70 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 900 0 0 {name=CW4 m=1 value=5f}
C {lab_pin.sym} 200 870 0 1 {name=l143 sig_type=std_logic lab=f2b}
C {lab_pin.sym} 200 930 0 1 {name=l144 sig_type=std_logic lab=vssp}
T {wire estimate} 220 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 350 900 0 0 {name=CW5 m=1 value=5f}
C {lab_pin.sym} 350 870 0 1 {name=l145 sig_type=std_logic lab=f3a}
C {lab_pin.sym} 350 930 0 1 {name=l146 sig_type=std_logic lab=vssp}
T {wire estimate} 370 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 900 0 0 {name=CW6 m=1 value=5f}
C {lab_pin.sym} 500 870 0 1 {name=l147 sig_type=std_logic lab=f3b}
C {lab_pin.sym} 500 930 0 1 {name=l148 sig_type=std_logic lab=vssp}
T {wire estimate} 520 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 650 900 0 0 {name=CW7 m=1 value=20f}
C {lab_pin.sym} 650 870 0 1 {name=l149 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 650 930 0 1 {name=l150 sig_type=std_logic lab=vssp}
T {wire estimate} 670 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 900 0 0 {name=CW8 m=1 value=20f}
C {lab_pin.sym} 800 870 0 1 {name=l151 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 800 930 0 1 {name=l152 sig_type=std_logic lab=vssp}
T {wire estimate} 820 890 0 0 0.15 0.15 {}
C {devices/capa.sym} 950 900 0 0 {name=CW9 m=1 value=5f}
C {lab_pin.sym} 950 870 0 1 {name=l153 sig_type=std_logic lab=n1}
C {lab_pin.sym} 950 930 0 1 {name=l154 sig_type=std_logic lab=vssp}
T {wire estimate} 970 890 0 0 0.15 0.15 {}
C {devices/capa.sym} -250 1050 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} -250 1020 0 1 {name=l155 sig_type=std_logic lab=n2}
C {lab_pin.sym} -250 1080 0 1 {name=l156 sig_type=std_logic lab=vssp}
T {wire estimate} -230 1040 0 0 0.15 0.15 {}
C {devices/capa.sym} -100 1050 0 0 {name=CW11 m=1 value=5f}
C {lab_pin.sym} -100 1020 0 1 {name=l157 sig_type=std_logic lab=n3}
C {lab_pin.sym} -100 1080 0 1 {name=l158 sig_type=std_logic lab=vssp}
T {wire estimate} -80 1040 0 0 0.15 0.15 {}
C {devices/capa.sym} 50 1050 0 0 {name=CW12 m=1 value=2f}
C {lab_pin.sym} 50 1020 0 1 {name=l159 sig_type=std_logic lab=s1}
C {lab_pin.sym} 50 1080 0 1 {name=l160 sig_type=std_logic lab=vssp}
T {wire estimate} 70 1040 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1050 0 0 {name=CW13 m=1 value=2f}
C {lab_pin.sym} 200 1020 0 1 {name=l161 sig_type=std_logic lab=s2}
C {lab_pin.sym} 200 1080 0 1 {name=l162 sig_type=std_logic lab=vssp}
T {wire estimate} 220 1040 0 0 0.15 0.15 {}
C {devices/capa.sym} 350 1050 0 0 {name=CW14 m=1 value=5f}
C {lab_pin.sym} 350 1020 0 1 {name=l163 sig_type=std_logic lab=iload}
C {lab_pin.sym} 350 1080 0 1 {name=l164 sig_type=std_logic lab=vssp}
T {wire estimate} 370 1040 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 1050 0 0 {name=CW15 m=1 value=2f}
C {lab_pin.sym} 500 1020 0 1 {name=l165 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 500 1080 0 1 {name=l166 sig_type=std_logic lab=vssp}
T {wire estimate} 520 1040 0 0 0.15 0.15 {}
C {devices/capa.sym} 650 1050 0 0 {name=CW16 m=1 value=2f}
C {lab_pin.sym} 650 1020 0 1 {name=l167 sig_type=std_logic lab=pre2}
C {lab_pin.sym} 650 1080 0 1 {name=l168 sig_type=std_logic lab=vssp}
T {wire estimate} 670 1040 0 0 0.15 0.15 {}
C {devices/capa.sym} 800 1050 0 0 {name=CW17 m=1 value=2f}
C {lab_pin.sym} 800 1020 0 1 {name=l169 sig_type=std_logic lab=pre1a}
C {lab_pin.sym} 800 1080 0 1 {name=l170 sig_type=std_logic lab=vssp}
T {wire estimate} 820 1040 0 0 0.15 0.15 {}
C {devices/capa.sym} 950 1050 0 0 {name=CW18 m=1 value=2f}
C {lab_pin.sym} 950 1020 0 1 {name=l171 sig_type=std_logic lab=pre1b}
C {lab_pin.sym} 950 1080 0 1 {name=l172 sig_type=std_logic lab=vssp}
T {wire estimate} 970 1040 0 0 0.15 0.15 {}
