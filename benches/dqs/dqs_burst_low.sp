* DQS front end burst, reduced swing
.include $ROOT/build/corner/tt.spice
.include $ROOT/build/wrapped/dqs_rx.spice
.include $ROOT/build/wrapped/dqs_gate.spice
.include $ROOT/build/wrapped/divider.spice
.include $ROOT/build/wrapped/strobe_distribution.spice
.include $ROOT/build/wrapped/delay_coarse.spice

* Source levels give 0.4 V differential peak at a 0.85 V common mode with 150 ps edges, a stand-in
* for the channel's loss on the toggling strobe. Idle stays at VDDQ.
.param hi=0.95 lo=0.283 tr=150p

.subckt bench_inverter in out vdd vss
XMN out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends

* supplies, one per block for its own current
Vddq vddq 0 {vddq}
Vrx vdd_rx 0 {vdd}
Vgate vdd_gate 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vbench vdd 0 {vdd}

* DRAM driver, 40 ohm to the source level, idle at VDDQ
Vdqs_t drive_t 0 PWL(
+ 0 {vddq} 3e-9 {vddq} {3e-9+tr} {lo} 4.0e-9 {lo}
+ {4.0e-9+tr} {hi} 4.5e-9 {hi} {4.5e-9+tr} {lo} 5.0e-9 {lo}
+ {5.0e-9+tr} {hi} 5.5e-9 {hi} {5.5e-9+tr} {lo} 6.0e-9 {lo}
+ {6.0e-9+tr} {hi} 6.5e-9 {hi} {6.5e-9+tr} {lo} 7.0e-9 {lo}
+ {7.0e-9+tr} {hi} 7.5e-9 {hi} {7.5e-9+tr} {lo} 8.0e-9 {lo}
+ {8.0e-9+tr} {hi} 8.5e-9 {hi} {8.5e-9+tr} {lo} 9.0e-9 {lo}
+ {9.0e-9+tr} {hi} 9.5e-9 {hi} {9.5e-9+tr} {lo} 10.0e-9 {lo}
+ {10.0e-9+tr} {hi} 10.5e-9 {hi} {10.5e-9+tr} {lo} 11.0e-9 {lo}
+ {11.0e-9+tr} {hi} 11.5e-9 {hi} {11.5e-9+tr} {lo} 12.0e-9 {lo}
+ {12.0e-9+tr} {hi} 12.5e-9 {hi} {12.5e-9+tr} {lo} 14e-9 {lo}
+ {14e-9+tr} {vddq})
Vdqs_c drive_c 0 PWL(
+ 0 {vddq} 3e-9 {vddq} {3e-9+tr} {hi} 4.0e-9 {hi}
+ {4.0e-9+tr} {lo} 4.5e-9 {lo} {4.5e-9+tr} {hi} 5.0e-9 {hi}
+ {5.0e-9+tr} {lo} 5.5e-9 {lo} {5.5e-9+tr} {hi} 6.0e-9 {hi}
+ {6.0e-9+tr} {lo} 6.5e-9 {lo} {6.5e-9+tr} {hi} 7.0e-9 {hi}
+ {7.0e-9+tr} {lo} 7.5e-9 {lo} {7.5e-9+tr} {hi} 8.0e-9 {hi}
+ {8.0e-9+tr} {lo} 8.5e-9 {lo} {8.5e-9+tr} {hi} 9.0e-9 {hi}
+ {9.0e-9+tr} {lo} 9.5e-9 {lo} {9.5e-9+tr} {hi} 10.0e-9 {hi}
+ {10.0e-9+tr} {lo} 10.5e-9 {lo} {10.5e-9+tr} {hi} 11.0e-9 {hi}
+ {11.0e-9+tr} {lo} 11.5e-9 {lo} {11.5e-9+tr} {hi} 12.0e-9 {hi}
+ {12.0e-9+tr} {lo} 12.5e-9 {lo} {12.5e-9+tr} {hi} 14e-9 {hi}
+ {14e-9+tr} {vddq})
Rdrive_t drive_t pad_t 40
Rdrive_c drive_c pad_c 40

* termination and pad capacitance
Rterm_t pad_t vddq 60
Rterm_c pad_c vddq 60
Cpad_t pad_t 0 200f
Cpad_c pad_c 0 200f

* gate enable from the pattern serializer copy
Venable enable_source 0 PWL(0 0 3.5e-9 0 3.55e-9 {vdd} 13.5e-9 {vdd} 13.55e-9 0)
Renable enable_source enable 50

* device under test
Xrx pad_t pad_c strobe vdd_rx 0 dqs_rx
Xgate strobe enable gated vdd_gate 0 dqs_gate
Xreset enable rst vdd 0 bench_inverter
Xdiv gated rst clk500 clk250 vdd_div 0 divider

* next stages: the byte's distribution buffer with its wire and eight first cells, two deser4 per divider output
Xline gated line_in vdd 0 strobe_distribution
Xwline line_in 0 cparasitic C=64f
Xcell0 line_in next0 0 back0 0 vdd vdd 0 delay_coarse
Xcell1 line_in next1 0 back1 0 vdd vdd 0 delay_coarse
Xcell2 line_in next2 0 back2 0 vdd vdd 0 delay_coarse
Xcell3 line_in next3 0 back3 0 vdd vdd 0 delay_coarse
Xcell4 line_in next4 0 back4 0 vdd vdd 0 delay_coarse
Xcell5 line_in next5 0 back5 0 vdd vdd 0 delay_coarse
Xcell6 line_in next6 0 back6 0 vdd vdd 0 delay_coarse
Xcell7 line_in next7 0 back7 0 vdd vdd 0 delay_coarse
Xload500a clk500 load500a vdd 0 bench_inverter
Xload500b clk500 load500b vdd 0 bench_inverter
Xload250a clk250 load250a vdd 0 bench_inverter
Xload250b clk250 load250b vdd 0 bench_inverter

* differential pad voltage, for measurement only
Bdiff diff 0 V=v(pad_t)-v(pad_c)

* supply level for the control section
.csparam supply={vdd}

.tran 1p 16n

.control
run
let half = supply/2

* measure receiver delay and duty cycle on the fourth burst cycle
meas tran pad_rise when v(diff)=0 rise=1 td=7.9n
meas tran pad_fall when v(diff)=0 fall=1 td=7.9n
meas tran pad_next when v(diff)=0 rise=1 td=8.6n
meas tran rx_rise when v(strobe)=half rise=1 td=$&pad_rise
meas tran rx_fall when v(strobe)=half fall=1 td=$&pad_fall
meas tran rx_next when v(strobe)=half rise=1 td=$&pad_next
meas tran gate_rise when v(gated)=half rise=1 td=$&rx_rise
meas tran gate_fall when v(gated)=half fall=1 td=$&rx_fall
meas tran gate_next when v(gated)=half rise=1 td=$&rx_next
let rx_delay_rise_ps = (rx_rise - pad_rise)*1e12
let rx_delay_fall_ps = (rx_fall - pad_fall)*1e12
let pad_high_ps = (pad_fall - pad_rise)*1e12
let rx_high_ps = (rx_fall - rx_rise)*1e12
let rx_dcd_ps = (2*rx_fall - rx_rise - rx_next)*1e12
let rx_duty_percent = 100*(rx_fall - rx_rise)/(rx_next - rx_rise)
let gate_delay_rise_ps = (gate_rise - rx_rise)*1e12
let gate_delay_fall_ps = (gate_fall - rx_fall)*1e12
let gated_dcd_ps = (2*gate_fall - gate_rise - gate_next)*1e12
let gated_duty_percent = 100*(gate_fall - gate_rise)/(gate_next - gate_rise)
echo "receiver and gate"
print pad_high_ps rx_delay_rise_ps rx_delay_fall_ps rx_high_ps rx_dcd_ps rx_duty_percent
print gate_delay_rise_ps gate_delay_fall_ps gated_dcd_ps gated_duty_percent

* count gated edges at three levels, so a runt pulse shows as a mismatch
let low_level = supply*0.2
let high_level = supply*0.8
let above = v(gated) gt half
let count = length(above)
let edges = mean(abs(above[1,count-1] - above[0,count-2]))*(count-1)
let above = v(gated) gt low_level
let edges_low = mean(abs(above[1,count-1] - above[0,count-2]))*(count-1)
let above = v(gated) gt high_level
let edges_high = mean(abs(above[1,count-1] - above[0,count-2]))*(count-1)
let above = v(clk500) gt half
let clk500_edges = mean(abs(above[1,count-1] - above[0,count-2]))*(count-1)
let above = v(clk250) gt half
let clk250_edges = mean(abs(above[1,count-1] - above[0,count-2]))*(count-1)
echo "edge counts, expected 18 gated, 10 clk500 and 6 clk250 with the reset edge"
print edges edges_low edges_high clk500_edges clk250_edges

* measure divider clock to output on gated rising edges 5, 6 and 7
let edge5 = gate_rise
let edge6 = gate_next
meas tran edge7 when v(gated)=half rise=3 td=$&pad_rise
meas tran c500_rise when v(clk500)=half rise=1 td=$&edge5
meas tran c250_rise when v(clk250)=half rise=1 td=$&edge5
meas tran c500_fall when v(clk500)=half fall=1 td=$&edge6
meas tran c250_fall when v(clk250)=half fall=1 td=$&edge7
let clk500_rise_ps = (c500_rise - edge5)*1e12
let clk250_rise_ps = (c250_rise - edge5)*1e12
let clk500_fall_ps = (c500_fall - edge6)*1e12
let clk250_fall_ps = (c250_fall - edge7)*1e12
echo "divider clock to output"
print clk500_rise_ps clk250_rise_ps clk500_fall_ps clk250_fall_ps

* check divider phase after reset and the levels held by reset
meas tran first_gated when v(gated)=half rise=1 td=3n
meas tran first_500 when v(clk500)=half rise=1 td=3n
meas tran first_250 when v(clk250)=half rise=1 td=3n
meas tran rst_fall when v(rst)=half fall=1 td=3n
let first_clk500_ps = (first_500 - first_gated)*1e12
let first_clk250_ps = (first_250 - first_gated)*1e12
let reset_lead_ps = (first_gated - rst_fall)*1e12
meas tran clk500_in_reset find v(clk500) at=3.4n
meas tran clk250_in_reset find v(clk250) at=3.4n
meas tran clk500_after find v(clk500) at=15.5n
meas tran clk250_after find v(clk250) at=15.5n
echo "divider phase"
print reset_lead_ps first_clk500_ps first_clk250_ps clk500_in_reset clk250_in_reset clk500_after clk250_after

* average supply current over the burst and in idle
meas tran rx_burst_current avg i(Vrx) from=5n to=13n
meas tran gate_burst_current avg i(Vgate) from=5n to=13n
meas tran div_burst_current avg i(Vdiv) from=5n to=13n
meas tran rx_idle_current avg i(Vrx) from=1n to=2.9n
meas tran strobe_idle avg v(strobe) from=1n to=2.9n
let rx_pj_per_bit = -rx_burst_current*supply/2e9*1e12
let gate_pj_per_bit = -gate_burst_current*supply/2e9*1e12
let div_pj_per_bit = -div_burst_current*supply/2e9*1e12
let rx_idle_ua = -rx_idle_current*1e6
echo "energy at 2 Gb/s"
print rx_pj_per_bit gate_pj_per_bit div_pj_per_bit rx_idle_ua strobe_idle
.endc
.end
