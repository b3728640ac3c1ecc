# Lane: read words lost at the slow corner

## What was seen

The whole lane at ss (1.14 V, 105 °C) ran to its end, and its write burst and strobe path worked: the gated strobe made 73 rising edges and strobe/4 toggled 19 times in the read burst. The deser4 outputs did not follow the data: e0, e1 and e2 never changed, e3 changed five times, and o0 to o2 changed once. The lane script stops with "deser4 output e0 never changed during the read burst" and prints no figures at ss. The same decks at tt and ff read 144 bits with no error.

## Cause

Not found yet. An isolated-read run at ss (`python3 -m mulstro.review --corner ss --codes 7`, two 16-bit reads, the slicer outputs and the divider saved) narrows it down: the strobe, strobe/2 and strobe/4 all toggle as they should, but the odd slicer's output stayed high for both bursts and the even slicer's output changed only seven times in 32 bits. The deser4 registers then loaded at most once. So the slicer decisions fail at ss inside the lane, although the slicer and deser4 block bench passed at ss with a bench reference held on 1.35 pF and a bench divider. The suspects are the slicer's sampling point against the strobe phases made by the receiver's phase buffers at ss, and the reference tap through the selector tree. The next run must sweep the delay code at ss and compare each slicer's decision with the DQ level at its clock edge.

## Fix

Open. The slow-corner rows of the lane stay in signoff/pending until it is found and fixed.
