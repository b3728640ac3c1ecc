* Mulstro strobe path

.subckt strobe_path dqs_t dqs_c enable c7 c6 c5 c4 c3 c2 c1 c0 strobe strobe_b clk500 clk250 vdd_dqs vdd vss

* strobe receiver and gate, which a byte's eight DQ share, on their own supply
xrx dqs_t dqs_c rx_out vdd_dqs vss dqs_rx
xgate rx_out enable gated vdd_dqs vss dqs_gate

* the enable passes through the second chain, which shares the decoder, so no edge in flight is lost
xline gated delayed enable en_delayed c7 c6 c5 c4 c3 c2 c1 c0 vdd vss delay_line_pair

* each chain ends in one restoring inverter of the same size, which sits beside the chain's last stage
xphases delayed strobe strobe_b vdd vss strobe_phases
xreset en_delayed div_rst vdd vss reset_buffer

* divider on the true phase, reset while the delayed enable is low
xdiv strobe div_rst clk500 clk250 vdd vss divider

* wire load: reset buffer to the divider, 40 um
xwrst div_rst vss cparasitic C=4f
.ends strobe_path
