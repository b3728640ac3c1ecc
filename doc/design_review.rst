Design review
=============

The plan of the slice was reviewed before design work by reviewers who had no part in it and were
given only the specification, the locked limits and the plan. They worked by reading and
calculation, and nothing was simulated in the review itself. Each finding below has a failing case,
the fix that went into the plan, and the test or run of this project that covers it. Where the
part is not built yet, the row of ``signoff/pending`` that waits for it is named instead.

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
     - Model bench ``benches/model/model.py``: ``aligner_settle_ui`` over start codes 0 to 255 and
       five skews, ``aligner_lock_spread_steps``, and ``aligner_drift_steps`` with drifts of 0, ±1,
       ±2 and ±3 steps (the drift row is unmet and waits in ``mulstro:spec:aligner_drift``). The
       logic bench runs the RTL aligner on each DQ's strobe/4.
   * - 2
     - A bang-bang lock pulls from one UI either side, so at the fast corner a start above code
       183 walked to code 255 and stayed; a second lock started on the first sat on its own
       unstable point.
     - serious
     - At an end with the vote pointing outward the aligner changes to the other kind of edge;
       the second lock starts a few codes toward the middle; the line spans 2.4 UI at ff.
     - Model bench: the start-code sweep over skews of 0 to 2 UI fails any run that ends at code 0
       or 255 (``aligner_failed_starts``); logic bench: four DQ started at an end with the vote
       pointing out.
   * - 3
     - Across eight DQ with 139 ps of skew, bits landed with different rotations and 1010 cannot
       tell them apart.
     - serious
     - Whole strobe periods are subtracted to the earliest edge that serves the bit; a per-bit
       bit-slip in the RTL 1:8 is trained on PRBS.
     - Logic bench: eight DQ with trace mismatch up to 25 mm at 0.6c from a fixed seed, start
       codes including 0 and 255, then a PRBS read without error on every DQ through
       dfi_rddata.
   * - 4
     - Strobe-clocked gearboxes stranded the last word of a burst, a divider reset from the
       undelayed enable killed edges in the line, and with a static-low preamble the first bits
       had no strobe edge.
     - serious
     - Only slicers, deser4 and aligners run on the strobe; the divider reset passes through its
       own copy of the delay line; one static-low and one toggling preamble cycle and a
       one-cycle postamble.
     - ``benches/review/isolated.py``: two isolated 16-bit reads with the gate closed between
       them, DQ skewed so that the strobe samples mid-bit (schematic). See L7 for the results.
   * - 5
     - A clk125 code register moving the turn-around point past an edge in flight repeats that
       edge and slips the dividers by two bits.
     - serious
     - The code moves by single steps on the bit's strobe/4 while the gate is open; larger
       changes only while it is closed.
     - ``benches/delay/glitch.py`` at tt with the line's real load: 36 cases (the 0x07 to 0x08
       step at 8 phases of a running 1 GHz strobe and seven other steps at 4 phases), 20 edges
       each, no edge cut or repeated (schematic). Not run at ss and ff. The delay bench steps the
       code by one between strobe edges through all 256 codes at ss and ff with no lost edge.
       The lane run of a retrain burst waits in ``retraining``. The drawn-cell bench, with the
       line's own decoder, shows that a step from x7 to x8 sends one to seven edges through early
       before it settles (``doc/notes/delay-boundary-dip.md``); that waits in
       ``review-code-step-dip``.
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
     - The first lane's reach run (schematic): pull-down leg 283 ohm at code 0 at ff and 198 ohm
       at code 127 at ss, pull-up leg 280 and 200 ohm; steps at the landing code 3.5 ohm or less.
       Bench ``zq`` prints both codes and their distance from either end at every corner.
   * - 8
     - The ZQ comparator has no trim, and 25 to 30 mV of offset moves the termination outside 54
       to 66 ohm.
     - minor
     - Each search runs twice with the comparator inputs swapped and the codes are averaged.
     - Rows ``pulldown_ohm_mismatch`` and ``termination_ohm_mismatch`` of bench ``zq``, 8 samples
       at tt.
   * - 9
     - Termination energy, fast-corner range margin, a zero boundary step, the channel velocity
       and the package inductance were inconsistent.
     - minor
     - Figures corrected; the fine range is 0.85 to 0.95 of a coarse cell at every corner.
     - ``benches/delay/delay.py`` prints the sign of every boundary step; the 8-sample row waits in
       ``mulstro:spec:delay_step`` with the drawn cells.

Second review
-------------

A second reading of the plan found six cases in the training logic and the read pipeline. Each
rule below is kept by the logic in ``rtl/`` and checked by the logic bench
(``benches/logic/run.py``, eight DQ around the receiver model, bench ``logic``), whose check
names are given.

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
     - Logic bench check "capture 1 ns" (the true margin of all 64 outputs, worst 1015 ps on the
       model) and every PRBS read through dfi_rddata. The lane recovers bits by the same rule
       (``benches/lane/recovery.py``, with a test in which a swapped pair gives errors).
   * - 2
     - After a retrain burst finds no drift, setting the sampling code to the midpoint of the
       latest two edge codes drops the strobe periods that training subtracted, so reads move by
       two bits.
     - serious
     - Training stores how many lock spacings it subtracted, and every retrain subtracts the same
       number from the new midpoint. Superseded by P1: the kept edges are the two final locks
       around the sampling code, so a retrain subtracts nothing.
     - Logic bench check "retrain without drift" after every retrain burst on the model
       receiver.
   * - 3
     - With untrained slicer offsets and strobe duty-cycle error the two slicers' crossings can lie
       five codes apart, and inside that zone the vote ties, so both locks can settle on the same
       data edge.
     - serious
     - A tied vote is decided by the even slicer's own majority on rising data edges and by the
       odd slicer's on falling data edges (refined by P1), in the RTL and the model alike.
     - Logic bench: DQ2 and DQ5 carry slicer offsets of about ±25 mV; checks "tied votes: locks
       one UI apart" and "sampling code at bit centre".
   * - 4
     - With a DQ trace 25 mm shorter than DQS at the slow corner, the midpoint code cannot lose a
       strobe period without leaving the range, so the first bit of a burst has no strobe edge.
     - serious
     - The sampling code moves by one lock spacing at a time, and training keeps a code at which
       the first and last bits of a short known burst both read correctly.
     - The sequencer's verify step (flag) and the logic bench check "isolated word read".
   * - 5
     - The clk250 capture edge is chosen during gate training at delay code 0, and deskew then
       moves the dividers and deser4 by up to a strobe period, onto that edge.
     - serious
     - The capture edge of each bit is chosen again after each deskew, at its final sampling
       code.
     - Logic bench check "capture 1 ns" after training and after the full deskew that follows a
       discarded retrain, with drift applied.
   * - 6
     - A lock kept near the top of the line at 105 °C runs past code 255 at −40 °C; retraining
       then keeps a false lock 34 codes short and the sampling point moves by up to 240 ps with no
       flag.
     - serious
     - A retrain burst that reaches either end of the line is discarded, sets a flag, and the full
       deskew runs again before further reads.
     - Logic bench check "retrain past an end" (drift walks the lower edge past code 0 over
       successive retrains) and the checks after the deskew that follows.

Review of the first lane
------------------------

The first transistor lane was read as a design review: its netlists, benches, measurement code
and slow-corner waveforms. Each finding was shown by a short bench at the slow corner, by the
project's own test waveforms, by the figures of its runs, or by a clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At ss the line's weak last stage drove both phase buffers and swung 0.13 to 0.92 V; the
       complement phase (an inverter and an always-on pass gate) swung 0.32 to 1.07 V, so the odd
       StrongARM never reset and the even deser4 missed clock edges.
     - serious
     - The line's last stage drives one restoring inverter (``strobe_phases``), and both phases
       are made from that full-swing node, the complement by two inverters and the true phase by
       three, each at fan-out 4 or less, with a weak cross-coupled pair and no pass gate. The
       enable's chain ends in the same inverter (``reset_buffer``). The DQS receiver's first
       inverter was recentred so that the gated strobe's duty cycle is near 50%.
     - Bench ``benches/strobe/strobe.py`` (receiver, gate, line, phases, both slicers and deser4
       as loads, 1 GHz strobe through the DQS channel copy) at codes 0, 128 and 255 at tt, ss and
       ff and at the four crossings (two of them at codes 0 and 255 only): both phases within 0.03
       V of each rail, duty cycle 47.2 to 52.7%, both slicers reset (schematic). The lane at ss.
   * - L2
     - The lane took each deser4 output's load phase from its own transitions, sorted the bits
       by time and allowed ±40 shifts, so a swapped pair of outputs still read without error.
     - serious
     - ``benches/lane/recovery.py`` recovers bits as the logic does: each output in a fixed place
       of the word, read on the clk250 edge at least 1 ns from its change, realigned to its word,
       and the stream shifted only as a whole.
     - ``tests/test_lane.py``: every bit read at four clock phases; swapped pairs (e1/e2, o0/e0,
       o2/o3) give errors; a dead output or a missing clk250 fails. The lane at every corner.
   * - L3
     - The read eye was measured without the sent bits, so a closed eye read open.
     - serious
     - Every sample is classed by the bit sent at the shift the comparison found, about the
       trained reference tap's voltage in the lane and about the DRAM's 0.7 VDDQ reference in
       the write sampler; the opening is taken about the threshold.
     - ``tests/test_lane.py::test_burst_eye_reads_a_closed_eye_as_closed`` (the lane's own
       calling mode: a 50 mV closure reads −0.10 V and zero width) and
       ``tests/test_measure.py``.
   * - L4
     - The DQS pair's termination was counted whole in one DQ, and the bench clocks drove the
       serializer's gates directly, so their charge was never metered.
     - moderate
     - Six supplies metered apart (write clocks and serializer, receiver, DQ driver and
       termination, reference ladder, gate serializer, DQS termination). Bench clocks and words
       enter through the slice's own buffers (``clock_buffer``, ``word_buffer``); the write
       serializer's clocks pass clock gates (``clock_gate``) that stop them while the slice
       reads.
     - The lane prints ``read_energy_pj_per_bit`` (DQ path plus one eighth of the DQS pair),
       ``read_energy_lane_pj_per_bit`` (DQS counted whole) and one figure per supply.
   * - L5
     - The lane's ZQ search compared the replica node with VDDQ/2 exactly and never exercised the
       swap.
     - serious
     - ``zq_comparator`` in transistors (slicer, rppd divider, input swap), searched by
       ``rtl/zq_cal.sv`` in Icarus; the lane takes its ZQ codes from the same run.
     - Bench ``zq`` at tt, ss and ff and over 8 mismatch samples at tt.
   * - L6
     - The lane took about 35 CPU minutes a corner against a 40-minute time-out.
     - serious
     - The deck was profiled (``doc/notes/lane-profile.md``) and shortened to 128 bits each way,
       and the block runs use one session each. The lane now takes its codes from the model's
       block runs and training, so its own strobe probe and delay sweep are gone, and it runs the
       write and read bursts as two decks side by side; the write deck carries the idle
       receiver only as its pad load. The bench's sources set no breakpoints, which cut the
       read deck's time points by 30%. The read deck (about 17 CPU minutes a corner) is still
       above the 15-minute aim, which ``cost-lane`` lists.
     - CPU time of every bench from the CI run, in the README.
   * - L7
     - Of two isolated 16-bit reads, the second had 3 errors at delay codes 0 and 255; the first
       strobe edge of a burst came 65 ps late at ss.
     - serious
     - The errors came from the bench's reader, not the circuit: the odd deser4 keeps the
       previous burst's divider state, so the first strobe edge of a burst writes a preamble bit
       into one slot, which the same burst overwrites later. The old reader took each output's
       timing from its own transitions and so read that slot at the wrong time. The reader now
       reads fixed places at fixed times after strobe4 rises and shifts only the whole stream.
       The 65 ps late first edge at ss was the weak last stage of L1, now 3 to 9 ps.
     - ``benches/review/isolated.py`` (``make review``), schematic: every bit of both reads
       recovered, and both reads landed at the same place in the word, at code 255 at tt, ss and
       ff (DQ skewed so that the preamble's falling edge, delayed by the strobe path, samples the
       first bit) and at code 0 at ss and ff; the run at tt and code 0 was made before the DQS
       receiver was recentred.
   * - L8
     - The fine range was 0.88 to 1.03 of a coarse step at tt, so a boundary step was −2.0 ps,
       and the delay bench loaded the line with one inverter and one pulse.
     - serious
     - Each switched load of the fine stage is the far side of a 0.25 um transmission gate and a
       metal finger; the half cell's dummy is a turning coarse cell; a make-before-break select
       (``delay_select``) fixes a strobe pulse lost on the 7 to 8 step at ss. The decoder's
       transistors are leaf cells (``delay_early``, ``delay_select``, ``delay_turn0`` to
       ``delay_turn14``).
     - ``benches/delay/delay.py`` on a running 1 GHz strobe with single-code steps and the real
       load (schematic): monotonic at every corner and crossing run, boundary steps +6.8 to +13.2
       ps at ss and +2.2 to +10.3 ps at ff, largest step 16.5 ps at ss. The fine-to-coarse ratio
       is 0.87 to 0.93 at ss but 0.78 to 0.95 at ff and up to 0.954 at tt, and one mismatch seed
       gave a boundary step of −0.04 ps at ss and −0.25 ps at ff; both wait in
       ``mulstro:spec:delay_step`` with the layout. Three more sizings of the turn gate were
       run by hand (``doc/notes/delay-fine-share.md``); none met the window over the whole line
       at every corner, so the cells stay as they are and ``review-delay-ratio`` in
       ``signoff/pending`` keeps the best figures. Drawn and extracted, the coarse cell's wiring
       makes its step 45% longer and the fine stage covers only 0.43 to 0.49 of it; a fine stage
       of two loaded halves restores 0.84 to 0.99 but delays the strobe past the preamble at ss
       (``doc/notes/delay-fine-drawn.md``, ``doc/notes/lane-first-bit-drawn.md``), so the slice
       keeps the schematics and ``layout`` stays open.
   * - L9
     - With the logic's enables, ``drive_en`` fell as the last write byte loaded, losing its
       zeros at every corner.
     - serious
     - Both enables rise with the first word and hold one clk125 cycle past the last.
     - Lane write rows; the logic bench's write burst check.

Minor findings, each with its state:

- Sizes without reasons: the slicer's and predriver's sizes now carry reasons in their
  schematics, and the phase inverters are replaced by ``strobe_phases``, whose sizes carry
  reasons.
- The slicer's qb now carries a dummy load of 12 fF in the receiver, the strobe bench and the
  reference bench's threshold deck, near the middle of the deser4 input's 6.5 to 18.6 fF on q
  (an ac run at tt with its slot gates off and with one on).
- The energy window started at the DRAM's launch; it now starts at the pad (the channel's delay
  is added).
- The slicer and deser4 figures at ss come from ideal clocks in ``benches/rx/overdrive.py``, as
  its row above says; the strobe bench now drives both with the real strobe path.
- The channel's ESD figure now comes from an ac run of the kit's two clamp diodes at VDDQ/2 and
  1 GHz (52, 54 and 49 fF at tt, ss and ff), and the controller pad keeps the rest of its 200 fF.
- This document no longer says that engineers reviewed the plan or that cases were worked by
  hand.
- The transistors that sat in SPICE levels are leaf cells now (``clock_inverter`` and
  ``word_buffer`` in the serializer, the strobe phases and buffers in the receiver, the delay
  line's decoder cells).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A sampling code set by the midpoint of two locks less twice their spacing multiplied each
       lock's dither; ties decided by the even slicer on both edges left the duty-cycle error to
       the odd slicer.
     - serious
     - Final locks around the predicted code, a lock is the mean of its dither over 16 votes,
       ties split between the slicers by edge kind. Each final lock settles on one slicer's
       crossing, so the midpoint kept half of the data's rise-fall skew at the middle tap (up to
       2.2 codes at ff). Both final edges are now locked again with the ties handed to the other
       slicer, and the sampling code is the mean of the four locks; the kept edges stay the
       first pair, and a retrain applies the stored difference between the pairs
       (``doc/notes/model-p1-centre.md``).
     - Model bench: ``aligner_centre_error_steps`` at every corner (0.13, 0.33 and 0.61 steps at
       tt, ss and ff in the runs of that note, from 1.13, 0.67 and 2.39). Logic bench: "sampling
       code at bit centre" and "retrain without drift".
   * - P2
     - A kept edge at 253 at ff reached 255 after a +3-step drift.
     - serious
     - Final edges at least 16 codes from either end.
     - Model bench: ``aligner_drift_steps`` from kept edges at 16 and 239. Logic bench: "kept
       edges 16 from ends".
   * - P3
     - The CPU budget came to about 203 CPU minutes without faults.
     - serious
     - One ngspice session per block, short benches for the faults, the lane's codes from the
       model's block runs, and the write and read bursts as two decks.
     - CPU time of every bench from the CI run, in the README: 110.5 CPU minutes, with the
       lane's read deck and block runs still above their aim, which ``cost-lane`` in
       ``signoff/pending`` lists.
   * - P4
     - Stepping every second word after the first reversal slowed the rest of training past
       8,192 UI.
     - serious
     - The reversal state clears at the start of every lock and at each change of edge kind.
     - Model bench ``aligner_settle_ui`` over start codes 0 to 255 and five skews at every
       corner; logic bench "reversal state cleared" and "first deskew within 8192 UI".
   * - P5
     - With a strobe one edge early, no rotation of one word gives zero errors.
     - serious
     - The bit-slip moves the word boundary by 1 to 16 bits over the previous and the current
       word, so a word that fills the current word is read from it; the lane shifts the stream
       as a whole.
     - Logic bench: eight DQ with strobe insertions from 250 to 750 ps, every PRBS read without
       error after the bit-slip; ``tests/test_lane.py::test_recover_shifts_the_stream_as_a_whole``.

Review of the drawn cells and the training logic
------------------------------------------------

The slice with its first drawn delay cells was read as a design review: netlists, layout scripts,
benches, the RTL and the model, with short runs at the slow corner and a trial of the logic
through the stock OpenROAD flow. Where a row's fix is not complete, it names the rows of
``signoff/pending`` that wait for it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the read data inverted, the lane at ss read bit 0 wrong at code 52: the strobe reached
       the slicers 1.68 ns after the pads, and the single toggling preamble cycle served the
       first bit only up to about 1.17 ns. The PRBS7 began with the idle value, so the met row
       hid the loss.
     - serious
     - The DRAM model sends the four-cycle read preamble, which raises the bound to 2.17 ns; the
       gate search probes a one-word read and the read control's window follows the burst; the
       read data are the complement of the PRBS7 and begin unlike the idle line
       (``doc/notes/lane-first-bit-preamble.md``).
     - ``lane`` at tt, ss and ff in sign-off (``prbs_*`` rows); ``tests/test_lane.py``:
       ``test_recover_counts_a_lost_first_bit``, ``test_read_data_begin_unlike_the_idle_line``,
       ``test_dram_sends_the_four_cycle_preamble``; the isolated-read run (``make review``).
   * - R2
     - The strobe path's delay at code 0 was 1,177 ps at ss with the drawn cells extracted, the
       fine stage's output carried the 5 fF wire that belongs after the restoring buffer, and the
       byte's distribution to eight lines was not built.
     - serious
     - A distribution buffer (``strobe_distribution``) loaded by the wire and the seven other
       lines' first cells, on the strobe and the gate enable alike; the wire moved after the
       restoring buffer; a faster restoring buffer and a one-stage true phase; the kept-edge
       margin is 8 codes in the RTL, the model and the logic bench
       (``doc/notes/strobe-path-budget.md``).
     - The strobe bench prints the delay at code 0, its split by block and the delay at code 8
       against the 1.42 ns bound at tt, ss and ff (``make blocks``, and on the extracted cells
       with ``--extracted delay_coarse delay_fine``); ``tests/test_strobe.py``. With the drawn
       cells extracted it gave 1,141 ps at code 0 at ss.
   * - R3
     - The drawn coarse cell stepped 134 to 144 ps at ss extracted, with contacted stack mid nodes
       and a third of its delay in wiring, so the drawn fine stage covered only 0.43 to 0.49 of a
       step.
     - serious
     - The coarse cell is painted with bare stack mid nodes, inverters for the forward pair and
       fingers 2.5 times as wide (``doc/notes/layout-delay-coarse.md``); the fine stage's loads
       are drawn MOS gates sized to the boundary-step window of Q5.
     - ``drawn_step`` at tt, ss and ff in ``signoff/delay_cells.toml``; the boundary steps of the
       ``delay`` bench at ss and ff with 8 samples.
   * - R4
     - The whole-line stepped sweep cost 931 CPU s a run at ss against 40 s a sample.
     - serious
     - The bench ``delay`` composes every code's delay from one transient at the sample's
       mismatch (``doc/notes/delay-composed-accuracy.md``).
     - ``delay_step`` and ``delay_range`` at ss and ff in sign-off; ``make delay-compare``
       against the stepped sweep; ``tests/test_delay.py``. The composed bench still reads some
       double-cell boundaries at ss several picoseconds above the stepped sweep (ss sample 6
       from 31 to 32: 26.76 ps composed, 22.86 ps stepped). The bench's step is the mean of the
       rising and falling edge, and the rising edge alone steps 26.4 ps at ss without mismatch,
       so ``mulstro:spec:delay_step`` stays in ``signoff/pending``.
   * - R5
     - The retrain drift row judged the moved edge against the mean of the slicers' crossings,
       not against a full lock, and a 64-UI burst gave only three 16-bit votes.
     - serious
     - A retrain votes on every 8-bit strobe/4 word from the third edge on, skips a word
       captured at a code it has left, drops the first pair of the word a step reaches, judges
       the last word after the burst and moves only its own kept edge, in the RTL and the model.
       The drift bench places the data so that a full lock sits at the kept code and judges
       every burst against a full lock on the moved data, over 16 seeds that each start the
       burst at their own place in the neighbours' PRBS (``doc/notes/model-retrain-rules.md``).
     - ``aligner_drift`` at tt, ss and ff with the count of bursts over one step (met at tt and
       ss, open at ff in ``signoff/pending``); the logic bench's retrain cases;
       ``tests/test_model_retrain.py``.
   * - R6
     - The aligner's count, vote, code and sum miss the 4 ns strobe/4 period by about 3 ns in a
       trial of the stock flow.
     - serious
     - The early count accumulates as each deser4 output is captured, and the vote and the code
       step half a strobe/4 period after a word's last capture (2-bit counts, a 4-bit add, a
       5-bit compare and the code's ±1 select). The lock's sum, vote count and estimate are
       registered one edge later, outside the loop (``doc/notes/logic-yosys-loops.md``).
       The vote for every count of the second half and code±1 are worked out on the edge that
       takes the first half, so the half-cycle path is the second half's four samples through a
       select (``mulstro_aligner_step``, ``doc/notes/logic-aligner-loop-timing.md``).
     - Logic bench (every lock and retrain case, unchanged by the select); ``make
       aligner-timing`` (one aligner at the slow corner: −3.96 ns before, −0.90 ns after, not yet
       closed). The loop's timing after routing waits for the flow rows and ``bench-flow`` in
       ``signoff/pending``.
   * - R7
     - No reset synchroniser, clk125 and clk250 trees built apart, the capture-pick path
       undeclared, all eight deser4 outputs taken on one strobe/4 edge, 79,000 cells.
     - serious
     - A reset synchroniser for clk125 and for clk250 (``mulstro_reset_sync``); the aligners'
       resets release while every strobe/4 is stopped. The deser4 outputs o0, e0, o1 and e1 are
       captured on the rising strobe/4 edge and o2, e2, o3 and e3 on the falling edge, each the
       edge farther from its change, in the lane's order of change
       (``doc/notes/logic-deser4-order.md``). The README lists every crossing with how it is
       made. The sequencer walks its per-DQ arithmetic one DQ a cycle and the reference searches
       share one set of counters (``doc/notes/flow-size.md``).
     - Logic bench; the crossing table in the README. The flow's timing of the crossings waits
       for the flow rows in ``signoff/pending``.
   * - R8
     - On inverted read data at ss the model's eye error grew from 3.8 to 14.1%, and the
       statistical eye drops the tails of bits older than 8 UI.
     - serious
     - The model's eye left out the first and last two bits, and the complement begins with a
       lone 0 after the idle line, its highest zero. The model's eye now folds every bit, the
       edge runs last 40 ns so that rise and fall settle within 0.5 mV, the neighbours lead the
       read by the bits the lane sends, every edge's symmetric tail is carried over the whole
       memory, and the bathtub states a bounded supply-induced jitter of ±33.6 ps
       (``doc/notes/model-polarity.md``, ``doc/notes/model-supply-jitter.md``).
     - ``model_eye_height`` and ``model_eye_width`` at tt, ss and ff on the lane's complemented
       read data; ``make lane-polarity`` (both polarities at ss, results in the README);
       ``tests/test_model.py``: ``test_tails_that_do_not_cancel_move_both_levels``,
       ``test_model_eye_counts_the_first_bit_after_the_idle_line``,
       ``test_supply_jitter_narrows_the_bathtub_by_its_peak``.
   * - R9
     - The lane's read deck found no operating point on a channel other than the default, and
       the trace length and package inductance were not options.
     - moderate
     - ``--trace-mm`` and ``--package-nh`` on the lane and model commands; ``.options
       rshunt=1e12`` in every lane deck, which moved the eyes by 2 µV at tt
       (``doc/notes/lane-other-channels.md``).
     - ``make channels`` (45 mm and 90 mm at tt, results in the README);
       ``tests/test_channel.py``.
   * - R10
     - A step across a coarse boundary let up to seven strobe edges through up to 212 ps early
       at ss, because the fine code bits bypassed the decoder's slow select path.
     - moderate
     - A settling window (``delay_settle``, ``delay_hold``) holds the fine code at 7 and the
       half cell passing until the turn selects have moved (``doc/notes/delay-boundary-dip.md``,
       ``doc/notes/delay-settle-window.md``).
     - The code-step run (``benches/delay/glitch.py``) and the ``drawn`` bench flag any edge
       faster than the faster of a step's two codes; ``tests/test_glitch.py``,
       ``tests/test_drawn.py``; ``make glitch-turn`` runs every turn-point step both ways. On the
       whole line at ss a turn-point step still loses one narrowed strobe pulse or lets an edge
       through early, because the fine stage at code 7 needs a pulse of about 450 ps at ss and
       the settling window closes while the last turned edge is still in the fine stage; this
       stays open as ``review-code-step-dip`` in ``signoff/pending``.

Review of the changed plan, third turn
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - A retrain that moves both kept edges by its drift never updates the lock spacing, so the
       sampling code swings by 2.5 codes at ff after a 6% change of step size.
     - serious
     - A retrain moves only its own kept edge, and the sampling code is the midpoint of the two
       kept edges.
     - The logic bench's line slowing 6% over ten bursts and the model's case
       (``aligner_spacing_change_steps``, ``tests/test_model_retrain.py``). On the present
       typical parameters both end just over one step (1.5 codes and 1.22 steps at tt), so the
       cases are listed misses and ``review-retrain-loop`` stays in ``signoff/pending``
       (``doc/notes/logic-retrain-code-size.md``).
   * - Q2
     - A code written while strobe/4 is stopped is lost, and loading it on the first strobe/4
       edge jumps the code with edges in the line.
     - serious
     - The line's code comes through a multiplexer: the clk125 preset while the gate is closed,
       and the aligner's register from its first strobe/4 edge, switched when both are equal.
     - Logic bench: a retrain whose kept code lies 16 codes or more from the sampling code, with
       its first word at the kept code ("retrain starts at the kept code").
   * - Q3
     - With each output captured on its farther strobe/4 edge and a vote one cycle later, a
       64-UI burst judges only three words.
     - serious
     - The early count accumulates as each output is captured and the code steps on the rising
       strobe/4 edge after a word's last capture, so a 64-UI burst judges four words; the model
       copies this latency.
     - ``aligner_drift`` with the count of bursts over one step; the logic bench's retrain
       cases.
   * - Q4
     - The CPU budget's rows, its total and the measured slice disagreed.
     - serious
     - One table per bench with runs and measured CPU time, from the CI run.
     - The README's CPU table.
   * - Q5
     - The fine range cannot stay within 0.85 to 0.95 of the coarse step at every corner.
     - serious
     - The window is every boundary step between 1 and 22 ps at every corner and mismatch
       sample; the coarse cell was redrawn first; the fine stage's loads stay on its middle node.
     - Boundary steps of the ``delay`` bench at ss and ff with 8 samples; ``drawn_step`` at tt,
       ss and ff.
