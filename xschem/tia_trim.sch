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
C {sg13g2_pr/rppd.sym} 360 100 0 0 {name=RSEG4 w=0.5e-6 l=38.33e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 70 0 0 {name=l9 lab=seg_a}
C {lab_pin.sym} 360 130 0 0 {name=l10 lab=seg_b}
T {4 units} 290 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 100 0 0 {name=RSEG2 w=0.5e-6 l=19.1e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 70 0 0 {name=l11 lab=seg_b}
C {lab_pin.sym} 620 130 0 0 {name=l12 lab=seg_c}
T {2 units} 550 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 100 0 0 {name=RSEG1 w=0.5e-6 l=9.48e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 70 0 0 {name=l13 lab=seg_c}
C {lab_pin.sym} 880 130 0 0 {name=l14 lab=seg_d}
T {1 unit} 810 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 100 0 0 {name=RSEG0 w=0.5e-6 l=8.9e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 70 0 0 {name=l15 lab=seg_d}
C {lab_pin.sym} 1140 130 0 0 {name=l16 lab=seg_e}
T {fixed part at code 7, centres code 4} 1070 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=CBOT model=cap_cmim w=18.06e-6 l=18.06e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l17 lab=seg_e}
C {lab_pin.sym} 1400 130 0 0 {name=l18 lab=bottom}
T {DC block} 1330 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 100 0 0 {name=RRET w=0.5e-6 l=38.33e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 70 0 0 {name=l19 lab=seg_e}
C {lab_pin.sym} 1660 130 0 0 {name=l20 lab=vssa}
T {holds the segments at vssa} 1590 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 100 0 0 {name=MSW2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 70 0 0 {name=l21 lab=seg_a}
C {lab_pin.sym} 1900 100 0 0 {name=l22 lab=trim2}
C {lab_pin.sym} 1940 130 0 0 {name=l23 lab=seg_b}
C {lab_pin.sym} 1940 100 0 0 {name=l24 lab=vssa}
T {switch, on-resistance well below a unit} 1850 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MSW1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l25 lab=seg_b}
C {lab_pin.sym} 80 320 0 0 {name=l26 lab=trim1}
C {lab_pin.sym} 120 350 0 0 {name=l27 lab=seg_c}
C {lab_pin.sym} 120 320 0 0 {name=l28 lab=vssa}
T {switch} 30 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=MSW0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l29 lab=seg_c}
C {lab_pin.sym} 340 320 0 0 {name=l30 lab=trim0}
C {lab_pin.sym} 380 350 0 0 {name=l31 lab=seg_d}
C {lab_pin.sym} 380 320 0 0 {name=l32 lab=vssa}
T {switch} 290 365 0 0 0.2 0.2 {}
