* Erdo sample and share hold network

.subckt erdo_sh VDD VSS SAMP SHARE VBUF VREF

* sample switch, VBUF to VS
* Minimum size. A longer channel lowers the off current at Vgs = 0 only a few times for many
* times the channel charge, and the minimum device already leaks far less than a sleep allows.
XMsample_n VBUF SAMP VS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Four times the nfet width because the pfet's gate overlap per um is about a fifth of the nfet's,
* so its feedthrough cancels most of the nfet's charge on Cs. It barely conducts at 0.6 V.
XMsample_p VBUF SAMP_B VS VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* share switch, VS to VREF
* Minimum size, for the least channel charge and the smallest drain junction on VREF
XMshare_n VS SHARE VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Same drain as the nfet. Its junction leaks into VREF from VDD while the nfet's leaks to VSS,
* and with equal drains the two nearly cancel, so the pfet is not widened for charge here.
XMshare_p VS SHARE_B VREF VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate drivers
* Minimum inverters, each drives only one switch pfet gate
XMsample_inv_n SAMP_B SAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsample_inv_p SAMP_B SAMP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMshare_inv_n SHARE_B SHARE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMshare_inv_p SHARE_B SHARE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Cs, two 1 pF units
* Each unit is 22.21 um square, 1.000 pF with the kit's 0.15 um edge growth at 2 fF/um2.
* One unit size under the generator's 30 um limit keeps Cs and Ch a ratio of counts.
XCsample1 VS VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCsample2 VS VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* Ch, ten 1 pF units
XChold1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold2 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold3 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold4 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold5 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold6 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold7 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold8 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold9 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XChold10 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

.ends erdo_sh
