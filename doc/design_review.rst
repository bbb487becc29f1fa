Design review
=============

The plan was reviewed by reading, and every finding was worked as a failing case before the
first circuit was drawn (cases 1 to 13). The changed plan after the first cut was read again
(cases 14 to 18), and the first cut itself was reviewed as built, from its netlists, decks and
waveforms (cases 19 to 31). The sample filter and the sequencer's later timing were reviewed in
the same way once the held-noise bench had measured the core (cases 32 to 34). The table gives each case, its severity, what was changed and the
test or run that covers it. Where a test is not built yet, the row says so and the item stands
in ``signoff/pending``. Figures named "CI" come from the CI run of the commit that
``README.md`` names.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The pair's offset was counted with pfet_01v8's matching, but the pair needs
       pfet_01v8_lvt, whose coefficient is nearly twice as large. At a gain of 5.9 to VREF the
       worst of 40 samples leaves the ±30 mV window.
     - Mismatch counted from the kit's coefficients. x_amp's pair is pfet_01v8_lvt, because
       pfet_01v8 has no headroom at ss, 0 C, 1.62 V, so each device is 400 um². The mirror runs
       in strong inversion.
     - ``vref_mc`` row (40 samples at three corners) in every CI run; ``ota_block`` prints
       x_buf's offset estimate.
   * - 2
     - high
     - A class-A output slewing 13.2 pF at ss could end the first refresh short, and EN and
       SAMP falling together let the VBUF clamp race the opening switch.
     - EN rises at the release; SAMP closes at E2, SHARE half a cycle later, SAMP opens at E5,
       and SHARE, EN and FIRST fall at E6. VBUF is clamped only while EN is low. x_buf is a
       one-stage OTA whose tail current slews both ways.
     - ``wake`` and ``wake_mc`` rows (refresh bench, release 1 us before E1); ``logic_bench``
       checks the edge order cycle by cycle.
   * - 3
     - high
     - Closing the switches at the release would hand a valid Ch to a buffer that is not yet
       biased.
     - The switches close only after the core has run for at least one whole cycle (E2 and
       later).
     - ``start`` bench, with 1 us and 100 us power-downs in sleep and mid-share; the
       ``pd_dip`` row holds the move of VREF to 1%.
   * - 4
     - high
     - ngspice's default gmin puts 0.8 pA into VREF at 70 C, four times the leakage budget, and
       inflates the held shift and the line figure.
     - Every deck that holds charge sets gmin to 1e-15.
     - ``droop`` bench prints the droop's change between gmin 1e-15 and 1e-16; ``shift`` and
       ``line`` rows.
   * - 5
     - high
     - A refresh from Ch at 0 V shows only part of the steady held shift after three frames,
       so the benches and the model would disagree.
     - Benches report V∞ with k from Cs and Ch measured in the same deck. Each temperature or
       supply point has its own PD release.
     - Unit tests of the formula (``tests/test_heldref.py``); refresh, tempco and line benches.
       The model's comparison waits for the model.
   * - 6
     - high
     - Junction leakage rises some 4000 times over 0 to 70 C, so the held shift tilts the
       tempco by more than the budget carried.
     - Leakage into the hold node budgeted at 100 fA, and the term carried in the tempco
       budget.
     - ``tempco`` row at ff and the ``droop`` bench, both on the extracted erdo_sh.
   * - 7
     - medium
     - ngspice drops res_xhigh_po's temperature coefficient, which hides a tilt of VREF that
       the kit's model gives (the first cut's VREF fell 1.65 mV from 0 to 70 C at tt once the
       coefficient was restored as the kit gives it).
     - Every cell with res_xhigh_po scales its body lengths by the kit's coefficient at the
       simulated temperature (``netlist/erdo_tc.spice``).
     - ``res_tc`` row (erdo_bias's resistor against the kit's files, 0.0015% at tt) and
       ``res_bgr`` row (erdo_bgr's four resistors through its extraction). The model's second
       VREF(T) waits for the model.
   * - 8
     - medium
     - Wider resistor strips for matching would overflow erdo_bgr's area.
     - 0.69 um strips, erdo_bgr budgeted at 15,000 um².
     - ``vref_mc`` row; the area row of ``signoff/erdo_bgr.toml`` (13,518 um²).
   * - 9
     - high
     - With PD low at power-up no flop is reset, EN, SAMP and SHARE stay unknown, and FIRST can
       come up clear.
     - PD is the macro's reset and must be high while VDD ramps.
     - ``start`` bench ramps VDD with PD high; ``logic_reset`` row. The datasheet statement
       waits for the datasheet.
   * - 10
     - low
     - A plain 9-bit counter would draw about 14 nA that the current row, with the sequencer in
       d_cosim, never sees.
     - The sequencer is budgeted at 10 nA and its flow power is reported beside the current
       row.
     - Not built: the flow and its power report are in the pending list.
   * - 11
     - low
     - kT/C on 11.2 pF at 343 K is 20.6 uV, not 19 uV.
     - Corrected in the noise budget.
     - Not built: the ``noise`` row is in the pending list.
   * - 12
     - high
     - After a 1 us power-down with Ch at 0.600 V, SAMP and SHARE closing together at E2 would
       share an undriven Cs into Ch and pull VREF down by up to 15%, and no row read VREF there.
     - SHARE closes on the falling edge after E2, so the buffer drives Cs for half a cycle
       first. The start bench prints the largest move of VREF through each short power-down.
     - ``start`` bench and the ``pd_dip`` row. The planted fault ``share_at_sample`` closes
       SHARE at E2 and ``logic_bench`` must catch it.
   * - 13
     - high
     - x_amp and x_buf were one cell, and a clamp to VSS on its output would pull the mirror
       gates low in sleep and fight erdo_bgr's own pull-up.
     - Both amplifier cells leave their output floating while EN is low. erdo_bgr pulls VG to
       VDD in sleep, and the VBUF clamp sits in erdo_core. x_amp is its own cell, erdo_amp.
     - ``power`` bench (sleep current); ``start`` bench: every wake finds the bandgap off and
       starts it.
   * - 14
     - high
     - A drawn erdo_bgr is extracted as one resistor body a strip, which makes a refresh run
       several times as long, and the extraction loses the restored coefficient.
     - The extracted netlist that the rows simulate is the project's own: Magic's, with each
       series chain merged into one kit device, capacitance kept and the coefficient restored
       from the instance (``layout/merge_strips.py``).
     - ``res_bgr`` row in ``signoff/erdo.toml`` and ``signoff/erdo_bgr.toml``; the planted
       fault ``bgr_merge_drops_tc`` must fail it; refresh CPU in ``doc/failures.md``.
   * - 15
     - medium
     - A release inside the flops' recovery time before an edge leaves that edge uncounted, so
       the first refresh slips a cycle while the core has started at the release.
     - The wake is held to that timeline: from a release just after an edge, VREF within 1%
       100 us after that edge (E1 + 69.5 us). x_buf slews 1.1 uA at ss.
     - ``wake_late`` row (Ch at 0 V) and ``wake_late_high`` row (Ch at VDD), three corners.
   * - 16
     - medium
     - With the real bias the first cut's x_buf lost 21 degrees from tt to ff.
     - Every loop is biased by erdo_bias and x_buf follows the real bandgap; x_buf is a
       one-stage OTA, checked on Cs, on Cs with Ch and the load, and on VBUF alone.
     - ``pm_bgr`` and ``pm_buf`` rows; ``doc/crossings.md`` for the crossings.
   * - 17
     - low
     - The first cut's worst sample sat 3.2 mV inside the limit, and recentred would sit
       7.7 mV inside, short of the 10 mV aimed at.
     - VREF centred by the resistor counts, the mirror's branches four devices in series.
     - ``vref_mc`` row; sigma and worst sample in the README's results.
   * - 18
     - low
     - The plan measured k by an AC probe in the refresh deck, which cannot run a second
       analysis after d_cosim.
     - The plan states the 100 fC charge steps that the benches use.
     - Refresh bench.
   * - 19
     - high
     - The decks restored tc1 = -2.47e-3 per K, not the kit's -1.47e-3, and ``res_tc`` agreed
       because it checked the decks against a formula in the same deck. With the true
       coefficient the first cut's tempco was 39.8 ppm/C at tt.
     - The kit's coefficient, with its corner term; ``res_tc`` reads the kit's files; R1:R2:R3
       retuned to 8:76:37 units.
     - ``res_tc`` and ``tempco`` rows; before and after in ``doc/failures.md``.
   * - 20
     - high
     - The restoration lived in the schematic subcircuit and an extracted netlist lost it.
     - The coefficient enters every resistor cell as its tc_res parameter, and the merged
       extraction keeps it.
     - ``res_bgr`` row through the drawn cell (6.1% on Magic's own netlist).
   * - 21
     - high
     - stab biased every loop from an ideal 100 nA and fed x_buf an ideal 0.6 V; with
       erdo_bias x_buf kept 42.8 degrees at ff. A nodeset led the operating point into the
       bandgap's second solution at ss, 0 C, 1.98 V.
     - Four cores in the stab bench, each with erdo_bias and the real bandgap, nodesets that
       follow the working point, and a check of VBG and VBN at the operating point.
     - ``pm_bgr`` and ``pm_buf`` rows at three corners; ``make crossings``.
   * - 22
     - high
     - VREF peaked 22 to 24% above its held value in every first refresh, because x_buf's
       first stage wound up while its class-A output slewed 13 pF.
     - x_buf is a one-stage OTA with a 200 um² pair, and nothing inside it can wind up.
     - ``overshoot`` and ``overshoot_mc`` rows (Ch at 0 V, 40 samples a corner) and
       ``overshoot_high`` (Ch at VDD), each at most 2%.
   * - 23
     - high
     - Two of 40 ss samples missed the wake, and the bench's Ch at 0 V was 0.08 to 0.15 V at
       the release.
     - Direct drive to E5, EN down at E6; the bench holds Ch at its level until the release.
     - ``wake_mc`` row (40 samples a corner) and ``wake_high`` (Ch at VDD, each against its own
       run's held value).
   * - 24
     - medium
     - VREF was 7.5 mV high at tt and its sigma 8.1 mV.
     - Resistor counts for 0.6006 V at tt; mirror branches of four devices; x_amp's
       degeneration resistors 1.41 um wide. The sigma stays at 8.2 mV, because a larger x_amp
       pair or load costs margin, start-up or settling (``doc/failures.md``).
     - ``vref_tt`` and ``vref_mc`` rows. The 10 mV aimed at inside the limit is not reached
       (7.0 mV at ff) and stands in ``signoff/pending``.
   * - 25
     - medium
     - The droop deck's operating point failed at the cold crossings, and ngspice silently
       started from a transient operating point, which gave false figures.
     - vntol at its default, and the deck stops unless VREF and VS start within 1 mV of
       0.600 V.
     - ``droop`` bench at the corners and at the crossings (``doc/crossings.md``).
   * - 26
     - medium
     - The settle row missed at ss (50.9 us), and the 1 us step read it up to 6.6 us late.
     - Third attempt: x_amp's tail tripled behind degenerated sources, a 16-unit pull-up, a
       740 kOhm zero resistor and a start-up that senses VB. Settle is read on a 0.25 us grid.
     - ``settle`` row at three corners; crossings in ``doc/crossings.md``.
   * - 27
     - low
     - ``ota_block`` and ``sh_block`` had no row, and ``sh_block`` could not run.
     - Both run from a row: ``buf_headroom`` (x_buf's input range above 0.630 V with the real
       bias) and ``injection`` (switch charge under 0.5 fC).
     - ``buf_headroom`` and ``injection`` rows; ``injection`` also in ``signoff/erdo_sh.toml``
       on the extracted cell.
   * - 28
     - medium
     - A refresh run took 64 s of CPU and CI 157 CPU minutes.
     - The refresh run keeps one regular frame and measures the sleep's drift (10.67 ms); the
       drawn bandgap is simulated as its merged extraction.
     - Refresh CPU and the whole CI's CPU in the README.
   * - 29
     - medium
     - A release just after an edge has the timeline of an edge lost to the recovery time, and
       no bench released there.
     - The refresh bench releases a second time 5 ns after an edge.
     - ``wake_late`` and ``wake_late_high`` rows at three corners.
   * - 30
     - low
     - Regular wakes closed SAMP on the edge that raised EN, so the VBUF clamp met a closed
       sample switch for a few hundred picoseconds.
     - SAMP closes on the falling edge of count 0, half a cycle after EN rises.
     - ``logic_bench`` against the reference model; ``seq_cosim`` deck (``make cosim-smoke``).
   * - 31
     - low
     - Records disagreed with the design (x_buf's capacitor, old figures in
       ``doc/failures.md``), results named no commit, and a few tool paths had no tests.
     - Records rewritten; results name their commit; tests for ``tools/vinf_points.py``,
       ``tools/seqbench.py``, the resistor post script and the failure paths of the held-VREF
       figures.
     - ``make test`` (unit tests).
   * - 32
     - high
     - The held noise came to 467 uV at tt against 200 uV. The core's noise at VBUF is 1.6 mV
       rms, not the 400 uV budgeted, and the sample took all of its band.
     - erdo_sh samples through a 2.4 MOhm filter (R·Cs about 5 us). A transmission gate on
       SHARE bypasses it in the first refresh, when SHARE closes with SAMP still closed.
     - ``noise`` row at three corners (the bench multiplies VBUF's density by the measured
       response of the extracted sample network).
   * - 33
     - high
     - With the filter, a regular SAMP from the middle of count 0 kept a trace of the bandgap's
       start at ss (VBG peaks at 1.32 V 20 us after the wake): VS ended the sample 6.8 mV high
       and the settle took 49.2 us.
     - A regular SAMP closes a whole cycle after EN rises and opens in the middle of count 2,
       and SHARE takes the first half of count 3 as EN falls, with the VBUF clamp held off until
       SHARE opens, so VBUF cannot kick Cs through the wiring before it shares. This replaces
       the half-cycle delay of case 30. A first try with SAMP for count 1 alone left the held
       value 4 mV low at ff and 0 C, where the core restarts once and settles only about 58 us
       after the wake.
     - ``wake``, ``wake_late``, ``wake_high`` and ``settle`` rows at three corners;
       ``logic_bench`` against the reference model; ``make cosim-smoke``.
   * - 34
     - medium
     - Every flop of the sequencer was clocked in every cycle, about 10.5 nA from the clock
       pins alone, against a budget of 10 nA.
     - Ripple low bits, upper bits clocked once in eight cycles and the wake flops behind the
       kit's clock gate: 5.0 nA from the flow's power report.
     - ``seq_current`` row and the ``total_current_na`` goal; ``logic_bench_gl`` and
       ``logic_reset_gl`` on the routed netlist.
