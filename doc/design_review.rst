Design review
=============

The plan was read before any design work by reviewers who had no part in it, with only the
specification and the plan in hand. Each finding below was shown by a half-period run of the loop
equations or by arithmetic before the plan was changed. A second reading of the plan later added
case 10, the review of the first cut on the schematic added cases 11 to 20, and the review of the
drawn core added cases 21 to 37, and its CI runs added cases 38 and 39. The last column names the
bench, test or recorded run that covers the case in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The first integrator samples the input in both phases, so cell b gains 2(x - d) a period.
       With a half copy into the second integrator the loop has poles on the unit circle and
       diverges at -6 dBFS.
     - fatal
     - Loop written per half period. The second integrator takes a 1/8 copy of b and a 6.25 uA
       DAC level.
     - The ``gain`` bench and its row ``integrator1_gain``: 1 uA of input moves cell b by
       1.995 uA a period at tt (schematic). ``transfer`` prints the peak memory current of each
       integrator. ``make run_minus6dbfs`` runs the whole modulator for two periods of a -6 dBFS
       sine and keeps its bit stream (``doc/notes/recorded_runs.md``), and ``make
       compare_minus6dbfs`` sets the model beside it. ``model_sndr`` runs the half-period model at
       -6 dBFS at every corner, and its planted fault ``crossed_second_dac`` turns the second
       integrator's dac level round, which the row catches (``doc/notes/model.md``).
   * - 2
     - At 30 uA of bias the first integrator's memory device cuts off at the swing the gain of 2
       gives (30 uA a side at 0.5 FS, 42.5 uA at full scale).
     - serious
     - 55 uA a side in the first integrator, 20 uA in the second.
     - ``transfer`` prints the minimum memory current of each integrator. ``settling`` starts
       from a step to the peak state.
   * - 3
     - The pins follow the sampling cell's gate voltage, so the two 1 Mohm source resistors take a
       state-dependent current, 0.45 to 1.07 % FS of gain error.
     - serious
     - A regulated common-gate stage holds each pin at vx.
     - ``transfer`` prints the mean differential pin voltage. The run at 1 Mohm against 1 Gohm
       is recorded in ``doc/notes/integrator1.md``.
   * - 4
     - The memory device and its cascode share one gate-source voltage, and at ff_hot the sum of
       their margins is about 0.11 V, so one of them leaves saturation.
     - serious
     - The regulating amplifier has a PMOS input and holds the memory drain at vx (0.30 to
       0.34 V), the cascode is wide and short.
     - ``make headroom`` runs ``benches/headroom.sp`` on the schematic (device figures, which an
       extracted netlist no longer names) at the three corners at -40, 27 and 85 C and at the five
       crossings. It prints the smallest Vds - Vdsat of every biased device group of the first
       integrator at the peak state: memory devices and cascodes, sense and copy devices, node
       sources and their cascodes, the feedforward mirror, the regulating amplifiers' tails, pairs
       and loads, and the input stages' common gates, pin-bias units and pin amplifiers.
   * - 5
     - Offsets set by an NMOS transconductance grow by 29 % from 27 to -40 C, so a trim at 27 C
       does not hold 50 nA when the untrimmed spread is wide.
     - serious
     - Only steered currents (input stages, DAC, trim) reach the input, so the node sources and
       the feedforward mirror, which are not steered, cancel between the two phases.
     - ``offset_trim`` rows at every corner with 8 samples. The recorded run of the samples at 27
       and -40 C is ``make run_offset_drift`` (``doc/notes/recorded_runs.md``).
   * - 6
     - The locked rows implied about 237 core-minutes, and CI would take 40 to 60 minutes.
     - serious
     - One command bench for the DC rows. The time per period is measured first.
     - ``transfer`` prints seconds per period. The CI wall time is in the README.
   * - 7
     - The DC error had no sign or scale rule, so a clipped loop could pass.
     - serious
     - error_pct is 125 x abs(mean - 0.8 input_fs).
     - ``tests/test_measure.py``: 0.392 at +0.5 FS and its mirror at -0.5 FS both give 1.0, and
       a clipped mean of 0.374 gives 3.25.
   * - 8
     - The second integrator at half the first one's bias cuts off above about 0.72 FS.
     - minor
     - Both inputs of the second integrator scaled down, 20 uA of bias.
     - ``make run_full_scale`` prints each integrator's peak and minimum memory current at
       +-0.9 FS (``doc/notes/recorded_runs.md``).
   * - 9
     - A trim DAC of +-12.5 to +-387.5 nA has no zero code.
     - minor
     - Two's complement code, -400 to +375 nA.
     - ``transfer`` prints the trim code in use. ``trim`` checks code 0 and both ends.
   * - 10
     - Each pin's regulated common-gate stage is a feedback amplifier with the 2 pF source
       capacitance inside its loop. A pin pole near 8 MHz against an amplifier of 50 MHz leaves
       about 23 degrees of margin, and no bench opened this loop.
     - serious
     - The pin amplifier has a 0.5 pF dominant pole and a 1.25 uA tail.
     - ``stability`` opens both input-stage loops with the 1 Mohm and 2 pF source and the steering
       load attached, next to the regulated-cascode loops, and reports the worst margin.
   * - 11
     - Input-referred noise of 6.9 to 8.1 nA rms against 6 nA, with the memory gates, the input
       path and the DAC each over their share.
     - serious
     - The estimate corrected for correlated bias lines, then 8 pF memory capacitors, larger iref
       legs and pin-bias units, and memory cascodes at L=0.35 (``doc/notes/integrator1.md``).
     - The ``noise`` row at every corner and temperature on the extracted first integrator.
   * - 12
     - A comparator offset of 200 to 1000 nA in two samples, with no bound from the second
       integrator's range.
     - serious
     - Latch pair and source units of four times the area, and a limit of 1100 nA from the second
       integrator's headroom (``doc/notes/comparator.md``).
     - The ``comparator_offset`` row with 8 samples at each corner, and ``make run_full_scale``
       with the worst sample's shift on one latch device.
   * - 13
     - Trim steps of 21.6 to 27.0 nA over the corners, with ends of -376 and +352 nA at ff_hot.
     - serious
     - 32 equal PMOS units of 12.5 nA, mirrored from a diode of 100 units that carries one nb
       unit, within 5 % of 25 nA at each corner.
     - The ``trim_step`` row on every step of the extracted trim DAC, and ``trim_step_positive``
       with 8 samples.
   * - 14
     - The phase generator's margin is thin at the fast corner, and no mismatch run was made.
     - minor
     - Rows run under mismatch.
     - ``phase_gap``, ``phase_advance``, ``phase_overlap`` and ``phase_edge`` with 8 samples at each
       corner, and the crossings table.
   * - 15
     - Headroom of 92.6 and 96.8 mV at two crossings against the 100 mV budget.
     - minor
     - Shorter cascodes and longer bias units, 110.4 mV at the worst crossing (``make headroom``,
       schematic).
     - ``make headroom`` and ``make crossings``, tabled in ``doc/notes/crossings.md``.
   * - 16
     - Device probes in ``settling``, ``noise`` and ``transfer`` fail on an extracted netlist and
       void their rows.
     - serious
     - Benches read labelled nets, and replicas of one memory finger for currents.
     - CI runs every row of the first integrator on its extracted netlist.
   * - 17
     - The noise estimate added the two input stages as independent, though their bias line is
       common, and did not name the DAC's bias-line share.
     - serious
     - Both input stages on one bias mirror in the bench, and the pb line's share printed.
     - ``noise`` prints noise_input_band_na from the differential output and noise_dac_line_na.
   * - 18
     - A node source of lower transconductance has no headroom while it shares pb and pc.
     - serious
     - The node sources were left as they are, since halving their transconductance would save
       about a tenth of the held noise, and the memory capacitance was raised in its place.
     - The noise attempts in ``doc/notes/integrator1.md``, with the margins at ss_cold from
       ``make headroom``.
   * - 19
     - The trim DAC's series stacks do not match a unit array in LVS.
     - minor
     - The layout joins the taps of each group as the schematic does.
     - ``lvs`` of ``signoff/trim_dac.toml``, and its fault ``swapped_trim_unit``.
   * - 20
     - The ``stability`` bench opens loops in schematic cells only.
     - minor
     - The drawn loops are judged by their step response.
     - ``settling`` prints overshoot_pct and ring_pct of the extracted cell's output.
   * - 21
     - Settling read on one side of cell a: 84.8 ns on side p against 167.9 ns for the difference (tt,
       schematic), and SETTLE1 taken from the same side.
     - serious
     - Replicas on both gates of cell a, settle_ns judged on their difference, each side printed
       apart; SETTLE1 from the differential figure.
     - The ``settling`` row at every corner and temperature on the extracted cell, in
       ``signoff/elvasi.toml`` and ``signoff/integrator1.toml``, and ``tests/test_settling_post.py``.
   * - 22
     - nn ran 0.23 um from pb for 59 um and pc 0.14 um from np for 287 um (nn-pb 11.2 fF, np-pc 47.1
       fF); without the pb couplings tt settling went from 178.9 to 132.6 ns.
     - serious
     - Shielded met2 tracks and met3 lanes, bias lines between vdda tracks, pb and pc bypassed by MIM
       capacitors at the arrays, equal couplings for the two halves.
     - The ``settling`` row on the extracted cell; the couplings by side in
       ``doc/notes/integrator1.md`` from ``layout/couplings.py``.
   * - 23
     - The W=1 diode switch, sized for 1 pF, rang at ss_cold against 8 pF and about 200 fF on np and
       nn (340.3 ns, 6.9 % ring, extracted).
     - serious
     - Diode switch W=4 with a W=2 dummy in both cells of the first integrator.
     - The ``settling`` row at ss_cold and -40 C, the crossings of ``make crossings``; the offset,
       noise and phase_edge rows in CI.
   * - 24
     - Node-source, feedforward and pin-bias arrays not common-centroid: 3.21, 1.04 and 2.41 um
       between the sides' centroids.
     - serious
     - Orders with one centroid in both axes, dummies at every strip end.
     - ``layout/integrator1.py --centroids``, tabled in ``doc/notes/integrator1.md``; the offset rows
       with 8 samples on the extracted cell.
   * - 25
     - Memory rows ended on p halves; gan and gbn risers about 125 um longer than gap and gbp; one-
       sided drain couplings of 12 to 17 fF onto the gates.
     - minor
     - Each row ends on both halves of one cell, the four plate risers alike, drain tracks shielded.
     - Extracted gate capacitances and couplings by side in ``doc/notes/integrator1.md``.
   * - 26
     - ``layout/integrator1.py`` carried a channel router, a search router and a net tracer.
     - minor
     - A script of this cell's positions; devices.py draws devices only.
     - The script.
   * - 27
     - The comparator bench let p2a fall 4 ns before p2 where the phase generator guarantees 3 ns;
       with 3 ns the decision took 5.37 ns at ss_cold.
     - serious
     - Both comparator benches use the 3 ns advance; the comparator was mended.
     - The ``comparator_decision`` row.
   * - 28
     - The comparator decided in 8.66 ns at ss, 85 C and 1.71 V, its triode tracking source losing
       current when hot.
     - serious
     - Tracking sources from a diode of the comparator's own, fed by one nb unit; the PMOS pair a
       latch half switched on at p2's fall; decision gates pulling down between the two inputs; the
       comparator placed beside the second integrator, with 30 fF of wire on each pin.
     - The ``comparator_decision`` and ``comparator_decision_hot`` rows, the comparator rows of
       ``make crossings``, and ``doc/notes/comparator.md``.
   * - 29
     - The regulating amplifier's tail kept 77 mV of headroom at ss_cold and -40 C, outside the
       headroom bench.
     - minor
     - The headroom bench covers every biased device. The pair is one W=3 finger a tail finger and the
       memory cascodes twice the memory width, which gives the tail 108.7 mV and the pair's feedback
       device 100.1 mV.
     - ``make headroom``, tabled in ``doc/notes/integrator1.md``; the copy cascodes' 58.2 mV in the
       step bench is listed in ``signoff/pending``.
   * - 30
     - The second integrator's wire estimates were 4 to 8 times below the drawn first integrator's
       extraction.
     - minor
     - Every estimate taken from the drawn cell's extraction and said so beside it.
     - The rows that simulate the second integrator's schematic (``transfer``, ``model_sndr``,
       ``supply``).
   * - 31
     - The datasheet lacked the decimator's response (0.67, 2.74 and 11.77 dB at 0.5, 1 and 2 kHz; 2.5
       kHz aliasing to 1.5 kHz at 19.6 dB), and the SNDR figure is sinc3-weighted, 2 dB above the
       flat-band one.
     - serious
     - Response table and plot, latency and both SNDR figures in the datasheet.
     - ``doc/plots.py`` and ``tests/test_plots.py``; the datasheet.
   * - 32
     - Hold slack of 0.20 ns from a zero input delay at the ideal clock edge; ss_n40C_1v60 and the RC
       corners not timed.
     - minor
     - Inputs constrained from the clock's mean arrival and a floor on dout's change, three timing
       corners with the max and min RC rules.
     - The ``flow`` rows and ``doc/notes/flow.md``.
   * - 33
     - The tester accepted out-of-range fill words and wrote a code.
     - minor
     - Every line checked against 25 bits before the fill is dropped; a model offset that is not a
       number refused.
     - ``tests/test_trim.py``.
   * - 34
     - The datasheet's offset-before-trim condition was wrong, and clk-to-dout, the supply maxima and
       the iref and clock ranges were missing.
     - minor
     - Datasheet corrected and completed.
     - ``make dout-timing`` and ``make operating-range``; the datasheet.
   * - 35
     - Copy and sense cascodes at L=0.5 beside memory cascodes at L=0.35.
     - minor
     - Copy and sense cascodes at the memory cascode's density (L=0.35, twice a finger's width).
     - The ``integrator1_gain`` row and the model's copy ratio (``model_copy``).
   * - 36
     - The model's comparator staircase spanned +-75 nA against offsets of hundreds of nA, so
       ``transfer`` under mismatch failed in its characterisation.
     - serious
     - A coarse staircase over +-1250 nA and a fine one around the flip.
     - ``tests/test_model_tools.py``; ``transfer`` with mismatch samples at tt, recorded in
       ``doc/notes/comparator.md``.
   * - 37
     - ``make sim`` failed at once on a fresh clone, since it did not build the extracted netlists.
     - serious
     - ``make sim`` and the one-bench targets build the layouts and their extraction first.
     - ``make sim`` as the first command on a fresh clone (14 min 35 s with other runs sharing the
       cores), stated in the README.
   * - 38
     - With the memory cascodes at twice the memory width, the planted fault that removes the
       regulating amplifiers' capacitors no longer fails the stability row (62.69 deg at worst).
     - minor
     - The capacitors stay; the fault is listed in ``signoff/pending`` as a miss, and a fault that
       removes the pin amplifier's capacitor stands beside it.
     - The faults of ``signoff/elvasi.toml``; ``doc/notes/si_cell.md``.
   * - 39
     - ``transfer`` stepped 0.7 ns across p2's fall with trtol 15, where the latch regenerates in
       about 0.17 ns, and turned up to 28 decisions against cell c's held state; dc_typical read
       3.85 % FS at tt and -0.5 FS.
     - serious
     - The whole-modulator benches keep the default trtol (at most 0.32 ns there); ``transfer``
       counts the decisions against a held state past 4.95 uA and fails on any.
     - ``transfer``'s decisions_against_state in every DC row, ``tests/test_measure.py``,
       ``doc/notes/simulation_time.md``.
