v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_inv_1.sch : reference inverter on thick-oxide devices
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 120 -30 120 30 {lab=Y}
N 120 0 200 0 {lab=Y}
N 80 -60 80 60 {lab=A}
N 0 0 80 0 {lab=A}
N 120 -120 120 -90 {lab=VDD}
N 120 -60 160 -60 {lab=VDD}
N 160 -120 160 -60 {lab=VDD}
N 120 -120 160 -120 {lab=VDD}
N 120 90 120 120 {lab=VSS}
N 120 60 160 60 {lab=VSS}
N 160 60 160 120 {lab=VSS}
N 120 120 160 120 {lab=VSS}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {opin.sym} 200 0 0 0 {name=p2 lab=Y}
C {iopin.sym} 120 -120 3 0 {name=p3 lab=VDD}
C {iopin.sym} 120 120 1 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -60 0 0 {name=M2
l=0.45u
w=2.04u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 60 0 0 {name=M1
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
