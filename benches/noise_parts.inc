* Erdo noise parts: each kit resistor type against 4kTR, and Cs and Ch of erdo_sh
* tools/noise_bench.py writes the deck's title, header, temperature and cells ahead of this body,
* and resistors.spice, resistors.ctl, body_loops.spice and body_loops.ctl beside it.
.option sparse gmin=1e-15

* Cs and Ch: both switches open, VS and VREF held at 0.600 V through 1 GOhm, the 1 pF gate load on VREF
vdd vdd 0 {vdd}
vmid mid 0 0.6
xsh vdd 0 0 0 mid vref erdo_sh
xload vdd vref vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=13 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 1 pF gate load
rhold_vref vref mid 1g
rhold_vs xsh.vs mid 1g
iprobe_vref 0 vref dc 0 ac 0
iprobe_vs 0 xsh.vs dc 0 ac 0

* one resistor of each kit type, driven by 1 nA
.include resistors.spice
.include body_loops.spice

.control
set num_threads=1
op
.include body_loops.ctl

* white density of each resistor at 1 kHz
.include resistors.ctl

* capacitances at 1 kHz, from the imaginary part of each node's admittance
alter iprobe_vref acmag = 1
ac lin 1 1k 1k
let ch_f = imag(1 / v(vref)) / (2 * pi * 1e3)
set ch_f = "$&ch_f"
alter iprobe_vref acmag = 0
alter iprobe_vs acmag = 1
ac lin 1 1k 1k
let cs_f = imag(1 / v(xsh.vs)) / (2 * pi * 1e3)
let ch_f = $ch_f
print ch_f cs_f > capacitance.txt
.endc
.end
