* dfrbp_setup.sp : om_dfrbp_1 rising D at three times before one clock edge

.lib cornerMOShv.lib mos_tt
.temp 25
.include om_dfrbp_1.spice

* CLK and D edges take 333.3 ps from rail to rail (0.2 ns from 20 to 80 %);
* the clock edge is at 7 ns, D rises at 5 ns, at the setup time and at 0.7 of it
vdd vdd 0 3.3
vrb rb  0 pwl(0 0 0.7n 0 0.9n 3.3)
vck ck  0 pwl(0 0 6.833333n 0 7.166667n 3.3)
vd0 d0  0 pwl(0 0 4.833333n 0 5.166667n 3.3)
vd1 d1  0 pwl(0 0 {d1_start}n 0 {d1_end}n 3.3)
vd2 d2  0 pwl(0 0 {d2_start}n 0 {d2_end}n 3.3)
x0  d0 ck rb q0 qn0 vdd 0 om_dfrbp_1
x1  d1 ck rb q1 qn1 vdd 0 om_dfrbp_1
x2  d2 ck rb q2 qn2 vdd 0 om_dfrbp_1
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cn0 qn0 0 10f
cn1 qn1 0 10f
cn2 qn2 0 10f

.tran 1p 10n
.meas tran t0 when v(q0)=1.65 rise=1
.meas tran t1 when v(q1)=1.65 rise=1
.meas tran t2 when v(q2)=1.65 rise=1
.end
