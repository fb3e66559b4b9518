v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_cmlmaj3_bdd.sch : MCML majority, BDD tree with split C nodes
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 20 -430 20 -450 {lab=VDD}
N 20 -370 20 -350 {lab=Y}
N -20 -400 -40 -400 {lab=VSS}
N 20 -400 40 -400 {lab=VDD}
N 180 -430 180 -450 {lab=VDD}
N 180 -370 180 -350 {lab=Y_N}
N 140 -400 120 -400 {lab=VSS}
N 180 -400 200 -400 {lab=VDD}
N 20 -180 20 -200 {lab=Y_N}
N 20 -120 20 -100 {lab=u1}
N -20 -150 -40 -150 {lab=C}
N 20 -150 40 -150 {lab=VSS}
N 180 -180 180 -200 {lab=Y}
N 180 -120 180 -100 {lab=u1}
N 140 -150 120 -150 {lab=C_N}
N 180 -150 200 -150 {lab=VSS}
N 340 -180 340 -200 {lab=Y_N}
N 340 -120 340 -100 {lab=u0}
N 300 -150 280 -150 {lab=C}
N 340 -150 360 -150 {lab=VSS}
N 500 -180 500 -200 {lab=Y}
N 500 -120 500 -100 {lab=u0}
N 460 -150 440 -150 {lab=C_N}
N 500 -150 520 -150 {lab=VSS}
N 20 20 20 0 {lab=Y_N}
N 20 80 20 100 {lab=n1}
N -20 50 -40 50 {lab=B}
N 20 50 40 50 {lab=VSS}
N 180 20 180 0 {lab=u1}
N 180 80 180 100 {lab=n1}
N 140 50 120 50 {lab=B_N}
N 180 50 200 50 {lab=VSS}
N 340 20 340 0 {lab=u0}
N 340 80 340 100 {lab=n0}
N 300 50 280 50 {lab=B}
N 340 50 360 50 {lab=VSS}
N 500 20 500 0 {lab=Y}
N 500 80 500 100 {lab=n0}
N 460 50 440 50 {lab=B_N}
N 500 50 520 50 {lab=VSS}
N 100 220 100 200 {lab=n1}
N 100 280 100 300 {lab=tail}
N 60 250 40 250 {lab=A}
N 100 250 120 250 {lab=VSS}
N 420 220 420 200 {lab=n0}
N 420 280 420 300 {lab=tail}
N 380 250 360 250 {lab=A_N}
N 420 250 440 250 {lab=VSS}
N 260 420 260 400 {lab=tail}
N 260 480 260 500 {lab=VSS}
N 220 450 200 450 {lab=VBN}
N 260 450 280 450 {lab=VSS}
C {lab_pin.sym} 20 -450 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -350 0 0 {name=l2 sig_type=std_logic lab=Y}
C {lab_pin.sym} -40 -400 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 -400 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPL1
l=0.45u
w=0.55u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -450 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -350 0 0 {name=l6 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 120 -400 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -400 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -400 0 0 {name=MPL2
l=0.45u
w=0.55u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -200 0 0 {name=l9 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 20 -100 0 0 {name=l10 sig_type=std_logic lab=u1}
C {lab_pin.sym} -40 -150 0 0 {name=l11 sig_type=std_logic lab=C}
C {lab_pin.sym} 40 -150 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=MC1
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -200 0 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 -100 0 0 {name=l14 sig_type=std_logic lab=u1}
C {lab_pin.sym} 120 -150 0 0 {name=l15 sig_type=std_logic lab=C_N}
C {lab_pin.sym} 200 -150 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -150 0 0 {name=MC2
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -200 0 0 {name=l17 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 340 -100 0 0 {name=l18 sig_type=std_logic lab=u0}
C {lab_pin.sym} 280 -150 0 0 {name=l19 sig_type=std_logic lab=C}
C {lab_pin.sym} 360 -150 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -150 0 0 {name=MC3
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -200 0 0 {name=l21 sig_type=std_logic lab=Y}
C {lab_pin.sym} 500 -100 0 0 {name=l22 sig_type=std_logic lab=u0}
C {lab_pin.sym} 440 -150 0 0 {name=l23 sig_type=std_logic lab=C_N}
C {lab_pin.sym} 520 -150 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 -150 0 0 {name=MC4
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 0 0 0 {name=l25 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 20 100 0 0 {name=l26 sig_type=std_logic lab=n1}
C {lab_pin.sym} -40 50 0 0 {name=l27 sig_type=std_logic lab=B}
C {lab_pin.sym} 40 50 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MB1
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l29 sig_type=std_logic lab=u1}
C {lab_pin.sym} 180 100 0 0 {name=l30 sig_type=std_logic lab=n1}
C {lab_pin.sym} 120 50 0 0 {name=l31 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 200 50 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 50 0 0 {name=MB2
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 0 0 0 {name=l33 sig_type=std_logic lab=u0}
C {lab_pin.sym} 340 100 0 0 {name=l34 sig_type=std_logic lab=n0}
C {lab_pin.sym} 280 50 0 0 {name=l35 sig_type=std_logic lab=B}
C {lab_pin.sym} 360 50 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 50 0 0 {name=MB3
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 0 0 0 {name=l37 sig_type=std_logic lab=Y}
C {lab_pin.sym} 500 100 0 0 {name=l38 sig_type=std_logic lab=n0}
C {lab_pin.sym} 440 50 0 0 {name=l39 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 520 50 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 50 0 0 {name=MB4
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 200 0 0 {name=l41 sig_type=std_logic lab=n1}
C {lab_pin.sym} 100 300 0 0 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 40 250 0 0 {name=l43 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 250 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 250 0 0 {name=MA1
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 200 0 0 {name=l45 sig_type=std_logic lab=n0}
C {lab_pin.sym} 420 300 0 0 {name=l46 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 250 0 0 {name=l47 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 440 250 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=MA2
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 400 0 0 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 500 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 450 0 0 {name=l51 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 280 450 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 450 0 0 {name=MNT
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=A_N}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=B}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=B_N}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=C}
C {ipin.sym} -400 0 0 0 {name=p6 lab=C_N}
C {ipin.sym} -400 40 0 0 {name=p7 lab=VBN}
C {opin.sym} -400 80 0 0 {name=p8 lab=Y}
C {opin.sym} -400 120 0 0 {name=p9 lab=Y_N}
C {iopin.sym} -400 160 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 200 0 0 {name=p11 lab=VSS}
