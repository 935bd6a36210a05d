v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pts_abut_nand2: pts_inv_std and pts_nand2_en abutting, as magic/cells/pts_abut_nand2.tcl places them. Y0 = !A0, Y1 = !(A1 & EN1).
The slices' symbols are named from the project root, where xschem/netlist.sh runs xschem.} 160 -580 0 0 0.3 0.3 {}
N 300 -480 300 -440 {lab=VDD}
N 200 -400 260 -400 {lab=A0}
N 340 -400 400 -400 {lab=Y0}
N 300 -360 300 -330 {lab=VSS}
N 300 -270 300 -240 {lab=VDD}
N 200 -200 260 -200 {lab=A1}
N 200 -180 260 -180 {lab=EN1}
N 340 -200 400 -200 {lab=Y1}
N 300 -160 300 -120 {lab=VSS}
C {devices/ipin.sym} 200 -400 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} 200 -200 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} 200 -180 0 0 {name=p3 lab=EN1}
C {devices/opin.sym} 400 -400 0 0 {name=p4 lab=Y0}
C {devices/opin.sym} 400 -200 0 0 {name=p5 lab=Y1}
C {devices/iopin.sym} 300 -480 3 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 300 -120 1 0 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 300 -330 1 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -270 3 0 {name=l2 sig_type=std_logic lab=VDD}
C {xschem/pts_inv_std.sym} 300 -400 0 0 {name=x0}
C {xschem/pts_nand2_en.sym} 300 -200 0 0 {name=x1}
