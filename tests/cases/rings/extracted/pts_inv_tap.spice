* pts_inv_tap, a fixture of the ring wiring reader
.subckt pts_inv_tap A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X3 VSS A Y VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X4 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X5 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X6 VDD A Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cw0 A VSS 2.5e-16
Cw1 Y VSS 1e-16
.ends pts_inv_tap
