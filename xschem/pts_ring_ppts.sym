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
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=TAP dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=VDD_DIV dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -40 -75 0 0 0.2 0.2 {}
T {@name} -40 45 0 0 0.2 0.2 {}
T {EN} -55 -7 0 0 0.15 0.15 {}
T {TAP} 30 -7 0 0 0.15 0.15 {}
T {VDD} -35 -35 0 0 0.15 0.15 {}
T {VDD_DIV} 5 -35 0 0 0.15 0.15 {}
T {VSS} 5 28 0 0 0.15 0.15 {}
