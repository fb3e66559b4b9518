v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_tap.sch : well and substrate ties
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 0 -60 0 -30 {lab=VDD}
N 0 30 0 60 {lab=VDD}
N 0 60 40 60 {lab=VDD}
N 40 -60 40 60 {lab=VDD}
N 0 -60 40 -60 {lab=VDD}
N 160 -60 160 -30 {lab=VSS}
N 160 30 160 60 {lab=VSS}
N 160 60 200 60 {lab=VSS}
N 200 -60 200 60 {lab=VSS}
N 160 -60 200 -60 {lab=VSS}
C {iopin.sym} 0 -60 3 0 {name=p1 lab=VDD}
C {iopin.sym} 160 -60 3 0 {name=p2 lab=VSS}
C {sg13g2_pr/ntap1.sym} 0 0 0 0 {name=R1
model=ntap1
spiceprefix=X
w=0.90e-6
l=1.41e-6
}
C {sg13g2_pr/ptap1.sym} 160 0 0 0 {name=R2
model=ptap1
spiceprefix=X
w=2.28e-6
l=0.60e-6
}
