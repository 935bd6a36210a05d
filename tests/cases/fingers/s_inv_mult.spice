* inv: K fingers drawn with mult alone
.subckt inv A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=4
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 mult=2
.ends
