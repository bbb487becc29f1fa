* Erdo sample and share hold network

.subckt erdo_sh VDD VSS SAMP SHARE VBUF VREF tc_res=1
.param l_body = {(42 - 0.0592)*tc_res}

* sample filter, VBUF to VBUF_F
* 20 strips of 42 um in series, 2.4 MOhm, so that R Cs is about 5 us on 2.1 pF with wiring.
* The sample then takes VBUF's noise up to about 30 kHz instead of the buffer's whole band. A
* resistor adds no channel charge, and its own noise is part of the kT/Cs that the sample leaves.
* Cs remembers VBUF over a few time constants, so a regular SAMP closes only at count 1, once
* the core has come out of its start. At 26 strips (7 us) and SAMP from the middle of count 0, VS
* ended the sample 6.8 mV above VBUF at ss (refresh bench at ss, extracted cell). Like every
* res_xhigh_po here it takes tc_res, which erdo_core passes in from erdo_tc.spice.
XRfilter VBUF VBUF_F VSS sky130_fd_pr__res_xhigh_po w=0.69 l={0.0592 + 20*l_body}

* filter bypass, VBUF to VBUF_F while SHARE is high
* In the first refresh SHARE closes half a cycle after SAMP and the buffer then drives Cs and Ch
* through the bypass at its own rate. In a regular frame SHARE is high only while SAMP is open,
* so the bypass's charge lands on VBUF_F and never on a sampled Cs.
* Four times the minimum width. In the first refresh from Ch at VDD the buffer pulls Ch down
* through three switches in series, and with a minimum pair here the wake after a late release
* took 100.6 us at ss against 96.6 without the filter (refresh_high bench at ss, extracted cell).
XMbypass_n VBUF SHARE VBUF_F VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* Conducts where the nfet is weak, near VDD
XMbypass_p VBUF SHARE_B VBUF_F VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* sample switch, VBUF_F to VS
* Minimum size. A longer channel lowers the off current at Vgs = 0 only a few times for many
* times the channel charge, and the minimum device already leaks far less than a sleep allows.
XMsample_n VBUF_F SAMP VS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Four times the nfet width because the pfet's gate overlap per um is about a fifth of the nfet's,
* so its feedthrough cancels most of the nfet's charge on Cs. It barely conducts at 0.6 V.
XMsample_p VBUF_F SAMP_B VS VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* share switch, VS to VREF
* Minimum size, for the least channel charge and the smallest drain junction on VREF
XMshare_n VS SHARE VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Same drain as the nfet. Its junction leaks into VREF from VDD while the nfet's leaks to VSS,
* and with equal drains the two nearly cancel, so the pfet is not widened for charge here.
XMshare_p VS SHARE_B VREF VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate drivers
* Minimum inverters. SAMP_B drives the sample pfet's gate, SHARE_B the share and bypass pfets' gates.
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
