* pump-shaped cell for the netlist reader
.subckt pump vddp vssp clk iload vp vssa
XM10 clkb clk vssp vssp sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM1a f1a f1b n1 n1 sg13_hv_pmos w=20u l=0.45u ng=4 m=1
XM1c f1a f1b vddp vddp sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XD1 vddp n1 vssp isolbox l=9.6u w=9.0u
XC1a f1a clkb cap_cmim w=20e-6 l=20e-6 m=1
XR1 n1 vp vssp rppd w=0.5e-6 l=150e-6 m=1 b=0
CW1 f1b vssp 2f m=1
XM7 vp n1 s1 vssp sg13_hv_nmos w=20u
+ l=0.45u ng=4 m=1
.ends
