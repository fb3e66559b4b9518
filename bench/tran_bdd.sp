* tran_bdd.sp : om_cmlmaj3_bdd swing and delay under both backgrounds

.param iss   = 30u
.param cload = 10f
.param tedge = 200p

* The copy under test toggles every 20 ns, so each edge finds the idle
* branch of the tree idle for 20 ns. Levels and delays are read on the
* third and fourth edges (60 ns and 80 ns).
vdd   vdd 0   {vdd}
vq    q   0   pulse(0 {vdd} 20n {tedge} {tedge} 20n 40n)
vq_n  q_n 0   pulse({vdd} 0 20n {tedge} {tedge} 20n 40n)

* one voting path on its own om_cmlbias: three input stages from CMOS
* copies and the voter, with a load on each output
.subckt path qa qa_n qb qb_n qc qc_n vdd
iref  vdd ref {iss}
xbias ref vbn vdd 0 om_cmlbias
xa    qa qa_n vbn a a_n vdd 0 om_cmos2cml
xb    qb qb_n vbn b b_n vdd 0 om_cmos2cml
xc    qc qc_n vbn c c_n vdd 0 om_cmos2cml
xdut  a a_n b b_n c c_n vbn y y_n vdd 0 om_cmlmaj3_bdd
cy    y   0 {cload}
cyn   y_n 0 {cload}
.ends

* each copy toggled under both backgrounds of the other two
xa_b1c0 q   q_n vdd 0   0   vdd vdd path
xa_b0c1 q   q_n 0   vdd vdd 0   vdd path
xb_a1c0 vdd 0   q   q_n 0   vdd vdd path
xb_a0c1 0   vdd q   q_n vdd 0   vdd path
xc_a1b0 vdd 0   0   vdd q   q_n vdd path
xc_a0b1 0   vdd vdd 0   q   q_n vdd path

.control
tran 10p 100n

* a_b1c0
meas tran a_b1c0_y_high  avg v(xa_b1c0.y)   from=76n to=80n
meas tran a_b1c0_y_low   avg v(xa_b1c0.y)   from=96n to=100n
meas tran a_b1c0_yn_high avg v(xa_b1c0.y_n) from=96n to=100n
meas tran a_b1c0_yn_low  avg v(xa_b1c0.y_n) from=76n to=80n
let a_b1c0_y_mid  = (a_b1c0_y_high + a_b1c0_y_low) / 2
let a_b1c0_yn_mid = (a_b1c0_yn_high + a_b1c0_yn_low) / 2
let a_b1c0_in     = v(xa_b1c0.a) - v(xa_b1c0.a_n)
meas tran a_b1c0_in_rise when a_b1c0_in=0 rise=1 td=50n
meas tran a_b1c0_in_fall when a_b1c0_in=0 fall=1 td=70n
meas tran a_b1c0_y_rise  when v(xa_b1c0.y)=$&a_b1c0_y_mid rise=1 td=50n
meas tran a_b1c0_y_fall  when v(xa_b1c0.y)=$&a_b1c0_y_mid fall=1 td=70n
meas tran a_b1c0_yn_fall when v(xa_b1c0.y_n)=$&a_b1c0_yn_mid fall=1 td=50n
meas tran a_b1c0_yn_rise when v(xa_b1c0.y_n)=$&a_b1c0_yn_mid rise=1 td=70n
let a_b1c0_y_tplh  = a_b1c0_y_rise - a_b1c0_in_rise
let a_b1c0_y_tphl  = a_b1c0_y_fall - a_b1c0_in_fall
let a_b1c0_yn_tphl = a_b1c0_yn_fall - a_b1c0_in_rise
let a_b1c0_yn_tplh = a_b1c0_yn_rise - a_b1c0_in_fall
print a_b1c0_y_high a_b1c0_y_low a_b1c0_yn_high a_b1c0_yn_low
print a_b1c0_y_tplh a_b1c0_y_tphl a_b1c0_yn_tplh a_b1c0_yn_tphl

* a_b0c1
meas tran a_b0c1_y_high  avg v(xa_b0c1.y)   from=76n to=80n
meas tran a_b0c1_y_low   avg v(xa_b0c1.y)   from=96n to=100n
meas tran a_b0c1_yn_high avg v(xa_b0c1.y_n) from=96n to=100n
meas tran a_b0c1_yn_low  avg v(xa_b0c1.y_n) from=76n to=80n
let a_b0c1_y_mid  = (a_b0c1_y_high + a_b0c1_y_low) / 2
let a_b0c1_yn_mid = (a_b0c1_yn_high + a_b0c1_yn_low) / 2
let a_b0c1_in     = v(xa_b0c1.a) - v(xa_b0c1.a_n)
meas tran a_b0c1_in_rise when a_b0c1_in=0 rise=1 td=50n
meas tran a_b0c1_in_fall when a_b0c1_in=0 fall=1 td=70n
meas tran a_b0c1_y_rise  when v(xa_b0c1.y)=$&a_b0c1_y_mid rise=1 td=50n
meas tran a_b0c1_y_fall  when v(xa_b0c1.y)=$&a_b0c1_y_mid fall=1 td=70n
meas tran a_b0c1_yn_fall when v(xa_b0c1.y_n)=$&a_b0c1_yn_mid fall=1 td=50n
meas tran a_b0c1_yn_rise when v(xa_b0c1.y_n)=$&a_b0c1_yn_mid rise=1 td=70n
let a_b0c1_y_tplh  = a_b0c1_y_rise - a_b0c1_in_rise
let a_b0c1_y_tphl  = a_b0c1_y_fall - a_b0c1_in_fall
let a_b0c1_yn_tphl = a_b0c1_yn_fall - a_b0c1_in_rise
let a_b0c1_yn_tplh = a_b0c1_yn_rise - a_b0c1_in_fall
print a_b0c1_y_high a_b0c1_y_low a_b0c1_yn_high a_b0c1_yn_low
print a_b0c1_y_tplh a_b0c1_y_tphl a_b0c1_yn_tplh a_b0c1_yn_tphl

* b_a1c0
meas tran b_a1c0_y_high  avg v(xb_a1c0.y)   from=76n to=80n
meas tran b_a1c0_y_low   avg v(xb_a1c0.y)   from=96n to=100n
meas tran b_a1c0_yn_high avg v(xb_a1c0.y_n) from=96n to=100n
meas tran b_a1c0_yn_low  avg v(xb_a1c0.y_n) from=76n to=80n
let b_a1c0_y_mid  = (b_a1c0_y_high + b_a1c0_y_low) / 2
let b_a1c0_yn_mid = (b_a1c0_yn_high + b_a1c0_yn_low) / 2
let b_a1c0_in     = v(xb_a1c0.b) - v(xb_a1c0.b_n)
meas tran b_a1c0_in_rise when b_a1c0_in=0 rise=1 td=50n
meas tran b_a1c0_in_fall when b_a1c0_in=0 fall=1 td=70n
meas tran b_a1c0_y_rise  when v(xb_a1c0.y)=$&b_a1c0_y_mid rise=1 td=50n
meas tran b_a1c0_y_fall  when v(xb_a1c0.y)=$&b_a1c0_y_mid fall=1 td=70n
meas tran b_a1c0_yn_fall when v(xb_a1c0.y_n)=$&b_a1c0_yn_mid fall=1 td=50n
meas tran b_a1c0_yn_rise when v(xb_a1c0.y_n)=$&b_a1c0_yn_mid rise=1 td=70n
let b_a1c0_y_tplh  = b_a1c0_y_rise - b_a1c0_in_rise
let b_a1c0_y_tphl  = b_a1c0_y_fall - b_a1c0_in_fall
let b_a1c0_yn_tphl = b_a1c0_yn_fall - b_a1c0_in_rise
let b_a1c0_yn_tplh = b_a1c0_yn_rise - b_a1c0_in_fall
print b_a1c0_y_high b_a1c0_y_low b_a1c0_yn_high b_a1c0_yn_low
print b_a1c0_y_tplh b_a1c0_y_tphl b_a1c0_yn_tplh b_a1c0_yn_tphl

* b_a0c1
meas tran b_a0c1_y_high  avg v(xb_a0c1.y)   from=76n to=80n
meas tran b_a0c1_y_low   avg v(xb_a0c1.y)   from=96n to=100n
meas tran b_a0c1_yn_high avg v(xb_a0c1.y_n) from=96n to=100n
meas tran b_a0c1_yn_low  avg v(xb_a0c1.y_n) from=76n to=80n
let b_a0c1_y_mid  = (b_a0c1_y_high + b_a0c1_y_low) / 2
let b_a0c1_yn_mid = (b_a0c1_yn_high + b_a0c1_yn_low) / 2
let b_a0c1_in     = v(xb_a0c1.b) - v(xb_a0c1.b_n)
meas tran b_a0c1_in_rise when b_a0c1_in=0 rise=1 td=50n
meas tran b_a0c1_in_fall when b_a0c1_in=0 fall=1 td=70n
meas tran b_a0c1_y_rise  when v(xb_a0c1.y)=$&b_a0c1_y_mid rise=1 td=50n
meas tran b_a0c1_y_fall  when v(xb_a0c1.y)=$&b_a0c1_y_mid fall=1 td=70n
meas tran b_a0c1_yn_fall when v(xb_a0c1.y_n)=$&b_a0c1_yn_mid fall=1 td=50n
meas tran b_a0c1_yn_rise when v(xb_a0c1.y_n)=$&b_a0c1_yn_mid rise=1 td=70n
let b_a0c1_y_tplh  = b_a0c1_y_rise - b_a0c1_in_rise
let b_a0c1_y_tphl  = b_a0c1_y_fall - b_a0c1_in_fall
let b_a0c1_yn_tphl = b_a0c1_yn_fall - b_a0c1_in_rise
let b_a0c1_yn_tplh = b_a0c1_yn_rise - b_a0c1_in_fall
print b_a0c1_y_high b_a0c1_y_low b_a0c1_yn_high b_a0c1_yn_low
print b_a0c1_y_tplh b_a0c1_y_tphl b_a0c1_yn_tplh b_a0c1_yn_tphl

* c_a1b0
meas tran c_a1b0_y_high  avg v(xc_a1b0.y)   from=76n to=80n
meas tran c_a1b0_y_low   avg v(xc_a1b0.y)   from=96n to=100n
meas tran c_a1b0_yn_high avg v(xc_a1b0.y_n) from=96n to=100n
meas tran c_a1b0_yn_low  avg v(xc_a1b0.y_n) from=76n to=80n
let c_a1b0_y_mid  = (c_a1b0_y_high + c_a1b0_y_low) / 2
let c_a1b0_yn_mid = (c_a1b0_yn_high + c_a1b0_yn_low) / 2
let c_a1b0_in     = v(xc_a1b0.c) - v(xc_a1b0.c_n)
meas tran c_a1b0_in_rise when c_a1b0_in=0 rise=1 td=50n
meas tran c_a1b0_in_fall when c_a1b0_in=0 fall=1 td=70n
meas tran c_a1b0_y_rise  when v(xc_a1b0.y)=$&c_a1b0_y_mid rise=1 td=50n
meas tran c_a1b0_y_fall  when v(xc_a1b0.y)=$&c_a1b0_y_mid fall=1 td=70n
meas tran c_a1b0_yn_fall when v(xc_a1b0.y_n)=$&c_a1b0_yn_mid fall=1 td=50n
meas tran c_a1b0_yn_rise when v(xc_a1b0.y_n)=$&c_a1b0_yn_mid rise=1 td=70n
let c_a1b0_y_tplh  = c_a1b0_y_rise - c_a1b0_in_rise
let c_a1b0_y_tphl  = c_a1b0_y_fall - c_a1b0_in_fall
let c_a1b0_yn_tphl = c_a1b0_yn_fall - c_a1b0_in_rise
let c_a1b0_yn_tplh = c_a1b0_yn_rise - c_a1b0_in_fall
print c_a1b0_y_high c_a1b0_y_low c_a1b0_yn_high c_a1b0_yn_low
print c_a1b0_y_tplh c_a1b0_y_tphl c_a1b0_yn_tplh c_a1b0_yn_tphl

* c_a0b1
meas tran c_a0b1_y_high  avg v(xc_a0b1.y)   from=76n to=80n
meas tran c_a0b1_y_low   avg v(xc_a0b1.y)   from=96n to=100n
meas tran c_a0b1_yn_high avg v(xc_a0b1.y_n) from=96n to=100n
meas tran c_a0b1_yn_low  avg v(xc_a0b1.y_n) from=76n to=80n
let c_a0b1_y_mid  = (c_a0b1_y_high + c_a0b1_y_low) / 2
let c_a0b1_yn_mid = (c_a0b1_yn_high + c_a0b1_yn_low) / 2
let c_a0b1_in     = v(xc_a0b1.c) - v(xc_a0b1.c_n)
meas tran c_a0b1_in_rise when c_a0b1_in=0 rise=1 td=50n
meas tran c_a0b1_in_fall when c_a0b1_in=0 fall=1 td=70n
meas tran c_a0b1_y_rise  when v(xc_a0b1.y)=$&c_a0b1_y_mid rise=1 td=50n
meas tran c_a0b1_y_fall  when v(xc_a0b1.y)=$&c_a0b1_y_mid fall=1 td=70n
meas tran c_a0b1_yn_fall when v(xc_a0b1.y_n)=$&c_a0b1_yn_mid fall=1 td=50n
meas tran c_a0b1_yn_rise when v(xc_a0b1.y_n)=$&c_a0b1_yn_mid rise=1 td=70n
let c_a0b1_y_tplh  = c_a0b1_y_rise - c_a0b1_in_rise
let c_a0b1_y_tphl  = c_a0b1_y_fall - c_a0b1_in_fall
let c_a0b1_yn_tphl = c_a0b1_yn_fall - c_a0b1_in_rise
let c_a0b1_yn_tplh = c_a0b1_yn_rise - c_a0b1_in_fall
print c_a0b1_y_high c_a0b1_y_low c_a0b1_yn_high c_a0b1_yn_low
print c_a0b1_y_tplh c_a0b1_y_tphl c_a0b1_yn_tplh c_a0b1_yn_tphl

.endc
.end
