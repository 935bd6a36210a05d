* twin, extracted
.subckt twin A B Y VDD VSS
X0 Y A a_1# VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 a_1# B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 Y A a_2# VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X3 a_2# B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X4 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
.ends twin
