# Bias generator layout

namespace eval bias {
    variable ports {vdda vssa ibias vbp vbcp vbcn vbn vbs}
    variable lines {}
    variable strips {}
}

# Metal2 line of a net from y1 to y2, 0.4 um wide and centred on x. The
# first line of each net holds its port.
proc bias::line {net x y1 y2} {
    variable lines
    set x1 [expr {$x - 0.2}]
    wiring::add m2 $net $x1 $y1 [expr {$x1 + 0.4}] $y2
    if {![dict exists $lines $net]} {
        dict set lines $net [list $x1 $y1 [expr {$x1 + 0.4}] $y2]
    }
}

# Place a row of strips left to right from x with their tops at top. Each
# entry is a name, the gap before it, the type, w, l and the column nets.
proc bias::row {x top entries} {
    variable strips
    foreach {name gap type w l nets} $entries {
        set x [expr {$x + $gap}]
        set strip [::strip $type $x [expr {$top - $w}] $w $l $nets]
        dict set strips $name $strip
        set x [expr {$x + [dict get $strip length]}]
    }
    return $x
}

proc bias::placed {name} {
    variable strips
    return [dict get $strips $name]
}

# Centre of a strip's first gate, where its metal2 line lands on the gate bar
proc bias::gate_centre {name} {
    set strip [placed $name]
    return [expr {[lindex [dict get $strip gates] 0] + [dict get $strip l] / 2.0}]
}

proc bias::draw {} {
    variable ports
    variable lines
    variable strips
    set lines {}
    set strips {}
    set name bias
    new_cell $name
    wiring::reset

    # Draw R2 along the bottom edge, xn on the right, and join its vssa
    # head to the substrate tap above it
    set r2_y 0.6
    poly_resistor 0.5 $r2_y 18.7 vssa xn
    set tap_y 1.6
    wiring::add m1 vssa 1.0 [expr {$r2_y + 0.03}] 1.6 [expr {$tap_y + 0.395}]

    # Place the NMOS row, every device one finger of the schematic's width
    # with its source on the left. The tops are aligned so that the gate
    # bars share one line, and MB1, MB2 and MB3 sit between two dummies.
    set nmos_top [expr {$tap_y + 0.85 + 6.0}]
    row 0.8 $nmos_top {
        MB11 0 nfet 3.62 1 {vssa vbn}
        MB12 0.6 nfet 5.5 1 {vssa vbs}
        MB9 0.8 nfet 2.67 2 {vssa vbs}
        dummy_n1 0.8 nfet 4.8 1 {vssa vssa}
        MB1 0.6 nfet 4.8 1 {vssa ibias}
        MB2 0.6 nfet 4.8 1 {vssa vbp}
        MB3 0.6 nfet 4.8 1 {vssa vbcp}
        dummy_n2 0.6 nfet 4.8 1 {vssa vssa}
        MB8 3.86 nfetlvt 6 0.5 {xn vbcn}
    }
    foreach strip {MB11 MB12 MB9 dummy_n1 MB1 MB2 MB3 dummy_n2} {
        strip_ties [placed $strip] vssa [expr {$tap_y + 0.165}]
    }
    foreach {strip net} {MB11 vbn MB12 vbs MB9 vbs MB1 ibias MB2 vbp MB3 vbcp} {
        strip_strap [list [placed $strip]] $net 0 1
    }
    set mb8 [placed MB8]
    set mb8_x [dict get $mb8 x]
    lassign [strip_strap [list $mb8] xn 0 2 [expr {$mb8_x - 1.0}]] - - - xn_top
    strip_strap [list $mb8] vbcn 1 2
    strip_bar vbn top [concat [all_gates [placed MB11]] [all_gates [placed MB12]]]
    strip_bar vbs top [all_gates [placed MB9]]
    strip_bar vssa top [all_gates [placed dummy_n1]]
    strip_bar ibias top [concat [all_gates [placed MB1]] [all_gates [placed MB2]] [all_gates [placed MB3]]]
    strip_bar vssa top [all_gates [placed dummy_n2]]
    strip_bar vbcn top [all_gates $mb8]

    # Place the PMOS row in one n-well, each device with the schematic's
    # finger width. MB7's two pairs of fingers flank MB4 so that their ratio holds
    # against a gradient, and the end dummies have gate, source and drain
    # on vdda, so LVS drops them as shorted. MB5 sits to the right on its
    # own bar.
    set well_bottom [expr {$nmos_top + 1.15}]
    set well_tap [expr {$well_bottom + 0.3}]
    set pmos_top [expr {$well_tap + 0.9 + 19.6}]
    set right [row 0.8 $pmos_top {
        dummy_p1 0 pfet 19.6 2 {vdda vdda}
        MB10 0.6 pfet 19.6 2 {vdda vbn}
        MB7a 0.6 pfet 9.5 2 {vdda vbs vdda}
        MB4 0.6 pfet 19.6 2 {vdda vbp}
        MB7b 0.6 pfet 9.5 2 {vdda vbs vdda}
        MB6 0.6 pfet 19.6 2 {vdda vbcn}
        dummy_p2 0.6 pfet 19.6 2 {vdda vdda}
        MB5 1.5 pfetlvt 10 1 {xp vbcp xp vbcp xp vbcp xp}
    }]

    # Run the taps and the n-well over the cell's width
    set width [expr {$right + 0.8}]
    tap_strip vssa 0.5 [expr {$width - 0.5}] $tap_y 0.3 [expr {$width - 0.3}]
    set top_tap [expr {$pmos_top + 1.05}]
    set well_top [expr {$top_tap + 0.8}]
    foreach y [list $well_tap $top_tap] {
        tap_strip vdda 0.6 [expr {$right + 0.2}] $y 0.3 [expr {$right + 0.2}]
    }
    rect nwell 0.3 $well_bottom [expr {$right + 0.5}] $well_top

    # Strap the PMOS row: vdda in the lowest third, the single drains in
    # the middle one and MB7's drain across MB4 at the top. The slots are
    # taken from MB7, the shortest strip of the row, so that every contact
    # lands inside its column.
    set reference [placed MB7a]
    set first [placed dummy_p1]
    set last [placed dummy_p2]
    set row_left [dict get $first x]
    set row_right [expr {[dict get $last x] + [dict get $last length]}]
    set row_strips [list $reference]
    foreach strip {dummy_p1 MB10 MB4 MB7b MB6 dummy_p2} {
        lappend row_strips [placed $strip]
    }
    set slot_bottom [lindex [strip_strap $row_strips vdda 0 3 $row_left $row_right] 1]
    foreach {strip net} {MB10 vbn MB4 vbp MB6 vbcn} {
        set strip [placed $strip]
        lassign [strip_strap [list $reference $strip] $net 1 3 [dict get $strip x] \
            [expr {[dict get $strip x] + [dict get $strip length]}]] - - - middle_top
    }
    set mb7b [placed MB7b]
    strip_strap [list $reference $mb7b] vbs 2 3 [dict get $reference x] \
        [expr {[dict get $mb7b x] + [dict get $mb7b length]}]
    set mb5 [placed MB5]
    strip_strap [list $mb5] xp 0 2
    strip_strap [list $mb5] vbcp 1 2
    set vbp_gates {}
    foreach strip {MB10 MB7a MB4 MB7b MB6} {
        lappend vbp_gates {*}[all_gates [placed $strip]]
    }
    strip_bar vbp top $vbp_gates
    strip_bar vdda top [all_gates $first]
    strip_bar vdda top [all_gates $last]
    strip_bar vbcp top [all_gates $mb5]

    # Draw R1 above the n-well, vdda on the left and its xp head over
    # MB5's first column
    set r1_y [expr {$well_top + 0.8}]
    set xp_x [lindex [dict get $mb5 columns] 0]
    set r1_x [expr {$xp_x + 1.08 - [poly_resistor_span 13.7]}]
    poly_resistor $r1_x $r1_y 13.7 vdda xp
    wiring::add m1 vdda [expr {$r1_x + 0.6}] [expr {$top_tap + 0.105}] [expr {$r1_x + 1.2}] [expr {$r1_y + 0.32}]
    set height [expr {$r1_y + 0.35 + 0.6}]

    # Join each net's NMOS and PMOS lines on a metal3 track over the vdda
    # strap. The lines of different nets never share an x, so they cross
    # every track and strap of another net without a via.
    set nmos_bar [expr {$nmos_top + 0.71}]
    set pmos_bar [expr {$pmos_top + 0.71}]
    set track_y [expr {$slot_bottom + 0.4}]
    set links [list \
        vbn [list [gate_centre MB11]] [list [gate_centre MB10] $middle_top] \
        vbs [list [gate_centre MB12] [gate_centre MB9]] [list [gate_centre MB7a] $pmos_top] \
        vbp [list [gate_centre MB2]] [list [gate_centre MB4] $pmos_bar] \
        vbcp [list [gate_centre MB3]] [list [gate_centre MB5] $pmos_bar] \
        vbcn [list [gate_centre MB8]] [list [gate_centre MB6] $middle_top]]
    foreach {net nmos pmos} $links {
        set xs {}
        foreach x $nmos {
            line $net $x [expr {$nmos_top - 1.0}] [expr {$track_y + 0.4}]
            lappend xs $x
        }
        foreach {x y} $pmos {
            line $net $x $track_y $y
            lappend xs $x
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]

        # Lengthen a track whose lines nearly share an x to metal3's minimum area
        if {$x2 - $x1 < 0.6} {
            set x2 [expr {$x1 + 0.6}]
        }
        wiring::add m3 $net $x1 $track_y $x2 [expr {$track_y + 0.4}]
        set track_y [expr {$track_y + 0.8}]
    }

    # Draw the lines within one row: the diode MB1, the dummies' gates,
    # the resistor heads and the supplies
    line ibias [gate_centre MB1] [expr {$nmos_top - 1.0}] $nmos_bar
    foreach strip {dummy_n1 dummy_n2} {
        line vssa [gate_centre $strip] $tap_y $nmos_bar
    }
    line xn [expr {$mb8_x - 0.6}] [expr {$r2_y + 0.03}] $xn_top
    line xp $xp_x [expr {[dict get $mb5 y] + 0.14}] [expr {$r1_y + 0.32}]
    foreach x [list [expr {[gate_centre dummy_p1] + 0.5}] [expr {[gate_centre dummy_p2] + 0.5}]] {
        line vdda $x $well_tap [expr {$top_tap + 0.5}]
    }

    # Label the ports in the schematic's order
    pin vdda m1 [expr {$r1_x + 0.6}] [expr {$top_tap + 0.105}] [expr {$r1_x + 1.2}] [expr {$top_tap + 0.395}] 1
    pin vssa m1 0.3 [expr {$tap_y + 0.105}] 1.6 [expr {$tap_y + 0.395}] 2
    set index 3
    foreach net [lrange $ports 2 end] {
        lassign [dict get $lines $net] x1 y1 x2 y2
        pin $net m2 $x1 $y1 $x2 [expr {$y1 + 0.4}] $index
        incr index
    }

    set vias [wiring::vias]
    puts [format "bias: cell of %.2f um x %.2f um with %d vias" $width $height $vias]
    end_cell $name $width $height build/layout
}

if {[catch {
    source layout/cells.tcl
    file mkdir build/layout
    bias::draw
    load bias
    gds write build/layout/bias.gds
} message]} {
    puts "bias: $message"
    puts $::errorInfo
    exit 1
}
puts "bias: wrote build/layout/bias.gds"
exit 0
