* erdo_sh block testbench

* The leakage currents here are femtoamps, so the current tolerance is set far below the default 1 pA.
.option gmin=1e-15 abstol=1e-17 vntol=1e-10 reltol=1e-6

Vdd vdd 0 {vdd}

* buffer output at 0.6 V
Vbuf buffer 0 dc 0.6
Rbuf buffer vbuf 1k

* logic drive, 1 ns edges through a buffer's output resistance
* The dc values close both switches for the on resistance operating point.
Vsamp samp_drive 0 dc {vdd} pwl(0 {vdd} 2u {vdd} 2.001u 0)
Rsamp samp_drive samp 500
Vshare share_drive 0 dc {vdd} pwl(0 0 3u 0 3.001u {vdd} 8u {vdd} 8.001u 0)
Rshare share_drive share 500

Xhold vdd 0 samp share vbuf vref erdo_sh

* 1 pF gate load, 120 um2 of 8.33 fF/um2 oxide
XMload 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=10 L=12 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* probes
* The pins hold VS and VREF at 0.6 V for the leakage point (1 MOhm) and bias the AC probes
* (1 GOhm). They are open (1e30 Ohm) for the transient.
Rpin_vs xhold.vs pin_vs 1e30
Vpin_vs pin_vs 0 0.6
Rpin_vref vref pin_vref 1e30
Vpin_vref pin_vref 0 0.6
Iprobe_vs 0 xhold.vs dc 0 ac 0
Iprobe_vref 0 vref dc 0 ac 0
Itest vref 0 dc 10n

.ic v(vref)=0.6

.control
* Every result starts as a sentinel in the const plot and is copied there only from an
* analysis that ran, so a failed analysis or meas leaves the sentinel and stops the run.
setplot const
let ron_sample_kohm = -1e30
let ron_share_kohm = -1e30
let cs_pf = -1e30
let ch_pf = -1e30
let vs_sample_step = -1e30
let vs_share_step = -1e30
let vref_share_step = -1e30
let vs_share_change = -1e30
let vref_share_change = -1e30
let sample_leak_pa = -1e30
let vref_leak_fa = -1e30

* on resistance, both switches closed, 10 nA drawn from VREF
op
let ron_sample = (v(vbuf) - v(xhold.vs))/10n/1k
let ron_share = (v(xhold.vs) - v(vref))/10n/1k
set analysis = $curplot
setplot const
let ron_sample_kohm = {$analysis}.ron_sample
let ron_share_kohm = {$analysis}.ron_share

* charge injection
alter itest dc=0
tran 0.1n 10u 0 2n
let dvs = v(xhold.vs) - 0.6
let dvref = v(vref) - 0.6
meas tran vs_sample_before find dvs at=1.99u
meas tran vs_sample_after find dvs at=2.5u
meas tran vs_share_start find dvs at=2.99u
meas tran vref_share_start find dvref at=2.99u
meas tran vs_share_before find dvs at=7.99u
meas tran vref_share_before find dvref at=7.99u
meas tran vs_share_after find dvs at=8.5u
meas tran vref_share_after find dvref at=8.5u
set analysis = $curplot
setplot const
let vs_sample_step = {$analysis}.vs_sample_after - {$analysis}.vs_sample_before
let vs_share_step = {$analysis}.vs_share_after - {$analysis}.vs_share_before
let vref_share_step = {$analysis}.vref_share_after - {$analysis}.vref_share_before
let vs_share_change = {$analysis}.vs_share_after - {$analysis}.vs_share_start
let vref_share_change = {$analysis}.vref_share_after - {$analysis}.vref_share_start

* Cs and Ch, switches open
alter vsamp dc=0
alter vshare dc=0
alter rpin_vs 1e9
alter rpin_vref 1e9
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
alter iprobe_vref acmag=0

* sleep leakage, VBUF at 0 V, VS and VREF held at 0.6 V
alter vbuf dc=0
alter rpin_vs 1meg
alter rpin_vref 1meg
op
let leak_vs = -i(vpin_vs)/1p
let leak_vref = -i(vpin_vref)/1f
set analysis = $curplot
setplot const
let sample_leak_pa = {$analysis}.leak_vs
let vref_leak_fa = {$analysis}.leak_vref

let complete = (ron_sample_kohm gt -1e29) * (ron_share_kohm gt -1e29) * (cs_pf gt -1e29) * (ch_pf gt -1e29)
let complete = complete * (vs_sample_step gt -1e29) * (vs_share_step gt -1e29) * (vref_share_step gt -1e29)
let complete = complete * (vs_share_change gt -1e29) * (vref_share_change gt -1e29)
let complete = complete * (sample_leak_pa gt -1e29) * (vref_leak_fa gt -1e29)
if complete eq 1
  * results, charge positive into a node and leakage positive out of it
  let sample_open_fc = vs_sample_step*cs_pf*1000
  let share_open_fc = vref_share_step*ch_pf*1000
  let share_open_cs_fc = vs_share_step*cs_pf*1000
  let share_net_fc = (vs_share_change*cs_pf + vref_share_change*ch_pf)*1000
  let injection_fc = max(abs(sample_open_fc), abs(share_net_fc))
  print sample_open_fc share_open_fc share_open_cs_fc share_net_fc injection_fc
  print ron_sample_kohm ron_share_kohm
  print cs_pf ch_pf
  print sample_leak_pa vref_leak_fa
  quit 0
else
  echo "ERROR: sh_block lost a result, nothing is reported"
  quit 1
end
.endc
.end
