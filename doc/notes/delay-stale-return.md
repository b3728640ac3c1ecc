# Delay coarse cell: extra pulse when the return gate opens on a stale level

The first NAND cell gated its forward pair with pass as well as its return gate. A blocked forward pair holds the next cell's input high, so the return input of the turning cell sat at a constant high instead of following the strobe. When the code stepped up while the strobe was low, pass opened the return gate on that stale high, and one gate delay later the true (low) level arrived through the next cell. The glitch testbench at tt showed 22 edges out for 20 in at 50% and 80% of VDD for 0x7F to 0x80 at one of four phases, with a 50 ps pulse at the output.

The fix is a forward pair that always passes (its second inputs are tied high). The next cell's input then follows the strobe at every code, the cell after the turn point always turns, and back_in is a live copy of in delayed by one coarse step whenever pass rises. The same four phases of 0x7F to 0x80 and back now keep every edge.
