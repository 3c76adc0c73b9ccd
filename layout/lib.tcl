# Drawing procedures shared by the int1 layout scripts (Magic, IHP SG13G2).
# Coordinates are microns on the kit's 5 nm grid. Devices come from the kit's
# Magic generators; wires, vias and labels are painted here.

# round to the 5 nm grid
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

# paint LAYER over the rectangle x1 y1 x2 y2 (any corner order)
proc rect {layer x1 y1 x2 y2} {
    set xa [g [expr {min($x1, $x2)}]]; set xb [g [expr {max($x1, $x2)}]]
    set ya [g [expr {min($y1, $y2)}]]; set yb [g [expr {max($y1, $y2)}]]
    box $xa $ya $xb $yb
    paint $layer
}

# horizontal and vertical wires of width W centred on their line
proc hwire {layer y x1 x2 {w 0.3}} {
    rect $layer [expr {min($x1,$x2) - $w/2}] [expr {$y - $w/2}] [expr {max($x1,$x2) + $w/2}] [expr {$y + $w/2}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w/2}] [expr {min($y1,$y2) - $w/2}] [expr {$x + $w/2}] [expr {max($y1,$y2) + $w/2}]
}

# a stack of vias at (x, y) between metal levels LO and HI (1 to 5), with a
# landing pad on every metal in between
proc via {x y lo hi {size 0.3}} {
    set h [expr {$size / 2.0}]
    for {set m $lo} {$m < $hi} {incr m} {
        rect via$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    # pads of 0.3 x 0.5 on the inner metals keep the minimum area of a lone pad
    for {set m [expr {$lo + 1}]} {$m < $hi} {incr m} {
        rect metal$m [expr {$x - $h}] [expr {$y - 0.3}] [expr {$x + $h}] [expr {$y + 0.3}]
    }
}

# Place a kit MOS (type n or p, W per finger) with the lower-left corner of
# its diffusion at (x, y), gates joined along the top on Metal1 and Metal2.
# Returns a dict: x0 x1 y0 y1 (diffusion), cols (x of the source/drain
# columns, left to right; even ones are the generator's drains), gy (the
# centre of the Metal2 gate bar), gx0 gx1 (its ends), nf.
proc mos {name type w l nf x y} {
    if {$type eq "p"} {
        set dev sg13_lv_pmos; set ox 0.31; set oy 0.31
    } else {
        set dev sg13_lv_nmos; set ox 0.0; set oy 0.18
    }
    box [g [expr {$x - $ox}]] [g [expr {$y - $oy}]] [g [expr {$x - $ox}]] [g [expr {$y - $oy}]]
    magic::gencell sg13g2::$dev $name w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        conn_gates 1 viasrc 0 viadrn 0 viagate 100
    set pitch [expr {$l + 0.38}]
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} { lappend cols [g [expr {$x + 0.15 + $i * $pitch}]] }
    set x1 [g [expr {$x + 0.68 + $nf * $l + ($nf - 1) * 0.38}]]
    set y1 [g [expr {$y + $w}]]
    return [dict create x0 $x y0 $y x1 $x1 y1 $y1 cols $cols nf $nf l $l \
        gy [g [expr {$y1 + 0.22}]] gx0 [lindex $cols 0] gx1 [lindex $cols end]]
}

# columns of a placed device: its sources (odd) or drains (even)
proc sd_cols {dev which} {
    set out {}
    set i 0
    foreach c [dict get $dev cols] {
        if {($which eq "d") == ($i % 2 == 0)} { lappend out $c }
        incr i
    }
    return $out
}

# Join the listed Metal1 columns of a device by a Metal2 bar centred at y.
# A column is lengthened on Metal1 when y lies outside the diffusion.
proc strap {dev cols y {w 0.3}} {
    set y0 [dict get $dev y0]; set y1 [dict get $dev y1]
    foreach c $cols {
        if {$y < $y0 + 0.2} { rect metal1 [expr {$c - 0.13}] [expr {$y - 0.15}] [expr {$c + 0.13}] [expr {$y0 + 0.2}] }
        if {$y > $y1 - 0.2} { rect metal1 [expr {$c - 0.13}] [expr {$y + 0.15}] [expr {$c + 0.13}] [expr {$y1 - 0.2}] }
        rect via1 [expr {$c - 0.1}] [expr {$y - 0.1}] [expr {$c + 0.1}] [expr {$y + 0.1}]
    }
    set xa [lindex $cols 0]; set xb [lindex $cols end]
    if {$xb - $xa < 0.3} { set xa [expr {$xa - 0.15}]; set xb [expr {$xb + 0.15}] }
    hwire metal2 $y $xa $xb $w
}

# A port: paint LAYER over the rectangle in the current cell and label it there.
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# A row of substrate (ptap, VSS) or n-well (ntap) contacts from x1 to x2,
# centred at y, on Metal1.
proc taprow {type x1 x2 y {h 0.6}} {
    rect ${type} $x1 [expr {$y - $h/2}] $x2 [expr {$y + $h/2}]
    rect ${type}c [expr {$x1 + 0.2}] [expr {$y - $h/2 + 0.12}] [expr {$x2 - 0.2}] [expr {$y + $h/2 - 0.12}]
}

# a 250 fF MIM unit (12.86 um square) with the lower-left corner of its
# Metal5 bottom plate at (x, y); returns its plates' boxes
proc mimunit {name x y} {
    box [g $x] [g $y] [g $x] [g $y]
    magic::gencell sg13g2::cap_cmim $name w 12.86 l 12.86 guard 0
    return [dict create x0 $x y0 $y x1 [g [expr {$x + 14.06}]] y1 [g [expr {$y + 14.06}]] \
        tx0 [g [expr {$x + 0.8}]] ty0 [g [expr {$y + 0.8}]] tx1 [g [expr {$x + 13.26}]] ty1 [g [expr {$y + 13.26}]]]
}
