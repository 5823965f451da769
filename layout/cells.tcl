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

# Transmission gate with half-size dummies on the capacitor side.
# Every cell of this family has the same height and rails, so sw_l, sw_m and
# sw_s abut in one row. Fingers are at most 3 um (NMOS) and 6 um (PMOS) wide,
# which keeps the local interconnect columns short and their resistance low.
proc switch_cell {name wn wp nmain ndummy directory} {
    new_cell $name
    set ln 0.15
    set lp 0.35
    set gap 0.29
    set margin 0.2
    set gates [expr {$nmain + $ndummy}]
    set nlength [expr {$gates * ($ln + $gap) + $gap}]
    set plength [expr {$gates * ($lp + $gap) + $gap}]
    set width [expr {ceil(($plength + 2 * $margin) * 100) / 100.0}]
    set ntop 3.75
    set pbottom [expr {$ntop + 1.45}]
    set height 12.0

    rails $width $height vssa vdda 6 5
    rect nwell 0 [expr {$ntop + 0.7}] $width $height

    set edge [expr {$width - 0.1}]

    # Pin stripes on metal2, en and enb at the sides, c and x between
    set stripe 0.32
    set en_left 0.1
    set enb_left [expr {$width - 0.1 - $stripe}]
    set spacing [expr {($enb_left - $en_left - 3 * $stripe) / 3}]
    set c_left [expr {round(($en_left + $stripe + $spacing) * 200) / 200.0}]
    set x_left [expr {round(($enb_left - $spacing - $stripe) * 200) / 200.0}]

    # NMOS row: main fingers (gate en) then dummies (gate enb), all on one strip
    set nx [expr {($width - $nlength) / 2}]
    lassign [mos nfetlvt $nx [expr {$ntop - $wn}] $wn $ln $gates] ncolumns ngates
    foreach left $ngates {
        rect poly $left [expr {$ntop - $wn - 0.13}] [expr {$left + $ln}] $ntop
        rect poly $left $ntop [expr {$left + $ln}] [expr {$ntop + 0.25}]
    }
    set bar [expr {$ntop + 0.25}]
    gate_bar $ngates $ln 0 [expr {$nmain - 1}] $bar 0.1 0.1
    gate_bar $ngates $ln $nmain [expr {$gates - 1}] $bar $edge $edge
    stripe_via $en_left [expr {$bar + 0.04}] [expr {$bar + 0.33}]
    stripe_via $enb_left [expr {$bar + 0.04}] [expr {$bar + 0.33}]

    # PMOS row: dummies (gate en) then main fingers (gate enb)
    set px $margin
    lassign [mos pfetlvt $px $pbottom $wp $lp $gates] pcolumns pgates
    foreach left $pgates {
        rect poly $left [expr {$pbottom - 0.25}] [expr {$left + $lp}] $pbottom
        rect poly $left [expr {$pbottom + $wp}] [expr {$left + $lp}] [expr {$pbottom + $wp + 0.13}]
    }
    set bar [expr {$pbottom - 0.62}]
    gate_bar $pgates $lp 0 [expr {$ndummy - 1}] $bar 0.1 0.1
    gate_bar $pgates $lp $ndummy [expr {$gates - 1}] $bar $edge $edge
    stripe_via $en_left [expr {$bar + 0.04}] [expr {$bar + 0.33}]
    stripe_via $enb_left [expr {$bar + 0.04}] [expr {$bar + 0.33}]

    # Source and drain straps on metal1, c in the lower half of each row
    set nnet {}
    for {set i 0} {$i <= $gates} {incr i} {
        lappend nnet [expr {$i % 2 == 1 && $i < $nmain ? "x" : "c"}]
    }
    set pnet {}
    for {set i 0} {$i <= $gates} {incr i} {
        lappend pnet [expr {$i > $ndummy && ($i - $ndummy) % 2 == 1 ? "x" : "c"}]
    }
    foreach row {n p} {
        if {$row eq "n"} {
            set bottom [expr {$ntop - $wn}]
            set w $wn
            set columns $ncolumns
            set nets $nnet
        } else {
            set bottom $pbottom
            set w $wp
            set columns $pcolumns
            set nets $pnet
        }
        set middle [expr {$bottom + $w / 2}]
        set spans [list c $bottom [expr {$middle - 0.1}] x [expr {$middle + 0.1}] [expr {$bottom + $w}]]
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
    return [list $width $height]
}

proc sw_l {{directory build/layout}} {
    switch_cell sw_l 3 6 6 3 $directory
}

proc sw_m {{directory build/layout}} {
    switch_cell sw_m 2.5 5 4 2 $directory
}

proc sw_s {{directory build/layout}} {
    switch_cell sw_s 2.5 5 2 1 $directory
}

# Switch driver: NAND2 of en and ph, then an inverter. The NAND's devices
# are split in two fingers each, ordered so that equal gates sit side by
# side, and the two halves of its stack node n1 are joined by a strap.
proc swdrv {{directory build/layout}} {
    set name swdrv
    new_cell $name
    set l 0.15
    set width 3.45
    set height 10.4
    rails $width $height vssd vddd 6 5

    # Drive in the NMOS row and gates en en ph ph, then the inverter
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
    rect $layer $x1 $y1 $x2 $y2
}

# Fill the overlap of each same-net pair on adjacent metals with a via,
# trying the margins that meet the enclosure rules in either orientation
proc wiring::vias {} {
    variable shapes
    set count 0
    foreach {lower upper via wide narrow minimum} {
        m1 m2 via1 0.03 0.015 0.26
        m2 m3 via2 0.045 0.025 0.28
        m3 m4 via3 0.03 0.005 0.32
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
                foreach {dx dy} [list $wide $wide $wide $narrow $narrow $wide] {
                    if {$x2 - $x1 - 2 * $dx > $minimum - 0.001 && $y2 - $y1 - 2 * $dy > $minimum - 0.001} {
                        rect $via [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]
                        set placed 1
                        incr count
                        break
                    }
                }
                if {!$placed} {
                    error "no room for $via of $net in $x1 $y1 $x2 $y2"
                }
            }
        }
    }
    return $count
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
    set pitch [expr {[dict get $first w] / $count}]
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

# Gate indices of a strip, all of them or those whose index is in a list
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

# Folded-cascode OTA. The p and n halves mirror each other about the vertical
# centre line, with the n half (foldn, outn) on the left. From the bottom:
# vssa rail, NMOS cascodes and sinks, PMOS cascodes, input pair and tail,
# PMOS folding sources, vdda rail.
proc ota {{directory build/layout}} {
    set name ota
    new_cell $name
    wiring::reset
    set width 119.0
    set c 59.5
    set wiring::centre $c
    set height 95.55
    set index [dict create vdda 1 vssa 2 inp 3 inn 4 outp 5 outn 6 vcm 7 vbp 8 vbcp 9 vbcn 10 \
        vbn 11 vbs 12 ph1 13 ph1b 14 ph2 15 ph2b 16 rst 17 rstb 18 cms 19 cmg 20]

    # Supply rails and spines
    rect psd 3.0 0.6 [expr {$width - 3.0}] 1.1
    rect psc 3.12 0.765 [expr {$width - 3.12}] 0.935
    rect li 3.04 0.765 [expr {$width - 3.04}] 0.935
    rect mcon 3.2 0.765 [expr {$width - 3.2}] 0.935
    wiring::pin vssa m1 0 0.1 $width 1.6 [dict get $index vssa]
    rect nsd 3.0 94.1 [expr {$width - 3.0}] 94.6
    rect nsc 3.12 94.265 [expr {$width - 3.12}] 94.435
    rect li 3.04 94.265 [expr {$width - 3.04}] 94.435
    rect mcon 3.2 94.265 [expr {$width - 3.2}] 94.435
    wiring::pin vdda m1 0 93.95 $width [expr {$height - 0.1}] [dict get $index vdda]
    both m2 vssa 0.3 0.1 1.3 [expr {$height - 0.1}]
    both m2 vdda 1.6 0.1 2.6 [expr {$height - 0.1}]

    # NMOS cascodes M7 and M8 at the centre, sinks M9 and M10 outside them
    set m7 [strip nfetlvt [expr {$c - 8.69}] 2.2 8 0.5 [alternate sinkn outn 11]]
    set m9 [strip nfet [expr {$c - 28.3}] 2.2 8 2 [alternate vssa sinkn 9]]
    set m8 [mirrored_strip nfetlvt $m7 $c]
    set m10 [mirrored_strip nfet $m9 $c]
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
        set m5 [strip pfetlvt [expr {$c - 52.39}] $y 10 1 [alternate foldn outn 41]]
        set m6 [mirrored_strip pfetlvt $m5 $c]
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

    # Input pair: pairs of fingers sharing a drain in the order ABBA, two
    # dummies tied to the tail at each end, tail halves M0 at the sides
    set nets {tail tail tail}
    set gates {}
    for {set k 0} {$k < 24} {incr k} {
        set a [expr {$k % 4 == 0 || $k % 4 == 3}]
        lappend nets [expr {$a ? "foldn" : "foldp"}] tail
        lappend gates [expr {$a ? "inp" : "inn"}] [expr {$a ? "inp" : "inn"}]
    }
    lappend nets tail tail
    set pair [strip nfetlvt [expr {$c - 20.685}] 35.86 12 0.5 $nets]
    set m0l [strip nfet [expr {$c - 36.165}] 35.86 12 1 [alternate vssa tail 12]]
    set m0r [mirrored_strip nfet $m0l $c]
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
    both m2 tail [expr {$c - 19.95}] 35.15 [expr {$c - 19.63}] 39.0

    # PMOS folding sources M3 and M4 in four rows, gate bars between pairs of rows
    tap_strip vdda 3.0 [expr {$width - 3.0}] 49.8 0.3 [expr {$width - 0.3}]
    tap_strip vdda 3.0 [expr {$width - 3.0}] 71.95 0.3 [expr {$width - 0.3}]
    rect nwell 2.7 49.6 [expr {$width - 2.7}] $height
    set sources {}
    foreach y {50.6 61.65 72.75 83.8} {
        set m3 [strip pfet [expr {$c - 55.75}] $y 10 2 [alternate vdda foldn 25]]
        set m4 [mirrored_strip pfet $m3 $c]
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
        both m2 vdda $x 49.8 [expr {$x + 0.4}] [expr {$height - 0.1}]
    }
    foreach x [list [expr {$c - 16}] [expr {$c - 14}] [expr {$c - 12}] [expr {$c - 10}]] {
        both m2 foldn $x 12.1 [expr {$x + 0.4}] 93.8
    }

    # Gate and output pins on metal3 at the sides
    wiring::add m2 vbp 4.05 60.94 4.45 83.46
    edge_pin vbp 0 60.875 4.45 61.375 [dict get $index vbp]
    wiring::stack vbcp 7.65 22.625
    edge_pin vbcp 0 22.375 7.85 22.875 [dict get $index vbcp]
    both m2 vbn 30.0 41.7 30.4 48.6
    edge_pin vbn 0 41.7 [expr {2 * $c - 30.0}] 42.2 [dict get $index vbn]
    wiring::stack inp [expr {$c - 18.6}] 48.385
    edge_pin inp 0 48.135 [expr {$c - 18.4}] 48.635 [dict get $index inp]
    wiring::stack inn [expr {$c + 17.0}] 35.335
    edge_pin inn [expr {$c + 16.8}] 35.085 $width 35.585 [dict get $index inn]
    wiring::stack vbcn 51.3 10.725
    edge_pin vbcn 0 10.475 51.5 10.975 [dict get $index vbcn]
    both m2 cmg 33.0 5.95 33.4 10.9
    edge_pin cmg 0 5.95 [expr {2 * $c - 33.0}] 6.45 [dict get $index cmg]
    edge_pin outn 0 8.4 [expr {$c - 1.1}] 8.9 [dict get $index outn]
    edge_pin outp [expr {$c + 1.1}] 8.4 $width 8.9 [dict get $index outp]

    puts "ota: [wiring::vias] vias"
    end_cell $name $width $height $directory
    return [list $width $height]
}
