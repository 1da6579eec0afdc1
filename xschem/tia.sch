v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=vdda}
C {iopin.sym} -300 140 0 0 {name=p2 lab=vssa}
C {ipin.sym} -300 180 0 0 {name=p3 lab=res_sense}
C {opin.sym} -300 220 0 0 {name=p4 lab=res_drive}
C {ipin.sym} -300 260 0 0 {name=p5 lab=trim2}
C {ipin.sym} -300 300 0 0 {name=p6 lab=trim1}
C {ipin.sym} -300 340 0 0 {name=p7 lab=trim0}
C {ipin.sym} -300 380 0 0 {name=p8 lab=ibias}
T {Sustaining transimpedance amplifier} -300 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MBIAS l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 80 100 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 120 130 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} 120 100 0 0 {name=l12 lab=vssa}
T {10 uA input diode, 5 uA/um} 30 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=MPREF l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 340 100 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 380 130 0 0 {name=l15 lab=vssa}
C {lab_pin.sym} 380 100 0 0 {name=l16 lab=vssa}
T {10 uA into the pMOS reference} 290 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=MPBIAS l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 600 100 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 640 70 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 640 100 0 0 {name=l20 lab=vdda}
T {pMOS reference, 2.5 uA/um} 550 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=MPREFH l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l21 lab=pbias_hi}
C {lab_pin.sym} 860 100 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 900 130 0 0 {name=l23 lab=vssa}
C {lab_pin.sym} 900 100 0 0 {name=l24 lab=vssa}
T {20 uA for the CS1 load reference} 810 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 100 0 0 {name=MPBIASH l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 130 0 0 {name=l25 lab=pbias_hi}
C {lab_pin.sym} 1120 100 0 0 {name=l26 lab=pbias_hi}
C {lab_pin.sym} 1160 70 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 1160 100 0 0 {name=l28 lab=vdda}
T {short L to match the CS1 load} 1070 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=CBN model=cap_cmim w=25.62e-6 l=25.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l29 lab=ibias}
C {lab_pin.sym} 1400 130 0 0 {name=l30 lab=vssa}
T {bias bypass, keeps signal off ibias} 1330 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 100 0 0 {name=CBP model=cap_cmim w=25.62e-6 l=25.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 70 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 1660 130 0 0 {name=l32 lab=vdda}
T {bias bypass} 1590 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 100 0 0 {name=CBPH model=cap_cmim w=25.62e-6 l=25.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l33 lab=pbias_hi}
C {lab_pin.sym} 1920 130 0 0 {name=l34 lab=vdda}
T {bias bypass, CS1 load gate} 1850 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=MIN l=0.13u w=1.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 350 0 0 {name=l35 lab=res_sense}
C {lab_pin.sym} 80 320 0 0 {name=l36 lab=fvf_gate}
C {lab_pin.sym} 120 290 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 120 320 0 0 {name=l38 lab=vdda}
T {input device, 22 uA, narrow for Vsg above the follower} 30 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 320 0 0 {name=MFVC l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 0 {name=l39 lab=fvf_gate}
C {lab_pin.sym} 340 320 0 0 {name=l40 lab=fvf_bias}
C {lab_pin.sym} 380 290 0 0 {name=l41 lab=res_sense}
C {lab_pin.sym} 380 320 0 0 {name=l42 lab=vdda}
T {follower, weak inversion for gm} 290 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 320 0 0 {name=MFVS l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l43 lab=fvf_gate}
C {lab_pin.sym} 600 320 0 0 {name=l44 lab=ibias}
C {lab_pin.sym} 640 350 0 0 {name=l45 lab=vssa}
C {lab_pin.sym} 640 320 0 0 {name=l46 lab=vssa}
T {20 uA follower sink} 550 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 320 0 0 {name=MREPD l=0.5u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 350 0 0 {name=l47 lab=fvf_rep}
C {lab_pin.sym} 860 320 0 0 {name=l48 lab=fvf_rep}
C {lab_pin.sym} 900 290 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 900 320 0 0 {name=l50 lab=vdda}
T {sets res_sense near vdda-0.35 V} 810 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 320 0 0 {name=MREPC l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 350 0 0 {name=l51 lab=fvf_bias}
C {lab_pin.sym} 1120 320 0 0 {name=l52 lab=fvf_bias}
C {lab_pin.sym} 1160 290 0 0 {name=l53 lab=fvf_rep}
C {lab_pin.sym} 1160 320 0 0 {name=l54 lab=vdda}
T {replica of MFVC} 1070 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 320 0 0 {name=RREP w=0.5e-6 l=38.33e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 290 0 0 {name=l55 lab=fvf_bias}
C {lab_pin.sym} 1400 350 0 0 {name=l56 lab=vssa}
T {replica current, about 10 uA} 1330 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 320 0 0 {name=CBF model=cap_cmim w=25.62e-6 l=25.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 290 0 0 {name=l57 lab=fvf_bias}
C {lab_pin.sym} 1660 350 0 0 {name=l58 lab=vdda}
T {bias bypass} 1590 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 320 0 0 {name=MMIR l=0.13u w=5.33u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 350 0 0 {name=l59 lab=mirror_n}
C {lab_pin.sym} 1900 320 0 0 {name=l60 lab=fvf_gate}
C {lab_pin.sym} 1940 290 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 1940 320 0 0 {name=l62 lab=vdda}
T {current gain 5.3 from MIN} 1850 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=MMD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 510 0 0 {name=l63 lab=mirror_n}
C {lab_pin.sym} 80 540 0 0 {name=l64 lab=mirror_n}
C {lab_pin.sym} 120 570 0 0 {name=l65 lab=vssa}
C {lab_pin.sym} 120 540 0 0 {name=l66 lab=vssa}
T {mirror diode, 18 uA/um} 30 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 540 0 0 {name=MMO l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 0 {name=l67 lab=rgc_in}
C {lab_pin.sym} 340 540 0 0 {name=l68 lab=mirror_n}
C {lab_pin.sym} 380 570 0 0 {name=l69 lab=vssa}
C {lab_pin.sym} 380 540 0 0 {name=l70 lab=vssa}
T {mirror output into rgc_in, 1:1} 290 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 540 0 0 {name=MCAS l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 510 0 0 {name=l71 lab=rgc_out}
C {lab_pin.sym} 600 540 0 0 {name=l72 lab=rgc_gate}
C {lab_pin.sym} 640 570 0 0 {name=l73 lab=rgc_in}
C {lab_pin.sym} 640 540 0 0 {name=l74 lab=vssa}
T {cascode, 14 uA/um} 550 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 540 0 0 {name=MBSF l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l75 lab=vssa}
C {lab_pin.sym} 860 540 0 0 {name=l76 lab=rgc_in}
C {lab_pin.sym} 900 510 0 0 {name=l77 lab=rgc_shift}
C {lab_pin.sym} 900 540 0 0 {name=l78 lab=rgc_shift}
T {booster input, pMOS follower lifts rgc_in} 810 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 540 0 0 {name=MBSFS l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 570 0 0 {name=l79 lab=rgc_shift}
C {lab_pin.sym} 1120 540 0 0 {name=l80 lab=pbias}
C {lab_pin.sym} 1160 510 0 0 {name=l81 lab=vdda}
C {lab_pin.sym} 1160 540 0 0 {name=l82 lab=vdda}
T {10 uA follower source} 1070 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 540 0 0 {name=MBST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l83 lab=rgc_gate}
C {lab_pin.sym} 1380 540 0 0 {name=l84 lab=rgc_shift}
C {lab_pin.sym} 1420 570 0 0 {name=l85 lab=vssa}
C {lab_pin.sym} 1420 540 0 0 {name=l86 lab=vssa}
T {booster gain device, high Vgs sets rgc_in near 0.3 V} 1330 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 540 0 0 {name=MBSTL l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 570 0 0 {name=l87 lab=rgc_gate}
C {lab_pin.sym} 1640 540 0 0 {name=l88 lab=pbias}
C {lab_pin.sym} 1680 510 0 0 {name=l89 lab=vdda}
C {lab_pin.sym} 1680 540 0 0 {name=l90 lab=vdda}
T {20 uA booster load} 1590 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 540 0 0 {name=MRGCL l=0.25u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 570 0 0 {name=l91 lab=rgc_out}
C {lab_pin.sym} 1900 540 0 0 {name=l92 lab=rgc_lp}
C {lab_pin.sym} 1940 510 0 0 {name=l93 lab=vdda}
C {lab_pin.sym} 1940 540 0 0 {name=l94 lab=vdda}
T {cascode load, diode at DC so rgc_out follows Vsg} 1850 585 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 760 0 0 {name=RRGC w=0.5e-6 l=38.33e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 730 0 0 {name=l95 lab=rgc_out}
C {lab_pin.sym} 100 790 0 0 {name=l96 lab=rgc_lp}
T {load at 940 MHz, closes the DC diode} 30 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 760 0 0 {name=CLP model=cap_cmim w=18.06e-6 l=18.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 730 0 0 {name=l97 lab=rgc_lp}
C {lab_pin.sym} 360 790 0 0 {name=l98 lab=vdda}
T {holds the load gate at AC ground, 16 MHz} 290 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 760 0 0 {name=CRGC model=cap_cmim w=25.62e-6 l=25.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 730 0 0 {name=l99 lab=rgc_out}
C {lab_pin.sym} 620 790 0 0 {name=l100 lab=cs1_in}
T {AC coupling, 170 Ohm at 940 MHz} 550 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 760 0 0 {name=MCS1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 730 0 0 {name=l101 lab=cs1_mid}
C {lab_pin.sym} 860 760 0 0 {name=l102 lab=cs1_in}
C {lab_pin.sym} 900 790 0 0 {name=l103 lab=vssa}
C {lab_pin.sym} 900 760 0 0 {name=l104 lab=vssa}
T {270 uA, gm 2.7 mS} 810 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 760 0 0 {name=MCS1C l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 730 0 0 {name=l105 lab=cs1_out}
C {lab_pin.sym} 1120 760 0 0 {name=l106 lab=cs1_cg}
C {lab_pin.sym} 1160 790 0 0 {name=l107 lab=cs1_mid}
C {lab_pin.sym} 1160 760 0 0 {name=l108 lab=vssa}
T {cascode removes Miller load on cs1_in} 1070 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 760 0 0 {name=MCS1L l=0.13u w=18u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 790 0 0 {name=l109 lab=cs1_out}
C {lab_pin.sym} 1380 760 0 0 {name=l110 lab=pbias_hi}
C {lab_pin.sym} 1420 730 0 0 {name=l111 lab=vdda}
C {lab_pin.sym} 1420 760 0 0 {name=l112 lab=vdda}
T {12x MPBIASH, 270 uA} 1330 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 760 0 0 {name=MCGS l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 790 0 0 {name=l113 lab=cs1_cg}
C {lab_pin.sym} 1640 760 0 0 {name=l114 lab=pbias}
C {lab_pin.sym} 1680 730 0 0 {name=l115 lab=vdda}
C {lab_pin.sym} 1680 760 0 0 {name=l116 lab=vdda}
T {10 uA cascode bias} 1590 805 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 760 0 0 {name=RCG w=0.5e-6 l=63.33e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 730 0 0 {name=l117 lab=cs1_cg}
C {lab_pin.sym} 1920 790 0 0 {name=l118 lab=cs1_cgd}
T {lifts cs1_mid 0.3 V above vdsat} 1850 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 980 0 0 {name=MCGD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 950 0 0 {name=l119 lab=cs1_cgd}
C {lab_pin.sym} 80 980 0 0 {name=l120 lab=cs1_cgd}
C {lab_pin.sym} 120 1010 0 0 {name=l121 lab=vssa}
C {lab_pin.sym} 120 980 0 0 {name=l122 lab=vssa}
T {cascode gate diode} 30 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 980 0 0 {name=CBCG model=cap_cmim w=25.62e-6 l=25.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 950 0 0 {name=l123 lab=cs1_cg}
C {lab_pin.sym} 360 1010 0 0 {name=l124 lab=vssa}
T {bias bypass} 290 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 980 0 0 {name=RFB w=0.5e-6 l=3.71e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 950 0 0 {name=l125 lab=cs1_out}
C {lab_pin.sym} 620 1010 0 0 {name=l126 lab=fb_a}
T {feedback head, fixed} 550 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 980 0 0 {name=RFBDC w=0.5e-6 l=115.25e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 950 0 0 {name=l127 lab=fb_a}
C {lab_pin.sym} 880 1010 0 0 {name=l128 lab=cs1_in}
T {DC path, carries the shift current} 810 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 980 0 0 {name=MSHIFT l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 950 0 0 {name=l129 lab=cs1_in}
C {lab_pin.sym} 1120 980 0 0 {name=l130 lab=ibias}
C {lab_pin.sym} 1160 1010 0 0 {name=l131 lab=vssa}
C {lab_pin.sym} 1160 980 0 0 {name=l132 lab=vssa}
T {about 2 uA, lifts cs1_out 0.13 V for the follower} 1070 1025 0 0 0.2 0.2 {}
C {tia_trim.sym} 1400 980 0 0 {name=xtrim }
C {lab_pin.sym} 1300 990 0 0 {name=l133 lab=fb_a}
C {lab_pin.sym} 1300 1010 0 0 {name=l134 lab=cs1_in}
C {lab_pin.sym} 1300 1030 0 0 {name=l135 lab=trim2}
C {lab_pin.sym} 1300 1050 0 0 {name=l136 lab=trim1}
C {lab_pin.sym} 1300 1070 0 0 {name=l137 lab=trim0}
C {lab_pin.sym} 1300 1090 0 0 {name=l138 lab=vssa}
T {AC part of the feedback, trimmed} 1330 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 980 0 0 {name=MSF l=0.25u w=14u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 950 0 0 {name=l139 lab=vdda}
C {lab_pin.sym} 1640 980 0 0 {name=l140 lab=cs1_out}
C {lab_pin.sym} 1680 1010 0 0 {name=l141 lab=sf_out}
C {lab_pin.sym} 1680 980 0 0 {name=l142 lab=vssa}
T {follower, longer L for lower Vgs} 1590 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 980 0 0 {name=MSFS l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 950 0 0 {name=l143 lab=sf_out}
C {lab_pin.sym} 1900 980 0 0 {name=l144 lab=ibias}
C {lab_pin.sym} 1940 1010 0 0 {name=l145 lab=vssa}
C {lab_pin.sym} 1940 980 0 0 {name=l146 lab=vssa}
T {200 uA follower sink} 1850 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1200 0 0 {name=CCN model=cap_cmim w=18.06e-6 l=18.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1170 0 0 {name=l147 lab=sf_out}
C {lab_pin.sym} 100 1230 0 0 {name=l148 lab=cs2_gn}
T {coupling into the nMOS gate} 30 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 1200 0 0 {name=CCP model=cap_cmim w=18.06e-6 l=18.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 1170 0 0 {name=l149 lab=sf_out}
C {lab_pin.sym} 360 1230 0 0 {name=l150 lab=cs2_gp}
T {coupling into the pMOS gate} 290 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1200 0 0 {name=MCS2N l=0.2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 0 {name=l151 lab=res_drive}
C {lab_pin.sym} 600 1200 0 0 {name=l152 lab=cs2_gn}
C {lab_pin.sym} 640 1230 0 0 {name=l153 lab=vssa}
C {lab_pin.sym} 640 1200 0 0 {name=l154 lab=vssa}
T {output nMOS, mirrored 550 uA} 550 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1200 0 0 {name=MCS2P l=0.2u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1230 0 0 {name=l155 lab=res_drive}
C {lab_pin.sym} 860 1200 0 0 {name=l156 lab=cs2_gp}
C {lab_pin.sym} 900 1170 0 0 {name=l157 lab=vdda}
C {lab_pin.sym} 900 1200 0 0 {name=l158 lab=vdda}
T {output pMOS, self-biased by RF2} 810 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 1200 0 0 {name=MCS2D l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1170 0 0 {name=l159 lab=cs2_bn}
C {lab_pin.sym} 1120 1200 0 0 {name=l160 lab=cs2_bn}
C {lab_pin.sym} 1160 1230 0 0 {name=l161 lab=vssa}
C {lab_pin.sym} 1160 1200 0 0 {name=l162 lab=vssa}
T {output bias diode} 1070 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MCS2DS l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 0 {name=l163 lab=cs2_bn}
C {lab_pin.sym} 1380 1200 0 0 {name=l164 lab=pbias}
C {lab_pin.sym} 1420 1170 0 0 {name=l165 lab=vdda}
C {lab_pin.sym} 1420 1200 0 0 {name=l166 lab=vdda}
T {40 uA output bias} 1330 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 1200 0 0 {name=RBN w=0.5e-6 l=76.79e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 1170 0 0 {name=l167 lab=cs2_bn}
C {lab_pin.sym} 1660 1230 0 0 {name=l168 lab=cs2_gn}
T {bias feed, corner far below 940 MHz} 1590 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 1200 0 0 {name=RF2 w=0.5e-6 l=28.71e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 1170 0 0 {name=l169 lab=res_drive}
C {lab_pin.sym} 1920 1230 0 0 {name=l170 lab=cs2_gp}
T {output feedback, sets res_drive DC} 1850 1245 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 1420 0 0 {name=CW0 m=1 value=2f}
C {lab_pin.sym} 100 1390 0 0 {name=l171 lab=fvf_gate}
C {lab_pin.sym} 100 1450 0 0 {name=l172 lab=vssa}
T {wire estimate} 30 1465 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 1420 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 360 1390 0 0 {name=l173 lab=mirror_n}
C {lab_pin.sym} 360 1450 0 0 {name=l174 lab=vssa}
T {wire estimate} 290 1465 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 1420 0 0 {name=CW2 m=1 value=2f}
C {lab_pin.sym} 620 1390 0 0 {name=l175 lab=rgc_in}
C {lab_pin.sym} 620 1450 0 0 {name=l176 lab=vssa}
T {wire estimate} 550 1465 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 1420 0 0 {name=CW3 m=1 value=2f}
C {lab_pin.sym} 880 1390 0 0 {name=l177 lab=rgc_shift}
C {lab_pin.sym} 880 1450 0 0 {name=l178 lab=vssa}
T {wire estimate} 810 1465 0 0 0.2 0.2 {}
C {devices/capa.sym} 1140 1420 0 0 {name=CW4 m=1 value=2f}
C {lab_pin.sym} 1140 1390 0 0 {name=l179 lab=rgc_gate}
C {lab_pin.sym} 1140 1450 0 0 {name=l180 lab=vssa}
T {wire estimate} 1070 1465 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1420 0 0 {name=CW5 m=1 value=2f}
C {lab_pin.sym} 1400 1390 0 0 {name=l181 lab=rgc_out}
C {lab_pin.sym} 1400 1450 0 0 {name=l182 lab=vssa}
T {wire estimate} 1330 1465 0 0 0.2 0.2 {}
C {devices/capa.sym} 1660 1420 0 0 {name=CW6 m=1 value=2f}
C {lab_pin.sym} 1660 1390 0 0 {name=l183 lab=cs1_in}
C {lab_pin.sym} 1660 1450 0 0 {name=l184 lab=vssa}
T {wire estimate} 1590 1465 0 0 0.2 0.2 {}
C {devices/capa.sym} 1920 1420 0 0 {name=CW7 m=1 value=2f}
C {lab_pin.sym} 1920 1390 0 0 {name=l185 lab=cs1_mid}
C {lab_pin.sym} 1920 1450 0 0 {name=l186 lab=vssa}
T {wire estimate} 1850 1465 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 1640 0 0 {name=CW8 m=1 value=2f}
C {lab_pin.sym} 100 1610 0 0 {name=l187 lab=cs1_out}
C {lab_pin.sym} 100 1670 0 0 {name=l188 lab=vssa}
T {wire estimate} 30 1685 0 0 0.2 0.2 {}
C {devices/capa.sym} 360 1640 0 0 {name=CW9 m=1 value=2f}
C {lab_pin.sym} 360 1610 0 0 {name=l189 lab=fb_a}
C {lab_pin.sym} 360 1670 0 0 {name=l190 lab=vssa}
T {wire estimate} 290 1685 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 1640 0 0 {name=CW10 m=1 value=2f}
C {lab_pin.sym} 620 1610 0 0 {name=l191 lab=sf_out}
C {lab_pin.sym} 620 1670 0 0 {name=l192 lab=vssa}
T {wire estimate} 550 1685 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 1640 0 0 {name=CW11 m=1 value=2f}
C {lab_pin.sym} 880 1610 0 0 {name=l193 lab=cs2_gn}
C {lab_pin.sym} 880 1670 0 0 {name=l194 lab=vssa}
T {wire estimate} 810 1685 0 0 0.2 0.2 {}
C {devices/capa.sym} 1140 1640 0 0 {name=CW12 m=1 value=2f}
C {lab_pin.sym} 1140 1610 0 0 {name=l195 lab=cs2_gp}
C {lab_pin.sym} 1140 1670 0 0 {name=l196 lab=vssa}
T {wire estimate} 1070 1685 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1640 0 0 {name=CW13 m=1 value=2f}
C {lab_pin.sym} 1400 1610 0 0 {name=l197 lab=res_drive}
C {lab_pin.sym} 1400 1670 0 0 {name=l198 lab=vssa}
T {wire estimate} 1330 1685 0 0 0.2 0.2 {}
C {devices/capa.sym} 1660 1640 0 0 {name=CW14 m=1 value=2f}
C {lab_pin.sym} 1660 1610 0 0 {name=l199 lab=res_sense}
C {lab_pin.sym} 1660 1670 0 0 {name=l200 lab=vssa}
T {wire estimate} 1590 1685 0 0 0.2 0.2 {}
