* kit, an extraction that calls kit cells it does not define
.subckt kit A Y VDD VSS
X1 A VSS VSS VDD VDD a_1# sky130_fd_sc_hd__test_buf
X2 a_1# VSS VSS VDD VDD Y sky130_fd_sc_hd__test_inv
.ends kit
