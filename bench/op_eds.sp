* op_eds.sp : om_cmlmaj3_eds operating point of each level, A=1 B=0 C=1

.param iss = 30u

* reference current into om_cmlbias
vdd   vdd 0   {vdd}
iref  vdd ref {iss}
xbias ref vbn vdd 0 om_cmlbias

* one voting path; every level decides at this pattern
xa   vdd 0   vbn a a_n vdd 0 om_cmos2cml
xb   0   vdd vbn b b_n vdd 0 om_cmos2cml
xc   vdd 0   vbn c c_n vdd 0 om_cmos2cml
xdut a a_n b b_n c c_n vbn y y_n vdd 0 om_cmlmaj3_eds

* zero-bias threshold of a pair device, the reference of the low output
vgref gref 0 0.6
vdref dref 0 0.1
xvth  dref gref 0 0 sg13_hv_nmos w=20u l=0.45u ng=4 m=1

.control
op
let top_source   = v(xdut.n10)
let top_on_vds   = @n.xdut.xmmc3.nsg13_hv_nmos[vds]
let top_off_vgs  = @n.xdut.xmmc4.nsg13_hv_nmos[vgs]
let top_off_vth  = @n.xdut.xmmc4.nsg13_hv_nmos[vth]
let mid_source   = v(xdut.n1)
let mid_on_vds   = @n.xdut.xmmb2.nsg13_hv_nmos[vds]
let mid_off_vgs  = @n.xdut.xmmb1.nsg13_hv_nmos[vgs]
let mid_off_vth  = @n.xdut.xmmb1.nsg13_hv_nmos[vth]
let bot_source   = v(xdut.tail)
let bot_on_vds   = @n.xdut.xmma1.nsg13_hv_nmos[vds]
let bot_off_vgs  = @n.xdut.xmma2.nsg13_hv_nmos[vgs]
let bot_off_vth  = @n.xdut.xmma2.nsg13_hv_nmos[vth]
let tail_vds     = @n.xdut.xmmnt.nsg13_hv_nmos[vds]
let tail_vdsat   = @n.xdut.xmmnt.nsg13_hv_nmos[vdss]
let tail_ids     = @n.xdut.xmmnt.nsg13_hv_nmos[ids]
let out_high     = v(y)
let out_low      = v(y_n)
let stage_low    = v(a_n)
let vth_zero     = @n.xvth.nsg13_hv_nmos[vth]
print top_source top_on_vds top_off_vgs top_off_vth
print mid_source mid_on_vds mid_off_vgs mid_off_vth
print bot_source bot_on_vds bot_off_vgs bot_off_vth
print tail_vds tail_vdsat tail_ids
print out_high out_low stage_low vth_zero
.endc
.end
