* Erdo bandgap resistors over temperature, measured through erdo_bgr as the configuration supplies it
.include ../netlist/erdo_tc.spice

.param res_temp=27

* The tolerances are far below the defaults, because the figures are ratios read to 1 ppm.
.option reltol=1e-6 vntol=1e-12 abstol=1e-18

* simulated temperature, as a voltage
Btemp temp_sense 0 v={temper}
Rtemp temp_sense 0 1k

* the corner's sheet resistance, 1 V across an ideal resistor of that value
Vsheet sheet 0 1
Rsheet sheet 0 {sw_sky130_fd_pr__res_xhigh_po_rs}

* a strip as drawn, whose change is its heads' alone
Vraw raw 0 1
XRraw raw 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=38.6

* erdo_bgr with its supply off
* Each forced current gives under 25 mV, so the pnps, the mirror and the injector stay off.
* The current into VE2 flows through R1 and then R2B, so VB gives R2B and VE2 - VB gives R1.
Vdd vdd 0 0
Ven en 0 0
Vg vg 0 0
Xbgr vdd 0 en vg va vb vbg erdo_bgr tc_res={tc_res_kit}
Ir3 0 vbg 10n
Ir2a 0 va 5n
Ive2 0 xbgr.ve2 5n

.control
set num_threads=1
set numdgt=12

* results start as sentinels in the const plot
setplot const
let rs_sheet = -1
foreach t 0 27 70
  let temp_$t = -1e3
  let r_raw_$t = -1
  let r3_$t = -1
  let r2a_$t = -1
  let r2b_$t = -1
  let r1_$t = -1
end

* Reset returns to the header's temperature, so the temperature is set after it.
foreach t 0 27 70
  alterparam res_temp=$t
  reset
  option temp=$t
  op
  set analysis = $curplot
  setplot const
  let temp_$t = {$analysis}.v(temp_sense)
  let r_raw_$t = -1/{$analysis}.i(vraw)
  let r3_$t = {$analysis}.v(vbg)/10n
  let r2a_$t = {$analysis}.v(va)/5n
  let r2b_$t = {$analysis}.v(vb)/5n
  let r1_$t = ({$analysis}.v(xbgr.ve2) - {$analysis}.v(vb))/5n
  let rs_sheet = -1/{$analysis}.i(vsheet)
end

* read by erdo.resistor_tc
setplot const
print rs_sheet temp_0 temp_27 temp_70 r_raw_0 r_raw_27 r_raw_70 > res_bgr.txt
print r3_0 r3_27 r3_70 r2a_0 r2a_27 r2a_70 r2b_0 r2b_27 r2b_70 r1_0 r1_27 r1_70 >> res_bgr.txt
.endc
.end
