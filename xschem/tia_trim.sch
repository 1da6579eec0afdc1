v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=top}
C {iopin.sym} -300 140 0 0 {name=p2 lab=bottom}
C {ipin.sym} -300 180 0 0 {name=p3 lab=trim2}
C {ipin.sym} -300 220 0 0 {name=p4 lab=trim1}
C {ipin.sym} -300 260 0 0 {name=p5 lab=trim0}
C {iopin.sym} -300 300 0 0 {name=p6 lab=vssa}
T {Phase trim of the CS1 feedback} -300 -60 0 0 0.3 0.3 {}

C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=CTOP model=cap_cmim w=18.06e-6 l=18.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l7 lab=top}
C {lab_pin.sym} 100 130 0 0 {name=l8 lab=seg_a}
T {DC block, 340 Ohm at 940 MHz} 30 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 100 0 0 {name=RSEG4A w=0.5e-6 l=5.2e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 70 0 0 {name=l9 lab=seg_a}
C {lab_pin.sym} 360 130 0 0 {name=l10 lab=seg_a1}
T {bit 2, unit 1 of 4, units short for more lead at slow corners} 290 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 100 0 0 {name=RSEG4B w=0.5e-6 l=5.2e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 70 0 0 {name=l11 lab=seg_a1}
C {lab_pin.sym} 620 130 0 0 {name=l12 lab=seg_a2}
T {bit 2, unit 2 of 4} 550 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 100 0 0 {name=RSEG4C w=0.5e-6 l=5.2e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 70 0 0 {name=l13 lab=seg_a2}
C {lab_pin.sym} 880 130 0 0 {name=l14 lab=seg_a3}
T {bit 2, unit 3 of 4} 810 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 100 0 0 {name=RSEG4D w=0.5e-6 l=5.2e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 70 0 0 {name=l15 lab=seg_a3}
C {lab_pin.sym} 1140 130 0 0 {name=l16 lab=seg_b}
T {bit 2, unit 4 of 4} 1070 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=RSEG2A w=0.5e-6 l=5.2e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 70 0 0 {name=l17 lab=seg_b}
C {lab_pin.sym} 1400 130 0 0 {name=l18 lab=seg_b1}
T {bit 1, unit 1 of 2} 1330 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 100 0 0 {name=RSEG2B w=0.5e-6 l=5.2e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 70 0 0 {name=l19 lab=seg_b1}
C {lab_pin.sym} 1660 130 0 0 {name=l20 lab=seg_c}
T {bit 1, unit 2 of 2} 1590 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 100 0 0 {name=RSEG1 w=0.5e-6 l=5.2e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 70 0 0 {name=l21 lab=seg_c}
C {lab_pin.sym} 1920 130 0 0 {name=l22 lab=seg_d}
T {bit 0, one unit} 1850 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 320 0 0 {name=RSEG0 w=0.5e-6 l=5.2e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 290 0 0 {name=l23 lab=seg_d}
C {lab_pin.sym} 100 350 0 0 {name=l24 lab=seg_e}
T {fixed unit, left at code 7} 30 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 320 0 0 {name=CBOT model=cap_cmim w=18.06e-6 l=18.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l25 lab=seg_e}
C {lab_pin.sym} 360 350 0 0 {name=l26 lab=bottom}
T {DC block} 290 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 320 0 0 {name=RRET w=0.5e-6 l=60e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 290 0 0 {name=l27 lab=seg_e}
C {lab_pin.sym} 620 350 0 0 {name=l28 lab=vssa}
T {holds the segments at vssa, long to spare the branch} 550 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 320 0 0 {name=MSW2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 290 0 0 {name=l29 lab=seg_a}
C {lab_pin.sym} 860 320 0 0 {name=l30 lab=trim2}
C {lab_pin.sym} 900 350 0 0 {name=l31 lab=seg_b}
C {lab_pin.sym} 900 320 0 0 {name=l32 lab=vssa}
T {switch, on-resistance well below a unit} 810 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 320 0 0 {name=MSW1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 290 0 0 {name=l33 lab=seg_b}
C {lab_pin.sym} 1120 320 0 0 {name=l34 lab=trim1}
C {lab_pin.sym} 1160 350 0 0 {name=l35 lab=seg_c}
C {lab_pin.sym} 1160 320 0 0 {name=l36 lab=vssa}
T {switch} 1070 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=MSW0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l37 lab=seg_c}
C {lab_pin.sym} 1380 320 0 0 {name=l38 lab=trim0}
C {lab_pin.sym} 1420 350 0 0 {name=l39 lab=seg_d}
C {lab_pin.sym} 1420 320 0 0 {name=l40 lab=vssa}
T {switch} 1330 365 0 0 0.2 0.2 {}
