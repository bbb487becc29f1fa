* erdo_amp: the bandgap's loop amplifier, a two-stage Miller OTA with a degenerated PMOS pair
* x_amp senses VB (+) and VA (-) and drives VG, the gates of the mirror, about 11 pF. VG swings
* about 1.4 V at every wake, from VDD down to the mirror's working point, at the first stage's
* tail current over Cc. A pair in weak inversion ties that slew rate to the loop's crossing
* frequency, so the tail carries three times the current and the pair's sources are degenerated
* back to the first cut's transconductance. The wake settles in about 40 us at ss instead of 59.
* The pull-up of the output stage carries 16 units, because VG recovering from an overshoot below
* its working point slews at that current over 11 pF, and 8 units left the core ringing for 40 us
* after a wake at tt.
.subckt erdo_amp VDD VSS EN VBN INP INN OUT tc_res=1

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
* source above VDD, so the pair is pfet_01v8_lvt. With the degeneration's 100 mV
* the tail keeps 146 mV across it there (transient to 150 us, schematic).
xtail1 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 x 50 nA, three times the first cut's slew
xtail2 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 x 50 nA, three times the first cut's slew
xtail3 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 x 50 nA, three times the first cut's slew
xtail4 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 x 50 nA, three times the first cut's slew
xtail5 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 x 50 nA, three times the first cut's slew
xtail6 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 x 50 nA, three times the first cut's slew
xtail7 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 x 50 nA, three times the first cut's slew
xtail8 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 x 50 nA, three times the first cut's slew
xtail9 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 9 x 50 nA, three times the first cut's slew
* input pair and load
* The offset reaches VREF times R3(1/R1 + 1/R2), about 5.2, so the pair and its load are large.
xinp first INP srcp VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=10 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 400 um2; 784 um2 loads VA and VB so much that the loop kept only 41 deg
xinn mirror INN srcn VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=10 nf=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 400 um2, matches xinp
* source degeneration, about 440 kOhm each
* 1.41 um wide: at 0.69 um their mismatch raised the sigma of VREF from 6.5 to 7.8 mV (40 samples).
xrsp tail srcp VSS sky130_fd_pr__res_xhigh_po w=1.41 l={0.0592 + 307.8*tc_res} $ gm times Rs near 2, the pair's gm back to the first cut's
xrsn tail srcn VSS sky130_fd_pr__res_xhigh_po w=1.41 l={0.0592 + 307.8*tc_res} $ equal to xrsp
xloadd1 mirror mirror loadd VSS sky130_fd_pr__nfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two in series, 400 um2 a side, the kit has no nfet model past L=20
xloadd2 loadd mirror VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second half of the diode
xloado1 first mirror loado VSS sky130_fd_pr__nfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the diode
xloado2 loado mirror VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches the diode
xfirstoff first enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only holds xdrive off

* output stage
xdrive OUT first VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice the first cut's width for twice the current, so its Vgs stays put
xsource1 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 16 x 50 nA
xsource2 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 16 x 50 nA
xsource3 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 16 x 50 nA
xsource4 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 16 x 50 nA
xsource5 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 16 x 50 nA
xsource6 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 16 x 50 nA
xsource7 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 16 x 50 nA
xsource8 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 16 x 50 nA
xsource9 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 16 x 50 nA
xsource10 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 16 x 50 nA
xsource11 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 16 x 50 nA
xsource12 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 16 x 50 nA
xsource13 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 16 x 50 nA
xsource14 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 16 x 50 nA
xsource15 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 16 x 50 nA
xsource16 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, 16 x 50 nA

* compensation
* Rz is res_high_po, a plain resistor in the kit's model. res_xhigh_po's body falls with the
* voltage across it and turns negative near 2 kV. In x_buf the comp node, held only by Cc and
* Rz, once ran away to -100 kV in a mismatch run, and this cell has the same node.
xcc first comp sky130_fd_pr__cap_mim_m3_1 W=26 L=26 $ 1.35 pF, the slew at wake against the loop's margin
xrz comp OUT VSS sky130_fd_pr__res_high_po W=0.35 L=800 $ 740 kOhm, 59 deg or more at the corners and crossings with the real bias (stab, schematic); 1.2 MOhm kept 70 deg but its doublet added 10 us to the settle at ss, 0 C, 1.98 V

* wire load estimates
cwfirst first VSS 20f
cwmirror mirror VSS 20f
cwtail tail VSS 20f
cwvbp vbp VSS 10f
cwcomp comp VSS 60f $ MIM bottom plate to substrate, estimate
cwout OUT VSS 20f
.ends erdo_amp
