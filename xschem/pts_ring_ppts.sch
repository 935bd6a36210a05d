v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pts_ring_ppts: the enable NAND2 x0 and 18 pts_inv_ppts stages close a 19-stage ring (r0 to r18, r18 back to x0's A).
xb1, the tap buffer pts_inv_tap, takes r18 onto clkb and xb2, the clock buffer pts_inv_clk, drives clk from it. Four pts_tff (RESET tied low) divide clk by 16 onto TAP, all on VDD_DIV.
The layout (magic/cells/pts_ring_ppts.tcl) places the slices in this order, with a gap between VDD's and VDD_DIV's nwells.
The slices' symbols are named from the project root, where xschem/netlist.sh runs xschem.} 0 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -560 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -120 -520 0 0 {name=p2 lab=TAP}
C {devices/iopin.sym} -200 -480 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -440 0 0 {name=p4 lab=VDD_DIV}
C {devices/iopin.sym} -200 -400 0 0 {name=p5 lab=VSS}
C {xschem/pts_nand2_en.sym} 0 -360 0 0 {name=x0}
C {devices/lab_pin.sym} -40 -360 0 0 {name=l1 sig_type=std_logic lab=r18}
C {devices/lab_pin.sym} -40 -340 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 40 -360 2 0 {name=l3 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 0 -400 3 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -320 1 0 {name=l5 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 200 -360 0 0 {name=x1}
C {devices/lab_pin.sym} 160 -360 0 0 {name=l6 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 240 -360 2 0 {name=l7 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 200 -400 3 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -320 1 0 {name=l9 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 400 -360 0 0 {name=x2}
C {devices/lab_pin.sym} 360 -360 0 0 {name=l10 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 440 -360 2 0 {name=l11 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 400 -400 3 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -320 1 0 {name=l13 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 600 -360 0 0 {name=x3}
C {devices/lab_pin.sym} 560 -360 0 0 {name=l14 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 640 -360 2 0 {name=l15 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 600 -400 3 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -320 1 0 {name=l17 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 800 -360 0 0 {name=x4}
C {devices/lab_pin.sym} 760 -360 0 0 {name=l18 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 840 -360 2 0 {name=l19 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 800 -400 3 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -320 1 0 {name=l21 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 1000 -360 0 0 {name=x5}
C {devices/lab_pin.sym} 960 -360 0 0 {name=l22 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1040 -360 2 0 {name=l23 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1000 -400 3 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -320 1 0 {name=l25 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 1200 -360 0 0 {name=x6}
C {devices/lab_pin.sym} 1160 -360 0 0 {name=l26 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1240 -360 2 0 {name=l27 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 1200 -400 3 0 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 -320 1 0 {name=l29 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 1400 -360 0 0 {name=x7}
C {devices/lab_pin.sym} 1360 -360 0 0 {name=l30 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 1440 -360 2 0 {name=l31 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 1400 -400 3 0 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -320 1 0 {name=l33 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 1600 -360 0 0 {name=x8}
C {devices/lab_pin.sym} 1560 -360 0 0 {name=l34 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 1640 -360 2 0 {name=l35 sig_type=std_logic lab=r8}
C {devices/lab_pin.sym} 1600 -400 3 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 -320 1 0 {name=l37 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 1800 -360 0 0 {name=x9}
C {devices/lab_pin.sym} 1760 -360 0 0 {name=l38 sig_type=std_logic lab=r8}
C {devices/lab_pin.sym} 1840 -360 2 0 {name=l39 sig_type=std_logic lab=r9}
C {devices/lab_pin.sym} 1800 -400 3 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 -320 1 0 {name=l41 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 0 -160 0 0 {name=x10}
C {devices/lab_pin.sym} -40 -160 0 0 {name=l42 sig_type=std_logic lab=r9}
C {devices/lab_pin.sym} 40 -160 2 0 {name=l43 sig_type=std_logic lab=r10}
C {devices/lab_pin.sym} 0 -200 3 0 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -120 1 0 {name=l45 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 200 -160 0 0 {name=x11}
C {devices/lab_pin.sym} 160 -160 0 0 {name=l46 sig_type=std_logic lab=r10}
C {devices/lab_pin.sym} 240 -160 2 0 {name=l47 sig_type=std_logic lab=r11}
C {devices/lab_pin.sym} 200 -200 3 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -120 1 0 {name=l49 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 400 -160 0 0 {name=x12}
C {devices/lab_pin.sym} 360 -160 0 0 {name=l50 sig_type=std_logic lab=r11}
C {devices/lab_pin.sym} 440 -160 2 0 {name=l51 sig_type=std_logic lab=r12}
C {devices/lab_pin.sym} 400 -200 3 0 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -120 1 0 {name=l53 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 600 -160 0 0 {name=x13}
C {devices/lab_pin.sym} 560 -160 0 0 {name=l54 sig_type=std_logic lab=r12}
C {devices/lab_pin.sym} 640 -160 2 0 {name=l55 sig_type=std_logic lab=r13}
C {devices/lab_pin.sym} 600 -200 3 0 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -120 1 0 {name=l57 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 800 -160 0 0 {name=x14}
C {devices/lab_pin.sym} 760 -160 0 0 {name=l58 sig_type=std_logic lab=r13}
C {devices/lab_pin.sym} 840 -160 2 0 {name=l59 sig_type=std_logic lab=r14}
C {devices/lab_pin.sym} 800 -200 3 0 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -120 1 0 {name=l61 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 1000 -160 0 0 {name=x15}
C {devices/lab_pin.sym} 960 -160 0 0 {name=l62 sig_type=std_logic lab=r14}
C {devices/lab_pin.sym} 1040 -160 2 0 {name=l63 sig_type=std_logic lab=r15}
C {devices/lab_pin.sym} 1000 -200 3 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -120 1 0 {name=l65 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 1200 -160 0 0 {name=x16}
C {devices/lab_pin.sym} 1160 -160 0 0 {name=l66 sig_type=std_logic lab=r15}
C {devices/lab_pin.sym} 1240 -160 2 0 {name=l67 sig_type=std_logic lab=r16}
C {devices/lab_pin.sym} 1200 -200 3 0 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 -120 1 0 {name=l69 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 1400 -160 0 0 {name=x17}
C {devices/lab_pin.sym} 1360 -160 0 0 {name=l70 sig_type=std_logic lab=r16}
C {devices/lab_pin.sym} 1440 -160 2 0 {name=l71 sig_type=std_logic lab=r17}
C {devices/lab_pin.sym} 1400 -200 3 0 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 -120 1 0 {name=l73 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_ppts.sym} 1600 -160 0 0 {name=x18}
C {devices/lab_pin.sym} 1560 -160 0 0 {name=l74 sig_type=std_logic lab=r17}
C {devices/lab_pin.sym} 1640 -160 2 0 {name=l75 sig_type=std_logic lab=r18}
C {devices/lab_pin.sym} 1600 -200 3 0 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 -120 1 0 {name=l77 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_tap.sym} -200 160 0 0 {name=xb1}
C {devices/lab_pin.sym} -240 160 0 0 {name=l102 sig_type=std_logic lab=r18}
C {devices/lab_pin.sym} -160 160 2 0 {name=l103 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -200 120 3 0 {name=l104 sig_type=std_logic lab=VDD_DIV}
C {devices/lab_pin.sym} -200 200 1 0 {name=l105 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_clk.sym} 0 160 0 0 {name=xb2}
C {devices/lab_pin.sym} -40 160 0 0 {name=l78 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 40 160 2 0 {name=l79 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 0 120 3 0 {name=l80 sig_type=std_logic lab=VDD_DIV}
C {devices/lab_pin.sym} 0 200 1 0 {name=l81 sig_type=std_logic lab=VSS}
C {xschem/pts_tff.sym} 300 160 0 0 {name=xd1}
C {devices/lab_pin.sym} 220 140 0 0 {name=l82 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 180 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 160 2 0 {name=l84 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 300 100 3 0 {name=l85 sig_type=std_logic lab=VDD_DIV}
C {devices/lab_pin.sym} 300 220 1 0 {name=l86 sig_type=std_logic lab=VSS}
C {xschem/pts_tff.sym} 600 160 0 0 {name=xd2}
C {devices/lab_pin.sym} 520 140 0 0 {name=l87 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 520 180 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 160 2 0 {name=l89 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 600 100 3 0 {name=l90 sig_type=std_logic lab=VDD_DIV}
C {devices/lab_pin.sym} 600 220 1 0 {name=l91 sig_type=std_logic lab=VSS}
C {xschem/pts_tff.sym} 900 160 0 0 {name=xd3}
C {devices/lab_pin.sym} 820 140 0 0 {name=l92 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 820 180 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 160 2 0 {name=l94 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 900 100 3 0 {name=l95 sig_type=std_logic lab=VDD_DIV}
C {devices/lab_pin.sym} 900 220 1 0 {name=l96 sig_type=std_logic lab=VSS}
C {xschem/pts_tff.sym} 1200 160 0 0 {name=xd4}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l97 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 160 2 0 {name=l99 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1200 100 3 0 {name=l100 sig_type=std_logic lab=VDD_DIV}
C {devices/lab_pin.sym} 1200 220 1 0 {name=l101 sig_type=std_logic lab=VSS}
