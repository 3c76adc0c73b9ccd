# First integrator: ota1 below the switched-capacitor array, joined through a
# channel of Metal4 tracks. Run by `make layout` from build/layout; writes int1.gds there.

set here [file dirname [file normalize [info script]]]
source $here/lib.tcl
source $here/ota1.tcl
source $here/int1_sc.tcl

# track width and space in the channel
set width 0.3
set space 0.3

# Channel tracks, bottom to top: port name, the ota1 pins it joins, the int1_sc
# pins it joins, the block edges it runs to (a port at the first), and its
# width. The summing nodes and outputs lie between the rails and quiet lines,
# P and N alike, and each loop-break pair leaves on neighbouring tracks, so the
# level above joins it with a short wire. BOOSTPN lies below SUMP because their
# pins share a column.
set tracks {
    {IBIAS {IBIAS} {} left}
    {BOOSTPP {BOOSTPP} {} left}
    {GATEPP {GATEPP} {} left}
    {BOOSTNP {BOOSTNP} {} left}
    {GATENP {GATENP} {} left}
    {CMC {CMC} {} right}
    {CMS {CMS} {} right}
    {BOOSTPN {BOOSTPN} {} right}
    {GATEPN {GATEPN} {} right}
    {BOOSTNN {BOOSTNN} {} right}
    {GATENN {GATENN} {} right}
    {P1B {P1B} {} right}
    {P2B {P2B} {} right}
    {P1 {P1} {P1} right}
    {P2 {P2} {P2} right}
    {VCMO {VCMO} {} right}
    {VCMI {} {VCMI} right}
    {OUTP {OUTP} {OUTP} right}
    {VSS {VSS} {VSS} {left right} 1.5}
    {OTAINP {INP} {} right}
    {SUMP {} {SUMP} right}
    {RSTI {} {RSTI} right}
    {SUMN {} {SUMN} right}
    {OTAINN {INN} {} right}
    {VDD {VDD} {VDD} {right left} 1.5}
    {OUTN {OUTN} {OUTN} right}
}

# ports on the left edge of int1_sc, labelled where they are
set sc_left_ports {VINP VINN VREFP VREFN P1D P1DB DP DPB DN DNB}

proc shift {rectangle dx dy} {
    lassign $rectangle layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Metal3 stubs of different nets must not share a column over a common height.
proc check_stubs {stubs} {
    foreach a $stubs {
        foreach b $stubs {
            lassign $a net1 xa1 xa2 ya1 ya2
            lassign $b net2 xb1 xb2 yb1 yb2
            if {$net1 eq $net2} continue
            if {$xa1 < $xb2 + 0.3 && $xb1 < $xa2 + 0.3 && $ya1 < $yb2 + 0.3 && $yb1 < $ya2 + 0.3} {
                error "channel stubs of $net1 and $net2 cross near x $xa1"
            }
        }
    }
}

proc draw_int1 {} {
    global tracks width space ota1_pin int1_sc_pin sc_left_ports

    load int1
    box 0 0 0 0
    getcell ota1_core
    set ota_top [lindex [box values] 3]
    set ota_right [lindex [box values] 2]

    # track heights, and the channel above ota1
    set y [expr {$ota_top + 0.6}]
    set last 0
    foreach track $tracks {
        set trackwidth [lindex $track 4]
        if {$trackwidth eq ""} { set trackwidth $width }
        set y [g [expr {$y + $last / 2 + $space + $trackwidth / 2}]]
        lappend heights $y
        set last $trackwidth
    }
    set sc_y [g [expr {$y + $last / 2 + 0.8}]]
    box 0 $sc_y 0 $sc_y
    getcell int1_sc
    set sc_right [lindex [box values] 2]
    set right [expr {max($ota_right, $sc_right)}]

    set stubs {}
    foreach track $tracks y $heights {
        lassign $track net lower upper edge trackwidth
        if {$trackwidth eq ""} { set trackwidth $width }
        set xs {}
        foreach name $lower {
            lassign $ota1_pin($name) layer x1 y1 x2 y2
            rect metal3 $x1 $y2 $x2 [expr {$y + $trackwidth / 2}]
            rect via3 [expr {$x1 + 0.05}] [expr {$y - $trackwidth / 2 + 0.05}] [expr {$x2 - 0.05}] [expr {$y + $trackwidth / 2 - 0.05}]
            lappend stubs [list $net $x1 $x2 $y2 $y]
            lappend xs $x1 $x2
        }
        foreach name $upper {
            lassign [shift $int1_sc_pin($name) 0 $sc_y] layer x1 y1 x2 y2
            rect metal3 $x1 [expr {$y - $trackwidth / 2}] $x2 $y1
            rect via3 [expr {$x1 + 0.05}] [expr {$y - $trackwidth / 2 + 0.05}] [expr {$x2 - 0.05}] [expr {$y + $trackwidth / 2 - 0.05}]
            lappend stubs [list $net $x1 $x2 $y $y1]
            lappend xs $x1 $x2
        }
        foreach side $edge { lappend xs [expr {$side eq "left" ? 0 : $right}] }
        set xa [tcl::mathfunc::min {*}$xs]
        set xb [tcl::mathfunc::max {*}$xs]
        rect metal4 $xa [expr {$y - $trackwidth / 2}] $xb [expr {$y + $trackwidth / 2}]
        set xp [expr {[lindex $edge 0] eq "left" ? 0 : $right - 1.0}]
        pin $net metal4 $xp [expr {$y - $trackwidth / 2}] [expr {$xp + 1.0}] [expr {$y + $trackwidth / 2}]
    }
    check_stubs $stubs

    foreach name $sc_left_ports {
        pin $name {*}[shift $int1_sc_pin($name) 0 $sc_y]
    }
}

if {[catch {
    drc off
    draw_ota1
    draw_int1_sc
    draw_int1
    gds write int1.gds
} message]} {
    puts stderr "int1: $message"
    exit 1
}
quit -noprompt
