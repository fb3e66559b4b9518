v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_fill_1.sch : one-site filler, rails only
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -60 3 0 {name=p1 lab=VDD}
C {iopin.sym} 0 60 1 0 {name=p2 lab=VSS}
