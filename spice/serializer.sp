* Write serializer 8:1

* clock inverter, sized per clock net by wn and wp
.subckt clock_inverter in out vdd vss wn=1u wp=2u
Xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
Xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends clock_inverter

.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 clk250 clk500 clk1g q vdd vss

* complement clk250, 4 latch_mux loads (about 30 fF of gate)
Xinvert250 clk250 clk250b vdd vss clock_inverter wn=4u wp=8u

* complement clk500, 2 latch_mux loads
Xinvert500 clk500 clk500b vdd vss clock_inverter wn=2u wp=4u

* complement clk1g, 1 latch_mux load
Xinvert1g clk1g clk1gb vdd vss clock_inverter wn=2u wp=4u

* 8:4 on clk250
* The word changes about 150 ps after the clk250 rising edge, while each pair shows its first
* bit. The next stage reads that bit only in the second half of the clk250 high phase.
Xpair04 d0 d4 clk250 clk250b s04 vdd vss latch_mux
Xpair15 d1 d5 clk250 clk250b s15 vdd vss latch_mux
Xpair26 d2 d6 clk250 clk250b s26 vdd vss latch_mux
Xpair37 d3 d7 clk250 clk250b s37 vdd vss latch_mux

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
