* Mulstro read path

.subckt receiver dq dqs_t dqs_c enable
+ va5 va4 va3 va2 va1 va0 vb5 vb4 vb3 vb2 vb1 vb0
+ c7 c6 c5 c4 c3 c2 c1 c0
+ e3 e2 e1 e0 o3 o2 o1 o0 strobe4 vdd_dqs vdd vddq vss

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
xstrobe dqs_t dqs_c enable c7 c6 c5 c4 c3 c2 c1 c0 strobe strobe_b clk500 clk250 vdd_dqs vdd vss strobe_path

* half-rate slicers, each retimed on the opposite phase
xeven dq vrefa strobe even_q even_qb vdd vss slicer
xodd dq vrefb strobe_b odd_q odd_qb vdd vss slicer
xdeseven even_q strobe_b clk500 clk250 e3 e2 e1 e0 vdd vss deser4
xdesodd odd_q strobe clk500 clk250 o3 o2 o1 o0 vdd vss deser4
xs4 clk250 strobe4 vdd vss strobe4_buffer

* wire loads: pad to slicers, phases to slicers and deser4, strobe4 to the aligner
xwdq dq vss cparasitic C=15f
xwst strobe vss cparasitic C=12f
xwsb strobe_b vss cparasitic C=12f
xws4 strobe4 vss cparasitic C=10f
xwva vrefa vss cparasitic C=6f
xwvb vrefb vss cparasitic C=6f

* dummy loads on qb, so both sides of each slicer's output latch see the deser4 input's load
* (6.5 fF with its slot gates off, 18.6 fF with one on, AC at tt)
xdqbe even_qb vss cparasitic C=12f
xdqbo odd_qb vss cparasitic C=12f
.ends receiver
