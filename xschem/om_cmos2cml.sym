v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_cmos2cml.sym : MCML input stage symbol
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
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 30 -40 30 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=A dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=A_N dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=VBN dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=Y dir=out}
B 5 57.5 17.5 62.5 22.5 {name=Y_N dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {A} -35 -36 0 0 0.2 0.2 {}
T {A_N} -35 -16 0 0 0.2 0.2 {}
T {VBN} -35 24 0 0 0.2 0.2 {}
T {Y} 35 -26 0 1 0.2 0.2 {}
T {Y_N} 35 14 0 1 0.2 0.2 {}
T {VDD} 5 -70 0 0 0.15 0.15 {}
T {VSS} 5 57.5 0 0 0.15 0.15 {}
T {@name} 45 55 0 0 0.2 0.2 {}
T {@symname} -40 -67.5 0 0 0.2 0.2 {}
