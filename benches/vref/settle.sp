* vref settling after a code change
.include $ROOT/build/corner/tt.spice
.include $ROOT/build/wrapped/vref_ladder.spice
.include $ROOT/build/wrapped/vref_select.spice

* supplies
vvddq vddq 0 {vddq}
vvdd vdd 0 {vdd}

* ladder and one selector, slicer input device as the load
xladder t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40
+ t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14
+ t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 vddq 0 vref_ladder
xselect t63 t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49 t48 t47 t46 t45 t44 t43 t42 t41 t40
+ t39 t38 t37 t36 t35 t34 t33 t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14
+ t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 c5 c4 c3 c2 c1 c0 vref vdd 0 vref_select
xload 0 vref 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* every code bit from 0 to 1 at 10 ns and back at 2010 ns, 50 ohm and 50 ps edges
vcode code 0 pulse(0 {vdd} 10n 50p 50p 2u 4u)
rcode5 code c5 50
rcode4 code c4 50
rcode3 code c3 50
rcode2 code c2 50
rcode1 code c1 50
rcode0 code c0 50

.tran 0.1n 4u 0 1n

.control
run
meas tran high find v(vref) at=2.0u
meas tran low find v(vref) at=4.0u
let error_up = abs(v(vref) - high)
let error_down = abs(v(vref) - low)
meas tran rise_done when error_up=1m fall=last from=10n to=2.0u
meas tran fall_done when error_down=1m fall=last from=2.01u to=4.0u
let settle_up_ns = 1e9 * (rise_done - 10.025n)
let settle_down_ns = 1e9 * (fall_done - 2010.025n)
echo "vref_code63_v = $&high"
echo "vref_code0_v = $&low"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
.endc
.end
