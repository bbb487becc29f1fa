* interface cells test stand-in
.subckt sky130_fd_sc_hd__buf_16 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
