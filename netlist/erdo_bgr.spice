* erdo_bgr: Banba sub-1 V bandgap core, mirror, start-up and power-down

* Every body length is scaled by tc_res, which erdo_core passes in from erdo_tc.spice, so the
* kit's resistor coefficient holds at the simulated temperature. Its default of 1 gives the
* drawn lengths, which signoff reads for LVS.
* x_amp sits outside this cell: it senses VB (+) and VA (-) and drives VG.

.subckt erdo_bgr VDD VSS EN VG VA VB VBG tc_res=1
.param l_body = {(14.48 - 0.0592)*tc_res}

* enable inverter
XMI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic device
XMI2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet width

* mirror, three branches of four series devices
* Each branch is 432 um2 at an overdrive near 0.4 V, so sigma(dI/I) is about 0.25% from the
* kit's 5.9 mV*um, and the output branch's error reaches VREF as about 2 mV. L stops at 20 um
* in the kit's bins, hence the series devices.
XMA1 NMA1 VG VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; branch A
XMA2 NMA2 VG NMA1 VDD sky130_fd_pr__pfet_01v8 W=6 L=18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; branch A
XMA3 NMA3 VG NMA2 VDD sky130_fd_pr__pfet_01v8 W=6 L=18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; branch A
XMA4 VA VG NMA3 VDD sky130_fd_pr__pfet_01v8 W=6 L=18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; branch A
XMB1 NMB1 VG VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; branch B
XMB2 NMB2 VG NMB1 VDD sky130_fd_pr__pfet_01v8 W=6 L=18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; branch B
XMB3 NMB3 VG NMB2 VDD sky130_fd_pr__pfet_01v8 W=6 L=18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; branch B
XMB4 VB VG NMB3 VDD sky130_fd_pr__pfet_01v8 W=6 L=18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; branch B
XMC1 NMC1 VG VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; output branch
XMC2 NMC2 VG NMC1 VDD sky130_fd_pr__pfet_01v8 W=6 L=18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; output branch
XMC3 NMC3 VG NMC2 VDD sky130_fd_pr__pfet_01v8 W=6 L=18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; output branch
XMC4 VBG VG NMC3 VDD sky130_fd_pr__pfet_01v8 W=6 L=18 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; output branch

* PNPs, 1:8
XQ1 VSS VSS VA sky130_fd_pr__pnp_05v5_W0p68L0p68 ; unit emitter, VEB1
XQ2A VSS VSS VE2 sky130_fd_pr__pnp_05v5_W0p68L0p68 ; Q2 is eight instances, each with its own mismatch draw
XQ2B VSS VSS VE2 sky130_fd_pr__pnp_05v5_W0p68L0p68 ; Q2
XQ2C VSS VSS VE2 sky130_fd_pr__pnp_05v5_W0p68L0p68 ; Q2
XQ2D VSS VSS VE2 sky130_fd_pr__pnp_05v5_W0p68L0p68 ; Q2
XQ2E VSS VSS VE2 sky130_fd_pr__pnp_05v5_W0p68L0p68 ; Q2
XQ2F VSS VSS VE2 sky130_fd_pr__pnp_05v5_W0p68L0p68 ; Q2
XQ2G VSS VSS VE2 sky130_fd_pr__pnp_05v5_W0p68L0p68 ; Q2
XQ2H VSS VSS VE2 sky130_fd_pr__pnp_05v5_W0p68L0p68 ; Q2

* resistors, 0.69 um strips of 14.48 um (46 kOhm each), a length the 5 nm grid draws exactly
* R1 : R2 : R3 = 8 : 76 : 37 strips. R2/R1 nulls the slope with the coefficient restored, and
* R3/R2 sets VBG near 0.600 V, with 0.35 uA a branch. Each resistor is one kit device as long as
* its strips in series, as the kit's LVS rules merge them. One device draws the same mismatch
* as its strips together, and keeps ngspice to one behavioural body a resistor, which is what
* the long refresh runs spend their time on. The heads of the inner strips are left out, 0.15%
* of each resistor and 0.05% of R2/R1.
XR1 VB VE2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l={0.0592 + 8*l_body} ; R1, VT ln8 over R1 is the PTAT part of the branch current
XR2A VA VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l={0.0592 + 76*l_body} ; R2A, VEB1 over R2 is the CTAT part
XR2B VB VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l={0.0592 + 76*l_body} ; R2B, equal to R2A
XR3 VBG VSS VSS sky130_fd_pr__res_xhigh_po w=0.69 l={0.0592 + 37*l_body} ; R3 turns the branch current into VBG

* power-down
XMD1 VG EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the mirror off in sleep; it must lift the 11 pF of VG to VDD within a 1 us power-down, or the start-up sees the mirror run at the next wake before the core does

* start-up, a current into VA until VB shows the core running
* With the PNPs off, VA and VB are both the branch current times R2, so VA - VB stays near zero
* at any current and x_amp's offset alone decides where the core rests (it once rested at
* VA = VB = 0.24 V at tt). The injector sources into VA while X is high, which puts VA above VB,
* so x_amp pulls VG down at its own pace. MS3 pulls X down once VB passes its threshold, which
* only the mirror's current can bring about, and MS1's copy of that current holds X up below it.
* Sensing VA failed: the injector alone lifts VA past the threshold, X fell while the mirror was
* still off, and nothing raised it again. A timer fails too, as the copy current ends it as soon
* as the mirror conducts at all.
XMS1A NX VG VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; with XMS1B a fourteenth of a branch's current, holds X up
XMS1B X VG NX VDD sky130_fd_pr__pfet_01v8 W=0.42 L=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; second half of the copy
XMS2 X EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sets X high in sleep, so every wake starts with the injector on
XMS3 X VB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; senses VB, sinks far more than the copy at the working point
XMS5 NS ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeps the injector off in sleep
XMS6 NS X VA VSS sky130_fd_pr__nfet_01v8 W=0.42 L=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; injector, a follower whose long channel limits the current; off with X low

.ends erdo_bgr
