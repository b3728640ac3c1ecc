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
     - Lane review run ``finding4`` (two isolated 16-bit reads at delay codes 0 and 255), see
       the results below.
   * - 5
     - A clk125 code register moving the turn-around point past an edge in flight repeats that
       edge and slips the dividers by two bits.
     - serious
     - The code moves by single steps on the bit's strobe/4 while the gate is open; larger
       changes only while it is closed.
     - Delay-line bench ``benches/delay`` (one-code steps at swept phases against a running
       1 GHz strobe, edges counted). The lane run of a retrain burst waits in ``retraining``.
   * - 6
     - The even slicer and the divider both started on the rising edge, so at the slow corner the
       divider's output fell inside the slicer's output transition.
     - serious
     - Each slicer output is retimed on the opposite strobe phase before the 1:2 stage.
     - Slicer and deser4 bench ``benches/rx/overdrive.py`` (10 to 600 mV, both instances, words
       compared bit for bit).
   * - 7
     - With 60 ohm of rppd in a 240 ohm leg, code 0 already gave 228 ohm at the fast corner, so
       the search saturated and the reset codes gave 24 and 36 ohm.
     - serious
     - rppd is at least 55% of each leg beside an always-on MOS and a 7-bit trim; code 0 above
       276 ohm at ff, the top code below 204 ohm at ss, steps of 1.5% or less.
     - ``python3 -m mulstro.zq`` reach run at tt, ss and ff, see the results below. The zq bench
       rows wait in ``bench-zq``.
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
