v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_buf_2.sch : non-inverting buffer of drive 2, thick oxide
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 0 0 80 0 {lab=A}
N 80 -60 80 60 {lab=A}
N 120 -30 120 30 {lab=xn}
N 120 0 240 0 {lab=xn}
N 240 0 320 0 {lab=xn}
N 320 -60 320 60 {lab=xn}
N 360 -30 360 30 {lab=X}
N 360 0 440 0 {lab=X}
N 120 -120 120 -90 {lab=VDD}
N 120 -60 160 -60 {lab=VDD}
N 160 -120 160 -60 {lab=VDD}
N 120 -120 160 -120 {lab=VDD}
N 160 -120 360 -120 {lab=VDD}
N 360 -120 360 -90 {lab=VDD}
N 360 -60 400 -60 {lab=VDD}
N 400 -120 400 -60 {lab=VDD}
N 360 -120 400 -120 {lab=VDD}
N 120 90 120 120 {lab=VSS}
N 120 60 160 60 {lab=VSS}
N 160 60 160 120 {lab=VSS}
N 120 120 160 120 {lab=VSS}
N 160 120 360 120 {lab=VSS}
N 360 90 360 120 {lab=VSS}
N 360 60 400 60 {lab=VSS}
N 400 60 400 120 {lab=VSS}
N 360 120 400 120 {lab=VSS}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {opin.sym} 440 0 0 0 {name=p2 lab=X}
C {iopin.sym} 120 -120 3 0 {name=p3 lab=VDD}
C {iopin.sym} 120 120 1 0 {name=p4 lab=VSS}
C {lab_pin.sym} 240 0 3 0 {name=l1 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -60 0 0 {name=MP1
l=0.45u
w=2.21u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 60 0 0 {name=MN1
l=0.45u
w=0.65u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -60 0 0 {name=MP2
l=0.45u
w=4.08u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 60 0 0 {name=MN2
l=0.45u
w=1.20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
