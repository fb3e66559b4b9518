* inv_vm.sp : om_inv_1 switching threshold against PMOS width

.lib cornerMOShv.lib mos_tt
.temp 25

.param vsupply = 3.3
.param wn      = 0.60u
.param len     = 0.45u

vdd  vdd 0 {vsupply}
vin  a   0 0

* one inverter a PMOS width, all on the same input
xn196 y196 a 0 0 sg13_hv_nmos w=wn l=len ng=1 m=1
xp196 y196 a vdd vdd sg13_hv_pmos w=1.96u l=len ng=1 m=1
xn198 y198 a 0 0 sg13_hv_nmos w=wn l=len ng=1 m=1
xp198 y198 a vdd vdd sg13_hv_pmos w=1.98u l=len ng=1 m=1
xn200 y200 a 0 0 sg13_hv_nmos w=wn l=len ng=1 m=1
xp200 y200 a vdd vdd sg13_hv_pmos w=2.00u l=len ng=1 m=1
xn202 y202 a 0 0 sg13_hv_nmos w=wn l=len ng=1 m=1
xp202 y202 a vdd vdd sg13_hv_pmos w=2.02u l=len ng=1 m=1
xn204 y204 a 0 0 sg13_hv_nmos w=wn l=len ng=1 m=1
xp204 y204 a vdd vdd sg13_hv_pmos w=2.04u l=len ng=1 m=1
xn206 y206 a 0 0 sg13_hv_nmos w=wn l=len ng=1 m=1
xp206 y206 a vdd vdd sg13_hv_pmos w=2.06u l=len ng=1 m=1
xn208 y208 a 0 0 sg13_hv_nmos w=wn l=len ng=1 m=1
xp208 y208 a vdd vdd sg13_hv_pmos w=2.08u l=len ng=1 m=1

.dc vin 0 3.3 0.5m

* switching threshold, where the output equals the input
.meas dc vm_1p96 when v(y196)=v(a)
.meas dc vm_1p98 when v(y198)=v(a)
.meas dc vm_2p00 when v(y200)=v(a)
.meas dc vm_2p02 when v(y202)=v(a)
.meas dc vm_2p04 when v(y204)=v(a)
.meas dc vm_2p06 when v(y206)=v(a)
.meas dc vm_2p08 when v(y208)=v(a)
.end
