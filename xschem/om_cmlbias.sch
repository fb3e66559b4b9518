v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_cmlbias.sch : MCML tail bias, NMOS mirror reference
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -50 {lab=IREF}
N 20 30 20 50 {lab=VSS}
N -20 0 -40 0 {lab=VBN}
N 20 0 40 0 {lab=VSS}
N 220 -30 220 -50 {lab=IREF}
N 220 30 220 50 {lab=VBN}
N 180 0 160 0 {lab=VDD}
N 220 0 240 0 {lab=VSS}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 50 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNR
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -50 0 0 {name=l5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 220 50 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 160 0 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MNS
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=IREF}
C {opin.sym} -400 -160 0 0 {name=p2 lab=VBN}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VSS}
