v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_dfrbp_1.sch : D flip-flop, rising CLK, asynchronous active-low reset
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 20 -170 20 -150 {lab=cn}
N 20 -230 20 -250 {lab=VDD}
N -20 -200 -40 -200 {lab=CLK}
N 20 -200 40 -200 {lab=VDD}
N 180 -170 180 -150 {lab=cp}
N 180 -230 180 -250 {lab=VDD}
N 140 -200 120 -200 {lab=cn}
N 180 -200 200 -200 {lab=VDD}
N 340 -170 340 -150 {lab=Dn}
N 340 -230 340 -250 {lab=VDD}
N 300 -200 280 -200 {lab=D}
N 340 -200 360 -200 {lab=VDD}
N 500 -170 500 -150 {lab=x1}
N 500 -230 500 -250 {lab=VDD}
N 460 -200 440 -200 {lab=Dn}
N 500 -200 520 -200 {lab=VDD}
N 660 -170 660 -150 {lab=m1}
N 660 -230 660 -250 {lab=x1}
N 620 -200 600 -200 {lab=cp}
N 660 -200 680 -200 {lab=VDD}
N 820 -170 820 -150 {lab=m2}
N 820 -230 820 -250 {lab=VDD}
N 780 -200 760 -200 {lab=m1}
N 820 -200 840 -200 {lab=VDD}
N 980 -170 980 -150 {lab=m2}
N 980 -230 980 -250 {lab=VDD}
N 940 -200 920 -200 {lab=RESET_B}
N 980 -200 1000 -200 {lab=VDD}
N 1140 -170 1140 -150 {lab=x2}
N 1140 -230 1140 -250 {lab=VDD}
N 1100 -200 1080 -200 {lab=m2}
N 1140 -200 1160 -200 {lab=VDD}
N 1300 -170 1300 -150 {lab=m1}
N 1300 -230 1300 -250 {lab=x2}
N 1260 -200 1240 -200 {lab=cn}
N 1300 -200 1320 -200 {lab=VDD}
N 1460 -170 1460 -150 {lab=x3}
N 1460 -230 1460 -250 {lab=VDD}
N 1420 -200 1400 -200 {lab=m2}
N 1460 -200 1480 -200 {lab=VDD}
N 1620 -170 1620 -150 {lab=s1}
N 1620 -230 1620 -250 {lab=x3}
N 1580 -200 1560 -200 {lab=cn}
N 1620 -200 1640 -200 {lab=VDD}
N 1780 -170 1780 -150 {lab=x4}
N 1780 -230 1780 -250 {lab=VDD}
N 1740 -200 1720 -200 {lab=s2}
N 1780 -200 1800 -200 {lab=VDD}
N 1940 -170 1940 -150 {lab=s1}
N 1940 -230 1940 -250 {lab=x4}
N 1900 -200 1880 -200 {lab=cp}
N 1940 -200 1960 -200 {lab=VDD}
N 2100 -170 2100 -150 {lab=s2}
N 2100 -230 2100 -250 {lab=VDD}
N 2060 -200 2040 -200 {lab=s1}
N 2100 -200 2120 -200 {lab=VDD}
N 2260 -170 2260 -150 {lab=s2}
N 2260 -230 2260 -250 {lab=VDD}
N 2220 -200 2200 -200 {lab=RESET_B}
N 2260 -200 2280 -200 {lab=VDD}
N 2420 -170 2420 -150 {lab=Q}
N 2420 -230 2420 -250 {lab=VDD}
N 2380 -200 2360 -200 {lab=s2}
N 2420 -200 2440 -200 {lab=VDD}
N 2580 -170 2580 -150 {lab=Q_N}
N 2580 -230 2580 -250 {lab=VDD}
N 2540 -200 2520 -200 {lab=s1}
N 2580 -200 2600 -200 {lab=VDD}
N 20 170 20 150 {lab=cn}
N 20 230 20 250 {lab=VSS}
N -20 200 -40 200 {lab=CLK}
N 20 200 40 200 {lab=VSS}
N 180 170 180 150 {lab=cp}
N 180 230 180 250 {lab=VSS}
N 140 200 120 200 {lab=cn}
N 180 200 200 200 {lab=VSS}
N 340 170 340 150 {lab=Dn}
N 340 230 340 250 {lab=VSS}
N 300 200 280 200 {lab=D}
N 340 200 360 200 {lab=VSS}
N 500 170 500 150 {lab=m1}
N 500 230 500 250 {lab=y1}
N 460 200 440 200 {lab=cn}
N 500 200 520 200 {lab=VSS}
N 660 170 660 150 {lab=y1}
N 660 230 660 250 {lab=VSS}
N 620 200 600 200 {lab=Dn}
N 660 200 680 200 {lab=VSS}
N 820 170 820 150 {lab=m2}
N 820 230 820 250 {lab=z1}
N 780 200 760 200 {lab=RESET_B}
N 820 200 840 200 {lab=VSS}
N 980 170 980 150 {lab=z1}
N 980 230 980 250 {lab=VSS}
N 940 200 920 200 {lab=m1}
N 980 200 1000 200 {lab=VSS}
N 1140 170 1140 150 {lab=m1}
N 1140 230 1140 250 {lab=y2}
N 1100 200 1080 200 {lab=cp}
N 1140 200 1160 200 {lab=VSS}
N 1300 170 1300 150 {lab=y2}
N 1300 230 1300 250 {lab=VSS}
N 1260 200 1240 200 {lab=m2}
N 1300 200 1320 200 {lab=VSS}
N 1460 170 1460 150 {lab=s1}
N 1460 230 1460 250 {lab=y3}
N 1420 200 1400 200 {lab=cp}
N 1460 200 1480 200 {lab=VSS}
N 1620 170 1620 150 {lab=y3}
N 1620 230 1620 250 {lab=VSS}
N 1580 200 1560 200 {lab=m2}
N 1620 200 1640 200 {lab=VSS}
N 1780 170 1780 150 {lab=s1}
N 1780 230 1780 250 {lab=y4}
N 1740 200 1720 200 {lab=cn}
N 1780 200 1800 200 {lab=VSS}
N 1940 170 1940 150 {lab=y4}
N 1940 230 1940 250 {lab=VSS}
N 1900 200 1880 200 {lab=s2}
N 1940 200 1960 200 {lab=VSS}
N 2100 170 2100 150 {lab=s2}
N 2100 230 2100 250 {lab=z2}
N 2060 200 2040 200 {lab=RESET_B}
N 2100 200 2120 200 {lab=VSS}
N 2260 170 2260 150 {lab=z2}
N 2260 230 2260 250 {lab=VSS}
N 2220 200 2200 200 {lab=s1}
N 2260 200 2280 200 {lab=VSS}
N 2420 170 2420 150 {lab=Q}
N 2420 230 2420 250 {lab=VSS}
N 2380 200 2360 200 {lab=s2}
N 2420 200 2440 200 {lab=VSS}
N 2580 170 2580 150 {lab=Q_N}
N 2580 230 2580 250 {lab=VSS}
N 2540 200 2520 200 {lab=s1}
N 2580 200 2600 200 {lab=VSS}
C {lab_pin.sym} 20 -150 0 0 {name=l1 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 -250 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 40 -200 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -150 0 0 {name=l5 sig_type=std_logic lab=cp}
C {lab_pin.sym} 180 -250 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -200 0 0 {name=l7 sig_type=std_logic lab=cn}
C {lab_pin.sym} 200 -200 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -200 0 0 {name=MP2
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -150 0 0 {name=l9 sig_type=std_logic lab=Dn}
C {lab_pin.sym} 340 -250 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l11 sig_type=std_logic lab=D}
C {lab_pin.sym} 360 -200 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -200 0 0 {name=MP3
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -150 0 0 {name=l13 sig_type=std_logic lab=x1}
C {lab_pin.sym} 500 -250 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -200 0 0 {name=l15 sig_type=std_logic lab=Dn}
C {lab_pin.sym} 520 -200 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -200 0 0 {name=MP4
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -150 0 0 {name=l17 sig_type=std_logic lab=m1}
C {lab_pin.sym} 660 -250 0 0 {name=l18 sig_type=std_logic lab=x1}
C {lab_pin.sym} 600 -200 0 0 {name=l19 sig_type=std_logic lab=cp}
C {lab_pin.sym} 680 -200 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -200 0 0 {name=MP5
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -150 0 0 {name=l21 sig_type=std_logic lab=m2}
C {lab_pin.sym} 820 -250 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 -200 0 0 {name=l23 sig_type=std_logic lab=m1}
C {lab_pin.sym} 840 -200 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP6
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -150 0 0 {name=l25 sig_type=std_logic lab=m2}
C {lab_pin.sym} 980 -250 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -200 0 0 {name=l27 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 1000 -200 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -200 0 0 {name=MP7
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1140 -150 0 0 {name=l29 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1140 -250 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -200 0 0 {name=l31 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1160 -200 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -200 0 0 {name=MP8
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -150 0 0 {name=l33 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1300 -250 0 0 {name=l34 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1240 -200 0 0 {name=l35 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1320 -200 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -200 0 0 {name=MP9
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -150 0 0 {name=l37 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1460 -250 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -200 0 0 {name=l39 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1480 -200 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -200 0 0 {name=MP10
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -150 0 0 {name=l41 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1620 -250 0 0 {name=l42 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1560 -200 0 0 {name=l43 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1640 -200 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -200 0 0 {name=MP11
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -150 0 0 {name=l45 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1780 -250 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -200 0 0 {name=l47 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1800 -200 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -200 0 0 {name=MP12
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -150 0 0 {name=l49 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1940 -250 0 0 {name=l50 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1880 -200 0 0 {name=l51 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1960 -200 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -200 0 0 {name=MP13
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2100 -150 0 0 {name=l53 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2100 -250 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2040 -200 0 0 {name=l55 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2120 -200 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -200 0 0 {name=MP14
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2260 -150 0 0 {name=l57 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2260 -250 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 -200 0 0 {name=l59 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 2280 -200 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -200 0 0 {name=MP15
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -150 0 0 {name=l61 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2420 -250 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 -200 0 0 {name=l63 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2440 -200 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -200 0 0 {name=MP16
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2580 -150 0 0 {name=l65 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 2580 -250 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 -200 0 0 {name=l67 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2600 -200 2 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -200 0 0 {name=MP17
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 150 0 0 {name=l69 sig_type=std_logic lab=cn}
C {lab_pin.sym} 20 250 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 200 0 0 {name=l71 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 40 200 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 150 0 0 {name=l73 sig_type=std_logic lab=cp}
C {lab_pin.sym} 180 250 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l75 sig_type=std_logic lab=cn}
C {lab_pin.sym} 200 200 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 200 0 0 {name=MN2
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 150 0 0 {name=l77 sig_type=std_logic lab=Dn}
C {lab_pin.sym} 340 250 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l79 sig_type=std_logic lab=D}
C {lab_pin.sym} 360 200 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 200 0 0 {name=MN3
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 150 0 0 {name=l81 sig_type=std_logic lab=m1}
C {lab_pin.sym} 500 250 0 0 {name=l82 sig_type=std_logic lab=y1}
C {lab_pin.sym} 440 200 0 0 {name=l83 sig_type=std_logic lab=cn}
C {lab_pin.sym} 520 200 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 200 0 0 {name=MN4
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 150 0 0 {name=l85 sig_type=std_logic lab=y1}
C {lab_pin.sym} 660 250 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 200 0 0 {name=l87 sig_type=std_logic lab=Dn}
C {lab_pin.sym} 680 200 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 200 0 0 {name=MN5
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 150 0 0 {name=l89 sig_type=std_logic lab=m2}
C {lab_pin.sym} 820 250 0 0 {name=l90 sig_type=std_logic lab=z1}
C {lab_pin.sym} 760 200 0 0 {name=l91 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 840 200 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MN6
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 150 0 0 {name=l93 sig_type=std_logic lab=z1}
C {lab_pin.sym} 980 250 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l95 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1000 200 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=MN7
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1140 150 0 0 {name=l97 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1140 250 0 0 {name=l98 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1080 200 0 0 {name=l99 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1160 200 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 200 0 0 {name=MN8
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 150 0 0 {name=l101 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1300 250 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 200 0 0 {name=l103 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1320 200 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 200 0 0 {name=MN9
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 150 0 0 {name=l105 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1460 250 0 0 {name=l106 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1400 200 0 0 {name=l107 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1480 200 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 200 0 0 {name=MN10
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 150 0 0 {name=l109 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1620 250 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 200 0 0 {name=l111 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1640 200 2 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MN11
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1780 150 0 0 {name=l113 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1780 250 0 0 {name=l114 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1720 200 0 0 {name=l115 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1800 200 2 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 200 0 0 {name=MN12
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 150 0 0 {name=l117 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1940 250 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 200 0 0 {name=l119 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1960 200 2 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 200 0 0 {name=MN13
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 150 0 0 {name=l121 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2100 250 0 0 {name=l122 sig_type=std_logic lab=z2}
C {lab_pin.sym} 2040 200 0 0 {name=l123 sig_type=std_logic lab=RESET_B}
C {lab_pin.sym} 2120 200 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 200 0 0 {name=MN14
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 150 0 0 {name=l125 sig_type=std_logic lab=z2}
C {lab_pin.sym} 2260 250 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 200 0 0 {name=l127 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2280 200 2 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 200 0 0 {name=MN15
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 150 0 0 {name=l129 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2420 250 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 200 0 0 {name=l131 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2440 200 2 0 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 200 0 0 {name=MN16
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 150 0 0 {name=l133 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 2580 250 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 200 0 0 {name=l135 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2600 200 2 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 200 0 0 {name=MN17
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} -200 -60 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -20 0 0 {name=p2 lab=CLK}
C {ipin.sym} -200 20 0 0 {name=p3 lab=RESET_B}
C {opin.sym} 2900 -20 0 0 {name=p4 lab=Q}
C {opin.sym} 2900 20 0 0 {name=p5 lab=Q_N}
C {iopin.sym} -200 -120 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p7 lab=VSS}
