* stack, extracted, one lower finger 0.84 um wide
.subckt stack A B Y VDD VSS
X0 a_130_65# A Y VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Y A a_130_65# VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 VSS B a_130_65# VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X3 a_130_65# B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
X4 VDD A Y VDD sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
X5 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
.ends stack
