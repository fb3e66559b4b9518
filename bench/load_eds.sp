* load_eds.sp : one om_cmlmaj3_eds load, drain voltage at a set current

.param ion = 30u

* triode PMOS load of the voter's size, gate on VSS
vdd vdd 0 {vdd}
vs  vdd s 0
vd  d   0 {vdd}
xl  d   0 s vdd sg13_hv_pmos w=0.55u l=0.45u ng=1 m=1

.dc vd 1.5 {vdd} 1m

* I_on times the load's large-signal resistance at I_on
.meas dc drain_at_ion find v(d) when i(vs)=ion
.meas dc ion_rd param='vdd - drain_at_ion'
.end
