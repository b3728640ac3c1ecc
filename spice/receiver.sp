* Mulstro read path

* phase inverter
.subckt rx_inv in out vdd vss
xmn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends rx_inv

* always-on pass gate to match one inverter delay in the true phase
.subckt rx_pass in out vdd vss
xmn in vdd out vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmp in vss out vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends rx_pass

.subckt strobe_path dqs_t dqs_c enable c7 c6 c5 c4 c3 c2 c1 c0 strobe strobe_b clk500 clk250 vdd vss

* strobe receiver, gate and delay line pair
xrx dqs_t dqs_c rx_out vdd vss dqs_rx
xgate rx_out enable gated vdd vss dqs_gate
* the enable passes through the second chain, which shares the decoder, so no edge in flight is lost
xline gated delayed enable en_delayed c7 c6 c5 c4 c3 c2 c1 c0 vdd vss delay_line_pair

* strobe phases: two inverters against one inverter and a pass gate
xs1 delayed s_n vdd vss rx_inv
xs2 s_n strobe vdd vss rx_inv
xb1 delayed sb_n vdd vss rx_inv
xb2 sb_n strobe_b vdd vss rx_pass

* divider reset from the delayed enable
xeninv en_delayed div_rst vdd vss rx_inv
xdiv strobe div_rst clk500 clk250 vdd vss divider

* wire loads: line to phase buffers, enable copy to the divider
xwdel delayed vss cparasitic C=8f
xwen en_delayed vss cparasitic C=4f
.ends strobe_path

.subckt receiver dq dqs_t dqs_c enable
+ va5 va4 va3 va2 va1 va0 vb5 vb4 vb3 vb2 vb1 vb0
+ c7 c6 c5 c4 c3 c2 c1 c0
+ e3 e2 e1 e0 o3 o2 o1 o0 strobe4 vdd vddq vss

* reference ladder and one tap per slicer
xladder
+ tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50 tap49 tap48
+ tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34 tap33 tap32
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ vddq vss vref_ladder
xsela
+ tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50 tap49 tap48
+ tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34 tap33 tap32
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ va5 va4 va3 va2 va1 va0 vrefa vdd vss vref_select
xselb
+ tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53 tap52 tap51 tap50 tap49 tap48
+ tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37 tap36 tap35 tap34 tap33 tap32
+ tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21 tap20 tap19 tap18 tap17 tap16
+ tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ vb5 vb4 vb3 vb2 vb1 vb0 vrefb vdd vss vref_select

* strobe path
xstrobe dqs_t dqs_c enable c7 c6 c5 c4 c3 c2 c1 c0 strobe strobe_b clk500 clk250 vdd vss strobe_path

* half-rate slicers, each retimed on the opposite phase
xeven dq vrefa strobe even_q even_qb vdd vss slicer
xodd dq vrefb strobe_b odd_q odd_qb vdd vss slicer
xdeseven even_q strobe_b clk500 clk250 e3 e2 e1 e0 vdd vss deser4
xdesodd odd_q strobe clk500 clk250 o3 o2 o1 o0 vdd vss deser4
xs4 clk250 s4_n vdd vss rx_inv
xs4b s4_n strobe4 vdd vss rx_inv

* wire loads: pad to slicers, phases to slicers and deser4
xwdq dq vss cparasitic C=15f
xwst strobe vss cparasitic C=12f
xwsb strobe_b vss cparasitic C=12f
xwva vrefa vss cparasitic C=6f
xwvb vrefb vss cparasitic C=6f
.ends receiver
