* test fixture: an inverter netlist in the form that signoff extract writes
.subckt pts_inv_std A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.008 pd=7.32 as=1.008 ps=7.32 w=3.36 l=0.15
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.288 pd=2.52 as=0.288 ps=2.52 w=0.96 l=0.15
Cw0 A VSS 2.8e-16
.ends pts_inv_std
