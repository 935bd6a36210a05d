* stack: a NAND2 whose nfets stack on the inner net mid
.subckt stack A B Y VDD VSS
XM1 Y A mid VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=2 m=2
XM2 mid B VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=2 m=2
XM3 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 mult=1 m=1
XM4 Y B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.52 nf=1 mult=1 m=1
.ends
