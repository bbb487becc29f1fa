* erdo_ota block bench, buffer configuration
.include ../netlist/erdo_tc.spice
.option gmin=1e-15 noinit method=gear
.param res_temp=27

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vlogic high 0 {vdd}

* bias, erdo_bias on for the whole run
* The beta multiplier also has a solution with no current, so the operating point is led away
* from it and VBN is checked.
xbias vdd vss high vbn erdo_bias tc_res={tc_res_kit}
.nodeset v(vbn)=0.55

* loop gain: follower of 0.600 V on the share network, Middlebrook injection at INN
vin_loop in_loop_src 0 0.6
rin_loop in_loop_src in_loop 2meg
vdut_loop vdd vdd_loop 0
xloop vdd_loop vss high vbn in_loop inn_loop out_loop erdo_ota
vinj_loop inn_loop out_loop dc 0 ac 1
iinj_loop vss out_loop dc 0 ac 0
vshare_loop share_loop 0 0
xsh_loop vdd vss high share_loop out_loop vref_loop erdo_sh
* 1 pF gate load, the pfet is inverted at VREF = 0.6 V
xgate_loop vdd vref_loop vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=13 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* source current: output held at 0.600 V, input overdriven by 0.2 V
ven_source en_source 0 {vdd}
vinp_source inp_source 0 0.8
vinn_source inn_source 0 0.6
vout_source out_source 0 0.6
xsource vdd vss en_source vbn inp_source inn_source out_source erdo_ota

* wake: EN rises at 10 us and falls at 210 us, Cs starts at 0 V
ven_wake en_wake_src 0 pwl(0 0 10u 0 10.002u {vdd} 210u {vdd} 210.002u 0)
ren_wake en_wake_src en_wake 2k
vclamp_wake clamp_wake_src 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 210u 0 210.002u {vdd})
rclamp_wake clamp_wake_src clamp_wake 2k
vin_wake in_wake_src 0 0.6
rin_wake in_wake_src in_wake 2meg
vdut_wake vdd vdd_wake 0
xwake vdd_wake vss en_wake vbn in_wake out_wake out_wake erdo_ota
xclamp_wake out_wake clamp_wake vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vshare_wake share_wake 0 0
xsh_wake vdd vss high share_wake out_wake vref_wake erdo_sh
xgate_wake vdd vref_wake vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=13 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

.control
set num_threads=1
alterparam res_temp = $temp
reset

* operating point
op
let vbn_v = v(vbn)
if vbn_v < 0.3
  echo "error: erdo_bias is off, VBN = $&vbn_v V"
  quit 1
end
set vbn_v = "$&vbn_v"
let vdd_v = v(high)
set vdd_v = "$&vdd_v"
let vout_dc = v(out_loop)
if abs(vout_dc - 0.6) > 2m
  echo "error: follower output $&vout_dc V is not at 0.600 V"
  quit 1
end
let isource_ua = i(vout_source) * 1e6
set isource_ua = "$&isource_ua"
let itail = @m.xloop.xtail1.msky130_fd_pr__pfet_01v8[id]
set itail = "$&itail"

* offset estimate
* An estimate, not a Monte Carlo run: Pelgrom sigma from the kit's vth0
* matching coefficients (sw_mm_vth0) and the drawn areas, with the load
* referred to the input by its gm over the pair's.
let offset_sigma_mv = -1
let avt_pair = 10.89e-3
let avt_load = 3.356e-3
let area_pair = @m.xloop.xinp.msky130_fd_pr__pfet_01v8_lvt[w] * @m.xloop.xinp.msky130_fd_pr__pfet_01v8_lvt[l] * 1e12
let area_load = @m.xloop.xloadd.msky130_fd_pr__nfet_01v8[w] * @m.xloop.xloadd.msky130_fd_pr__nfet_01v8[l] * 1e12
let gm_pair = @m.xloop.xinp.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_load = @m.xloop.xloadd.msky130_fd_pr__nfet_01v8[gm]
let offset_sigma_mv = 1e3 * sqrt(2 * avt_pair^2 / area_pair + 2 * (avt_load * gm_load / gm_pair)^2 / area_load)
if offset_sigma_mv <= 0
  echo "error: no device data for the offset estimate"
  quit 1
end
set offset_sigma_mv = "$&offset_sigma_mv"

* tail headroom at the highest input, the top of VREF's window
alter vin_loop dc = 0.63
op
let tail_margin_mv = -1e9
let tail_drop_pct = -1e9
let tail_margin_mv = 1e3 * (abs(@m.xloop.xtail1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xloop.xtail1.msky130_fd_pr__pfet_01v8[vdsat]))
let itail_high = @m.xloop.xtail1.msky130_fd_pr__pfet_01v8[id]
let tail_drop_pct = 100 * ($itail - itail_high) / $itail
if tail_margin_mv < -1e8 | tail_drop_pct < -1e8
  echo "error: no device data for the tail"
  quit 1
end
set tail_margin_mv = "$&tail_margin_mv"
set tail_drop_pct = "$&tail_drop_pct"
alter vin_loop dc = 0.6

* input range
* The top of the range is the input at which the follower draws 2% less than at 0.3 V, which is
* the tail leaving saturation (the channel-length modulation up to 0.63 V takes under 1%). It is
* read from the supply current alone, while the device parameters above need the schematic.
dc vin_loop 0.3 1.5 1m
if v(vbn)[0] < 0.3
  echo "error: erdo_bias is off in the input sweep"
  quit 1
end
let idd_loop = abs(i(vdut_loop))
let idd_rel = idd_loop/idd_loop[0]
let input_top = -1
meas dc input_top when idd_rel = 0.98 fall = 1
if input_top < 0
  echo "error: the follower's current never fell 2% below its value at 0.3 V"
  quit 1
end
let headroom_mv = 1e3 * (input_top - 0.63)
set headroom_mv = "$&headroom_mv"
alter vin_loop dc = 0.6

* output leakage with EN low
alter ven_source dc = 0
op
let iout_off_na = i(vout_source) * 1e9
set iout_off_na = "$&iout_off_na"
alter ven_source dc = $vdd_v

* loop gain, sampling then first refresh
* Middlebrook: one run with the series voltage, one with the shunt current
set share_level = 0
foreach load sample share
  alter vshare_loop dc = $share_level
  alter vinj_loop acmag = 1
  alter iinj_loop acmag = 0
  ac dec 20 1m 100meg
  let tv = -v(out_loop) / v(inn_loop)
  set voltage_plot = $curplot
  alter vinj_loop acmag = 0
  alter iinj_loop acmag = 1
  ac dec 20 1m 100meg
  let iy = -i(vinj_loop)
  let ti = (1 - iy) / iy
  let tv = {$voltage_plot}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let t_db = db(t)
  let t_deg = 180 / pi * cph(t)
  let t_ugf = -1
  let t_phase = 1e3
  let t_gain = -1e3
  meas ac t_ugf when t_db = 0 fall = 1
  meas ac t_phase find t_deg at = t_ugf
  meas ac t_gain find t_db at = 1m
  if t_ugf < 0 | t_phase > 1e2 | t_gain < -1e2
    echo "error: loop gain on the $load load has no 0 dB crossing"
    quit 1
  end
  let t_pm = 180 + t_phase
  set ugf_$load = "$&t_ugf"
  set pm_$load = "$&t_pm"
  set gain_$load = "$&t_gain"
  set share_level = $vdd_v
end
alter vshare_loop dc = 0

* wake and supply current
tran 20n 300u 0 50n
if v(vbn)[0] < 0.3
  echo "error: erdo_bias is off in the wake transient"
  quit 1
end
let settled = 1e3
let iactive = 1e3
let isleep = 1e3
meas tran settled find v(out_wake) at = 209u
meas tran iactive avg i(vdut_wake) from = 190u to = 209u
meas tran isleep avg i(vdut_wake) from = 260u to = 300u
if settled > 1e2 | iactive > 1e2 | isleep > 1e2
  echo "error: wake transient incomplete"
  quit 1
end
let outside = abs(v(out_wake) - settled) gt 0.5m
let awake = time lt 209u
let settle_us = (vecmax(time * outside * awake) - 10u) * 1e6
let iactive_ua = iactive * 1e6
let isleep_na = isleep * 1e9

* figures
echo "gain_db = $gain_sample"
echo "ugf_sample_hz = $ugf_sample"
echo "pm_sample_deg = $pm_sample"
echo "ugf_share_hz = $ugf_share"
echo "pm_share_deg = $pm_share"
echo "isource_ua = $isource_ua"
echo "offset_sigma_mv = $offset_sigma_mv"
echo "tail_margin_mv = $tail_margin_mv"
echo "tail_drop_pct = $tail_drop_pct"
echo "headroom_mv = $headroom_mv"
echo "vbn_v = $vbn_v"
echo "iout_off_na = $iout_off_na"
echo "settle_us = $&settle_us"
echo "iactive_ua = $&iactive_ua"
echo "isleep_na = $&isleep_na"
.endc
.end
