v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pts_tff: toggle flop with asynchronous reset, transmission-gate master and slave with clocked keepers.
Q toggles on each rising CLK. RESET high holds Q low. Widths and the reasons for them are in doc/cells.md.} 0 -1400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -1140 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -200 -1080 0 0 {name=p2 lab=RESET}
C {devices/opin.sym} -200 -1020 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -200 -960 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -200 -900 0 0 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 120 -1070 2 0 {name=l1 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 80 -1100 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 -1130 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -1100 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1100 0 0 {name=M1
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
C {devices/lab_pin.sym} 380 -1130 2 0 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 340 -1100 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 380 -1070 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -1100 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -1100 0 0 {name=M2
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
C {devices/lab_pin.sym} 640 -1070 2 0 {name=l9 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 600 -1100 0 0 {name=l10 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 640 -1130 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -1100 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 -1100 0 0 {name=M3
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
C {devices/lab_pin.sym} 900 -1130 2 0 {name=l13 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 860 -1100 0 0 {name=l14 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 900 -1070 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -1100 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -1100 0 0 {name=M4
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
C {devices/lab_pin.sym} 1160 -1070 2 0 {name=l17 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1120 -1100 0 0 {name=l18 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1160 -1130 2 0 {name=l19 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1160 -1100 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -1100 0 0 {name=M5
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
C {devices/lab_pin.sym} 1420 -1130 2 0 {name=l21 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1380 -1100 0 0 {name=l22 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1420 -1070 2 0 {name=l23 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1420 -1100 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -1100 0 0 {name=M6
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
C {devices/lab_pin.sym} 1680 -1070 2 0 {name=l25 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1640 -1100 0 0 {name=l26 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1680 -1130 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -1100 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -1100 0 0 {name=M7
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
C {devices/lab_pin.sym} 120 -870 2 0 {name=l29 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 80 -840 0 0 {name=l30 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 120 -810 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -840 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -840 0 0 {name=M8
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
C {devices/lab_pin.sym} 380 -810 2 0 {name=l33 sig_type=std_logic lab=m_up}
C {devices/lab_pin.sym} 340 -840 0 0 {name=l34 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 380 -870 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -840 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 -840 0 0 {name=M9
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
C {devices/lab_pin.sym} 640 -810 2 0 {name=l37 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 600 -840 0 0 {name=l38 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 640 -870 2 0 {name=l39 sig_type=std_logic lab=m_up}
C {devices/lab_pin.sym} 640 -840 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 -840 0 0 {name=M10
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
C {devices/lab_pin.sym} 900 -870 2 0 {name=l41 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 860 -840 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 900 -810 2 0 {name=l43 sig_type=std_logic lab=m_down}
C {devices/lab_pin.sym} 900 -840 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -840 0 0 {name=M11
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -870 2 0 {name=l45 sig_type=std_logic lab=m_down}
C {devices/lab_pin.sym} 1120 -840 0 0 {name=l46 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1160 -810 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -840 2 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -840 0 0 {name=M12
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -810 2 0 {name=l49 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1380 -840 0 0 {name=l50 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 1420 -870 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -840 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -840 0 0 {name=M13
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
C {devices/lab_pin.sym} 1680 -810 2 0 {name=l53 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1640 -840 0 0 {name=l54 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1680 -870 2 0 {name=l55 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1680 -840 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -840 0 0 {name=M14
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
C {devices/lab_pin.sym} 120 -610 2 0 {name=l57 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 80 -580 0 0 {name=l58 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 -550 2 0 {name=l59 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 120 -580 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -580 0 0 {name=M15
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
C {devices/lab_pin.sym} 380 -550 2 0 {name=l61 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 340 -580 0 0 {name=l62 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 380 -610 2 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -580 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 -580 0 0 {name=M16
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
C {devices/lab_pin.sym} 640 -610 2 0 {name=l65 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 600 -580 0 0 {name=l66 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 640 -550 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -580 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -580 0 0 {name=M17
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
C {devices/lab_pin.sym} 900 -550 2 0 {name=l69 sig_type=std_logic lab=s_up}
C {devices/lab_pin.sym} 860 -580 0 0 {name=l70 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 900 -610 2 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 -580 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 880 -580 0 0 {name=M18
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
C {devices/lab_pin.sym} 1160 -550 2 0 {name=l73 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1120 -580 0 0 {name=l74 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1160 -610 2 0 {name=l75 sig_type=std_logic lab=s_up}
C {devices/lab_pin.sym} 1160 -580 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -580 0 0 {name=M19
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
C {devices/lab_pin.sym} 1420 -610 2 0 {name=l77 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1380 -580 0 0 {name=l78 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1420 -550 2 0 {name=l79 sig_type=std_logic lab=s_down}
C {devices/lab_pin.sym} 1420 -580 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -580 0 0 {name=M20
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -610 2 0 {name=l81 sig_type=std_logic lab=s_down}
C {devices/lab_pin.sym} 1640 -580 0 0 {name=l82 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1680 -550 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -580 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -580 0 0 {name=M21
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -350 2 0 {name=l85 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 80 -320 0 0 {name=l86 sig_type=std_logic lab=RESET}
C {devices/lab_pin.sym} 120 -290 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -320 2 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -320 0 0 {name=M22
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
C {devices/lab_pin.sym} 380 -290 2 0 {name=l89 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 340 -320 0 0 {name=l90 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 380 -350 2 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -320 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 -320 0 0 {name=M23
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
C {devices/lab_pin.sym} 640 -290 2 0 {name=l93 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 600 -320 0 0 {name=l94 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 640 -350 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -320 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 -320 0 0 {name=M24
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
C {devices/lab_pin.sym} 900 -350 2 0 {name=l97 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 860 -320 0 0 {name=l98 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 900 -290 2 0 {name=l99 sig_type=std_logic lab=d_stack}
C {devices/lab_pin.sym} 900 -320 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -320 0 0 {name=M25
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
C {devices/lab_pin.sym} 1160 -350 2 0 {name=l101 sig_type=std_logic lab=d_stack}
C {devices/lab_pin.sym} 1120 -320 0 0 {name=l102 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1160 -290 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -320 2 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -320 0 0 {name=M26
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
C {devices/lab_pin.sym} 1420 -290 2 0 {name=l105 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1380 -320 0 0 {name=l106 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1420 -350 2 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -320 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -320 0 0 {name=M27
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
C {devices/lab_pin.sym} 1680 -350 2 0 {name=l109 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1640 -320 0 0 {name=l110 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1680 -290 2 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -320 2 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1660 -320 0 0 {name=M28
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
