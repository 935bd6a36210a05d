* pair, extracted, one nfet finger of the second slice missing
.subckt pair A0 A1 Y0 Y1 VDD VSS
X0 Y0 A0 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Y1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15
X2 Y0 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15
X3 VSS A1 Y1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X4 VSS A0 Y0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends pair
