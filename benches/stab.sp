* Erdo loop stability, with the real bias and the real bandgap
.include ../netlist/erdo_tc.spice
.include ../netlist/erdo_bias.spice
.include ../netlist/erdo_bgr.spice
.include ../netlist/erdo_amp.spice
.include ../netlist/erdo_ota.spice
.include ../netlist/erdo_sh.spice
.option gmin=1e-15
.param res_temp=27

vdd vdd 0 {vdd}
ven en 0 {vdd}

* Each loop X is broken by vinj_X (series, from out_X to in_X) and iinj_X (shunt, into out_X).
* Every loop runs in a core of its own: erdo_bias, erdo_bgr, x_amp, x_buf and erdo_sh as
* erdo_core connects them, with the VBUF clamp off and the load on VREF.

* Nodesets near the working point, from a wake transient at each corner: VA and VB fall about
* 1.8 mV/C and the mirror's VSG stays near 1.41 V. At 1.98 V, 0 C, ss a fixed VG = 0.5 V led the
* solver to the core's second solution near VBG = 0.2 V.

* bandgap loop, broken at VG between x_amp's output and the mirror gates
xbias_bgr vdd 0 en vbn_bgr erdo_bias tc_res={tc_res_kit}
xcore_bgr vdd 0 en in_bgr va_bgr vb_bgr vbg_bgr erdo_bgr tc_res={tc_res_kit}
xamp_bgr vdd 0 en vbn_bgr vb_bgr va_bgr out_bgr erdo_amp tc_res={tc_res_kit}
xbuf_bgr vdd 0 en vbn_bgr vbg_bgr vbuf_bgr vbuf_bgr erdo_ota
vinj_bgr in_bgr out_bgr dc 0 ac 0
iinj_bgr 0 out_bgr dc 0 ac 0
xsh_bgr vdd 0 vdd 0 vbuf_bgr vref_bgr erdo_sh
xclamp_bgr vbuf_bgr 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; VBUF clamp, off while awake
cwvbuf_bgr vbuf_bgr 0 30f ; estimate, as in erdo_core
xload_bgr vdd vref_bgr vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=13 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1 pF gate load
.nodeset v(va_bgr)={0.6916 - 1.8e-3*(res_temp - 27)} v(vb_bgr)={0.6916 - 1.8e-3*(res_temp - 27)} v(in_bgr)={vdd - 1.41} v(vbg_bgr)=0.6 v(vbuf_bgr)=0.6 v(vref_bgr)=0.6

* x_buf sampling: Cs through the sample switch
xbias_buf_sample vdd 0 en vbn_buf_sample erdo_bias tc_res={tc_res_kit}
xcore_buf_sample vdd 0 en vg_buf_sample va_buf_sample vb_buf_sample vbg_buf_sample erdo_bgr tc_res={tc_res_kit}
xamp_buf_sample vdd 0 en vbn_buf_sample vb_buf_sample va_buf_sample vg_buf_sample erdo_amp tc_res={tc_res_kit}
xbuf_buf_sample vdd 0 en vbn_buf_sample vbg_buf_sample in_buf_sample out_buf_sample erdo_ota
vinj_buf_sample in_buf_sample out_buf_sample dc 0 ac 0
iinj_buf_sample 0 out_buf_sample dc 0 ac 0
xsh_buf_sample vdd 0 vdd 0 out_buf_sample vref_buf_sample erdo_sh
xclamp_buf_sample out_buf_sample 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; VBUF clamp, off while awake
cwvbuf_buf_sample out_buf_sample 0 30f ; estimate, as in erdo_core
xload_buf_sample vdd vref_buf_sample vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=13 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1 pF gate load
.nodeset v(va_buf_sample)={0.6916 - 1.8e-3*(res_temp - 27)} v(vb_buf_sample)={0.6916 - 1.8e-3*(res_temp - 27)} v(vg_buf_sample)={vdd - 1.41} v(vbg_buf_sample)=0.6 v(out_buf_sample)=0.6 v(vref_buf_sample)=0.6

* x_buf in the first refresh: Cs, Ch and the 1 pF load through both switches
xbias_buf_share vdd 0 en vbn_buf_share erdo_bias tc_res={tc_res_kit}
xcore_buf_share vdd 0 en vg_buf_share va_buf_share vb_buf_share vbg_buf_share erdo_bgr tc_res={tc_res_kit}
xamp_buf_share vdd 0 en vbn_buf_share vb_buf_share va_buf_share vg_buf_share erdo_amp tc_res={tc_res_kit}
xbuf_buf_share vdd 0 en vbn_buf_share vbg_buf_share in_buf_share out_buf_share erdo_ota
vinj_buf_share in_buf_share out_buf_share dc 0 ac 0
iinj_buf_share 0 out_buf_share dc 0 ac 0
xsh_buf_share vdd 0 vdd vdd out_buf_share vref_buf_share erdo_sh
xclamp_buf_share out_buf_share 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; VBUF clamp, off while awake
cwvbuf_buf_share out_buf_share 0 30f ; estimate, as in erdo_core
xload_buf_share vdd vref_buf_share vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=13 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1 pF gate load
.nodeset v(va_buf_share)={0.6916 - 1.8e-3*(res_temp - 27)} v(vb_buf_share)={0.6916 - 1.8e-3*(res_temp - 27)} v(vg_buf_share)={vdd - 1.41} v(vbg_buf_share)=0.6 v(out_buf_share)=0.6 v(vref_buf_share)=0.6

* x_buf with both switches open (count 2, and E5 to E6)
xbias_buf_alone vdd 0 en vbn_buf_alone erdo_bias tc_res={tc_res_kit}
xcore_buf_alone vdd 0 en vg_buf_alone va_buf_alone vb_buf_alone vbg_buf_alone erdo_bgr tc_res={tc_res_kit}
xamp_buf_alone vdd 0 en vbn_buf_alone vb_buf_alone va_buf_alone vg_buf_alone erdo_amp tc_res={tc_res_kit}
xbuf_buf_alone vdd 0 en vbn_buf_alone vbg_buf_alone in_buf_alone out_buf_alone erdo_ota
vinj_buf_alone in_buf_alone out_buf_alone dc 0 ac 0
iinj_buf_alone 0 out_buf_alone dc 0 ac 0
xsh_buf_alone vdd 0 0 0 out_buf_alone vref_buf_alone erdo_sh
xclamp_buf_alone out_buf_alone 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; VBUF clamp, off while awake
cwvbuf_buf_alone out_buf_alone 0 30f ; estimate, as in erdo_core
xload_buf_alone vdd vref_buf_alone vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=13 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1 pF gate load
.nodeset v(va_buf_alone)={0.6916 - 1.8e-3*(res_temp - 27)} v(vb_buf_alone)={0.6916 - 1.8e-3*(res_temp - 27)} v(vg_buf_alone)={vdd - 1.41} v(vbg_buf_alone)=0.6 v(out_buf_alone)=0.6 v(vref_buf_alone)=0.6

.control
set num_threads=1
set loops = ( bgr buf_sample buf_share buf_alone )

* res_xhigh_po coefficient at this temperature
alterparam res_temp = $temp
reset

op

* every core runs at its working point, not at zero current or at its second solution
foreach loop $loops
  let vbg = v(vbg_$loop)
  if abs(vbg - 0.6) > 30m
    echo "error: the bandgap of $loop sits at VBG = $&vbg V, not near 0.600 V"
    quit 1
  end
  let vbn = v(vbn_$loop)
  if vbn < 0.3
    echo "error: the bias of $loop is off, VBN = $&vbn V"
    quit 1
  end
end

* x_buf follows VBG
foreach loop buf_sample buf_share buf_alone
  let voff = v(out_$loop) - v(vbg_$loop)
  if abs(voff) > 5m
    echo "error: x_buf in $loop sits $&voff V off VBG"
    quit 1
  end
end

* Middlebrook: one run with every series voltage, one with every shunt current
foreach loop $loops
  alter vinj_$loop acmag = 1
  alter iinj_$loop acmag = 0
end
ac dec 20 1m 100meg
foreach loop $loops
  let tv_$loop = -v(out_$loop) / v(in_$loop)
end
set voltage_plot = $curplot

foreach loop $loops
  alter vinj_$loop acmag = 0
  alter iinj_$loop acmag = 1
end
ac dec 20 1m 100meg

foreach loop $loops
  let tv = {$voltage_plot}.tv_$loop
  let iy = -i(vinj_$loop)
  let ti = (1 - iy) / iy
  let t = (tv * ti - 1) / (tv + ti + 2)
  let t_db = db(t)
  let t_deg = 180 / pi * cph(t)
  let t_ugf = -1
  let t_phase = 1e3
  meas ac t_ugf when t_db = 0 fall = 1
  meas ac t_phase find t_deg at = t_ugf
  if t_ugf < 0 | t_phase > 1e2
    echo "error: loop gain of $loop has no 0 dB crossing"
    quit 1
  end
  let t_pm = 180 + t_phase
  set ugf_$loop = "$&t_ugf"
  set pm_$loop = "$&t_pm"
end

* figures
set pm_buf = $pm_buf_sample
if $pm_buf_share < $pm_buf
  set pm_buf = $pm_buf_share
end
if $pm_buf_alone < $pm_buf
  set pm_buf = $pm_buf_alone
end
echo "ugf_bgr_hz = $ugf_bgr"
echo "pm_bgr_deg = $pm_bgr"
echo "ugf_buf_sample_hz = $ugf_buf_sample"
echo "pm_buf_sample_deg = $pm_buf_sample"
echo "ugf_buf_share_hz = $ugf_buf_share"
echo "pm_buf_share_deg = $pm_buf_share"
echo "ugf_buf_alone_hz = $ugf_buf_alone"
echo "pm_buf_alone_deg = $pm_buf_alone"
echo "pm_buf_deg = $pm_buf"
.endc
.end
