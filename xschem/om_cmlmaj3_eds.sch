v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_cmlmaj3_eds.sch : MCML majority, differential-symmetric tree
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
N 20 -120 20 -100 {lab=n11}
N -20 -150 -40 -150 {lab=C}
N 20 -150 40 -150 {lab=VSS}
N 180 -180 180 -200 {lab=Y_N}
N 180 -120 180 -100 {lab=n11}
N 140 -150 120 -150 {lab=C_N}
N 180 -150 200 -150 {lab=VSS}
N 340 -180 340 -200 {lab=Y_N}
N 340 -120 340 -100 {lab=n10}
N 300 -150 280 -150 {lab=C}
N 340 -150 360 -150 {lab=VSS}
N 500 -180 500 -200 {lab=Y}
N 500 -120 500 -100 {lab=n10}
N 460 -150 440 -150 {lab=C_N}
N 500 -150 520 -150 {lab=VSS}
N 660 -180 660 -200 {lab=Y_N}
N 660 -120 660 -100 {lab=n01}
N 620 -150 600 -150 {lab=C}
N 660 -150 680 -150 {lab=VSS}
N 820 -180 820 -200 {lab=Y}
N 820 -120 820 -100 {lab=n01}
N 780 -150 760 -150 {lab=C_N}
N 820 -150 840 -150 {lab=VSS}
N 980 -180 980 -200 {lab=Y}
N 980 -120 980 -100 {lab=n00}
N 940 -150 920 -150 {lab=C}
N 980 -150 1000 -150 {lab=VSS}
N 1140 -180 1140 -200 {lab=Y}
N 1140 -120 1140 -100 {lab=n00}
N 1100 -150 1080 -150 {lab=C_N}
N 1140 -150 1160 -150 {lab=VSS}
N 100 20 100 0 {lab=n11}
N 100 80 100 100 {lab=n1}
N 60 50 40 50 {lab=B}
N 100 50 120 50 {lab=VSS}
N 420 20 420 0 {lab=n10}
N 420 80 420 100 {lab=n1}
N 380 50 360 50 {lab=B_N}
N 420 50 440 50 {lab=VSS}
N 740 20 740 0 {lab=n01}
N 740 80 740 100 {lab=n0}
N 700 50 680 50 {lab=B}
N 740 50 760 50 {lab=VSS}
N 1060 20 1060 0 {lab=n00}
N 1060 80 1060 100 {lab=n0}
N 1020 50 1000 50 {lab=B_N}
N 1060 50 1080 50 {lab=VSS}
N 260 220 260 200 {lab=n1}
N 260 280 260 300 {lab=tail}
N 220 250 200 250 {lab=A}
N 260 250 280 250 {lab=VSS}
N 900 220 900 200 {lab=n0}
N 900 280 900 300 {lab=tail}
N 860 250 840 250 {lab=A_N}
N 900 250 920 250 {lab=VSS}
N 580 420 580 400 {lab=tail}
N 580 480 580 500 {lab=VSS}
N 540 450 520 450 {lab=VBN}
N 580 450 600 450 {lab=VSS}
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
C {lab_pin.sym} 20 -100 0 0 {name=l10 sig_type=std_logic lab=n11}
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
C {lab_pin.sym} 180 -200 0 0 {name=l13 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 180 -100 0 0 {name=l14 sig_type=std_logic lab=n11}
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
C {lab_pin.sym} 340 -100 0 0 {name=l18 sig_type=std_logic lab=n10}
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
C {lab_pin.sym} 500 -100 0 0 {name=l22 sig_type=std_logic lab=n10}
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
C {lab_pin.sym} 660 -200 0 0 {name=l25 sig_type=std_logic lab=Y_N}
C {lab_pin.sym} 660 -100 0 0 {name=l26 sig_type=std_logic lab=n01}
C {lab_pin.sym} 600 -150 0 0 {name=l27 sig_type=std_logic lab=C}
C {lab_pin.sym} 680 -150 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -150 0 0 {name=MC5
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -200 0 0 {name=l29 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 -100 0 0 {name=l30 sig_type=std_logic lab=n01}
C {lab_pin.sym} 760 -150 0 0 {name=l31 sig_type=std_logic lab=C_N}
C {lab_pin.sym} 840 -150 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -150 0 0 {name=MC6
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -200 0 0 {name=l33 sig_type=std_logic lab=Y}
C {lab_pin.sym} 980 -100 0 0 {name=l34 sig_type=std_logic lab=n00}
C {lab_pin.sym} 920 -150 0 0 {name=l35 sig_type=std_logic lab=C}
C {lab_pin.sym} 1000 -150 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -150 0 0 {name=MC7
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -200 0 0 {name=l37 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1140 -100 0 0 {name=l38 sig_type=std_logic lab=n00}
C {lab_pin.sym} 1080 -150 0 0 {name=l39 sig_type=std_logic lab=C_N}
C {lab_pin.sym} 1160 -150 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -150 0 0 {name=MC8
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 0 0 0 {name=l41 sig_type=std_logic lab=n11}
C {lab_pin.sym} 100 100 0 0 {name=l42 sig_type=std_logic lab=n1}
C {lab_pin.sym} 40 50 0 0 {name=l43 sig_type=std_logic lab=B}
C {lab_pin.sym} 120 50 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 50 0 0 {name=MB1
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 0 0 0 {name=l45 sig_type=std_logic lab=n10}
C {lab_pin.sym} 420 100 0 0 {name=l46 sig_type=std_logic lab=n1}
C {lab_pin.sym} 360 50 0 0 {name=l47 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 440 50 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 50 0 0 {name=MB2
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 0 0 0 {name=l49 sig_type=std_logic lab=n01}
C {lab_pin.sym} 740 100 0 0 {name=l50 sig_type=std_logic lab=n0}
C {lab_pin.sym} 680 50 0 0 {name=l51 sig_type=std_logic lab=B}
C {lab_pin.sym} 760 50 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 50 0 0 {name=MB3
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 0 0 0 {name=l53 sig_type=std_logic lab=n00}
C {lab_pin.sym} 1060 100 0 0 {name=l54 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1000 50 0 0 {name=l55 sig_type=std_logic lab=B_N}
C {lab_pin.sym} 1080 50 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 50 0 0 {name=MB4
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 200 0 0 {name=l57 sig_type=std_logic lab=n1}
C {lab_pin.sym} 260 300 0 0 {name=l58 sig_type=std_logic lab=tail}
C {lab_pin.sym} 200 250 0 0 {name=l59 sig_type=std_logic lab=A}
C {lab_pin.sym} 280 250 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 250 0 0 {name=MA1
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 200 0 0 {name=l61 sig_type=std_logic lab=n0}
C {lab_pin.sym} 900 300 0 0 {name=l62 sig_type=std_logic lab=tail}
C {lab_pin.sym} 840 250 0 0 {name=l63 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 920 250 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 250 0 0 {name=MA2
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 400 0 0 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 500 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 450 0 0 {name=l67 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 600 450 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 450 0 0 {name=MNT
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
