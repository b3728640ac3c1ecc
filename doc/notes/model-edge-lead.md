# Model waveform: edges started late

## What was seen

With a synthetic edge of 20 ps and one post-cursor of 10%, the model's PRBS7 eye came out 534 mV
high instead of the 480 mV that the post-cursor allows (`tests/test_model.py`).

## Cause

The waveform added an edge's response only from the edge's pad crossing on. The response starts
at the source, one pad delay earlier (about 500 ps through the channel), so the first half of
every coming edge was missing and the samples just before a crossing kept their old level.

## Fix

`Response.edges` now counts every edge whose source has started, so a transition contributes from
pad delay before its crossing (`mulstro/model/response.py`). The test gives 480 mV at 10%, 360 mV
at 20% and 240 mV at 30%.
