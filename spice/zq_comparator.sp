* Mulstro ZQ comparator
.subckt zq_comparator zq replica select_pd cal_clk swap above vdd vddq vss

* input select
xselect zq replica select_pd ref_divider sense ref vdd vss zq_select

* reference at VDDQ/2
* Each half is four 4 kohm units, two in series and two in parallel, so that the
* units' own mismatch averages and the tap stays within a few mV of VDDQ/2.
* The divider draws 150 uA from VDDQ.
xrtop1 vddq topa vss rppd w=1u l=15u b=0 m=1
xrtop2 topa ref_divider vss rppd w=1u l=15u b=0 m=1
xrtop3 vddq topb vss rppd w=1u l=15u b=0 m=1
xrtop4 topb ref_divider vss rppd w=1u l=15u b=0 m=1
xrbot1 ref_divider bota vss rppd w=1u l=15u b=0 m=1
xrbot2 bota vss vss rppd w=1u l=15u b=0 m=1
xrbot3 ref_divider botb vss rppd w=1u l=15u b=0 m=1
xrbot4 botb vss vss rppd w=1u l=15u b=0 m=1

* The slicer kicks back into both inputs at each decision. This capacitor makes the divider as
* stiff a source as the pad, so that the kickback stays common-mode and does not move the trip
* with the node. 20 um x 20 um of MIM, about 0.6 pF, settles through the divider in 1.2 ns.
xcref ref_divider vss cap_cmim w=20u l=20u m=1

* input swap
xswap sense ref swap inp inn vdd vss zq_swap

* slicer, above is its q
xslicer inp inn cal_clk above above_b vdd vss slicer

* wire loads
* ref runs 40 um from the divider to the swap
xwireref ref_divider vss cparasitic C=4f
.ends zq_comparator
