* Erdo model bench: the mirror, x_amp and x_buf at the core's operating points
* tools/model_bench.py puts this body after the header, the cells, erdo_tc.spice, the mirror's
* sizes (mirror_w, mirror_l) and the points, vectors point_t, point_i, point_va, point_vb and
* point_vbg in the const plot, from the model's solve with an ideal amplifier and mirror.

.option gmin=1e-15 reltol=1e-6 vntol=1e-10 abstol=1e-15

* The gate sweep stops with 1 V across the mirror, where it is far below its working current.
* Swept on to its cut-off, the stacks' inner nodes took gmin and source stepping at every point
* at ss, 1.62 V (five minutes).
.csparam gate_top = {vdd - 1}

Vdd vdd 0 {vdd}

* bias, erdo_bias on for the whole run, led away from its solution with no current
Xbias vdd 0 vdd vbn erdo_bias tc_res={tc_res_kit}
.nodeset v(vbn)=0.55

* mirror, the three branches of erdo_bgr with their drains held at VA, VB and VBG
Vgate gate 0 0.4
Vdrain_a drain_a 0 0.69
Vdrain_b drain_b 0 0.69
Vdrain_c drain_c 0 0.6
XMA1 na1 gate vdd vdd sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} nf=1
XMA2 na2 gate na1 vdd sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} nf=1
XMA3 na3 gate na2 vdd sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} nf=1
XMA4 drain_a gate na3 vdd sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} nf=1
XMB1 nb1 gate vdd vdd sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} nf=1
XMB2 nb2 gate nb1 vdd sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} nf=1
XMB3 nb3 gate nb2 vdd sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} nf=1
XMB4 drain_b gate nb3 vdd sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} nf=1
XMC1 nc1 gate vdd vdd sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} nf=1
XMC2 nc2 gate nc1 vdd sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} nf=1
XMC3 nc3 gate nc2 vdd sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} nf=1
XMC4 drain_c gate nc3 vdd sky130_fd_pr__pfet_01v8 W={mirror_w} L={mirror_l} nf=1

* x_amp with VA on its INN and its output held at the mirror's VG, INP swept until the output
* carries no current, as in the core, where only the mirror's gates load it. A servo around the
* amplifier failed the operating point at 0 C, and a sweep of its open output at ss, so the output
* is held and the sweep repeated 1 uV a step around the first one's crossing.
Vamp_inn amp_inn 0 0.69
Vamp_inp amp_inp 0 0.69
Vamp_out amp_out 0 0.4
Xamp vdd 0 vdd vbn amp_inp amp_inn amp_out erdo_amp tc_res={tc_res_kit}

* x_buf in unity gain on VBG
Vbuf_in buf_in 0 0.6
Xbuf vdd 0 vdd vbn buf_in buf_out buf_out erdo_ota

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set appendwrite

let k = 0
while k < length(point_t)
  let t = point_t[k]
  let branch = point_i[k]
  let va = point_va[k]
  let vb = point_vb[k]
  let vbg = point_vbg[k]
  alterparam res_temp=$&t
  reset
  option temp=$&t
  alter vdrain_a dc=$&va
  alter vdrain_b dc=$&vb
  alter vdrain_c dc=$&vbg
  alter vamp_inn dc=$&va
  alter vbuf_in dc=$&vbg

  * Every figure starts as a sentinel and is replaced only by an analysis that ran.
  setplot const
  let vg = -1e30
  let ratio_b = -1e30
  let ratio_c = -1e30
  let amp_offset = -1e30
  let buf_offset = -1e30
  let vbn = -1e30

  * mirror gate for the branch current, and the other branches there
  dc vgate 0 $&gate_top 1m
  let ia = i(vdrain_a)
  let ib = i(vdrain_b)
  let ic = i(vdrain_c)
  meas dc vg_at find v(gate) when ia=const.branch
  meas dc ib_at find ib when ia=const.branch
  meas dc ic_at find ic when ia=const.branch
  set analysis = $curplot
  setplot const
  let vg = {$analysis}.vg_at
  let ratio_b = {$analysis}.ib_at/branch
  let ratio_c = {$analysis}.ic_at/branch

  * x_amp's input offset in the core's sense, VA - VB
  alter vamp_out dc=$&vg
  let low = va - 20m
  let high = va + 20m
  dc vamp_inp $&low $&high 0.1m
  meas dc inp_coarse find v(amp_inp) when i(vamp_out)=0
  set analysis = $curplot
  setplot const
  let low = {$analysis}.inp_coarse - 0.2m
  let high = {$analysis}.inp_coarse + 0.2m
  dc vamp_inp $&low $&high 1u
  meas dc inp_fine find v(amp_inp) when i(vamp_out)=0
  set analysis = $curplot
  setplot const
  let amp_offset = va - {$analysis}.inp_fine

  * x_buf's offset, VBUF - VBG, and the bias it ran at
  op
  set analysis = $curplot
  setplot const
  let buf_offset = {$analysis}.v(buf_out) - {$analysis}.v(buf_in)
  let vbn = {$analysis}.v(vbn)
  let tc = t
  wrdata model_loop.txt tc vg ratio_b ratio_c amp_offset buf_offset vbn
  let k = k + 1
end
.endc
.end
