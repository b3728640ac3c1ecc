Serializer testbench, PRBS7 words at 250 MHz

.include $ROOT/build/corner/tt.spice
.include $ROOT/build/wrapped/latch_mux.spice
.include $ROOT/build/wrapped/word_buffer.spice
.include $ROOT/build/wrapped/clock_inverter.spice
.include $ROOT/spice/serializer.sp

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* aligned bench clocks through 50 ohm, first rising edges at 1 ns
Vclk250 clk250_source 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
Rclk250 clk250_source clk250 50
Vclk500 clk500_source 0 PULSE(0 {vdd} 1n 50p 50p 0.95n 2n)
Rclk500 clk500_source clk500 50
Vclk1g clk1g_source 0 PULSE(0 {vdd} 1n 50p 50p 0.45n 1n)
Rclk1g clk1g_source clk1g 50

* data words through 50 ohm
* Word n is launched by the clk250 edge at 1 + 4n ns and changes 150 ps later. Bit k of word n
* is bit 8n + k of PRBS7 (x^7 + x^6 + 1, seed all ones), so d0 leads each word on q.
Vd0 d0_source 0 PWL(0 0 13.150n 0 13.200n {vdd} 17.150n {vdd} 17.200n 0 21.150n 0 21.200n {vdd} 25.150n {vdd} 25.200n 0 37.150n 0 37.200n {vdd} 53.150n {vdd} 53.200n 0 61.150n 0 61.200n {vdd} 65.150n {vdd} 65.200n 0 77.150n 0 77.200n {vdd})
Rd0 d0_source d0 50
Vd1 d1_source 0 PWL(0 0 13.150n 0 13.200n {vdd} 17.150n {vdd} 17.200n 0 21.150n 0 21.200n {vdd} 29.150n {vdd} 29.200n 0 37.150n 0 37.200n {vdd} 49.150n {vdd} 49.200n 0 53.150n 0 53.200n {vdd} 57.150n {vdd} 57.200n 0 61.150n 0 61.200n {vdd} 65.150n {vdd} 65.200n 0 73.150n 0 73.200n {vdd})
Rd1 d1_source d1 50
Vd2 d2_source 0 PWL(0 0 9.150n 0 9.200n {vdd} 29.150n {vdd} 29.200n 0 33.150n 0 33.200n {vdd} 37.150n {vdd} 37.200n 0 53.150n 0 53.200n {vdd} 65.150n {vdd} 65.200n 0 77.150n 0 77.200n {vdd})
Rd2 d2_source d2 50
Vd3 d3_source 0 PWL(0 0 13.150n 0 13.200n {vdd} 17.150n {vdd} 17.200n 0 25.150n 0 25.200n {vdd} 29.150n {vdd} 29.200n 0 37.150n 0 37.200n {vdd} 45.150n {vdd} 45.200n 0 49.150n 0 49.200n {vdd} 57.150n {vdd} 57.200n 0 61.150n 0 61.200n {vdd} 65.150n {vdd} 65.200n 0 69.150n 0 69.200n {vdd} 77.150n {vdd} 77.200n 0)
Rd3 d3_source d3 50
Vd4 d4_source 0 PWL(0 0 5.150n 0 5.200n {vdd} 13.150n {vdd} 13.200n 0 17.150n 0 17.200n {vdd} 33.150n {vdd} 33.200n 0 37.150n 0 37.200n {vdd} 45.150n {vdd} 45.200n 0 57.150n 0 57.200n {vdd} 65.150n {vdd} 65.200n 0 69.150n 0 69.200n {vdd} 73.150n {vdd} 73.200n 0)
Rd4 d4_source d4 50
Vd5 d5_source 0 PWL(0 0 5.150n 0 5.200n {vdd} 9.150n {vdd} 9.200n 0 17.150n 0 17.200n {vdd} 21.150n {vdd} 21.200n 0 25.150n 0 25.200n {vdd} 37.150n {vdd} 37.200n 0 41.150n 0 41.200n {vdd} 53.150n {vdd} 53.200n 0 61.150n 0 61.200n {vdd} 69.150n {vdd} 69.200n 0 77.150n 0 77.200n {vdd})
Rd5 d5_source d5 50
Vd6 d6_source 0 PWL(0 0 1.150n 0 1.200n {vdd} 5.150n {vdd} 5.200n 0 13.150n 0 13.200n {vdd} 17.150n {vdd} 17.200n 0 21.150n 0 21.200n {vdd} 25.150n {vdd} 25.200n 0 29.150n 0 29.200n {vdd} 33.150n {vdd} 33.200n 0 37.150n 0 37.200n {vdd} 65.150n {vdd} 65.200n 0)
Rd6 d6_source d6 50
Vd7 d7_source 0 PWL(0 0 25.150n 0 25.200n {vdd} 29.150n {vdd} 29.200n 0 49.150n 0 49.200n {vdd} 57.150n {vdd} 57.200n 0 73.150n 0 73.200n {vdd} 77.150n {vdd} 77.200n 0)
Rd7 d7_source d7 50

* device under test
Xserializer d0 d1 d2 d3 d4 d5 d6 d7 clk250 clk500 clk1g q vdd vss serializer

* predriver input stage as the load
Xloadp load q vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xloadn load q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xloadcap load vss cap_cmim w=3.65u l=3.65u m=1

.tran 1p 86n 0 5p

.control
run
set wr_singlescale
wrdata serializer.txt v(q) v(clk250) v(clk1g) v(load)
.endc

.end
