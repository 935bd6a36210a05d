* pts_inv_std, a fixture of the ring wiring reader
.subckt pts_inv_std A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.04 l=0.15
Cw0 A VSS 5e-16
Cw1 A Y 1e-16
Cw2 Y VDD 3e-16
Cw3 VDD VSS 6e-16
.ends pts_inv_std
