v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_cmlbias.sym : MCML tail bias symbol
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
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=IREF dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=VBN dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {IREF} -35 -26 0 0 0.2 0.2 {}
T {VBN} 35 -6 0 1 0.2 0.2 {}
T {VDD} 5 -60 0 0 0.15 0.15 {}
T {VSS} 5 47.5 0 0 0.15 0.15 {}
T {BIAS} -15 8 0 0 0.2 0.2 {}
T {@name} 45 45 0 0 0.2 0.2 {}
T {@symname} -40 -57.5 0 0 0.2 0.2 {}
