# Lane: read bits in the wrong places and the last word lost

## What was seen

The first run of the lane with bits recovered as the logic does (fixed places in the word, the clk250 edge picked per output) compared 128 read bits with 60 errors at tt, and after the first fix 65 errors in 127 bits.

## Cause

Two slips in the bench. The places assumed that e[k] holds the bit ahead of o[k]; the outputs' change times (o[k] 0.5 ns before e[k] in each word) show that the odd deser4 files the decision made half a strobe period ahead of the even one's in the same slot, so o[k] holds the earlier bit. And the deck ended 4 ns after the read burst, before the last word had been loaded and read, so the stream was 7 bits short and no shift of it covered every sent bit.

## Fix

The places are o0, e0, o1, e1 and so on, and the deck runs 6 ns past the burst. Read from the same waveforms with the new places, the tt run gave 0 errors; the next whole runs compared 128 read bits with no error at tt, ss and ff.
