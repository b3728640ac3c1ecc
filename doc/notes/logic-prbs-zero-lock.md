# PRBS checker: a slicer stuck at zero

## What was seen

With the reference search changed to accept an end code that passes, the even slicer of DQ4 trained to code 36 on the stand-in receiver, 7 codes above the centre of its eye. On the stand-in the high read level (1.0 V) lies below the top taps, so every tap above code 52 turns the slicer's output into a steady zero, and the search walked up to code 63 without counting an error.

## Cause

rtl/mulstro_prbs_check.sv predicts each bit as the XOR of two of the seven bits before it. A run of zeros predicts a zero, so an all-zero stream checks as error-free. A slicer that is stuck at zero, a dead lane, or a reference tap above the high level all pass the check, on the reference search and on the read checker alike.

## Fix

PRBS7 never holds seven zeros in a row, so the checker counts every bit that follows seven zeros as an error. A stuck-at-zero stream now gives eight errors a word. The logic bench's reference-centre check fails on the stand-in without this change (7 codes against a limit of 3) and passes with it (1 code).
