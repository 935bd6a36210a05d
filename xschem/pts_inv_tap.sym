v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -25 0 {}
L 4 25 0 40 0 {}
L 4 -25 -20 -25 20 {}
L 4 -25 -20 15 0 {}
L 4 -25 20 15 0 {}
L 4 0 -40 0 -12.5 {}
L 4 0 12.5 0 40 {}
A 4 20 0 5 180 360 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {@symname} -25 -55 0 0 0.2 0.2 {}
T {@name} 10 -30 0 0 0.2 0.2 {}
T {A} -35 -15 0 0 0.15 0.15 {}
T {Y} 30 -15 0 0 0.15 0.15 {}
T {VDD} 5 -40 0 0 0.15 0.15 {}
T {VSS} 5 28 0 0 0.15 0.15 {}
