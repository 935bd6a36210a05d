* kept: the nfet kept at its W_opt of 0.62 um, the pfet split
.subckt kept A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.62 nf=1 mult=1 m=1
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 mult=2 m=2
.ends
