v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_fill_1.sym : one-site filler symbol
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
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {VDD} 5 -40 0 0 0.15 0.15 {}
T {VSS} 5 27.5 0 0 0.15 0.15 {}
T {@name} 25 5 0 0 0.2 0.2 {}
T {@symname} 25 -10 0 0 0.2 0.2 {}
