* erdo_ota: x_buf, a one-stage OTA with a PMOS input, in unity gain on VBUF
* The output node is the only high-impedance node, so the load compensates the loop at every load
* x_buf sees (VBUF alone, Cs, Cs with Ch and the 1 pF load) and nothing inside can wind up while
* it slews. Its tail current is its slew current both ways: 1.1 uA at ss, so the first refresh
* slews 13.2 pF from Ch at VDD in the time a late release leaves (0.5 uA took 111 us at ss).
.subckt erdo_ota VDD VSS EN VBN INP INN OUT

* enable inverter
xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, L=0.5 for low sleep leakage
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, L=0.5 for low sleep leakage

* bias reference, 50 nA
xref1 ref VBN refmid VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VBN unit, two in series halve it
xref2 refmid VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VBN unit, two in series halve it
xrefon vbp EN ref VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series enable, under 1 mV at 50 nA
xdiode vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
xvbpoff vbp EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only holds vbp at VDD

* tail, 28 units
* The beta multiplier gives 78 nA at ss, so a unit is 39 nA there and 28 of them 1.1 uA.
xtail1 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail2 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail3 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail4 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail5 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail6 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail7 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail8 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail9 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail10 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail11 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail12 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail13 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail14 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail15 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail16 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail17 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail18 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail19 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail20 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail21 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail22 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail23 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail24 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail25 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail26 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail27 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA
xtail28 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 28 x 50 nA

* input pair and load
* pfet_01v8_lvt for headroom at ss, 0 C, 1.62 V with the input at 0.6 V. The offset adds to VREF
* one for one, but a larger pair's capacitance made VREF overshoot 1.6% at the end of the first
* refresh's slew at ff, against 0.3% at 200 um2, and 80 samples gave the same sigma at both sizes.
xinp mirror INP tail VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 200 um2, about 1.3 mV of offset
xinn OUT INN tail VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 200 um2, about 1.3 mV of offset
xloadd mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 100 um2, its pole stays above the loop's crossing with VBUF alone
xloado OUT mirror VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 100 um2, matches the diode
xmirroroff mirror enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, holds the load off in sleep

* wire load estimates
cwmirror mirror VSS 20f
cwtail tail VSS 20f
cwvbp vbp VSS 10f
.ends erdo_ota
