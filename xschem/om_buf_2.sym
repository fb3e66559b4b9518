v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_buf_2.sym : non-inverting buffer symbol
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
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 20 0 40 0 {}
L 4 -40 0 -20 0 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=X dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {A} -35 -14 0 0 0.2 0.2 {}
T {X} 36.25 -14 0 1 0.2 0.2 {}
T {VDD} 5 -40 0 0 0.15 0.15 {}
T {VSS} 5 27.5 0 0 0.15 0.15 {}
T {@name} 25 15 0 0 0.2 0.2 {}
T {@symname} -20 -37.5 0 1 0.2 0.2 {}
