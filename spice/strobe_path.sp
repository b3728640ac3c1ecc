* Mulstro strobe path

.subckt strobe_path dqs_t dqs_c enable c7 c6 c5 c4 c3 c2 c1 c0 strobe strobe_b clk500 clk250 vdd_dqs vdd vss

* strobe receiver and gate, which a byte's eight DQ share, on their own supply
xrx dqs_t dqs_c rx_out vdd_dqs vss dqs_rx
xgate rx_out enable gated vdd_dqs vss dqs_gate

* byte distribution: the gated strobe and the enable each drive the eight lines through a buffer of their own
xstrobe_buffer gated line_in vdd_dqs vss strobe_distribution
xenable_buffer enable enable_in vdd_dqs vss strobe_distribution

* the enable passes through the second chain, which shares the decoder, so no edge in flight is lost
xline line_in delayed enable_in en_delayed c7 c6 c5 c4 c3 c2 c1 c0 vdd vss delay_line_pair

* each chain ends in one restoring inverter of the same size, which sits beside the chain's last stage
xphases delayed strobe strobe_b vdd vss strobe_phases
xreset en_delayed div_rst vdd vss reset_buffer

* divider on the true phase, reset while the delayed enable is low
xdiv strobe div_rst clk500 clk250 vdd vss divider

* wire load: reset buffer to the divider, 40 um
xwrst div_rst vss cparasitic C=4f

* byte wire: eight slices at 60 um with the DQS pair in the middle, 240 um of trunk each way and 20 um to each line
xwline line_in vss cparasitic C=64f
xwenable enable_in vss cparasitic C=64f

* the seven other lines' first coarse cells, turning as at code 0, on each distribution wire
xline_load1 line_in line_next1 vss line_back1 vss vdd vdd vss delay_coarse
xline_load2 line_in line_next2 vss line_back2 vss vdd vdd vss delay_coarse
xline_load3 line_in line_next3 vss line_back3 vss vdd vdd vss delay_coarse
xline_load4 line_in line_next4 vss line_back4 vss vdd vdd vss delay_coarse
xline_load5 line_in line_next5 vss line_back5 vss vdd vdd vss delay_coarse
xline_load6 line_in line_next6 vss line_back6 vss vdd vdd vss delay_coarse
xline_load7 line_in line_next7 vss line_back7 vss vdd vdd vss delay_coarse
xenable_load1 enable_in enable_next1 vss enable_back1 vss vdd vdd vss delay_coarse
xenable_load2 enable_in enable_next2 vss enable_back2 vss vdd vdd vss delay_coarse
xenable_load3 enable_in enable_next3 vss enable_back3 vss vdd vdd vss delay_coarse
xenable_load4 enable_in enable_next4 vss enable_back4 vss vdd vdd vss delay_coarse
xenable_load5 enable_in enable_next5 vss enable_back5 vss vdd vdd vss delay_coarse
xenable_load6 enable_in enable_next6 vss enable_back6 vss vdd vdd vss delay_coarse
xenable_load7 enable_in enable_next7 vss enable_back7 vss vdd vdd vss delay_coarse
.ends strobe_path
