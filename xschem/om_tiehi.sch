v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_tiehi.sch : constant high through a PMOS
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 80 -60 80 0 {lab=n1}
N 80 0 80 60 {lab=n1}
N 120 0 120 30 {lab=n1}
N 80 0 120 0 {lab=n1}
N 40 0 80 0 {lab=n1}
N 120 -30 200 -30 {lab=L_HI}
N 120 -120 120 -90 {lab=VDD}
N 120 -60 160 -60 {lab=VDD}
N 160 -120 160 -60 {lab=VDD}
N 120 -120 160 -120 {lab=VDD}
N 120 90 120 120 {lab=VSS}
N 120 60 160 60 {lab=VSS}
N 160 60 160 120 {lab=VSS}
N 120 120 160 120 {lab=VSS}
C {opin.sym} 200 -30 0 0 {name=p1 lab=L_HI}
C {iopin.sym} 120 -120 3 0 {name=p2 lab=VDD}
C {iopin.sym} 120 120 1 0 {name=p3 lab=VSS}
C {lab_pin.sym} 40 0 0 0 {name=l1 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -60 0 0 {name=MP1
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 60 0 0 {name=MN1
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
