# Delay fine stage: bus port netlisted as one node

The fine stage first had a single input pin labelled code[2:0]. xschem wrote it into the subcircuit line as the one token `code[2],code[1],code[0]`, so an instance with seven nodes mapped the code bits onto vdd and vss and the output sat at mid-rail.

The fix is one input pin for each bit (code[2], code[1], code[0]), which the netlister writes as three ports in that order. Check the `.subckt` line of the wrapped netlist after any change to the pins.
