v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 -25 -20 {}
L 4 -40 0 -25 0 {}
L 4 -40 20 -25 20 {}
L 4 25 -20 40 -20 {}
L 4 25 20 40 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 4 -25 -40 25 40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=A0 dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=A1 dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=EN1 dir=in}
B 5 37.5 -22.5 42.5 -17.5 {name=Y0 dir=out}
B 5 37.5 17.5 42.5 22.5 {name=Y1 dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -25 -75 0 0 0.2 0.2 {}
T {@name} 10 -55 0 0 0.2 0.2 {}
T {A0} -22 -28 0 0 0.15 0.15 {}
T {A1} -22 -8 0 0 0.15 0.15 {}
T {EN1} -22 12 0 0 0.15 0.15 {}
T {Y0} 8 -28 0 0 0.15 0.15 {}
T {Y1} 8 12 0 0 0.15 0.15 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 43 0 0 0.15 0.15 {}
