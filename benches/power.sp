* Erdo power: average supply current over the third regular frame, from a transient

.include erdo_bench.inc
* ngspice cuts trtol to 1 where XSPICE devices are present, which nearly doubles the timepoints
* of each clock edge. SPICE's usual 7 moved VREF by under 1 uV in a 6 ms run at tt.
.option gmin=1e-15 xtrtol=7

* the same release as the refresh bench, PD following the supply up and falling 1 us before E1
* with Ch at 0 V
VPD PD_SOURCE 0 PWL(0 0 {t_ramp} {vdd} {t_clock - 1u} {vdd} {t_clock - 1u + 5n} 0)
RPD PD_SOURCE PD 1k
.ic v(VREF)=0

.control
set num_threads=1

* res_xhigh_po coefficient at this temperature, before the only analysis
alterparam res_temp = $temp
reset

* The third regular frame runs from the wake at E984 to the wake at E1312 (t_clock is 20 us).
* VDD's current is the macro's alone: the clock and PD sources feed only the input buffers'
* gates, and the load draws only its gate leakage.
save i(vdd) v(vref) v(x_erdo.en) v(x_erdo.samp) v(x_erdo.share) v(x_erdo.vbuf)
tran 1u 40.03m
let period = 1/32768
let t_from = 20e-6 + 983*period - 0.2e-6
let t_to = 20e-6 + 1311*period - 0.2e-6
let t_sleep_from = t_from + 2e-3
let t_sleep_to = t_from + 3e-3
meas tran i_frame avg i(vdd) from=$&t_from to=$&t_to
meas tran i_sleep avg i(vdd) from=$&t_sleep_from to=$&t_sleep_to
let iavg_na = -i_frame*1e9
let isleep_na = -i_sleep*1e9
let frame_charge_pc = iavg_na*1e-9*328*period*1e12
print iavg_na isleep_na frame_charge_pc

* waveforms for the datasheet's plots (tools/datasheet.py)
wrdata power_signals.txt i(vdd) v(vref) v(x_erdo.en) v(x_erdo.samp) v(x_erdo.share) v(x_erdo.vbuf)
.endc
.end
