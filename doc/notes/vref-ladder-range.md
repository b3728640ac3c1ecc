# Reference ladder: the read eye reaches past tap 0

## What was seen

In the 16-sample mismatch run of the vref bench at tt (schematic, seeds 1 to 16), the reference search of slicer B in sample 9 walked down from the middle code to code 0 without a single error and set its error flag, so the sample gave no offset. That slicer's threshold lies 19 mV above its tap (17.4 mV after a 0, 20.6 mV after a 1). The other 15 samples trained with offsets of 5.9 mV or less.

## Cause

The ladder spans 0.521 to 0.898 VDDQ, centred at 0.710 VDDQ. The modelled read eye at the trained phase is 390 mV high at tt and centred at 0.840 V (0.700 VDDQ), so its highest zero sits at 0.645 V, only 20 mV above tap 0 (0.625 V), while its lowest one (1.035 V) sits 43 mV below tap 63. Even without mismatch, the slicers' thresholds lie about 4 mV above their taps at tt. A slicer whose threshold lies about 20 mV or more above its tap (after the decision that precedes the highest zero) never errs on zeros at any code, so the search finds no lower edge and cannot centre. The eye scales with VDDQ, so the same holds at ss and ff.

## Fix

Two units moved from the bottom string to the top string of cells/vref_ladder.sch (top 19 units, bottom 85 units). The taps now span 85/167 = 0.509 to 148/167 = 0.886 VDDQ, centred at 0.698 VDDQ, and the step stays VDDQ/167. At tt this leaves 34 mV between tap 0 and the highest zero and 28 mV between the lowest one and tap 63, so a slicer trains while its threshold lies between -28 and +34 mV from its tap. The untrained offsets of the mismatch run lie between -7 and +19 mV. With the change, the 16-sample run at tt (`signoff sim signoff/mulstro.toml vref --corner tt`, schematic) trained every slicer, with a worst offset of 5.9 mV.
