v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_tiehi.sym : constant high tie symbol
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -20 -20 20 20 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 37.5 -2.5 42.5 2.5 {name=L_HI dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {1} -5 -12.5 0 0 0.3 0.3 {}
T {L_HI} 40 -14 0 1 0.2 0.2 {}
T {VDD} 5 -40 0 0 0.15 0.15 {}
T {VSS} 5 27.5 0 0 0.15 0.15 {}
T {@name} 25 15 0 0 0.2 0.2 {}
T {@symname} -20 -37.5 0 1 0.2 0.2 {}
