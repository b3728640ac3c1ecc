* Write serializer 8:1

.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 clk250 clk500 clk1g q vdd vss

* word from the logic's output register
Xword0 d0 b0 vdd vss word_buffer
Xword1 d1 b1 vdd vss word_buffer
Xword2 d2 b2 vdd vss word_buffer
Xword3 d3 b3 vdd vss word_buffer
Xword4 d4 b4 vdd vss word_buffer
Xword5 d5 b5 vdd vss word_buffer
Xword6 d6 b6 vdd vss word_buffer
Xword7 d7 b7 vdd vss word_buffer

* complement clk250, 4 latch_mux loads (about 30 fF of gate), two inverters in parallel
Xinvert250a clk250 clk250b vdd vss clock_inverter
Xinvert250b clk250 clk250b vdd vss clock_inverter

* complement clk500, 2 latch_mux loads
Xinvert500 clk500 clk500b vdd vss clock_inverter

* complement clk1g, 1 latch_mux load
Xinvert1g clk1g clk1gb vdd vss clock_inverter

* 8:4 on clk250
* The word changes about 150 ps after the clk250 rising edge, while each pair shows its first
* bit. The next stage reads that bit only in the second half of the clk250 high phase.
Xpair04 b0 b4 clk250 clk250b s04 vdd vss latch_mux
Xpair15 b1 b5 clk250 clk250b s15 vdd vss latch_mux
Xpair26 b2 b6 clk250 clk250b s26 vdd vss latch_mux
Xpair37 b3 b7 clk250 clk250b s37 vdd vss latch_mux

* 4:2 on clk500, clock ports swapped
* The last two stages show their first input while their clock is low, in the second half of
* each input bit, and latch the second input at their clock's rising edge. Every input then
* changes after the stage has let go of it, and the output edges follow the faster clock alone.
* Hold relies on the driving stage's clock-to-output exceeding this stage's clock inverter delay.
Xeven s04 s26 clk500b clk500 s0246 vdd vss latch_mux
Xodd s15 s37 clk500b clk500 s1357 vdd vss latch_mux

* 2:1 on clk1g, clock ports swapped
Xlast s0246 s1357 clk1gb clk1g q vdd vss latch_mux

* wire loads between stages, 20 um each
Xwire04 s04 vss cparasitic C=2f
Xwire15 s15 vss cparasitic C=2f
Xwire26 s26 vss cparasitic C=2f
Xwire37 s37 vss cparasitic C=2f
Xwire0246 s0246 vss cparasitic C=2f
Xwire1357 s1357 vss cparasitic C=2f

* wire loads on clock nets, 40 um at 250 MHz, 25 um at 500 MHz, 15 um at 1 GHz
Xwire250 clk250 vss cparasitic C=4f
Xwire250b clk250b vss cparasitic C=4f
Xwire500 clk500 vss cparasitic C=2.5f
Xwire500b clk500b vss cparasitic C=2.5f
Xwire1g clk1g vss cparasitic C=1.5f
Xwire1gb clk1gb vss cparasitic C=1.5f

.ends serializer
