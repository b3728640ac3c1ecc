# Coarse delay cell layout

drc off
load delay_coarse -force

# Set the rows: NMOS strip, two input tracks, output track, PMOS strip and rails
set nbottom 0.65
set ntop 1.05
set ncontact 0.85
set low 1.27
set high 1.78
set joint 2.12
set pbottom 2.35
set ptop 2.70
set pcontact 2.525
set rail 2.84
set height 3.14

# Place the gates: A gate of each NAND and its side (1 output left, -1 output right)
set forward2 1.12
set forward1 [expr {$forward2 + 1.71}]
set turning [expr {$forward1 + 1.71}]
set return2 [expr {$turning + 1.90}]
set return1 [expr {$return2 + 1.71}]
set width [expr {$return1 + 1.32}]

proc fmt {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc vtrack {x y1 y2} {
    rect m1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

proc htrack {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

proc gateline {x y1 y2} {
    rect poly [expr {$x - 0.065}] $y1 [expr {$x + 0.065}] $y2
}

proc head {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut pc $x $y
}

# Draw one NAND. The NMOS pair is one strip, output, A, B, vss, with the
# node between the gates left bare. The PMOS strip is vdd, A, output, then
# B and vdd where the NAND has a B PMOS (width pb).
proc nand {x side pb} {
    global nbottom ntop ncontact joint pbottom ptop pcontact rail

    # Set the positions across the NAND
    foreach {name offset} {out -0.285 edge -0.435 b 0.57 vss 0.855 far 1.005 wire -0.57 wedge -0.65 pout 0.285} {
        set $name [expr {$x + $side * $offset}]
    }

    # Draw the NMOS stack
    rect ndiff $edge $nbottom $far $ntop
    cut ndiffc $out $ncontact
    cut ndiffc $vss $ncontact
    gateline $x [expr {$nbottom - 0.18}] [expr {$ptop + 0.18}]

    # Draw the PMOS strip, narrowed under a small B gate
    rect pdiff $edge $pbottom [expr {$x + $side * 0.435}] $ptop
    cut pdiffc [expr {$x - $side * 0.285}] $pcontact
    cut pdiffc $pout $pcontact
    vtrack [expr {$x - $side * 0.285}] [expr {$pcontact - 0.13}] $rail
    if {$pb > 0} {
        rect pdiff [expr {$x + $side * 0.435}] $pbottom [expr {$x + $side * 0.705}] [expr {$pbottom + $pb}]
        rect pdiff [expr {$x + $side * 0.705}] $pbottom $far $ptop
        cut pdiffc $vss $pcontact
        vtrack $vss [expr {$pcontact - 0.13}] $rail
        gateline $b [expr {$nbottom - 0.18}] [expr {$pbottom + $pb + 0.18}]
    }

    # Run the output from the NMOS drain up the outer side and over to the PMOS drain
    htrack $wedge [expr {$out + $side * 0.13}] $ncontact
    vtrack $wire [expr {$ncontact - 0.08}] [expr {$joint + 0.08}]
    htrack $wedge [expr {$pout + $side * 0.08}] $joint
    vtrack $pout [expr {$joint - 0.08}] [expr {$pcontact + 0.13}]
}

proc label_port {name x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $name c m1
    select area label
    port make
    select clear
}

# Place the five NANDs: next, forward, turned, back_out and returned
nand $forward2 -1 0
nand $forward1 1 0
nand $turning -1 0.15
nand $return2 -1 0.35
nand $return1 1 0.15

# Drop the NMOS sources to the vss rail, one shared by forward and turned
foreach x [list [expr {$forward2 - 0.855}] [expr {$forward1 + 0.855}] [expr {$return2 - 0.855}] [expr {$return1 + 0.855}]] {
    vtrack $x 0.03 [expr {$ncontact + 0.13}]
}

# Tie the forward NANDs' B gates high through heads under the vdd rail
foreach b [list [expr {$forward2 - 0.57}] [expr {$forward1 + 0.57}]] {
    gateline $b [expr {$nbottom - 0.18}] [expr {$rail + 0.08}]
    head $b [expr {$rail + 0.08}]
}

# Carry forward in poly from the next NAND's A gate to a head on its wire
set head [expr {$forward1 - 0.57}]
rect poly [expr {$forward2 - 0.065}] [expr {$high - 0.065}] $head [expr {$high + 0.065}]
head $head $high

# Join in to both of its A gates on the upper track
head $forward1 $high
head $turning $high
htrack [expr {$forward1 - 0.13}] [expr {$turning + 0.13}] $high

# Bring turn to its B gate on the lower track
set turn [expr {$turning - 0.57}]
head $turn $low
htrack [expr {$turn - 0.31}] [expr {$turn + 0.31}] $low

# Carry turned in poly from the B gate of back_out's NAND to a head on its wire
set head [expr {$turning + 0.57}]
rect poly $head [expr {$low - 0.065}] [expr {$return2 - 0.505}] [expr {$low + 0.065}]
head $head $low

# Carry returned in poly from the A gate of back_out's NAND to a head on its wire
set head [expr {$return1 - 0.57}]
rect poly [expr {$return2 - 0.065}] [expr {$high - 0.065}] $head [expr {$high + 0.065}]
head $head $high

# Bring back_in and pass to the returned NAND's gates
head $return1 $high
htrack [expr {$return1 - 0.13}] [expr {$return1 + 0.49}] $high
set pass [expr {$return1 + 0.57}]
head $pass $low
htrack [expr {$pass - 0.31}] [expr {$pass + 0.31}] $low

# Tie the NWell to vdd between the forward NANDs
set tap [expr {$forward2 + 0.855}]
rect nsd [expr {$tap - 0.15}] [expr {$pcontact - 0.21}] [expr {$tap + 0.15}] [expr {$pcontact + 0.21}]
cut nsc $tap $pcontact
vtrack $tap [expr {$pcontact - 0.13}] $rail

# Tie the substrate to vss along the bottom rail
rect psd 0.01 0.01 [expr {$width - 0.01}] 0.31
rect psc 0.08 0.08 [expr {$width - 0.08}] 0.24
rect m1 0.0 0.03 $width 0.33

# Cover the PMOS row with NWell and run the vdd rail along the top
rect nwell 0.0 2.00 $width $height
rect m1 0.0 $rail $width $height

# Label the ports on Metal1
label_port vss 0.0 0.03 $width 0.33
label_port vdd 0.0 $rail $width $height
label_port in [expr {$forward1 + 0.2}] [expr {$high - 0.08}] [expr {$turning - 0.2}] [expr {$high + 0.08}]
label_port turn [expr {$turn - 0.31}] [expr {$low - 0.08}] [expr {$turn + 0.31}] [expr {$low + 0.08}]
label_port back_in [expr {$return1 + 0.1}] [expr {$high - 0.08}] [expr {$return1 + 0.49}] [expr {$high + 0.08}]
label_port pass [expr {$pass - 0.31}] [expr {$low - 0.08}] [expr {$pass + 0.31}] [expr {$low + 0.08}]
foreach {name x} [list next [expr {$forward2 + 0.57}] back_out [expr {$return2 + 0.57}]] {
    label_port $name [expr {$x - 0.08}] [expr {$low - 0.08}] [expr {$x + 0.08}] [expr {$low + 0.08}]
}

gds write build/gds/delay_coarse.gds
quit -noprompt
