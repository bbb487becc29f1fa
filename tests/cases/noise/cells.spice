* leaf stand-ins for the noise bench tests, with the kit resistors placed as in the real cells
.subckt erdo_bias VDD VSS EN VBN tc_res=1
.param l_body = {(38.6 - 0.0592)*tc_res}
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1
XRS NR VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l={0.0592 + 4*l_body} ; one body
.ends erdo_bias
.subckt erdo_bgr VDD VSS EN VG VA VB VBG tc_res=1
XR1 VB ve2 VSS sky130_fd_pr__res_xhigh_po w=0.69
+ l={0.0592 + 8*l_body}
X3 VBG VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l={0.0592 + 37 * l_body}
Cw0 VB VSS 1f
.ends erdo_bgr
.subckt erdo_amp VDD VSS EN VBN INP INN OUT tc_res=1
xrsp tail srcp VSS sky130_fd_pr__res_xhigh_po w=1.41 l={0.0592 + 307.8*tc_res} $ degeneration
xrz comp OUT VSS sky130_fd_pr__res_high_po W=0.35 L=800 $ Rz
xpair tail srcp first pair_half
.ends erdo_amp
.subckt pair_half a b c
xinner a b VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10
.ends pair_half
.subckt erdo_ota VDD VSS EN VBN INP INN OUT
xinp mirror INP tail VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=10 nf=1
.ends erdo_ota
.subckt erdo_sh VDD VSS SAMP SHARE VBUF VREF
X8 vs VSS sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X2 net_1 vbuf_f VSS sky130_fd_pr__res_xhigh_po_0p69 l=42
X3 net_1 VBUF VSS sky130_fd_pr__res_xhigh_po w=0.69 l=42
.ends erdo_sh
