* Erdo refresh body: a release, the first refresh and one regular frame, then a release just after an edge
* Included after erdo_bench.inc by a deck that sets start_level, the level of Ch at each
* release as a fraction of VDD.

* ngspice cuts trtol to 1 where XSPICE devices are present, which nearly doubles the timepoints
* of each clock edge. SPICE's usual 7 moved VREF by under 1 uV in a 6 ms run at tt.
.option gmin=1e-15 xtrtol=7

* first release, Ch at start_level times VDD
* Edge n after it, En, is at t_clock + (n - 1)*period. The held value needs one regular frame:
* VREF after the first refresh (E6) and before the first regular wake (E328) gives the drift of
* a sleep, and VREF after the first regular share (E331 and a half) plus that drift gives the frame.
.param t_release={t_clock - 1u}
.param t_e2={t_clock + period}
.param t_refresh_end={t_clock + 6*period}
.param t_sleep={t_clock + 5*period + 1u}
.param t_prev={t_clock + 327*period - 0.2u}
.param t_share={t_clock + 330.5*period + 1u}
* the next frame's instant, before E656, which the run stops short of
.param t_next={t_clock + 655*period - 0.2u}
.param t_cs={t_share + 20u}
.param t_ch={t_share + 40u}
.param t_probe={t_cs - 1u}

* second release, 5 ns after an edge, after a power-down that follows the probes
* PD is still high at that edge, so the sequencer does not count it and E1 is one cycle later,
* while the core starts at the release. The wake is timed from the uncounted edge.
.param t_down_late={t_share + 50u}
.param t_edge_late={t_clock + 340*period}
.param t_release_late={t_edge_late + 5n}
.param t_e2_late={t_edge_late + 2*period}
.param t_refresh_end_late={t_edge_late + 7*period}
.param t_end_late={t_edge_late + 9*period}
.param t_stop={t_end_late + 1u}

VPD PD_SOURCE 0 PWL(0 0 {t_ramp} {vdd} {t_release} {vdd} {t_release + 5n} 0
+ {t_down_late} 0 {t_down_late + 5n} {vdd} {t_release_late} {vdd} {t_release_late + 5n} 0)
RPD PD_SOURCE PD 1k

* Ch at start_level times VDD and Cs at 0 V until each release
* The 1 pF load couples VDD into VREF as the supply ramps, and .ic holds only at t = 0. A 1 S
* conductance on each plate, scaled by a control source, holds it until the release and lets
* go with PD. With the control at exactly 0 V the element carries no current and no
* derivative, so it adds no leakage or capacitance afterwards.
VHOLD HOLD 0 PWL(0 1 {t_release} 1 {t_release + 5n} 0
+ {t_down_late + 1u} 0 {t_down_late + 1u + 5n} 1 {t_release_late} 1 {t_release_late + 5n} 0)
BHOLD VREF 0 I = v(hold)*(v(vref) - {start_level}*v(vdd))
BHOLDCS X_ERDO.X_SH.VS 0 I = v(hold)*v(x_erdo.x_sh.vs)

* capacitance probes
* Icarus runs once a process, so the deck has one analysis and no AC probe. Charge steps of
* 100 fC, each taken back 2 us later, give Cs and Ch in the sleep after the first regular share.
ICS 0 X_ERDO.X_SH.VS PWL(0 0 {t_cs} 0 {t_cs+10n} 100n {t_cs+1u} 100n {t_cs+1u+10n} 0
+ {t_cs+3u} 0 {t_cs+3u+10n} -100n {t_cs+4u} -100n {t_cs+4u+10n} 0)
ICH 0 VREF PWL(0 0 {t_ch} 0 {t_ch+10n} 100n {t_ch+1u} 100n {t_ch+1u+10n} 0
+ {t_ch+3u} 0 {t_ch+3u+10n} -100n {t_ch+4u} -100n {t_ch+4u+10n} 0)

* times for the control section
.csparam t_edge={t_clock}
.csparam t_release={t_release}
.csparam t_e2={t_e2}
.csparam t_refresh_end={t_refresh_end}
.csparam t_sleep={t_sleep}
.csparam t_prev={t_prev}
.csparam t_share={t_share}
.csparam t_next={t_next}
.csparam t_cs={t_cs}
.csparam t_ch={t_ch}
.csparam t_probe={t_probe}
.csparam t_edge_late={t_edge_late}
.csparam t_release_late={t_release_late}
.csparam t_e2_late={t_e2_late}
.csparam t_refresh_end_late={t_refresh_end_late}
.csparam t_end_late={t_end_late}
.csparam t_stop={t_stop}
.csparam supply={vdd}
.csparam start_level={start_level}
.csparam v_half={vdd/2}

.control
set num_threads=1

* res_xhigh_po coefficient at this temperature, before the only analysis
alterparam res_temp = $temp
reset

save v(vref) v(x_erdo.x_sh.vs) v(x_erdo.samp)
tran 1u $&t_stop

* Cs and Ch
* VREF at the frame times is read from vref.txt, because a measure keeps only 7 digits.
let t_cs_before = t_cs - 1e-6
let t_cs_after = t_cs + 2e-6
let t_ch_before = t_ch - 1e-6
let t_ch_after = t_ch + 2e-6
meas tran vs_before find v(x_erdo.x_sh.vs) at=$&t_cs_before
meas tran vs_after find v(x_erdo.x_sh.vs) at=$&t_cs_after
meas tran vref_before find v(vref) at=$&t_ch_before
meas tran vref_after find v(vref) at=$&t_ch_after
let cs = 100e-15/(vs_after - vs_before)
let ch = 100e-15/(vref_after - vref_before)

* VREF at each release, and SAMP closing at each E2
meas tran start_v find v(vref) at=$&t_release
meas tran start_late_v find v(vref) at=$&t_release_late
meas tran t_samp when v(x_erdo.samp)=$&v_half rise=1 from=$&t_release
meas tran t_samp_late when v(x_erdo.samp)=$&v_half rise=1 from=$&t_release_late

print cs ch start_v start_late_v t_samp t_samp_late > frames.txt
wrdata vref.txt v(vref)

* Vectors of two plots print with their plot's name, so the times are printed from their own.
setplot const
print t_edge t_e2 t_refresh_end t_sleep t_prev t_share t_next t_probe supply start_level >> frames.txt
print t_edge_late t_e2_late t_refresh_end_late t_end_late >> frames.txt
.endc
