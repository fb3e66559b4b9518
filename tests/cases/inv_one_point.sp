* inv_one_point.sp : om_inv_1 alone at 50 ps input slew and 50 fF

.lib cornerMOShv.lib mos_tt
.temp 25
.include om_inv_1.spice

* 20 to 80 % in 50 ps is 83.333 ps from rail to rail
vdd vdd 0 3.3
va  a   0 pwl(0 0 1n 0 1.083333n 3.3 4n 3.3 4.083333n 0)
x1  a y vdd 0 om_inv_1
cl  y 0 50f

.tran 1p 8n
.meas tran a_up   when v(a)=1.65 rise=1
.meas tran y_down when v(y)=1.65 fall=1
.meas tran a_down when v(a)=1.65 fall=1
.meas tran y_up   when v(y)=1.65 rise=1
.end
