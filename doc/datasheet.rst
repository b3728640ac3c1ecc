Mulstro DQ slice datasheet
==========================

Mulstro is one DQ data slice of a DDR-style DRAM interface. It runs at 2 Gb/s per pin in IHP
SG13G2 1.2 V CMOS and is specified at 1.2 V ±5% and −40 to 105 °C. The unit interval (UI) is
500 ps, the strobe runs at 1 GHz and the logic works on a 16-bit word at 125 MHz. The transistor
slice is one DQ with its share of the byte's DQS pair, and the logic serves a byte of eight DQ.

The driver is a segmented pseudo-open-drain pull-down. Its PMOS pull-up legs also serve as the
on-die termination, so one calibrated leg type sets 60 Ω whether the slice drives or terminates.
The receiver compares DQ with one rppd reference ladder that gives each of the two half-rate
StrongARM slicers its own 6-bit tap. Reference training therefore cancels each slicer's own
offset, and there is no separate offset DAC. The strobe reaches the slicers through a
differential DQS receiver, a gate opened by a register-timed enable, a per-bit delay line of 32
coarse cells and a 3-bit fine stage, and a restoring buffer that makes both strobe phases. The
logic calibrates the driver against a 240 Ω resistor, trains the gate, the delay and the
reference taps, frames the read words and retrains the delay from the kept edges between reads.

Block diagram
-------------

::

    write  dfi_wrdata[16] -> logic 16:8 -> word_buffer -> 8:1 latch-mux tree -> predriver -> 6 pd_leg (40 ohm) ---+
           bench clocks -> clock_buffer -> clock_gate (stops while reading)  4 pu_leg (60 ohm) --+-- DQ pad == channel == DRAM
    read   DQ pad -> slicer_even (vref tap A) -> deser4 -> logic 1:8, 8:16 -> dfi_rddata[16]
                 -> slicer_odd  (vref tap B) -> deser4 -^
           DQS_t/DQS_c pads (4 pu_leg each) -> dqs_rx -> dqs_gate -> strobe_distribution -> delay_line
                 -> strobe_phases -> strobe, strobe_b
           gate enable -> strobe_distribution -> second chain of the delay-line pair -> reset_buffer
                 -> divider -> clk500, clk250 -> strobe4
           ZQ pad (240 ohm) -> pu/pd replica legs -> zq_comparator (slicer, divider, swap) -> zq_cal

The even slicer decides on the rising edge of the true strobe phase and the odd slicer on the
rising edge of the complement. Each slicer feeds a transistor 1:4 (deser4) clocked from the
divided strobe, and the logic completes the 1:8 on clk250 and the 8:16 on clk125. The gate enable
passes through its own copy of the delay line, so the divider's reset follows the strobe edges
that are still in the line.

Pins and ports
--------------

Analog pins
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Kind
     - Function
   * - DQ
     - I/O pad
     - Data. Six ``pd_leg`` of 240 Ω each pull down with 40 Ω together, and four ``pu_leg``
       give 60 Ω to VDDQ as the high side of a write and as the termination of a read, each
       V/I at a pad voltage of VDDQ/2 (the pull-down's impedance rises with the pad voltage,
       see Results). The kit's ESD diodes and a 15 fF wire to both slicers load it.
   * - DQS_t, DQS_c
     - input pads
     - Read strobe pair, edge-aligned with the data. Each pad carries four ``pu_leg`` as its
       termination and feeds ``dqs_rx``.
   * - ZQ
     - pad
     - Calibration pin. Connect 240 Ω from ZQ to VSS. The pull-up replica leg and the
       comparator sit on this pin.
   * - VDD
     - supply, 1.2 V
     - Core supply of the serializers, clocks, receiver, delay line and DQS receiver.
   * - VDDQ
     - supply, 1.2 V
     - I/O supply of the driver legs, the termination and the reference ladder.
   * - VSS
     - ground
     - Common to both supplies.
   * - clk250_in, clk500_in, clk1g_in
     - clock inputs
     - Write and gate serializer clocks. Each enters through the slice's own ``clock_buffer``
       on VDD, so its gate charge is counted in the slice's supply.
   * - write_en_in
     - logic input
     - Runs the write serializer's clocks through ``clock_gate``. Hold it low while the slice
       reads, so that the write clocks stop.

The test benches split VDD and VDDQ into the metered supplies listed under Stretch rows. Both
supplies are 1.2 V nominal, 1.14 V at the slow corner and 1.26 V at the fast corner.

Nets between the transistors and the logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 10 38 30

   * - Transistor net
     - Width
     - Block
     - Logic port
   * - d7..d0
     - 8
     - write serializer (8:4 on 250 MHz, 4:2 on 500 MHz, 2:1 on 1 GHz)
     - tx_data_o, bit 0 first
   * - g7..g0
     - 8
     - gate serializer, a copy of the write serializer that keeps its clocks during reads
     - gate_pattern_o
   * - drive_en, odt_en
     - 1, 1
     - driver
     - drive_en_o, odt_en_o
   * - pu6..pu0, pd6..pd0
     - 7, 7
     - driver legs, DQS termination legs and ZQ replica legs
     - pu_code_o, pd_code_o
   * - va5..va0, vb5..vb0
     - 6, 6
     - reference selectors of the even (A) and odd (B) slicer
     - vref_code_a_o, vref_code_b_o
   * - c7..c0
     - 8
     - delay-line pair (c7..c3 coarse, c2..c0 fine)
     - delay_code_o
   * - e3..e0, o3..o0
     - 4, 4
     - even and odd deser4 outputs
     - rx_even_i, rx_odd_i
   * - strobe4
     - 1
     - divider, strobe/4
     - strobe4_i
   * - select_pd, swap, above
     - 1 each
     - ZQ comparator
     - zq_select_pd_o, zq_swap_o, zq_above_i

The driver's ``odt_en`` enables the pull-up legs both as termination and as the high side of a
write. A write asserts ``drive_en`` and ``odt_en``, and a read asserts ``odt_en`` alone. The ZQ
comparator is clocked by a 125 MHz calibration clock (``cal_clk``).

Logic ports
~~~~~~~~~~~

The logic is ``mulstro_logic`` in ``rtl/``. Ports marked "per DQ" are packed arrays of eight.

.. list-table::
   :header-rows: 1
   :widths: 30 8 16 20 26

   * - Port
     - Dir
     - Width
     - Clock
     - Function
   * - clk125_i, clk250_i
     - in
     - 1, 1
     -
     - logic clocks from one source, clk125 edges on clk250 rising edges
   * - rst_ni
     - in
     - 1
     - asynchronous
     - reset, active low
   * - dfi_wrdata, dfi_wrdata_en
     - in
     - 16 per DQ, 1
     - clk125
     - write word and its enable, one word a cycle
   * - dfi_rddata_en
     - in
     - 1
     - clk125
     - read request, one cycle for each 16-bit word
   * - dfi_rddata, dfi_rddata_valid
     - out
     - 16 per DQ, 1
     - clk125
     - read word and its valid
   * - tx_data_o
     - out
     - 8 per DQ
     - clk250
     - to the write serializer, bit 0 first
   * - rx_even_i, rx_odd_i
     - in
     - 4 and 4 per DQ
     - that DQ's strobe/4
     - from the two deser4
   * - strobe4_i
     - in
     - 1 per DQ
     -
     - that DQ's strobe/4, the clock of its aligner
   * - delay_code_o
     - out
     - 8 per DQ
     - aligner, or clk125 preset while the gate is closed
     - delay-line code
   * - vref_code_a_o, vref_code_b_o
     - out
     - 6 and 6 per DQ
     - clk125
     - reference taps
   * - pu_code_o, pd_code_o, drive_en_o, odt_en_o
     - out
     - 7, 7, 1, 1
     - clk125
     - driver settings
   * - gate_pattern_o
     - out
     - 8
     - clk250
     - gate enable, one bit a UI, to the gate serializer
   * - zq_above_i
     - in
     - 1
     - asynchronous
     - ZQ comparator decision, taken through a two-flop synchroniser
   * - zq_swap_o, zq_select_pd_o
     - out
     - 1, 1
     - clk125
     - comparator input swap, pull-down search select
   * - train_read_o, train_pattern_o, train_words_o
     - out
     - 1, 2, 8
     - clk125
     - training read request to the controller (see Training)
   * - apb_psel_i, apb_penable_i, apb_pwrite_i, apb_paddr_i, apb_pwdata_i
     - in
     - 1, 1, 1, 8, 16
     - clk125
     - register port
   * - apb_prdata_o, apb_pready_o, apb_pslverr_o
     - out
     - 16, 1, 1
     - clk125
     - register port, no wait states, no error response

The data ports are named after DFI, with no claim of compliance.

Clocks and reset
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Clock
     - Source
     - Users
   * - clk125
     - bench, with clk250
     - logic core, registers, 8:16 and the DFI ports
   * - clk250
     - bench, aligned to clk1g
     - 16:8, serializers' first stage, 1:8
   * - clk500, clk1g
     - bench
     - serializers' second and third stages
   * - strobe, strobe/2, strobe/4
     - DQS after each DQ's delay line
     - slicers, deser4, that DQ's aligner

The bench sources have 50 ps edges and 50 Ω source impedance. clk125 and clk250 are timed as
synchronous clocks with balanced trees. The eight strobe/4 domains are asynchronous to them, and
every crossing is a register written or read only while that DQ's strobe is stopped. The README
lists every crossing with its constraint.

``rst_ni`` asserts at once and is released through a two-flop synchroniser on clk125 and on
clk250. The aligners take the clk125 reset without a synchroniser of their own, because a
synchroniser on strobe/4 would swallow the first edges of a burst. Release ``rst_ni`` only while
no read is in flight, so that every strobe/4 is stopped.

Register map
------------

Every register is 16 bits wide at its own 8-bit address on the APB port. The port answers with
no wait state and never signals an error. Addresses that the table does not list read as 0, and
writes to them or to read-only registers are ignored. Write a command only while STATUS[0]
(busy) is clear, because the sequencer acts on commands and on writes to GATE and CODE only
while it is idle. CONTROL[4] and CONTROL[5] act at any time.

.. list-table::
   :header-rows: 1
   :widths: 10 14 8 10 58

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - CONTROL
     - W, [4] R/W
     - 0x0000
     - [0] full training, [1] ZQ only, [2] full deskew, [3] retrain, [4] PRBS write data,
       [5] clear PRBS counters. Bits 0 to 3 and 5 are commands that act once when written as 1.
       Bit 4 is held and reads back.
   * - 0x01
     - STATUS
     - R
     - 0x0000
     - [0] busy, [1] trained, [2] ZQ flag, [3] gate flag, [4] deskew flag, [5] reference
       flag, [6] bit-slip flag, [7] verify flag, [8] retrain discarded, [9] every vote of the
       last retrain agreed, [10] ZQ done, [15:11] sequencer state
   * - 0x02
     - ZQ
     - R
     - 0x4040
     - [6:0] pull-up code, [14:8] pull-down code
   * - 0x03
     - GATE
     - R/W
     - 0x0020
     - [5:0] gate delay in UI
   * - 0x04
     - DESKEW_FLAGS
     - R
     - 0x0000
     - [7:0] lock time-out per DQ, [15:8] edge out of range per DQ
   * - 0x05
     - VREF_FLAGS
     - R
     - 0x0000
     - bit 2i reference search failed on the even slicer of DQ i, bit 2i+1 on the odd slicer
   * - 0x06
     - RETRAIN
     - R
     - 0x0000
     - [7:0] DQ whose last retrain reached an end of the line, [8] edge of the next retrain
       (0 for edge A, 1 for edge B)
   * - 0x07
     - LATENCY
     - R
     - 0x0008
     - [4:0] read latency of the byte in clk125 cycles
   * - 0x10+i
     - CODE
     - R/W
     - 0x0000
     - [7:0] delay code of DQ i. A write sets the start code of the next full training or
       deskew.
   * - 0x18+i
     - EDGE_A
     - R
     - 0x0000
     - [8:0] kept edge A of DQ i in half codes, [9] edge kind (1 for a falling data edge)
   * - 0x20+i
     - EDGE_B
     - R
     - 0x0000
     - [8:0] kept edge B of DQ i in half codes, [9] edge kind
   * - 0x28+i
     - VREF
     - R
     - 0x2020
     - [5:0] tap A (even slicer), [13:8] tap B (odd slicer) of DQ i
   * - 0x30+i
     - CAPTURE
     - R
     - 0x00FF
     - [7:0] clk250 edge for each deser4 output of DQ i in the order o0, e0, o1, e1, o2, e2,
       o3, e3 (1 for the rising edge), [10:8] phase bin of output o0's change
   * - 0x38+i
     - READ
     - R
     - 0x0000
     - [3:0] bit-slip of DQ i (1 to 16 bits, 16 read as 0), [5:4] word delay, [12:8] this
       DQ's own latency in clk125 cycles
   * - 0x40+i
     - PRBS_ERRORS
     - R
     - 0x0000
     - read checker's PRBS7 error count of DQ i, saturating at 0xFFFF

A full training or a ZQ-only command clears the flags. A deskew or a retrain adds to them and
clears none, so read STATUS before you start the next command. STATUS[1] is set at the end of
every training and every deskew, whatever the flags say.

STATUS[15:11] holds the sequencer's state:

.. list-table::
   :header-rows: 1
   :widths: 10 30 10 50

   * - State
     - Meaning
     - State
     - Meaning
   * - 0
     - idle
     - 12
     - bit-slip check
   * - 1
     - ZQ calibration
     - 13
     - verify burst
   * - 2
     - gate probe
     - 14
     - verify check
   * - 3
     - gate check
     - 15
     - reference search start
   * - 4
     - lock set-up
     - 16
     - reference burst
   * - 5
     - lock burst
     - 17
     - reference check
   * - 6
     - lock check
     - 18
     - retrain set-up
   * - 7
     - prediction
     - 19
     - retrain burst
   * - 8
     - final pair moved from an end
     - 20
     - retrain check
   * - 9
     - capture burst
     - 21
     - waiting for any burst to end
   * - 10
     - capture edge pick
     - 22
     - sampling code set
   * - 11
     - bit-slip burst
     -
     -

Most of a burst is spent waiting for it to end (state 21), so read the state together with busy
and the command you gave.

Operating modes
---------------

The slice reads and writes once it is trained. Train it after reset with CONTROL[0] and wait
until busy clears (see Training). The controller then writes with ``dfi_wrdata_en``, reads with
``dfi_rddata_en``, and starts a retrain burst with CONTROL[3] between reads.

The figures in this section come from the CI run that the README names (``.ci/run`` on a clean
clone), read from each bench's output, unless a row names another run. "Schematic" means the
xschem cells with the two drawn delay cells extracted from their layout (capacitance only).

Write
~~~~~

.. list-table:: Write sequence
   :header-rows: 1
   :widths: 50 50

   * - Controller
     - Slice
   * - Raise ``write_en_in`` so that the write serializer's clocks run.
     -
   * - Assert ``dfi_wrdata_en`` with one 16-bit word per DQ on ``dfi_wrdata`` in each clk125
       cycle of the burst.
     - Registers each word and asserts ``drive_en_o`` and ``odt_en_o`` with the first. Sends the
       low byte, then the high byte, on ``tx_data_o`` in the next two clk250 cycles, bit 0 first.
   * -
     - The serializer sends each byte's first bit 3.5 to 3.9 UI after its clk250 edge and its
       last bit 7 UI later (the lane's write deck at ff, tt and ss in the CI run, schematic). The
       driver pulls DQ down for 0 and drives it up through the pull-up legs for 1.
   * - Drop ``dfi_wrdata_en`` after the last word.
     - Holds ``drive_en_o`` and ``odt_en_o`` for one more clk125 cycle, so that the serializer
       sends the last byte with the driver enabled, and then drops both, unless a read window
       holds ``odt_en_o``. In the lane ``drive_en`` falls 3.2 to 4.0 UI after the DRAM samples
       the last bit.

With CONTROL[4] set, the write path sends PRBS7 words (x\ :sup:`7` + x\ :sup:`6` + 1 from the
all-ones seed, bit 0 first) in place of ``dfi_wrdata`` on every DQ. The generator restarts from
the seed when you set the bit and moves one word for each cycle of ``dfi_wrdata_en``.

The DRAM terminates the line with 60 Ω to VDDQ and samples at the centre of the eye at its pad,
against its own reference at 0.7 VDDQ. The lane's write burst is the logic's own: eight PRBS7
words (128 bits) with CONTROL[4] set, whose ``tx_data_o``, ``drive_en_o`` and ``odt_en_o``
from Icarus drive the serializer and the driver.

.. list-table:: Write figures
   :header-rows: 1
   :widths: 40 12 12 12 10 14

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - PRBS7 write burst, bits compared / errors
     - 128 / 0
     - 128 / 0
     - 128 / 0
     - ≥127 / 0
     - schematic, ``lane``
   * - Bit rate (Gb/s)
     - 2.000
     - 2.000
     - 2.000
     - ≥2
     - schematic, ``lane``
   * - Write eye at the DRAM pad, height (mV) / width (UI)
     - 379 / 0.76
     - 340 / 0.70
     - 416 / 0.80
     -
     - schematic, ``lane``

The bit rate row covers the read burst too. The driver's impedances after calibration are
under Results.

Read
~~~~

.. list-table:: Read sequence
   :header-rows: 1
   :widths: 50 50

   * - Controller
     - Slice
   * - Drop ``write_en_in``. Issue the DRAM read and assert ``dfi_rddata_en`` for one clk125
       cycle for each 16-bit word, with the same command-to-data timing that training used.
     - Opens the read window and starts the gate pattern. Asserts ``odt_en_o`` from the next
       clk125 cycle, so the pull-up legs terminate DQ.
   * - The DRAM sends DQS edge-aligned with the data, after a four-cycle preamble (two cycles
       static low, then two toggling cycles), and ends with a one-cycle toggling postamble: DQS
       makes one more full cycle (a rising and a falling edge) after the last data edge.
     - Opens the gate GATE UI after the first UI of the gate pattern, inside the static part of
       the preamble, and keeps it open for 16n + 7 UI for n words.
   * -
     - The strobe passes the gate, the delay line at the trained sampling code and the phase
       stages. The slicers decide at the two strobe phases against their own taps, and each
       deser4 completes a 4-bit word half a strobe cycle after its last decision.
   * -
     - The 1:8 takes each deser4 output on its trained clk250 edge, at least 1 ns from its
       change, and realigns the outputs. The 8:16, the bit-slip and the word delay line up the
       byte.
   * - Take ``dfi_rddata`` in each cycle in which ``dfi_rddata_valid`` is set.
     - Asserts ``dfi_rddata_valid`` LATENCY + 1 clk125 cycles after the edge that samples the
       first ``dfi_rddata_en``, for one cycle per word. The PRBS checker adds the errors of
       every valid word to PRBS_ERRORS.
   * -
     - Closes the read window 11 clk125 cycles after ``dfi_rddata_en`` falls, and drops
       ``odt_en_o`` one cycle later.

The PRBS_ERRORS count is meaningful only when the DRAM sends PRBS7 from the all-ones seed. Clear
it with CONTROL[5] before such a read.

The slice needs the four-cycle preamble. The strobe path delays every edge by more than one UI,
so the first bit of a read is taken on a preamble edge. With two toggling cycles the earliest
edge through the gate leaves the pads 2 ns before the first data edge, and the largest strobe
delay from the pads to the slicer clock that still reaches the first bit's centre is about
2.17 ns. With one toggling cycle that bound falls to about 1.17 ns, which the strobe path
exceeds at ss, and the first bit of a read is lost (``doc/notes/lane-first-bit-preamble.md``).

Gate training also needs the toggling postamble. A one-word gate probe passes only when each DQ
counts three falling strobe/4 edges, which take eleven rising DQS edges: two in the preamble,
eight with the data and one in the postamble. With a static postamble, which DRAMs commonly
offer, a probe counts two, no gate delay passes, the gate search ends at 0 with the gate flag
set, and training fails.

.. list-table:: Read timing
   :header-rows: 1
   :widths: 45 55

   * - Item
     - Value
   * - Burst length
     - any whole number of 16-bit words, one clk125 cycle of ``dfi_rddata_en`` each (the test
       bench reads 8 words, 128 bits)
   * - Preamble, postamble
     - 4 strobe cycles (2 static low, 2 toggling), 1 toggling strobe cycle after the last data
       edge (gate training fails with a static postamble)
   * - Gate delay
     - 0 to 63 UI (GATE), found by training
   * - Gate window
     - 16n + 7 UI for n words (135 UI for 8 words, the lane's slots 9 to 144)
   * - ``dfi_rddata_valid``
     - LATENCY + 1 clk125 cycles after the edge that samples the first ``dfi_rddata_en``
   * - Strobe delay, pads to slicer clock, that still reaches the first bit
     - about 2.17 ns
   * - Sampling delay kept by training
     - 0.25 to 0.75 ns above the delay at code 8
   * - Termination
     - from the clk125 cycle after the read starts until 12 cycles after ``dfi_rddata_en``
       falls

.. list-table:: Read figures
   :header-rows: 1
   :widths: 40 12 12 12 10 14

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - PRBS7 read burst (complemented), bits compared / errors
     - 128 / 0
     - 128 / 0
     - 128 / 0
     - ≥127 / 0
     - schematic, ``lane``
   * - Read eye at the slicer input, height (mV)
     - 404
     - 381
     - 431
     - ≥180 at ss
     - schematic, ``lane``
   * - Read eye at the slicer input, width (UI)
     - 0.90
     - 0.90
     - 0.90
     - ≥0.55 at ss
     - schematic, ``lane``
   * - Model's read eye for the same bits and tap, height (mV) / width (UI)
     - 412 / 0.91
     - 388 / 0.90
     - 438 / 0.91
     -
     - model, ``lane``
   * - Model against lane, eye height / width error (%)
     - 2.0 / 1.0
     - 1.9 / 0.6
     - 1.8 / 1.1
     - ≤20 / ≤20
     - model and schematic, ``lane``
   * - Strobe delay from the pads to the slicer clock at the trained code (ns)
     - 1.19
     - 1.69
     - 1.19
     - about 2.17
     - schematic, ``lane``
   * - Read latency, pad to 16-bit word (ns)
     - 29.59
     - 29.79
     - 29.49
     - ≤40
     - schematic delays and RTL cycles, ``model``

The read energy and the timing margin are stretch rows, listed under Stretch rows.

The model's eye folds every bit of the burst and its edge responses run for 40 ns, so its error
against the lane is 1.8 to 2.0% in height at every corner. It was 5.4 to 11.4% in the CI run of
fd1f827 (design review, R8).

The lane reads the complement of the PRBS7 (seed 0x35), so the burst begins with 0 where DQ idles
high and a first bit that no strobe edge reaches counts as an error. ngspice's devices are silent
in transient and the bench adds no noise or jitter, so zero errors in 128 bits says only that the
eye is open at the sampling point. It proves no low error rate. The lane's delay codes were 41,
41 and 91 at tt, ss and ff, its reference taps 34 and 34 and its gate slots 9 to 144 at every
corner, as the training on the model left them.

The strobe path's delay by block, with both drawn cells extracted, comes from the strobe bench
(``benches/strobe/strobe.py --codes 0 8 --extracted delay_coarse delay_fine``) run by hand on
commit fd1f827 at each corner:

.. list-table:: Strobe path at code 0 (ps), extracted delay cells
   :header-rows: 1
   :widths: 44 12 12 12 20

   * - Block
     - tt
     - ss
     - ff
     - Budget at ss
   * - DQS receiver
     - 152
     - 196
     - 122
     - 190
   * - Gate
     - 77
     - 106
     - 57
     - 100
   * - Distribution to the byte's eight lines
     - 78
     - 111
     - 59
     - 100
   * - Coarse cell 0 and the half cell, turning
     - 179
     - 254
     - 127
     - 230
   * - Fine stage
     - 153
     - 229
     - 106
     - 230
   * - Restoring buffer and phase stages
     - 169
     - 244
     - 118
     - 260
   * - Pads to slicer clock, code 0
     - 809
     - 1141
     - 589
     - 1110
   * - Pads to slicer clock, code 8
     - 885
     - 1249
     - 643
     - under 1420

Training keeps the sampling delay within 0.75 ns above the delay at code 8, so the delay at
code 8 must stay under 1.42 ns for the first bit to keep a strobe edge.

Periodic retrain
~~~~~~~~~~~~~~~~

The delay drifts with temperature and supply. A retrain burst measures one kept edge again and
moves the sampling code, without a full deskew. The slice sets no interval between retrains, so
choose it from the drift that you expect. Successive retrains alternate between kept edges A
and B, and RETRAIN[8] shows which edge comes next.

.. list-table:: Retrain sequence
   :header-rows: 1
   :widths: 50 50

   * - Controller
     - Slice
   * - Between reads, with STATUS[1] set and busy clear, write CONTROL[3].
     - Sets each DQ's code to its kept edge (A or B) while the gate is closed, and asserts
       ``train_read_o`` for 4 cycles with ``train_pattern_o`` = 2.
   * - Issue a 4-word read in which the DRAM sends 64 UI of 1010, edge-aligned with DQS, with
       the usual preamble and the usual command-to-data timing.
     - Opens the gate for 71 UI. Each aligner takes the kept code on its first strobe/4 edge,
       votes on each 8-bit strobe/4 word from the third edge on and steps the code by one
       after each vote.
   * -
     - After the burst, judges the last word and forms the result of each DQ: the midpoint of
       the two judged codes around the last change of vote, or half a step beyond the last
       judged code where every vote agreed.
   * - Wait until busy clears, then read STATUS.
     - If no DQ reached code 0 or 255, moves the retrained kept edge to its result and sets
       the sampling code from both kept edges. Sets STATUS[9] where every vote of a DQ agreed.
   * - If STATUS[9] is set, retrain again at once, because the drift may exceed what one burst
       measures.
     -
   * - If STATUS[8] is set, a full deskew ran before busy cleared. Read DESKEW_FLAGS.
     - If any DQ reached an end, discards the burst, sets STATUS[8] and RETRAIN[7:0], and runs
       a full deskew from the midpoint of the kept edges.

A retrain moves only its own kept edge. The sampling code is then set to the midpoint of the two
kept edges, corrected by the difference that the swapped-tie locks of the last deskew stored, so
it stays the mean of the four final locks. A drift common to
both edges is therefore half corrected by one burst and wholly by the next, and a change of the
step size with temperature is tracked as well.

.. list-table:: Retrain timing
   :header-rows: 1
   :widths: 45 55

   * - Item
     - Value
   * - Retrain burst
     - 64 UI of 1010 (4 words, ``train_pattern_o`` = 2), no data after it
   * - Gate window
     - 71 UI
   * - Strobe/4 edges in a burst
     - 8
   * - Vote
     - majority of one 8-bit strobe/4 word, from the third strobe/4 edge on
   * - Code step
     - one code a vote, on the rising strobe/4 edge after the word's last capture (2 ns after
       the falling edge that takes o2, e2, o3 and e3)
   * - Code-step latency
     - a step made on rising strobe/4 edge k reaches the slicers from the third decision (o1)
       of the word that follows edge k
   * - Samples left out
     - the word still captured at the old code, and the first even and odd pair (o0, e0) of
       the word the step reaches
   * - Words judged
     - at most four, the last one after the burst

The aligner captures o0, e0, o1 and e1 on the rising strobe/4 edge and o2, e2, o3 and e3 on the
falling edge, each on the edge farther from its change. The edge that takes a word's first half
also works out the vote for every count that the second half's four samples can add, and holds
code+1 and code−1 beside the present code. On the rising edge after the word's last capture, half
a strobe/4 period later, a select driven by those four samples alone (``mulstro_aligner_step``)
picks the vote and the next code. The new code therefore reaches the slicers from the third
decision of the next word but one. A tied vote follows the even slicer on rising data edges and
the odd slicer on falling data edges.

.. list-table:: Retrain figures
   :header-rows: 1
   :widths: 40 12 12 12 10 14

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - Error after a 3-step drift and one 64-UI preamble, worst of 448 bursts (steps)
     - 1.00
     - 1.00
     - 1.31
     - ≤1, not met at ff
     - model, ``model``
   * - Bursts over one step, of 448
     - 0
     - 0
     - 5
     -
     - model, ``model``
   * - Sampling code from the bit centre after a 6% change of code size over ten retrains,
       worst from the second (steps)
     - 1.22
     - 1.00
     - 0.97
     - ≤1 (design review, Q1)
     - model, ``model``
   * - Sampling code from the bit centre, worst start code and skew (steps)
     - 0.66
     - 0.64
     - 0.44
     - ≤1 (design review, P1)
     - model, ``model``

The model's aligner follows the retrain rules above. The drift row places a rising and a falling
kept edge at code 8 and at code 247, drifts the data by 0, ±1, ±2 and ±3 steps, and judges one
retrain burst against a full lock on the moved data over 16 noise seeds. It is met at tt and ss
and open at ff (see Open items). The ff log lists four of its five bursts over one step, each a
falling edge kept at code 8 with a +3-step drift that ends at 10.5 against a full lock at 11.53.
The code-size row grows and shrinks the step by 6% over ten retrain bursts and is missed at tt.

The logic bench in the same CI run (RTL on the model's typical parameters) retrained each kept
edge once from code 8 or 247 after drifts of 0, ±1, ±2 and ±3 steps. Against the kept edge moved
with the data, the byte's mean error stayed within 0.38 codes, and one of 112 single edges
landed more than one code away (1.07 codes). On a line that slows by 6% over ten retrain bursts
the sampling codes end up to 1.5 codes from the bit centre, which the bench lists as a miss
("retrain on a line 6% slower") and does not count as a failure.

Retraining on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

``make retrain-lane`` (``benches/lane/retrain.py``) runs one retrain burst on the transistor lane.
It trains on the model as the lane does and keeps what the training leaves. It then moves the
byte's data against DQS at the DRAM by three steps of the line at kept edge A, while ZQ, taps and
gate keep their codes. The DRAM sends the static preamble, the toggling preamble and the 64-UI
1010 retrain burst through the lane's read deck, with every transistor of the slice. The line's
code bits come from bench sources (50 Ω, 50 ps edges) that follow the RTL aligner in Icarus on the
burst's own deser4 outputs. The burst is run again with the aligner's schedule until the
schedule no longer changes, at most five times. A registered code reaches the line 200 ps after
its strobe/4 edge, which stands for the code register and the multiplexer. The aligner's result
replaces kept edge A, the sequencer's rule sets the sampling code, and the lane's PRBS7 read
(complemented, 128 bits) runs at that code with the same drift.

.. list-table:: Retrain on the transistor lane (schematic, one run a corner by hand)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Drift of the data (steps, ps)
     - +3, +29.0
     - −3, −39.3
     - +3, +19.7
   * - Kept edges A and B before (codes), kind of A
     - 14.5, 66.5, rising
     - 20.5, 60.5, falling
     - 54, 127.5, rising
   * - Codes during the burst
     - 15, 16, 17, 18, 19
     - 21, 20, 19, 18, 19
     - 54, 55, 56, 57, 58
   * - Runs of the burst to the fixed point
     - 2
     - 3
     - 2
   * - Edge A after (codes), every vote agreed
     - 18.5, yes
     - 18.5, no
     - 57.5, yes
   * - Sampling code before, after
     - 41, 43
     - 41, 40
     - 91, 93
   * - PRBS7 read after the retrain, bits compared / errors
     - 128 / 0
     - 128 / 0
     - 128 / 0
   * - Read eye at the slicer input, height (mV) / width (UI)
     - 404.6 / 0.897
     - 380.4 / 0.899
     - 431.6 / 0.897
   * - CPU time, whole run (minutes)
     - 42.9
     - 48.5
     - 48.8

These runs use the schematics with both drawn delay cells extracted, the RTL aligner as it stood
before its step select (commits d4543f0 at tt and ss, efad00d at ff), and the model's training.
The step select changed no code in a lockstep run of both aligners on the same random input, run
by hand, and no code of the logic bench. Each corner ran one drift direction only, because a
corner costs 43 to 49 CPU minutes, and for the same reason the run is not part of CI. Edge A moved
4, 2 and 3.5 steps for a 3-step drift at tt, ss and ff, which is 0.5 to 1 step beyond the model's
kept edge plus the drift. The bench does not lock on the lane itself, so it cannot tell an offset
between the model and the transistors from a retrain error (``doc/notes/lane-retrain.md``). At tt
and ff every vote agreed, so STATUS[9] asks for another retrain.

A step across a coarse boundary while the strobe runs can still send a strobe edge through
early on the whole extracted line. At ss, stepped by hand, 239 to 240 lost a pulse at 3 of 8
phases with edges up to 142 ps early, and at tt and ff the same step let one edge through 32.4
and 20.4 ps early (``doc/notes/delay-boundary-dip.md``). That retrain word can be spoiled. The
item is open as ``review-code-step-dip``.

Training
--------

Training sets the driver's codes, the gate delay, each DQ's sampling code and capture edges, its
bit-slip and both reference taps. Start it with CONTROL[0] and poll STATUS until busy clears.
CONTROL[1] runs the ZQ calibration alone, and CONTROL[2] runs the deskew and the steps after it
(capture, bit-slip, verify) with the present reference taps. The first lock starts from the code
that CODE holds, which is 0 after reset, the sampling code after a training, or the value that
you wrote.

While training, the slice asks the controller for reads through ``train_read_o``. The port is
asserted for one clk125 cycle per 16-bit word, exactly like ``dfi_rddata_en``, and opens the gate
in the same way. Issue a DRAM read for each such cycle, with the pattern that
``train_pattern_o`` names and the usual command-to-data timing, and keep ``dfi_rddata_en`` low
while busy is set. ``train_words_o`` gives the length of the burst.

.. list-table:: Training patterns
   :header-rows: 1
   :widths: 12 30 58

   * - Code
     - Pattern
     - Use
   * - 0
     - 1010, edge-aligned with DQS
     - deskew locks, 32-word bursts
   * - 1
     - PRBS7, x\ :sup:`7` + x\ :sup:`6` + 1 from the all-ones seed, bit 0 first
     - capture edges, bit-slip, verify and reference search
   * - 2
     - 64 UI of 1010
     - retrain burst
   * - 3
     - one word of any data
     - gate probe, which counts strobe/4 edges only

.. list-table:: Training steps, in order
   :header-rows: 1
   :widths: 16 38 18 16 12

   * - Step
     - What the slice does
     - Reads
     - Time-out or limit
     - Flag
   * - ZQ calibration
     - Steps the pull-up replica from code 64 against the 240 Ω resistor until the ZQ pin
       crosses VDDQ/2, one code every 8 clk125 cycles, then again with the comparator's inputs
       swapped, and averages the two. Sets the pull-down replica against a copy of the
       calibrated pull-up in the same way.
     - none
     - 4,096 clk125 cycles in the calibrator, 8,192 in the sequencer, or an end code reached
       with no change of decision
     - STATUS[2]
   * - Gate search
     - Bisects the gate delay over 0 to 63 UI. A delay passes when every DQ counts three
       strobe/4 edges in a one-word probe, which holds only when the gate opens before the
       preamble's first toggling edge. Keeps the latest passing delay in GATE.
     - 6 probes of 1 word, pattern 3, gate open 64 UI
     - 6 probes
     - STATUS[3] if no delay passes
   * - First lock
     - Locks every DQ on a rising data edge from its start code. A lock ends after 16 counted
       votes and keeps the mean of their codes in half codes. At an end of the line with the
       vote pointing outward, the aligner changes to the other kind of edge.
     - pattern 0, 32-word bursts
     - 16 bursts (8,192 UI)
     - DESKEW_FLAGS[i]
   * - Second lock
     - Locks on the other kind of edge, starting 12 codes from the first lock toward the middle
       of the line. The spacing of the two locks is one UI in codes.
     - as above
     - as above
     - DESKEW_FLAGS[i]
   * - Prediction
     - Moves edge A by whole lock spacings to the lowest code at least 12 codes above code 0,
       and puts edge B one spacing above it. The pair is flagged if edge B then lies within 12
       codes of code 255 or the spacing is under 4 codes.
     - none
     - 16 clk125 cycles
     - DESKEW_FLAGS[8+i]
   * - Final locks
     - Locks again on edges A and B from the predicted codes. A pair within 8 codes of an end
       is moved inward by one spacing and locked again, at most twice.
     - pattern 0, 32-word bursts
     - 16 bursts a lock
     - DESKEW_FLAGS[i], [8+i]
   * - Swapped locks
     - Locks both final edges again with each tie handed to the other slicer. Sets the
       sampling code to the mean of the four final locks and keeps A and B as the kept edges.
     - as above
     - as above
     - STATUS[4] from any DESKEW_FLAGS bit
   * - Capture edges
     - Classes each deser4 output's change on PRBS at the sampling code and picks its clk250
       edge (CAPTURE).
     - 16 words, pattern 1
     - one burst
     -
   * - Bit-slip
     - Finds the word boundary at which the first two seed words follow each other, and sets
       each DQ's slip, its word delay and the byte's LATENCY (READ, LATENCY).
     - 7 words, pattern 1
     - one burst
     - STATUS[6]
   * - Verify
     - Reads one word alone and compares it with the seed word, first and last bits included.
     - 1 word, pattern 1
     - one burst
     - STATUS[7]
   * - Reference search
     - Walks each slicer's tap up from 32 until a code fails, then down from 31, and centres
       the tap between the first failing codes. Each code takes 8 settling words and 17
       counted words of that slicer's 8 bits.
     - pattern 1, 64-word bursts
     - 48 bursts for the byte, 8,192 clk125 cycles for each slicer
     - VREF_FLAGS, STATUS[5]
   * - Second deskew
     - Runs the final and swapped locks again from the kept edges at the trained taps, then
       capture edges, bit-slip and verify.
     - as above
     - as above
     - as above

After the last step the slice sets STATUS[1] and clears busy. A failed ZQ search leaves the
reset codes (64 and 64) in place, and a failed reference search leaves tap 32. An end code that
still passes counts as a failing code just beyond it, because a slicer with a large offset can
have its eye edge past an end of the ladder.

The deskew rules keep the sampling delay between 0.25 and 0.75 ns above the delay at code 8,
and they keep both kept edges at least 8 codes from either end, which leaves room for a 3-step
drift, the dither and 4 codes to spare. A lock's code dithers by one step at most, because
after the first reversal the aligner steps on every second word.

Results
-------

The tables below hold the figures that the mode tables do not. Every figure comes from the CI
run that the README names unless its row names another run, and the Source column
says whether it comes from the schematic, the extracted layout, RTL or the model, and which
bench printed it. Limits are the specification's.

.. list-table:: Driver, reference and delay line
   :header-rows: 1
   :widths: 36 12 14 12 12 14

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - ZQ codes, pull-up / pull-down
     - 32 / 28
     - 66 / 64
     - 8 / 10
     -
     - schematic and RTL, ``zq``
   * - Pull-down, pull-up = termination after calibration (Ω, V/I at a pad voltage of VDDQ/2)
     - 39.93, 60.08
     - 39.92, 59.96
     - 39.99, 60.69
     - 36–44, 54–66
     - schematic and RTL, ``zq``
   * - Pull-down / termination over 8 mismatch samples at tt (Ω, V/I at a pad voltage of VDDQ/2)
     - 39.24–40.35 / 59.11–60.56
     -
     -
     - 36–44 / 54–66
     - schematic and RTL, ``zq``
   * - Termination at ss and −40 °C (Ω, V/I at a pad voltage of VDDQ/2)
     -
     - 60.34
     -
     - 54–66
     - schematic and RTL, ``zq``
   * - Largest reference step (mV)
     - 7.19
     - 6.83
     - 7.55
     - ≤8
     - schematic, ``vref``
   * - Receiver offset after reference training, worst of 16 samples (mV)
     - 5.90
     -
     -
     - ≤12
     - schematic and RTL, ``vref``
   * - Delay range, code 0 to 255 (ps)
     -
     - 3348
     - 1676
     - ≥600
     - extracted line, ``delay``
   * - Largest delay step over 8 mismatch samples, mean of the rising and falling edge (ps)
     -
     - 18.6–26.8, not met
     - 9.3–16.4
     - ≤25
     - extracted line, ``delay``
   * - Largest delay step, rising / falling edge alone, without mismatch and worst of 8
       samples (ps)
     -
     - 26.4 / 19.4 and 39.1 / 28.8, not met
     - 10.7 / 13.1 and 15.4 / 17.4
     - ≤25
     - extracted line, ``delay``

The impedances are V/I at a pad voltage of VDDQ/2, where calibration runs. The pull-down's
impedance rises with the pad voltage, and at 0.8 VDDQ it is above 44 Ω. At the codes above it
reads 48.8, 47.6 and 48.8 Ω at tt, ss and ff there, and the termination 56.2, 56.9 and 55.8 Ω
(the ``zq`` bench's driver deck with the pad at 0.8 VDDQ, schematic, run by hand).

The ``delay`` bench's step is the change of the mean of each code's rising and falling delay.
The even slicer takes the rising strobe edge and the odd slicer the falling one, so each edge's
own step is what a slicer sees. On the rising edge alone the line misses 25 ps at ss even
without mismatch: it steps 26.4 ps at every boundary where code bit 3 switches the half cell in
(7 to 8, 23 to 24 and so on), where the falling edge steps −7.6 ps. The per-edge row comes from
the bench's listing of each code's rising and falling delay in the CI run.

.. list-table:: Training and logic
   :header-rows: 1
   :widths: 36 12 12 12 14 14

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - Aligner settling, worst start code (UI)
     - 5640
     - 4664
     - 6312
     - ≤8192
     - model, ``model``
   * - Logic bench: failures / checks / missing ZQ flagged / unknown outputs after reset
     - 0 / 44 / 1 / 0, and 1 listed miss
     -
     -
     - 0 / ≥8 / 1 / 0
     - RTL around the model, ``logic``

The ZQ codes come from ``rtl/zq_cal.sv`` in Icarus on the comparator and replica legs of each
corner. The logic bench runs the whole logic in Icarus around the receiver model for eight DQ
with up to 25 mm of trace mismatch at 0.6c, including a case with no ZQ resistor, which must
time out and set its flag. Its one listed miss, "retrain on a line 6% slower", is the code-size
case of the design review (Q1) and is not counted as a failure (see Periodic retrain).

.. list-table:: Drawn delay cells, extracted layout (``signoff/delay_cells.toml``)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Largest step between adjacent codes, 224 to 255, bench ``drawn`` (ps)
     - 12.59
     - 17.39
     - 8.56
     - 25

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 12 13

   * - Cell
     - Area (µm²)
     - Wiring capacitance (fF)
     - DRC
     - LVS
   * - delay_coarse
     - 39.8
     - 7.6
     - clean
     - match
   * - delay_fine
     - 78.6
     - 12.6
     - clean
     - match

Open items
~~~~~~~~~~

These items of ``signoff/pending`` are open. The rows with a colon are signoff's.
``bench-flow`` is a part of the specification that is not built yet, and the other rows are
design-review findings and costs that are still open.

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - Item
     - Best figure
     - Reason
   * - ``mulstro:spec:delay_step``
     - 26.76 ps at ss on the mean of the two edges (mismatch sample 6, codes 31 to 32, composed
       bench, extracted line, CI run that the README names), and 26.4 ps on the rising edge
       alone at ss without mismatch (39.1 ps over the samples). Met at ff (16.4 ps at most on
       the mean, 17.4 ps on either edge over nominal and the samples).
     - The rising edge steps 26.4 ps at every boundary where code bit 3 switches the half cell
       in, because the fine stage adds 80.0 ps to that edge and the half cell 106.4 ps. On the
       means, the composed bench reads some double-cell boundaries at ss a few picoseconds above
       stepped sweeps (``doc/notes/delay-composed-accuracy.md``).
   * - ``mulstro:spec:aligner_drift``
     - 1.00, 1.00 and 1.31 steps at tt, ss and ff, with 0, 0 and 5 of 448 bursts over one step
       (model, CI run that the README names). Three recorded attempts at ff gave 1.38, 1.38 and
       1.03 steps over 3,584 bursts (``doc/notes/model-retrain-rules.md``).
     - The model follows the retrain rules and judges each burst against a full lock on the
       moved data. At ff a few falling edges with a +3-step drift end more than one step from
       that lock.
   * - ``mulstro:spec:flow_*`` (six rows) and ``bench-flow``
     - none. The best run left 12,744 and then 7,135 routing violations after two passes of 35
       to 40 CPU minutes each (``doc/notes/flow-routing-cost.md``, run 3).
     - The flow script is built (``make flow``), but on the present logic (about 38,000 cells,
       4,120 flops) no run has finished detailed routing within the CPU budget, so the bench
       ``flow`` is not in the sign-off configuration. At global routing the setup slack was
       −3.88 ns at slow, in the aligner's step decision, which the precomputed vote and step
       select have since brought from −3.96 to −0.90 ns in a timing of one aligner alone
       (``make aligner-timing``). The logic must shrink further before the flow can route.
   * - ``review-retrain-loop``
     - 1.22, 1.00 and 0.97 steps at tt, ss and ff in the code-size case (model, CI run that the
       README names). The logic bench's line slowing 6% over ten bursts ends up to 1.5 codes
       from the bit centre.
     - The retrain rules, the capture on the farther strobe/4 edge and the clk125 preset
       multiplexer are built in the RTL and the model. The code-size case of the design review
       (Q1) is missed at tt, because of the half-code rounding of the sampling code, the
       retrain's half-code result and the swapped-lock split that a retrain does not rescale.
   * - ``review-code-step-dip``
     - edges up to 142 ps early at ss on a turn-point step (by hand, extracted line)
     - The fine stage at code 7 needs a longer pulse than a turn-point step leaves, and the
       settling window closes while the last turned edge is still in the fine stage.
   * - ``cost-lane``
     - 29.2, 27.6 and 29.2 CPU minutes a corner, and 202.5 CPU minutes for the whole sign-off,
       over the budget of 200 (CI run that the README names). The CI run of fd1f827 read 20.8,
       19.9 and 20.7 a corner.
     - The read deck keeps every transistor of the read path.

Stretch rows
------------

The two stretch rows are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 14 14

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - Read energy, DQ path and one eighth of the DQS pair (pJ/bit)
     - 5.56
     - 5.00
     - 6.15
     - ≤6 at tt
     - schematic, ``lane``
   * - Read energy, single lane with the DQS pair whole (pJ/bit)
     - 12.14
     - 10.91
     - 13.42
     -
     - schematic, ``lane``
   * - Timing margin at an estimated 1e-12 (UI)
     - 0.284
     - 0.301
     - 0.307
     - ≥0.25
     - model, ``model``

Read energy
~~~~~~~~~~~

The read energy counts the slice's own supplies over the read burst at the pads. The DQS pair's
termination, receiver and gate, which the eight DQ of a byte share, are counted at one eighth,
and the single-lane figure counts them whole. The write serializer's clocks stop while the slice
reads.

.. list-table:: Read energy per supply over the read burst (pJ/bit, schematic, ``lane``, CI run
   that the README names)
   :header-rows: 1
   :widths: 14 44 14 9 9 10

   * - Supply
     - Feeds
     - Counted as
     - tt
     - ss
     - ff
   * - vdd_tx
     - write clocks, clock gates and write serializer
     - DQ
     - 0.080
     - 0.071
     - 0.091
   * - vdd_rx
     - receiver: selectors, slicers, deser4, delay line, phases, divider
     - DQ
     - 0.903
     - 0.803
     - 1.016
   * - vddq_dq
     - DQ driver legs as termination
     - DQ
     - 3.542
     - 3.200
     - 3.886
   * - vddq_ref
     - reference ladder
     - DQ
     - 0.100
     - 0.086
     - 0.117
   * - vdd_gate
     - gate serializer
     - DQS, one eighth
     - 0.031
     - 0.028
     - 0.035
   * - vdd_dqs
     - DQS receiver, gate and the byte's strobe distribution
     - DQS, one eighth
     - 0.360
     - 0.298
     - 0.440
   * - vddq_dqs
     - DQS pair termination
     - DQS, one eighth
     - 7.124
     - 6.424
     - 7.838

The row is met at tt. No attempt to lower the read energy has been made. The changes that moved
the figure were changes of what is metered and of the design around it:

- The first lane read 11.4 pJ/bit at tt, with the DQS pair's termination counted whole and the
  bench clocks driving the serializer's gates directly, unmetered (design review L4).
- Metering each supply apart, counting the DQS pair at one eighth, bringing the bench clocks in
  through the slice's own buffers and gating the write clocks during reads gave 5.15 pJ/bit at
  tt in an earlier CI run on the schematic cells (README at commit 5fa2f21).
- The CI run of fd1f827 read 5.56 pJ/bit. Between the two runs the drawn cells, the byte's
  strobe distribution and the four-cycle preamble went into the lane. No run has split the rise
  by cause.
- The CI run that the README names reads 5.56 pJ/bit again, 5.00 at ss and 6.15 at ff.

The DQS supplies are listed whole in the table and counted at one eighth in the first read energy
row. Termination from VDDQ (vddq_dq) is 3.54 of the 5.56 pJ/bit at tt, and the ff figure (6.15) lies
above the limit, which the specification states at tt only.

Timing margin
~~~~~~~~~~~~~

The timing margin is the model's estimate at a bit error rate of 1e-12. It assumes 1 ps rms of
random jitter, 2 mV rms of noise at the slicer input, a supply-induced jitter of ±33.6 ps peak
and the aligner's ±1-step dither. No attempt to raise the margin has been made, because it has
stayed above 0.25 UI in every run. The changes that moved it are these:

- The sampling code set from four final locks with swapped ties (design review P1) moved it
  from 0.372, 0.375 and 0.371 UI to 0.370, 0.375 and 0.371 UI at tt, ss and ff (model bench,
  ``doc/notes/model-p1-centre.md``).
- The CI run of fd1f827 read 0.378, 0.333 and 0.378 UI, without a supply-induced jitter term.
- The model now adds a bounded supply-induced jitter of ±33.6 ps, from an assumed 10 mV peak of
  supply noise and the strobe path's 3.4 ps/mV at ss, code 40, measured by hand
  (``doc/notes/model-supply-jitter.md``). With it the model bench, run by hand after that
  change, read 0.314, 0.301 and 0.307 UI at tt, ss and ff (schematic block runs with the drawn
  cells extracted, ``doc/notes/model-polarity.md``).
- The CI run that the README names carries the term and reads 0.284, 0.301 and 0.307 UI, so the
  term lowered the margin at tt from 0.378 to 0.284 UI between the two CI runs.

Plots
-----

.. figure:: plots/channel_loss.png
   :width: 70%

   DQ insertion loss of the channel model (``mulstro/channel.py`` through scikit-rf), 40 Ω
   ports, neighbours terminated, with the pads excluded and with 200 fF of pad at each end. The
   picture comes from the present channel model alone (``scripts/plot_channel.py``), which gives
   5.00 dB at 1 GHz.

.. figure:: plots/read_eye_tt.png
   :width: 70%

   Read eye at the slicer input at tt, from the lane's read deck in the CI run that the README
   names (schematic with the two drawn delay cells extracted). The samples are classed by the bit
   sent, about the trained reference tap (dashed).

.. figure:: plots/read_eye_ss.png
   :width: 70%

   Read eye at the slicer input at ss, from the same CI run and deck as the tt eye.

.. figure:: plots/read_eye_ff.png
   :width: 70%

   Read eye at the slicer input at ff, from the same CI run and deck as the tt eye.

.. figure:: plots/bathtub_tt.png
   :width: 90%

   Bathtub of the model at tt for each slicer, with 1 ps rms of jitter, 2 mV rms of noise, the
   ±1-step dither and the ±33.6 ps supply-induced jitter (``scripts/plot_bathtub.py``, drawn at
   commit 9de5be4). It is drawn from the model on ``mulstro/model/data/tt.json``, whose block
   runs are schematic with delay_coarse and delay_fine extracted, as its title says. It shows
   margins of 0.314 and 0.319 UI for the even and odd slicer. The timing margin row comes from
   the model bench's own block runs in the CI run that the README names (0.284 UI at tt).

.. figure:: plots/training_tt.png
   :width: 90%

   Delay code of one DQ during a deskew from code 0, from the model (``scripts/plot_training.py``
   on ``mulstro/model/data/tt.json``, schematic with delay_coarse and delay_fine extracted, drawn
   at commit 9de5be4). It shows the first lock (rising, 14.5), the second lock (falling, 65.5),
   the final locks (14 and 65.5), the locks with swapped ties (13.5 and 69.5) and the sampling
   code (41).

.. figure:: plots/delay_coarse.png
   :width: 90%

   Drawn coarse delay cell, from the GDS that ``layout/delay_coarse.tcl`` writes
   (``make layout``), pictured with KLayout's Python module (``scripts/plot_layout.py``). Its
   DRC, LVS and extraction are from the drawn cells' configuration in the CI run that the README names.

.. figure:: plots/delay_fine.png
   :width: 90%

   Drawn fine stage, from the GDS that ``layout/delay_fine.tcl`` writes, pictured in the same
   way, with 0.24 µm load fingers.
