# Erdo

Erdo is a duty-cycled 0.600 V reference hard macro for SKY130 microcontrollers, meant as the
always-on reference of a brown-out comparator and a low-power ADC. A Banba bandgap and a buffer
wake for three cycles of a 32.768 kHz clock out of every 328, sample the reference onto Cs,
share that charge into the hold capacitor Ch, and power down again. VREF is the top plate of Ch
and drives a 1 pF gate load between refreshes. The macro draws about 41 nA on average at 1.8 V
and 27 C (schematic and extracted cells, see the results below).

```
              +-----------+   VBN
 EN --------->| erdo_bias |-----------+------------------+
              +-----------+           |                  |
              #############  VA, VB  +----------+        |
 EN ---------># erdo_bgr  #--------->| erdo_amp |  x_amp |
              #  Banba    #<---------|          |        |
              #  core     #   VG     +----------+        |
              #           #  VBG     +----------+        |
              #           #--------->| erdo_ota |  x_buf |
              #############          +----------+        |
                                          | VBUF         |
 CLK --> buf --+                     ############        |
 PD  --> buf --+--> sequencer ------># erdo_sh  #--> VREF (Ch, 1 pF load)
                   (erdo_seq,  SAMP, # Cs  Ch   #
                    routed)    SHARE ############
                      EN
```

Blocks drawn with # are laid out in Magic and simulated as their extracted layouts. The sequencer
is synthesised, placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow, and the other
blocks are schematics.

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground, also the substrate |
| CLK | input | 32.768 kHz clock |
| PD | input | power-down, active high. It is the macro's reset, so it must be high while VDD ramps up (tie it to the chip's power-on reset) |
| VREF | output | held reference, 0.600 V, the top plate of Ch, for a load of up to 1 pF of gate |

## Blocks

| block | file | does |
|---|---|---|
| erdo_bias | `netlist/erdo_bias.spice` | beta-multiplier bias, VBN, with start-up and power-down |
| erdo_bgr | `netlist/erdo_bgr.spice`, `layout/erdo_bgr.tcl` | Banba core: Q1 and eight Q2, R1 : R2A : R2B : R3 = 8 : 76 : 76 : 37 strips of 14.48 um, three mirror branches of four pfets in series, a start-up that feeds VA until VB shows the core running, VG pulled to VDD in sleep |
| erdo_amp | `netlist/erdo_amp.spice` | x_amp, the bandgap's two-stage Miller amplifier, with a degenerated pfet_01v8_lvt pair and a 1.35 pF Miller capacitor |
| erdo_ota | `netlist/erdo_ota.spice` | x_buf, a one-stage OTA in unity gain on VBUF, 28-unit tail (1.1 uA at ss) |
| erdo_sh | `netlist/erdo_sh.spice`, `layout/erdo_sh.tcl` | sample and share transmission gates, Cs (2 pF) and Ch (10 pF) on one MIM array, a 2.4 MOhm filter ahead of the sample switch and its bypass gate on SHARE |
| erdo_core | `netlist/erdo_core.spice` | the macro: leaves, kit interface buffers, VBUF clamp, sequencer in d_cosim |
| erdo_seq | `rtl/erdo_seq.sv`, `flow/` | 328-cycle refresh counter with the first refresh after PD, built for low clock activity, through the stock OpenROAD flow on sky130hd |

Both amplifier cells float their output while EN is low. erdo_bgr pulls VG to VDD in sleep, and
erdo_core clamps VBUF to VSS only while EN and SHARE are both low. ngspice drops the temperature coefficient of
res_xhigh_po, so every cell with that resistor takes a body-length factor, tc_res, which
erdo_core passes in from `netlist/erdo_tc.spice` at the deck's temperature.

erdo_bgr and erdo_sh are drawn by short Magic scripts from the kit's generators. `make` builds
their GDS under `build/layout/`, and each one's extraction is Magic's netlist with each
resistor's strips merged into one kit device (`layout/merge_strips.py`), which is what the
benches simulate.

The sequencer's counter ripples through its three low bits, clocks its upper bits once in eight
cycles and its output flops through the kit's clock gate only around a wake, so only one flop
and the gate see every clock edge. `make flow` takes it through the stock OpenROAD flow
(`flow/flow.sh`, `flow/config.mk`) at the kit's slow and fast corners with a 5% derate, and the
flow bench reads the flow's own reports, runs the routed netlist in Icarus against the reference
model and gives its power at tt from the activity of a gate-level run. The analog benches run
the RTL in d_cosim.

![erdo_bgr layout](doc/erdo_bgr_layout.png)

![erdo_sh layout](doc/erdo_sh_layout.png)

## Operation

PD is the macro's reset and must be high while VDD ramps. While PD is high the count is held at
0 and the core is off. When PD falls, EN rises at once and the first refresh drives Ch straight
from the buffer. Calling the rising clock edges after the release E1, E2 and so on, SAMP closes
at E2, SHARE on the falling edge after it, SAMP opens at E5, and SHARE and EN fall at E6.
Regular frames follow. Each wakes the core at count 0, closes SAMP from the start of count 1,
once the core has come out of its start, to the middle of count 2, and shares Cs into Ch for
the first half of count 3 as the core goes back to sleep. erdo_core clamps VBUF to VSS only
once both EN and SHARE are low. Cs samples
VBUF through erdo_sh's 2.4 MOhm filter, whose time constant of about 5 us on Cs limits the
noise that the sample takes to about 30 kHz. In the first refresh SHARE closes while SAMP is
still closed and its gate bypasses the filter, so the buffer drives Ch at its own rate. Each
frame keeps k = Ch/(Cs + Ch) = 0.845 of VREF's remaining error.

The held value that the benches report is the fixed point of that recursion, V∞, from VREF just
before the first regular wake and just after its share, with the drift of a sleep measured over
the first sleep and Cs and Ch measured by charge steps in the same run (`erdo/heldref.py`).

## Results

Figures from the CI run of commit a29805f (`make test`, whose tables are
`build/signoff/*/spec/table.md`) at the three corners: tt (1.8 V, 27 C), ss (1.62 V, 0 C, high
resistors and capacitors) and ff (1.98 V, 70 C, low resistors and capacitors). erdo_bgr and
erdo_sh are simulated as their extracted layouts, the other blocks as schematics with estimated
wire loads, and the sequencer as RTL in d_cosim. The noise and the model's agreement come from
the Python model, the sequencer's rows from its routed netlist. `doc/datasheet.md` gives the
same run as a datasheet with its curves. Every row is met, and `signoff run` ends SIGNOFF PASS
on all three configurations.

| figure | tt | worst corner | limit | source |
|---|---|---|---|---|
| average current, analog (power.iavg_na) | 40.4 nA | | 50 nA | transistors |
| sequencer current (flow.seq_current_na) | 5.1 nA | | 10 nA (plan's budget) | routed netlist, tt Liberty |
| analog and sequencer together (goal total_current_na) | 45.5 nA | | 50 nA | both above |
| held VREF (refresh.vref_v) | 0.6005 V | 0.5999 to 0.6005 V | 0.570 to 0.630 V | transistors |
| held VREF, 40 mismatch samples a corner | sigma 7.3 mV | 0.5852 to 0.6216 V | 0.570 to 0.630 V | transistors |
| box tempco, 0 to 70 C (tempco.ppm_c) | 17.9 ppm/C | 24.0 ppm/C (ff) | 80 ppm/C (40 stretch) | transistors |
| line, 1.62 to 1.98 V (line.dv_mv) | 0.39 mV | 0.84 mV (ss) | 3 mV | transistors |
| held shift at 70 C (droop.shift_mv) | | 0.061 mV (ff) | 2 mV | extracted erdo_sh |
| held noise at 70 C (noise.held_uv) | 156 uV | 171 uV (ff) | 200 uV | model, an estimate |
| model against transistors, 0 and 70 C (model.vref_err_mv) | 0.026 mV | 0.135 mV (ff) | 1.5 mV | model and transistors |
| wake after E1 (refresh.wake_us) | 53.4 us | 57.1 us (ss) | 100 us | transistors |
| wake, 40 mismatch samples a corner | | 61.2 us (ss) | 100 us | transistors |
| wake from Ch at VDD (refresh_high.wake_us) | 57.4 us | 67.1 us (ss) | 100 us | transistors |
| wake after a release 5 ns after an edge, from that edge | 83.9 us | 87.5 us (ss) | 100 us | transistors |
| the same from Ch at VDD | 87.9 us | 97.6 us (ss) | 100 us | transistors |
| first-refresh peak above the held value, 40 samples a corner | | 1.08% (ff) | 2% | transistors |
| first-refresh dip below the held value from Ch at VDD | 0.09% | 0.47% (ff) | 2% | transistors |
| missed wakes (start.missed) | 0 of 5 | 0 | 0 | transistors |
| buffer settling (start.settle_us) | 34.6 us | 34.8 us (ss) | 45 us | transistors |
| VREF move in short power-downs (start.dip_pct) | 0.024% | 0.033% (ff) | 1% | transistors |
| bandgap loop margin (stab.pm_bgr_deg) | 65.7 deg | 64.3 deg (ff) | 45 deg | transistors |
| buffer loop margin, worst load (stab.pm_buf_deg) | 60.1 deg | 58.0 deg (ff) | 45 deg | transistors |
| restored resistor coefficient (res_tc, res_bgr) | 0.0015%, 0.0053% | 0.0060% (ss) | 0.05% | schematic; extracted erdo_bgr |
| switch charge (sh_block.injection_fc) | 0.028 fC | 0.080 fC (ff) | 0.5 fC | extracted erdo_sh |
| x_buf input range above 0.630 V (ota_block.headroom_mv) | 377 mV | 126 mV (ss) | 0 mV | schematic |
| erdo_bgr and erdo_sh area | 13,518 um², 9,181 um² | | 15,000 um², 10,000 um² | layout |
| sequencer against its reference (seqbench) | 0 failures, 0 unknowns | | 0 | RTL |
| routed sequencer against its reference, reset test | 0 failures, 0 unknowns | | 0 | routed netlist |
| routing and antenna violations (flow.violations) | 0 | | 0 | stock OpenROAD flow |
| setup and hold slack, slow and fast, 5% derate | 4.23 ns, 0.197 ns | | 0 ns | stock OpenROAD flow |

The model takes its PNP law, resistor values and coefficient, mirror ratio, both amplifiers'
offsets and the hold network's droop and switch charge from block benches at the corner
(`tools/model_bench.py`, `erdo/model.py`) and meets the transistors' held VREF at 0 and 70 C
within 0.14 mV. The held noise at ff is kT/Ch (21 uV), the core's white noise through the sample
filter and the share recursion (166 uV) and its flicker noise from 0.1 Hz (37 uV), added as
variances. The core's noise at VBUF is 1.76 mV rms there, and the filter leaves 0.58 mV of it on
Cs. The points of the tempco, line and model benches run the refresh bench's deck at their own
temperature or supply. The worst mismatch sample lies 8.4 mV inside the VREF limit, short of the
10 mV aimed at, and a regular wake at ff and 0 C restarts once before it settles; both are listed,
with their reasons, in `signoff/pending`, which CI prints. The crossings of the ranges are in
`doc/crossings.md` (`make crossings` on commit a29805f): every block meets its rows there but for
the settle at ff, 1.98 V and 0 C (57.0 us against 45 us), which is that restart.

A refresh run takes about 25 s of CPU at tt. That CI run, held to two cores, took 95.4 CPU
minutes and 49 minutes; the same run on eight cores took 18.5 minutes and, with every core
busy, 108 CPU minutes.

## Commands

The macro at typical, printing held VREF, wake time and average current:

    make typical

The tests, as CI runs them (unit tests, then `signoff run` on every configuration in
`signoff/`):

    make test

`.ci/run` installs what these use and runs `make test` from a clean build. Four targets run
outside CI: `make crossings` runs each block's shortest bench at the crossings of the ranges and
writes `doc/crossings.md`, `make layout-plots` draws the layout pictures above, `make flow` takes
the sequencer through the OpenROAD flow on its own (the flow bench runs it within CI), and
`make datasheet COMMIT=HASH` writes `doc/datasheet.md` and its plots from the run of `make test`
in `build/signoff`, which must be the run of that commit.

## Tools

The project needs ngspice with d_cosim and Icarus Verilog (ivlng), Magic, Yosys and OpenROAD
with the OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, Python 3
with NumPy and SciPy (and Matplotlib for the datasheet's plots), and `signoff`, the sign-off
command of this workplace.
`signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is in the pending list.

Design failures met so far are in `doc/failures.md`, the review of the plan and of the first
cut, with the test that covers each finding, is in `doc/design_review.rst`, and the runs at the
crossings of the ranges are in `doc/crossings.md`.
