* erdo_amp: the bandgap's loop amplifier, erdo_ota's circuit with its own compensation
* x_amp senses VB (+) and VA (-) and drives VG, the mirror gates, a few pF. Its output swings
* about 1.3 V at every wake, from VDD down to the mirror's operating point, and slews at the first
* stage's 150 nA over Cc: 43 mV/us with the 3.5 pF first chosen for x_buf, which left the
* core short of its operating point 45 us after the release. 1.35 pF slews 2.6 times as fast,
* and a larger Rz keeps the margin (stab: 62 deg at tt, schematic; 3.5 pF and 380 kOhm gave
* 79 deg).
.subckt erdo_amp VDD VSS EN VBN INP INN OUT

* enable inverter
xinvp enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, L=0.5 for low sleep leakage
xinvn enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, L=0.5 for low sleep leakage

* bias reference, 50 nA
xref1 ref VBN refmid VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VBN unit, two in series halve it
xref2 refmid VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VBN unit, two in series halve it
xrefon vbp EN ref VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series enable, under 1 mV at 50 nA
xdiode vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, short L keeps vbp light for a fast wake
xvbpoff vbp EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only holds vbp at VDD

* input stage
* Headroom at ss, 0 C, 1.62 V with the input at 0.74 V: a 100 um2 pfet_01v8
* needs VSG = 1.02 V at 50 nA (single-device operating point), which puts its
* source above VDD, so the pair is pfet_01v8_lvt. It leaves the tail 213 mV
* above its vdsat there (ota_block at ss, schematic).
xtail1 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 3 x 50 nA
xtail2 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 3 x 50 nA
xtail3 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 3 x 50 nA
* The offset reaches VREF times R3(1/R1 + 1/R2), about 5.2, so the pair and its load are large.
xinp first INP tail VDD sky130_fd_pr__pfet_01v8_lvt W=56 L=14 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 784 um2, about 0.5 mV of offset
xinn mirror INN tail VDD sky130_fd_pr__pfet_01v8_lvt W=56 L=14 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 784 um2, about 0.5 mV of offset
xloadd1 mirror mirror loadd VSS sky130_fd_pr__nfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two in series, 400 um2 a side, the kit has no nfet model past L=20
xloadd2 loadd mirror VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second half of the diode
xloado1 first mirror loado VSS sky130_fd_pr__nfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the diode
xloado2 loado mirror VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the diode
xfirstoff first enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only holds xdrive off

* output stage
xdrive OUT first VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Vgs matches the load's at 400 nA, for low systematic offset
xsource1 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 8 x 50 nA
xsource2 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 8 x 50 nA
xsource3 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 8 x 50 nA
xsource4 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 8 x 50 nA
xsource5 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 8 x 50 nA
xsource6 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 8 x 50 nA
xsource7 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 8 x 50 nA
xsource8 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 8 x 50 nA

* compensation
* Rz is res_high_po, a plain resistor in the kit's model. res_xhigh_po's body falls with the
* voltage across it and turns negative near 2 kV. In x_buf the comp node, held only by Cc and
* Rz, once ran away to -100 kV in a mismatch run, and this cell has the same node.
xcc first comp sky130_fd_pr__cap_mim_m3_1 W=26 L=26 $ 1.35 pF, the slew at wake against the loop's margin
xrz comp OUT VSS sky130_fd_pr__res_high_po W=0.35 L=937 $ 870 kOhm, lead zero near 150 kHz (estimate from Cc and 1/gm of xdrive)

* wire load estimates
cwfirst first VSS 20f
cwmirror mirror VSS 20f
cwtail tail VSS 20f
cwvbp vbp VSS 10f
cwcomp comp VSS 60f $ MIM bottom plate to substrate, estimate
cwout OUT VSS 20f
.ends erdo_amp
