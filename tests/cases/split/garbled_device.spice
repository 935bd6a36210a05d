* pts_inv_std with a device line that has no width
.subckt pts_inv_std A Y VDD VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.008 pd=7.32 as=1.008 ps=7.32 l=0.15
X1 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.312 pd=2.68 as=0.312 ps=2.68 w=1.04 l=0.15
.ends pts_inv_std
