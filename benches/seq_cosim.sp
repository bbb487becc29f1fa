* Erdo sequencer in d_cosim, smoke test

* make cosim-smoke runs this deck in build/cosim, so the sim_args file is
* found relative to that folder. ngspice folds that path to lower case.

.param vdd=1.8
.param period={1/32768}

* clock and power-down
* The first rising clk crossing is at 20 us, so E1 (the third) is at
* 20 us + 2 periods and PD is released 1 us before it.
vclk clk_source 0 pulse(0 {vdd} 20u 5n 5n {period/2 - 5n} {period})
rclk clk_source clk 1k
cclk clk 0 5f
vpd pd_source 0 pwl(0 {vdd} {20u + 2*period - 1u - 2.5n} {vdd} {20u + 2*period - 1u + 2.5n} 0)
rpd pd_source pd 1k
cpd pd 0 5f

* sequencer
* Equal thresholds leave the input bridge no undefined band. The d_cosim delay
* stands in for a flop's clock to output and its output gate (estimated).
abridge_in [clk pd] [clk_digital pd_digital] seq_bridge_in
.model seq_bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
aseq [pd_digital clk_digital] [share_digital samp_digital en_digital] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["../rtl/erdo_seq_cosim.vvp"] delay=2n
abridge_out [en_digital samp_digital share_digital] [en samp share] seq_bridge_out
.model seq_bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1p t_rise=10n t_fall=10n

* switch driver inputs, estimated
cen en 0 5f
csamp samp 0 5f
cshare share 0 5f

.control
set num_threads=1
tran 100n 20.2m

* edge delays
* meas keeps 7 digits, so each delay is taken from trig to targ rather than
* as the difference of two absolute times. Rising crossing k + 2 of clk is
* Ek, and falling crossing k + 2 is the falling edge half a cycle after Ek.
meas tran wake_en trig v(pd) val=0.9 fall=1 targ v(en) val=0.9 rise=1
meas tran first_samp_close trig v(clk) val=0.9 rise=4 targ v(samp) val=0.9 rise=1
meas tran first_share_close trig v(clk) val=0.9 fall=4 targ v(share) val=0.9 rise=1
meas tran first_samp_open trig v(clk) val=0.9 rise=7 targ v(samp) val=0.9 fall=1
meas tran first_share_open trig v(clk) val=0.9 rise=8 targ v(share) val=0.9 fall=1
meas tran first_en_fall trig v(clk) val=0.9 rise=8 targ v(en) val=0.9 fall=1
meas tran frame_en_rise trig v(clk) val=0.9 rise=330 targ v(en) val=0.9 rise=2
meas tran frame_samp_close trig v(clk) val=0.9 rise=331 targ v(samp) val=0.9 rise=2
meas tran frame_samp_open trig v(clk) val=0.9 fall=332 targ v(samp) val=0.9 fall=2
meas tran frame_share_close trig v(clk) val=0.9 rise=333 targ v(share) val=0.9 rise=2
meas tran frame_share_open trig v(clk) val=0.9 fall=333 targ v(share) val=0.9 fall=2
meas tran frame_en_fall trig v(clk) val=0.9 rise=333 targ v(en) val=0.9 fall=2
meas tran next_en_rise trig v(clk) val=0.9 rise=658 targ v(en) val=0.9 rise=3
meas tran next_samp_close trig v(clk) val=0.9 rise=659 targ v(samp) val=0.9 rise=3

* sleep levels
* E6 is at 234 us, E328 at 10.06 ms, E331 at 10.15 ms and E656 at 20.07 ms.
let awake = v(en) + v(samp) + v(share)
meas tran sleep_first_v max awake from=250u to=10.0m
meas tran sleep_frame_v max awake from=10.2m to=20.0m

let wake_en_ns = wake_en*1e9
let first_samp_close_ns = first_samp_close*1e9
let first_share_close_ns = first_share_close*1e9
let first_samp_open_ns = first_samp_open*1e9
let first_share_open_ns = first_share_open*1e9
let first_en_fall_ns = first_en_fall*1e9
let frame_en_rise_ns = frame_en_rise*1e9
let frame_samp_close_ns = frame_samp_close*1e9
let frame_samp_open_ns = frame_samp_open*1e9
let frame_share_close_ns = frame_share_close*1e9
let frame_share_open_ns = frame_share_open*1e9
let frame_en_fall_ns = frame_en_fall*1e9
let next_en_rise_ns = next_en_rise*1e9
let next_samp_close_ns = next_samp_close*1e9
print wake_en_ns first_samp_close_ns first_share_close_ns first_samp_open_ns
print first_share_open_ns first_en_fall_ns frame_en_rise_ns frame_samp_close_ns
print frame_samp_open_ns frame_share_close_ns frame_share_open_ns frame_en_fall_ns
print next_en_rise_ns next_samp_close_ns
print sleep_first_v sleep_frame_v

* misses
* An edge counts as placed when it follows its clock edge (or the release)
* by 0 to 50 ns, because the bridges and d_cosim add about 8 ns.
let delays = vector(14)
let delays[0] = wake_en_ns
let delays[1] = first_samp_close_ns
let delays[2] = first_share_close_ns
let delays[3] = first_samp_open_ns
let delays[4] = first_share_open_ns
let delays[5] = first_en_fall_ns
let delays[6] = frame_en_rise_ns
let delays[7] = frame_samp_close_ns
let delays[8] = frame_samp_open_ns
let delays[9] = frame_share_close_ns
let delays[10] = frame_share_open_ns
let delays[11] = frame_en_fall_ns
let delays[12] = next_en_rise_ns
let delays[13] = next_samp_close_ns
let misplaced = (delays lt 0) + (delays gt 50)
let seq_misses = mean(misplaced)*length(misplaced) + (sleep_first_v gt 0.18) + (sleep_frame_v gt 0.18)
print seq_misses
.endc

.end
