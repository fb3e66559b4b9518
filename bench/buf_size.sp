* buf_size.sp : om_buf_2 first stage against its delay into 10 fF

.include corner.inc
.include om_inv_1.spice

* straight ramp of 333 ps from rail to rail, 200 ps from 20 to 80 %
.param tramp = 333p
.param cload = 10f
.param half  = {vsupply / 2}

vdd vdd 0 {vsupply}
vin in  0 pwl(0 0 1n 0 {1n + tramp} {vsupply} 6n {vsupply} {6n + tramp} 0)

* one inverter stage of two fingers, total widths in um
.subckt stage a y vdd vss wn=0.6 wp=2.04
xmp y a vdd vdd sg13_hv_pmos w={wp * 1e-6} l=0.45u ng=2 m=1
xmn y a vss vss sg13_hv_nmos w={wn * 1e-6} l=0.45u ng=2 m=1
.ends

* om_inv_1 driver, first stage of NMOS finger w (PMOS 3.4 w), output stage 1.20/4.08, load
xd_n300 in  a_n300 vdd 0 om_inv_1
xs_n300 a_n300 m_n300 vdd 0 stage wn=0.6 wp=2.04
xo_n300 m_n300 x_n300 vdd 0 stage wn=1.2 wp=4.08
c_n300  x_n300 0 {cload}
xd_n325 in  a_n325 vdd 0 om_inv_1
xs_n325 a_n325 m_n325 vdd 0 stage wn=0.65 wp=2.21
xo_n325 m_n325 x_n325 vdd 0 stage wn=1.2 wp=4.08
c_n325  x_n325 0 {cload}
xd_n350 in  a_n350 vdd 0 om_inv_1
xs_n350 a_n350 m_n350 vdd 0 stage wn=0.7 wp=2.38
xo_n350 m_n350 x_n350 vdd 0 stage wn=1.2 wp=4.08
c_n350  x_n350 0 {cload}
xd_n375 in  a_n375 vdd 0 om_inv_1
xs_n375 a_n375 m_n375 vdd 0 stage wn=0.75 wp=2.55
xo_n375 m_n375 x_n375 vdd 0 stage wn=1.2 wp=4.08
c_n375  x_n375 0 {cload}
xd_n400 in  a_n400 vdd 0 om_inv_1
xs_n400 a_n400 m_n400 vdd 0 stage wn=0.8 wp=2.72
xo_n400 m_n400 x_n400 vdd 0 stage wn=1.2 wp=4.08
c_n400  x_n400 0 {cload}
xd_n450 in  a_n450 vdd 0 om_inv_1
xs_n450 a_n450 m_n450 vdd 0 stage wn=0.9 wp=3.06
xo_n450 m_n450 x_n450 vdd 0 stage wn=1.2 wp=4.08
c_n450  x_n450 0 {cload}
xd_n500 in  a_n500 vdd 0 om_inv_1
xs_n500 a_n500 m_n500 vdd 0 stage wn=1 wp=3.4
xo_n500 m_n500 x_n500 vdd 0 stage wn=1.2 wp=4.08
c_n500  x_n500 0 {cload}
xd_n600 in  a_n600 vdd 0 om_inv_1
xs_n600 a_n600 m_n600 vdd 0 stage wn=1.2 wp=4.08
xo_n600 m_n600 x_n600 vdd 0 stage wn=1.2 wp=4.08
c_n600  x_n600 0 {cload}

.tran 1p 11n

* driver input rise to X fall, input fall to X rise, at half the supply
.meas tran n300_fall trig v(in) val=half rise=1 targ v(x_n300) val=half fall=1
.meas tran n300_rise trig v(in) val=half fall=1 targ v(x_n300) val=half rise=1
.meas tran n325_fall trig v(in) val=half rise=1 targ v(x_n325) val=half fall=1
.meas tran n325_rise trig v(in) val=half fall=1 targ v(x_n325) val=half rise=1
.meas tran n350_fall trig v(in) val=half rise=1 targ v(x_n350) val=half fall=1
.meas tran n350_rise trig v(in) val=half fall=1 targ v(x_n350) val=half rise=1
.meas tran n375_fall trig v(in) val=half rise=1 targ v(x_n375) val=half fall=1
.meas tran n375_rise trig v(in) val=half fall=1 targ v(x_n375) val=half rise=1
.meas tran n400_fall trig v(in) val=half rise=1 targ v(x_n400) val=half fall=1
.meas tran n400_rise trig v(in) val=half fall=1 targ v(x_n400) val=half rise=1
.meas tran n450_fall trig v(in) val=half rise=1 targ v(x_n450) val=half fall=1
.meas tran n450_rise trig v(in) val=half fall=1 targ v(x_n450) val=half rise=1
.meas tran n500_fall trig v(in) val=half rise=1 targ v(x_n500) val=half fall=1
.meas tran n500_rise trig v(in) val=half fall=1 targ v(x_n500) val=half rise=1
.meas tran n600_fall trig v(in) val=half rise=1 targ v(x_n600) val=half fall=1
.meas tran n600_rise trig v(in) val=half fall=1 targ v(x_n600) val=half rise=1

.end
