# Aligner turns at an end stop for ever

## What was seen

In a synthetic test of the model's aligner (ideal channel, strobe edges exactly on a rising data
edge at code 0 and on a falling one half a strobe period later), a deskew from code 0 changed the
kind of edge on every word and never locked. The first lock timed out after 1,024 words.

## Cause

At code 0 the even slicer sat on a rising data edge and the odd slicer on a falling one, each
deciding its samples one way, so every vote tied. On a rising lock the tie follows the even
slicer, which read late; on a falling lock it follows the odd slicer, which also read late. Both
kinds of edge then point outward at code 0, and the end-stop rule changes the kind again.

## Fix

None in the model, which mirrors the step rules exactly. The test moves the edges 0.3 codes off
code 0, where the aligner locks as intended. The logic can break the loop by stepping one code
inward after a change of edge kind at an end stop, or by holding the kind for one word; the model
will follow whichever rule the logic adopts. With the tt block runs the two slicers' edges lie
about 0.8 code apart, and no deskew of the model bench has met the case.
