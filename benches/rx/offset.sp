* slicer input-referred offset with matched devices
.include $ROOT/build/corner/tt.spice
.include $ROOT/build/wrapped/slicer.spice

.param vref={0.74*vddq}

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* strobe through 50 ohm
VS s_src 0 PULSE(0 {vdd} 1n 50p 50p 450p 1n)
RS s_src s 50

* slow triangle on DQ, 10 mV either side of the reference at 50 uV per strobe cycle
VDQ dq_src 0 PWL(0 {vref-0.01} 5n {vref-0.01} 405n {vref+0.01} 805n {vref-0.01})
RDQA dq_src dqa 50
RDQB dq_src dqb 50

* slicer A sees a 50 ohm reference like its DQ, so only the circuit's own asymmetry remains
VREF ref_src 0 {vref}
RREFA ref_src refa 50
XSA dqa refa s qa qba vdd vss slicer

* slicer B sees a reference tap held on a MIM capacitor and adds its kickback
RREFB ref_src refb 2k
XCHB refb vss cap_cmim w=30e-6 l=30e-6 m=1
XSB dqb refb s qb qbb vdd vss slicer

* inverter loads on every output to keep the latches symmetric
XLPA1 la1 qa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XLNA1 la1 qa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLPA2 la2 qba vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XLNA2 la2 qba vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLPB1 lb1 qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XLNB1 lb1 qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XLPB2 lb2 qbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XLNB2 lb2 qbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.control
set num_threads=1
tran 1p 805n 0 10p

* find the DQ level at each output's change on the way up and down
meas tran rising_a find v(dqa) when v(qa)=0.6 rise=1 from=5n
meas tran falling_a find v(dqa) when v(qa)=0.6 fall=1 from=405n
meas tran rising_b find v(dqb) when v(qb)=0.6 rise=1 from=5n
meas tran falling_b find v(dqb) when v(qb)=0.6 fall=1 from=405n
meas tran vref_level find v(ref_src) at=1n
meas tran ref_mean_b avg v(refb) from=5n to=805n
meas tran ref_min_b min v(refb) from=5n to=805n
meas tran ref_max_b max v(refb) from=5n to=805n

let offset_matched_mv = 1000*((rising_a+falling_a)/2 - vref_level)
let hysteresis_matched_mv = 1000*(rising_a-falling_a)
let offset_held_mv = 1000*((rising_b+falling_b)/2 - vref_level)
let hysteresis_held_mv = 1000*(rising_b-falling_b)
let held_ref_shift_mv = 1000*(ref_mean_b - vref_level)
let held_ref_ripple_mv = 1000*(ref_max_b - ref_min_b)
print offset_matched_mv hysteresis_matched_mv offset_held_mv hysteresis_held_mv held_ref_shift_mv held_ref_ripple_mv
.endc
.end
