* pts_nand2_en, a fixture of the ring wiring reader
.subckt pts_nand2_en A EN Y VDD VSS
X0 Y A mid VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15
Cw0 A VSS 7e-16
Cw1 EN VSS 2e-16
Cw2 Y VSS 9e-16
.ends pts_nand2_en
