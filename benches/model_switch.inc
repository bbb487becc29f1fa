* Erdo model bench: the charge that erdo_sh's switches leave in a frame, over temperature
* tools/model_bench.py puts this body after the header, the cells and erdo_tc.spice.

* The leakage currents here are femtoamps, so the current tolerance is set far below the default 1 pA.
.option gmin=1e-15 abstol=1e-17 vntol=1e-10 reltol=1e-6

Vdd vdd 0 {vdd}

* a frame's switch events, as sh_block.sp: SAMP opens at 2 us, SHARE closes at 3 us and opens at 8 us
Vbuf buffer 0 dc 0.6
Rbuf buffer vbuf 1k
Vsamp samp_drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Rsamp samp_drive samp 500
Vshare share_drive 0 pwl(0 0 3u 0 3.001u {vdd} 8u {vdd} 8.001u 0)
Rshare share_drive share 500
Xframe vdd 0 samp share vbuf vref erdo_sh
XMload vdd vref vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=13 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ic v(vref)=0.6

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
  let sample_v = -1e30
  let share_vs = -1e30
  let share_vref = -1e30
  set results = $curplot

  * VS and VREF from 1.99 us against 8.5 us
  tran 0.1n 10u 0 2n
  meas tran vs_before find v(xframe.vs) at=1.99u
  meas tran vs_after find v(xframe.vs) at=2.5u
  meas tran vs_start find v(xframe.vs) at=2.99u
  meas tran vref_start find v(vref) at=2.99u
  meas tran vs_end find v(xframe.vs) at=8.5u
  meas tran vref_end find v(vref) at=8.5u
  set analysis = $curplot
  setplot $results
  let sample_v = {$analysis}.vs_after - {$analysis}.vs_before
  let share_vs = {$analysis}.vs_end - {$analysis}.vs_start
  let share_vref = {$analysis}.vref_end - {$analysis}.vref_start
  wrdata model_switch.txt tc sample_v share_vs share_vref
end
.endc
.end
