# Reference search: eyes wider than the ladder

## What was seen

In the logic bench on the model at the typical corner, full training ended with the reference flag set. Three slicers (both slicers of DQ2, the even slicer of DQ3) had fallen back to the middle code 32. Their searches had walked to code 63 or code 0 without a single error.

## Cause

The model's PRBS eye at the trained sampling phase is wider than the ladder on several slicers. Without noise, the even slicer of DQ3 (offset +6.5 mV) reads the pattern from below code 0 up to code 61, and the odd slicer of DQ2 (offset -25 mV) from code 5 up past code 63. rtl/vref_search.sv treated an end code that still passes as a failed search, set its error flag and returned the middle code, so a healthy wide eye was reported as a fault.

## Fix

The search counts an end code that passes as a failing code just beyond it (64 above, -1 below) and centres the tap on that bound. Where the eye reaches past an end, the tap then lies toward the middle of the ladder by at most half the part of the eye beyond the end. Only a search that passes at both ends, and so finds no edge at all, sets the error flag and keeps the middle code. The logic bench checks the flag after training, and it checks that every trained tap lies within 3 codes (21.6 mV, inside the 24 mV that the eye budget allows for the trained offset and the reference step) of the noise-free eye centre that the model gives at the trained sampling code.
