* dc_bias.sp : om_cmlbias tail current against IREF, 10 to 100 uA

.param wtail = 4u
.param ltail = 4u

* The output device has the voters' tail size. Its drain is held 1.15 V
* below VDD, where a voter's tail node sits at 30 uA at both corners
* (2.163 V at tt, 1.835 V at ss), so that a voter's own collapse at high
* current does not enter the mirror's figure.
vdd   vdd   0   {vdd}
iref  vdd   ref 30u
xbias ref   vbn vdd 0 om_cmlbias
vtail drain 0   {vdd - 1.15}
xtail drain vbn 0 0 sg13_hv_nmos w={wtail} l={ltail} ng=1 m=1

.dc iref 10u 100u 10u

* tail current at each reference current
.meas dc iss_10 find par('-i(vtail)') at=10u
.meas dc iss_20 find par('-i(vtail)') at=20u
.meas dc iss_30 find par('-i(vtail)') at=30u
.meas dc iss_40 find par('-i(vtail)') at=40u
.meas dc iss_50 find par('-i(vtail)') at=50u
.meas dc iss_60 find par('-i(vtail)') at=60u
.meas dc iss_70 find par('-i(vtail)') at=70u
.meas dc iss_80 find par('-i(vtail)') at=80u
.meas dc iss_90 find par('-i(vtail)') at=90u
.meas dc iss_100 find par('-i(vtail)') at=100u
.end
