* tran_bias.sp : om_cmlbias VBN step when 16 voting paths toggle

.param iss   = 30u
.param cload = 10f
.param tedge = 200p

* every copy of every path toggles at 10 ns and 30 ns
vdd   vdd 0   {vdd}
vq    q   0   pulse(0 {vdd} 10n {tedge} {tedge} 20n 40n)
vq_n  q_n 0   pulse({vdd} 0 10n {tedge} {tedge} 20n 40n)

* reference current into one om_cmlbias for all paths
iref  vdd ref {iss}
xbias ref vbn vdd 0 om_cmlbias

* one voting path: three input stages and the voter, loaded
.subckt path q q_n vbn vdd
xa    q q_n vbn a a_n vdd 0 om_cmos2cml
xb    q q_n vbn b b_n vdd 0 om_cmos2cml
xc    q q_n vbn c c_n vdd 0 om_cmos2cml
xdut  a a_n b b_n c c_n vbn y y_n vdd 0 om_cmlmaj3_eds
cy    y   0 {cload}
cyn   y_n 0 {cload}
.ends

* sixteen paths
xp0  q q_n vbn vdd path
xp1  q q_n vbn vdd path
xp2  q q_n vbn vdd path
xp3  q q_n vbn vdd path
xp4  q q_n vbn vdd path
xp5  q q_n vbn vdd path
xp6  q q_n vbn vdd path
xp7  q q_n vbn vdd path
xp8  q q_n vbn vdd path
xp9  q q_n vbn vdd path
xp10 q q_n vbn vdd path
xp11 q q_n vbn vdd path
xp12 q q_n vbn vdd path
xp13 q q_n vbn vdd path
xp14 q q_n vbn vdd path
xp15 q q_n vbn vdd path

.tran 10p 50n

* VBN at rest, its extremes after each edge and 2 ns after it
.meas tran rest      avg v(vbn) from=6n  to=10n
.meas tran rise_low  min v(vbn) from=10n to=30n
.meas tran rise_high max v(vbn) from=10n to=30n
.meas tran fall_low  min v(vbn) from=30n to=50n
.meas tran fall_high max v(vbn) from=30n to=50n
.meas tran vbn_rest      param='rest'
.meas tran vbn_rise_low  param='rise_low'
.meas tran vbn_rise_high param='rise_high'
.meas tran vbn_fall_low  param='fall_low'
.meas tran vbn_fall_high param='fall_high'
.meas tran vbn_rise_2ns  find v(vbn) at=12.1n
.meas tran vbn_fall_2ns  find v(vbn) at=32.1n
.end
