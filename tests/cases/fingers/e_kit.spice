* kit, extracted
.subckt kit A Y VDD VSS
X0 VSS A a_1# VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 a_1# A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
X2 a_2# a_1# VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 VDD a_1# a_2# VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
X4 Y a_2# VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 Y a_2# VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15
.ends kit
