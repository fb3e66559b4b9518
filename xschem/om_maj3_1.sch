v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_maj3_1.sch : static majority voter, Y = !MAJ(A,B,C)
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 20 170 20 150 {lab=Y}
N 20 230 20 250 {lab=n1}
N -20 200 -40 200 {lab=C}
N 20 200 40 200 {lab=VSS}
N 180 170 180 150 {lab=n1}
N 180 230 180 250 {lab=VSS}
N 140 200 120 200 {lab=A}
N 180 200 200 200 {lab=VSS}
N 340 170 340 150 {lab=n1}
N 340 230 340 250 {lab=VSS}
N 300 200 280 200 {lab=B}
N 340 200 360 200 {lab=VSS}
N 500 170 500 150 {lab=Y}
N 500 230 500 250 {lab=n2a}
N 460 200 440 200 {lab=A}
N 500 200 520 200 {lab=VSS}
N 660 170 660 150 {lab=n2a}
N 660 230 660 250 {lab=VSS}
N 620 200 600 200 {lab=B}
N 660 200 680 200 {lab=VSS}
N 820 170 820 150 {lab=Y}
N 820 230 820 250 {lab=n2b}
N 780 200 760 200 {lab=A}
N 820 200 840 200 {lab=VSS}
N 980 170 980 150 {lab=n2b}
N 980 230 980 250 {lab=VSS}
N 940 200 920 200 {lab=B}
N 980 200 1000 200 {lab=VSS}
N 20 -170 20 -150 {lab=Y}
N 20 -230 20 -250 {lab=p1}
N -20 -200 -40 -200 {lab=C}
N 20 -200 40 -200 {lab=VDD}
N 180 -170 180 -150 {lab=p1}
N 180 -230 180 -250 {lab=VDD}
N 140 -200 120 -200 {lab=A}
N 180 -200 200 -200 {lab=VDD}
N 340 -170 340 -150 {lab=p1}
N 340 -230 340 -250 {lab=VDD}
N 300 -200 280 -200 {lab=B}
N 340 -200 360 -200 {lab=VDD}
N 500 -170 500 -150 {lab=Y}
N 500 -230 500 -250 {lab=p2a}
N 460 -200 440 -200 {lab=A}
N 500 -200 520 -200 {lab=VDD}
N 660 -170 660 -150 {lab=p2a}
N 660 -230 660 -250 {lab=VDD}
N 620 -200 600 -200 {lab=B}
N 660 -200 680 -200 {lab=VDD}
N 820 -170 820 -150 {lab=Y}
N 820 -230 820 -250 {lab=p2b}
N 780 -200 760 -200 {lab=A}
N 820 -200 840 -200 {lab=VDD}
N 980 -170 980 -150 {lab=p2b}
N 980 -230 980 -250 {lab=VDD}
N 940 -200 920 -200 {lab=B}
N 980 -200 1000 -200 {lab=VDD}
C {lab_pin.sym} 20 150 0 0 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 250 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} -40 200 0 0 {name=l3 sig_type=std_logic lab=C}
C {lab_pin.sym} 40 200 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1
l=0.45u
w=1.20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 150 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 250 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l7 sig_type=std_logic lab=A}
C {lab_pin.sym} 200 200 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 200 0 0 {name=MN2
l=0.45u
w=1.20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 150 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 340 250 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l11 sig_type=std_logic lab=B}
C {lab_pin.sym} 360 200 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 200 0 0 {name=MN3
l=0.45u
w=1.20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 150 0 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 500 250 0 0 {name=l14 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 440 200 0 0 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 520 200 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MN4
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 150 0 0 {name=l17 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 660 250 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 200 0 0 {name=l19 sig_type=std_logic lab=B}
C {lab_pin.sym} 680 200 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 200 0 0 {name=MN5
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 150 0 0 {name=l21 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 250 0 0 {name=l22 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 760 200 0 0 {name=l23 sig_type=std_logic lab=A}
C {lab_pin.sym} 840 200 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MN6
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 150 0 0 {name=l25 sig_type=std_logic lab=n2b}
C {lab_pin.sym} 980 250 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l27 sig_type=std_logic lab=B}
C {lab_pin.sym} 1000 200 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MN7
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -150 0 0 {name=l29 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 -250 0 0 {name=l30 sig_type=std_logic lab=p1}
C {lab_pin.sym} -40 -200 0 0 {name=l31 sig_type=std_logic lab=C}
C {lab_pin.sym} 40 -200 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.45u
w=4.08u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -150 0 0 {name=l33 sig_type=std_logic lab=p1}
C {lab_pin.sym} 180 -250 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -200 0 0 {name=l35 sig_type=std_logic lab=A}
C {lab_pin.sym} 200 -200 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -200 0 0 {name=MP2
l=0.45u
w=4.08u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -150 0 0 {name=l37 sig_type=std_logic lab=p1}
C {lab_pin.sym} 340 -250 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l39 sig_type=std_logic lab=B}
C {lab_pin.sym} 360 -200 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -200 0 0 {name=MP3
l=0.45u
w=4.08u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -150 0 0 {name=l41 sig_type=std_logic lab=Y}
C {lab_pin.sym} 500 -250 0 0 {name=l42 sig_type=std_logic lab=p2a}
C {lab_pin.sym} 440 -200 0 0 {name=l43 sig_type=std_logic lab=A}
C {lab_pin.sym} 520 -200 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -200 0 0 {name=MP4
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -150 0 0 {name=l45 sig_type=std_logic lab=p2a}
C {lab_pin.sym} 660 -250 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -200 0 0 {name=l47 sig_type=std_logic lab=B}
C {lab_pin.sym} 680 -200 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -200 0 0 {name=MP5
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -150 0 0 {name=l49 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 -250 0 0 {name=l50 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 760 -200 0 0 {name=l51 sig_type=std_logic lab=A}
C {lab_pin.sym} 840 -200 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP6
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -150 0 0 {name=l53 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 980 -250 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -200 0 0 {name=l55 sig_type=std_logic lab=B}
C {lab_pin.sym} 1000 -200 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -200 0 0 {name=MP7
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {ipin.sym} -200 -40 0 0 {name=p1 lab=A}
C {ipin.sym} -200 0 0 0 {name=p2 lab=B}
C {ipin.sym} -200 40 0 0 {name=p3 lab=C}
C {opin.sym} 1160 0 0 0 {name=p4 lab=Y}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
