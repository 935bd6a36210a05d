v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pts_ring_hd: the reference ring, every stage one of the kit's cells on VDD. The kit's sky130_fd_sc_hd__nand2_1 x0
(A = r18, B = EN, Y = r0) and 18 of the kit's sky130_fd_sc_hd__inv_1 close a 19-stage ring (r0 to r18), each kit cell
with VPWR = VPB = VDD and VGND = VNB = VSS.
xb1, the tap buffer pts_inv_tap, takes r18 onto clkb and xb2, the clock buffer pts_inv_clk, drives clk from it. Four pts_tff (RESET tied low) divide clk by 16 onto TAP, all on VDD_DIV.
The layout (magic/cells/pts_ring_hd.tcl) puts x0 at the left end of a lower kit row, runs x1 to x9 along an upper row and x10 to x18 back along the lower one.
The kit's tap cells hold no device, so they have no instance here. Our slices' symbols are named from the project root.} 0 -800 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -560 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -120 -520 0 0 {name=p2 lab=TAP}
C {devices/iopin.sym} -200 -480 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -440 0 0 {name=p4 lab=VDD_DIV}
C {devices/iopin.sym} -200 -400 0 0 {name=p5 lab=VSS}
C {sky130_stdcells/nand2_1.sym} 0 -360 0 0 {name=x0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 -380 0 0 {name=l1 sig_type=std_logic lab=r18}
C {devices/lab_pin.sym} -60 -340 0 0 {name=l2 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 60 -360 2 0 {name=l3 sig_type=std_logic lab=r0}
C {sky130_stdcells/inv_1.sym} 200 -360 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -360 0 0 {name=l6 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 240 -360 2 0 {name=l7 sig_type=std_logic lab=r1}
C {sky130_stdcells/inv_1.sym} 400 -360 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 -360 0 0 {name=l8 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 440 -360 2 0 {name=l9 sig_type=std_logic lab=r2}
C {sky130_stdcells/inv_1.sym} 600 -360 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 -360 0 0 {name=l10 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 640 -360 2 0 {name=l11 sig_type=std_logic lab=r3}
C {sky130_stdcells/inv_1.sym} 800 -360 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 -360 0 0 {name=l12 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 840 -360 2 0 {name=l13 sig_type=std_logic lab=r4}
C {sky130_stdcells/inv_1.sym} 1000 -360 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 -360 0 0 {name=l14 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1040 -360 2 0 {name=l15 sig_type=std_logic lab=r5}
C {sky130_stdcells/inv_1.sym} 1200 -360 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 -360 0 0 {name=l16 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1240 -360 2 0 {name=l17 sig_type=std_logic lab=r6}
C {sky130_stdcells/inv_1.sym} 1400 -360 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1360 -360 0 0 {name=l18 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 1440 -360 2 0 {name=l19 sig_type=std_logic lab=r7}
C {sky130_stdcells/inv_1.sym} 1600 -360 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 -360 0 0 {name=l20 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 1640 -360 2 0 {name=l21 sig_type=std_logic lab=r8}
C {sky130_stdcells/inv_1.sym} 1800 -360 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1760 -360 0 0 {name=l22 sig_type=std_logic lab=r8}
C {devices/lab_pin.sym} 1840 -360 2 0 {name=l23 sig_type=std_logic lab=r9}
C {sky130_stdcells/inv_1.sym} 200 -160 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -160 0 0 {name=l24 sig_type=std_logic lab=r9}
C {devices/lab_pin.sym} 240 -160 2 0 {name=l25 sig_type=std_logic lab=r10}
C {sky130_stdcells/inv_1.sym} 400 -160 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 -160 0 0 {name=l26 sig_type=std_logic lab=r10}
C {devices/lab_pin.sym} 440 -160 2 0 {name=l27 sig_type=std_logic lab=r11}
C {sky130_stdcells/inv_1.sym} 600 -160 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 -160 0 0 {name=l28 sig_type=std_logic lab=r11}
C {devices/lab_pin.sym} 640 -160 2 0 {name=l29 sig_type=std_logic lab=r12}
C {sky130_stdcells/inv_1.sym} 800 -160 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 -160 0 0 {name=l30 sig_type=std_logic lab=r12}
C {devices/lab_pin.sym} 840 -160 2 0 {name=l31 sig_type=std_logic lab=r13}
C {sky130_stdcells/inv_1.sym} 1000 -160 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 -160 0 0 {name=l32 sig_type=std_logic lab=r13}
C {devices/lab_pin.sym} 1040 -160 2 0 {name=l33 sig_type=std_logic lab=r14}
C {sky130_stdcells/inv_1.sym} 1200 -160 0 0 {name=x15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 -160 0 0 {name=l34 sig_type=std_logic lab=r14}
C {devices/lab_pin.sym} 1240 -160 2 0 {name=l35 sig_type=std_logic lab=r15}
C {sky130_stdcells/inv_1.sym} 1400 -160 0 0 {name=x16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1360 -160 0 0 {name=l36 sig_type=std_logic lab=r15}
C {devices/lab_pin.sym} 1440 -160 2 0 {name=l37 sig_type=std_logic lab=r16}
C {sky130_stdcells/inv_1.sym} 1600 -160 0 0 {name=x17 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 -160 0 0 {name=l38 sig_type=std_logic lab=r16}
C {devices/lab_pin.sym} 1640 -160 2 0 {name=l39 sig_type=std_logic lab=r17}
C {sky130_stdcells/inv_1.sym} 1800 -160 0 0 {name=x18 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1760 -160 0 0 {name=l40 sig_type=std_logic lab=r17}
C {devices/lab_pin.sym} 1840 -160 2 0 {name=l41 sig_type=std_logic lab=r18}
C {xschem/pts_inv_tap.sym} -200 160 0 0 {name=xb1}
C {devices/lab_pin.sym} -240 160 0 0 {name=l66 sig_type=std_logic lab=r18}
C {devices/lab_pin.sym} -160 160 2 0 {name=l67 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -200 120 3 0 {name=l68 sig_type=std_logic lab=VDD_DIV}
C {devices/lab_pin.sym} -200 200 1 0 {name=l69 sig_type=std_logic lab=VSS}
C {xschem/pts_inv_clk.sym} 0 160 0 0 {name=xb2}
C {devices/lab_pin.sym} -40 160 0 0 {name=l42 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 40 160 2 0 {name=l43 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 0 120 3 0 {name=l44 sig_type=std_logic lab=VDD_DIV}
C {devices/lab_pin.sym} 0 200 1 0 {name=l45 sig_type=std_logic lab=VSS}
C {xschem/pts_tff.sym} 300 160 0 0 {name=xd1}
C {devices/lab_pin.sym} 220 140 0 0 {name=l46 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 180 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 160 2 0 {name=l48 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 300 100 3 0 {name=l49 sig_type=std_logic lab=VDD_DIV}
C {devices/lab_pin.sym} 300 220 1 0 {name=l50 sig_type=std_logic lab=VSS}
C {xschem/pts_tff.sym} 600 160 0 0 {name=xd2}
C {devices/lab_pin.sym} 520 140 0 0 {name=l51 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 520 180 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 160 2 0 {name=l53 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 600 100 3 0 {name=l54 sig_type=std_logic lab=VDD_DIV}
C {devices/lab_pin.sym} 600 220 1 0 {name=l55 sig_type=std_logic lab=VSS}
C {xschem/pts_tff.sym} 900 160 0 0 {name=xd3}
C {devices/lab_pin.sym} 820 140 0 0 {name=l56 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 820 180 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 160 2 0 {name=l58 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 900 100 3 0 {name=l59 sig_type=std_logic lab=VDD_DIV}
C {devices/lab_pin.sym} 900 220 1 0 {name=l60 sig_type=std_logic lab=VSS}
C {xschem/pts_tff.sym} 1200 160 0 0 {name=xd4}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l61 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 160 2 0 {name=l63 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1200 100 3 0 {name=l64 sig_type=std_logic lab=VDD_DIV}
C {devices/lab_pin.sym} 1200 220 1 0 {name=l65 sig_type=std_logic lab=VSS}
