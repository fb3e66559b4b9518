* maj3_one_point.sp : one om_maj3_1 delay, A rising with B high and C low

.lib cornerMOShv.lib mos_tt
.temp 25
.include om_maj3_1.spice

vdd vdd 0 3.3
va  a   0 pwl(0 0 2n 0 2.25n 3.3)
vb  b   0 3.3
vc  c   0 0
x1  a b c y vdd 0 om_maj3_1
cl  y 0 10f

.tran 1p 5n
.meas tran t_in  when v(a)=1.65 rise=1
.meas tran t_out when v(y)=1.65 fall=1
.end
