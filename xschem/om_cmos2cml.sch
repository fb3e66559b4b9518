v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_cmos2cml.sch : MCML input stage, CMOS copy in
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 20 -330 20 -350 {lab=VDD}
N 20 -270 20 -250 {lab=Y}
N -20 -300 -40 -300 {lab=VSS}
N 20 -300 40 -300 {lab=VDD}
N 180 -330 180 -350 {lab=VDD}
N 180 -270 180 -250 {lab=Y_N}
N 140 -300 120 -300 {lab=VSS}
N 180 -300 200 -300 {lab=VDD}
N 20 -30 20 -50 {lab=Y_N}
N 20 30 20 50 {lab=tail}
N -20 0 -40 0 {lab=A}
N 20 0 40 0 {lab=VSS}
N 180 -30 180 -50 {lab=Y}
N 180 30 180 50 {lab=tail}
N 140 0 120 0 {lab=A_N}
N 180 0 200 0 {lab=VSS}
N 100 170 100 150 {lab=tail}
N 100 230 100 250 {lab=VSS}
N 60 200 40 200 {lab=VBN}
N 100 200 120 200 {lab=VSS}
C {lab_pin.sym} 20 -350 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -250 0 0 {name=l2 sig_type=std_logic lab=Y}
C {lab_pin.sym} -40 -300 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 -300 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPL1
l=0.45u
w=0.55u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -350 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -250 0 0 {name=l6 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 120 -300 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -300 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -300 0 0 {name=MPL2
l=0.45u
w=0.55u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -50 0 0 {name=l9 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 20 50 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} -40 0 0 0 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 40 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -50 0 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 50 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 0 0 0 {name=l15 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 200 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 0 0 0 {name=MN2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 150 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 100 250 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 200 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 200 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 200 0 0 {name=MNT
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=A_N}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=VBN}
C {opin.sym} -400 -80 0 0 {name=p4 lab=Y}
C {opin.sym} -400 -40 0 0 {name=p5 lab=Y_N}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p7 lab=VSS}
