* a SPICE netlist, not an xschem schematic
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.36
