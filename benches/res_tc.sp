* Erdo res_xhigh_po temperature coefficient: a strip as drawn, and erdo_bias's resistor as the cell restores it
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

* erdo_bias with its supply off, 100 nA into its source resistor (about 50 mV)
Vdd vdd 0 0
Ven en 0 0
Xbias vdd 0 en vbn erdo_bias tc_res={tc_res_kit}
Iforce 0 xbias.nr 100n

.control
set num_threads=1
set numdgt=12

* results start as sentinels in the const plot
setplot const
let rs_sheet = -1
foreach t 0 27 70
  let temp_$t = -1e3
  let r_raw_$t = -1
  let r_bias_$t = -1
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
  let r_bias_$t = {$analysis}.v(xbias.nr)/100n
  let rs_sheet = -1/{$analysis}.i(vsheet)
end

* read by erdo.resistor_tc
setplot const
print rs_sheet temp_0 temp_27 temp_70 r_raw_0 r_raw_27 r_raw_70 r_bias_0 r_bias_27 r_bias_70 > res_tc.txt
.endc
.end
