* om_cmos2cml: input capacitance of A by charge sharing with a series capacitor
.lib cornerMOShv.lib mos_tt
.temp 25
.include om_cmos2cml.spice
.include om_cmlbias.spice

* a 100 fF capacitor from a step of 3.42 V leaves A near 3.3 V, and the
* charge it gives is the charge that A takes over its swing
vdd vdd 0 3.3
iref vdd ref 30u
xbias ref vbn vdd 0 om_cmlbias
vstep s 0 pwl(0 0 1n 0 1.2n 3.42)
cs s a 100f
rdc a 0 1T
x0 a 0 vbn y y_n vdd 0 om_cmos2cml

.tran 0.01n 6n
.meas tran va find v(a) at=6n
.end
