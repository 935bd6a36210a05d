* pts_ring_std, a fixture of the ring wiring reader: 0.05 fF of wire on r0 to r17, 3.3 fF on r18,
* and 0.02 fF between r5 and r6
.subckt pts_ring_std EN TAP VDD VDD_DIV VSS
X0 r0 r18 x0_mid VSS sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15
Cw0 r0 VSS 1.55e-15
Cw1 r1 VSS 1.05e-15
Cw2 r2 VSS 1.05e-15
Cw3 r3 VSS 1.05e-15
Cw4 r4 VSS 1.05e-15
Cw5 r5 VSS 1.05e-15
Cw6 r6 VSS 1.05e-15
Cw7 r7 VSS 1.05e-15
Cw8 r8 VSS 1.05e-15
Cw9 r9 VSS 1.05e-15
Cw10 r10 VSS 1.05e-15
Cw11 r11 VSS 1.05e-15
Cw12 r12 VSS 1.05e-15
Cw13 r13 VSS 1.05e-15
Cw14 r14 VSS 1.05e-15
Cw15 r15 VSS 1.05e-15
Cw16 r16 VSS 1.05e-15
Cw17 r17 VSS 1.05e-15
Cw18 VDD r18 4.65e-15
Cw19 r5 r6 2e-17
Cw20 EN VSS 3e-16
.ends pts_ring_std
