v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -60 -28 -52 -20 {}
L 4 -52 -20 -60 -12 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RESET dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -40 -75 0 0 0.2 0.2 {}
T {@name} -40 45 0 0 0.2 0.2 {}
T {CLK} -48 -27 0 0 0.15 0.15 {}
T {RESET} -55 13 0 0 0.15 0.15 {}
T {Q} 45 -7 0 0 0.15 0.15 {}
T {VDD} 5 -38 0 0 0.15 0.15 {}
T {VSS} 5 28 0 0 0.15 0.15 {}
