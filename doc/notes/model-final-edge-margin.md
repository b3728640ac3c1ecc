# Final edge closer than 16 codes to the end

## What was seen

At ss, with the data 1.5 UI later than the strobe, 52 of the 256 start codes ended with a kept
edge at code 12.5 and the sampling code at 33, against 74 from the other starts. The first two
locks had settled near codes 216 and 176, and the prediction put the final edges at 16.5 and
56.5.

## Cause

The prediction moves the centre by whole lock spacings, four of them here. A lock's mean has
half-step resolution, so the spacing (40 codes) was one code short of the line's 41 codes a UI
near code 50, and four moves put the predicted edges 4 codes above the real ones. The final
locks found the real edges at 12.5 and 52.5, and nothing checked the margin again.

## Fix

After the final locks, the model checks both kept edges against the 16-code margin. If one lies
too near an end, it keeps the inner lock and locks one UI further in, up to twice
(`mulstro/model/aligner.py`, `train`). All 256 starts at every skew from 0 to 2 UI then end with
the same sampling code at tt, ss and ff. The logic's sequencer needs the same rule, since the
model mirrors it.
