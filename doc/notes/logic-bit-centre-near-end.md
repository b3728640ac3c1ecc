# Bit-centre check with a kept edge 8 codes from the end

## What was seen

With the kept-edge margin cut from 16 to 8 codes (prediction at 12 codes), the first logic bench run
(`make logic-bench`, RTL around the model) failed one check of 31: "sampling code at bit centre" gave
no centre for DQ 1 and DQ 6. Their kept edges A were at codes 13.0 and 17.0, their sampling codes
near 45 and 48, and every kept edge met the new margin.

## Cause

The check finds each slicer's crossings by bisecting between the sampling code and a code 0.8 UI
away on either side. At tt a UI is about 50 to 60 codes, so with a kept edge less than about 16 codes
from code 0 no code lies 0.8 UI below the sampling code, and the check returned no centre. The
design was right. The check's search range had relied on the old margin.

## Fix

The check now takes the line's end as the far code when no code lies 0.8 UI away. It still
returns no centre, which fails, when the end samples the same bit as the sampling code. The rerun
gave 0 failures in 31 checks, with the worst sampling code 0.50 codes from the bit centre (centres
45.2 and 47.8 for DQ 1 and DQ 6).
