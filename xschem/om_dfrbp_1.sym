v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* om_dfrbp_1.sym : D flip-flop with asynchronous reset symbol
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
L 4 -40 50 40 50 {}
L 4 -40 -50 -40 50 {}
L 4 40 -50 40 50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 10 -40 10 {}
L 4 -40 0 -30 10 {}
L 4 -30 10 -40 20 {}
L 4 0 50 0 70 {}
L 4 40 -30 60 -30 {}
L 4 40 30 60 30 {}
L 4 0 -70 0 -50 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=D dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=CLK dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=RESET_B dir=in}
B 5 57.5 -32.5 62.5 -27.5 {name=Q dir=out}
B 5 57.5 27.5 62.5 32.5 {name=Q_N dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {D} -35 -38 0 0 0.2 0.2 {}
T {CLK} -25 2 0 0 0.2 0.2 {}
T {RESET_B} -35 30 0 0 0.15 0.15 {}
T {Q} 35 -38 0 1 0.2 0.2 {}
T {Q_N} 35 22 0 1 0.2 0.2 {}
T {VDD} 5 -70 0 0 0.15 0.15 {}
T {VSS} 5 57.5 0 0 0.15 0.15 {}
T {@name} 45 55 0 0 0.2 0.2 {}
T {@symname} -40 -67.5 0 0 0.2 0.2 {}
