* seq_tff_standin: test stand-in for pts_tff, a transmission-gate master-slave toggle flop with an active-high reset
* Written for the tests of char/seq.tcl, and not the drawn cell, whose subcircuit name it
* takes. Q toggles on each rising CLK and RESET high holds Q low. nfet_01v8_lvt 0.84 um, pfet_01v8 0.42 um.
.subckt pts_tff CLK RESET Q VDD VSS

* clock and reset buffers
XNC0 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC0 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC1 CLKI CLKB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC1 CLKI CLKB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNR0 RESETB RESET VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPR0 RESETB RESET VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master: Q passes in while CLK is low, MN = NOR(M, RESET)
XNT1 Q CLKB M VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT1 Q CLKI M VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNM0 MN M VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNM1 MN RESET VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPM0 MP RESET VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPM1 MN M MP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNF1 MF MN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPF1 MF MN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT2 MF CLKI M VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT2 MF CLKB M VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave: MN passes in while CLK is high, SN = NAND(S, RESETB)
XNT3 MN CLKI S VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT3 MN CLKB S VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNS0 SN S SX VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNS1 SX RESETB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPS0 SN S VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS1 SN RESETB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF2 SF SN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPF2 SF SN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNT4 SF CLKB S VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPT4 SF CLKI S VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
XNQ Q SN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XPQ Q SN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pts_tff
