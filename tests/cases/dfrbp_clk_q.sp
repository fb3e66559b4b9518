* dfrbp_clk_q.sp : om_dfrbp_1 CLK to Q alone, 50 ps clock slew, 50 fF on Q and Q_N

.lib cornerMOShv.lib mos_tt
.temp 25
.include om_dfrbp_1.spice

* RESET_B released at 1 ns, D low from 6 ns
* 20 to 80 % in 50 ps is 83.333 ps from rail to rail; rising edges at 4 ns and 10 ns
vdd vdd 0 3.3
vrb rb  0 pwl(0 0 0.9n 0 1.1n 3.3)
vd  d   0 pwl(0 3.3 6n 3.3 6.1n 0)
vck ck  0 pwl(0 0 3.958333n 0 4.041667n 3.3 7n 3.3 7.083333n 0 9.958333n 0 10.041667n 3.3)
x1  d ck rb q qn vdd 0 om_dfrbp_1
cq  q  0 50f
cqn qn 0 50f

.tran 1p 14n
.meas tran q_up   when v(q)=1.65 rise=1
.meas tran q_down when v(q)=1.65 fall=1
.end
