# deser4 slot enables late at the slow corner

The first deser4 latched clk500 and clk250 while its own clk was low and decoded the slot enables behind that latch. In the even instance the divider edge arrives while that latch is open, so latch, decode, enable mux and register master all had to settle between the divider edge (S rising plus the divider delay) and S falling. At ss/105 C this path took more than 300 ps, and with a 200 ps divider delay about half of the even bits went to the wrong register at every overdrive. With 10 mV of overdrive the slicer output itself also arrived too close to the register edge at ss (383 ps from S to q falling against a 500 ps half cycle), so 14 of 132 odd bits were lost.

The deser4 now loads clk500 and clk250 into two flip-flops on the falling edge of its clk, which is the decision edge of its slicer in both instances. The slot is therefore the divider count present at the decision edge, the divider delay only has to lie between the flip-flop hold time and half a strobe cycle less its setup time, and the decode has a full half cycle to settle. The output registers run on a copy of clk delayed by four inverters, two of them with 0.3 um gates, so they sample the slicer later in its valid window. Hold is not at risk because the slicer output changes again only after the next decision edge.
