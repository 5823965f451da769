# Recursion section transistor cells

# Lengths are in um, on the 5 nm grid.
proc um {length} {
    return [format %.3fum [expr {round($length * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Label a port on a metal rectangle and give it its place in the port order
proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Start an empty cell, dropping any earlier drawing of it in memory
proc new_cell {name} {
    load $name -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$x2 > $x1 + 1} {
        erase *
        catch {erase labels}
    }
    box 0um 0um 0um 0um
}

# Finish a cell: fix its boundary for abutment and write it. Magic reads
# FIXED_BBOX in lambda (10 nm), so width and height must be on that grid.
proc end_cell {name width height directory} {
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * 100)}] [expr {round($height * 100)}]]
    file mkdir $directory
    cellname filepath $name $directory
    save
}

# Draw nf gates of one transistor type on one horizontal diffusion strip,
# with a contact column in every source and drain. The strip's lower left
# corner is at (x, y) and w is the finger width. The result is the list of
# the nf + 1 column centres followed by the list of the nf gate left edges.
proc mos {type x y w l nf} {
    set gap 0.29
    if {[string match n* $type]} {
        set diffusion ndiff
        set contact ndc
    } else {
        set diffusion pdiff
        set contact pdc
    }
    set pitch [expr {$l + $gap}]
    set length [expr {$nf * $pitch + $gap}]
    rect $diffusion $x $y [expr {$x + $length}] [expr {$y + $w}]

    set columns {}
    set gates {}
    set half [expr {min($pitch - 0.18, 0.4) / 2}]
    for {set i 0} {$i <= $nf} {incr i} {
        set centre [expr {$x + $gap / 2 + $i * $pitch}]
        lappend columns $centre
        rect $contact [expr {$centre - 0.085}] [expr {$y + 0.08}] \
            [expr {$centre + 0.085}] [expr {$y + $w - 0.08}]
        rect li [expr {$centre - $half}] $y [expr {$centre + $half}] [expr {$y + $w}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set left [expr {$x + $gap + $i * $pitch}]
        lappend gates $left
        rect $type $left $y [expr {$left + $l}] [expr {$y + $w}]
        rect poly $left [expr {$y - 0.13}] [expr {$left + $l}] $y
        rect poly $left [expr {$y + $w}] [expr {$left + $l}] [expr {$y + $w + 0.13}]
    }
    return [list $columns $gates]
}

# Poly bar across gates [first, last] of a gate list, with a poly contact,
# local interconnect and a metal1 pad. The bar spans bottom to bottom + 0.37
# and is widened to 0.31 where it serves a single short gate.
proc gate_bar {gates l first last bottom pad_left pad_right} {
    set left [lindex $gates $first]
    set right [expr {[lindex $gates $last] + $l}]
    if {$right - $left < 0.31} {
        set grow [expr {(0.31 - ($right - $left)) / 2}]
        set left [expr {$left - $grow}]
        set right [expr {$right + $grow}]
    }
    set top [expr {$bottom + 0.37}]
    rect poly $left $bottom $right $top
    rect pc [expr {$left + 0.07}] [expr {$bottom + 0.1}] [expr {$right - 0.07}] [expr {$top - 0.1}]
    rect li [expr {$left + 0.07}] [expr {$bottom + 0.02}] [expr {$right - 0.07}] [expr {$top - 0.02}]
    rect m1 [expr {min($left, $pad_left)}] [expr {$bottom + 0.04}] \
        [expr {max($right, $pad_right)}] [expr {$top - 0.04}]
    rect mcon [expr {$left + 0.07}] [expr {$bottom + 0.1}] [expr {$right - 0.07}] [expr {$top - 0.1}]
}

# Metal1 strap with contacts down to the local interconnect columns at centres
proc strap {x1 y1 x2 y2 centres} {
    rect m1 $x1 $y1 $x2 $y2
    foreach centre $centres {
        rect mcon [expr {$centre - 0.085}] [expr {$y1 + 0.06}] [expr {$centre + 0.085}] [expr {$y2 - 0.06}]
    }
}

# Substrate tap under a ground rail at the bottom and n-well tap under a
# power rail at the top. The rails are metal1, 0.48 um wide, 0.07 um inside the
# top and bottom edges, and run to both sides of the cell.
proc rails {width height ground power ground_index power_index} {
    rect psd 0 0.175 $width 0.445
    rect psc 0.2 0.225 [expr {$width - 0.2}] 0.395
    rect li 0.12 0.225 [expr {$width - 0.12}] 0.395
    rect mcon 0.25 0.225 [expr {$width - 0.25}] 0.395
    pin $ground m1 0 0.07 $width 0.55 $ground_index
    rect nsd 0.2 [expr {$height - 0.455}] [expr {$width - 0.2}] [expr {$height - 0.185}]
    rect nsc 0.35 [expr {$height - 0.405}] [expr {$width - 0.35}] [expr {$height - 0.235}]
    rect li 0.27 [expr {$height - 0.405}] [expr {$width - 0.27}] [expr {$height - 0.235}]
    rect mcon 0.4 [expr {$height - 0.405}] [expr {$width - 0.4}] [expr {$height - 0.235}]
    pin $power m1 0 [expr {$height - 0.55}] $width [expr {$height - 0.07}] $power_index
}

# Via1 from a metal1 strap or pad onto a vertical metal2 pin stripe
proc stripe_via {stripe_left y1 y2} {
    rect via1 [expr {$stripe_left + 0.03}] [expr {$y1 + 0.015}] \
        [expr {$stripe_left + 0.29}] [expr {$y2 - 0.015}]
}

# Transmission gate with half-size dummies on the capacitor side, or none
# where ndummy is 0. Every cell of this family is 12 um tall with the same
# rails, so sw_l, sw_m and sw_s abut in one row. Fingers are at most 3 um
# (NMOS) and 6 um (PMOS) wide, which keeps the local interconnect columns
# short and their resistance low.
# Pins: en, c, x and enb, left to right, are metal2 stripes 0.32 um wide from
# y 0.07 to 11.93. vssa and vdda are metal1 rails 0.48 um wide over the full
# width, 0.07 um inside the bottom and top edges.
proc switch_cell {name wn wp nmain ndummy directory} {
    new_cell $name
    set ln 0.15
    set lp 0.35
    set gap 0.29
    set margin 0.2
    set gates [expr {$nmain + $ndummy}]
    set nmos_length [expr {$gates * ($ln + $gap) + $gap}]
    set pmos_length [expr {$gates * ($lp + $gap) + $gap}]
    set width [expr {max(ceil(($pmos_length + 2 * $margin) * 100) / 100.0, 2.61)}]
    set nmos_top 3.75
    set pmos_bottom [expr {$nmos_top + 1.45}]
    set height 12.0

    rails $width $height vssa vdda 6 5
    rect nwell 0 [expr {$nmos_top + 0.7}] $width $height

    set edge [expr {$width - 0.1}]

    # Pin stripes on metal2, en and enb at the sides, c and x between
    set stripe 0.32
    set en_left 0.1
    set enb_left [expr {$width - 0.1 - $stripe}]
    set spacing [expr {($enb_left - $en_left - 3 * $stripe) / 3}]
    set c_left [expr {round(($en_left + $stripe + $spacing) * 200) / 200.0}]
    set x_left [expr {round(($enb_left - $spacing - $stripe) * 200) / 200.0}]

    # NMOS row: main fingers (gate en) then dummies (gate enb), all on one strip
    set nmos_left [expr {round(($width - $nmos_length) * 100) / 200.0}]
    lassign [mos nfetlvt $nmos_left [expr {$nmos_top - $wn}] $wn $ln $gates] nmos_columns nmos_gates
    foreach left $nmos_gates {
        rect poly $left [expr {$nmos_top - $wn - 0.13}] [expr {$left + $ln}] $nmos_top
        rect poly $left $nmos_top [expr {$left + $ln}] [expr {$nmos_top + 0.25}]
    }
    set bar [expr {$nmos_top + 0.25}]
    gate_bar $nmos_gates $ln 0 [expr {$nmain - 1}] $bar 0.1 0.1
    stripe_via $en_left [expr {$bar + 0.04}] [expr {$bar + 0.33}]
    if {$ndummy > 0} {
        gate_bar $nmos_gates $ln $nmain [expr {$gates - 1}] $bar $edge $edge
        stripe_via $enb_left [expr {$bar + 0.04}] [expr {$bar + 0.33}]
    }

    # PMOS row: dummies (gate en) then main fingers (gate enb)
    set pmos_left $margin
    lassign [mos pfetlvt $pmos_left $pmos_bottom $wp $lp $gates] pmos_columns pmos_gates
    foreach left $pmos_gates {
        rect poly $left [expr {$pmos_bottom - 0.25}] [expr {$left + $lp}] $pmos_bottom
        rect poly $left [expr {$pmos_bottom + $wp}] [expr {$left + $lp}] [expr {$pmos_bottom + $wp + 0.13}]
    }
    set bar [expr {$pmos_bottom - 0.62}]
    if {$ndummy > 0} {
        gate_bar $pmos_gates $lp 0 [expr {$ndummy - 1}] $bar 0.1 0.1
        stripe_via $en_left [expr {$bar + 0.04}] [expr {$bar + 0.33}]
    }
    gate_bar $pmos_gates $lp $ndummy [expr {$gates - 1}] $bar $edge $edge
    stripe_via $enb_left [expr {$bar + 0.04}] [expr {$bar + 0.33}]

    # Source and drain straps on metal1, c in the lower half of each row
    set nmos_nets {}
    for {set i 0} {$i <= $gates} {incr i} {
        lappend nmos_nets [expr {$i % 2 == 1 && ($i < $nmain || $ndummy == 0) ? "x" : "c"}]
    }
    set pmos_nets {}
    for {set i 0} {$i <= $gates} {incr i} {
        lappend pmos_nets [expr {$i > $ndummy && ($i - $ndummy) % 2 == 1 ? "x" : "c"}]
    }
    foreach row {n p} {
        if {$row eq "n"} {
            set bottom [expr {$nmos_top - $wn}]
            set w $wn
            set columns $nmos_columns
            set nets $nmos_nets
        } else {
            set bottom $pmos_bottom
            set w $wp
            set columns $pmos_columns
            set nets $pmos_nets
        }
        set middle [expr {$bottom + $w / 2.0}]
        set spans [list c $bottom [expr {$middle - 0.01}] x [expr {$middle + 0.01}] [expr {$bottom + $w}]]
        foreach {net y1 y2} $spans {
            set centres {}
            foreach centre $columns column_net $nets {
                if {$column_net eq $net} {
                    lappend centres $centre
                }
            }
            strap 0.1 [expr {$y1 + 0.06}] [expr {$width - 0.1}] [expr {$y2 - 0.06}] $centres
            stripe_via [set ${net}_left] [expr {$y1 + 0.06}] [expr {$y2 - 0.06}]
        }
    }

    foreach {net index} {c 1 x 2 en 3 enb 4} {
        set left [set ${net}_left]
        pin $net m2 $left 0.07 [expr {$left + $stripe}] [expr {$height - 0.07}] $index
    }
    end_cell $name $width $height $directory
    return [list $width $height [dict create en $en_left c $c_left x $x_left enb $enb_left]]
}

# sw_l: 6.45 um wide, stripes at x 0.1 (en), 2.075 (c), 4.055 (x), 6.03 (enb)
proc sw_l {{directory build/layout}} {
    switch_cell sw_l 3 6 6 3 $directory
}

# sw_m: 4.53 um wide, stripes at x 0.1 (en), 1.435 (c), 2.775 (x), 4.11 (enb)
proc sw_m {{directory build/layout}} {
    switch_cell sw_m 2.5 5 4 2 $directory
}

# sw_s: 2.61 um wide, stripes at x 0.1 (en), 0.795 (c), 1.495 (x), 2.19 (enb)
proc sw_s {{directory build/layout}} {
    switch_cell sw_s 2.5 5 2 1 $directory
}

# Switch driver, 3.45 um x 10.4 um: NAND2 of en and ph, then an inverter.
# The NAND's devices have two fingers each, ordered so that equal gates sit
# side by side, and the two halves of its stack node n1 are joined by a strap.
# Pins: metal2 stripes 0.32 um wide from y 0.07 to 10.33 at x 0.1 (en),
# 1.505 (ph), 2.2 (onb) and 3.03 (on). vssd and vddd are metal1 rails 0.48 um
# wide over the full width, 0.07 um inside the bottom and top edges. The
# n-well reaches both sides, so drivers abut, but keep 1.27 um from any vdda
# well.
proc swdrv {{directory build/layout}} {
    set name swdrv
    new_cell $name
    set l 0.15
    set width 3.45
    set height 10.4
    rails $width $height vssd vddd 6 5

    # Mark the cell's substrate as its own, so that vssd stays apart from
    # vssa in an extraction of the level above
    rect isosub 0 0 $width $height

    # NAND with gates en en ph ph, then the inverter
    lassign [mos nfet 0.2 0.75 4 $l 4] nand_n gates
    lassign [mos nfet 2.52 0.75 2 $l 1] inverter_n inverter_gate
    lappend gates {*}$inverter_gate
    lassign [mos pfet 0.2 6.62 3 $l 4] nand_p
    lassign [mos pfet 2.52 5.62 4 $l 1] inverter_p
    rect nwell 0 5.2 $width $height

    # Gate columns run from the NMOS row through the gate bars to the PMOS row
    foreach left $gates nmos_top {4.75 4.75 4.75 4.75 2.75} pmos_bottom {6.62 6.62 6.62 6.62 5.62} \
        pmos_top {9.62 9.62 9.62 9.62 9.62} {
        set right [expr {$left + $l}]
        rect poly $left 0.62 $right 0.75
        rect poly $left $nmos_top $right $pmos_bottom
        rect poly $left $pmos_top $right [expr {$pmos_top + 0.13}]
    }
    set bar 5.0
    set stripe 0.32
    set en_left 0.1
    set ph_left 1.505
    set onb_left 2.2
    set on_left 3.03
    gate_bar $gates $l 0 1 $bar $en_left $en_left
    gate_bar $gates $l 2 3 $bar $ph_left $ph_left
    gate_bar $gates $l 4 4 $bar $onb_left $onb_left
    foreach left [list $en_left $ph_left $onb_left] {
        stripe_via $left [expr {$bar + 0.04}] [expr {$bar + 0.33}]
    }

    # Tie the sources to the rails through the local interconnect
    foreach centre [list [lindex $nand_n 3] [lindex $inverter_n 0]] {
        rect li [expr {$centre - 0.13}] 0.3 [expr {$centre + 0.13}] 0.75
    }
    foreach centre [list [lindex $nand_p 0] [lindex $nand_p 2] [lindex $nand_p 4] [lindex $inverter_p 0]] {
        rect li [expr {$centre - 0.13}] 9.62 [expr {$centre + 0.13}] [expr {$height - 0.3}]
    }

    # Straps for n1, onb and on
    strap 0.2 0.81 2.25 2.69 [list [lindex $nand_n 0] [lindex $nand_n 2] [lindex $nand_n 4]]
    strap 0.1 2.85 2.52 4.69 [list [lindex $nand_n 1]]
    stripe_via $onb_left 2.85 4.69
    strap 2.975 0.81 3.35 2.69 [list [lindex $inverter_n 1]]
    stripe_via $on_left 0.81 2.69
    strap 0.1 6.68 2.52 9.56 [list [lindex $nand_p 1] [lindex $nand_p 3]]
    stripe_via $onb_left 6.68 9.56
    strap 2.975 5.68 3.35 9.56 [list [lindex $inverter_p 1]]
    stripe_via $on_left 5.68 9.56

    foreach {net index} {en 1 ph 2 on 3 onb 4} {
        set left [set ${net}_left]
        pin $net m2 $left 0.07 [expr {$left + $stripe}] [expr {$height - 0.07}] $index
    }
    end_cell $name $width $height $directory
    return [list $width $height]
}

# The OTA records every metal shape with its net. A shape that comes closer
# than the layer's spacing to another net's shape stops the script, and vias
# are placed at the end wherever two shapes of one net overlap on adjacent
# metals.
namespace eval wiring {
    variable shapes {}
    variable centre 0
}

proc wiring::reset {} {
    variable shapes
    set shapes {}
}

proc wiring::add {layer net x1 y1 x2 y2} {
    wiring::note $layer $net $x1 $y1 $x2 $y2
    rect $layer $x1 $y1 $x2 $y2
}

# Record a shape, also one drawn inside a subcell, so that it gets vias and
# checks without being painted again
proc wiring::note {layer net x1 y1 x2 y2} {
    variable shapes
    set wide [expr {min($x2 - $x1, $y2 - $y1) > 3}]
    foreach shape $shapes {
        lassign $shape other_layer other a1 b1 a2 b2
        set key [expr {$wide || min($a2 - $a1, $b2 - $b1) > 3 ? "wide" : "narrow"}]
        set spacing [expr {[dict get {m1 {narrow 0.14 wide 0.28} m2 {narrow 0.14 wide 0.28}
            m3 {narrow 0.3 wide 0.4} m4 {narrow 0.3 wide 0.4}} $layer $key] - 0.001}]
        if {$other_layer eq $layer && $other ne $net
                && $x1 < $a2 + $spacing && $a1 < $x2 + $spacing
                && $y1 < $b2 + $spacing && $b1 < $y2 + $spacing} {
            error "$layer of $net at $x1 $y1 $x2 $y2 is too close to $other at $a1 $b1 $a2 $b2"
        }
    }
    lappend shapes [list $layer $net $x1 $y1 $x2 $y2]
}

# Fill the overlap of each same-net pair on adjacent metals with a via. The
# via is the largest rectangle in the overlap that both metals enclose by the
# kit's margins, all round and on two opposite sides.
proc wiring::vias {} {
    variable shapes
    set count 0
    set margins {0 0.005 0.015 0.025 0.03 0.045}
    foreach {lower upper via minimum lower_all lower_sides upper_all upper_sides} {
        m1 m2 via1 0.26 0 0.03 0 0.03
        m2 m3 via2 0.28 0 0.045 0.025 0.025
        m3 m4 via3 0.32 0 0.03 0.005 0.005
    } {
        foreach low $shapes {
            lassign $low layer net a1 b1 a2 b2
            if {$layer ne $lower} continue
            foreach high $shapes {
                lassign $high other_layer other c1 d1 c2 d2
                if {$other_layer ne $upper || $other ne $net} continue
                set x1 [expr {max($a1, $c1)}]
                set y1 [expr {max($b1, $d1)}]
                set x2 [expr {min($a2, $c2)}]
                set y2 [expr {min($b2, $d2)}]
                if {$x2 <= $x1 || $y2 <= $y1} continue
                set placed 0
                foreach dx $margins {
                    foreach dy $margins {
                        set v [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]]
                        if {[wiring::fits $v $minimum [list $a1 $b1 $a2 $b2] $lower_all $lower_sides]
                                && [wiring::fits $v $minimum [list $c1 $d1 $c2 $d2] $upper_all $upper_sides]} {
                            rect $via {*}$v
                            set placed 1
                            incr count
                            break
                        }
                    }
                    if {$placed} break
                }
                if {!$placed} {
                    error "no room for $via of $net in $x1 $y1 $x2 $y2"
                }
            }
        }
    }
    return $count
}

# Whether a metal shape encloses a via rectangle by the given margins
proc wiring::fits {via minimum metal all sides} {
    lassign $via x1 y1 x2 y2
    lassign $metal a1 b1 a2 b2
    set tolerance 0.0001
    if {$x2 - $x1 < $minimum - $tolerance || $y2 - $y1 < $minimum - $tolerance} {
        return 0
    }
    set left [expr {$x1 - $a1 + $tolerance}]
    set right [expr {$a2 - $x2 + $tolerance}]
    set bottom [expr {$y1 - $b1 + $tolerance}]
    set top [expr {$b2 - $y2 + $tolerance}]
    if {min($left, $right, $bottom, $top) < $all} {
        return 0
    }
    return [expr {min($left, $right) >= $sides || min($bottom, $top) >= $sides}]
}

# Metal2 pad that joins a metal1 shape to a metal3 line above it
proc wiring::stack {net x y} {
    wiring::add m2 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Port on a recorded shape
proc wiring::pin {name layer x1 y1 x2 y2 index} {
    wiring::add $layer $name $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Transistor strip whose contact columns carry the listed nets, left to right
proc strip {type x y w l nets} {
    lassign [mos $type $x $y $w $l [expr {[llength $nets] - 1}]] columns gates
    set length [expr {([llength $nets] - 1) * ($l + 0.29) + 0.29}]
    return [dict create x $x y $y w $w l $l length $length columns $columns gates $gates nets $nets]
}

# Metal1 strap in slot number slot of count equal slots across the strips'
# height, with contacts on every column of its net
proc strip_strap {strips net slot count {x1 ""} {x2 ""}} {
    set first [lindex $strips 0]
    set last [lindex $strips end]
    set pitch [expr {double([dict get $first w]) / $count}]
    set bottom [expr {[dict get $first y] + $slot * $pitch + 0.14}]
    set top [expr {[dict get $first y] + ($slot + 1) * $pitch - 0.14}]
    if {$x1 eq ""} {
        set x1 [dict get $first x]
    }
    if {$x2 eq ""} {
        set x2 [expr {[dict get $last x] + [dict get $last length]}]
    }
    wiring::add m1 $net $x1 $bottom $x2 $top
    foreach strip $strips {
        foreach centre [dict get $strip columns] column_net [dict get $strip nets] {
            if {$column_net eq $net} {
                rect mcon [expr {$centre - 0.085}] [expr {$bottom + 0.06}] \
                    [expr {$centre + 0.085}] [expr {$top - 0.06}]
            }
        }
    }
    return [list $x1 $bottom $x2 $top]
}

# Poly bar 0.34 um above (side top) or below a row of strips that joins the
# listed gates, given as strip and gate index pairs. The result is its metal1.
proc strip_bar {net side pairs} {
    set lefts {}
    foreach {strip index} $pairs {
        set l [dict get $strip l]
        set left [lindex [dict get $strip gates] $index]
        lappend lefts $left
        if {$side eq "top"} {
            set edge [expr {[dict get $strip y] + [dict get $strip w]}]
            set bar [expr {$edge + 0.34}]
            rect poly $left $edge [expr {$left + $l}] $bar
        } else {
            set edge [dict get $strip y]
            set bar [expr {$edge - 0.71}]
            rect poly $left [expr {$bar + 0.37}] [expr {$left + $l}] $edge
        }
    }
    set left [tcl::mathfunc::min {*}$lefts]
    set right [expr {[tcl::mathfunc::max {*}$lefts] + $l}]
    if {$right - $left < 0.31} {
        set grow [expr {(0.31 - ($right - $left)) / 2}]
        set left [expr {$left - $grow}]
        set right [expr {$right + $grow}]
    }
    rect poly $left $bar $right [expr {$bar + 0.37}]
    rect pc [expr {$left + 0.07}] [expr {$bar + 0.1}] [expr {$right - 0.07}] [expr {$bar + 0.27}]
    rect li [expr {$left + 0.07}] [expr {$bar + 0.02}] [expr {$right - 0.07}] [expr {$bar + 0.35}]
    rect mcon [expr {$left + 0.07}] [expr {$bar + 0.1}] [expr {$right - 0.07}] [expr {$bar + 0.27}]
    wiring::add m1 $net $left [expr {$bar + 0.04}] $right [expr {$bar + 0.33}]
    return [list $left [expr {$bar + 0.04}] $right [expr {$bar + 0.33}]]
}

# Every gate of a strip, as strip and index pairs
proc all_gates {strip} {
    set pairs {}
    for {set i 0} {$i < [llength [dict get $strip gates]]} {incr i} {
        lappend pairs $strip $i
    }
    return $pairs
}

# Tap strip 0.5 um tall with its metal1 running from m1x1 to m1x2
proc tap_strip {net x1 x2 y m1x1 m1x2} {
    if {$net eq "vdda"} {
        set diffusion nsd
        set contact nsc
    } else {
        set diffusion psd
        set contact psc
    }
    rect $diffusion $x1 $y $x2 [expr {$y + 0.5}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y + 0.165}] [expr {$x2 - 0.12}] [expr {$y + 0.335}]
    rect li [expr {$x1 + 0.04}] [expr {$y + 0.165}] [expr {$x2 - 0.04}] [expr {$y + 0.335}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y + 0.335}]
    wiring::add m1 $net $m1x1 [expr {$y + 0.105}] $m1x2 [expr {$y + 0.395}]
}

# Names of the other half's nets
proc mirror_net {net} {
    set pairs {foldn foldp outn outp sinkn sinkp inp inn outa_n outa_p outb_n outb_p}
    foreach {left right} $pairs {
        if {$net eq $left} {
            return $right
        }
        if {$net eq $right} {
            return $left
        }
    }
    return $net
}

# A shape and its mirror image about the vertical line at centre
proc both {layer net x1 y1 x2 y2} {
    set centre $wiring::centre
    wiring::add $layer $net $x1 $y1 $x2 $y2
    wiring::add $layer [mirror_net $net] [expr {2 * $centre - $x2}] $y1 [expr {2 * $centre - $x1}] $y2
}

# Mirror image of a strip with the nets of the other half
proc mirrored_strip {type strip centre} {
    set x [expr {2 * $centre - [dict get $strip x] - [dict get $strip length]}]
    set nets {}
    foreach net [lreverse [dict get $strip nets]] {
        lappend nets [mirror_net $net]
    }
    return [strip $type $x [dict get $strip y] [dict get $strip w] [dict get $strip l] $nets]
}

# Metal3 line to the cell's left or right edge, labelled at the edge
proc edge_pin {name x1 y1 x2 y2 index} {
    wiring::add m3 $name $x1 $y1 $x2 $y2
    if {$x1 == 0} {
        box values [um 0] [um $y1] [um 1] [um $y2]
    } else {
        box values [um [expr {$x2 - 1}]] [um $y1] [um $x2] [um $y2]
    }
    label $name c m3
    port make $index
}

# Nets alternating from the first, count entries
proc alternate {first second count} {
    set nets {}
    for {set i 0} {$i < $count} {incr i} {
        lappend nets [expr {$i % 2 ? $second : $first}]
    }
    return $nets
}

# Folded-cascode OTA, 119 um x 108.85 um. The p and n halves mirror each
# other about the vertical centre line, with the n half (foldn, outn) on the
# left. From the bottom: vssa rail, NMOS cascodes and sinks, PMOS cascodes,
# input pair and tail, PMOS folding sources with the CMFB capacitors above
# them, CMFB and reset switches, vdda rail.
# Pins are metal3 lines that end at a side, given by the y of their centre.
# Left side: cmg 6.2, outn 8.65, vbcn 10.725, vbcp 22.625, vbn 41.95,
# inp 48.385, vbp 61.125, and over the switches ph1 96.95, ph1b 97.65,
# ph2 98.35, ph2b 99.05, rst 99.75, rstb 100.45, vcm 101.15, vbs 101.85,
# cms 102.55. Right side: outp 8.65, inn 35.335. vssa (y 0.1 to 1.6) and
# vdda (y 107.2 to 108.75) are metal1 rails over the full width, joined by
# metal2 spines along both sides.
proc ota {{directory build/layout}} {
    set name ota
    set widths {}
    set stripe_sets {}
    foreach {cell wn wp fingers} {ota_tg 1 2 1 ota_reset 2 4 8 ota_reset_cm 2 4 2} {
        lassign [switch_cell $cell $wn $wp $fingers 0 $directory] cell_width cell_height stripes
        dict set widths $cell $cell_width
        dict set stripe_sets $cell $stripes
    }
    new_cell $name
    wiring::reset
    set width 119.0
    set centre 59.5
    set wiring::centre $centre
    set switches 95.75
    set height [expr {$switches + 13.1}]
    set ports [dict create vdda 1 vssa 2 inp 3 inn 4 outp 5 outn 6 vcm 7 vbp 8 vbcp 9 vbcn 10 \
        vbn 11 vbs 12 ph1 13 ph1b 14 ph2 15 ph2b 16 rst 17 rstb 18 cms 19 cmg 20]

    # Supply rails and spines
    rect psd 3.0 0.6 [expr {$width - 3.0}] 1.1
    rect psc 3.12 0.765 [expr {$width - 3.12}] 0.935
    rect li 3.04 0.765 [expr {$width - 3.04}] 0.935
    rect mcon 3.2 0.765 [expr {$width - 3.2}] 0.935
    wiring::pin vssa m1 0 0.1 $width 1.6 [dict get $ports vssa]
    rect nsd 3.0 94.1 [expr {$width - 3.0}] 94.6
    rect nsc 3.12 94.265 [expr {$width - 3.12}] 94.435
    rect li 3.04 94.265 [expr {$width - 3.04}] 94.435
    rect mcon 3.2 94.265 [expr {$width - 3.2}] 94.435
    wiring::add m1 vdda 0 93.95 $width 95.45
    wiring::pin vdda m1 0 [expr {$switches + 11.45}] $width [expr {$height - 0.1}] [dict get $ports vdda]
    both m2 vssa 0.3 0.1 1.3 [expr {$height - 0.1}]
    both m2 vdda 1.6 0.1 2.6 [expr {$height - 0.1}]

    # NMOS cascodes M7 and M8 at the centre, sinks M9 and M10 outside them
    set m7 [strip nfetlvt [expr {$centre - 8.69}] 2.2 8 0.5 [alternate sinkn outn 11]]
    set m9 [strip nfet [expr {$centre - 28.3}] 2.2 8 2 [alternate vssa sinkn 9]]
    set m8 [mirrored_strip nfetlvt $m7 $centre]
    set m10 [mirrored_strip nfet $m9 $centre]
    strip_strap [list $m9] vssa 0 3
    strip_strap [list $m10] vssa 0 3
    strip_strap [list $m9 $m7] sinkn 1 3
    strip_strap [list $m8 $m10] sinkp 1 3
    strip_strap [list $m7] outn 2 3
    strip_strap [list $m8] outp 2 3
    strip_bar cmg top [all_gates $m9]
    strip_bar cmg top [all_gates $m10]
    strip_bar vbcn top [concat [all_gates $m7] [all_gates $m8]]
    foreach x {31.5 34.5 37.5 40.5 43.5 46.5} {
        both m2 vssa $x 0.1 [expr {$x + 0.4}] 4.8
    }

    # PMOS cascodes M5 and M6 in two rows around their gate bar
    tap_strip vdda 3.0 [expr {$width - 3.0}] 11.3 0.3 [expr {$width - 0.3}]
    tap_strip vdda 3.0 [expr {$width - 3.0}] 33.45 0.3 [expr {$width - 0.3}]
    rect nwell 2.7 11.1 [expr {$width - 2.7}] 34.2
    set cascodes {}
    foreach y {12.1 23.15} {
        set m5 [strip pfetlvt [expr {$centre - 52.39}] $y 10 1 [alternate foldn outn 41]]
        set m6 [mirrored_strip pfetlvt $m5 $centre]
        strip_strap [list $m5] foldn 0 2
        strip_strap [list $m5] outn 1 2
        strip_strap [list $m6] foldp 0 2
        strip_strap [list $m6] outp 1 2
        lappend cascodes $m5 $m6
    }
    lassign $cascodes m5a m6a m5b m6b
    strip_bar vbcp top [concat [all_gates $m5a] [all_gates $m6a]]
    strip_bar vbcp bottom [concat [all_gates $m5b] [all_gates $m6b]]
    foreach x {52.0 54.0 56.0 58.0} {
        both m2 outn $x 7.6 [expr {$x + 0.4}] 33.15
    }

    # Input pair: pairs of fingers sharing a drain in the order ABBA, tail
    # halves M0 at the sides. The two dummies at each end have gate, source
    # and drain on tail, so they stay off and LVS drops them as shorted.
    set nets {tail tail tail}
    set gates {}
    for {set k 0} {$k < 24} {incr k} {
        set m1_pair [expr {$k % 4 == 0 || $k % 4 == 3}]
        lappend nets [expr {$m1_pair ? "foldn" : "foldp"}] tail
        lappend gates [expr {$m1_pair ? "inp" : "inn"}] [expr {$m1_pair ? "inp" : "inn"}]
    }
    lappend nets tail tail
    set pair [strip nfetlvt [expr {$centre - 20.685}] 35.86 12 0.5 $nets]
    set m0l [strip nfet [expr {$centre - 36.165}] 35.86 12 1 [alternate vssa tail 12]]
    set m0r [mirrored_strip nfet $m0l $centre]
    strip_strap [list $m0l $pair $m0r] tail 0 3
    strip_strap [list $pair] foldn 1 3
    strip_strap [list $pair] foldp 2 3
    foreach slot {1 2} {
        strip_strap [list $m0l] vssa $slot 3 0.3
        strip_strap [list $m0r] vssa $slot 3 "" [expr {$width - 0.3}]
    }
    set inp {}
    set inn {}
    set gate 2
    foreach net $gates {
        lappend $net $pair $gate
        incr gate
    }
    strip_bar vbn top [all_gates $m0l]
    strip_bar inp top $inp
    strip_bar vbn top [all_gates $m0r]
    strip_bar tail bottom [list $pair 0 $pair 1]
    strip_bar inn bottom $inn
    strip_bar tail bottom [list $pair 50 $pair 51]
    tap_strip vssa 3.0 [expr {$width - 3.0}] 34.4 0.3 [expr {$width - 0.3}]
    tap_strip vssa 3.0 [expr {$width - 3.0}] 48.9 0.3 [expr {$width - 0.3}]
    both m2 tail [expr {$centre - 19.95}] 35.15 [expr {$centre - 19.63}] 39.0

    # PMOS folding sources M3 and M4 in four rows, bars between row pairs
    tap_strip vdda 3.0 [expr {$width - 3.0}] 49.8 0.3 [expr {$width - 0.3}]
    tap_strip vdda 3.0 [expr {$width - 3.0}] 71.95 0.3 [expr {$width - 0.3}]
    rect nwell 2.7 49.6 [expr {$width - 2.7}] 95.55
    set sources {}
    foreach y {50.6 61.65 72.75 83.8} {
        set m3 [strip pfet [expr {$centre - 55.75}] $y 10 2 [alternate vdda foldn 25]]
        set m4 [mirrored_strip pfet $m3 $centre]
        strip_strap [list $m3] vdda 0 2
        strip_strap [list $m3] foldn 1 2
        strip_strap [list $m4] vdda 0 2
        strip_strap [list $m4] foldp 1 2
        lappend sources [concat [all_gates $m3] [all_gates $m4]]
    }
    strip_bar vbp top [lindex $sources 0]
    strip_bar vbp bottom [lindex $sources 1]
    strip_bar vbp top [lindex $sources 2]
    strip_bar vbp bottom [lindex $sources 3]
    foreach x {6 10 14 18 22 26 30 34 38} {
        both m2 vdda $x 49.8 [expr {$x + 0.4}] 95.45
    }
    foreach x [list [expr {$centre - 16}] [expr {$centre - 14}] [expr {$centre - 12}] [expr {$centre - 10}]] {
        both m2 foldn $x 12.1 [expr {$x + 0.4}] 93.8
    }

    # Gate and output pins on metal3 at the sides
    wiring::add m2 vbp 4.05 60.94 4.45 83.46
    edge_pin vbp 0 60.875 4.45 61.375 [dict get $ports vbp]
    wiring::stack vbcp 7.65 22.625
    edge_pin vbcp 0 22.375 7.85 22.875 [dict get $ports vbcp]
    both m2 vbn 30.0 41.7 30.4 48.6
    edge_pin vbn 0 41.7 [expr {2 * $centre - 30.0}] 42.2 [dict get $ports vbn]
    wiring::stack inp [expr {$centre - 18.6}] 48.385
    edge_pin inp 0 48.135 [expr {$centre - 18.4}] 48.635 [dict get $ports inp]
    wiring::stack inn [expr {$centre + 17.0}] 35.335
    edge_pin inn [expr {$centre + 16.8}] 35.085 $width 35.585 [dict get $ports inn]
    wiring::stack vbcn 51.3 10.725
    edge_pin vbcn 0 10.475 51.5 10.975 [dict get $ports vbcn]
    both m2 cmg 33.0 5.95 33.4 10.9
    edge_pin cmg 0 5.95 [expr {2 * $centre - 33.0}] 6.45 [dict get $ports cmg]
    edge_pin outn 0 8.4 [expr {$centre - 1.1}] 8.9 [dict get $ports outn]
    edge_pin outp [expr {$centre + 1.1}] 8.4 $width 8.9 [dict get $ports outp]

    # CMFB and reset switches, the right-hand ones mirrored
    set row {
        MR2 ota_reset {outn vcm rst rstb}
        MB5 ota_tg {outb_n vcm ph1 ph1b}
        MB2 ota_tg {outb_n outn ph2 ph2b}
        MA5 ota_tg {outa_n vcm ph2 ph2b}
        MA2 ota_tg {outa_n outn ph1 ph1b}
        MA3 ota_tg {cmfsa cms ph1 ph1b}
        MB6 ota_tg {cmfsb vbs ph1 ph1b}
        MR3 ota_reset_cm {cms vbs rst rstb}
        MA6 ota_tg {cmfsa vbs ph2 ph2b}
        MB3 ota_tg {cmfsb cms ph2 ph2b}
        MA1 ota_tg {outa_p outp ph1 ph1b}
        MA4 ota_tg {outa_p vcm ph2 ph2b}
        MB1 ota_tg {outb_p outp ph2 ph2b}
        MB4 ota_tg {outb_p vcm ph1 ph1b}
        MR1 ota_reset {outp vcm rst rstb}
    }
    set total 0
    foreach {instance cell nets} $row {
        set total [expr {$total + [dict get $widths $cell]}]
    }
    set x [expr {round(($centre - $total / 2) * 100) / 100.0}]
    set row_left $x
    set reach {}
    foreach {instance cell nets} $row {
        set cell_width [dict get $widths $cell]
        set flip [expr {$x + $cell_width / 2 > $centre}]
        box values [um $x] [um $switches] [um $x] [um $switches]
        if {$flip} {
            getcell $cell h
        } else {
            getcell $cell
        }
        identify $instance
        foreach net $nets role {c x en enb} {
            set left [dict get $stripe_sets $cell $role]
            if {$flip} {
                set left [expr {$cell_width - $left - 0.32}]
            }
            set x1 [expr {$x + $left}]
            wiring::note m2 $net $x1 [expr {$switches + 0.07}] [expr {$x1 + 0.32}] [expr {$switches + 11.93}]
            dict lappend reach $net $x1 [expr {$x1 + 0.32}]
        }
        wiring::note m1 vssa $x [expr {$switches + 0.07}] [expr {$x + $cell_width}] [expr {$switches + 0.55}]
        wiring::note m1 vdda $x [expr {$switches + 11.45}] [expr {$x + $cell_width}] [expr {$switches + 11.93}]
        set x [expr {$x + $cell_width}]
    }
    wiring::add m1 vssa 0.3 [expr {$switches + 0.07}] $row_left [expr {$switches + 0.55}]
    wiring::add m1 vssa $x [expr {$switches + 0.07}] [expr {$width - 0.3}] [expr {$switches + 0.55}]

    # CMFB capacitors over the folding sources: metal3 bottom plate reaching
    # 1.4 um above the cap for its via, top plate contact and metal4 over it
    set stubs {}
    foreach {top bottom left y size bottom_stub top_stub} {
        cms outn 42.5 76.2 15.5 44.0 56.0
        cmfsa outa_n 29.0 80.7 11 30.5 38.0
        cmfsb outb_n 15.5 80.7 11 17.0 24.5
    } {
        set right [expr {$left + $size}]
        foreach side {left right} {
            if {$side eq "left"} {
                set x1 $left
                set net $bottom
                set stub $bottom_stub
                set plate_stub $top_stub
            } else {
                set x1 [expr {2 * $centre - $right}]
                set net [mirror_net $bottom]
                set stub [expr {2 * $centre - $bottom_stub - 0.4}]
                set plate_stub [expr {2 * $centre - $top_stub - 0.4}]
            }
            set x2 [expr {$x1 + $size}]
            set y2 [expr {$y + $size}]
            wiring::add m3 $net [expr {$x1 - 0.14}] [expr {$y - 0.14}] [expr {$x2 + 0.14}] [expr {$y2 + 1.4}]
            wiring::add m4 $top [expr {$x1 + 0.9}] [expr {$y + 0.9}] [expr {$x2 - 0.9}] [expr {$y2 - 0.9}]
            rect mimcap $x1 $y $x2 $y2
            rect mimcc [expr {$x1 + 1}] [expr {$y + 1}] [expr {$x2 - 1}] [expr {$y2 - 1}]
            dict lappend reach $net $stub [expr {$stub + 0.4}]
            dict lappend reach $top $plate_stub [expr {$plate_stub + 0.4}]
            lappend stubs $net $stub [expr {$y2 + 0.3}] $top $plate_stub [expr {$y2 - 2}]
        }
    }

    # Metal3 tracks over the switch row, metal4 stubs down to the caps, and
    # the outputs brought up from the bottom on metal4
    dict lappend reach outn 10.0 10.4
    dict lappend reach outp [expr {$width - 10.4}] [expr {$width - 10.0}]
    set tracks {ph1 0 ph1b 1 ph2 2 ph2b 3 rst 4 rstb 5 vcm 6 vbs 7 cms 8 cmfsa 9 cmfsb 10
        outn 11 outp 11 outa_n 12 outa_p 12 outb_n 13 outb_p 13}
    set pins {ph1 ph1b ph2 ph2b rst rstb vcm vbs cms}
    set track_top {}
    foreach {net track} $tracks {
        set y [expr {$switches + 1.0 + 0.7 * $track}]
        set x1 [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 0.1}]
        set x2 [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 0.1}]
        dict set track_top $net [expr {$y + 0.4}]
        if {$net in $pins} {
            edge_pin $net 0 $y $x2 [expr {$y + 0.4}] [dict get $ports $net]
        } else {
            wiring::add m3 $net $x1 $y $x2 [expr {$y + 0.4}]
        }
    }
    foreach {net x y} $stubs {
        wiring::add m4 $net $x $y [expr {$x + 0.4}] [dict get $track_top $net]
    }
    both m4 outn 10.0 8.4 10.4 [dict get $track_top outn]

    wiring::vias
    end_cell $name $width $height $directory
    return [list $width $height]
}

# Local interconnect from each column of a net straight down or up to y,
# where a tap strip's local interconnect runs
proc strip_ties {strip net y} {
    set bottom [dict get $strip y]
    set top [expr {$bottom + [dict get $strip w]}]
    set half [expr {min([dict get $strip l] + 0.29 - 0.18, 0.4) / 2}]
    foreach centre [dict get $strip columns] column_net [dict get $strip nets] {
        if {$column_net eq $net} {
            rect li [expr {$centre - $half}] [expr {min($y, $bottom)}] \
                [expr {$centre + $half}] [expr {max($y, $top)}]
        }
    }
}

# High-resistance poly resistor 0.35 um wide along x from (x, y), with a
# contact head at each end whose metal1 joins the listed nets. Magic reports
# the length with 0.08 um of each head added, which is where the kit's GDS
# marker ends, so the body is drawn 0.16 um shorter than l.
proc poly_resistor {x y l first second} {
    set head 2.16
    set body [expr {$l - 0.16}]
    set heads [list $x [expr {$x + $head + $body}]]
    rect xhrpoly [expr {$x + $head}] $y [expr {$x + $head + $body}] [expr {$y + 0.35}]
    foreach left $heads net [list $first $second] {
        rect xpc $left $y [expr {$left + $head}] [expr {$y + 0.35}]
        rect mcon [expr {$left + 0.09}] [expr {$y + 0.08}] [expr {$left + $head - 0.09}] [expr {$y + 0.27}]
        wiring::add m1 $net [expr {$left + 0.03}] [expr {$y + 0.03}] [expr {$left + $head - 0.03}] [expr {$y + 0.32}]
    }
    return [poly_resistor_span $l]
}

# Drawn length of a poly_resistor of length l, heads included
proc poly_resistor_span {l} {
    return [expr {2 * 2.16 + $l - 0.16}]
}
