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
