# First integrator, switched-capacitor section

proc draw_int1_sc {} {
    global int1_sc_pin
    array unset int1_sc_pin

    # Start an empty cell with DRC paused
    set drcWasOn [drc status]
    drc off
    load int1_sc -silent
    box -10 -10 200 100
    select area
    delete

    # Define the local drawing steps
    set drop {{x y} {
        # drop from TopMetal2 to Metal5 through one TopMetal1 pad
        rect via6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }}
    set device {{name type w l nf x y} {
        # The generator's gate bar is 0.2 um with wider bumps at the vias: cover
        # it with one 0.3 um bar so that risers and vias leave no notches.
        set dev [mos $name $type $w $l $nf $x $y]
        hwire metal2 [dict get $dev gy] [dict get $dev gx0] [dict get $dev gx1]
        return $dev
    }}
    set gatestub {{dev ytrack} {
        # raise a gate bar to its Metal3 track
        set x [dict get $dev gx0]
        vwire metal2 $x [dict get $dev gy] $ytrack
        via $x $ytrack 2 3
    }}
    set join {{y a colsA b colsB} {
        # strap the columns of two devices at y and run one bar across both
        strap $a $colsA $y
        strap $b $colsB $y
        set xs [lsort -real [concat $colsA $colsB]]
        hwire metal2 $y [lindex $xs 0] [lindex $xs end]
    }}
    set tap {{dev cols y} {
        # strap columns on Metal2 and join the Metal3 track at y
        strap $dev $cols $y
        via [lindex $cols 0] $y 2 3
    }}

    # Set up the array grid
    set pitch 14.7
    set gap 0.64
    # Dummy units are 3 um deep: they only have to give the outer active
    # units the same MIM neighbourhood as the inner ones, and narrow ones
    # keep the array inside the 85 um height.
    set dummyDepth 3.0
    set ring [expr {$dummyDepth + 1.2}]
    set xa 70.0
    set ya 15.5
    set xl [expr {$xa + $ring + $gap}]
    set yl [expr {$ya + $ring + $gap}]
    set width [expr {6 * $pitch - $gap}]
    set height [expr {4 * $pitch - $gap}]
    set xr [expr {$xl + $width}]
    set yt [expr {$yl + $height}]
    set xe [expr {$xr + $gap + $ring}]
    set ye [expr {$yt + $gap + $ring}]
    set xc [expr {$xl + $width / 2.0}]

    # Plan the units, top row first. Every group has its centroid at the
    # array centre. Each column stacks a pair of one net over a pair of the
    # other, so a top-plate track passes over two foreign units at most.
    set plan {
        {CiP CiN CsP CsN CiN CiP}
        {CiP CiN CsP CsN CiN CiP}
        {CiN CiP CsN CsP CiP CiN}
        {CiN CiP CsN CsP CiP CiN}
    }
    array set topNet {CiP SUMN CiN SUMP CsP BP CsN BN}
    array set bottomNet {CiP OUTP CiN OUTN CsP AP CsN AN}
    array set unitName {CiP CI1P CiN CI1N CsP CS1P CsN CS1N}
    array set bottomOffset {OUTP 2.5 AP 5.5 AN 8.5 OUTN 11.5}

    # Stack the buses, BP and BN between SUMN and SUMP
    array set padLevel [list SUMN [expr {$ya - 1.9}] BP [expr {$ya - 3.1}] \
        BN [expr {$ya - 4.3}] SUMP [expr {$ya - 5.5}]]

    # Assign two TopMetal2 tracks to each column. Tracks that face each other
    # across a column boundary carry one net, or nets that phase 2 joins.
    set trackNets {{SUMP SUMN} {SUMN SUMP} {BN BP} {BP BN} {SUMP SUMN} {SUMN SUMP}}
    for {set c 0} {$c < 6} {incr c} {
        set cx [expr {$xl + 7.03 + $c * $pitch}]
        lassign [lindex $trackNets $c] left right
        set tx($left,$c) [expr {$cx - 4.5}]
        set tx($right,$c) [expr {$cx + 4.5}]
    }

    # Place the active units
    array set count {CiP 0 CiN 0 CsP 0 CsN 0}
    for {set r 0} {$r < 4} {incr r} {
        set y [expr {$yl + (3 - $r) * $pitch}]
        for {set c 0} {$c < 6} {incr c} {
            set kind [lindex $plan $r $c]
            set x [expr {$xl + $c * $pitch}]
            incr count($kind)
            mimunit $unitName($kind)$count($kind) $x $y
            set ux [expr {$x + 7.03}]
            set uy [expr {$y + 7.03}]
            set net $topNet($kind)
            set t $tx($net,$c)
            rect via6 [expr {$t - 1.0}] [expr {$uy - 1.0}] [expr {$t + 1.0}] [expr {$uy + 1.0}]
            if {![info exists trackTop($net,$c)]} { set trackTop($net,$c) $uy }
            set by [expr {$y + $bottomOffset($bottomNet($kind))}]
            rect via4 [expr {$ux - 0.65}] [expr {$by - 0.3}] [expr {$ux + 0.65}] [expr {$by + 0.3}]
        }
    }

    # Bridge the upper SUMN and BP pairs to the lower pair of the next column
    # in the gap between rows 1 and 2, where no top plate lies, instead of
    # running over two foreign units.
    set yGap [expr {$yl + 2 * $pitch - $gap / 2.0}]
    foreach {net from to} {SUMN 0 1 SUMN 5 4 BP 2 3} {
        set x0 $tx($net,$from)
        set x1 $tx($net,$to)
        rect metal7 [expr {$x0 - 1.0}] [expr {$yGap - 1.0}] [expr {$x0 + 1.0}] [expr {$trackTop($net,$from) + 1.0}]
        rect metal7 [expr {min($x0, $x1) - 1.0}] [expr {$yGap - 1.0}] [expr {max($x0, $x1) + 1.0}] [expr {$yGap + 1.0}]
        unset trackTop($net,$from)
        set trackTop($net,$to) $yGap
    }

    # Drop the other tracks to their buses
    foreach key [array names trackTop] {
        lassign [split $key ,] net c
        set x $tx($net,$c)
        set y $padLevel($net)
        rect metal7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$trackTop($key) + 1.0}]
        apply $drop $x $y
        lappend busX($net) $x
    }
    lappend busX(BP) [expr {$xc - 7.0}]
    lappend busX(BN) [expr {$xc + 7.0}]
    foreach net {SUMN SUMP BP BN} {
        set xs [lsort -real $busX($net)]
        hwire metal5 $padLevel($net) [lindex $xs 0] [lindex $xs end] 0.8
    }

    # Join the bottom plates
    set xAP [expr {$xa + 1.0}]
    set xAN [expr {$xa + 2.5}]
    set xOUTP [expr {$xc - 14.85}]
    set xOUTN [expr {$xc + 14.85}]
    set aEnd [expr {$xl + 3 * $pitch + 8.0}]
    for {set r 0} {$r < 4} {incr r} {
        set y [expr {$yl + (3 - $r) * $pitch}]
        foreach {net x0 x1 xv} [list OUTP [expr {$xl + 1.0}] [expr {$xr - 1.0}] $xOUTP \
                OUTN [expr {$xl + 1.0}] [expr {$xr - 1.0}] $xOUTN \
                AP $xAP $aEnd $xAP AN $xAN $aEnd $xAN] {
            set yb [expr {$y + $bottomOffset($net)}]
            hwire metal4 $yb $x0 $x1 0.8
            via $xv $yb 3 4 0.6
            set aRow($net,$r) $yb
        }
    }
    set yOutTop [expr {$yl + 3 * $pitch + $bottomOffset(OUTP)}]
    set yOutnTop [expr {$yl + 3 * $pitch + $bottomOffset(OUTN)}]
    vwire metal3 $xOUTP 0.15 $yOutTop
    vwire metal3 $xOUTN 0.15 $yOutnTop

    # Ring the array with VSS dummies
    for {set c 0} {$c < 6} {incr c} {
        set x [expr {$xl + $c * $pitch}]
        foreach {y tag} [list $ya B [expr {$yt + $gap}] T] {
            box [g $x] [g $y] [g $x] [g $y]
            magic::gencell sg13g2::cap_cmim CD$tag$c w 12.86 l $dummyDepth guard 0
        }
    }
    for {set r 0} {$r < 4} {incr r} {
        set y [expr {$yl + $r * $pitch}]
        foreach {x tag} [list $xa L [expr {$xr + $gap}] R] {
            box [g $x] [g $y] [g $x] [g $y]
            magic::gencell sg13g2::cap_cmim CD$tag$r w $dummyDepth l 12.86 guard 0
        }
    }
    rect metal5 $xa $ya $xe [expr {$ya + $ring}]
    rect metal5 $xa [expr {$ye - $ring}] $xe $ye
    rect metal5 $xa $ya [expr {$xa + $ring}] $ye
    rect metal5 [expr {$xe - $ring}] $ya $xe $ye
    rect metal6 [expr {$xa + 0.8}] [expr {$ya + 0.8}] [expr {$xe - 0.8}] [expr {$ya + $ring - 0.8}]
    rect metal6 [expr {$xa + 0.8}] [expr {$ye - $ring + 0.8}] [expr {$xe - 0.8}] [expr {$ye - 0.8}]
    rect metal6 [expr {$xa + 0.8}] [expr {$ya + 0.8}] [expr {$xa + $ring - 0.8}] [expr {$ye - 0.8}]
    rect metal6 [expr {$xe - $ring + 0.8}] [expr {$ya + 0.8}] [expr {$xe - 0.8}] [expr {$ye - 0.8}]
    set h [expr {$ring / 2.0}]
    foreach x [list [expr {$xa + $h}] [expr {$xe - $h}]] {
        foreach y [list [expr {$ya + $h}] [expr {$ye - $h}]] {
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        }
    }
    set xDummyL [expr {$xa + $h}]
    set xDummyR [expr {$xe - $h}]
    foreach x [list $xDummyL $xDummyR] {
        via $x [expr {$ya + $h}] 3 5 0.6
        vwire metal3 $x 1.0 [expr {$ya + $h}]
        via $x 1.0 3 4 0.6
    }

    # Place the OTA-side switches
    set ys 3.2
    set yr 5.2
    set ms1p [apply $device MS1P n 4 0.13 1 [expr {$xc - 4.81}] $ys]
    set ms1n [apply $device MS1N n 4 0.13 1 [expr {$xc + 4.0}] $ys]
    set ms2p [apply $device MS2P n 4 0.13 2 [expr {$xc - 10.0}] $ys]
    set ms2n [apply $device MS2N n 4 0.13 2 [expr {$xc + 8.68}] $ys]
    set mrp [apply $device MRP n 2 0.13 1 [expr {$xc - 15.0}] $yr]
    set mrn [apply $device MRN n 2 0.13 1 [expr {$xc + 14.19}] $yr]
    taprow ptap [expr {$xc - 18.0}] [expr {$xc + 18.0}] 2.3
    foreach x [list [expr {$xc - 17.5}] [expr {$xc + 17.5}]] {
        via $x 2.3 1 4
        vwire metal4 $x 1.0 2.3
    }

    # Wire the sampling nodes BP and BN
    apply $join 4.0 $ms1p [lindex [dict get $ms1p cols] 0] $ms2p [lindex [dict get $ms2p cols] 1]
    apply $join 4.0 $ms1n [lindex [dict get $ms1n cols] 1] $ms2n [lindex [dict get $ms2n cols] 1]
    foreach {x net} [list [expr {$xc - 7.0}] BP [expr {$xc + 7.0}] BN] {
        via $x 4.0 2 3
        vwire metal3 $x 4.0 $padLevel($net)
        via $x $padLevel($net) 3 5 0.6
    }

    # Wire the summing nodes
    apply $join 6.3 $ms2p [sd_cols $ms2p d] $mrp [lindex [dict get $mrp cols] 1]
    apply $join 6.3 $ms2n [sd_cols $ms2n d] $mrn [lindex [dict get $mrn cols] 0]
    foreach {x net} [list [expr {$xc - 12.0}] SUMN [expr {$xc + 12.0}] SUMP] {
        via $x 6.3 2 3
        vwire metal3 $x 0.15 $padLevel($net)
        via $x $padLevel($net) 3 5 0.6
    }

    # Connect the reset switches to the outputs
    strap $mrp [lindex [dict get $mrp cols] 0] 5.7
    via $xOUTP 5.7 2 3
    strap $mrn [lindex [dict get $mrn cols] 1] 5.7
    via $xOUTN 5.7 2 3

    # Wire the common mode VCMI
    strap $ms1p [lindex [dict get $ms1p cols] 1] 5.0
    strap $ms1n [lindex [dict get $ms1n cols] 0] 5.0
    hwire metal2 5.0 [lindex [dict get $ms1p cols] 1] [lindex [dict get $ms1n cols] 0]
    via $xc 5.0 2 3
    vwire metal3 $xc 0.15 5.0

    # Wire the phase and reset gates
    set gy [dict get $ms1p gy]
    hwire metal2 $gy [dict get $ms1p gx0] [dict get $ms1n gx1]
    via [expr {$xc - 2.4}] $gy 2 3
    vwire metal3 [expr {$xc - 2.4}] 0.15 $gy
    foreach dev [list $ms2p $ms2n] {
        set x [lindex [dict get $dev cols] 1]
        via $x $gy 2 3
        vwire metal3 $x $gy 8.2
        via $x 8.2 3 4
    }
    hwire metal4 8.2 [lindex [dict get $ms2p cols] 1] [lindex [dict get $ms2n cols] 1]
    via [expr {$xc - 6.0}] 8.2 3 4
    vwire metal3 [expr {$xc - 6.0}] 0.15 8.2
    hwire metal2 $gy [expr {$xc - 16.15}] [dict get $mrp gx1]
    hwire metal2 $gy [dict get $mrn gx0] [expr {$xc + 16.15}]
    foreach x [list [expr {$xc - 16.0}] [expr {$xc + 16.0}]] {
        via $x $gy 2 3
        vwire metal3 $x $gy 8.8
        via $x 8.8 3 4
    }
    hwire metal4 8.8 [expr {$xc - 16.0}] [expr {$xc + 16.0}]
    via [expr {$xc + 2.4}] 8.8 3 4
    vwire metal3 [expr {$xc + 2.4}] 0.15 8.8

    # Place the input and DAC gates
    set yn 30.0
    set yp 37.5
    array set track {AP 0.35 AN 0.9 VREFP 1.45 VREFN 2.0 VINP 2.55 VINN 3.1}
    array set gateTrack {P1D 4.9 DP 5.45 DN 6.0 P1DB 4.9 DPB 5.45 DNB 6.0}
    set columns {23.0 27.62 32.24 38.22 44.2 50.18}
    set nrow {
        {MINP 4 2 P1D VINP AP} {MINN 4 2 P1D VINN AN}
        {MDPN 3 4 DP VREFP AP} {MDNN 3 4 DN VREFN AP}
        {MDPNN 3 4 DP VREFN AN} {MDNNN 3 4 DN VREFP AN}
    }
    set prow {
        {MIPP 4 4 P1DB VINP AP} {MIPN 4 4 P1DB VINN AN}
        {MDPP 4 6 DPB VREFP AP} {MDNP 4 6 DNB VREFN AP}
        {MDPPN 4 6 DPB VREFN AN} {MDNPN 4 6 DNB VREFP AN}
    }
    foreach {type y0 row} [list n $yn $nrow p $yp $prow] {
        foreach spec $row x0 $columns {
            lassign $spec name w nf gate source drain
            set dev [apply $device $name $type $w 0.3 $nf $x0 $y0]
            apply $tap $dev [sd_cols $dev s] [expr {$y0 + $track($source)}]
            apply $tap $dev [sd_cols $dev d] [expr {$y0 + $track($drain)}]
            apply $gatestub $dev [expr {$y0 + $gateTrack($gate)}]
            set last($type,$gate) [dict get $dev gx0]
            set last($type,$source) [lindex [sd_cols $dev s] 0]
        }
    }
    taprow ptap 19.6 54.6 [expr {$yn - 0.9}]
    rect nwell 20.4 [expr {$yp - 0.6}] 55.3 [expr {$yp + 7.6}]
    taprow ntap 20.8 54.6 [expr {$yp + 7.0}]

    # Feed the left-edge nets through Metal4 risers. The area x 0.8 to 13.3,
    # y 24.6 to 51.4 is kept free for the input choppers, and only the VINP
    # and VINN lines cross it.
    set bus {VINP VINN VREFP VREFN P1D DP DN P1DB DPB DNB}
    array set pinY [list VINP [expr {$yn + $track(VINP)}] VINN [expr {$yp + $track(VINN)}] \
        P1D 24.0 DP 21.4 DN 18.8 VREFN 16.2 VREFP 52.0 P1DB 54.6 DPB 57.2 DNB 59.8]
    set i 0
    foreach net $bus {
        set x [expr {13.6 + 0.6 * $i}]
        incr i
        hwire metal3 $pinY($net) 0.15 $x
        via $x $pinY($net) 3 4
        set ends {}
        if {[info exists track($net)]} {
            foreach {type y0} [list n $yn p $yp] {
                set y [expr {$y0 + $track($net)}]
                lappend ends $y
                hwire metal3 $y $x $last($type,$net)
                via $x $y 3 4
            }
        } else {
            if {[string index $net end] eq "B"} { set type p; set y0 $yp } else { set type n; set y0 $yn }
            set y [expr {$y0 + $gateTrack($net)}]
            lappend ends $y
            hwire metal3 $y $x $last($type,$net)
            via $x $y 3 4
        }
        foreach y $ends { vwire metal4 $x $pinY($net) $y }
        set int1_sc_pin($net) [list metal3 0 [g [expr {$pinY($net) - 0.5}]] 0.8 [g [expr {$pinY($net) + 0.5}]]]
        rect {*}$int1_sc_pin($net)
    }

    # Run AP and AN to the array
    foreach y0 [list $yn $yp] {
        hwire metal3 [expr {$y0 + $track(AP)}] [lindex $columns 0] $xAP
        set y [expr {$y0 + $track(AN)}]
        hwire metal3 $y [lindex $columns 1] [expr {$xAP - 0.8}]
        via [expr {$xAP - 0.8}] $y 3 4
        hwire metal4 $y [expr {$xAP - 0.8}] $xAN
        via $xAN $y 3 4
    }
    vwire metal3 $xAP $aRow(AP,3) $aRow(AP,0)
    vwire metal3 $xAN $aRow(AN,3) $aRow(AN,0)

    # Tie the wells and taps
    set xvss 20.0
    set xvdd 22.2
    via $xvss [expr {$yn - 0.9}] 1 4
    vwire metal4 $xvss 1.0 [expr {$yn - 0.9}] 0.6
    hwire metal4 1.0 $xvss $xDummyR 1.0
    via $xvdd [expr {$yp + 7.0}] 1 4
    vwire metal4 $xvdd 2.6 [expr {$yp + 7.0}] 0.6
    via $xvdd 2.6 3 4 0.6

    # Mark the bottom pins
    set int1_sc_pin(VDD) [list metal3 [expr {$xvdd - 1.0}] 0 [expr {$xvdd + 1.0}] 2.9]
    set int1_sc_pin(VSS) [list metal3 26.0 0 28.0 1.5]
    rect {*}$int1_sc_pin(VDD)
    rect {*}$int1_sc_pin(VSS)
    rect via3 26.2 0.6 27.8 1.4
    foreach {net x} [list OUTP $xOUTP SUMN [expr {$xc - 12.0}] P2 [expr {$xc - 6.0}] \
            P1 [expr {$xc - 2.4}] VCMI $xc RSTI [expr {$xc + 2.4}] \
            SUMP [expr {$xc + 12.0}] OUTN $xOUTN] {
        set int1_sc_pin($net) [list metal3 [g [expr {$x - 0.3}]] 0 [g [expr {$x + 0.3}]] 1.0]
        rect {*}$int1_sc_pin($net)
    }

    if {$drcWasOn} { drc on }
}
