# Lane: read words lost at the slow corner

## What was seen

The whole lane at ss (1.14 V, 105 °C) ran to its end, and its write burst and strobe path worked: the gated strobe made 73 rising edges and strobe/4 toggled 19 times in the read burst. The deser4 outputs did not follow the data: e0, e1 and e2 never changed, e3 changed five times, and o0 to o2 changed once. The lane script stops with "deser4 output e0 never changed during the read burst" and prints no figures at ss. The same decks at tt and ff read 144 bits with no error.

## Cause

Not found yet. The slicer and deser4 block bench passed at ss with a bench divider whose outputs changed 100 to 400 ps after the strobe's rising edge; in the lane the divider is the transistor cell, clocked by the buffered strobe, and its reset comes from the enable through the second chain of the delay line. The next run must save the slicer outputs, the slot enables inside each deser4 and the divider's outputs at ss to tell whether the slicer decisions or the slot timing fail.

## Fix

Open. The slow-corner rows of the lane stay in signoff/pending until it is found and fixed.
