v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_maj3_1.sym : static majority voter symbol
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
L 4 -20 -30 -20 30 {}
L 4 -20 -30 10 -30 {}
L 4 -20 30 10 30 {}
A 4 10 0 30 270 180 {}
L 4 -40 -20 -20 -20 {}
L 4 -40 0 -20 0 {}
L 4 -40 20 -20 20 {}
L 4 50 0 60 0 {}
A 4 45 0 5 180 360 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=A dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=B dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=C dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {A} -35 -34 0 0 0.2 0.2 {}
T {B} -35 -14 0 0 0.2 0.2 {}
T {C} -35 6 0 0 0.2 0.2 {}
T {Y} 56.25 -14 0 1 0.2 0.2 {}
T {VDD} 5 -50 0 0 0.15 0.15 {}
T {VSS} 5 37.5 0 0 0.15 0.15 {}
T {MAJ} -10 -8 0 0 0.2 0.2 {}
T {@name} 25 35 0 0 0.2 0.2 {}
T {@symname} -20 -47.5 0 1 0.2 0.2 {}
