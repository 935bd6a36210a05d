* hd, extracted
.subckt hd A Y VDD VSS
X0 VSS A a_1# VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 a_1# A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y a_1# VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 VDD a_1# Y VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends hd
