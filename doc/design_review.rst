Design review
=============

The plan of the slice was reviewed before design work by engineers who had no part in it, with
the specification, the locked limits and the plan in hand. Each finding below has a failing case,
the fix that went into the plan, and the test or run that covers it. Where the part is not built
yet, the row of ``signoff/pending`` that waits for it is named instead.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The aligner's vote was taken on clk125 after the read pipeline, so a step showed about five
       words later; the loop hunted by 4.5 to 6 steps and the 64-UI retrain preamble ended before
       the first vote returned.
     - serious
     - Vote and delay-code register run on each bit's strobe/4 from the deser4 words; a step on
       every word while votes agree, on every second word after the first reversal.
     - Pending: ``mulstro:spec:aligner_settle``, ``mulstro:spec:aligner_drift`` and the rows
       ``logic``, ``model`` and ``bench-model``.
   * - 2
     - A bang-bang lock pulls from one UI either side, so at the fast corner a start above code
       183 walked to code 255 and stayed; a second lock started on the first sat on its own
       unstable point.
     - serious
     - At an end with the vote pointing outward the aligner changes to the other kind of edge;
       the second lock starts a few codes toward the middle; the line spans 2.4 UI at ff.
     - Pending: the start-code sweep over skews of 0 to 2 UI in ``bench-model``.
   * - 3
     - Across eight DQ with 139 ps of skew, bits landed with different rotations and 1010 cannot
       tell them apart.
     - serious
     - Whole strobe periods are subtracted to the earliest edge that serves the bit; a per-bit
       bit-slip in the RTL 1:8 is trained on PRBS.
     - Pending: ``bench-logic`` (eight DQ, skews up to 25 mm at 0.6c, then a PRBS read).
   * - 4
     - Strobe-clocked gearboxes stranded the last word of a burst, a divider reset from the
       undelayed enable killed edges in the line, and with a static-low preamble the first bits
       had no strobe edge.
     - serious
     - Only slicers, deser4 and aligners run on the strobe; the divider reset passes through its
       own copy of the delay line; one static-low and one toggling preamble cycle and a
       one-cycle postamble.
     - ``python3 -m mulstro.review`` at tt: two isolated 16-bit reads with the gate closed
       between them, DQ skewed so that the strobe samples mid-bit (schematic). At code 0 and at
       code 255 the first read was recovered whole and the second read had 3 errors in 16 bits,
       a listed miss that waits in ``review-isolated-reads``.
   * - 5
     - A clk125 code register moving the turn-around point past an edge in flight repeats that
       edge and slips the dividers by two bits.
     - serious
     - The code moves by single steps on the bit's strobe/4 while the gate is open; larger
       changes only while it is closed.
     - ``benches/delay/glitch.py`` at tt: steps 0x07/0x08, 0x0F/0x10, 0x7F/0x80 and 0x30/0x31 in
       both directions at 16 phases of a running 1 GHz strobe, 128 cases of 20 edges, every edge
       counted at 20, 50 and 80% of VDD (schematic). Not run at ss and ff. The lane run of a
       retrain burst waits in ``retraining``.
   * - 6
     - The even slicer and the divider both started on the rising edge, so at the slow corner the
       divider's output fell inside the slicer's output transition.
     - serious
     - Each slicer output is retimed on the opposite strobe phase before the 1:2 stage.
     - ``benches/rx/overdrive.py``: slicer and deser4 in both instances, PRBS7 at 10, 30, 100,
       300 and 600 mV of overdrive at tt and 10 and 600 mV at ss and ff, 136 bits compared an
       instance and run, no error (schematic, behavioural divider in that bench only).
   * - 7
     - With 60 ohm of rppd in a 240 ohm leg, code 0 already gave 228 ohm at the fast corner, so
       the search saturated and the reset codes gave 24 and 36 ohm.
     - serious
     - rppd is at least 55% of each leg beside an always-on MOS and a 7-bit trim; code 0 above
       276 ohm at ff, the top code below 204 ohm at ss, steps of 1.5% or less.
     - ``python3 -m mulstro.zq`` reach run (schematic): pull-down leg 283 ohm at code 0 at ff and
       198 ohm at code 127 at ss, pull-up leg 280 and 200 ohm; steps at the landing code 3.5 ohm
       or less. The zq bench rows wait in ``bench-zq``.
   * - 8
     - The ZQ comparator has no trim, and 25 to 30 mV of offset moves the termination outside 54
       to 66 ohm.
     - minor
     - Each search runs twice with the comparator inputs swapped and the codes are averaged.
     - Pending: ``mulstro:spec:pulldown_ohm_mismatch``, ``mulstro:spec:termination_ohm_mismatch``.
   * - 9
     - Termination energy, fast-corner range margin, a zero boundary step, the channel velocity
       and the package inductance were inconsistent.
     - minor
     - Figures corrected; the fine range is 0.85 to 0.95 of a coarse cell at every corner.
     - Pending: ``mulstro:spec:delay_step`` (8 mismatch samples at ss and ff, with the sign of
       every boundary step).

Second review
-------------

A second reading of the plan found six cases in the training logic and the read pipeline. Each
was worked by hand; none of the parts it concerns is built yet, so each rule below is written
here for the logic and the model to keep, and the case waits in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Rule for the logic
     - Test or run
   * - 1
     - Each deser4 output changes half a strobe cycle after its own decision, so the four
       outputs of one slicer change 1 ns apart and all eight hold one word for only 0.5 ns in 4
       ns. Both clk250 edges have the same phase to these changes, so one bit a word is always
       sampled while it changes.
     - serious
     - The RTL 1:8 chooses the clk250 edge for each deser4 output on its own, at least 1 ns from
       that output's change, and realigns the outputs before the bit-slip. The lane bench
       already samples each output at its own phase.
     - Pending: ``review2-capture-edge``.
   * - 2
     - After a retrain burst finds no drift, setting the sampling code to the midpoint of the
       latest two edge codes drops the strobe periods that training subtracted, so reads move by
       two bits.
     - serious
     - Training stores how many lock spacings it subtracted, and every retrain subtracts the same
       number from the new midpoint.
     - Pending: ``review2-retrain-period``.
   * - 3
     - With untrained slicer offsets and strobe duty-cycle error the two slicers' crossings can lie
       five codes apart, and inside that zone the vote ties, so both locks can settle on the same
       data edge.
     - serious
     - A tied vote is decided by the even slicer's own majority, for both kinds of edge, in the
       RTL and the model alike.
     - Pending: ``review2-tied-vote``.
   * - 4
     - With a DQ trace 25 mm shorter than DQS at the slow corner, the midpoint code cannot lose a
       strobe period without leaving the range, so the first bit of a burst has no strobe edge.
     - serious
     - The sampling code moves by one lock spacing at a time, and training keeps a code at which
       the first and last bits of a short known burst both read correctly.
     - Pending: ``review2-first-bit``.
   * - 5
     - The clk250 capture edge is chosen during gate training at delay code 0, and deskew then
       moves the dividers and deser4 by up to a strobe period, onto that edge.
     - serious
     - The capture edge of each bit is chosen again after each deskew, at its final sampling
       code.
     - Pending: ``review2-capture-after-deskew``.
   * - 6
     - A lock kept near the top of the line at 105 °C runs past code 255 at −40 °C; retraining
       then keeps a false lock 34 codes short and the sampling point moves by up to 240 ps with no
       flag.
     - serious
     - A retrain burst that reaches either end of the line is discarded, sets a flag, and the full
       deskew runs again before further reads.
     - Pending: ``review2-end-of-line``.
