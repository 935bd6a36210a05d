* kept, extracted
.subckt kept A Y VDD VSS
X0 VDD A Y VDD sky130_fd_pr__pfet_01v8 ad=0.156 pd=1.64 as=0.0806 ps=0.83 w=0.52 l=0.15
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.18 pd=1.82 as=0.18 ps=1.82 w=0.62 l=0.15
X2 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.0806 pd=0.83 as=0.156 ps=1.64 w=0.52 l=0.15
.ends kept
