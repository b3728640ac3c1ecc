* vref kickback from one slicer input at 1 GHz
.include $ROOT/build/corner/tt.spice
.include $ROOT/build/wrapped/vref_ladder.spice
.include $ROOT/build/wrapped/vref_select.spice

* supplies
vvddq vddq 0 {vddq}
vvdd vdd 0 {vdd}

* ladder and one selector at code 32
xladder t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40
+ t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14
+ t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vddq 0 vref_ladder
xselect t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40
+ t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14
+ t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 c5 c4 c3 c2 c1 c0 vref vdd 0 vref_select
vc5 c5 0 {vdd}
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

* StrongARM input device on vref: each 1 GHz decision pulls its drain from VDD
* to 0.2 V and its tail node from 0.6 V to ground, driven through 50 ohm
xinput drain vref tail 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
vdrain drive_drain 0 pulse({vdd} 0.2 1n 50p 50p 450p 1n)
rdrain drive_drain drain 50
vtail drive_tail 0 pulse(0.6 0 1n 50p 50p 450p 1n)
rtail drive_tail tail 50

.tran 10p 30n 0 10p

.control
run
meas tran before find v(vref) at=25.99n
meas tran after find v(vref) at=26.2n
meas tran vref_max max v(vref) from=1n to=30n
meas tran vref_min min v(vref) from=1n to=30n
let kick_mv = 1e3 * (before - after)
let span_mv = 1e3 * (vref_max - vref_min)
echo "kickback_step_mv = $&kick_mv"
echo "kickback_span_mv = $&span_mv"
.endc
.end
