v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_cmlmaj3_bdd_shared.sym : BDD voter case symbol, shared C node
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
L 4 -50 -90 50 -90 {}
L 4 50 -90 50 90 {}
L 4 50 90 -50 90 {}
L 4 -50 90 -50 -90 {}
L 4 -70 -70 -50 -70 {}
L 4 -70 -50 -50 -50 {}
L 4 -70 -20 -50 -20 {}
L 4 -70 0 -50 0 {}
L 4 -70 30 -50 30 {}
L 4 -70 50 -50 50 {}
L 4 -70 70 -50 70 {}
L 4 50 -20 70 -20 {}
L 4 50 20 70 20 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -72.5 -72.5 -67.5 -67.5 {name=A dir=in}
B 5 -72.5 -52.5 -67.5 -47.5 {name=A_N dir=in}
B 5 -72.5 -22.5 -67.5 -17.5 {name=B dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=B_N dir=in}
B 5 -72.5 27.5 -67.5 32.5 {name=C dir=in}
B 5 -72.5 47.5 -67.5 52.5 {name=C_N dir=in}
B 5 -72.5 67.5 -67.5 72.5 {name=VBN dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=Y dir=out}
B 5 67.5 17.5 72.5 22.5 {name=Y_N dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {A} -45 -76 0 0 0.2 0.2 {}
T {A_N} -45 -56 0 0 0.2 0.2 {}
T {B} -45 -26 0 0 0.2 0.2 {}
T {B_N} -45 -6 0 0 0.2 0.2 {}
T {C} -45 24 0 0 0.2 0.2 {}
T {C_N} -45 44 0 0 0.2 0.2 {}
T {VBN} -45 64 0 0 0.2 0.2 {}
T {Y} 45 -26 0 1 0.2 0.2 {}
T {Y_N} 45 14 0 1 0.2 0.2 {}
T {VDD} 5 -110 0 0 0.15 0.15 {}
T {VSS} 5 97.5 0 0 0.15 0.15 {}
T {MAJ} -15 -8 0 0 0.2 0.2 {}
T {@name} 55 95 0 0 0.2 0.2 {}
T {@symname} -50 -107.5 0 0 0.2 0.2 {}
