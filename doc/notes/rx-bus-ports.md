# Bus ports of xschem netlists left open in ngspice

The first deser4 testbench run showed all four output registers following the slicer together, and every internal node of the deser4 sat near 0.5 V. xschem writes a bus port such as `q[3:0]` as `q[3],q[2],q[1],q[0]` on the `.subckt` line. ngspice 45 accepts a port list with two comma-joined bits, but with four bits it leaves the ports after the bus unconnected, so `vdd` and `vss` of the cell were floating. No error or warning is printed.

The commas must be replaced by spaces before the netlist is included. The netlist rule in the Makefile now runs `mulstro.subckt --ports` on every fresh netlist, so rebuild `build/netlist/` and `build/wrapped/` from netlists written before that rule was added.
