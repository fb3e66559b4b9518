* dc_eds_fixed_swing.sp : voter inputs from a fixed 0.4 V swing, to be refused

.param iss   = 30u
.param swing = 0.4

vdd  vdd 0 {vdd}
iref vdd vbn {iss}
xref vbn vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1

* one stage drives A, fixed sources drive B and C
vlow low 0 {vdd - swing}
xa   vdd 0 vbn a a_n vdd 0 om_cmos2cml
xdut a a_n low vdd low
+    vdd vbn y y_n vdd 0 om_cmlmaj3_eds

vsweep sweep 0 0
.dc vsweep 0 1 1
.meas dc vy find v(y) at=0
.end
