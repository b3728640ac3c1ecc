# Kept edges near the ends of the line

## What was seen

On a DQ whose two slicers have offsets of +40 and -40 mV, the final lock of edge A settled at code
13, inside the 16 codes that each kept edge must keep from either end of the line.

## Cause

The prediction placed edge A at 16 codes or more, but the final locks run at the trained reference
codes, where the crossings lie a few codes away from those seen at the middle reference code.

## Fix

The prediction keeps 4 codes more than the margin, and a pair whose final lock still falls inside
the margin is moved by one lock spacing toward the middle and locked again, at most twice. A pair
still outside after that sets the deskew flag. The logic bench checks every kept edge after each
full deskew.
