* Erdo start: a supply ramp, a long power-down, regular wakes and short power-downs

* Its own fixture, as the supply ramps here; clock, macro and load are those of erdo_bench.inc.
.include ../netlist/erdo_core.spice
* ngspice cuts trtol to 1 where XSPICE devices are present, which nearly doubles the timepoints
* of each clock edge. SPICE's usual 7 moved VREF by under 1 uV in a 6 ms run at tt.
.option gmin=1e-15 xtrtol=7

.param period={1/32768}
.param t_ramp=100u
.param t_clock=150u
.param res_temp=27

* Rising clock crossings come 2.5 ns after edge(n) = t_clock + n*period, n = 0, 1, ...
* Each release but those in a share falls 1 us before an edge, the latest phase that still
* gives the core a whole cycle before E1 (design review: E2 at least 30.5 us after release).
*   1  supply ramp over 100 us with PD high, release before edge 2: first refresh
*   2  regular wake at edge 329 (E328)
*   3  PD high from 11 ms, release before edge 421: first refresh after a long power-down
*   4  regular wake at edge 748; PD pulses high for 1 us in its share (edge 751 + 1/4 period)
*   5  first refresh after that pulse
*   6  first refresh after a 1 us pulse in sleep, released before edge 851
*   7  first refresh after a 100 us pulse in sleep, released before edge 951
*   8  regular wake at edge 1278; PD pulses high for 100 us in its share (edge 1281 + 1/4 period)
*   9  first refresh after that pulse
.param t_rel1={t_clock + 2*period - 1u}
.param t_long={11m}
.param t_rel3={t_clock + 421*period - 1u}
.param t_share4={t_clock + 751.25*period}
.param t_rel6={t_clock + 851*period - 1u}
.param t_rel7={t_clock + 951*period - 1u}
.param t_share8={t_clock + 1281.25*period}
.param t_stop={t_clock + 1291*period}

* supply, with PD following it up
VDD VDD 0 PWL(0 0 {t_ramp} {vdd})
VPD PD_SOURCE 0 PWL(0 0 {t_ramp} {vdd} {t_rel1} {vdd} {t_rel1 + 5n} 0
+ {t_long} 0 {t_long + 5n} {vdd} {t_rel3} {vdd} {t_rel3 + 5n} 0
+ {t_share4} 0 {t_share4 + 5n} {vdd} {t_share4 + 1u} {vdd} {t_share4 + 1u + 5n} 0
+ {t_rel6 - 1u} 0 {t_rel6 - 1u + 5n} {vdd} {t_rel6} {vdd} {t_rel6 + 5n} 0
+ {t_rel7 - 100u} 0 {t_rel7 - 100u + 5n} {vdd} {t_rel7} {vdd} {t_rel7 + 5n} 0
+ {t_share8} 0 {t_share8 + 5n} {vdd} {t_share8 + 100u} {vdd} {t_share8 + 100u + 5n} 0)
RPD PD_SOURCE PD 1k

* clock from after the ramp
VCLK CLK_SOURCE 0 PULSE(0 {vdd} {t_clock} 5n 5n {period/2 - 5n} {period})
RCLK CLK_SOURCE CLK 1k

* time points through the wakes
* The transient's own 1 us cap moved the settling figures by up to 6 us, and a finer cap over the
* whole run would cost several times the CPU. Each wake instead gets a breakpoint every
* settle_step from 1 us before its EN edge to 160 us after it, from pulses three steps long whose
* four corners fall on that grid. Wakes 4 and 5 share one window. Halving settle_step moved every
* wake's settling by 0.13 us or less at tt, ss and ff (start bench, schematic).
.param settle_step=0.25u
.param t_window=161u
.param t_wake2={t_clock + 329*period}
.param t_wake4={t_clock + 748*period}
.param t_wake5={t_share4 + 1u}
.param t_wake8={t_clock + 1278*period}
.param t_wake9={t_share8 + 100u}
.param grid_pulses={ceil(t_window/(3*settle_step))}
VGRID1 grid1 0 PULSE(0 1 {t_rel1 - 1u} {settle_step} {settle_step} {settle_step} {3*settle_step} {grid_pulses})
VGRID2 grid2 0 PULSE(0 1 {t_wake2 - 1u} {settle_step} {settle_step} {settle_step} {3*settle_step} {grid_pulses})
VGRID3 grid3 0 PULSE(0 1 {t_rel3 - 1u} {settle_step} {settle_step} {settle_step} {3*settle_step} {grid_pulses})
VGRID4 grid4 0 PULSE(0 1 {t_wake4 - 1u} {settle_step} {settle_step} {settle_step} {3*settle_step}
+ {ceil((t_wake5 - t_wake4 + t_window)/(3*settle_step))})
VGRID6 grid6 0 PULSE(0 1 {t_rel6 - 1u} {settle_step} {settle_step} {settle_step} {3*settle_step} {grid_pulses})
VGRID7 grid7 0 PULSE(0 1 {t_rel7 - 1u} {settle_step} {settle_step} {settle_step} {3*settle_step} {grid_pulses})
VGRID8 grid8 0 PULSE(0 1 {t_wake8 - 1u} {settle_step} {settle_step} {settle_step} {3*settle_step} {grid_pulses})
VGRID9 grid9 0 PULSE(0 1 {t_wake9 - 1u} {settle_step} {settle_step} {settle_step} {3*settle_step} {grid_pulses})
RGRID1 grid1 0 1k
RGRID2 grid2 0 1k
RGRID3 grid3 0 1k
RGRID4 grid4 0 1k
RGRID6 grid6 0 1k
RGRID7 grid7 0 1k
RGRID8 grid8 0 1k
RGRID9 grid9 0 1k

* the macro and its load, as in erdo_bench.inc
X_ERDO VDD 0 CLK PD VREF erdo_core
XLOAD VDD VREF VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=13 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

.control
set num_threads=1

* res_xhigh_po coefficient at this temperature, before the only analysis
alterparam res_temp = $temp
reset

tran 1u 39.52m
let period = 1/32768
let t_stop = 150e-6 + 1290*period
if time[length(time) - 1] < t_stop - 1e-9
  echo "error: the transient stopped short"
  quit 1
end
* wakes and figures are read from this file by erdo.startup
wrdata start.txt v(pd) v(x_erdo.en) v(x_erdo.samp) v(x_erdo.share) v(x_erdo.vbn) v(x_erdo.vbg) v(x_erdo.vbuf) v(vref)
.endc
.end
