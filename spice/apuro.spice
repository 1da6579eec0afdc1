* Apuro top level
* trim2..trim0 are the trim[2:0] pins
.subckt apuro vdda vssa vddp vssp res_sense res_drive vp clk trim2 trim1 trim0
xtia vdda vssa res_sense res_drive trim2 trim1 trim0 ibias_tia tia
xdetector vdda vssa res_drive vref ibias_det iload detector
xpump vddp vssp clk iload vp vssa pump
xbias vdda vssa ibias_tia ibias_det vref bias
.ends apuro
