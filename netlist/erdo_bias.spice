* erdo_bias: beta-multiplier bias with start-up and power-down

* The body length is scaled by tc_res, which erdo_core passes in from erdo_tc.spice, so the
* kit's resistor coefficient holds at the simulated temperature.

.subckt erdo_bias VDD VSS EN VBN tc_res=1
.param l_body = {(38.6 - 0.0592)*tc_res}

* enable inverter
XMI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
XMI2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet width for a centred threshold

* NMOS pair, K = 4
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the VBN unit every consumer copies, 100 nA
XMN2A VP VBN NR VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four units in parallel as MN1's own layout, K = 4
XMN2B VP VBN NR VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; K unit
XMN2C VP VBN NR VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; K unit
XMN2D VP VBN NR VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; K unit

* PMOS mirror, 1:1
XMP3 VP VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long so the 1:1 copy holds over the 0.5 V drain swing
XMP4 VBN VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; match of MP3

* source degeneration, four 0.69 um strips of 38.6 um in series
* One kit device as long as the four strips, as the kit's LVS rules merge them, so ngspice
* evaluates one behavioural body. The inner strips' heads, 0.15% of Rs, are left out.
XRS NR VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l={0.0592 + 4*l_body} ; n VT ln4 over 100 nA is about 490 kOhm

* power-down
XMD1 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds VBN, so every consumer is off
XMD2 VP EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the mirror off

* start-up, a one-shot on each wake
* Z is cleared while EN is low. At wake, X pulls VP down until MS1's copy of the mirror current
* charges Z, so the branch carries no current once the loop runs.
XMS1 Z VP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a fifth of the mirror, charges Z
XMS7 VSS Z VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 70 fF on Z, so the kick lasts until VBN is near its working point
XMS2 Z ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clears Z in sleep
XMS3 X Z VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter on a full-swing Z, no static current
XMS4 X Z VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter
XMS5 VP X NS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; kick, sized to overcome MD2's release only
XMS6 NS EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeps the kick off in sleep, when X is high

* wiring, estimates
CWVBN VBN VSS 20f ; estimate, VBN runs to both amplifiers
CWVP VP VSS 5f ; estimate
.ends erdo_bias
