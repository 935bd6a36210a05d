v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pts_inv_tap: the rings' tap buffer, the nfet as 5 fingers of 0.42 um and the pfet as 2 fingers of 0.42 um (mult). It is the only gate on r18 beside the enable NAND2.} 160 -480 0 0 0.3 0.3 {}
N 420 -400 420 -380 {lab=VDD}
N 420 -380 420 -350 {lab=VDD}
N 420 -380 460 -380 {lab=VDD}
N 460 -380 460 -320 {lab=VDD}
N 420 -320 460 -320 {lab=VDD}
N 420 -290 420 -260 {lab=Y}
N 420 -260 420 -230 {lab=Y}
N 420 -260 480 -260 {lab=Y}
N 380 -320 380 -260 {lab=A}
N 380 -260 380 -200 {lab=A}
N 320 -260 380 -260 {lab=A}
N 420 -170 420 -140 {lab=VSS}
N 420 -140 420 -120 {lab=VSS}
N 420 -140 460 -140 {lab=VSS}
N 460 -200 460 -140 {lab=VSS}
N 420 -200 460 -200 {lab=VSS}
C {devices/ipin.sym} 320 -260 0 0 {name=p1 lab=A}
C {devices/opin.sym} 480 -260 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 420 -400 3 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 420 -120 1 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -320 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
