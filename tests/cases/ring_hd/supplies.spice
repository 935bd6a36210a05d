* Three-stage rings in the form of pts_ring_hd's schematic netlist, for the ring supply cases of
* tests/ring_hd.test. all_kit holds kit cells alone on VDD. project_enable has the library's NAND2
* as its enable, as pts_ring_hd had before. buffer_on_vdd supplies the tap buffer from VDD.
.subckt all_kit EN TAP VDD VDD_DIV VSS
x0 r2 EN VSS VSS VDD VDD r0 sky130_fd_sc_hd__nand2_1
x1 r0 VSS VSS VDD VDD r1 sky130_fd_sc_hd__inv_1
x2 r1 VSS VSS VDD VDD r2 sky130_fd_sc_hd__inv_1
xb1 r2 TAP VDD_DIV VSS pts_inv_tap
.ends

.subckt project_enable EN TAP VDD VDD_DIV VSS
x0 r2 EN r0 VDD VSS pts_nand2_en
x1 r0 VSS VSS VDD VDD r1 sky130_fd_sc_hd__inv_1
x2 r1 VSS VSS VDD VDD r2 sky130_fd_sc_hd__inv_1
xb1 r2 TAP VDD_DIV VSS pts_inv_tap
.ends

.subckt buffer_on_vdd EN TAP VDD VDD_DIV VSS
x0 r2 EN VSS VSS VDD VDD r0 sky130_fd_sc_hd__nand2_1
x1 r0 VSS VSS VDD VDD r1 sky130_fd_sc_hd__inv_1
x2 r1 VSS VSS VDD VDD r2 sky130_fd_sc_hd__inv_1
xb1 r2 TAP VDD VSS pts_inv_tap
.ends

.subckt pts_nand2_en A EN Y VDD VSS
XM1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.04
XM2 Y EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XM3 Y A mid VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.36
XM4 mid EN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.36 m=2
.ends

.subckt pts_inv_tap A Y VDD VSS
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 m=2
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 m=5
.ends
