# Coarse delay cell layout

drc off
load delay_coarse -force

# Set the rows: A heads, NMOS, crossover track, PMOS, B heads and rails
set ahead 0.66
set nbottom 0.93
set ntop 1.13
set ncontact 1.03
set cross 1.42
set pbottom 1.87
set ptop 2.045
set pcontact 1.95
set bhead 2.555
set rail 2.84
set height 3.14

# Place the five NANDs (next, forward, turned, back_out, returned) on a
# 2.28 um pitch, each sharing its vss contacts with its neighbours
set pitch 2.28
set first 0.18
set width [expr {$first + 5 * $pitch + 0.47}]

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

# Draw a poly contact with a Metal1 pad wide enough for a via above it
proc head {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut pc $x $y
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.105}] [expr {$x + 0.23}] [expr {$y + 0.105}]
}

proc via {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Run Metal2 through a list of corners, each run 0.05 um past its via cuts
proc wire2 {points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$y1 == $y2} {
            rect m2 [expr {min($x1, $x2) - 0.15}] [expr {$y1 - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y1 + 0.1}]
        } else {
            rect m2 [expr {$x1 - 0.1}] [expr {min($y1, $y2) - 0.15}] [expr {$x1 + 0.1}] [expr {max($y1, $y2) + 0.15}]
        }
    }
}

# Locate contact column j (0 to 4) and gate column j (0 to 3) of NAND k
proc col {k j} {
    global first pitch
    return [expr {$first + $k * $pitch + $j * 0.57}]
}

proc gate {k j} {
    return [expr {[col $k $j] + 0.285}]
}

# Draw a diffusion strip through contact columns with a contact on each listed column
proc strip {layer contact k from to bottom top contacts} {
    set middle [expr {($bottom + $top) / 2.0}]
    rect $layer [expr {[col $k $from] - 0.15}] $bottom [expr {[col $k $to] + 0.15}] $top
    foreach j $contacts {
        set x [col $k $j]
        rect $layer [expr {$x - 0.15}] [expr {$middle - 0.15}] [expr {$x + 0.15}] [expr {$middle + 0.15}]
        cut $contact $x $middle
    }
}

# Draw one NAND. The NMOS strip runs vss, B, mid, A, out, A, mid, B, vss
# with no contact on either mid, so both stack nodes are bare diffusion.
# The PMOS strip runs vdd, A, out, A, vdd, with a B finger beyond the vdd on
# the listed sides (0 left, 3 right), whose drains join the output on the
# crossover track.
proc nand {k bsides bwidth} {
    global ahead nbottom ntop ncontact cross pbottom ptop pcontact rail

    # Draw the NMOS strip
    strip ndiff ndiffc $k 0 4 $nbottom $ntop {0 2 4}

    # Draw the PMOS strip, narrowed under a small B finger
    set from 1
    set to 3
    if {0 in $bsides} {set from 0}
    if {3 in $bsides} {set to 4}
    set contacts {1 2 3}
    if {0 in $bsides} {lappend contacts 0}
    if {3 in $bsides} {lappend contacts 4}
    rect pdiff [expr {[col $k $from] - 0.15}] $pbottom [expr {[col $k $to] + 0.15}] $ptop
    foreach j $contacts {
        set x [col $k $j]
        rect pdiff [expr {$x - 0.15}] [expr {$pcontact - 0.15}] [expr {$x + 0.15}] [expr {$pcontact + 0.15}]
        cut pdiffc $x $pcontact
    }
    if {$bwidth < 0.175} {
        foreach j $bsides {
            set x [gate $k $j]
            box values [fmt [expr {$x - 0.135}]] [fmt [expr {$pbottom + $bwidth}]] [fmt [expr {$x + 0.135}]] [fmt $ptop]
            erase pdiff
        }
    }

    # Run the A gates from their bar under the NMOS through both strips
    foreach j {1 2} {
        gateline [gate $k $j] [expr {$ahead - 0.065}] [expr {$ptop + 0.18}]
    }
    rect poly [expr {[gate $k 1] - 0.065}] [expr {$ahead - 0.15}] [expr {[gate $k 2] + 0.065}] [expr {$ahead + 0.15}]
    head [col $k 2] $ahead

    # Drop the vdd contacts to the rail
    foreach j {1 3} {
        vtrack [col $k $j] [expr {$pcontact - 0.13}] $rail
    }

    # Run the output straight up from the NMOS drain to the PMOS drain
    set out [col $k 2]
    rect m1 [expr {$out - 0.13}] [expr {$ncontact - 0.08}] [expr {$out + 0.13}] [expr {$ncontact + 0.08}]
    rect m1 [expr {$out - 0.13}] [expr {$pcontact - 0.08}] [expr {$out + 0.13}] [expr {$pcontact + 0.08}]
    vtrack $out [expr {$ncontact - 0.08}] [expr {$pcontact + 0.08}]

    # Join the B fingers' drains to the output on the crossover track
    foreach j $bsides {
        set drain [col $k [expr {$j == 0 ? 0 : 4}]]
        vtrack $drain [expr {$cross - 0.08}] [expr {$pcontact + 0.13}]
        htrack [expr {min($drain, $out) - 0.08}] [expr {max($drain, $out) + 0.08}] $cross
    }
}

# Join a NAND's B gates on a bar over the PMOS with a head between them
proc bbar {k top} {
    global nbottom bhead
    foreach j {0 3} {
        gateline [gate $k $j] [expr {$nbottom - 0.18}] [expr {$bhead + 0.065}]
    }
    rect poly [expr {[gate $k 0] - 0.065}] [expr {$bhead - 0.065}] [expr {[gate $k 3] + 0.065}] [expr {$bhead + 0.065}]
    head [col $k 2] $bhead
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# Draw the NANDs: next and forward have no B PMOS, turned and returned a
# 0.15 um select finger, back_out two fingers for turned
nand 0 {} 0
nand 1 {} 0
nand 2 {0} 0.15
nand 3 {0 3} 0.175
nand 4 {3} 0.15

# Tie the forward NANDs' B gates high through heads under the vdd rail
foreach k {0 1} {
    foreach j {0 3} {
        set x [gate $k $j]
        gateline $x [expr {$nbottom - 0.18}] [expr {$rail + 0.15}]
        rect poly [expr {$x - 0.15}] $rail [expr {$x + 0.15}] [expr {$rail + 0.30}]
        cut pc $x [expr {$rail + 0.15}]
    }
}

# Join the B gates of turned, back_out and returned over their PMOS
foreach k {2 3 4} {
    bbar $k $bhead
}

# Drop the NMOS sources to the vss rail
foreach k {0 1 2 3 4 5} {
    vtrack [col $k 0] 0.03 [expr {$ncontact + 0.13}]
}

# Carry forward to the next NAND's A head in Metal2
via [col 1 2] $cross
via [col 0 2] $ahead
wire2 [list [col 1 2] $cross [col 0 2] $cross [col 0 2] $ahead]

# Join in to both of its A heads in Metal2
via [col 1 2] $ahead
via [col 2 2] $ahead
wire2 [list [col 1 2] $ahead [col 2 2] $ahead]

# Carry turned over to back_out's B head, beside the returned wire
set bend [expr {[col 3 2] - 0.55}]
via [col 2 2] $cross
via [col 3 2] $bhead
wire2 [list [col 2 2] $cross $bend $cross $bend $bhead [col 3 2] $bhead]

# Carry returned to back_out's A head
via [col 4 2] $cross
via [col 3 2] $ahead
wire2 [list [col 4 2] $cross [col 3 2] $cross [col 3 2] $ahead]

# Tie the NWell to vdd between the forward NANDs
set tap [col 1 0]
rect nsd [expr {$tap - 0.15}] [expr {$pcontact - 0.21}] [expr {$tap + 0.15}] [expr {$pcontact + 0.21}]
cut nsc $tap $pcontact
vtrack $tap [expr {$pcontact - 0.13}] $rail

# Tie the substrate to vss along the bottom rail
rect psd 0.01 0.01 [expr {$width - 0.01}] 0.31
rect psc 0.08 0.08 [expr {$width - 0.08}] 0.24
rect m1 0.0 0.03 $width 0.33

# Cover the PMOS row with NWell and run the vdd rail along the top
rect nwell 0.0 1.49 $width $height
rect m1 0.0 $rail $width $height

# Label the ports on Metal1
label_port vss m1 0.0 0.03 $width 0.33
label_port vdd m1 0.0 $rail $width $height
foreach {name k y} [list in 1 $ahead turn 2 $bhead back_in 4 $ahead pass 4 $bhead] {
    set x [col $k 2]
    label_port $name m1 [expr {$x - 0.23}] [expr {$y - 0.105}] [expr {$x + 0.23}] [expr {$y + 0.105}]
}
foreach {name k} {next 0 back_out 3} {
    set x [col $k 2]
    label_port $name m1 [expr {$x - 0.08}] [expr {$cross - 0.08}] [expr {$x + 0.08}] [expr {$cross + 0.08}]
}

gds write build/gds/delay_coarse.gds
quit -noprompt
