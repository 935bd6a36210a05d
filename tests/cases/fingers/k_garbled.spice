* standard cells in the kit's form, an nfet width garbled

.subckt sky130_fd_sc_hd__test_inv A VGND VNB VPB VPWR
+ Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=42o000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.26e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__test_buf A VGND VNB VPB VPWR X
Xinv0 A VGND VNB VPB VPWR mid sky130_fd_sc_hd__test_inv
Xinv1 mid VGND VNB VPB VPWR X sky130_fd_sc_hd__test_inv
.ends

* never called, so its diode is never parsed
.subckt sky130_fd_sc_hd__test_diode DIODE VGND VNB VPB VPWR
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 perim=2.2e+06 area=3.1e+11
.ends

* end of the cells
