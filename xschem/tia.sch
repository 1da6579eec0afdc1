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
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=MPREF l=0.5u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 340 100 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 380 130 0 0 {name=l15 lab=vssa}
C {lab_pin.sym} 380 100 0 0 {name=l16 lab=vssa}
T {bias input share of pbias, 5 uA} 290 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=MVR1 l=0.5u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l17 lab=vr_d}
C {lab_pin.sym} 600 100 0 0 {name=l18 lab=pbias_ptat}
C {lab_pin.sym} 640 70 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 640 100 0 0 {name=l20 lab=vdda}
T {3.6 uA into MVT} 550 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=MVT l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l21 lab=vr_d}
C {lab_pin.sym} 860 100 0 0 {name=l22 lab=vr_a}
C {lab_pin.sym} 900 130 0 0 {name=l23 lab=vssa}
C {lab_pin.sym} 900 100 0 0 {name=l24 lab=vssa}
T {wide for low Vgs, which RVT copies} 810 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 100 0 0 {name=MVF l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 70 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 1120 100 0 0 {name=l26 lab=vr_d}
C {lab_pin.sym} 1160 130 0 0 {name=l27 lab=vr_a}
C {lab_pin.sym} 1160 100 0 0 {name=l28 lab=vssa}
T {Vgs/R share of pbias, 6 uA, falls when hot} 1070 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=RVT w=0.5e-6 l=61.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 70 0 0 {name=l29 lab=vr_a}
C {lab_pin.sym} 1400 130 0 0 {name=l30 lab=vssa}
T {Vgs(MVT)/RVT, 6 uA at tt} 1330 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 100 0 0 {name=CVR model=cap_cmim w=18.06e-6 l=18.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 70 0 0 {name=l31 lab=vr_d}
C {lab_pin.sym} 1660 130 0 0 {name=l32 lab=vssa}
T {dominant pole of the Vgs loop} 1590 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 100 0 0 {name=MNBS l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 130 0 0 {name=l33 lab=nbias}
C {lab_pin.sym} 1900 100 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 1940 70 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 1940 100 0 0 {name=l36 lab=vdda}
T {11.6 uA into the nMOS bias diode} 1850 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MNB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 80 320 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 120 350 0 0 {name=l39 lab=vssa}
C {lab_pin.sym} 120 320 0 0 {name=l40 lab=vssa}
T {flat nMOS bias diode, copy of MBIAS} 30 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=MPTR l=0.5u w=1.44u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l41 lab=pbias_ptat}
C {lab_pin.sym} 340 320 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 380 350 0 0 {name=l43 lab=vssa}
C {lab_pin.sym} 380 320 0 0 {name=l44 lab=vssa}
T {bias input share of pbias_ptat, 8 uA} 290 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 320 0 0 {name=MPTF l=2.0u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l45 lab=pbias_ptat}
C {lab_pin.sym} 600 320 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 640 350 0 0 {name=l47 lab=vssa}
C {lab_pin.sym} 640 320 0 0 {name=l48 lab=vssa}
T {flat share of pbias_ptat, 3 uA, long L} 550 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 320 0 0 {name=MPTD l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 350 0 0 {name=l49 lab=pbias_ptat}
C {lab_pin.sym} 860 320 0 0 {name=l50 lab=pbias_ptat}
C {lab_pin.sym} 900 290 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 900 320 0 0 {name=l52 lab=vdda}
T {wide pMOS diode for the output bias} 810 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 320 0 0 {name=CBPT model=cap_cmim w=18.06e-6 l=18.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 290 0 0 {name=l53 lab=pbias_ptat}
C {lab_pin.sym} 1140 350 0 0 {name=l54 lab=vdda}
T {bias bypass} 1070 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=MPBIAS l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 350 0 0 {name=l55 lab=pbias}
C {lab_pin.sym} 1380 320 0 0 {name=l56 lab=pbias}
C {lab_pin.sym} 1420 290 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 1420 320 0 0 {name=l58 lab=vdda}
T {flat pMOS reference, 11 uA} 1330 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 320 0 0 {name=MPREFH l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 290 0 0 {name=l59 lab=pbias_hi}
C {lab_pin.sym} 1640 320 0 0 {name=l60 lab=nbias}
C {lab_pin.sym} 1680 350 0 0 {name=l61 lab=vssa}
C {lab_pin.sym} 1680 320 0 0 {name=l62 lab=vssa}
T {56 uA for the CS1 load reference, two fingers} 1590 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 320 0 0 {name=MPBIASH l=0.18u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 350 0 0 {name=l63 lab=pbias_hi}
C {lab_pin.sym} 1900 320 0 0 {name=l64 lab=pbias_hi}
C {lab_pin.sym} 1940 290 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 1940 320 0 0 {name=l66 lab=vdda}
T {L 0.18 um to match the CS1 load} 1850 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 540 0 0 {name=CBN model=cap_cmim w=25.62e-6 l=25.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 510 0 0 {name=l67 lab=nbias}
C {lab_pin.sym} 100 570 0 0 {name=l68 lab=vssa}
T {bias bypass, keeps signal off nbias} 30 585 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 540 0 0 {name=CBP model=cap_cmim w=25.62e-6 l=25.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 510 0 0 {name=l69 lab=pbias}
C {lab_pin.sym} 360 570 0 0 {name=l70 lab=vdda}
T {bias bypass} 290 585 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 540 0 0 {name=CBPH model=cap_cmim w=25.62e-6 l=25.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 620 510 0 0 {name=l71 lab=pbias_hi}
C {lab_pin.sym} 620 570 0 0 {name=l72 lab=vdda}
T {bias bypass, CS1 load gate} 550 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 540 0 0 {name=MIN l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l73 lab=res_sense}
C {lab_pin.sym} 860 540 0 0 {name=l74 lab=fvf_gate}
C {lab_pin.sym} 900 510 0 0 {name=l75 lab=vdda}
C {lab_pin.sym} 900 540 0 0 {name=l76 lab=vdda}
T {input device, 30 uA, narrow for Vsg above the follower} 810 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 540 0 0 {name=MFVC l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 570 0 0 {name=l77 lab=fvf_gate}
C {lab_pin.sym} 1120 540 0 0 {name=l78 lab=fvf_bias}
C {lab_pin.sym} 1160 510 0 0 {name=l79 lab=res_sense}
C {lab_pin.sym} 1160 540 0 0 {name=l80 lab=vdda}
T {follower, narrow to keep fvf_gate light} 1070 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 540 0 0 {name=MFVS l=1.0u w=6.24u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 510 0 0 {name=l81 lab=fvf_gate}
C {lab_pin.sym} 1380 540 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 1420 570 0 0 {name=l83 lab=vssa}
C {lab_pin.sym} 1420 540 0 0 {name=l84 lab=vssa}
T {30 uA sink, L 1 um so CLM leaves it flat} 1330 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 540 0 0 {name=MREPD l=0.5u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 570 0 0 {name=l85 lab=fvf_rep}
C {lab_pin.sym} 1640 540 0 0 {name=l86 lab=fvf_rep}
C {lab_pin.sym} 1680 510 0 0 {name=l87 lab=vdda}
C {lab_pin.sym} 1680 540 0 0 {name=l88 lab=vdda}
T {sets res_sense near vdda-0.35 V} 1590 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 540 0 0 {name=MREPC l=0.13u w=2.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 570 0 0 {name=l89 lab=fvf_bias}
C {lab_pin.sym} 1900 540 0 0 {name=l90 lab=fvf_bias}
C {lab_pin.sym} 1940 510 0 0 {name=l91 lab=fvf_rep}
C {lab_pin.sym} 1940 540 0 0 {name=l92 lab=vdda}
T {replica of MFVC at its current density} 1850 585 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 760 0 0 {name=RREP w=0.5e-6 l=38.33e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 730 0 0 {name=l93 lab=fvf_bias}
C {lab_pin.sym} 100 790 0 0 {name=l94 lab=vssa}
T {replica current, about 10 uA} 30 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 760 0 0 {name=CBF model=cap_cmim w=25.62e-6 l=25.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 730 0 0 {name=l95 lab=fvf_bias}
C {lab_pin.sym} 360 790 0 0 {name=l96 lab=vdda}
T {bias bypass} 290 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 760 0 0 {name=MMIR l=0.13u w=7.68u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 790 0 0 {name=l97 lab=mirror_n}
C {lab_pin.sym} 600 760 0 0 {name=l98 lab=fvf_gate}
C {lab_pin.sym} 640 730 0 0 {name=l99 lab=vdda}
C {lab_pin.sym} 640 760 0 0 {name=l100 lab=vdda}
T {current gain 6.4 from MIN} 550 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 760 0 0 {name=MMD l=0.13u w=17u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 730 0 0 {name=l101 lab=mirror_n}
C {lab_pin.sym} 860 760 0 0 {name=l102 lab=mirror_n}
C {lab_pin.sym} 900 790 0 0 {name=l103 lab=vssa}
C {lab_pin.sym} 900 760 0 0 {name=l104 lab=vssa}
T {mirror diode, 14 uA/um for MMO headroom at 1.08 V} 810 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 760 0 0 {name=MMO l=0.13u w=17u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 730 0 0 {name=l105 lab=rgc_in}
C {lab_pin.sym} 1120 760 0 0 {name=l106 lab=mirror_n}
C {lab_pin.sym} 1160 790 0 0 {name=l107 lab=vssa}
C {lab_pin.sym} 1160 760 0 0 {name=l108 lab=vssa}
T {mirror output into rgc_in, 180 uA} 1070 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 760 0 0 {name=MCAS l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 730 0 0 {name=l109 lab=rgc_out}
C {lab_pin.sym} 1380 760 0 0 {name=l110 lab=rgc_gate}
C {lab_pin.sym} 1420 790 0 0 {name=l111 lab=rgc_in}
C {lab_pin.sym} 1420 760 0 0 {name=l112 lab=vssa}
T {cascode, 15 uA/um, narrow to keep rgc_in light} 1330 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 760 0 0 {name=MBSF l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 790 0 0 {name=l113 lab=vssa}
C {lab_pin.sym} 1640 760 0 0 {name=l114 lab=rgc_in}
C {lab_pin.sym} 1680 730 0 0 {name=l115 lab=rgc_shift}
C {lab_pin.sym} 1680 760 0 0 {name=l116 lab=rgc_shift}
T {booster input, width sets rgc_in for the 1.08 V stack} 1590 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 760 0 0 {name=MBSFS l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 790 0 0 {name=l117 lab=rgc_shift}
C {lab_pin.sym} 1900 760 0 0 {name=l118 lab=pbias}
C {lab_pin.sym} 1940 730 0 0 {name=l119 lab=vdda}
C {lab_pin.sym} 1940 760 0 0 {name=l120 lab=vdda}
T {10 uA follower source} 1850 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 980 0 0 {name=MBST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 950 0 0 {name=l121 lab=rgc_gate}
C {lab_pin.sym} 80 980 0 0 {name=l122 lab=rgc_shift}
C {lab_pin.sym} 120 1010 0 0 {name=l123 lab=vssa}
C {lab_pin.sym} 120 980 0 0 {name=l124 lab=vssa}
T {booster gain device, high Vgs sets rgc_in near 0.3 V} 30 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 980 0 0 {name=MBSTL l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1010 0 0 {name=l125 lab=rgc_gate}
C {lab_pin.sym} 340 980 0 0 {name=l126 lab=pbias}
C {lab_pin.sym} 380 950 0 0 {name=l127 lab=vdda}
C {lab_pin.sym} 380 980 0 0 {name=l128 lab=vdda}
T {20 uA booster load} 290 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 980 0 0 {name=MRGCL l=0.18u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l129 lab=rgc_out}
C {lab_pin.sym} 600 980 0 0 {name=l130 lab=rgc_lp}
C {lab_pin.sym} 640 950 0 0 {name=l131 lab=vdda}
C {lab_pin.sym} 640 980 0 0 {name=l132 lab=vdda}
T {cascode load, short L holds rgc_out up with little drain} 550 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 980 0 0 {name=RRGC w=0.5e-6 l=24e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 950 0 0 {name=l133 lab=rgc_out}
C {lab_pin.sym} 880 1010 0 0 {name=l134 lab=rgc_lp}
T {closes the DC diode, short for less lag at rgc_out} 810 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 980 0 0 {name=CLP model=cap_cmim w=18.06e-6 l=18.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 950 0 0 {name=l135 lab=rgc_lp}
C {lab_pin.sym} 1140 1010 0 0 {name=l136 lab=vdda}
T {holds the load gate at AC ground} 1070 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 980 0 0 {name=CRGC model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 950 0 0 {name=l137 lab=rgc_out}
C {lab_pin.sym} 1400 1010 0 0 {name=l138 lab=cs1_in}
T {AC coupling, 0.8 kOhm at 940 MHz, small plate} 1330 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 980 0 0 {name=MCS1 l=0.13u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 950 0 0 {name=l139 lab=cs1_mid}
C {lab_pin.sym} 1640 980 0 0 {name=l140 lab=cs1_in}
C {lab_pin.sym} 1680 1010 0 0 {name=l141 lab=vssa}
C {lab_pin.sym} 1680 980 0 0 {name=l142 lab=vssa}
T {610 uA, gm against the drawn load on cs1_in} 1590 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 980 0 0 {name=MCS1C l=0.13u w=28u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 950 0 0 {name=l143 lab=cs1_out}
C {lab_pin.sym} 1900 980 0 0 {name=l144 lab=cs1_cg}
C {lab_pin.sym} 1940 1010 0 0 {name=l145 lab=cs1_mid}
C {lab_pin.sym} 1940 980 0 0 {name=l146 lab=vssa}
T {cascode removes Miller load on cs1_in, wide for MCS1 headroom} 1850 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=MCS1L l=0.18u w=36u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1230 0 0 {name=l147 lab=cs1_out}
C {lab_pin.sym} 80 1200 0 0 {name=l148 lab=pbias_hi}
C {lab_pin.sym} 120 1170 0 0 {name=l149 lab=vdda}
C {lab_pin.sym} 120 1200 0 0 {name=l150 lab=vdda}
T {12x MPBIASH, 610 uA, L 0.18 um for output resistance} 30 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1200 0 0 {name=RCGT w=0.5e-6 l=64e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1170 0 0 {name=l151 lab=vdda}
C {lab_pin.sym} 360 1230 0 0 {name=l152 lab=cs1_cg}
T {cascode bias feed, long so cs1_cg follows vdda less} 290 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 1200 0 0 {name=RCG w=0.5e-6 l=79e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1170 0 0 {name=l155 lab=cs1_cg}
C {lab_pin.sym} 620 1230 0 0 {name=l156 lab=cs1_cgd}
T {sets cs1_cg with RCGT and MCGD} 550 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1200 0 0 {name=MCGD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l157 lab=cs1_cgd}
C {lab_pin.sym} 860 1200 0 0 {name=l158 lab=cs1_cgd}
C {lab_pin.sym} 900 1230 0 0 {name=l159 lab=vssa}
C {lab_pin.sym} 900 1200 0 0 {name=l160 lab=vssa}
T {cascode gate diode, narrow for the cs1_cg level} 810 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1200 0 0 {name=CBCG model=cap_cmim w=25.62e-6 l=25.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 1170 0 0 {name=l161 lab=cs1_cg}
C {lab_pin.sym} 1140 1230 0 0 {name=l162 lab=vssa}
T {bias bypass} 1070 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1200 0 0 {name=RFB w=0.5e-6 l=6e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l163 lab=cs1_out}
C {lab_pin.sym} 1400 1230 0 0 {name=l164 lab=fb_a}
T {feedback head, sets the gain left at codes 6 and 7} 1330 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 1200 0 0 {name=RFBDC w=0.5e-6 l=115.25e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 1170 0 0 {name=l165 lab=fb_a}
C {lab_pin.sym} 1660 1230 0 0 {name=l166 lab=cs1_in}
T {DC path, carries the shift current} 1590 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1200 0 0 {name=MSHIFT l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 0 {name=l167 lab=cs1_in}
C {lab_pin.sym} 1900 1200 0 0 {name=l168 lab=ibias}
C {lab_pin.sym} 1940 1230 0 0 {name=l169 lab=vssa}
C {lab_pin.sym} 1940 1200 0 0 {name=l170 lab=vssa}
T {about 2 uA, lifts cs1_out for the follower sink} 1850 1245 0 0 0.2 0.2 {}
C {tia_trim.sym} 100 1420 0 0 {name=xtrim }
C {lab_pin.sym} 0 1430 0 0 {name=l171 lab=fb_a}
C {lab_pin.sym} 0 1450 0 0 {name=l172 lab=cs1_in}
C {lab_pin.sym} 0 1470 0 0 {name=l173 lab=trim2}
C {lab_pin.sym} 0 1490 0 0 {name=l174 lab=trim1}
C {lab_pin.sym} 0 1510 0 0 {name=l175 lab=trim0}
C {lab_pin.sym} 0 1530 0 0 {name=l176 lab=vssa}
T {AC part of the feedback, trimmed} 30 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1420 0 0 {name=MSF l=0.25u w=22u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1390 0 0 {name=l177 lab=vdda}
C {lab_pin.sym} 340 1420 0 0 {name=l178 lab=cs1_out}
C {lab_pin.sym} 380 1450 0 0 {name=l179 lab=sf_out}
C {lab_pin.sym} 380 1420 0 0 {name=l180 lab=vssa}
T {follower, wide for low Vgs at 290 uA} 290 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1420 0 0 {name=MSFS l=0.5u w=45u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1390 0 0 {name=l181 lab=sf_out}
C {lab_pin.sym} 600 1420 0 0 {name=l182 lab=nbias}
C {lab_pin.sym} 640 1450 0 0 {name=l183 lab=vssa}
C {lab_pin.sym} 640 1420 0 0 {name=l184 lab=vssa}
T {290 uA follower sink} 550 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 1420 0 0 {name=CCN model=cap_cmim w=18.06e-6 l=18.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 1390 0 0 {name=l185 lab=sf_out}
C {lab_pin.sym} 880 1450 0 0 {name=l186 lab=cs2_gn}
T {coupling into the nMOS gate} 810 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 1420 0 0 {name=CCP model=cap_cmim w=18.06e-6 l=18.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1140 1390 0 0 {name=l187 lab=sf_out}
C {lab_pin.sym} 1140 1450 0 0 {name=l188 lab=cs2_gp}
T {coupling into the pMOS gate} 1070 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1420 0 0 {name=MCS2N l=0.15u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1390 0 0 {name=l189 lab=res_drive}
C {lab_pin.sym} 1380 1420 0 0 {name=l190 lab=cs2_gn}
C {lab_pin.sym} 1420 1450 0 0 {name=l191 lab=vssa}
C {lab_pin.sym} 1420 1420 0 0 {name=l192 lab=vssa}
T {output nMOS, about 500 uA, L 0.15 um for gm per drain area} 1330 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 1420 0 0 {name=MCS2P l=0.15u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 1450 0 0 {name=l193 lab=res_drive}
C {lab_pin.sym} 1640 1420 0 0 {name=l194 lab=cs2_gp}
C {lab_pin.sym} 1680 1390 0 0 {name=l195 lab=vdda}
C {lab_pin.sym} 1680 1420 0 0 {name=l196 lab=vdda}
T {output pMOS, L 0.15 um like MCS2N} 1590 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1420 0 0 {name=MCS2D l=0.15u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1390 0 0 {name=l197 lab=cs2_bn}
C {lab_pin.sym} 1900 1420 0 0 {name=l198 lab=cs2_bn}
C {lab_pin.sym} 1940 1450 0 0 {name=l199 lab=vssa}
C {lab_pin.sym} 1940 1420 0 0 {name=l200 lab=vssa}
T {output bias diode, L 0.15 um, 1.2 um for Metal1 spacing} 1850 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1640 0 0 {name=MCS2DS l=0.5u w=68.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1670 0 0 {name=l201 lab=cs2_bn}
C {lab_pin.sym} 80 1640 0 0 {name=l202 lab=pbias_ptat}
C {lab_pin.sym} 120 1610 0 0 {name=l203 lab=vdda}
C {lab_pin.sym} 120 1640 0 0 {name=l204 lab=vdda}
T {47 uA output bias from pbias_ptat, lifts res_drive at ss_cold} 30 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1640 0 0 {name=RBN w=0.5e-6 l=76.79e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1610 0 0 {name=l205 lab=cs2_bn}
C {lab_pin.sym} 360 1670 0 0 {name=l206 lab=cs2_gn}
T {bias feed, corner far below 940 MHz} 290 1685 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 1640 0 0 {name=RF2 w=0.5e-6 l=40e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 1610 0 0 {name=l207 lab=res_drive}
C {lab_pin.sym} 620 1670 0 0 {name=l208 lab=cs2_gp}
T {output feedback, sets res_drive DC, long for gain} 550 1685 0 0 0.2 0.2 {}
