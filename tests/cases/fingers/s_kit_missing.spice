* kit: a kit inverter that the kit's netlist does not hold
.subckt kit A Y VDD VSS
x1 A VSS VSS VDD VDD mid sky130_fd_sc_hd__test_buf
x2 mid VSS VSS VDD VDD Y sky130_fd_sc_hd__test_inv_2
.ends
