* Erdo held noise: the awake core sampling onto Cs, .noise to VBUF
* tools/noise_bench.py writes the deck's title, header, temperature, cells and erdo_tc.spice ahead
* of this body, and body_loops.spice and body_loops.ctl beside it.
.option sparse gmin=1e-15
.param res_temp=27

* supplies and controls, static: EN high, SAMP closed, SHARE open
vdd vdd 0 {vdd}
ven en 0 {vdd} ac 1
vsamp samp 0 {vdd}
vshare share 0 0

* the core as erdo_core connects it, with the VBUF clamp off
xbias vdd 0 en vbn erdo_bias tc_res={tc_res_kit}
xbgr vdd 0 en vg va vb vbg erdo_bgr tc_res={tc_res_kit}
xamp vdd 0 en vbn vb va vg erdo_amp tc_res={tc_res_kit}
xbuf vdd 0 en vbn vbg vbuf vbuf erdo_ota
xsh vdd 0 samp share vbuf vref erdo_sh
xclamp vbuf 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; VBUF clamp, off while awake
cwvbuf vbuf 0 30f ; estimate, as in erdo_core
xload vdd vref vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=13 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1 pF gate load

* Nodesets near the working point, as in stab.sp, because the core also has a solution near
* VBG = 0.2 V. The control block refuses any other.
.nodeset v(va)={0.6916 - 1.8e-3*(res_temp - 27)} v(vb)={0.6916 - 1.8e-3*(res_temp - 27)} v(vg)={vdd - 1.41} v(vbg)=0.6 v(vbuf)=0.6 v(vref)=0.6

* thermal noise of the resistor bodies that the kit leaves silent
.include body_loops.spice

.control
set num_threads=1
alterparam res_temp = $temp
reset

op

* working point
let vbg_v = v(vbg)
let vbn_v = v(vbn)
let vbuf_v = v(vbuf)
if abs(vbg_v - 0.6) > 30m
  echo "error: the bandgap sits at VBG = $&vbg_v V, not near 0.600 V"
  quit 1
end
if vbn_v < 0.3
  echo "error: the bias is off, VBN = $&vbn_v V"
  quit 1
end
if abs(vbuf_v - vbg_v) > 5m
  echo "error: VBUF = $&vbuf_v V does not follow VBG = $&vbg_v V"
  quit 1
end
print vbg_v vbn_v vbuf_v > working_point.txt

* body loops take each body's resistance at this working point
.include body_loops.ctl

* The noise run leaves its total as the current plot, and its spectrum as the one before.
noise v(vbuf) ven dec 20 0.1 1g
print onoise_total > vbuf_total.txt
setplot previous
wrdata vbuf_density.txt onoise_spectrum
.endc
.end
