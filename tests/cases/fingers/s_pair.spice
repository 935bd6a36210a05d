* pair: two calls of the slice one
.subckt pair A0 A1 Y0 Y1 VDD VSS
x0 A0 Y0 VDD VSS one
x1 A1 Y1 VDD VSS one
.ends

* expanding   symbol:  one.sym # of pins=4
.subckt one A Y VDD VSS
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.04 nf=1 mult=1 m=1
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
+ mult=2 m=2
.ends
