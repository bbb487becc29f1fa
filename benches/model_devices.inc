* Erdo model bench: the PNP unit and res_xhigh_po strips alone over temperature
* tools/model_bench.py puts this body after the header, the cells, erdo_tc.spice and the model's
* constants (strip_length, strip_width, strips_long) and the chains' drop and lift (res_drop, res_lift).

* The tolerances are far below the defaults, because the fits read microvolts and ppm.
.option reltol=1e-7 vntol=1e-12 abstol=1e-18

* PNP unit as Q1 in erdo_bgr, emitter forced, collector and base on VSS through probes
VE emitter 0 0.6
VC collector 0 0
VB base 0 0
XQ collector base emitter sky130_fd_pr__pnp_05v5_W0p68L0p68

* one strip and a long chain, as erdo_bgr draws a resistor with the coefficient restored
.param l_body = {(strip_length - 0.0592)*tc_res_kit}
VR1 short_top 0 {res_drop}
XR1 short_top 0 0 sky130_fd_pr__res_xhigh_po w={strip_width} l={0.0592 + l_body}
VRN long_top 0 {res_drop}
XRN long_top 0 0 sky130_fd_pr__res_xhigh_po w={strip_width} l={0.0592 + strips_long*l_body}

* the long chain lifted off the substrate, the same drop across it
VRH high_top 0 {res_lift + res_drop}
VRL high_bottom 0 {res_lift}
XRH high_top high_bottom 0 sky130_fd_pr__res_xhigh_po w={strip_width} l={0.0592 + strips_long*l_body}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set appendwrite

* Reset returns to the header's temperature, so the temperature is set after it.
foreach t 0 17.5 35 52.5 70
  alterparam res_temp=$t
  reset
  option temp=$t
  op
  let tc = $t
  let r_short = (v(short_top))/(-i(vr1))
  let r_long = (v(long_top))/(-i(vrn))
  let r_high = (v(high_top) - v(high_bottom))/(-i(vrh))
  wrdata model_res.txt tc r_short r_long r_high
  dc VE 0.35 0.9 0.0025
  let ie = -i(ve)
  let ic = i(vc)
  let ib = i(vb)
  let tc = ie*0 + $t
  wrdata model_pnp.txt tc ie ic ib
end
.endc
.end
