# Coarse delay cell layout

drc off
load delay_coarse -force

# Build at an x offset, because the generators always draw at the origin
set offset 20.0
set first 0.155
set width 13.75

# Set row and track heights
set nrow 0.76
set prow 1.98
set low 1.13
set high 1.61

proc fmt {value} {return [format %.3fum $value]}

proc rect {layer x1 y1 x2 y2} {
    global offset
    box values [fmt [expr {$x1 + $offset}]] [fmt $y1] [fmt [expr {$x2 + $offset}]] [fmt $y2]
    paint $layer
}

# Locate contact column j and gate column j of NAND k, where k = 0 to 4 drive
# next, forward, turned, back_out and returned
proc col {k j} {
    global first
    return [expr {$first + $k * 2.79 + $j * 0.57}]
}

proc gate {k j} {
    return [expr {[col $k $j] + 0.285}]
}

# Locate the diffusion break left of NAND k
proc gap {k} {
    return [expr {[col $k 0] - 0.255}]
}

# Draw one kit device at the origin and move it into place
proc device {kind w nf x y} {
    global offset
    box values 0 0 0 0
    set parameters [dict merge [sg13g2::sg13_lv_${kind}_defaults] \
        [list w $w l 0.13 nf $nf guard 0 topc 0 botc 0 doports 0 \
             viasrc 0 viadrn 0 viagate 0]]
    sg13g2::sg13_lv_${kind}_draw $parameters
    box values -2um -2um 2um 2um
    select area
    move e [fmt [expr {$x + $offset}]]
    move n [fmt $y]
    select clear
}

# Trim a two-finger PMOS to 0.175 um fingers. The generator centres the
# gate and rounds half of 0.175 up to the 5 nm grid, which draws 0.18 um.
proc trim_pmos {x} {
    global offset prow
    set bottom [expr {$prow - 0.09}]
    set top [expr {$bottom + 0.005}]
    box values [fmt [expr {$x - 0.72 + $offset}]] [fmt $bottom] [fmt [expr {$x + 0.72 + $offset}]] [fmt $top]
    erase pdiff,pfet
    foreach j {-1 0 1} {
        set contact [expr {$x + $j * 0.57}]
        rect pdiff [expr {$contact - 0.15}] $bottom [expr {$contact + 0.15}] $top
    }
    foreach j {-1 1} {
        set gate [expr {$x + $j * 0.285}]
        rect poly [expr {$gate - 0.065}] $bottom [expr {$gate + 0.065}] $top
    }
}

# Run poly from the NMOS gate end up to a bar or into the PMOS gate
proc line {x top} {
    rect poly [expr {$x - 0.065}] 1.0 [expr {$x + 0.065}] $top
}

proc bar {x1 x2 y} {
    rect poly $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

# Draw a poly contact with its head and Metal1 pad
proc head {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# Draw minimum-width Metal1 tracks
proc htrack {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

proc vtrack {x y1 y2} {
    rect m1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

proc label_port {name x1 y1 x2 y2} {
    global offset
    box values [fmt [expr {$x1 + $offset}]] [fmt $y1] [fmt [expr {$x2 + $offset}]] [fmt $y2]
    label $name c m1
    select area label
    port make
    select clear
}

# Place the NMOS pairs, 0.4 um over two fingers: one NAND size keeps the edges equal
foreach k {0 1 2 3 4} {
    device nmos 0.2 2 [col $k 1] $nrow
    device nmos 0.2 2 [col $k 3] $nrow
}

# Place the signal PMOS, 0.35 um over two fingers to match the NMOS pairs
foreach x [list [col 0 3] [col 1 3] [col 2 1] [col 3 3] [col 4 1]] {
    device pmos 0.175 2 $x $prow
}

# Place the select PMOS: 0.15 um on turn and pass, which only hold a node high, and 0.35 um on turned, a signal
device pmos 0.15 1 [gate 2 2] $prow
device pmos 0.175 2 [col 3 1] $prow
device pmos 0.15 1 [gate 4 2] $prow

foreach x [list [col 0 3] [col 1 3] [col 2 1] [col 3 1] [col 3 3] [col 4 1]] {
    trim_pmos $x
}

# Run the shared gates straight from the NMOS into the PMOS
foreach {k j} {0 2 0 3 1 2 1 3 2 0 2 1 2 2 3 0 3 1 3 2 3 3 4 0 4 1 4 2} {
    line [gate $k $j] 1.8
}

# Tie the forward pair's lower NMOS high between its own fingers
foreach k {0 1} {
    line [gate $k 0] [expr {$high + 0.08}]
    line [gate $k 1] [expr {$high + 0.08}]
    rect poly [expr {[gate $k 0] - 0.065}] [expr {$high - 0.15}] [expr {[gate $k 1] + 0.065}] [expr {$high + 0.15}]
    head [col $k 1] $high
}

# Join forward and in to their gates in the breaks beside their sources
bar [expr {[gate 0 2] - 0.065}] [expr {[gap 1] + 0.15}] $low
head [gap 1] $low
bar [expr {[gate 1 2] - 0.065}] [expr {[gate 2 1] + 0.065}] $low
head [gap 2] $low

# Contact turn and pass between their own two fingers, filled to avoid poly notches
foreach k {2 4} {
    line [gate $k 3] [expr {$low + 0.08}]
    rect poly [expr {[gate $k 2] - 0.065}] [expr {$low - 0.15}] [expr {[gate $k 3] + 0.065}] [expr {$low + 0.15}]
    head [col $k 3] $low
}

# Bring turned and returned in on the upper track beside their sources
bar [expr {[gap 3] - 0.15}] [expr {[gate 3 1] + 0.065}] $high
head [gap 3] $high
bar [expr {[gate 3 2] - 0.065}] [expr {[gap 4] + 0.15}] $high
head [gap 4] $high

# Bring back_in in on the lower track
bar [expr {[gap 4] - 0.15}] [expr {[gate 4 1] + 0.065}] $low
head [gap 4] $low

# Join the three mid contacts of each NAND in Metal2, over the out and vss contacts between them
foreach k {0 1 2 3 4} {
    foreach j {0 2 4} {
        set x [col $k $j]
        rect m1 [expr {$x - 0.155}] 0.565 [expr {$x + 0.155}] 0.865
        rect via1 [expr {$x - 0.10}] 0.615 [expr {$x + 0.10}] 0.815
    }
    rect m2 [expr {[col $k 0] - 0.145}] 0.615 [expr {[col $k 4] + 0.145}] 0.815
}

# Drop the shared NMOS sources to vss
foreach {k j} {0 1 1 1 2 3 3 1 4 3} {
    set x [col $k $j]
    rect m1 [expr {$x - 0.13}] 0.30 [expr {$x + 0.13}] 0.84
}

# Run each output straight up from its NMOS drain to its PMOS drain
foreach {k j} {0 3 1 3 2 1 3 3 4 1} {
    vtrack [col $k $j] 0.68 2.06
}

# Join the second PMOS drain of each NAND on the upper track, under the vdd straps
htrack [expr {[col 2 1] - 0.08}] [expr {[gap 3] + 0.13}] $high
htrack [expr {[col 3 1] - 0.08}] [expr {[col 3 3] + 0.08}] $high
htrack [expr {[gap 4] - 0.13}] [expr {[col 4 3] + 0.08}] $high
foreach {k j} {2 3 3 1 4 3} {
    vtrack [col $k $j] [expr {$high - 0.08}] 2.06
}

# Carry forward from its drain to the second NAND's gates on the lower track
htrack [expr {[gap 1] - 0.13}] [expr {[col 1 3] + 0.08}] $low

# Widen the input pads to the Metal1 minimum area
foreach x [list [gap 2] [col 2 3] [gap 4] [col 4 3]] {
    htrack [expr {$x - 0.31}] [expr {$x + 0.31}] $low
}

# Tie the NWell to vdd where the forward pair has no PMOS
foreach k {0 1} {
    set x [col $k 1]
    rect nsd [expr {$x - 0.16}] [expr {$prow - 0.15}] [expr {$x + 0.16}] [expr {$prow + 0.27}]
    rect nsc [expr {$x - 0.08}] [expr {$prow - 0.08}] [expr {$x + 0.08}] [expr {$prow + 0.08}]
    vtrack $x [expr {$high - 0.08}] 2.26
}

# Strap the PMOS sources to the vdd rail
foreach {k j} {0 2 0 4 1 2 1 4 2 0 2 2 3 0 3 2 3 4 4 0 4 2} {
    set x [col $k $j]
    rect m1 [expr {$x - 0.13}] 1.90 [expr {$x + 0.13}] 2.26
}

# Tie the substrate to vss along the bottom rail
rect psd 0.03 0.03 [expr {$width - 0.03}] 0.33
rect psc 0.10 0.10 [expr {$width - 0.10}] 0.26
rect m1 0.0 0.03 $width 0.33

# Cover the PMOS row with NWell and run the vdd rail along the top
rect nwell 0.0 1.40 $width 2.54
rect m1 0.0 2.24 $width 2.54

# Label the ports on Metal1
label_port vss 0.0 0.03 $width 0.33
label_port vdd 0.0 2.24 $width 2.54
label_port in [expr {[gap 2] - 0.31}] [expr {$low - 0.08}] [expr {[gap 2] + 0.31}] [expr {$low + 0.08}]
label_port turn [expr {[col 2 3] - 0.31}] [expr {$low - 0.08}] [expr {[col 2 3] + 0.31}] [expr {$low + 0.08}]
label_port back_in [expr {[gap 4] - 0.31}] [expr {$low - 0.08}] [expr {[gap 4] + 0.31}] [expr {$low + 0.08}]
label_port pass [expr {[col 4 3] - 0.31}] [expr {$low - 0.08}] [expr {[col 4 3] + 0.31}] [expr {$low + 0.08}]
label_port next [expr {[col 0 3] - 0.08}] 1.25 [expr {[col 0 3] + 0.08}] 1.45
label_port back_out [expr {[col 3 3] - 0.08}] 1.25 [expr {[col 3 3] + 0.08}] 1.45

# Move the cell back to the origin and write it
box values 0 -1um 40um 4um
select area
move w [fmt $offset]
select clear
gds write build/gds/delay_coarse.gds
quit -noprompt
