* dc_eds_cmos_levels.sp : voter inputs straight at CMOS levels, to be refused

.param iss = 30u

vdd  vdd 0 {vdd}
iref vdd vbn {iss}
xref vbn vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1

* copies A and B at 1, C at 0, on the voter's pins with no input stage
xdut vdd 0 vdd 0 0 vdd vbn y y_n vdd 0 om_cmlmaj3_eds

vsweep sweep 0 0
.dc vsweep 0 1 1
.meas dc vy find v(y) at=0
.end
