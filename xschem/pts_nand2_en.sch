v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pts_nand2_en: enable NAND2 of the rings. A drives the stack's upper nfet and the standard inverter's pfet, EN the two lower legs and the least pfet.} 160 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} 160 -300 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 160 -260 0 0 {name=p2 lab=EN}
C {devices/opin.sym} 760 -280 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 160 -460 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 160 -20 0 0 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l3 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 420 -360 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -360 0 0 {name=l5 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l7 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 620 -360 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -220 0 0 {name=l9 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l10 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l11 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l13 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l14 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -360 0 0 {name=M1
L=0.15
W=1.04
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 -360 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -220 0 0 {name=M3
L=0.15
W=3.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=M4
L=0.15
W=3.36
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
