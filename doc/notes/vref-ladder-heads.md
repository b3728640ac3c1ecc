# Reference ladder: head resistance sets the step at the fast corner

## Cause

A 43 ohm rppd step segment is one third head resistance. The head has its own temperature coefficient (-950 ppm/K against +170 ppm/K for the body) and does not follow the sheet corner. With the top and bottom resistors drawn as single long rppd of the same width (l = 13.83u and 71.9u, almost all body), the step segments grow against the rest of the ladder at -40 C with the low-sheet corner. The tap sweep gave a largest step of 7.83 mV at ff, 0.17 mV under the 8 mV limit, and 6.59 mV at ss, with both tap ends moving by 0.4% VDDQ.

## Fix

Every resistor of the ladder is a string of the same unit (w=5u, l=0.56u, b=0): 17 units on top, 63 steps, 87 units at the bottom. Every tap is then an exact ratio of unit counts at all corners. The largest step is 7.55 mV at ff (VDDQ/167), and tap 0 and tap 63 stay at 0.521 and 0.898 VDDQ at tt, ss and ff.
