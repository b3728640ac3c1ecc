# Driver legs: trim step at the fast corner

## Cause

The binary trim adds MOS conductance, and MOS conductance changes by about 2 to 1 between the slow corner (105 C, 1.14 V) and the fast corner (-40 C, 1.26 V), while rppd changes by only 1.23 to 1. The fast corner lands at a low code, where one code step is largest, and the slow corner needs the whole trim to reach 204 ohm. With the rppd part near 60% of the leg, the pull-up step at the fast landing came out at 4.2 ohm, above the 3.6 ohm (1.5%) allowed.

## Fix

rppd is set to 132 ohm at typical (55% of 240 ohm, w=10u l=4.82u), the trim unit was made smaller and the always-on device larger. The pull-up step at the fast landing is then 3.5 ohm, code 0 at the fast corner is 280 ohm and code 127 at the slow corner is 200 ohm. Note that rppd is 119 ohm at the fast corner, 50% of the leg there. A larger rppd share breaks the fast-corner step again, unless each trim unit gets an rppd segment of its own to narrow its corner spread.
