* Erdo model bench: erdo_sh's droop over one sleep and its capacitances over temperature
* tools/model_bench.py puts this body after the header, the cells and erdo_tc.spice.

* The leakage currents here are femtoamps, so the current tolerance is set far below the default 1 pA.
.option gmin=1e-15 abstol=1e-17 reltol=1e-6

Vdd vdd 0 {vdd}
Vlogic logic_low 0 0

* sleep, as droop.sp: SAMP and SHARE low through their buffers, x_buf asleep, VBUF clamped
Xsleep vdd 0 samp_sleep share_sleep vbuf_sleep vref_sleep erdo_sh
Rsamp_sleep logic_low samp_sleep 2k
Rshare_sleep logic_low share_sleep 2k
X_BUF vdd 0 logic_low logic_low logic_low vbuf_sleep vbuf_sleep erdo_ota
XMclamp vbuf_sleep vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMload_sleep vdd vref_sleep vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=13 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* capacitance probes on the sleeping network, biased at 0.6 V for the AC runs only
Rbias_vref vref_sleep probe_bias 1e30
Rbias_vs xsleep.vs probe_bias 1e30
Vbias probe_bias 0 0.6
Iprobe_vref 0 vref_sleep dc 0 ac 0
Iprobe_vs 0 xsleep.vs dc 0 ac 0

.ic v(vref_sleep)=0.6 v(xsleep.vs)=0.6

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set appendwrite

* Every figure starts as a sentinel and is replaced only by an analysis that ran.
foreach t 0 17.5 35 52.5 70
  alterparam res_temp=$t
  reset
  option temp=$t
  let tc = $t
  let start_v = -1e30
  let droop_v = -1e30
  let cs = -1e30
  let ch = -1e30
  set results = $curplot

  * one sleep
  tran 10u 10.01m 0 100u
  meas tran vref_end find v(vref_sleep) at=10.01m
  let vref_first = v(vref_sleep)[0]
  set analysis = $curplot
  setplot $results
  let start_v = {$analysis}.vref_first
  let droop_v = {$analysis}.vref_first - {$analysis}.vref_end

  * Cs and Ch
  alter rbias_vref 1e9
  alter rbias_vs 1e9
  alter iprobe_vs acmag=1n
  ac lin 1 1meg 1meg
  let c_node = 1n/(2*pi*1meg*mag(v(xsleep.vs)))
  set analysis = $curplot
  setplot $results
  let cs = {$analysis}.c_node
  alter iprobe_vs acmag=0
  alter iprobe_vref acmag=1n
  ac lin 1 1meg 1meg
  let c_node = 1n/(2*pi*1meg*mag(v(vref_sleep)))
  set analysis = $curplot
  setplot $results
  let ch = {$analysis}.c_node
  wrdata model_sh.txt tc start_v droop_v cs ch
end
.endc
.end
