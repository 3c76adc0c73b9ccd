# First-integrator OTA core (ota1_core)

# Return the width of a row of units
proc ota1_width {seq l {gap 0.6}} {
    set total 0.0
    foreach item $seq {
        set nf [lindex $item 1]
        set total [expr {$total + 0.68 + $nf * $l + ($nf - 1) * 0.38 + $gap}]
    }
    return [expr {$total - $gap}]
}

# Place units {name nf} left to right from x
proc ota1_block {type w l x y seq {gap 0.6}} {
    global ota1_count
    set units {}
    foreach item $seq {
        lassign $item name nf
        set k [incr ota1_count($name)]
        set d [mos ${name}_$k $type $w $l $nf $x $y]
        dict set d name $name
        lappend units $d
        set x [expr {[dict get $d x1] + $gap}]
    }
    return $units
}

# Collect source or drain columns of the named units
proc ota1_cols {units names which} {
    set cols {}
    foreach u $units {
        if {[dict get $u name] in $names} { lappend cols {*}[sd_cols $u $which] }
    }
    return [lsort -real $cols]
}

# Record a rectangle and its net for the spacing check
proc ota1_reg {layer net x1 y1 x2 y2} {
    global ota1_shapes
    lappend ota1_shapes [list $layer $net [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}

# Paint and record rectangles and wires
proc ota1_rect {layer net x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    ota1_reg $layer $net $x1 $y1 $x2 $y2
}
proc ota1_h {layer net y xa xb {w 0.3}} {
    ota1_rect $layer $net [expr {min($xa,$xb) - $w/2}] [expr {$y - $w/2}] [expr {max($xa,$xb) + $w/2}] [expr {$y + $w/2}]
}
proc ota1_v {layer net x ya yb {w 0.3}} {
    ota1_rect $layer $net [expr {$x - $w/2}] [expr {min($ya,$yb) - $w/2}] [expr {$x + $w/2}] [expr {max($ya,$yb) + $w/2}]
}
proc ota1_via {net x y lo hi {size 0.3}} {
    via $x $y $lo $hi $size
    set h [expr {$size / 2.0}]
    for {set m $lo} {$m <= $hi} {incr m} {
        set e [expr {($m == $lo || $m == $hi) ? $h : max($h, 0.3)}]
        ota1_reg metal$m $net [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
    }
}

# Rise from Metal2 at (x, ya) to Metal4 at (x, yb)
proc ota1_stub {net x ya yb} {
    ota1_via $net $x $ya 2 3
    if {abs($yb - $ya) < 0.4} {
        set ym [expr {($ya + $yb) / 2.0}]
        ota1_v metal3 $net $x [expr {$ym - 0.2}] [expr {$ym + 0.2}]
    }
    ota1_v metal3 $net $x $ya $yb
    ota1_via $net $x $yb 3 4
}

# Connect a Metal1 column to Metal3
proc ota1_col {net x y} {
    ota1_via $net $x $y 1 3
}

# Count wires of different nets closer than the metal spacing
proc ota1_check {} {
    global ota1_shapes
    set n 0
    foreach layer {metal2 metal3 metal4} {
        set list {}
        foreach r $ota1_shapes { if {[lindex $r 0] eq $layer} { lappend list $r } }
        set list [lsort -real -index 2 $list]
        set len [llength $list]
        for {set i 0} {$i < $len} {incr i} {
            lassign [lindex $list $i] l na ax1 ay1 ax2 ay2
            for {set j [expr {$i + 1}]} {$j < $len} {incr j} {
                lassign [lindex $list $j] l nb bx1 by1 bx2 by2
                if {$bx1 > $ax2 + 0.2} break
                if {$na eq $nb} continue
                set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
                set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
                if {$dx < 0.21 && $dy < 0.21} {
                    puts "ota1_core: $layer $na too close to $nb at [format %.2f [expr {max($ax1,$bx1)}]] [format %.2f [expr {max($ay1,$by1)}]]"
                    incr n
                }
            }
        }
    }
    return $n
}

# Strap the named units' columns on one Metal2 bar
proc ota1_bar {units names which y net {w 0.3}} {
    foreach u $units {
        if {[dict get $u name] in $names} { set first $u; break }
    }
    set cols [ota1_cols $units $names $which]
    strap $first $cols $y $w
    set xa [lindex $cols 0]; set xb [lindex $cols end]
    if {$xb - $xa < 0.3} { set xa [expr {$xa - 0.15}]; set xb [expr {$xb + 0.15}] }
    ota1_reg metal2 $net [expr {$xa - $w/2}] [expr {$y - $w/2}] [expr {$xb + $w/2}] [expr {$y + $w/2}]
    return [list [lindex $cols 0] [lindex $cols end]]
}

# Join the gate bars of a contiguous run of units
proc ota1_gates {units net} {
    set a [lindex $units 0]; set b [lindex $units end]
    hwire metal2 [dict get $a gy] [dict get $a gx0] [dict get $b gx1] 0.3
    ota1_reg metal2 $net [expr {[dict get $a gx0] - 0.05}] [expr {[dict get $a gy] - 0.15}] \
        [expr {[dict get $b gx1] + 0.05}] [expr {[dict get $a gy] + 0.15}]
    return [dict get $a gy]
}

# Widen and record the gate bar of each unit
proc ota1_gatereg {units nets} {
    foreach u $units {
        set net [dict get $nets [dict get $u name]]
        hwire metal2 [dict get $u gy] [dict get $u gx0] [dict get $u gx1] 0.3
        ota1_reg metal2 $net [expr {[dict get $u gx0] - 0.05}] [expr {[dict get $u gy] - 0.15}] \
            [expr {[dict get $u gx1] + 0.05}] [expr {[dict get $u gy] + 0.15}]
    }
}

# Pick the units with the given names
proc ota1_pick {units names} {
    set out {}
    foreach u $units { if {[dict get $u name] in $names} { lappend out $u } }
    return $out
}

# Paint a tap row with Metal1. The kit's ntap and ptap types are isolated-well
# ties that write nBuLay and SubCut, so plain nsd and psd ties are used.
proc ota1_tap {type x1 x2 y {h 0.6}} {
    set t [expr {$type eq "n" ? "nsd" : "psd"}]
    rect $t $x1 [expr {$y - $h/2}] $x2 [expr {$y + $h/2}]
    rect [expr {$type eq "n" ? "nsc" : "psc"}] [expr {$x1 + 0.2}] [expr {$y - $h/2 + 0.12}] [expr {$x2 - 0.2}] [expr {$y + $h/2 - 0.12}]
}

# Return the centre x of a unit
proc ota1_mid {u} {
    return [g [expr {([dict get $u x0] + [dict get $u x1]) / 2.0}]]
}

# Place an rppd segment with its ring's lower edge on y; return its pads
proc ota1_res {name x y l} {
    box [g $x] [g $y] [g $x] [g $y]
    magic::gencell sg13g2::rppd $name w 0.5 l $l bar 0
    set cy [expr {$y + $l / 2.0 + 0.99}]
    return [dict create cx [g [expr {$x + 0.81}]] yt [g [expr {$cy + $l / 2.0 + 0.28}]] \
        yb [g [expr {$cy - $l / 2.0 - 0.28}]]]
}

# Place a cap_cmim with its Metal5 plate's lower-left corner at (x, y)
proc ota1_cap {name x y w} {
    box [g $x] [g $y] [g $x] [g $y]
    magic::gencell sg13g2::cap_cmim $name w $w l $w guard 0
    return [dict create x0 $x y0 $y x1 [g [expr {$x + $w + 1.2}]] y1 [g [expr {$y + $w + 1.2}]]]
}

# Take a top plate at (xa, ya) on TopMetal2 to (xb, yb) and drop it to Metal LO.
# TopMetal1 must stay 0.6 um clear of the MIM, so the plate is left on TopMetal2.
proc ota1_top {xa ya xb yb lo} {
    rect via6 [expr {$xa - 0.95}] [expr {$ya - 0.95}] [expr {$xa + 0.95}] [expr {$ya + 0.95}]
    rect metal7 [expr {min($xa,$xb) - 1.05}] [expr {min($ya,$yb) - 1.05}] [expr {max($xa,$xb) + 1.05}] [expr {max($ya,$yb) + 1.05}]
    rect via6 [expr {$xb - 1.0}] [expr {$yb - 0.95}] [expr {$xb + 1.0}] [expr {$yb + 0.95}]
    rect metal6 [expr {$xb - 2.0}] [expr {$yb - 2.05}] [expr {$xb + 2.0}] [expr {$yb + 2.05}]
    rect via5 [expr {$xb - 0.5}] [expr {$yb - 0.5}] [expr {$xb + 0.5}] [expr {$yb + 0.5}]
    rect metal5 [expr {$xb - 0.8}] [expr {$yb - 0.8}] [expr {$xb + 0.8}] [expr {$yb + 0.8}]
    via $xb $yb $lo 5 0.6
}

proc draw_ota1 {} {
    global ota1_pin ota1_count ota1_shapes
    array unset ota1_count
    set ota1_shapes {}
    drc off
    load ota1_core
    set xc 83.15

    puts "ota1_core: placing devices"

    # place the sinks, booster tails and reference NMOS
    set yt0 0.46
    set y0 [expr {$yt0 + 0.9}]
    set cl {{MCP 4} {MCN 3} {MCP 3} {MCN 3} {MCP 4}}
    set cr {{MCN 4} {MCP 3} {MCN 3} {MCP 3} {MCN 4}}
    set sk {}
    foreach i {0 1 2} { lappend sk {MSP 3} {MSN 3} }
    foreach i {0 1 2} { lappend sk {MSN 3} {MSP 3} }
    set wq [ota1_width {{Q 8}} 1.0]
    set wc [ota1_width $cl 1.0]
    set ws [ota1_width $sk 1.0]
    set x [expr {$xc - $ws / 2 - 0.6 - $wc - 1.0 - $wq}]
    set qtp [ota1_block n 9.0 1.0 $x $y0 {{MQTP 8}}]
    set x [expr {$xc - $ws / 2 - 0.6 - $wc}]
    set cpl [ota1_block n 9.9 1.0 $x $y0 $cl]
    set x [expr {$xc - $ws / 2}]
    set sink [ota1_block n 8.89 1.0 $x $y0 $sk]
    set x [expr {$xc + $ws / 2 + 0.6}]
    set cpr [ota1_block n 9.9 1.0 $x $y0 $cr]
    set x [expr {$xc + $ws / 2 + 0.6 + $wc + 1.0}]
    set qtn [ota1_block n 9.0 1.0 $x $y0 {{MQTN 8}}]
    set nref [ota1_block n 4.0 0.5 3.0 $y0 {{MNR 1}} 1.4]
    lappend nref {*}[ota1_block n 4.0 0.5 5.58 $y0 {{MNBC 1}}]
    set ncasc [ota1_block n 2.0 0.5 8.16 $y0 {{MNMC 1}}]
    lappend ncasc {*}[ota1_block n 2.0 0.5 10.74 $y0 {{MNXC 1}}]
    set row1 [concat $qtp $cpl $sink $cpr $qtn]
    set n1x0 [dict get [lindex $qtp 0] x0]; set n1x1 [dict get [lindex $qtn 0] x1]
    ota1_tap p 2.2 $n1x1 $yt0
    ota1_bar $row1 {MQTP MQTN MCP MCN MSP MSN} s $yt0 VSS
    ota1_bar $row1 {MCP MSP} d [expr {$y0 + 0.5}] FOLDP
    ota1_bar $row1 {MCN MSN} d [expr {$y0 + 1.1}] FOLDN
    ota1_bar $qtp MQTP d [expr {$y0 + 0.5}] QTP
    ota1_bar $qtn MQTN d [expr {$y0 + 0.5}] QTN
    ota1_gates $cpl CMC; ota1_gates $sink VBN; ota1_gates $cpr CMC

    # place the NMOS cascodes, booster devices, bias sinks and CMFB switches
    set yt1 [expr {$y0 + 9.9 + 1.0}]
    set y0 [expr {$yt1 + 0.9}]
    set yq [expr {$y0 + 1.7}]
    set nc {}
    foreach i {0 1 2} { lappend nc {MNCP 6} {MNCN 6} }
    foreach i {0 1 2} { lappend nc {MNCN 6} {MNCP 6} }
    set wnc [ota1_width $nc 0.5]
    set wqq [ota1_width {{Q 4} {Q 4} {Q 4} {Q 4}} 0.13]
    set wbb [ota1_width {{B 1} {B 1}} 3.0]
    set x [expr {$xc - $wnc / 2 - 1.0 - $wbb - 1.0 - $wqq}]
    set q12p [ota1_block n 0.5 0.13 $x $yq {{MQ1P 4} {MQ2P 4} {MQ1P 4} {MQ2P 4}}]
    set x [expr {$xc - $wnc / 2 - 1.0 - $wbb}]
    set b34p [ota1_block n 6.0 3.0 $x $y0 {{MB3P 1} {MB4P 1}}]
    set x [expr {$xc - $wnc / 2}]
    set ncas [ota1_block n 5.5 0.5 $x $y0 $nc]
    set x [expr {$xc + $wnc / 2 + 1.0}]
    set b34n [ota1_block n 6.0 3.0 $x $y0 {{MB4N 1} {MB3N 1}}]
    set x [expr {$xc + $wnc / 2 + 1.0 + $wbb + 1.0}]
    set q12n [ota1_block n 0.5 0.13 $x $yq {{MQ2N 4} {MQ1N 4} {MQ2N 4} {MQ1N 4}}]
    set nbias [ota1_block n 9.0 1.0 3.99 $y0 {{MNB 4} {MNM 2} {MNX 2}}]
    set x [expr {[dict get [lindex $q12n end] x1] + 1.0}]
    set swn [ota1_block n 0.5 0.3 $x $yq {{MSWN0 1} {MSWN1 1} {MSWN4 1} {MSWN5 1} {MSWN2 1} {MSWN3 1} {MSWN6 1} {MSWN7 1}}]
    set n2x0 [dict get [lindex $nbias 0] x0]; set n2x1 [dict get [lindex $swn end] x1]
    ota1_tap p [expr {min($n1x0, $n2x0)}] [expr {max($n1x1, $n2x1)}] $yt1
    ota1_bar $nbias {MNB MNM MNX} s $yt1 VSS
    ota1_bar $b34p {MB3P MB4P} s $yt1 VSS
    ota1_bar $b34n {MB3N MB4N} s $yt1 VSS
    ota1_gates $nbias VBN
    ota1_bar [lrange $nbias 0 0] MNB d [expr {$y0 + 0.5}] VBNX
    ota1_bar [lrange $nbias 1 1] MNM d [expr {$y0 + 1.1}] VBPCX
    ota1_bar [lrange $nbias 2 2] MNX d [expr {$y0 + 1.7}] VBPLX
    ota1_gates $b34p BDP; ota1_gates $b34n BDN
    ota1_bar $ncas MNCP s [expr {$y0 + 0.5}] FOLDP
    ota1_bar $ncas MNCN s [expr {$y0 + 1.1}] FOLDN
    ota1_bar $ncas MNCP d [expr {$y0 + 1.7}] OUTP
    ota1_bar $ncas MNCN d [expr {$y0 + 2.3}] OUTN
    foreach q [list $q12p $q12n] side {P N} {
        ota1_bar $q "MQ1$side MQ2$side" s [expr {$yq - 0.35}] QT$side
        ota1_bar $q MQ1$side d [expr {$yq - 0.9}] QD$side
        ota1_bar $q MQ2$side d [expr {$yq - 1.45}] BOOSTP$side
    }
    set yt2 [expr {$y0 + 9.0 + 1.0}]
    ota1_tap p $n2x0 $n2x1 $yt2

    # place the bias resistors with their rings on the bottom tap row
    set rref [ota1_res RREF [expr {$xc + 72.0}] $yt0 20.0]
    set rpc {}
    foreach i {0 1 2} { lappend rpc [ota1_res RPC$i [expr {$xc + 75.0 + 3.0 * $i}] $yt0 18.67] }
    rect metal1 $n1x1 [expr {$yt0 - 0.15}] [dict get [lindex $rpc end] cx] [expr {$yt0 + 0.15}]
    hwire metal2 [dict get [lindex $rpc 0] yb] [dict get [lindex $rpc 0] cx] [dict get [lindex $rpc 1] cx]
    hwire metal2 [dict get [lindex $rpc 1] yt] [dict get [lindex $rpc 1] cx] [dict get [lindex $rpc 2] cx]

    # place input pair row A, booster pairs and PMOS bias
    set ytp [expr {$yt2 + 1.3}]
    set y0 [expr {$ytp + 0.9}]
    set wi [ota1_width {{A 12} {B 12} {B 12} {A 12}} 0.4]
    set x [expr {$xc - $wi / 2}]
    set ina [ota1_block p 10.0 0.4 $x $y0 {{MIP 12} {MIN 12} {MIN 12} {MIP 12}}]
    set tx0 $x; set tx1 [dict get [lindex $ina end] x1]
    set wb [ota1_width {{A 2} {B 2} {A 2} {B 2} {A 2} {B 2} {A 2} {B 2}} 1.0]
    set xl [expr {$tx0 - 2.6 - $wb}]
    set b12p [ota1_block p 8.0 1.0 $xl $y0 {{MB1P 2} {MB2P 2} {MB1P 2} {MB2P 2} {MB1P 2} {MB2P 2} {MB1P 2} {MB2P 2}}]
    set xr [expr {$tx1 + 2.6}]
    set b12n [ota1_block p 8.0 1.0 $xr $y0 {{MB2N 2} {MB1N 2} {MB2N 2} {MB1N 2} {MB2N 2} {MB1N 2} {MB2N 2} {MB1N 2}}]
    set wbt [ota1_width {{A 3}} 0.5]
    set btp [ota1_block p 5.0 0.5 [expr {$xl - 1.0 - $wbt}] $y0 {{MBTP 3}}]
    set btn [ota1_block p 5.0 0.5 [expr {[dict get [lindex $b12n end] x1] + 1.0}] $y0 {{MBTN 3}}]
    set wpb [ota1_width {{A 4} {B 4} {C 4} {D 2} {E 2}} 0.5]
    set x [expr {[dict get [lindex $btp 0] x0] - 1.0 - $wpb}]
    set pbias [ota1_block p 5.0 0.5 $x $y0 {{MPB 4} {MPM1 4} {MPM2 4} {MPD2 2}}]
    set pxc [ota1_block p 5.4 0.5 [expr {[dict get [lindex $pbias end] x1] + 0.6}] $y0 {{MPXC 2}}]
    set wpx [ota1_width {{A 4}} 1.4]
    set px [ota1_block p 13.125 1.4 [expr {[dict get [lindex $pbias 0] x0] - 1.0 - $wpx}] $y0 {{MPX 4}}]
    set x [dict get [lindex $swn 0] x0]
    set swp [ota1_block p 1.0 0.3 $x [expr {$y0 + 1.2}] {{MSWP0 1} {MSWP1 1} {MSWP4 1} {MSWP5 1} {MSWP2 1} {MSWP3 1} {MSWP6 1} {MSWP7 1}}]
    set lx0 [dict get [lindex $px 0] x0]; set lx1 [expr {[dict get [lindex $b12p end] x1]}]
    set rx0 [dict get [lindex $b12n 0] x0]; set rx1 [dict get [lindex $swp end] x1]
    ota1_tap n $tx0 $tx1 $ytp
    ota1_tap n $lx0 $lx1 $ytp
    ota1_tap n $rx0 $rx1 $ytp
    ota1_bar $ina {MIP MIN} s $ytp TAIL
    ota1_bar $ina MIP d [expr {$y0 + 0.5}] FOLDN
    ota1_bar $ina MIN d [expr {$y0 + 1.1}] FOLDP
    set xa [lindex [dict get [lindex $ina 0] cols] 0]; set xb [lindex [dict get [lindex $ina end] cols] end]
    ota1_h metal2 FOLDP [expr {$y0 + 1.1}] $xa $xb
    ota1_bar $b12p {MB1P MB2P} s [expr {$y0 + 0.5}] BTP
    ota1_bar $b12p MB1P d [expr {$y0 + 1.1}] BDP
    ota1_bar $b12p MB2P d [expr {$y0 + 1.7}] BOOSTNP
    ota1_bar $b12n {MB1N MB2N} s [expr {$y0 + 0.5}] BTN
    ota1_bar $b12n MB1N d [expr {$y0 + 1.1}] BDN
    ota1_bar $b12n MB2N d [expr {$y0 + 1.7}] BOOSTNN
    ota1_bar $btp MBTP d [expr {$y0 + 0.5}] BTP
    ota1_bar $btn MBTN d [expr {$y0 + 0.5}] BTN
    foreach u $pbias net {IBIAS VBN VBNY VBPD} { ota1_bar [list $u] [dict get $u name] d [expr {$y0 + 0.5}] $net }
    ota1_bar $pxc MPXC d [expr {$y0 + 0.5}] VBPL
    ota1_bar $pxc MPXC s [expr {$y0 + 1.1}] VBPZ
    ota1_bar $px MPX d [expr {$y0 + 0.5}] VBPZ
    ota1_bar [concat $px $pbias] {MPX MPB MPM1 MPM2 MPD2} s $ytp VDD
    ota1_bar $btp MBTP s $ytp VDD
    ota1_bar $btn MBTN s $ytp VDD
    ota1_gates [lrange $pbias 0 2] IBIAS

    # place input pair row B and the booster mirror loads
    set ytq [expr {$y0 + 10.0 + 1.0}]
    set y1 [expr {$ytq + 0.9}]
    set inb [ota1_block p 10.0 0.4 $tx0 $y1 {{MIN 12} {MIP 12} {MIP 12} {MIN 12}}]
    set wq34 [ota1_width {{A 4} {B 4} {A 4} {B 4}} 2.0]
    set q34p [ota1_block p 2.0 2.0 [expr {$tx0 - 2.6 - $wq34}] $y1 {{MQ3P 4} {MQ4P 4} {MQ3P 4} {MQ4P 4}}]
    set q34n [ota1_block p 2.0 2.0 $xr $y1 {{MQ4N 4} {MQ3N 4} {MQ4N 4} {MQ3N 4}}]
    ota1_tap n $tx0 $tx1 $ytq
    ota1_tap n [dict get [lindex $q34p 0] x0] [dict get [lindex $q34p end] x1] $ytq
    ota1_tap n [dict get [lindex $q34n 0] x0] [dict get [lindex $q34n end] x1] $ytq
    ota1_bar $inb {MIP MIN} s $ytq TAIL
    ota1_bar $inb MIN d [expr {$y1 + 0.5}] FOLDP
    ota1_bar $inb MIP d [expr {$y1 + 1.1}] FOLDN
    ota1_h metal2 FOLDN [expr {$y1 + 1.1}] $xa $xb
    ota1_bar $q34p {MQ3P MQ4P} s $ytq VDD
    ota1_bar $q34n {MQ3N MQ4N} s $ytq VDD
    ota1_gates $q34p QDP; ota1_gates $q34n QDN
    ota1_bar $q34p MQ3P d [expr {$y1 + 0.5}] QDP
    ota1_bar $q34p MQ4P d [expr {$y1 + 1.1}] BOOSTPP
    ota1_bar $q34n MQ3N d [expr {$y1 + 0.5}] QDN
    ota1_bar $q34n MQ4N d [expr {$y1 + 1.1}] BOOSTPN
    set tail_top [expr {$y1 + 10.0 + 0.31}]

    # draw the TAIL well
    rect nwell [expr {$tx0 - 0.31}] [expr {$ytp - 0.6}] [expr {$tx1 + 0.31}] $tail_top

    # place the PMOS cascodes and the tail source halves
    set ytc [expr {$tail_top + 2.0 + 0.6}]
    set y2 [expr {$ytc + 0.9}]
    set pc {}
    foreach i {0 1 2} { lappend pc {MPCP 10} {MPCN 10} }
    foreach i {0 1 2} { lappend pc {MPCN 10} {MPCP 10} }
    set wpc [ota1_width $pc 0.3]
    set pcas [ota1_block p 5.0 0.3 [expr {$xc - $wpc / 2}] $y2 $pc]
    set wpt [ota1_width {{A 16}} 0.5]
    set ptl [ota1_block p 5.0 0.5 [expr {$xc - $wpc / 2 - 1.0 - $wpt}] $y2 {{MPT 16}}]
    set ptr [ota1_block p 5.0 0.5 [expr {$xc + $wpc / 2 + 1.0}] $y2 {{MPT 16}}]
    ota1_tap n [dict get [lindex $ptl 0] x0] [dict get [lindex $ptr 0] x1] $ytc
    ota1_bar $ptl MPT s $ytc VDD
    ota1_bar $ptl MPT d [expr {$y2 + 0.5}] TAIL
    ota1_bar $ptr MPT s $ytc VDD
    ota1_bar $ptr MPT d [expr {$y2 + 0.5}] TAIL
    ota1_bar $pcas MPCP s [expr {$y2 + 0.5}] TOPP
    ota1_bar $pcas MPCN s [expr {$y2 + 1.1}] TOPN
    ota1_h metal2 TOPN [expr {$y2 + 1.1}] [expr {2.0 * $xc - 58.0}] [expr {2.0 * $xc - 43.5}]
    ota1_h metal2 TOPP [expr {$y2 + 0.5}] 43.5 58.0
    ota1_bar $pcas MPCP d [expr {$y2 + 1.7}] OUTP
    ota1_bar $pcas MPCN d [expr {$y2 + 2.3}] OUTN

    # place the PMOS loads
    set ytl [expr {$y2 + 5.0 + 1.0}]
    set y3 [expr {$ytl + 0.9}]
    set ld {}
    foreach i {0 1 2} { lappend ld {MLP 7} {MLN 7} }
    foreach i {0 1 2} { lappend ld {MLN 7} {MLP 7} }
    set wl [ota1_width $ld 1.4]
    set load [ota1_block p 14.0 1.4 [expr {$xc - $wl / 2}] $y3 $ld]
    set ly0 [dict get [lindex $load 0] x0]; set ly1 [dict get [lindex $load end] x1]
    ota1_tap n $ly0 $ly1 $ytl
    ota1_bar $load {MLP MLN} s $ytl VDD
    ota1_bar $load MLP d [expr {$y3 + 0.6}] TOPP
    ota1_bar $load MLN d [expr {$y3 + 1.2}] TOPN
    ota1_gates $load VBPL
    set ytt [expr {$y3 + 14.0 + 1.0}]
    ota1_tap n $ly0 $ly1 $ytt

    # draw the VDD wells, kept 2 um from the TAIL well
    rect nwell [expr {$lx0 - 0.31}] [expr {$ytp - 0.6}] [expr {$tx0 - 2.6 + 0.31}] [expr {$ytc + 0.6}]
    rect nwell [expr {$tx1 + 2.6 - 0.31}] [expr {$ytp - 0.6}] [expr {$rx1 + 0.31}] [expr {$ytc + 0.6}]
    rect nwell [expr {min($ly0, [dict get [lindex $ptl 0] x0]) - 0.31}] [expr {$ytc - 0.6}] \
        [expr {max($ly1, [dict get [lindex $ptr 0] x1]) + 0.31}] [expr {$ytt + 0.6}]

    puts "ota1_core: wiring nets"

    # widen the interdigitated gate bars
    ota1_gatereg $ncas {MNCP GATENP MNCN GATENN}
    ota1_gatereg $ina {MIP INP MIN INN}
    ota1_gatereg $inb {MIP INP MIN INN}
    ota1_gatereg $b12p {MB1P VREF MB2P FOLDP}
    ota1_gatereg $b12n {MB1N VREF MB2N FOLDN}
    ota1_gatereg $q12p {MQ1P VBPZ MQ2P TOPP}
    ota1_gatereg $q12n {MQ1N VBPZ MQ2N TOPN}
    ota1_gatereg $pcas {MPCP GATEPP MPCN GATEPN}
    ota1_gatereg [concat $qtp $qtn] {MQTP VBN MQTN VBN}
    ota1_gatereg [concat $btp $btn $ptl $ptr] {MBTP IBIAS MBTN IBIAS MPT IBIAS}
    ota1_gatereg [concat [lrange $pbias 3 3] $pxc $px] {MPD2 VBPD MPXC VBPC MPX VBPL}
    set M [expr {2.0 * $xc}]
    set YT [expr {$ytt + 0.6}]

    # strap the booster mirror drains
    ota1_bar $b34p MB3P d 13.66 BDP
    ota1_bar $b34p MB4P d 14.26 BOOSTNP
    ota1_bar $b34n MB3N d 13.66 BDN
    ota1_bar $b34n MB4N d 14.26 BOOSTNN

    # wire VSS to the tap rows, RREF and the load capacitors
    ota1_v metal3 VSS 1.2 $yt0 [expr {$YT - 0.4}] 0.8
    ota1_rect metal3 VSS 0.2 [expr {$YT - 1.0}] 2.2 $YT
    ota1_h metal2 VSS $yt0 1.2 15.0
    ota1_h metal2 VSS $yt1 1.2 5.6
    ota1_h metal2 VSS $yt2 1.2 10.0
    foreach y [list $yt0 $yt1 $yt2] { ota1_via VSS 1.2 $y 2 3 }
    foreach x {5.0 9.0} { ota1_via VSS $x $yt2 1 2 }
    ota1_h metal2 VSS $yt0 150.0 157.6
    ota1_v metal2 VSS [dict get $rref cx] $yt0 [dict get $rref yb]
    ota1_via VSS 157.6 $yt0 2 3
    ota1_v metal3 VSS 157.6 $yt0 44.0 0.6
    ota1_via VSS 157.6 44.0 3 4
    ota1_h metal4 VSS 44.0 1.2 9.0
    ota1_via VSS 1.2 44.0 3 4
    ota1_h metal4 VSS 44.0 150.0 162.0

    # wire VDD across the tap rows
    foreach x {27.2 139.1} {
        ota1_v metal3 VDD $x $ytp $ytt 0.4
        foreach y [list $ytp $ytt] { ota1_via VDD $x $y 1 3 }
        foreach y [list $ytq $ytc $ytl] { ota1_via VDD $x $y 2 3 }
    }
    foreach x {60.0 106.3} {
        ota1_via VDD $x $ytt 1 3
        ota1_v metal3 VDD $x $ytl $ytt 0.4
        ota1_via VDD $x $ytl 2 3
    }
    ota1_via VDD 161.0 $ytt 1 3
    ota1_rect metal3 VDD 160.0 [expr {$YT - 1.0}] 162.0 $YT

    # wire the folding nodes
    foreach side {P N} sign {-1 1} ya {1.86 2.46} yn2 {13.66 14.26} ya1 {26.46 25.86} yb1 {37.76 38.36} {
        foreach d {12.0 16.2} {
            set x [expr {$xc + $sign * $d}]
            ota1_v metal3 FOLD$side $x $ya $yb1
            foreach y [list $ya $yn2 $ya1 $yb1] { ota1_via FOLD$side $x $y 2 3 }
        }
    }

    # wire the cascode gates
    foreach {units first nets inset ys spread} [list \
            $ncas MNCP {GATENP GATENN} 1.0 {20.0 20.6} 9.2 \
            $pcas MPCP {GATEPP GATEPN} 2.0 {55.0 55.6} 6.5] {
        lassign $nets pnet nnet
        set k 0
        foreach u $units {
            set net [expr {[dict get $u name] eq $first ? $pnet : $nnet}]
            set x [expr {$k < 6 ? [dict get $u x0] + $inset : [dict get $u x1] - $inset}]
            ota1_stub $net $x [dict get $u gy] [lindex $ys [expr {$net eq $pnet ? 0 : 1}]]
            lappend gx($net) $x
            incr k
        }
        foreach net $nets y $ys x [list [expr {$xc - $spread}] [expr {$xc + $spread}]] {
            lappend gx($net) $x
            ota1_h metal4 $net $y [tcl::mathfunc::min {*}$gx($net)] [tcl::mathfunc::max {*}$gx($net)]
            ota1_via $net $x $y 3 4
            ota1_v metal3 $net $x $y [expr {$YT - 0.15}]
        }
    }

    # wire the outputs
    foreach net {OUTP OUTN} x [list [expr {$xc - 3.8}] [expr {$xc + 3.8}]] yn {14.86 15.46} yp {52.77 53.37} {
        ota1_v metal3 $net $x $yn [expr {$YT - 0.15}]
        ota1_via $net $x $yn 2 3
        ota1_via $net $x $yp 2 3
    }

    # wire the input gates and the tail
    foreach u $ina dx {2.27 3.46 -3.46 -2.27} {
        set net [expr {[dict get $u name] eq "MIP" ? "INP" : "INN"}]
        set x [expr {$dx > 0 ? [dict get $u x0] + $dx : [dict get $u x1] + $dx}]
        ota1_stub $net $x [dict get $u gy] [expr {$net eq "INP" ? 48.2 : 48.8}]
        lappend gx($net) $x
    }
    foreach u $inb dx {6.17 7.81 -7.81 -6.17} {
        set net [expr {[dict get $u name] eq "MIP" ? "INP" : "INN"}]
        set x [expr {$dx > 0 ? [dict get $u x0] + $dx : [dict get $u x1] + $dx}]
        ota1_stub $net $x [dict get $u gy] [expr {$net eq "INP" ? 48.2 : 48.8}]
        lappend gx($net) $x
    }
    foreach net {INP INN} y {48.2 48.8} x [list [expr {$xc - 1.1}] [expr {$xc + 1.1}]] {
        lappend gx($net) $x
        ota1_h metal4 $net $y [tcl::mathfunc::min {*}$gx($net)] [tcl::mathfunc::max {*}$gx($net)]
        ota1_via $net $x $y 3 4
        ota1_v metal3 $net $x $y [expr {$YT - 0.15}]
    }
    foreach x [list [expr {$xc - 18.85}] [expr {$xc + 18.85}]] {
        ota1_v metal3 TAIL $x $ytp 49.4
        ota1_via TAIL $x $ytp 2 3
        ota1_via TAIL $x $ytq 2 3
        ota1_via TAIL $x 49.4 3 4
    }
    foreach x {31.0 34.5} {
        ota1_stub TAIL $x 51.57 49.4
        ota1_stub TAIL [expr {$M - $x}] 51.57 49.4
    }
    ota1_h metal4 TAIL 49.4 31.0 [expr {$M - 31.0}]

    # join the PMOS cascode sources to the loads
    foreach x {43.5 58.0} {
        foreach net {TOPP TOPN} xx [list $x [expr {$M - $x}]] y1 {51.57 52.17} y2 {58.57 59.17} {
            ota1_v metal3 $net $xx $y1 $y2
            ota1_via $net $xx $y1 2 3
            ota1_via $net $xx $y2 2 3
        }
    }

    # wire the sink gates and CMC
    ota1_stub VBN 60.0 [dict get [lindex $sink 0] gy] 11.0
    ota1_stub VBN [expr {$M - 60.0}] [dict get [lindex $sink 0] gy] 11.0
    ota1_stub VBN 150.0 [dict get [lindex $qtn 0] gy] 11.0
    ota1_h metal4 VBN 11.0 15.6 150.0
    ota1_stub CMC 45.99 [dict get [lindex $cpl 0] gy] 11.6
    ota1_stub CMC [expr {$M - 45.99}] [dict get [lindex $cpl 0] gy] 11.6
    ota1_h metal4 CMC 11.6 45.99 [expr {$M - 45.99}]
    ota1_v metal3 CMC 45.99 11.6 [expr {$YT - 0.15}]

    # wire the reference NMOS
    set nr [lindex $nref 0]; set nbc [lindex $nref 1]
    set nmc [lindex $ncasc 0]; set nxc [lindex $ncasc 1]
    hwire metal2 [dict get $nr gy] [dict get $nr gx0] 7.45 0.3
    ota1_reg metal2 VBNY [dict get $nr gx0] [expr {[dict get $nr gy] - 0.15}] 7.6 [expr {[dict get $nr gy] + 0.15}]
    hwire metal2 [dict get $nmc gy] 7.45 [dict get $nxc gx1] 0.3
    ota1_reg metal2 VBNY 7.3 [expr {[dict get $nmc gy] - 0.15}] [expr {[dict get $nxc gx1] + 0.05}] [expr {[dict get $nmc gy] + 0.15}]
    # wire VBNY
    set c [lindex [dict get $nr cols] 0]
    ota1_via VBNY $c 2.0 1 2
    ota1_h metal2 VBNY 2.0 $c 7.45
    ota1_via VBNY 7.45 2.0 2 3
    ota1_via VBNY 7.45 [dict get $nmc gy] 2 3
    ota1_via VBNY 7.45 [dict get $nr gy] 2 3
    ota1_v metal3 VBNY 7.45 2.0 24.0
    ota1_via VBNY 7.45 24.0 3 4
    ota1_h metal4 VBNY 24.0 7.45 20.3
    ota1_stub VBNY 20.3 25.86 24.0
    # wire VREF from MNR
    ota1_col VREF [lindex [dict get $nr cols] 1] 3.0
    ota1_v metal3 VREF [lindex [dict get $nr cols] 1] 3.0 34.9
    ota1_via VREF [lindex [dict get $nr cols] 1] 34.9 3 4
    # wire VBN
    set c [lindex [dict get $nbc cols] 0]
    ota1_via VBN $c 2.9 1 2
    ota1_h metal2 VBN 2.9 $c 15.6
    ota1_v metal3 VBN 15.6 2.9 25.86
    foreach y [list 2.9 [dict get [lindex $qtp 0] gy] [dict get [lindex $nbias 0] gy] 25.86] { ota1_via VBN 15.6 $y 2 3 }
    ota1_via VBN 15.6 11.0 3 4
    # wire VBNX
    ota1_col VBNX [lindex [dict get $nbc cols] 1] 4.0
    ota1_v metal3 VBNX [lindex [dict get $nbc cols] 1] 4.0 13.66
    ota1_via VBNX [lindex [dict get $nbc cols] 1] 13.66 2 3
    # wire VBPCX
    set c [lindex [dict get $nmc cols] 1]
    ota1_via VBPCX $c 2.0 1 2
    ota1_h metal2 VBPCX 2.0 $c 10.0
    ota1_via VBPCX 10.0 2.0 2 3
    ota1_v metal3 VBPCX 10.0 2.0 14.26
    ota1_h metal2 VBPCX 14.26 10.0 [lindex [dict get [lindex $nbias 1] cols] 0]
    ota1_via VBPCX 10.0 14.26 2 3
    # wire VBPLX
    set c [lindex [dict get $nxc cols] 1]
    ota1_col VBPLX $c 2.0
    ota1_v metal3 VBPLX $c 2.0 14.86
    ota1_h metal2 VBPLX 14.86 $c [lindex [dict get [lindex $nbias 2] cols] 0]
    ota1_via VBPLX $c 14.86 2 3
    # wire VBPC
    set c [lindex [dict get $nmc cols] 0]
    ota1_col VBPC $c 1.8
    ota1_v metal3 VBPC $c 1.8 31.6
    ota1_via VBPC $c 6.0 3 4
    ota1_via VBPC $c 31.6 3 4
    ota1_stub VBPC 25.68 [dict get [lindex $pxc 0] gy] 31.6
    ota1_h metal4 VBPC 31.6 $c 25.68
    set r [lindex $rpc end]
    rect metal2 [expr {[dict get $r cx] - 0.2}] [expr {[dict get $r yb] - 0.25}] [expr {[dict get $r cx] + 0.2}] [expr {[dict get $r yb] + 0.25}]
    ota1_via VBPC [dict get $r cx] [dict get $r yb] 2 3
    ota1_v metal3 VBPC [dict get $r cx] [dict get $r yb] 6.0
    ota1_via VBPC [dict get $r cx] 6.0 3 4
    ota1_h metal4 VBPC 6.0 $c [dict get $r cx]
    # wire VBPL
    set c [lindex [dict get $nxc cols] 0]
    ota1_col VBPL $c 1.8
    ota1_v metal3 VBPL $c 1.8 37.0
    ota1_via VBPL $c 37.0 3 4
    ota1_stub VBPL 26.5 25.86 37.0
    ota1_h metal4 VBPL 37.0 2.6 26.5
    ota1_via VBPL 2.6 37.0 3 4
    ota1_v metal3 VBPL 2.6 37.0 [dict get [lindex $load 0] gy]
    ota1_via VBPL 2.6 [dict get [lindex $px 0] gy] 2 3
    ota1_via VBPL 2.6 [dict get [lindex $load 0] gy] 2 3
    ota1_h metal2 VBPL [dict get [lindex $load 0] gy] 2.6 [dict get [lindex $load 0] gx0]
    # wire VBPZ
    ota1_stub VBPZ 6.0 25.86 25.2
    ota1_h metal4 VBPZ 25.2 6.0 25.68
    ota1_via VBPZ 25.68 25.2 3 4
    ota1_v metal3 VBPZ 25.68 16.3 26.46
    ota1_via VBPZ 25.68 26.46 2 3
    ota1_via VBPZ 25.68 16.3 3 4
    # wire VBPD
    ota1_v metal3 VBPD 23.6 25.86 30.58
    ota1_via VBPD 23.6 25.86 2 3
    ota1_via VBPD 23.6 30.58 2 3
    ota1_via VBPD 23.6 28.0 3 4
    set r [lindex $rpc 0]
    rect metal2 [expr {[dict get $r cx] - 0.2}] [expr {[dict get $r yt] - 0.25}] [expr {[dict get $r cx] + 0.2}] [expr {[dict get $r yt] + 0.25}]
    ota1_via VBPD [dict get $r cx] [dict get $r yt] 2 3
    ota1_v metal3 VBPD [dict get $r cx] [dict get $r yt] 28.0
    ota1_via VBPD [dict get $r cx] 28.0 3 4
    ota1_h metal4 VBPD 28.0 23.6 [dict get $r cx]
    # wire VREF from RREF to the booster inputs
    rect metal2 [expr {[dict get $rref cx] - 0.2}] [expr {[dict get $rref yt] - 0.25}] [expr {[dict get $rref cx] + 0.2}] [expr {[dict get $rref yt] + 0.25}]
    ota1_via VREF [dict get $rref cx] [dict get $rref yt] 2 3
    ota1_v metal3 VREF [dict get $rref cx] [dict get $rref yt] 34.9
    ota1_via VREF [dict get $rref cx] 34.9 3 4
    ota1_h metal4 VREF 34.9 [lindex [dict get $nr cols] 1] [dict get $rref cx]
    # wire IBIAS
    ota1_v metal3 IBIAS 11.5 25.86 [expr {$YT - 0.15}]
    ota1_via IBIAS 11.5 25.86 2 3
    ota1_via IBIAS 11.5 [dict get [lindex $pbias 0] gy] 2 3
    ota1_via IBIAS 11.5 32.3 3 4
    ota1_h metal4 IBIAS 32.3 11.5 [expr {$M - 29.2}]
    ota1_stub IBIAS 29.2 [dict get [lindex $btp 0] gy] 32.3
    ota1_stub IBIAS [expr {$M - 29.2}] [dict get [lindex $btn 0] gy] 32.3
    foreach x [list 30.1 [expr {$M - 30.1}]] {
        ota1_via IBIAS $x 32.3 3 4
        ota1_v metal3 IBIAS $x 32.3 [dict get [lindex $ptl 0] gy]
        ota1_via IBIAS $x [dict get [lindex $ptl 0] gy] 2 3
    }
    # join the booster tails to their pair sources
    foreach b [list $btp $btn] bb [list $b12p $b12n] net {BTP BTN} {
        set xs [concat [sd_cols [lindex $b 0] d] [ota1_cols $bb {MB1P MB2P MB1N MB2N} s]]
        ota1_h metal2 $net 25.86 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # wire the PMOS cascode boosters
    foreach side {P N} sign {1 -1} q12 [list $q12p $q12n] q34 [list $q34p $q34n] qt [list $qtp $qtn] {
        set f [expr {$sign > 0 ? 0.0 : $M}]
        set xq [expr {abs($f - 24.75)}]
        ota1_h metal2 QT$side 1.86 $xq [expr {$sign > 0 ? [lindex [sd_cols [lindex $qt 0] d] end] : [lindex [sd_cols [lindex $qt 0] d] 0]}]
        ota1_h metal2 QT$side 14.51 $xq [expr {abs($f - 26.0)}]
        ota1_v metal3 QT$side $xq 1.86 14.51
        ota1_via QT$side $xq 1.86 2 3
        ota1_via QT$side $xq 14.51 2 3
        foreach u $q12 {
            set x [ota1_mid $u]
            if {[string match MQ1* [dict get $u name]]} {
                ota1_stub VBPZ $x [dict get $u gy] 16.3
                lappend gx(VBPZ) $x
            } else {
                ota1_stub TOP$side $x [dict get $u gy] 16.9
                lappend gx(TOP$side) $x
            }
        }
        set xt [expr {abs($f - 38.5)}]
        set yl [expr {$side eq "P" ? 58.57 : 59.17}]
        lappend gx(TOP$side) $xt
        ota1_h metal4 TOP$side 16.9 [tcl::mathfunc::min {*}$gx(TOP$side)] [tcl::mathfunc::max {*}$gx(TOP$side)]
        ota1_via TOP$side $xt 16.9 3 4
        ota1_v metal3 TOP$side $xt 16.9 $yl
        ota1_via TOP$side $xt $yl 2 3
        set xd [expr {abs($f - 33.7)}]
        ota1_h metal2 QD$side 13.96 $xd [expr {abs($f - 32.3)}]
        ota1_v metal3 QD$side $xd 13.96 [dict get [lindex $q34 0] gy]
        foreach y [list 13.96 37.76 [dict get [lindex $q34 0] gy]] { ota1_via QD$side $xd $y 2 3 }
        set xb [expr {abs($f - 36.3)}]
        ota1_v metal3 BOOSTP$side $xb 13.41 [expr {$YT - 0.15}]
        ota1_via BOOSTP$side $xb 13.41 2 3
        ota1_via BOOSTP$side $xb 38.36 2 3
    }
    lappend gx(VBPZ) 25.68
    ota1_h metal4 VBPZ 16.3 [tcl::mathfunc::min {*}$gx(VBPZ)] [tcl::mathfunc::max {*}$gx(VBPZ)]

    # wire the NMOS cascode boosters
    foreach side {P N} sign {1 -1} b12 [list $b12p $b12n] b34 [list $b34p $b34n] {
        set f [expr {$sign > 0 ? 0.0 : $M}]
        set gx(V$side) {}; set gx(F$side) {}
        foreach u $b12 {
            if {[string match MB1* [dict get $u name]]} {
                set x [expr {$sign > 0 ? [dict get $u x0] + 1.0 : [dict get $u x1] - 1.0}]
                ota1_stub VREF $x [dict get $u gy] 34.9
            } else {
                set x [expr {$sign > 0 ? [dict get $u x0] + 2.0 : [dict get $u x1] - 2.0}]
                ota1_stub FOLD$side $x [dict get $u gy] 34.3
                lappend gx(F$side) $x
            }
        }
        lappend gx(F$side) [expr {$xc - $sign * 16.2}]
        ota1_via FOLD$side [expr {$xc - $sign * 16.2}] 34.3 3 4
        ota1_h metal4 FOLD$side 34.3 [tcl::mathfunc::min {*}$gx(F$side)] [tcl::mathfunc::max {*}$gx(F$side)]
        set m3 [lindex [ota1_pick $b34 "MB3$side"] 0]
        set m4 [lindex [ota1_pick $b34 "MB4$side"] 0]
        set xbd [expr {abs($f - 40.7)}]
        ota1_h metal2 BD$side 13.66 [lindex [dict get $m3 cols] 0] $xbd
        ota1_v metal3 BD$side $xbd 13.66 26.46
        foreach y [list 13.66 [dict get $m3 gy] 26.46] { ota1_via BD$side $xbd $y 2 3 }
        set xbn [expr {abs($f - 42.0)}]
        ota1_h metal2 BOOSTN$side 14.26 [lindex [dict get $m4 cols] 0] $xbn
        ota1_v metal3 BOOSTN$side $xbn 14.26 [expr {$YT - 0.15}]
        ota1_via BOOSTN$side $xbn 14.26 2 3
        ota1_via BOOSTN$side $xbn 27.06 2 3
    }

    # wire the CMFB switches, each NMOS sharing risers with its PMOS
    set gP1 [ota1_gates [lrange $swn 0 3] P1]
    set gP2 [ota1_gates [lrange $swn 4 7] P2]
    set gP1B [ota1_gates [lrange $swp 0 3] P1B]
    set gP2B [ota1_gates [lrange $swp 4 7] P2B]
    set dnets {SP SPB SN SNB SP SPB SN SNB}
    set snets {VCMO VBN VCMO VBN OUTP CMS OUTN CMS}
    set ysw [dict create SP 17.0 SPB 17.8 SN 18.6 SNB 19.4 VCMO 20.0 CMS 20.6 OUTP 21.2 OUTN 22.0]
    foreach un $swn up $swp dn $dnets sn $snets {
        foreach c [dict get $un cols] net [list $dn $sn] {
            rect metal1 [expr {$c - 0.13}] 14.15 [expr {$c + 0.13}] [expr {[dict get $un y0] + 0.2}]
            rect metal1 [expr {$c - 0.13}] 25.85 [expr {$c + 0.13}] [expr {[dict get $up y0] + 0.2}]
            ota1_col $net $c 14.3
            ota1_col $net $c 26.0
            set ya 14.3; set yb 26.0
            if {$net eq "VBN"} { set ya 11.0; ota1_via VBN $c 11.0 3 4 }
            ota1_v metal3 $net $c $ya $yb
            if {[dict exists $ysw $net]} {
                ota1_via $net $c [dict get $ysw $net] 3 4
                lappend sx($net) $c
            }
        }
    }
    foreach net {SP SPB SN SNB VCMO CMS} {
        ota1_h metal4 $net [dict get $ysw $net] [tcl::mathfunc::min {*}$sx($net)] [tcl::mathfunc::max {*}$sx($net)]
    }
    ota1_h metal4 OUTP 21.2 [expr {$xc - 3.8}] [lindex $sx(OUTP) 0]
    ota1_via OUTP [expr {$xc - 3.8}] 21.2 3 4
    ota1_h metal4 OUTN 22.0 [expr {$xc + 3.8}] [lindex $sx(OUTN) 0]
    ota1_via OUTN [expr {$xc + 3.8}] 22.0 3 4
    set xspb [lindex $sx(SPB) 0]; set xsnb [lindex $sx(SNB) end]; set xcms [lindex $sx(CMS) end]
    set xvcmo [lindex $sx(VCMO) 0]
    ota1_v metal3 SPB $xspb 4.0 14.3; ota1_via SPB $xspb 4.0 3 4
    ota1_v metal3 SNB $xsnb 4.0 14.3; ota1_via SNB $xsnb 4.0 3 4
    ota1_v metal3 CMS $xcms 3.0 64.0; ota1_via CMS $xcms 3.0 3 4
    ota1_v metal3 VCMO $xvcmo 26.0 [expr {$YT - 0.15}]
    set x0 [dict get [lindex $swn 0] gx0]; set x1 [dict get [lindex $swn end] gx1]
    ota1_h metal2 P1 $gP1 141.5 $x0
    ota1_h metal2 P2 $gP2 $x1 154.6
    ota1_h metal2 P1B $gP1B 140.4 $x0
    ota1_h metal2 P2B $gP2B $x1 155.3
    foreach net {P1 P2 P1B P2B} x {141.5 154.6 140.4 155.3} y [list $gP1 $gP2 $gP1B $gP2B] yj {63.0 65.0 62.0 66.0} xp {137.0 150.0 134.5 153.0} {
        ota1_via $net $x $y 2 3
        ota1_v metal3 $net $x $y $yj
        ota1_via $net $x $yj 3 4
        ota1_h metal4 $net $yj $x $xp
        ota1_via $net $xp $yj 3 4
        ota1_v metal3 $net $xp $yj [expr {$YT - 0.15}]
    }
    ota1_via CMS $xcms 64.0 3 4
    ota1_h metal4 CMS 64.0 $xcms 147.0
    ota1_via CMS 147.0 64.0 3 4
    ota1_v metal3 CMS 147.0 64.0 [expr {$YT - 0.15}]

    # place the capacitors over the devices and wire their plates
    ota1_cap XCLP 2.0 42.0 28.0
    ota1_cap XCLN [expr {$M - 31.2}] 42.0 28.0
    ota1_cap XCCP 118.0 0.5 9.95
    ota1_cap XCCN 130.0 0.5 9.95
    ota1_cap XCSP 142.0 0.5 5.11
    ota1_cap XCSN 149.5 0.5 5.11
    ota1_top 28.0 66.0 [expr {$xc - 3.8}] 66.0 3
    ota1_top [expr {$M - 28.0}] 66.0 [expr {$xc + 3.8}] 66.0 3
    ota1_top 123.0 6.0 123.0 21.2 4
    ota1_top 135.0 6.0 135.0 22.0 4
    ota1_top 145.15 3.65 145.15 17.0 4
    ota1_top 152.65 3.65 152.65 18.6 4
    ota1_h metal4 SN 18.6 [lindex $sx(SN) end] 152.65
    ota1_h metal4 CMS 3.0 121.0 $xcms
    ota1_h metal4 SPB 4.0 $xspb 145.5
    ota1_h metal4 SNB 4.0 151.0 $xsnb
    foreach x {4.0 8.0} { ota1_via VSS $x 44.0 4 5 0.6 }
    foreach x {158.0 161.0} { ota1_via VSS $x 44.0 4 5 0.6 }
    foreach x {121.0 126.0 133.0 138.0} { ota1_via CMS $x 3.0 4 5 0.6 }
    ota1_via SPB 145.5 4.0 4 5 0.6
    ota1_via SNB 151.0 4.0 4 5 0.6

    # define the pins along the top edge
    foreach {net x} [list VSS 1.2 IBIAS 11.5 BOOSTPP 36.3 BOOSTNP 42.0 CMC 45.99 \
            GATENP [expr {$xc - 9.2}] GATEPP [expr {$xc - 6.5}] OUTP [expr {$xc - 3.8}] INP [expr {$xc - 1.1}] \
            INN [expr {$xc + 1.1}] OUTN [expr {$xc + 3.8}] GATEPN [expr {$xc + 6.5}] GATENN [expr {$xc + 9.2}] \
            BOOSTNN [expr {$M - 42.0}] BOOSTPN [expr {$M - 36.3}] P1B 134.5 P1 137.0 VCMO $xvcmo \
            CMS 147.0 P2 150.0 P2B 153.0 VDD 161.0] {
        set h [expr {$net in {VDD VSS} ? 1.0 : 0.3}]
        set ota1_pin($net) [list metal3 [g [expr {$x - $h}]] [g [expr {$YT - 1.0}]] [g [expr {$x + $h}]] [g $YT]]
        ota1_rect metal3 $net {*}[lrange $ota1_pin($net) 1 end]
    }

    set n [ota1_check]
    puts "ota1_core: done, top edge at $YT, $n spacing conflicts between nets"
}
