# Design failures

Each entry is a failure met while building Erdo, with its cause and the fix now in the design or
its benches. Figures are from schematic runs at tt unless stated.

## res_xhigh_po loses its temperature coefficient in ngspice

The kit models the resistor body as a resistor whose value is an expression of its own terminal
voltages, which ngspice turns into a behavioural element. The model's tc1 and tc2 are then never
applied, and a strip as drawn moves only by its heads from 27 C to 0 C and 70 C.

Fix: every cell with res_xhigh_po takes a body-length factor tc_res as a subcircuit parameter,
which erdo_core passes in from `netlist/erdo_tc.spice` at the deck's `res_temp`. The one-resistor
bench (`res_tc`) compares erdo_bias's resistor with the coefficient that its post script reads
from the kit's model and parameter files, and gives 0.0015% at tt.

## The restored coefficient was misread

The first restoration used tc1 = -1.47e-3 - 5e-7·2000 = -2.47e-3 per K, reading the model card's
term -5e-7·var_mult·Rs as applying to the whole sheet resistance. The kit's body instance gives
tc1 = -1.47e-3 and tc2 = 2.7e-6, and the card's term moves tc1 only at the resistor corners
(var_mult = ±0.15, about ∓1.5e-4). We keep that corner term, written as -5e-7 for each ohm/sq
that the corner's sheet resistance lies above 2000, because it is the kit's only statement of how
the coefficient moves with the corner. `res_tc` agreed with the mistake because it compared the
decks with a formula typed into the same deck, and it also lost its temperature at `reset`, so
every point ran at the header's temperature. It now reads the coefficient from the kit's files,
sets the temperature after `reset` and checks it.

With the true coefficient in the first cut, the tempco bench gave 39.8 (tt), 43.1 (ss) and
35.6 ppm/C (ff) against the 18.0, 21.2 and 15.3 ppm/C recorded before, and VREF fell 1.65 mV
from 0 to 70 C at tt. R2/R1 was retuned with it in place, first to 29/3 (19 ppm/C, 595.6 mV) and
then, with half-length units, to 76/8 units of 14.48 um, with R3 = 37 units to centre VREF. The
tempco bench now gives 18.1 ppm/C at tt on the extracted erdo_bgr.

## An extraction loses the restored coefficient

The restoration scaled each body length inside the schematic subcircuit, so Magic's netlist of
the drawn erdo_bgr, which carries the drawn lengths, lost it. That netlist also simulated 199
resistor bodies against 4 and one point of the tempco bench took 474 s of CPU against 37 s.

Fix: `layout/merge_strips.py` merges each series chain of strips in Magic's netlist into one kit
device of the summed length in the schematic's form, moves the inner nodes' capacitance to the
chain's ends (868 of Magic's 1,026 fF stay) and takes tc_res from the instance, as the schematic
does. The res_bgr row measures R1, R2A, R2B and R3 through the cell: 0.0053% at tt on the merged
netlist, 6.13% on Magic's own. signoff could not at first work out the lengths, because they read
the kit's sheet resistance and the deck's res_temp, so the factor became a subcircuit parameter
with a default of 1, which gives the drawn lengths.

## Icarus runs once in an ngspice process

ivlng, d_cosim's Icarus shim, starts the simulator once a process. A second analysis in the same
deck finds it finished, so the planned AC probe for Cs and Ch and a sweep of temperature or
supply within one deck could not work.

Fix: every deck with the sequencer holds exactly one transient. Cs and Ch are measured with
100 fC charge steps in the last sleep, each taken back 2 us later. tempco and line are command
benches (`tools/vinf_points.py`) that run one ngspice process, with its own PD release, for each
point.

## A meas result shadows a vector of the same name

In the droop deck a `meas` result named like a vector used later replaced it in later
expressions, and a failed analysis could leave an old value in place. The droop deck now gives
every result its own name and copies it into the const plot over a sentinel, so a lost result
stops the run.

## The input pair had no headroom as pfet_01v8

At ss, 0 C and 1.62 V with the input at VEB1 = 0.74 V, a 100 um2 pfet_01v8 pair needs a VSG of
about 1.02 V at 50 nA, which puts its source above VDD. The pair is pfet_01v8_lvt at 400 um2 per
device, which gives the same offset sigma as the planned pfet_01v8 pair (ota_block at ss).

## The bias start-up let go too early

The first bias start-up released its kick before VBN reached its working point. A 70 fF nfet gate
on the one-shot node now holds the kick until the loop carries current.

## The 1 pF load was not 1 pF

An nfet gate at VREF = 0.6 V sits near threshold and loads the hold node with well under its oxide
capacitance. The load is now a pfet with its body and diffusions on VDD, held in inversion, so it
presents its whole 1.00 pF.

## Long runs took many times their planned CPU

The first refresh run took about 25 minutes of CPU. The resistors were 78 res_xhigh_po strips,
and each strip's behavioural body took 19 to 26 us an evaluation, 82% of the load time. Each
resistor is now one kit device as long as its strips in series (the kit's LVS merges series
strips).

`.option bypass=1` halved the MOSFET load time but left VBG jumping by up to 10 mV in steady state,
because devices whose voltages moved less than the tolerance were not re-evaluated inside the
bandgap loop. Bypass is off in every deck.

ngspice cuts trtol to 1 wherever XSPICE devices are present, which nearly doubles the timepoints
of every clock edge. The long decks set `xtrtol=7`, SPICE's usual trtol, which moved VREF by under
1 uV in a 6 ms run and left vref_v unchanged to 1 uV in the whole refresh run at tt.

A whole refresh run (40.03 ms) still took 64 s of CPU at tt, against the 30 s aimed for. Each
clock cycle of a sleep cost about 62 timepoints, 15 from the 1 us step cap and about 16 from each
edge's restart, and solver options (KLU, abstol, chgtol, Gear) moved the CPU by 3% or made it
worse. The refresh run now keeps one regular frame: V-infinity comes from VREF before the first
regular wake and after its share, with the drift of a sleep measured over the first sleep. It
runs 10.67 ms and takes about 23 s of CPU at tt, and against the three-frame deck on the same
netlist it moved vref_v by under 2 uV and wake_us by under 1 ns at tt and ss.

## EN never rose in the whole-macro decks

With PD high from the first instant, the sequencer's asynchronous reset (`posedge pd`) saw no
edge in Icarus, so FIRST and the count stayed unknown and EN stayed low for the whole run, while
the sequencer-only deck passed because its clock toggled with PD high. In silicon the reset is a
level. The cosim wrapper now starts PD low and follows the pin from 1 ns, so a PD that is high
from the start resets the sequencer at 1 ns.

## The bandgap lost its core after the start-up kick

The first start-up pulled VG, x_amp's output, to 0.17 V for a few hundred nanoseconds. Through the
Miller capacitor this dragged x_amp's first stage 0.5 V below VSS, so its output stage stayed off
while x_amp's own bias was still coming up. The mirror then drifted back off and the core settled
in its zero-current state, where VA and VB both sit at VSS and x_amp's offset decides.

Fix: the start-up sources a current into VA from the release, so VA is above VB at any current
below the operating point, and x_amp pulls VG down itself, keeping its Miller loop in hand. When
that current ended once the mirror's copy had charged a one-shot node, the core with the larger
mirror and x_amp below rested at VA = VB = 0.24 V at tt, where the PNPs are off and VA - VB stays
near zero at any current. Sensing VA instead failed too: the injector alone lifted VA past the
threshold while the mirror was still off. The injector now stays on until VB, which only the
mirror's current can raise, passes an nfet's threshold.

## x_amp was too slow to wake the core

x_amp's output moves 1.3 V on every wake, from VDD to the mirror's operating point. With the
shared cell's 3.5 pF Miller capacitor it slewed at 43 mV/us and left the core short of its
operating point 45 us after the release. x_amp is now its own cell, erdo_amp, with 1.35 pF and
an 870 kOhm zero resistor, which slews about 120 mV/us and keeps 62 degrees in the bandgap loop.
That first fix met the settle row at tt by 42.6 us, and the row later missed at ss (see the slow
wake at ss below).

## The wake figure read the charge probes

The refresh deck's charge probes move VREF by 1.5% late in the run, and the first wake figure was
taken to the end of the waveform, so it read 39,952 us. The wake window now ends 1 us before the
first probe.

## VREF dipped 13% after a short power-down at ss

In the first refresh after a 1 us power-down in sleep, SAMP closed at E2 while x_buf still
followed a VBG that had only just started. Cs dumped its charge onto VBUF, x_buf slewed it back
at 43 mV/us (150 nA into its 3.5 pF Miller capacitor), and SHARE closed half a cycle later with
Cs near 0.45 V, pulling the valid Ch to 0.53 V (start bench at ss: dip_pct 13.3). A smaller
Miller capacitor in x_buf then brought it to 0.23%. x_buf is now a one-stage OTA with a 24-unit
tail (below), and the start bench gives 0.0049% at ss.

## A spurious operating point at full supply

The line bench at ss, 0 C found V-infinity at 0.061 V for 1.8 V and 1.98 V, while 1.62 V was
right. The operating point, solved with the supply already up and the core asleep, had put VBG at
-31 kV, where res_xhigh_po's voltage coefficient makes R3 so large that the node stays there
through the whole run. The bench fixture now ramps VDD from 0 V over 5 us with PD following it,
so the operating point is the trivial one and the transient follows the real power-up.

## A kit bin with a negative Pclm

pfet_01v8 at W = 0.42 um and L = 20 um has a negative Pclm in the ss models, which plain ngspice
rejects as fatal. The start-up injector, the one device of that size, is now L = 18 um.

## The wake at ss was slow

The settle row (45 us) missed at ss, 0 C, 1.62 V in two recorded attempts. x_amp's bias took about
7 us to come up after the wake edge, its first stage about 8 us more to reach the output device's
threshold, and its output then slewed VG 1.3 V down to the mirror's working point at about
80 mV/us.

- The faster x_buf of the first cut brought the longest regular-wake settle at ss from 60.9 us
  to 50.9 us (start bench, schematic).
- Holding VG one threshold below VDD in sleep cut it to 42.2 us, but after a 1 us power-down in a
  share the core then failed to start twice in the same run, so the change was not kept.
- Third attempt. The four-device mirror of this issue doubled VG's capacitance to about 11 pF,
  and the settle at ss went to 58.9 us. A pair in weak inversion ties x_amp's slew rate to its
  crossing frequency, so the tail now carries 9 units instead of 3 and the pair's sources are
  degenerated by 440 kOhm each, which keeps the loop's crossing near 100 kHz. The output
  stage's pull-up went from 8 to 16 units, because a VG that overshot below its working point
  recovered at 400 nA into 11 pF and left the core ringing for 40 us at tt. The start bench now
  gives 40.1 us (tt), 41.9 us (ss) and 32.5 us (ff), and at most 44.0 us at the crossings
  (doc/crossings.md), on a 0.25 us grid inside each wake. The 1 us step of the earlier attempts
  read up to 6.6 us late, and halving the grid moves each figure by 0.13 us or less.

## The spread of VREF stayed near 8 mV

The first cut's sigma of 8.1 mV was to come down to 7 mV. With the four-device mirror, the
degenerated x_amp and the one-stage x_buf, CI gives 8.2 mV at tt over 40 samples, and the worst
sample lies 7.0 mV inside the limit. A run that removed one group's mismatch at a time (40
samples at tt, a 150 us wake transient of bias, core and both amplifiers, schematic) put the
terms at about 5.2 mV for the nfets, 4.6 mV for pfet_01v8_lvt, 3.4 mV for the PNPs, 1.9 mV for
the resistors and 1.6 mV for the pfets. Of the nfets' share about 3 mV is x_amp's load, whose
offset the degeneration refers to the input with a larger weight. Doubling that load's area cut
the sigma to 7.4 mV but slowed the settle at ss from 40 to 52 us and cost the loop 3 to 5
degrees, and doubling x_amp's pair cut it to 6.9 mV but cost the loop 11 to 17 degrees and the
start at ss, so neither was kept.

## Two ss samples missed the wake

In the first cut's first refresh SAMP opened at E4 and SHARE fell at E5. Sample 25 of 40 at ss
still had VREF at 0.635 V at E4, Ch kept it and the wake never settled, and sample 31 settled
only after the first regular frame (10,056 us). The sequencer now holds the direct drive to E5
(SAMP opens there) and drops SHARE, EN and FIRST at E6, and the refresh bench's wake_mc row holds
the wake of 40 samples at each corner.

## VREF was 7.5 mV high and spread 8.1 mV

The first cut held 0.6075 V at tt with a sigma of 8.1 mV over 40 samples. The resistors are now
units of 14.48 um in the ratio 8 : 76 : 37, which puts VREF at 0.6003 V at tt, and the mirror's
branches are four devices in series (432 um² each), which brought the mirror's share of the
sigma from 4.7 to 2.0 mV in a run of the pfets' mismatch alone (40 samples, transient to 150 us).

## The stab bench's nodeset found the second solution

At 1.98 V, 0 C, ss a fixed nodeset of VG = 0.5 V led the operating point into the bandgap's
second solution near VBG = 0.2 V. Each core in the stab bench now has nodesets that follow the
working point (VA and VB falling 1.8 mV/C from 0.6916 V at 27 C, VG at VDD - 1.41 V), and the
deck stops unless every VBG lies within 30 mV of 0.600 V and every VBN is up.

## A 1 us power-down left the core off

With the four-device mirror, the first refresh after a 1 us power-down in a share found VBG at
0.02 V for the whole refresh and pulled VREF to 0.04 V (start bench at ss, dip_pct 1272). XMD1,
W = 0.42 um and L = 1 um, could not lift the 11 pF of VG to VDD within the microsecond, so at the
next wake the mirror still conducted, its copy current ended the start-up at once, and the core
drifted off. XMD1 is now W = 2 um and L = 0.5 um, and the start-up senses VB.

## x_buf lost its margin with the real bias

stab and ota_block fed every loop from an ideal 100 nA and x_buf from an ideal 0.6 V. With
erdo_bias and the real bandgap, x_buf's sampling loop kept 42.8 degrees at ff, and the two-stage
x_buf with VBUF alone kept 13 degrees at ff. Its first stage also wound up while the class-A
output slewed 13.2 pF, and VREF peaked 22 to 24% above its held value in every first refresh.
x_buf is now a one-stage OTA, whose output node is its only high-impedance node, so every load it
sees compensates it and nothing inside can wind up. It keeps 55.0 degrees or more at the corners
with VBUF alone (CI) and 56.0 or more at the crossings.

Its tail sets its slew current both ways. 13 units (0.5 uA at ss) let a release just after an
edge with Ch at VDD settle only 110.9 us after that edge at ss, 18 units 103.6 us and 24 units
97.6 us. With 400 um² input devices the end of each slew still overshot, 1.75% above the held
value at ff, because the pair's own capacitance kept driving the output after the input had
crossed. A pair of 200 um² brought that to 0.33%, and 80 mismatch samples gave the same sigma of
VREF with either pair. The tail is now 28 units (1.1 uA at ss), which gives 96.6 us for that
release, a peak of 0.77% at ff (1.19% on the worst of 40 samples) and about 41 nA of average
current at tt.

## A larger x_amp pair cost the bandgap loop its margin

x_amp's pair at 784 um² per device, planned to cut its offset, loads VA and VB with its gate
capacitance, and VB's pole (about 335 kOhm) fell near the loop's crossing. The bandgap loop kept
41 degrees at tt and 39 at ff, and a larger zero resistor did not recover it. The pair stays at
400 um², and the mismatch of VREF is cut in the mirror (four devices in series per branch) and in
the degeneration resistors, which are 1.41 um wide: at 0.69 um they raised the sigma from 6.5 to
7.8 mV (40 samples, transient to 150 us at tt).

## The droop deck started from a transient operating point

With vntol = 1e-10 the droop deck's operating point failed on x_buf's sleeping mirror node at
ss and at two crossings, and ngspice silently started a transient operating point that dropped
the `.ic`. The sleep then started at VREF of about 0.08 V and printed a false shift of 1.35 mV at
ss. vntol is back at its default, which left the figures unchanged to five digits, and the deck
stops unless VREF and VS start within 1 mV of 0.600 V.

## Ch was not at 0 V at the release

`.ic` holds only at t = 0, and the 1 pF load couples the supply ramp into VREF, so the refresh
bench's "Ch at 0 V" was 0.08 to 0.15 V at the release and the wake read 2 to 3 us short. A 1 S
conductance, scaled by a control source that falls with PD, now holds VREF at its level and Cs at
0 V until each release and carries exactly zero current after it.

## A measure keeps seven digits

ngspice's `meas` prints VREF to 0.1 uV, and V-infinity multiplies a frame's step by about 6.5.
The refresh bench's frame values are read from its waveform file instead.

## A strip length off the grid

The erdo_bgr generator centres each strip's body on the 5 nm grid, so a unit of 14.475 um drew as
14.48 um. The unit is 14.48 um, and the merge refuses a length or a strip count that differs from
the schematic's.

## Integer division in a layout script

Tcl's `1 / 2` is 0, which put the ring ties of the L = 1 um devices in erdo_bgr on their source
and drain local interconnect (DRC li.3). The script divides by 2.0.

## A compensation node ran away in a mismatch run

In one of 40 mismatch samples at tt, VBUF jumped to 2.8 V at the first regular wake and stayed
there through the sleeps, so VREF settled at 2.57 V. x_buf's comp node, between the Miller
capacitor and Rz, had run away to -100 kV. res_xhigh_po's body resistance falls with the voltage
across it and turns negative near 2 kV, and a node held only by a capacitor and that body can
follow it there once a Newton step lands far out. Rz in both amplifier cells is now res_high_po,
a plain resistor in the kit's model. The same sample then held 0.6152 V, and the margins stayed at
54 degrees or more (stab at the three corners).

## tempco and line took erdo_sh from its schematic

The command benches listed only erdo_bgr as their cell, and `tools/vinf_points.py` included the
other leaves from `netlist/`, so erdo_sh was simulated as its schematic there while every deck
bench had its extraction. Both benches now list every leaf, and the script stops unless the
configuration's netlist defines each of them.

Comparing the two netlists showed how closely V-infinity is resolved. At ff, with erdo_bgr and
erdo_sh both schematic, the 0 C point read 0.25 mV below the run with erdo_bgr extracted, while
the other seven points agreed within 10 uV. The two-frame fixed point V-infinity = Vn + (Vn -
Vn-1)·k/(1 - k) moves by 1 + k/(1 - k), about 6.5, times any change of the last frame, so the
38 uV by which that one share differed between the runs read as 0.25 mV, and the box tempco at ff
as 20.3 against 14.3 ppm/C. The tempco figures carry numerical spread of that order.


## The sequencer drew about as much as its budget

With all of its flops clocked in every cycle, the first sequencer came to about 10.5 nA at
32.768 kHz from the kit's clock-pin energy alone. A first rework kept two low bits on the clock
and put seven upper bits behind one clock gate, and still drew 9.8 nA (flow power report, tt),
because the wake flops' next-count logic followed the low bits in every cycle. The wake flops now
keep their own short count, which brought it to 6.9 nA, and the low bits became a ripple counter
with the upper bits counting to 41 on the third bit's falling edge, which dropped one gate:
5.04 nA, with only the lowest bit and one clock gate seeing every clk edge.

## The stock clock tree cost more than the counter

TritonCTS put 15 clkbuf_8 on a design of about 20 sinks, building H-trees and delay buffers to
balance the gated and rippled clocks. The clock nets are short and the clock is 32.768 kHz, so
`flow/pre_cts.tcl` tells the tree builder to skip them.

## A recovery miss of -15 us that was not there

PD's input delay, set for its rising-edge flops, was also checked against the falling edge for
the falling-edge copies of the sample and share windows. Those copies are cleared by PD and copy
flops that PD also clears, so a release near a falling edge leaves them low either way. The SDC
says so and sets that path false.

## Hold misses from two corners in one session

With slow and fast loaded together, the rippled clocks' latency mixed the corners (a fast launch
against a slow capture), and the flow's final report showed hold at -0.59 and -1.05 ns. The flow's
repair steps saw no miss and inserted no padding. `flow/timing.tcl` now reads one corner a session,
and the flow bench takes its slack from those reports (0.197 ns at fast, 0.626 ns at slow).

## The sample took the core's whole noise band

The first held-noise estimate gave 467 uV at tt, 428 uV at ss and 502 uV at ff (noise bench,
70 C) against the specification's 200 uV. The core's noise at VBUF is about 1.6 mV rms, four
times the 400 uV that the plan budgeted, flat at about 2.4 uV/rtHz to 50 kHz with a peak near
100 kHz from the bandgap loop, and 94% of it comes from x_amp and erdo_bias. The sample switch
is small and Cs followed VBUF over its whole band. erdo_sh now samples through a 2.4 MOhm
res_xhigh_po filter (R·Cs about 5 us), which a transmission gate on SHARE bypasses in the first
refresh, so the buffer still drives Ch at its own rate there. The held noise came to 157 uV at
tt, 145 uV at ss and 172 uV at ff.

## The filter remembered the core's start at ss

With a 3.4 MOhm filter (7 us) and SAMP closing in the middle of count 0, Cs still followed the
bandgap's start at ss, where VBG peaks at 1.32 V 20 us after the wake and VBUF settles only
after about 35 us. VS ended the sample 6.8 mV above VBUF, the held value moved by the same, and
the wake rows (10 ms, as V-infinity was no longer the first refresh's level) and the settle
(49.2 us) failed at ss. 2.4 and 1.85 MOhm still failed the settle (48.0 and 46.2 us) and the
smaller one lost the noise row at ff. With a 2.4 MOhm filter, SAMP for count 1 alone held at
ss, but the model bench found the held value 4 mV low at ff and 0 C (0.5959 V against 0.5999 V
before the filter). There the core starts, overshoots to 1.6 V, falls back to zero current and
starts again, and VBUF settles only about 58 us after the wake, 3 us before count 1 ended, so Cs
behind the filter could not follow it (a point deck with VBUF and VS saved). A regular SAMP now
closes a whole cycle after EN rises and opens in the middle of count 2, so Cs has about 18 us,
four time constants, after the latest settle. The restart itself is a weakness of the start-up
at fast and cold, which no row judges; it is listed in `signoff/pending`.

## The VBUF clamp kicked Cs just before the share

With the share moved after EN falls, the held value came out 0.5 to 0.9 mV low at every corner
(refresh bench, model bench at ff). At EN's fall the clamp pulled VBUF, and through the filter
the node VBUF_F, from 0.6 V to 0 V, and the wiring between VBUF_F's column and VS's in the drawn
erdo_sh (a few fF) kicked VS down by 1 mV just before Cs shared into Ch (a point deck at ff and
70 C with VBUF, VBUF_F and VS saved). The share now takes the first half of count 3, as EN
falls, and erdo_core's clamp has a second nfet in series, gated by SHARE's inverse, so VBUF
floats at its last level through the share and is clamped only once SHARE opens. The model
bench at ff then agreed within 0.14 mV.

## A minimum bypass slowed the first refresh from VDD

The first bypass pair was of minimum width, and the first refresh from Ch at VDD pulls Ch down
through it, the sample switch and the share switch in series. The wake after a late release took
100.6 us at ss against 96.6 us before the filter. The pair is now four times as wide (97.6 us).

## The model bench took CI over its CPU budget

With the model bench and its planted fault added, a whole CI run took 114 CPU minutes on eight
cores, over the 100 allowed. The held-VREF points of the tempco, line and model benches each ran
a release, the first refresh and two regular frames (20 ms), while the refresh bench reaches the
same fixed point from one regular frame and the sleep before it (10.7 ms). The points now run the
refresh bench's own deck and take its held value (`erdo.heldref.refresh_figures`), so a point
costs about 32 s instead of 48 s and the two benches agree by construction (line at tt, 1.8 V:
0.60047 V, as the refresh bench). The model bench compares at 0 and 70 C, its two dearest points,
instead of 0, 35 and 70 C. A shorter largest time step in the sleeps was tried and dropped: at
4 us it saved a fifth of a refresh run but moved the first-refresh overshoot from 0.14% to
0.29%, and at 0.25 us the overshoot read 0.10%, so the figure carries a numerical spread of that
order at the bench's 1 us.
