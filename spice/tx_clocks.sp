* Write clocks

* Bench clocks enter through the slice's own buffers, so their gate charge is metered on VDD.
* The write serializer's clocks are gated while the slice reads; the gate serializer keeps its own.
.subckt tx_clocks clk250_in clk500_in clk1g_in write_en_in clk250 clk500 clk1g wclk250 wclk500 wclk1g vdd vss

* clock entry
Xbuffer250 clk250_in clk250 vdd vss clock_buffer
Xbuffer500 clk500_in clk500 vdd vss clock_buffer
Xbuffer1g clk1g_in clk1g vdd vss clock_buffer

* write enable from the logic
Xenable write_en_in write_en vdd vss word_buffer

* gated write clocks
Xgate250 clk250 write_en wclk250 vdd vss clock_gate
Xgate500 clk500 write_en wclk500 vdd vss clock_gate
Xgate1g clk1g write_en wclk1g vdd vss clock_gate
.ends tx_clocks
