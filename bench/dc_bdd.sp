* dc_bdd.sp : om_cmlmaj3_bdd DC levels through three om_cmos2cml stages

.param iss  = 30u
.param wrep = 0.55u

* reference current into om_cmlbias
vdd   vdd 0   {vdd}
iref  vdd ref {iss}
xbias ref vbn vdd 0 om_cmlbias

* one voting path: three input stages from CMOS copies, the voter, and a
* replica of its load held at each output voltage
.subckt path qa qa_n qb qb_n qc qc_n vbn vdd
xa   qa qa_n vbn a a_n vdd 0 om_cmos2cml
xb   qb qb_n vbn b b_n vdd 0 om_cmos2cml
xc   qc qc_n vbn c c_n vdd 0 om_cmos2cml
vsup vdd sup 0
xdut a a_n b b_n c c_n vbn y y_n sup 0 om_cmlmaj3_bdd
ey   ry  0 y   0 1
eyn  ryn 0 y_n 0 1
vry  vdd sy  0
vryn vdd syn 0
xry  ry  0 sy  vdd sg13_hv_pmos w={wrep} l=0.45u ng=1 m=1
xryn ryn 0 syn vdd sg13_hv_pmos w={wrep} l=0.45u ng=1 m=1
.ends

* the eight patterns, copies A B C as bits 2 1 0 of the name
xp0 0   vdd 0   vdd 0   vdd vbn vdd path
xp1 0   vdd 0   vdd vdd 0   vbn vdd path
xp2 0   vdd vdd 0   0   vdd vbn vdd path
xp3 0   vdd vdd 0   vdd 0   vbn vdd path
xp4 vdd 0   0   vdd 0   vdd vbn vdd path
xp5 vdd 0   0   vdd vdd 0   vbn vdd path
xp6 vdd 0   vdd 0   0   vdd vbn vdd path
xp7 vdd 0   vdd 0   vdd 0   vbn vdd path

* upsets: one copy with both lines low (lo) or high (hi), the other two at 0 or 1
xua_lo0 0   0   0   vdd 0   vdd vbn vdd path
xua_lo1 0   0   vdd 0   vdd 0   vbn vdd path
xua_hi0 vdd vdd 0   vdd 0   vdd vbn vdd path
xua_hi1 vdd vdd vdd 0   vdd 0   vbn vdd path
xub_lo0 0   vdd 0   0   0   vdd vbn vdd path
xub_lo1 vdd 0   0   0   vdd 0   vbn vdd path
xub_hi0 0   vdd vdd vdd 0   vdd vbn vdd path
xub_hi1 vdd 0   vdd vdd vdd 0   vbn vdd path
xuc_lo0 0   vdd 0   vdd 0   0   vbn vdd path
xuc_lo1 vdd 0   vdd 0   0   0   vbn vdd path
xuc_hi0 0   vdd 0   vdd vdd vdd vbn vdd path
xuc_hi1 vdd 0   vdd 0   vdd vdd vbn vdd path

* A DC measure needs two points, so a spare source is swept. The sparse
* solver KLU finds the same operating points of the twenty paths in about
* half the time, which each mismatch sample of the sign-off run repeats.
vsweep sweep 0 0
.options klu
.dc vsweep 0 1 1

* set current
.meas dc iss_set param='iss'

* p0
.meas dc p0_isup find i(v.xp0.vsup) at=0
.meas dc p0_iy   find i(v.xp0.vry)  at=0
.meas dc p0_iyn  find i(v.xp0.vryn) at=0
.meas dc p0_vy   find v(xp0.y)      at=0
.meas dc p0_vyn  find v(xp0.y_n)    at=0

* p1
.meas dc p1_isup find i(v.xp1.vsup) at=0
.meas dc p1_iy   find i(v.xp1.vry)  at=0
.meas dc p1_iyn  find i(v.xp1.vryn) at=0
.meas dc p1_vy   find v(xp1.y)      at=0
.meas dc p1_vyn  find v(xp1.y_n)    at=0

* p2
.meas dc p2_isup find i(v.xp2.vsup) at=0
.meas dc p2_iy   find i(v.xp2.vry)  at=0
.meas dc p2_iyn  find i(v.xp2.vryn) at=0
.meas dc p2_vy   find v(xp2.y)      at=0
.meas dc p2_vyn  find v(xp2.y_n)    at=0

* p3
.meas dc p3_isup find i(v.xp3.vsup) at=0
.meas dc p3_iy   find i(v.xp3.vry)  at=0
.meas dc p3_iyn  find i(v.xp3.vryn) at=0
.meas dc p3_vy   find v(xp3.y)      at=0
.meas dc p3_vyn  find v(xp3.y_n)    at=0

* p4
.meas dc p4_isup find i(v.xp4.vsup) at=0
.meas dc p4_iy   find i(v.xp4.vry)  at=0
.meas dc p4_iyn  find i(v.xp4.vryn) at=0
.meas dc p4_vy   find v(xp4.y)      at=0
.meas dc p4_vyn  find v(xp4.y_n)    at=0

* p5
.meas dc p5_isup find i(v.xp5.vsup) at=0
.meas dc p5_iy   find i(v.xp5.vry)  at=0
.meas dc p5_iyn  find i(v.xp5.vryn) at=0
.meas dc p5_vy   find v(xp5.y)      at=0
.meas dc p5_vyn  find v(xp5.y_n)    at=0

* p6
.meas dc p6_isup find i(v.xp6.vsup) at=0
.meas dc p6_iy   find i(v.xp6.vry)  at=0
.meas dc p6_iyn  find i(v.xp6.vryn) at=0
.meas dc p6_vy   find v(xp6.y)      at=0
.meas dc p6_vyn  find v(xp6.y_n)    at=0

* p7
.meas dc p7_isup find i(v.xp7.vsup) at=0
.meas dc p7_iy   find i(v.xp7.vry)  at=0
.meas dc p7_iyn  find i(v.xp7.vryn) at=0
.meas dc p7_vy   find v(xp7.y)      at=0
.meas dc p7_vyn  find v(xp7.y_n)    at=0

* ua_lo0
.meas dc ua_lo0_isup find i(v.xua_lo0.vsup) at=0
.meas dc ua_lo0_iy   find i(v.xua_lo0.vry)  at=0
.meas dc ua_lo0_iyn  find i(v.xua_lo0.vryn) at=0
.meas dc ua_lo0_vy   find v(xua_lo0.y)      at=0
.meas dc ua_lo0_vyn  find v(xua_lo0.y_n)    at=0

* ua_lo1
.meas dc ua_lo1_isup find i(v.xua_lo1.vsup) at=0
.meas dc ua_lo1_iy   find i(v.xua_lo1.vry)  at=0
.meas dc ua_lo1_iyn  find i(v.xua_lo1.vryn) at=0
.meas dc ua_lo1_vy   find v(xua_lo1.y)      at=0
.meas dc ua_lo1_vyn  find v(xua_lo1.y_n)    at=0

* ua_hi0
.meas dc ua_hi0_isup find i(v.xua_hi0.vsup) at=0
.meas dc ua_hi0_iy   find i(v.xua_hi0.vry)  at=0
.meas dc ua_hi0_iyn  find i(v.xua_hi0.vryn) at=0
.meas dc ua_hi0_vy   find v(xua_hi0.y)      at=0
.meas dc ua_hi0_vyn  find v(xua_hi0.y_n)    at=0

* ua_hi1
.meas dc ua_hi1_isup find i(v.xua_hi1.vsup) at=0
.meas dc ua_hi1_iy   find i(v.xua_hi1.vry)  at=0
.meas dc ua_hi1_iyn  find i(v.xua_hi1.vryn) at=0
.meas dc ua_hi1_vy   find v(xua_hi1.y)      at=0
.meas dc ua_hi1_vyn  find v(xua_hi1.y_n)    at=0

* ub_lo0
.meas dc ub_lo0_isup find i(v.xub_lo0.vsup) at=0
.meas dc ub_lo0_iy   find i(v.xub_lo0.vry)  at=0
.meas dc ub_lo0_iyn  find i(v.xub_lo0.vryn) at=0
.meas dc ub_lo0_vy   find v(xub_lo0.y)      at=0
.meas dc ub_lo0_vyn  find v(xub_lo0.y_n)    at=0

* ub_lo1
.meas dc ub_lo1_isup find i(v.xub_lo1.vsup) at=0
.meas dc ub_lo1_iy   find i(v.xub_lo1.vry)  at=0
.meas dc ub_lo1_iyn  find i(v.xub_lo1.vryn) at=0
.meas dc ub_lo1_vy   find v(xub_lo1.y)      at=0
.meas dc ub_lo1_vyn  find v(xub_lo1.y_n)    at=0

* ub_hi0
.meas dc ub_hi0_isup find i(v.xub_hi0.vsup) at=0
.meas dc ub_hi0_iy   find i(v.xub_hi0.vry)  at=0
.meas dc ub_hi0_iyn  find i(v.xub_hi0.vryn) at=0
.meas dc ub_hi0_vy   find v(xub_hi0.y)      at=0
.meas dc ub_hi0_vyn  find v(xub_hi0.y_n)    at=0

* ub_hi1
.meas dc ub_hi1_isup find i(v.xub_hi1.vsup) at=0
.meas dc ub_hi1_iy   find i(v.xub_hi1.vry)  at=0
.meas dc ub_hi1_iyn  find i(v.xub_hi1.vryn) at=0
.meas dc ub_hi1_vy   find v(xub_hi1.y)      at=0
.meas dc ub_hi1_vyn  find v(xub_hi1.y_n)    at=0

* uc_lo0
.meas dc uc_lo0_isup find i(v.xuc_lo0.vsup) at=0
.meas dc uc_lo0_iy   find i(v.xuc_lo0.vry)  at=0
.meas dc uc_lo0_iyn  find i(v.xuc_lo0.vryn) at=0
.meas dc uc_lo0_vy   find v(xuc_lo0.y)      at=0
.meas dc uc_lo0_vyn  find v(xuc_lo0.y_n)    at=0

* uc_lo1
.meas dc uc_lo1_isup find i(v.xuc_lo1.vsup) at=0
.meas dc uc_lo1_iy   find i(v.xuc_lo1.vry)  at=0
.meas dc uc_lo1_iyn  find i(v.xuc_lo1.vryn) at=0
.meas dc uc_lo1_vy   find v(xuc_lo1.y)      at=0
.meas dc uc_lo1_vyn  find v(xuc_lo1.y_n)    at=0

* uc_hi0
.meas dc uc_hi0_isup find i(v.xuc_hi0.vsup) at=0
.meas dc uc_hi0_iy   find i(v.xuc_hi0.vry)  at=0
.meas dc uc_hi0_iyn  find i(v.xuc_hi0.vryn) at=0
.meas dc uc_hi0_vy   find v(xuc_hi0.y)      at=0
.meas dc uc_hi0_vyn  find v(xuc_hi0.y_n)    at=0

* uc_hi1
.meas dc uc_hi1_isup find i(v.xuc_hi1.vsup) at=0
.meas dc uc_hi1_iy   find i(v.xuc_hi1.vry)  at=0
.meas dc uc_hi1_iyn  find i(v.xuc_hi1.vryn) at=0
.meas dc uc_hi1_vy   find v(xuc_hi1.y)      at=0
.meas dc uc_hi1_vyn  find v(xuc_hi1.y_n)    at=0
.end
