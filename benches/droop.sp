* Erdo hold droop over one sleep

* The leakage currents here are femtoamps, so the current tolerance is set far below the default 1 pA.
* vntol keeps its default. At 1e-10 the operating point failed at cold corners on x_buf's sleeping
* mirror node, and ngspice went on from a transient operating point without the .ic values.
.option gmin=1e-15 abstol=1e-17 reltol=1e-6

Vdd vdd 0 {vdd}

Xhold vdd 0 samp share vbuf vref erdo_sh

* SAMP and SHARE held low by their buffers
Vlogic logic_low 0 0
Rsamp logic_low samp 2k
Rshare logic_low share 2k

* VBUF in sleep: x_buf with EN and VBN low, its input on the sleeping VBG, and the core's clamp
X_BUF vdd 0 logic_low logic_low logic_low vbuf vbuf erdo_ota
XMclamp vbuf vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the bench fixture's load, a pfet gate held in inversion by its body and diffusions on VDD
XMload vdd vref vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=13 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* capacitance probes
* The bias resistors hold both nodes at 0.6 V for the AC runs (1 GOhm) and are open (1e30 Ohm)
* for the transients.
Rbias_vref vref probe_bias 1e30
Rbias_vs xhold.vs probe_bias 1e30
Vbias probe_bias 0 0.6
Iprobe_vref 0 vref dc 0 ac 0
Iprobe_vs 0 xhold.vs dc 0 ac 0

.ic v(vref)=0.6 v(xhold.vs)=0.6

.control
* Every result starts as a sentinel in the const plot and is copied there only from an
* analysis that ran, so a failed analysis or meas leaves the sentinel and stops the run.
setplot const
let vref_change = -1e30
let vs_change = -1e30
let vref_change_gmin16 = -1e30
let vref_start = -1e30
let vs_start = -1e30
let vref_start_gmin16 = -1e30
let vs_start_gmin16 = -1e30
let cs_pf = -1e30
let ch_pf = -1e30

* one sleep at gmin 1e-15
tran 10u 10.01m 0 100u
let vref_first = v(vref)[0]
let vs_first = v(xhold.vs)[0]
let dvref = v(vref) - vref_first
let dvs = v(xhold.vs) - vs_first
meas tran vref_sleep find dvref at=10.01m
meas tran vs_sleep find dvs at=10.01m
set analysis = $curplot
setplot const
let vref_change = {$analysis}.vref_sleep
let vs_change = {$analysis}.vs_sleep
let vref_start = {$analysis}.vref_first
let vs_start = {$analysis}.vs_first

* the same sleep at gmin 1e-16
option gmin=1e-16
tran 10u 10.01m 0 100u
let vref_first = v(vref)[0]
let vs_first = v(xhold.vs)[0]
let dvref = v(vref) - vref_first
meas tran vref_sleep_gmin16 find dvref at=10.01m
set analysis = $curplot
setplot const
let vref_change_gmin16 = {$analysis}.vref_sleep_gmin16
let vref_start_gmin16 = {$analysis}.vref_first
let vs_start_gmin16 = {$analysis}.vs_first
option gmin=1e-15

* Cs and Ch
alter rbias_vref 1e9
alter rbias_vs 1e9
alter iprobe_vs acmag=1n
ac lin 1 1meg 1meg
let c_node = 1n/(2*pi*1meg*mag(v(xhold.vs)))/1p
set analysis = $curplot
setplot const
let cs_pf = {$analysis}.c_node
alter iprobe_vs acmag=0
alter iprobe_vref acmag=1n
ac lin 1 1meg 1meg
let c_node = 1n/(2*pi*1meg*mag(v(vref)))/1p
set analysis = $curplot
setplot const
let ch_pf = {$analysis}.c_node

let complete = (vref_change gt -1e29) * (vs_change gt -1e29) * (vref_change_gmin16 gt -1e29)
let complete = complete * (cs_pf gt -1e29) * (ch_pf gt -1e29)
let complete = complete * (vref_start gt -1e29) * (vs_start gt -1e29)
let complete = complete * (vref_start_gmin16 gt -1e29) * (vs_start_gmin16 gt -1e29)
if complete eq 1
  * Both sleeps must start from the .ic values. A failed operating point falls back to a
  * transient one that drops them, and the figures then describe a hold node still settling.
  let start_error_mv = 1000*max(max(abs(vref_start - 0.6), abs(vs_start - 0.6)), max(abs(vref_start_gmin16 - 0.6), abs(vs_start_gmin16 - 0.6)))
  print vref_start vs_start vref_start_gmin16 vs_start_gmin16 start_error_mv
  if start_error_mv gt 1
    echo "ERROR: droop's sleeps start $&start_error_mv mV away from 0.600 V, so the operating point lost the .ic values"
    quit 1
  end
  * Droop is positive when VREF falls. The held shift is judged by its size, so shift_mv
  * is the magnitude and droop_uv keeps the sign.
  let droop_uv = -vref_change*1e6
  let droop_gmin16_uv = -vref_change_gmin16*1e6
  let gmin_change_uv = abs(droop_uv - droop_gmin16_uv)
  let shift_mv = abs(droop_uv)*ch_pf/cs_pf/1000
  let vs_drop_mv = -vs_change*1000
  print droop_uv cs_pf ch_pf shift_mv vs_drop_mv
  print droop_gmin16_uv gmin_change_uv
  quit 0
else
  echo "ERROR: droop lost a result, nothing is reported"
  quit 1
end
.endc
.end
