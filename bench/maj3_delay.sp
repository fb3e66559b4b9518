* maj3_delay.sp : om_maj3_1 delay of each switching input against om_inv_1

.include corner.inc
.include om_inv_1.spice
.include om_maj3_1.spice

* straight ramp of 250 ps from rail to rail, 150 ps from 20 to 80 %
.param tramp = 250p
.param cload = 10f
.param half  = {vsupply / 2}

vdd vdd 0 {vsupply}
vin in  0 pwl(0 0 1n 0 {1n + tramp} {vsupply} 6n {vsupply} {6n + tramp} 0)

* reference inverter
xinv in yinv vdd 0 om_inv_1
cinv yinv 0 {cload}

* one voter per switching input and side state, ports A B C Y VDD VSS
xa_b0c1 in  0   vdd ya_b0c1 vdd 0 om_maj3_1
xa_b1c0 in  vdd 0   ya_b1c0 vdd 0 om_maj3_1
xb_a0c1 0   in  vdd yb_a0c1 vdd 0 om_maj3_1
xb_a1c0 vdd in  0   yb_a1c0 vdd 0 om_maj3_1
xc_a0b1 0   vdd in  yc_a0b1 vdd 0 om_maj3_1
xc_a1b0 vdd 0   in  yc_a1b0 vdd 0 om_maj3_1
ca_b0c1 ya_b0c1 0 {cload}
ca_b1c0 ya_b1c0 0 {cload}
cb_a0c1 yb_a0c1 0 {cload}
cb_a1c0 yb_a1c0 0 {cload}
cc_a0b1 yc_a0b1 0 {cload}
cc_a1b0 yc_a1b0 0 {cload}

.tran 2p 11n

* input rise to output fall, input fall to output rise, at half the supply
.meas tran inv_fall     trig v(in) val=half rise=1 targ v(yinv)    val=half fall=1
.meas tran inv_rise     trig v(in) val=half fall=1 targ v(yinv)    val=half rise=1
.meas tran a_b0c1_fall  trig v(in) val=half rise=1 targ v(ya_b0c1) val=half fall=1
.meas tran a_b0c1_rise  trig v(in) val=half fall=1 targ v(ya_b0c1) val=half rise=1
.meas tran a_b1c0_fall  trig v(in) val=half rise=1 targ v(ya_b1c0) val=half fall=1
.meas tran a_b1c0_rise  trig v(in) val=half fall=1 targ v(ya_b1c0) val=half rise=1
.meas tran b_a0c1_fall  trig v(in) val=half rise=1 targ v(yb_a0c1) val=half fall=1
.meas tran b_a0c1_rise  trig v(in) val=half fall=1 targ v(yb_a0c1) val=half rise=1
.meas tran b_a1c0_fall  trig v(in) val=half rise=1 targ v(yb_a1c0) val=half fall=1
.meas tran b_a1c0_rise  trig v(in) val=half fall=1 targ v(yb_a1c0) val=half rise=1
.meas tran c_a0b1_fall  trig v(in) val=half rise=1 targ v(yc_a0b1) val=half fall=1
.meas tran c_a0b1_rise  trig v(in) val=half fall=1 targ v(yc_a0b1) val=half rise=1
.meas tran c_a1b0_fall  trig v(in) val=half rise=1 targ v(yc_a1b0) val=half fall=1
.meas tran c_a1b0_rise  trig v(in) val=half fall=1 targ v(yc_a1b0) val=half rise=1
.end
