* inv, one nfet finger 0.4225 um wide
.subckt inv A Y VDD VSS
X0 VSS A Y VSS sky130_fd_pr__nfet_01v8_lvt ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X2 VSS A Y VSS sky130_fd_pr__nfet_01v8_lvt ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.4225 l=0.15
X3 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.0651 pd=0.73 as=0.0651 ps=0.73 w=0.42 l=0.15
X4 VDD A Y VDD sky130_fd_pr__pfet_01v8 ad=0.0806 pd=0.83 as=0.156 ps=1.64 w=0.52 l=0.15
X5 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.0806 pd=0.83 as=0.156 ps=1.64 w=0.52 l=0.15
Cw0 A VDD 1.6259e-16
Cw1 A VSS 3.2344e-16
Cw2 VDD Y 1.0967e-16
.ends inv
