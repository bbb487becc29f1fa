* erdo_core: the macro, with its leaves, interface cells and the sequencer in d_cosim

* The deck must define res_temp (see erdo_tc.spice) and vdd, and `make` must have built the cosim
* image. CLK and PD enter through kit buffers before the adc bridges, and the sequencer's
* outputs reach the analog side through kit buffers, so the switches see real edges and loads.

.include erdo_tc.spice

.subckt erdo_core VDD VSS CLK PD VREF

* input buffers
XBCLK CLK VSS VSS VDD VDD CLKI sky130_fd_sc_hd__buf_1
XBPD PD VSS VSS VDD VDD PDI sky130_fd_sc_hd__buf_1

* sequencer
ABIN [CLKI PDI] [clk_d pd_d] erdo_bridge_in
ASEQ [pd_d clk_d] [share_d samp_d en_d] erdo_seq_logic
ABOUT [en_d samp_d share_d] [EN_A SAMP_A SHARE_A] erdo_bridge_out

* output buffers to the analog side
XBEN EN_A VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_2
XBSAMP SAMP_A VSS VSS VDD VDD SAMP sky130_fd_sc_hd__buf_2
XBSHARE SHARE_A VSS VSS VDD VDD SHARE sky130_fd_sc_hd__buf_2
XIEN EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1

* analog core
X_BIAS VDD VSS EN VBN erdo_bias tc_res={tc_res_kit}
X_BGR VDD VSS EN VG VA VB VBG erdo_bgr tc_res={tc_res_kit}
X_AMP VDD VSS EN VBN VB VA VG erdo_amp tc_res={tc_res_kit}
X_BUF VDD VSS EN VBN VBG VBUF VBUF erdo_ota
X_SH VDD VSS SAMP SHARE VBUF VREF erdo_sh tc_res={tc_res_kit}

* VBUF clamp, only while EN and SHARE are both low
* A regular share comes after EN falls. Clamped then, VBUF and the filter node behind it would
* fall 0.6 V beside VS and kick Cs by about 1 mV through their wiring just before it shares
* (model bench at ff, 70 C, extracted erdo_sh), so the clamp waits until SHARE opens.
XISHARE SHARE VSS VSS VDD VDD SHAREB sky130_fd_sc_hd__inv_1
XMCL VBUF ENB NCL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; SAMP is open before EN falls, so this never meets a closed switch
XMCLS NCL SHAREB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; in series, off while SHARE is high

* wiring, estimates
CWVBUF VBUF VSS 30f ; estimate, VBUF runs from x_buf to the sample switch
CWEN EN VSS 20f ; estimate, EN fans out to every block
.ends erdo_core

* Bridge delays are set here, never left at the 1 ns default. The sim_args path is folded to lower
* case by ngspice, so signoff links the image into each run folder.
.model erdo_bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model erdo_seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/erdo_seq_cosim.vvp"] delay=2n
.model erdo_bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1p t_rise=2n t_fall=2n
