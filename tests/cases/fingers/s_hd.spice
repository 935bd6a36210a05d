* hd: two inverters of the kit's standard cells
.subckt hd A Y VDD VSS
x1 A VSS VSS VDD VDD mid sky130_fd_sc_hd__inv_1
x2 mid VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1
.ends
