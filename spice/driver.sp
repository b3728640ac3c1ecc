* Mulstro DQ driver
.subckt driver pad data drive_en odt_en pu6 pu5 pu4 pu3 pu2 pu1 pu0 pd6 pd5 pd4 pd3 pd2 pd1 pd0 vdd vddq vss

* gate drive
xpredriver data odt_en drive_en pu_n pd vddq vss predriver

* pull-down legs, six for 40 ohm
xpd1 pad pd pd6 pd5 pd4 pd3 pd2 pd1 pd0 vss pd_leg
xpd2 pad pd pd6 pd5 pd4 pd3 pd2 pd1 pd0 vss pd_leg
xpd3 pad pd pd6 pd5 pd4 pd3 pd2 pd1 pd0 vss pd_leg
xpd4 pad pd pd6 pd5 pd4 pd3 pd2 pd1 pd0 vss pd_leg
xpd5 pad pd pd6 pd5 pd4 pd3 pd2 pd1 pd0 vss pd_leg
xpd6 pad pd pd6 pd5 pd4 pd3 pd2 pd1 pd0 vss pd_leg

* pull-up legs, four for 60 ohm, also the termination
xpu1 pad pu_n pu6 pu5 pu4 pu3 pu2 pu1 pu0 vddq vss pu_leg
xpu2 pad pu_n pu6 pu5 pu4 pu3 pu2 pu1 pu0 vddq vss pu_leg
xpu3 pad pu_n pu6 pu5 pu4 pu3 pu2 pu1 pu0 vddq vss pu_leg
xpu4 pad pu_n pu6 pu5 pu4 pu3 pu2 pu1 pu0 vddq vss pu_leg

* pad protection
* The clamp diodes go to vddq, the supply the pad swings to. vdd reaches no device here.
xesdup vddq pad vss diodevdd_2kv
xesddown vddq pad vss diodevss_2kv

* wire loads
* pd runs 100 um along the six pull-down legs, pu_n 80 um along the four pull-up legs
xwirepd pd vss cparasitic C=10f
xwirepu pu_n vss cparasitic C=8f
* code buses, static, along the same legs
xwirepu6 pu6 vss cparasitic C=8f
xwirepu5 pu5 vss cparasitic C=8f
xwirepu4 pu4 vss cparasitic C=8f
xwirepu3 pu3 vss cparasitic C=8f
xwirepu2 pu2 vss cparasitic C=8f
xwirepu1 pu1 vss cparasitic C=8f
xwirepu0 pu0 vss cparasitic C=8f
xwirepd6 pd6 vss cparasitic C=10f
xwirepd5 pd5 vss cparasitic C=10f
xwirepd4 pd4 vss cparasitic C=10f
xwirepd3 pd3 vss cparasitic C=10f
xwirepd2 pd2 vss cparasitic C=10f
xwirepd1 pd1 vss cparasitic C=10f
xwirepd0 pd0 vss cparasitic C=10f
* pad bus, 120 um of wide metal across all ten legs and the clamps
xwirepad pad vss cparasitic C=15f
.ends driver

* Mulstro DQS termination
* The strobe pads receive only, so they carry the four pull-up legs with pu_n held low.
.subckt dqs_termination pad pu6 pu5 pu4 pu3 pu2 pu1 pu0 vddq vss
xpu1 pad vss pu6 pu5 pu4 pu3 pu2 pu1 pu0 vddq vss pu_leg
xpu2 pad vss pu6 pu5 pu4 pu3 pu2 pu1 pu0 vddq vss pu_leg
xpu3 pad vss pu6 pu5 pu4 pu3 pu2 pu1 pu0 vddq vss pu_leg
xpu4 pad vss pu6 pu5 pu4 pu3 pu2 pu1 pu0 vddq vss pu_leg

* pad protection
xesdup vddq pad vss diodevdd_2kv
xesddown vddq pad vss diodevss_2kv

* pad bus across the four legs and the clamps
xwirepad pad vss cparasitic C=8f
.ends dqs_termination
