* pts_inv_min, a fixture of the ring wiring reader
.subckt pts_inv_min A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Cw0 A VSS 2.5e-16
Cw1 Y VSS 1e-16
.ends pts_inv_min
