# Fine delay stage layout

set cell delay_fine
set width 16.60

# load capacitor finger width, 0.24 um so that the fine range spans a coarse step at ss with mismatch (see cells/delay_fine.sch)
set wcap 0.24

# rows, bottom up: vss rail, code bars, load bars, NMOS, mid bus, PMOS, code_b bars, vdd rail
set yvss 0.36
set ycode 0.465
set ylow 0.76
set yn 1.25
set ym [expr {$yn + 0.46}]
set yp [expr {$yn + 0.92}]
set ybar [expr {$yp + 0.585}]
set yin [expr {$yp + 0.40}]
set yvdd [expr {$yp + 0.85}]
set ytop [expr {$yvdd + 0.36}]

# columns: NAND B, NAND A, TG2 (three strips), INV2, TG1 (two strips), INV1, TG0, INV0
set xb 1.50
set xa 3.66
set xt2 {5.48 6.845 8.21}
set xi2 9.29
set xt1 {10.37 11.45}
set xi1 12.53
set xt0 13.61
set xi0 15.90

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# place one generated device through a scratch cell so that it lands where asked
proc mos {name kind w nf x y} {
    global cell
    load $name
    box values 0 0 0 0
    sg13g2::sg13_lv_${kind}_draw [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [list w $w l 0.13 nf $nf topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]]
    load $cell
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0
}

# poly contact with its pad; the metal end caps run along dir
proc pcon {x y {dir y}} {
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    if {$dir eq "x"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    } else {
        rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    }
}

# via1 with end caps: metal1 along m1dir, metal2 along m2dir
proc via {x y m1dir m2dir} {
    set m1x [expr {$m1dir eq "x" ? 0.15 : 0.105}]
    set m1y [expr {$m1dir eq "x" ? 0.105 : 0.15}]
    set m2x [expr {$m2dir eq "x" ? 0.145 : 0.1}]
    set m2y [expr {$m2dir eq "x" ? 0.1 : 0.145}]
    rect m1 [expr {$x - $m1x}] [expr {$y - $m1y}] [expr {$x + $m1x}] [expr {$y + $m1y}]
    rect m2 [expr {$x - $m2x}] [expr {$y - $m2y}] [expr {$x + $m2x}] [expr {$y + $m2y}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via2 onto a metal2 line, metal3 end caps along x
proc via2 {x y} {
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vertical metal1 strap of the contact width
proc vstrap {x y1 y2} {
    rect m1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

# vertical poly gate between two levels
proc gate {x y1 y2} {
    rect poly [expr {$x - 0.065}] $y1 [expr {$x + 0.065}] $y2
}

load $cell

# place NAND B with MBNA and MBNB in one strip, so that b_mid stays inside it
mos nand_b_n nmos 0.2 4 $xb $yn  ;# MBNA and MBNB: 0.4 um over two fingers each
mos nand_b_p pmos 0.17 2 $xb $yp  ;# MBPA: 0.35 um over two fingers, widened below

# place NAND A the same way, sharing its left vss end with NAND B to keep mid short
mos nand_a_n nmos 0.3 4 $xa $yn  ;# MANA and MANB: 0.6 um over two fingers each
mos nand_a_p pmos 0.22 2 $xa $yp  ;# MAPA: 0.45 um over two fingers, widened below

# place the switched loads as mirrored single fingers, so that the load ends of a weight face each other
# and every load end is a strip end, which keeps its junction at 1:2:4
foreach {name x nf} [list tg2a [lindex $xt2 0] 1 tg2b [lindex $xt2 1] 2 tg2c [lindex $xt2 2] 1 \
        tg1a [lindex $xt1 0] 1 tg1b [lindex $xt1 1] 1 tg0 $xt0 1] {
    mos ${name}_n nmos 0.25 $nf $x $yn  ;# MS0N..MS2N: 0.25 um, m = 1, 2, 4
    mos ${name}_p pmos 0.25 $nf $x $yp  ;# MS0P..MS2P: 0.25 um, m = 1, 2, 4
}

# place each code inverter beside its own load, so that code_b runs straight to the PMOS gates
foreach {name x} [list inv2 $xi2 inv1 $xi1 inv0 $xi0] {
    mos ${name}_n nmos 0.15 1 $x $yn  ;# MI0N..MI2N: minimum, the codes are static
    mos ${name}_p pmos 0.15 1 $x $yp  ;# MI0P..MI2P: minimum, the codes are static
}

# place the load capacitors above the vdd rail, each group over its own switches
set ycp [expr {$ytop + 0.30 + $wcap / 2}]
set ygp [expr {$ycp + $wcap / 2 + 0.40}]
set xa2 [expr {[lindex $xt2 1] - 0.675}]
set xb2 [expr {[lindex $xt2 1] + 0.675}]
set caps [list 2 [lindex $xt2 1] 4 $xa2 1 [expr {([lindex $xt1 0] + [lindex $xt1 1]) / 2}] 2 \
    [expr {([lindex $xt1 0] + [lindex $xt1 1]) / 2}] 0 [expr {$xt0 + 0.585}] 1 [expr {$xt0 + 0.585}]]
foreach {k x nf xv} $caps {
    mos cap${k}_p pmos $wcap $nf $x $ycp  ;# MC0P..MC2P
}

select top cell
foreach child [instance list children] {
    flatten -doinplace $child
}

# widen MBPA to 0.175 and MAPA to 0.225 per finger, which the 5 nm grid cannot centre
foreach {x half} [list $xb 0.085 $xa 0.11] {
    foreach {x1 x2} [list [expr {$x - 0.42}] [expr {$x - 0.15}] [expr {$x + 0.15}] [expr {$x + 0.42}]] {
        rect pdiff $x1 [expr {$yp + $half}] $x2 [expr {$yp + $half + 0.005}]
    }
}

# draw the rails over their substrate and well taps
rect m1 0 0 $width $yvss
rect psd 0.30 0.03 [expr {$width - 0.30}] 0.33
rect m1 0 $yvdd $width $ytop
rect nsd 0.30 [expr {$yvdd + 0.03}] [expr {$width - 0.30}] [expr {$ytop - 0.03}]
for {set x 0.45} {$x < $width - 0.40} {set x [expr {$x + 0.40}]} {
    rect psc [expr {$x - 0.08}] 0.10 [expr {$x + 0.08}] 0.26
    rect nsc [expr {$x - 0.08}] [expr {$yvdd + 0.10}] [expr {$x + 0.08}] [expr {$yvdd + 0.26}]
}

# tie sources to the rails
foreach x [list [expr {$xb - 1.14}] [expr {$xb + 1.14}] [expr {$xa + 1.02}] \
        [expr {$xi2 + 0.285}] [expr {$xi1 + 0.285}] [expr {$xi0 + 0.285}]] {
    vstrap $x 0.30 $yn
}
foreach x [list [expr {$xb - 0.57}] [expr {$xb + 0.57}] [expr {$xa - 0.57}] [expr {$xa + 0.57}] \
        [expr {$xi2 + 0.285}] [expr {$xi1 + 0.285}] [expr {$xi0 + 0.285}]] {
    vstrap $x $yp [expr {$yvdd + 0.05}]
}

# join the stack nodes under NAND B and NAND A
foreach x [list $xb $xa] pitch {0.57 0.51} {
    vstrap [expr {$x - $pitch}] 0.58 $yn
    vstrap [expr {$x + $pitch}] 0.58 $yn
    rect m1 [expr {$x - $pitch - 0.08}] 0.58 [expr {$x + $pitch + 0.08}] 0.74
}

# run out straight up through NAND B
vstrap $xb $yn $yp

# join the NAND B gates on mid and lift them to metal2
foreach x [list [expr {$xb - 0.285}] [expr {$xb + 0.285}]] {
    gate $x [expr {$yn + 0.1}] [expr {$yp - 0.085}]
    gate $x [expr {$yp + 0.085}] [expr {$yp + 0.27}]
}
rect poly [expr {$xb - 0.35}] [expr {$ym - 0.065}] [expr {$xb + 0.57}] [expr {$ym + 0.065}]
pcon [expr {$xb + 0.42}] $ym
via [expr {$xb + 0.42}] $ym y x
rect m1 [expr {$xb + 0.29}] [expr {$ym - 0.18}] [expr {$xb + 0.55}] [expr {$ym + 0.18}]

# join the NAND A gates on in above MAPA, away from the mid strap
foreach side {-1 1} {
    gate [expr {$xa + $side * 0.255}] [expr {$yn + 0.15}] [expr {$ym + 0.065}]
    gate [expr {$xa + $side * 0.285}] [expr {$ym - 0.065}] [expr {$yin + 0.065}]
}
rect poly [expr {$xa - 0.35}] [expr {$yp + 0.22}] [expr {$xa + 0.35}] [expr {$yin + 0.065}]
pcon $xa $yin x
rect m1 [expr {$xa - 0.29}] [expr {$yin - 0.08}] [expr {$xa + 0.29}] [expr {$yin + 0.08}]

# tie the stacked NAND gates to vdd from the PMOS sources above them
set tie [expr {($xb + 0.855 + $xa - 0.765) / 2}]
gate [expr {$xb - 0.855}] [expr {$yn + 0.1}] $ym
gate [expr {$xb + 0.855}] [expr {$yn + 0.1}] [expr {$ym + 0.065}]
gate [expr {$xa - 0.765}] [expr {$yn + 0.15}] [expr {$ym + 0.065}]
gate [expr {$xa + 0.765}] [expr {$yn + 0.15}] $ym
rect poly [expr {$xb + 0.79}] [expr {$yn + 0.22}] [expr {$xa - 0.70}] [expr {$ym + 0.065}]
foreach x [list [expr {$xb - 0.855}] $tie [expr {$xa + 0.765}]] {
    pcon $x $ym
    vstrap $x [expr {$ym - 0.13}] [expr {$yp + 0.08}]
}
rect m1 [expr {$xb - 0.855 - 0.08}] [expr {$yp - 0.08}] [expr {$xb - 0.57 + 0.13}] [expr {$yp + 0.08}]
rect m1 [expr {$xb + 0.57 - 0.13}] [expr {$yp - 0.08}] [expr {$xa - 0.57 + 0.13}] [expr {$yp + 0.08}]

# join mid: NAND A drains and the NAND B gate on metal2, the load gates by a metal3 bus and metal2 drops
# keep mid off metal1 beside the fingers, because same-layer neighbours couple mid to a load
vstrap $xa $yn $yp
via $xa $ym y x
rect m2 [expr {$xb + 0.42}] [expr {$ym - 0.10}] $xa [expr {$ym + 0.10}]
set drops [list [expr {[lindex $xt2 0] - 0.285}] [lindex $xt2 1] [expr {[lindex $xt2 2] + 0.285}] \
    [expr {[lindex $xt1 0] - 0.285}] [expr {[lindex $xt1 1] + 0.285}] [expr {$xt0 - 0.285}]]
rect m3 [expr {$xa - 0.145}] [expr {$ym - 0.10}] [expr {[lindex $drops end] + 0.145}] [expr {$ym + 0.10}]
via2 $xa $ym
foreach x $drops {
    via $x [expr {$yn + 0.095}] y y
    via $x [expr {$yp - 0.095}] y y
    rect m1 [expr {$x - 0.13}] [expr {$yn - 0.08}] [expr {$x + 0.13}] [expr {$yn + 0.27}]
    rect m1 [expr {$x - 0.13}] [expr {$yp - 0.27}] [expr {$x + 0.13}] [expr {$yp + 0.08}]
    rect m2 [expr {$x - 0.10}] $yn [expr {$x + 0.10}] $yp
    via2 $x $ym
}

# link the code inverters: input down to the NMOS load gates, output up to the PMOS ones
foreach xi [list $xi2 $xi1 $xi0] gates [list [list [lindex $xt2 0] [expr {[lindex $xt2 1] - 0.285}] [expr {[lindex $xt2 1] + 0.285}] [lindex $xt2 2]] \
        $xt1 [list $xt0]] {
    gate $xi [expr {$ycode - 0.065}] [expr {$yn - 0.075}]
    gate $xi [expr {$yn + 0.075}] [expr {$yp - 0.075}]
    pcon [expr {$xi + 0.12}] $ym
    rect m1 [expr {$xi - 0.01}] [expr {$ym - 0.18}] [expr {$xi + 0.25}] [expr {$ym + 0.18}]
    foreach x $gates {
        gate $x [expr {$ycode - 0.065}] [expr {$yn - 0.125}]
        gate $x [expr {$yp + 0.125}] [expr {$ybar + 0.065}]
    }
    set xl [lindex $gates 0]
    rect poly [expr {$xl - 0.065}] [expr {$ycode - 0.065}] [expr {$xi + 0.065}] [expr {$ycode + 0.065}]
    set xo [expr {$xi - 0.285}]
    rect poly [expr {$xl - 0.065}] [expr {$ybar - 0.065}] $xo [expr {$ybar + 0.065}]
    pcon $xo $ybar x
    vstrap $xo $yn $ybar
}

# join facing load ends in each row and cross the channel between them
proc loadjoin {x1 x2 xv} {
    global yn yp ylow
    foreach y [list $yn $yp] {
        rect m1 [expr {$x1 - 0.13}] [expr {$y - 0.08}] [expr {$x2 + 0.13}] [expr {$y + 0.08}]
    }
    vstrap $xv [expr {$ylow - 0.08}] $yp
}

# join the two weight-4 groups under the centre strip
loadjoin [expr {[lindex $xt2 0] + 0.285}] [expr {[lindex $xt2 1] - 0.57}] $xa2
loadjoin [expr {[lindex $xt2 1] + 0.57}] [expr {[lindex $xt2 2] - 0.285}] $xb2
rect m1 $xa2 [expr {$ylow - 0.08}] $xb2 [expr {$ylow + 0.08}]
loadjoin [expr {[lindex $xt1 0] + 0.285}] [expr {[lindex $xt1 1] - 0.285}] [lindex $caps 7]

# cross the weight-1 load 0.3 um beyond its load end, clear of the mid contact
set xl0 [expr {$xt0 + 0.285}]
foreach y [list $yn $yp] {
    rect m1 [expr {$xl0 - 0.13}] [expr {$y - 0.08}] [expr {$xl0 + 0.38}] [expr {$y + 0.08}]
}
vstrap [expr {$xl0 + 0.30}] [expr {$ylow - 0.08}] $yp

# tie the capacitors' sources and drains to vdd and join their gates on a poly bar
foreach {k x nf xv} $caps {
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x + ($i - $nf / 2.0) * 0.57}]
        vstrap $xs [expr {$ytop - 0.10}] $ycp
    }
    set first [expr {$x - ($nf - 1) * 0.285}]
    set last [expr {$x + ($nf - 1) * 0.285}]
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$first + $i * 0.57}]
        gate $xg [expr {$ycp + $wcap / 2}] [expr {$ygp + 0.065}]
    }
    set left [expr {min($first - 0.065, $xv - 0.15)}]
    set right [expr {max($last + 0.065, $xv + 0.15)}]
    rect poly $left [expr {$ygp - 0.15}] $right [expr {$ygp + 0.15}]

    # run each load on metal2 from its capacitor gates across the vdd rail to its switches
    pcon $xv $ygp x
    via $xv $ygp x y
    rect m1 [expr {$xv - 0.20}] [expr {$ygp - 0.12}] [expr {$xv + 0.20}] [expr {$ygp + 0.12}]
    via $xv $ylow y y
    rect m2 [expr {$xv - 0.10}] $ylow [expr {$xv + 0.10}] $ygp
}
rect nwell 0 [expr {$yp - 0.46}] $width [expr {$ygp + 0.40}]

# label the ports
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
pin in metal1 [expr {$xa - 0.29}] [expr {$yin - 0.08}] [expr {$xa + 0.29}] [expr {$yin + 0.08}]
pin out metal1 [expr {$xb - 0.08}] [expr {$ym - 0.20}] [expr {$xb + 0.08}] [expr {$ym + 0.20}]
foreach k {2 1 0} xi [list $xi2 $xi1 $xi0] {
    pin code\[$k\] metal1 [expr {$xi - 0.01}] [expr {$ym - 0.18}] [expr {$xi + 0.25}] [expr {$ym + 0.18}]
}
pin vdd metal1 0 $yvdd $width $ytop
pin vss metal1 0 0 $width $yvss

gds write build/gds/$cell.gds
quit -noprompt
