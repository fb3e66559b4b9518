* review_cml_pair.sp : one MCML pair, input levels and a both-low upset

.lib cornerMOShv.lib mos_tt
.temp 25

.param vsupply = 3.3
.param swing   = 0.4

vdd  vdd 0 {vsupply}
iref vdd vbn 50u
xref vbn vbn 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1

* one pair with triode PMOS loads and a mirrored tail
.subckt pair in in_n y y_n vdd vbn
vload_y   vdd ly  0
vload_yn  vdd lyn 0
xly   y   0 ly  vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
xlyn  y_n 0 lyn vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
xin   y_n in   tail 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xinn  y   in_n tail 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
vtail tail t 0
xtail t vbn 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends

* CMOS input levels
vc   c   0 {vsupply}
vcn  cn  0 0
xcmos c cn yc ycn vdd vbn pair

* MCML input levels
vm   m   0 {vsupply}
vmn  mn  0 {vsupply - swing}
xmcml m mn ym ymn vdd vbn pair

* both lines low after an upset
vu   u   0 0
vun  un  0 0
xupset u un yu yun vdd vbn pair

* A DC measure needs two points, so a spare source is swept.
vsweep sweep 0 0
.dc vsweep 0 1 1

* on-branch share of the tail current, and the tail under an upset
.meas dc vsr_cmos_pct  find par('100 * i(v.xcmos.vload_yn) / i(v.xcmos.vtail)')  at=0
.meas dc vsr_mcml_pct  find par('100 * i(v.xmcml.vload_yn) / i(v.xmcml.vtail)')  at=0
.meas dc tail_mcml_ua  find par('1e6 * i(v.xmcml.vtail)')                         at=0
.meas dc tail_upset_ua find par('1e6 * i(v.xupset.vtail)')                        at=0
.meas dc y_upset       find v(yu)                                                 at=0
.meas dc y_n_upset     find v(yun)                                                at=0
.end
