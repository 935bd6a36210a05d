v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
