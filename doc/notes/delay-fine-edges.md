# Delay fine stage: unequal edges with NMOS-only load switches

The first fine stage switched its MOS loads with NMOS transistors alone. An NMOS switch passes a high level only up to VDD minus its threshold, so the load took part fully in one edge and partly in the other. At ss (1.14 V, 105 C) with fine code 7 the rising and falling delays differed by 160 ps, which would eat the whole duty-cycle budget of the strobe path.

The fix is a transmission-gate switch for each load, with half of the load as an NMOS capacitor to vss and half as a PMOS capacitor to vdd, so both edges see the same charge swing. The complement of each code bit is made inside the cell, and the first inverter has a wider NMOS (1.0/0.75 um) because the kit's PMOS is relatively strong. With fine code 7 the rising and falling delays now differ by 24 ps at tt and 39 ps at ss.
