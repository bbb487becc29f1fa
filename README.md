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

Figures from the CI run of commit 65a72e5 (`signoff run signoff/erdo.toml`, whose table is
`build/signoff/erdo/spec/table.md`) at the three corners: tt (1.8 V, 27 C), ss (1.62 V, 0 C, high
resistors and capacitors) and ff (1.98 V, 70 C, low resistors and capacitors). erdo_bgr and
erdo_sh are simulated as their extracted layouts, the other blocks as schematics with estimated
wire loads, and no figure comes from the model yet.

| figure | tt | worst corner | limit | source |
|---|---|---|---|---|
| average current (power.iavg_na) | 40.6 nA | | 50 nA | schematic and extracted |
| held VREF (refresh.vref_v) | 0.6006 V | 0.6001 to 0.6006 V | 0.570 to 0.630 V | schematic and extracted |
| held VREF, 40 mismatch samples a corner | sigma 8.2 mV | 0.5884 to 0.6230 V (ff) | 0.570 to 0.630 V | schematic and extracted |
| box tempco, 0 to 70 C (tempco.ppm_c) | 19.0 ppm/C | 19.0 ppm/C (tt) | 80 ppm/C (40 stretch) | schematic and extracted |
| line, 1.62 to 1.98 V (line.dv_mv) | 0.38 mV | 0.58 mV (ss) | 3 mV | schematic and extracted |
| held shift at 70 C (droop.shift_mv) | | 0.061 mV (ff) | 2 mV | extracted erdo_sh |
| wake after E1 (refresh.wake_us) | 53.1 us | 57.3 us (ss) | 100 us | schematic and extracted |
| wake, 40 mismatch samples a corner | | 72.1 us (ss) | 100 us | schematic and extracted |
| wake from Ch at VDD (refresh_high.wake_us) | 57.9 us | 66.1 us (ss) | 100 us | schematic and extracted |
| wake after a release 5 ns after an edge, from that edge | 83.6 us | 87.9 us (ss) | 100 us | schematic and extracted |
| the same from Ch at VDD | 88.5 us | 96.6 us (ss) | 100 us | schematic and extracted |
| first-refresh peak above the held value, 40 samples a corner | | 1.19% (ff) | 2% | schematic and extracted |
| first-refresh dip below the held value from Ch at VDD | 0.14% | 0.47% (ff) | 2% | schematic and extracted |
| missed wakes (start.missed) | 0 of 5 | 0 | 0 | schematic and extracted |
| buffer settling (start.settle_us) | 34.9 us | 36.5 us (ss) | 45 us | schematic and extracted |
| VREF move in short power-downs (start.dip_pct) | 0.006% | 0.010% (ff) | 1% | schematic and extracted |
| bandgap loop margin (stab.pm_bgr_deg) | 65.7 deg | 64.3 deg (ff) | 45 deg | schematic and extracted |
| buffer loop margin, worst load (stab.pm_buf_deg) | 56.9 deg | 55.0 deg (ff) | 45 deg | schematic and extracted |
| restored resistor coefficient (res_tc, res_bgr) | 0.0015%, 0.0053% | 0.0060% (ss) | 0.05% | schematic; extracted erdo_bgr |
| switch charge (sh_block.injection_fc) | 0.022 fC | 0.043 fC (ff) | 0.5 fC | extracted erdo_sh |
| erdo_bgr and erdo_sh area | 13,518 um², 7,887 um² | | 15,000 um², 10,000 um² | layout |
| sequencer against its reference (seqbench) | 0 failures, 0 unknowns | | 0 | RTL |

The worst mismatch sample lies 7.0 mV inside the limit, short of the 10 mV aimed at, and the
analog core's 40.6 nA leaves 9.4 nA of the current limit for the sequencer, whose own current
waits for the flow. The noise,
model and flow rows have no bench yet. These and the other open items are listed, with their
reasons, in `signoff/pending`, which CI prints. The crossings of the ranges are in
`doc/crossings.md`.

A refresh run takes about 25 s of CPU at tt, and that CI run took 78 CPU minutes (11 minutes on
8 cores).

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
