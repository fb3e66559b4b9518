* dc_eds_other_bias.sp : input stages on another bias than the voter, to be refused

.param iss = 30u

vdd   vdd 0 {vdd}
iref  vdd vbn {iss}
iref2 vdd vbn2 {2 * iss}
xref  vbn vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xref2 vbn2 vbn2 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1

xa   vdd 0   vbn2 a a_n vdd 0 om_cmos2cml
xb   vdd 0   vbn2 b b_n vdd 0 om_cmos2cml
xc   0   vdd vbn2 c c_n vdd 0 om_cmos2cml
xdut a a_n b b_n c c_n vbn y y_n vdd 0 om_cmlmaj3_eds

vsweep sweep 0 0
.dc vsweep 0 1 1
.meas dc vy find v(y) at=0
.end
