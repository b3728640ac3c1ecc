* driver pad edges into 60 ohm to VDDQ
.include $ROOT/build/corner/tt.spice
.include $ROOT/build/wrapped/predriver.spice
.include $ROOT/build/wrapped/pd_leg.spice
.include $ROOT/build/wrapped/pu_leg.spice
.include $ROOT/spice/driver.sp

* supplies
vq vddq 0 {vddq}
vd vdd 0 {vdd}

* codes picked by the ZQ search at tt, pull-up 33 and pull-down 29
vpu6 pu6 0 0
vpu5 pu5 0 {vdd}
vpu4 pu4 0 0
vpu3 pu3 0 0
vpu2 pu2 0 0
vpu1 pu1 0 0
vpu0 pu0 0 {vdd}
vpd6 pd6 0 0
vpd5 pd5 0 0
vpd4 pd4 0 {vdd}
vpd3 pd3 0 {vdd}
vpd2 pd2 0 {vdd}
vpd1 pd1 0 0
vpd0 pd0 0 {vdd}

* write mode, 1010 at 2 Gb/s through 50 ohm with 50 ps edges
vdrive drive_en 0 {vdd}
vodt odt_en 0 {vdd}
vsource source 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
rsource source data 50

xdriver pad data drive_en odt_en pu6 pu5 pu4 pu3 pu2 pu1 pu0 pd6 pd5 pd4 pd3 pd2 pd1 pd0 vdd vddq 0 driver

* far-end termination
rterm pad vddq 60

.control
tran 1p 5n
meas tran high max v(pad) from=3.2n to=3.45n
meas tran low min v(pad) from=3.7n to=3.95n
let mid = (high + low) / 2
let v20 = low + 0.2 * (high - low)
let v80 = low + 0.8 * (high - low)
let half = mean(v(vdd)) / 2
meas tran rise trig v(pad) val=$&v20 rise=3 targ v(pad) val=$&v80 rise=3
meas tran fall trig v(pad) val=$&v80 fall=3 targ v(pad) val=$&v20 fall=3
meas tran rise_delay trig v(data) val=$&half rise=3 targ v(pad) val=$&mid rise=3
meas tran fall_delay trig v(data) val=$&half fall=3 targ v(pad) val=$&mid fall=3
meas tran pd_rise trig v(xdriver.pd) val=0.24 rise=3 targ v(xdriver.pd) val=0.96 rise=3
meas tran pd_fall trig v(xdriver.pd) val=0.96 fall=3 targ v(xdriver.pd) val=0.24 fall=3
meas tran pu_n_rise trig v(xdriver.pu_n) val=0.24 rise=3 targ v(xdriver.pu_n) val=0.96 rise=3
meas tran pu_n_fall trig v(xdriver.pu_n) val=0.96 fall=3 targ v(xdriver.pu_n) val=0.24 fall=3
meas tran supply_current avg i(vq) from=2n to=4n
let skew = rise_delay - fall_delay
print high low rise fall rise_delay fall_delay skew
.endc
.end
