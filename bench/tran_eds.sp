* tran_eds.sp : om_cmlmaj3_eds output swing in a transient

.param iss   = 30u
.param cload = 10f
.param tedge = 200p

* reference current into om_cmlbias
vdd   vdd 0   {vdd}
iref  vdd ref {iss}
xbias ref vbn vdd 0 om_cmlbias

* copy A toggles at CMOS levels with B at 1 and C at 0, so Y follows A
vqa   qa   0 pulse(0 {vdd} 20n {tedge} {tedge} 20n 40n)
vqa_n qa_n 0 pulse({vdd} 0 20n {tedge} {tedge} 20n 40n)
xa    qa   qa_n vbn a a_n vdd 0 om_cmos2cml
xb    vdd  0    vbn b b_n vdd 0 om_cmos2cml
xc    0    vdd  vbn c c_n vdd 0 om_cmos2cml
xdut  a a_n b b_n c c_n vbn y y_n vdd 0 om_cmlmaj3_eds
cy    y   0 {cload}
cyn   y_n 0 {cload}

.tran 10p 80n

* settled levels, the last 4 ns of each half period
.meas tran y_high  avg v(y)   from=36n to=40n
.meas tran y_low   avg v(y)   from=56n to=60n
.meas tran yn_high avg v(y_n) from=56n to=60n
.meas tran yn_low  avg v(y_n) from=36n to=40n
.meas tran swing_y  param='y_high - y_low'
.meas tran swing_yn param='yn_high - yn_low'
.end
