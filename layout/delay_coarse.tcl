# Coarse delay cell layout

drc off
load delay_coarse -force

# Set the device widths, then the rows: A heads, NMOS, crossover track,
# NWell edge, PMOS, B heads and rails. The fingers are wide because the
# wiring between the gates is fixed, so wider devices dilute it.
set nwidth 0.5
set pwidth 0.44
set ahead 0.66
set nbottom 0.93
set ntop [expr {$nbottom + $nwidth}]
set ncontact [expr {$nbottom + $nwidth / 2}]
set cross [expr {$ntop + 0.29}]
set well [expr {$ntop + 0.36}]
set pbottom [expr {$ntop + 0.74}]
set ptop [expr {$pbottom + $pwidth}]
set pcontact [expr {$pbottom + $pwidth / 2}]
set bhead [expr {$ptop + 0.51}]
set rail [expr {$ptop + 0.795}]
set height [expr {$rail + 0.3}]

# Place the inverters next and forward, then the NANDs turned, back_out and
# returned, each sharing its end contacts with its neighbours. The NWell tap
# sits left of next.
set first 0.48
set origins [list $first [expr {$first + 1.14}] [expr {$first + 2.85}] [expr {$first + 5.13}] [expr {$first + 7.41}]]
set width [expr {$first + 7.41 + 2.28 + 0.47}]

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

# Locate contact column j (0 to 4) and gate column j (0 to 3) of gate k
proc col {k j} {
    global origins
    return [expr {[lindex $origins $k] + $j * 0.57}]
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

# Draw one gate. A NAND's NMOS strip runs vss, B, mid, A, out, A, mid, B,
# vss with no contact on either mid, so both stack nodes are bare diffusion.
# An inverter has one NMOS finger (vss, A, out). The PMOS strip runs vdd, A,
# out, A, vdd, with a B finger beyond the vdd on the listed sides (0 left,
# 3 right), whose drains join the output on the crossover track. With split
# set, the PMOS strip runs vdd, B, out, A, vdd, A, out instead, so its left
# end is a vdd contact that the neighbour can share.
proc gate_cell {k kind bsides bwidth {ashift 0} {split 0}} {
    global ahead nbottom ntop ncontact cross pbottom ptop pcontact rail pwidth

    # Draw the NMOS strip
    if {$kind eq "inverter"} {
        strip ndiff ndiffc $k 1 2 $nbottom $ntop {1 2}
    } else {
        strip ndiff ndiffc $k 0 4 $nbottom $ntop {0 2 4}
    }

    # Draw the PMOS strip, narrowed under a small B finger
    set from 1
    set to 3
    if {0 in $bsides} {set from 0}
    if {3 in $bsides} {set to 4}
    rect pdiff [expr {[col $k $from] - 0.15}] $pbottom [expr {[col $k $to] + 0.15}] $ptop
    for {set j $from} {$j <= $to} {incr j} {
        set x [col $k $j]
        rect pdiff [expr {$x - 0.15}] [expr {$pcontact - 0.15}] [expr {$x + 0.15}] [expr {$pcontact + 0.15}]
        cut pdiffc $x $pcontact
    }
    if {$bwidth < $pwidth} {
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
    set x [expr {[col $k 2] + $ashift}]
    rect poly [expr {[gate $k 1] - 0.065}] [expr {$ahead - 0.15}] [expr {max([gate $k 2] + 0.065, $x)}] [expr {$ahead + 0.15}]
    head $x $ahead

    # Drop the vdd contacts to the rail
    set out [col $k 2]
    set supplies {1 3}
    if {$split} {set supplies {0 2}}
    foreach j $supplies {
        vtrack [col $k $j] [expr {$pcontact - 0.13}] $rail
    }

    # Run the output up from the NMOS drain, straight to the PMOS drain or,
    # when split, to a crossover that joins both PMOS drains
    rect m1 [expr {$out - 0.13}] [expr {$ncontact - 0.08}] [expr {$out + 0.13}] [expr {$ncontact + 0.08}]
    if {$split} {
        vtrack $out [expr {$ncontact - 0.08}] [expr {$cross + 0.08}]
        foreach j {1 3} {
            vtrack [col $k $j] [expr {$cross - 0.08}] [expr {$pcontact + 0.13}]
        }
        htrack [expr {[col $k 1] - 0.08}] [expr {[col $k 3] + 0.08}] $cross
        return
    }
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
proc bbar {k {column 2}} {
    global nbottom bhead
    foreach j {0 3} {
        gateline [gate $k $j] [expr {$nbottom - 0.18}] [expr {$bhead + 0.065}]
    }
    rect poly [expr {[gate $k 0] - 0.065}] [expr {$bhead - 0.065}] [expr {[gate $k 3] + 0.065}] [expr {$bhead + 0.065}]
    head [col $k $column] $bhead

    # Fill the notch between an off-centre head and the B gate beside it
    if {$column == 1} {
        rect poly [expr {[gate $k 0] - 0.065}] [expr {$bhead - 0.15}] [col $k 1] [expr {$bhead + 0.065}]
    }
}

proc label_port {name layer x1 y1 x2 y2} {
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# Draw the gates. turned and returned have a 0.15 um select finger in their
# PMOS, back_out two fingers for turned. back_out's A head sits beside its
# output column, so returned arrives clear of back_out's Metal1.
set ashift 0.44
gate_cell 0 inverter {} 0
gate_cell 1 inverter {} 0
gate_cell 2 nand {0} 0.15 0 1
gate_cell 3 nand {0 3} $pwidth $ashift
gate_cell 4 nand {3} 0.15

# Join the B gates of turned, back_out and returned over their PMOS
bbar 2 1
bbar 3
bbar 4

# Drop the NMOS sources to the vss rail
foreach {k j} {0 1 1 1 2 0 3 0 4 0 4 4} {
    vtrack [col $k $j] 0.03 [expr {$ncontact + 0.13}]
}

# Carry forward to next's A head in Metal2, down beside forward's input
set drop [col 1 1]
via [col 1 2] $cross
via [col 0 2] $ahead
wire2 [list [col 1 2] $cross $drop $cross $drop $ahead [col 0 2] $ahead]

# Join in to both of its A heads in Metal2
via [col 1 2] $ahead
via [col 2 2] $ahead
wire2 [list [col 1 2] $ahead [col 2 2] $ahead]

# Carry turned to back_out's B head above the PMOS, clear of back_out's
# crossover track, because coupling between the two counts twice
set over [expr {$ptop + 0.205}]
via [col 2 3] $pcontact
via [col 3 2] $bhead
wire2 [list [col 2 3] $pcontact [col 2 3] $over [col 3 2] $over [col 3 2] $bhead]

# Carry returned to back_out's A head over the NMOS strip
set low [expr {max($ncontact, 1.05)}]
set head [expr {[col 3 2] + $ashift}]
via [col 4 2] $low
via $head $ahead
wire2 [list [col 4 2] $low $head $low $head $ahead]

# Tie the NWell to vdd left of next
set tap [col 0 0]
rect nsd [expr {$tap - 0.15}] [expr {$pcontact - 0.21}] [expr {$tap + 0.15}] [expr {$pcontact + 0.21}]
cut nsc $tap $pcontact
vtrack $tap [expr {$pcontact - 0.13}] $rail

# Tie the substrate to vss along the bottom rail
rect psd 0.01 0.01 [expr {$width - 0.01}] 0.31
rect psc 0.08 0.08 [expr {$width - 0.08}] 0.24
rect m1 0.0 0.03 $width 0.33

# Cover the PMOS row with NWell and run the vdd rail along the top
rect nwell 0.0 $well $width $height
rect m1 0.0 $rail $width $height

# Label the ports on Metal1
label_port vss m1 0.0 0.03 $width 0.33
label_port vdd m1 0.0 $rail $width $height
foreach {name k j y} [list in 1 2 $ahead turn 2 1 $bhead back_in 4 2 $ahead pass 4 2 $bhead] {
    set x [col $k $j]
    label_port $name m1 [expr {$x - 0.23}] [expr {$y - 0.105}] [expr {$x + 0.23}] [expr {$y + 0.105}]
}
foreach {name k} {next 0 back_out 3} {
    set x [col $k 2]
    label_port $name m1 [expr {$x - 0.08}] [expr {$cross - 0.08}] [expr {$x + 0.08}] [expr {$cross + 0.08}]
}

gds write build/gds/delay_coarse.gds
quit -noprompt
