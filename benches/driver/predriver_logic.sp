* predriver truth table
.include $ROOT/build/corner/tt.spice
.include $ROOT/build/wrapped/predriver.spice
vq vddq 0 {vddq}
vin in 0 0
vpu pu_en 0 0
vpd pd_en 0 0
x1 in pu_en pd_en pu_n pd vddq 0 predriver
* step every input combination
.control
foreach a 0 1.2
  alter vin dc = $a
  foreach b 0 1.2
    alter vpu dc = $b
    foreach c 0 1.2
      alter vpd dc = $c
      op
      let n = v(pu_n)
      let d = v(pd)
      echo row in $a pu_en $b pd_en $c pu_n $&n pd $&d
      destroy all
    end
  end
end
.endc
.end
