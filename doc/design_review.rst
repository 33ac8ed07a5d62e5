Design review
=============

The plan was read before any design work by reviewers who had no part in it, with only the
specification and the plan in hand. Each finding below was shown by a half-period run of the loop
equations or by arithmetic before the plan was changed. A second reading of the plan later added
the case at the end of the table. The last column names the bench, test or recorded run that
covers the case in this project.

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
       integrator. The -6 dBFS whole-modulator run is not built yet and is listed in
       ``signoff/pending``.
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
     - ``settling`` prints the smallest Vds - Vdsat of the memory devices, their cascodes, the
       node sources and the input stage at the peak state, at every corner and temperature.
   * - 5
     - Offsets set by an NMOS transconductance grow by 29 % from 27 to -40 C, so a trim at 27 C
       does not hold 50 nA when the untrimmed spread is wide.
     - serious
     - Only steered currents (input stages, DAC, trim) reach the input, so the node sources and
       the feedforward mirror, which are not steered, cancel between the two phases.
     - ``offset_trim`` rows at every corner with 8 samples. The recorded run of the samples at 27
       and -40 C is not made yet and is listed in ``signoff/pending``.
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
     - The full-scale runs are not built yet and are listed in ``signoff/pending``.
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
