# Recursion section layout

namespace eval rec {
    variable unit 5.15
    variable row_pitch 6.65
    variable track_pitch 0.8
    variable line_pitch 0.8
    variable mim_space 1.35
    variable segment_gap 2.0
    variable cells {}
    variable top_nets {cwt cet tr0t tr1t tr2t d2at d2bt}
    variable bottom_nets {cwb ceb d2ab d2bb}
    variable ports {wp wn voutp voutn yp yn cms cmg vcm pa_e pa_l pb_e pb_l d2a_trk d2a_dmp
        d2b_trk d2b_dmp rec_rst trim0 trim1 trim2 vbp vbcp vbcn vbn vbs vdda vssa vddd vssd}
}

# Snap a length in um to the 5 nm grid, in a form every Magic command reads
proc rec::grid {length} {
    return [format %.3fum [expr {round($length * 200) / 200.0}]]
}

proc rec::draw {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Draw a via of the given drawn size centred on (x, y)
proc rec::via {layer x y size} {
    set half [expr {$size / 2.0}]
    draw $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Read a cell's size and ports from the .mag that Magic saved
proc rec::read_cell {name} {
    set channel [open build/layout/$name.mag]
    set lines [split [read $channel] "\n"]
    close $channel
    set scale 0.01
    set bbox {}
    set pins {}
    set label {}
    set extent {}
    foreach line $lines {
        set words [split [string trim $line]]
        switch -- [lindex $words 0] {
            magscale {
                set scale [expr {0.01 * [lindex $words 1] / [lindex $words 2]}]
            }
            rect {
                lassign [lrange $words 1 4] x1 y1 x2 y2
                if {$extent eq ""} {
                    set extent [list $x1 $y1 $x2 $y2]
                }
                lassign $extent a b c d
                set extent [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
                    [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
            }
            string {
                if {[lindex $words 1] eq "FIXED_BBOX"} {
                    set bbox [lrange $words 2 5]
                }
            }
            rlabel {
                set label [list [lindex $words end] [lindex $words 1] {*}[lrange $words 2 5]]
            }
            flabel {
                set numbers [lsearch -all -inline -regexp [lrange $words 2 end] {^-?[0-9]+$}]
                set label [list [lindex $words end] [lindex $words 1] {*}[lrange $numbers 0 3]]
            }
            port {
                if {$label ne ""} {
                    lassign $label text layer x1 y1 x2 y2
                    set layer [dict get {metal1 m1 metal2 m2 metal3 m3 metal4 m4} $layer]
                    if {![dict exists $pins $text]} {
                        dict set pins $text [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                            [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
                    }
                }
                set label {}
            }
            default {
                set label {}
            }
        }
    }
    if {$bbox eq ""} {
        set bbox $extent
    }
    if {$bbox eq "" || [dict size $pins] == 0} {
        error "cell $name has no size or no ports in build/layout/$name.mag"
    }
    lassign $bbox x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0} {
        error "cell $name does not start at the origin"
    }
    return [dict create width [expr {$x2 * $scale}] height [expr {$y2 * $scale}] pins $pins]
}

# Pins that leave a cell at its bottom end rather than its top
proc rec::bottom_pin {cell pin} {
    switch -glob -- $cell {
        sw_* {return [expr {$pin eq "enb"}]}
        swdrv {return [expr {$pin in {onb en}}]}
        default {return 0}
    }
}

# Capacitor counts of one side
proc rec::capacitors {} {
    set list [list CW $units::cw CD0 $units::cd0 CE [expr {$units::cd0 + $units::cd1_fixed}]]
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend list CT$bit [expr {$units::cd1_step << $bit}]
    }
    lappend list CD2A $units::cd2 CD2B $units::cd2
    return $list
}

# Top and bottom plate nets of one unit
proc rec::unit_nets {type side} {
    switch -- $type {
        dummy {return {vssa vssa}}
        CW {return [list cwt_$side cwb_$side]}
        CD0 {return [list xs_$side y$side]}
        CE {return [list cet_$side ceb_$side]}
        CT0 - CT1 - CT2 {return [list tr[string index $type 2]t_$side ceb_$side]}
        CD2A {return [list d2at_$side d2ab_$side]}
        CD2B {return [list d2bt_$side d2bb_$side]}
    }
    error "unknown unit type $type"
}

# Common-centroid pattern
#
# Active units sit on a grid of 2h rows by 2w columns inside a ring of dummy
# units whose plates are both tied to vssa. Each cell (i, j) of one quarter of
# the grid carries one capacitor and gives it four units, at (i, j),
# (2h-1-i, j), (i, 2w-1-j) and (2h-1-i, 2w-1-j). A unit belongs to the p side
# when its row and column indices add up to an even number. The left-right
# mirror then turns every p unit into an n unit of the same capacitor, while
# the point reflection through the array centre keeps a unit on its side.
# Every capacitor of either side is therefore symmetric about the array
# centre, and a linear gradient in any direction moves all ratios (C_W, C_E,
# the trim units and C_D2 against C_D0) by zero to first order.
#
# The quarter is filled column by column. The large capacitors take whole
# columns, interleaved in proportion to their size, which spreads each of
# them across the width. Their remainders and the small capacitors share the
# columns next to the vertical axis, filled from the horizontal axis
# outwards, so that the trim units sit at the centre. Every unit is drawn
# alike, with the same plate, tab and strap starts, so that the fringe
# between its plates is the same and scales all capacitors together.
proc rec::pattern {} {
    variable rows
    variable columns
    variable type

    set counts [capacitors]
    set cells_needed 0
    foreach {name count} $counts {
        if {$count % 2} {
            error "$name has an odd unit count ($count), which has no common centroid here"
        }
        dict set quarter_cells $name [expr {$count / 2}]
        incr cells_needed [expr {$count / 2}]
    }

    # Size the quarter to keep the drawn array about square
    set width [expr {max(1, round(sqrt($cells_needed / 1.6)))}]
    set height [expr {int(ceil(double($cells_needed) / $width))}]

    # Whole columns for the large capacitors, in proportion
    set whole {}
    set total_whole 0
    foreach name {CW CE CD0} {
        set full [expr {[dict get $quarter_cells $name] / $height}]
        dict set whole $name $full
        incr total_whole $full
    }
    set order {}
    set placed {CW 0 CE 0 CD0 0}
    for {set slot 0} {$slot < $total_whole} {incr slot} {
        set best ""
        foreach name {CW CE CD0} {
            set want [expr {double([dict get $whole $name]) * ($slot + 1) / $total_whole \
                - [dict get $placed $name]}]
            if {[dict get $placed $name] < [dict get $whole $name] && ($best eq "" || $want > $best_want)} {
                set best $name
                set best_want $want
            }
        }
        lappend order $best
        dict incr placed $best
    }

    # Quarter columns run from the outer edge (0) to the axis (width - 1)
    for {set j 0} {$j < $total_whole} {incr j} {
        for {set i 0} {$i < $height} {incr i} {
            set quarter($i,$j) [lindex $order $j]
        }
        dict incr quarter_cells [lindex $order $j] [expr {-$height}]
    }

    # Remainders fill the inner columns from the horizontal axis outwards
    set rest {}
    foreach name {CT0 CT1 CT2 CE CD2A CD2B CD0 CW} {
        for {set k 0} {$k < [dict get $quarter_cells $name]} {incr k} {
            lappend rest $name
        }
    }
    set k 0
    for {set j [expr {$width - 1}]} {$j >= $total_whole} {incr j -1} {
        for {set i [expr {$height - 1}]} {$i >= 0} {incr i -1} {
            set quarter($i,$j) [expr {$k < [llength $rest] ? [lindex $rest $k] : "dummy"}]
            incr k
        }
    }
    if {$k < [llength $rest]} {
        error "array quarter of $height x $width is too small"
    }

    # Unfold, with the ring at row and column 0 and at the far ends
    set rows [expr {2 * $height + 2}]
    set columns [expr {2 * $width + 2}]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $columns - 1} {
                set type($r,$c) dummy
                continue
            }
            set i [expr {$r - 1 < $height ? $r - 1 : 2 * $height - $r}]
            set j [expr {$c - 1 < $width ? $c - 1 : 2 * $width - $c}]
            set type($r,$c) $quarter($i,$j)
        }
    }
    puts "recursion: array of [expr {2 * $height}] x [expr {2 * $width}] units with a dummy ring"
    check_centroids
}

proc rec::side {r c} {
    return [expr {($r + $c) % 2 ? "n" : "p"}]
}


# Check that every capacitor of either side is centred on the array
proc rec::check_centroids {} {
    variable rows
    variable columns
    variable type
    set centre_r [expr {($rows - 1) / 2.0}]
    set centre_c [expr {($columns - 1) / 2.0}]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set key "$type($r,$c) [side $r $c]"
            dict lappend sums $key [list $r $c]
        }
    }
    dict for {key units} $sums {
        set sum_r 0.0
        set sum_c 0.0
        foreach unit $units {
            set sum_r [expr {$sum_r + [lindex $unit 0]}]
            set sum_c [expr {$sum_c + [lindex $unit 1]}]
        }
        set count [llength $units]
        if {abs($sum_r / $count - $centre_r) > 1e-9 || abs($sum_c / $count - $centre_c) > 1e-9} {
            error "capacitor $key is not centred"
        }
    }
    puts "recursion: every capacitor of both sides is centred on the array"
}

# Array routing
#
# Each column routes its units to vertical metal3 tracks in the channel on
# its right: the top plate through a metal4 strap, the bottom plate through a
# tab, a via3 and a metal4 strap, so that no strap crosses a track of its own
# layer. Tracks keep 1.35 um from every MIM plate of another net. Top-plate
# tracks leave the array at the top and bottom-plate tracks at the bottom.
# The C_D0 top plates are the summing nodes. Tracks are grouped between vssa
# shields as rec::shielded describes, and the last shield of a channel also
# ties the dummy units. Note that the straps all run to the right, so the
# wiring of the n units is not the mirror image of the p wiring: an n top
# track sits one group further out than its p track, and each n top strap is
# a little longer.

# Tracks of one column, from the column outwards
proc rec::column_tracks {c} {
    variable rows
    variable type
    set nets {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend nets {*}[unit_nets $type($r,$c) [side $r $c]]
    }
    return [track_order [lsort -unique $nets]]
}

# Order nets side by side with vssa shields where coupling would matter. A
# top plate beside another capacitor's bottom plate changes the ratios, and
# a p net beside an n net of the summing nodes (every top plate joins them in
# phase B) or of the outputs loads them twice, differentially. The nets form
# groups, each followed by a shield: bottom plates with vcm, inputs, drives
# and supplies, which only load their drivers, then yp, yn, the p top plates
# with xs_p, and the n top plates with xs_n.
proc rec::shielded {nets} {
    variable top_nets
    set others {}
    set outputs_p {}
    set outputs_n {}
    set summing_p {}
    set summing_n {}
    foreach net $nets {
        if {$net eq "vssa"} {
            continue
        }
        if {$net in {yp yn}} {
            lappend outputs_[string index $net 1] $net
        } elseif {[regexp {^(\w+)_([pn])$} $net -> base side] && $base in [concat $top_nets xs]} {
            lappend summing_$side $net
        } else {
            lappend others $net
        }
    }
    set order {}
    foreach group [list $others $outputs_p $outputs_n $summing_p $summing_n] {
        if {$group ne ""} {
            lappend order {*}$group vssa
        }
    }
    if {$order eq "" && "vssa" in $nets} {
        return vssa
    }
    return $order
}

# Order of the tracks in a channel, from the column outwards
proc rec::track_order {nets} {
    variable top_nets
    variable bottom_nets
    set order {}
    foreach base [concat $bottom_nets y $top_nets xs] {
        foreach side {p n} {
            set net [expr {$base eq "y" ? "y$side" : "${base}_$side"}]
            if {$net in $nets} {
                lappend order $net
            }
        }
    }
    return [shielded [concat $order vssa]]
}

# Draw one unit: plates, top contact and the bottom plate's via3 tab
proc rec::draw_unit {} {
    variable unit
    load dz_unit -silent
    draw mimcap 0 0 $unit $unit
    draw mimcc 0.2 0.2 [expr {$unit - 0.2}] [expr {$unit - 0.2}]
    draw m4 0.195 0.195 [expr {$unit - 0.195}] [expr {$unit - 0.195}]
    draw m3 -0.15 -0.15 [expr {$unit + 0.15}] [expr {$unit + 0.15}]
    draw m3 $unit 3.70 [expr {$unit + 0.72}] 4.20
    draw m4 [expr {$unit + 0.26}] 3.75 [expr {$unit + 0.66}] 4.15
    via via3 [expr {$unit + 0.46}] 3.95 0.32
    cellname filepath dz_unit build/layout
    save
}

# Metal4 strap from a unit to its track, with a via3 onto the track
proc rec::strap {x y track} {
    draw m4 $x [expr {$y - 0.2}] [expr {$track + 0.4}] [expr {$y + 0.2}]
    via via3 [expr {$track + 0.2}] $y 0.32
}

# Dummy units use the last vssa track of their channel
proc rec::track_index {order net} {
    if {$net eq "vssa"} {
        return [expr {[llength $order] - 1}]
    }
    return [lsearch $order $net]
}

# Place the units with their straps, and note the tracks
proc rec::draw_array {x0 y0} {
    variable rows
    variable columns
    variable type
    variable unit
    variable row_pitch
    variable track_pitch
    variable mim_space
    variable tracks {}
    variable array_box

    set x $x0
    for {set c 0} {$c < $columns} {incr c} {
        set order [column_tracks $c]
        set first [expr {$x + $unit + $mim_space}]

        # Place the units and strap them to their tracks
        for {set r 0} {$r < $rows} {incr r} {
            set y [expr {$y0 + $r * $row_pitch}]
            getcell dz_unit child 0 0 parent [grid $x] [grid $y]
            identify unit_${r}_$c
            lassign [unit_nets $type($r,$c) [side $r $c]] top_net bottom_net
            set top_track [expr {$first + [track_index $order $top_net] * $track_pitch}]
            set bottom_track [expr {$first + [track_index $order $bottom_net] * $track_pitch}]
            strap [expr {$x + $unit - 0.5}] [expr {$y + 1.2}] $top_track
            strap [expr {$x + $unit + 0.26}] [expr {$y + 3.95}] $bottom_track
        }

        # Note the tracks for the channels above and below
        set index 0
        foreach net $order {
            lappend tracks [list $net [expr {$first + $index * $track_pitch + 0.2}]]
            incr index
        }
        set x [expr {$first + ([llength $order] - 1) * $track_pitch + 0.4 + $mim_space}]
    }
    set array_box [list $x0 $y0 [expr {$x - $mim_space}] [expr {$y0 + ($rows - 1) * $row_pitch + $unit}]]
}

proc rec::array_width {} {
    variable columns
    variable unit
    variable track_pitch
    variable mim_space
    set x 0
    for {set c 0} {$c < $columns} {incr c} {
        set count [llength [column_tracks $c]]
        set x [expr {$x + $unit + 2 * $mim_space + ($count - 1) * $track_pitch + 0.4}]
    }
    return [expr {$x - $mim_space}]
}

proc rec::array_height {} {
    variable rows
    variable row_pitch
    variable unit
    return [expr {($rows - 1) * $row_pitch + $unit}]
}

# Switch roles: name, bank, driver count, driver en and ph, switch cell,
# switches a side, then c and x of the p and n switches. The on and onb
# nets are NAME_on and NAME_onb.
proc rec::roles {} {
    return {
        cw1 south 2 vddd pa_l sw_l 6 cwb_p wp cwb_n wn
        cw3 south 4 vddd pb_l sw_l 12 cwb_p vcm cwb_n vcm
        ce1 south 2 vddd pa_l sw_l 7 ceb_p yn ceb_n yp
        ce3 south 4 vddd pb_l sw_l 14 ceb_p vcm ceb_n vcm
        da1 south 1 d2a_trk pa_l sw_l 2 d2ab_p yn d2ab_n yp
        da3 south 1 d2a_dmp pb_l sw_l 2 d2ab_p vcm d2ab_n vcm
        db1 south 1 d2b_trk pa_l sw_l 2 d2bb_p yn d2bb_n yp
        db3 south 1 d2b_dmp pb_l sw_l 2 d2bb_p vcm d2bb_n vcm
        cw4 north 4 vddd pb_e sw_l 12 cwt_p xs_p cwt_n xs_n
        ce4 north 4 vddd pb_e sw_l 14 cet_p xs_p cet_n xs_n
        da4 north 1 d2a_dmp pb_e sw_l 2 d2at_p xs_p d2at_n xs_n
        db4 north 1 d2b_dmp pb_e sw_l 2 d2bt_p xs_p d2bt_n xs_n
        cw2 north 2 vddd pa_e sw_l 6 cwt_p vcm cwt_n vcm
        ce2 north 2 vddd pa_e sw_l 7 cet_p vcm cet_n vcm
        da2 north 1 d2a_trk pa_e sw_l 2 d2at_p vcm d2at_n vcm
        db2 north 1 d2b_trk pa_e sw_l 2 d2bt_p vcm d2bt_n vcm
    }
}

# A placed cell: cell, instance, flip, then the net of each pin
proc rec::item {cell instance flip nets} {
    return [list $cell $instance $flip $nets]
}

# Segments of one role: its drivers, then its switches
proc rec::role_segments {name drivers en ph cell count cp xp cn xn} {
    set digital {}
    for {set k 0} {$k < $drivers} {incr k} {
        lappend digital [item swdrv x${name}_d$k 1 \
            [list en $en ph $ph on ${name}_on onb ${name}_onb vddd vddd vssd vssd]]
    }
    set analog {}
    foreach side {p n} c [list $cp $cn] x [list $xp $xn] {
        for {set k 0} {$k < $count} {incr k} {
            lappend analog [item $cell x${name}_$side$k 0 \
                [list c $c x $x en ${name}_on enb ${name}_onb vdda vdda vssa vssa]]
        }
    }
    return [list [list digital $digital] [list analog $analog]]
}

# Trim: each bit's units join C_E while the bit is set and rest on vcm otherwise
proc rec::trim_segments {} {
    set digital {}
    set analog {}
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend digital [item swdrv xdt$bit 1 [list en trim$bit ph vddd on t$bit onb t${bit}b vddd vddd vssd vssd]]
        foreach side {p n} {
            lappend analog [item sw_l xt${bit}e$side 0 \
                [list c tr${bit}t_$side x cet_$side en t$bit enb t${bit}b vdda vdda vssa vssa]]
            lappend analog [item sw_l xt${bit}v$side 0 \
                [list c tr${bit}t_$side x vcm en t${bit}b enb t$bit vdda vdda vssa vssa]]
        }
    }
    return [list [list digital $digital] [list analog $analog]]
}

# Amplifier, first in its row so that its left pins face the spines. The
# summing nodes cross over at its inputs so that the loop through C_D0 is
# negative.
proc rec::amplifier_segments {} {
    return [list [list analog [list [item ota xota 0 {vdda vdda vssa vssa inp xs_n inn xs_p
        outp voutp outn voutn vcm vcm vbp vbp vbcp vbcp vbcn vbcn vbn vbn vbs vbs
        ph1 ph1 ph1b ph1b ph2 ph2 ph2b ph2b rst rst rstb rstb cms cms cmg cmg}]]]]
}

# Phase drivers of the amplifier, and the reset of C_D0
proc rec::control_segments {} {
    set digital [list \
        [item swdrv xdph1 1 {en vddd ph pa_e on ph1 onb ph1b vddd vddd vssd vssd}] \
        [item swdrv xdph2 1 {en vddd ph pb_e on ph2 onb ph2b vddd vddd vssd vssd}] \
        [item swdrv xdrst 1 {en rec_rst ph vddd on rst onb rstb vddd vddd vssd vssd}]]
    set analog [list \
        [item sw_m xrstp 0 {c xs_p x yp en rst enb rstb vdda vdda vssa vssa}] \
        [item sw_m xrstn 0 {c xs_n x yn en rst enb rstb vdda vdda vssa vssa}]]
    return [list [list digital $digital] [list analog $analog]]
}

proc rec::segment_width {segment} {
    variable cells
    set width 0
    foreach item [lindex $segment 1] {
        set width [expr {$width + [dict get $cells [lindex $item 0] width]}]
    }
    return $width
}

# Pack roles into rows no wider than the array
proc rec::pack_rows {groups limit} {
    variable segment_gap
    set rows {}
    set row {}
    set width 0
    foreach segments $groups {
        set group_width 0
        foreach segment $segments {
            set group_width [expr {$group_width + [segment_width $segment] + $segment_gap}]
        }
        if {$row ne "" && $width + $group_width > $limit} {
            lappend rows $row
            set row {}
            set width 0
        }
        lappend row {*}$segments
        set width [expr {$width + $group_width}]
    }
    if {$row ne ""} {
        lappend rows $row
    }
    return $rows
}

# Free x in a cell for a rail contact on one end. Its metal2 pad must clear
# every pin stripe and its metal3 drop must clear the drops on the same end.
proc rec::rail_slot {cell end} {
    variable cells
    set spans {}
    dict for {pin shape} [dict get $cells $cell pins] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer ne "m1"} {
            set same [expr {([bottom_pin $cell $pin] ? "bottom" : "top") eq $end}]
            lappend spans [list $x1 $x2 [expr {$same ? 0.54 : 0.34}]]
        }
    }
    set spans [lsort -real -index 0 $spans]
    set best -1
    set slot ""
    for {set k 1} {$k < [llength $spans]} {incr k} {
        lassign [lindex $spans [expr {$k - 1}]] - left left_clear
        lassign [lindex $spans $k] right - right_clear
        set low [expr {$left + $left_clear}]
        set high [expr {$right - $right_clear}]
        if {$high - $low > $best} {
            set best [expr {$high - $low}]
            set slot [expr {($low + $high) / 2.0}]
        }
    }
    if {$best < 0} {
        error "cell $cell has no room for a rail contact at its $end"
    }
    return [expr {round($slot * 200) / 200.0}]
}

# Note a connection from a row into the channel above (top) or below (bottom)
proc rec::note_drop {element end net x y via} {
    variable drops
    lappend drops($element,$end) [list $net $x $y $via]
}

# Where a pin leaves its cell: a rail at the top or bottom, the top or
# bottom end of a stripe, or the left or right side
proc rec::pin_kind {cell pin} {
    variable cells
    set width [dict get $cells $cell width]
    set height [dict get $cells $cell height]
    lassign [dict get $cells $cell pins $pin] layer x1 y1 x2 y2
    if {$layer eq "m1" && $y2 - $y1 <= 2.0 && $x1 <= 0.01} {
        if {$y1 <= 0.2} {
            return rail_bottom
        }
        if {$y2 >= $height - 0.2} {
            return rail_top
        }
    }
    if {$y1 <= 0.2 && $y2 >= $height - 0.2} {
        return [expr {[bottom_pin $cell $pin] ? "bottom" : "top"}]
    }
    if {$x1 <= 0.01} {
        return left
    }
    if {$x2 >= $width - 0.01} {
        return right
    }
    if {$y2 >= $height - 0.2} {
        return top
    }
    if {$y1 <= 0.2} {
        return bottom
    }
    error "pin $pin of $cell is at no edge"
}

# Cells with side pins get their rail contacts outside their left side
proc rec::side_pins {cell} {
    variable cells
    foreach pin [dict keys [dict get $cells $cell pins]] {
        if {[pin_kind $cell $pin] in {left right}} {
            return 1
        }
    }
    return 0
}

# Place the cells of one row and note every pin's drop. Left side pins are
# only allowed on the first cell of a row, which faces the spines.
proc rec::place_row {element segments x0 y0} {
    variable cells
    variable segment_gap
    variable side_runs
    set x $x0
    foreach segment $segments {
        lassign $segment kind items
        set start $x
        set rails {}
        set height 0
        set gap $segment_gap
        foreach item $items {
            lassign $item cell instance flip nets
            set width [dict get $cells $cell width]
            set cell_height [dict get $cells $cell height]
            set height [expr {max($height, $cell_height)}]
            if {$flip} {
                getcell $cell h child 0 0 parent [grid [expr {$x + $width}]] [grid $y0]
            } else {
                getcell $cell child 0 0 parent [grid $x] [grid $y0]
            }
            identify $instance
            set outside [side_pins $cell]
            if {$outside && ($flip || $x != $x0)} {
                error "$instance has side pins and must come first in its row, unflipped"
            }
            set right_pins {}
            dict for {pin shape} [dict get $cells $cell pins] {
                if {![dict exists $nets $pin]} {
                    error "$instance: pin $pin of $cell has no net"
                }
                set net [dict get $nets $pin]
                set kind [pin_kind $cell $pin]
                lassign $shape layer x1 y1 x2 y2
                if {$flip} {
                    lassign [list [expr {$x + $width - $x2}] [expr {$x + $width - $x1}]] x1 x2
                    set kind [string map {left right right left} $kind]
                } else {
                    lassign [list [expr {$x + $x1}] [expr {$x + $x2}]] x1 x2
                }
                set y1 [expr {$y0 + $y1}]
                set y2 [expr {$y0 + $y2}]
                set centre [expr {($x1 + $x2) / 2}]
                set middle [expr {($y1 + $y2) / 2}]
                switch -- $kind {
                    rail_bottom - rail_top {
                        # One contact a segment and rail is enough
                        set end [string range $kind 5 end]
                        if {[dict exists $rails $net]} {
                            continue
                        }
                        dict set rails $net 1
                        if {$outside} {
                            draw m1 [expr {$x - 1.6}] $y1 $x $y2
                            note_drop $element $end $net [expr {$x - 1.0}] $middle rail
                        } else {
                            set slot [rail_slot $cell $end]
                            set slot [expr {$flip ? $x + $width - $slot : $x + $slot}]
                            note_drop $element $end $net $slot $middle rail
                        }
                    }
                    top {
                        note_drop $element top $net $centre [expr {$y2 - 0.185}] $layer
                    }
                    bottom {
                        note_drop $element bottom $net $centre [expr {$y1 + 0.185}] $layer
                    }
                    left {
                        if {$layer ne "m3"} {
                            error "$instance: side pin $pin is not on metal3"
                        }
                        draw m3 [expr {$x1 - 1.2}] $y1 $x1 $y2
                        via via2 [expr {$x1 - 1.0}] $middle 0.28
                        lappend side_runs [list $net [expr {$x1 - 1.0}] $middle]
                    }
                    right {
                        if {$layer ne "m3"} {
                            error "$instance: side pin $pin is not on metal3"
                        }
                        lappend right_pins [list $net $x2 $y1 $y2]
                    }
                }
            }

            # Right side pins turn down just outside the cell, the lowest innermost
            set offset 0.6
            foreach pin [lsort -real -index 2 $right_pins] {
                lassign $pin net edge y1 y2
                set turn [expr {$edge + $offset}]
                draw m3 $edge $y1 [expr {$turn + 0.2}] $y2
                note_drop $element bottom $net $turn [expr {($y1 + $y2) / 2}] m3
                set offset [expr {$offset + 0.8}]
            }
            set gap [expr {max($gap, $offset + 1.0)}]
            set x [expr {$x + $width}]
        }

        # Keep the digital substrate apart from vssa
        if {$kind eq "digital"} {
            draw isosub [expr {$start - 0.5}] [expr {$y0 - 0.3}] [expr {$x + 0.5}] [expr {$y0 + $height + 0.3}]
        }
        set x [expr {$x + $gap}]
    }
    return [expr {$x - $gap}]
}

# Contact at the pin end of a drop
proc rec::drop_contact {x y kind} {
    switch -- $kind {
        rail - m1 {
            draw m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            via via1 $x $y 0.26
            via via2 $x $y 0.28
        }
        m2 {
            via via2 $x $y 0.28
        }
        m3 - track {}
        default {
            error "no drop from a pin on $kind"
        }
    }
}

# Order the lines of a band between vssa shields
proc rec::band_order {nets} {
    set order {}
    foreach net {xs_p xs_n} {
        if {$net in $nets} {
            lappend order $net
        }
    }
    foreach net [lsort -dictionary [lsort -unique $nets]] {
        if {$net ni {xs_p xs_n vssa}} {
            lappend order $net
        }
    }
    if {$order eq "" && "vssa" in $nets} {
        return vssa
    }
    return [concat vssa [shielded $order]]
}

# Channels and spines
#
# The array and the rows of cells are stacked from south to north with a
# channel between neighbours. A channel's lower band holds metal2 lines for
# the pins on the top side of the element below it, and its upper band those
# for the bottom side of the element above, so that metal3 drops from below
# and from above never meet. Nets that reach more than one band, the ports
# and the side pins get a vertical metal3 spine west of everything, which the
# lines run to. Lines and spines are shielded in groups like the tracks.

# Nets that an element brings to its top and bottom channels, and its side pins
proc rec::element_nets {kind content} {
    variable cells
    variable rows
    variable columns
    variable type
    set top {}
    set bottom {}
    set side {}
    if {$kind eq "array"} {
        lappend top vssa
        lappend bottom vssa
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $columns} {incr c} {
                lassign [unit_nets $type($r,$c) [side $r $c]] top_net bottom_net
                lappend top $top_net
                lappend bottom $bottom_net
            }
        }
    } else {
        foreach segment $content {
            foreach item [lindex $segment 1] {
                lassign $item cell instance flip nets
                dict for {pin shape} [dict get $cells $cell pins] {
                    set net [dict get $nets $pin]
                    switch -- [pin_kind $cell $pin] {
                        rail_top - top {lappend top $net}
                        rail_bottom - bottom - right {lappend bottom $net}
                        left {lappend side $net}
                    }
                }
            }
        }
    }
    return [list [band_order $top] [band_order $bottom] $side]
}

proc rec::element_height {kind content} {
    variable cells
    if {$kind eq "array"} {
        return [array_height]
    }
    set height 0
    foreach segment $content {
        foreach item [lindex $segment 1] {
            set height [expr {max($height, [dict get $cells [lindex $item 0] height])}]
        }
    }
    return $height
}

# Give each channel its bands and each spine net its x
proc rec::plan_channels {} {
    variable elements
    variable bands
    variable channel
    variable spine_x
    variable track_pitch
    variable ports
    variable x0

    set count [llength $elements]
    set side_nets {}
    for {set e 0} {$e < $count} {incr e} {
        lassign [element_nets {*}[lindex $elements $e]] top bottom side
        dict set bands $e top $top
        dict set bands $e bottom $bottom
        lappend side_nets {*}$side
    }
    for {set c 0} {$c <= $count} {incr c} {
        set lower [expr {$c > 0 ? [dict get $bands [expr {$c - 1}] top] : {}}]
        set upper [expr {$c < $count ? [dict get $bands $c bottom] : {}}]
        set channel($c) [list $lower $upper]
    }

    # Count the bands that each net reaches
    set seen {}
    for {set c 0} {$c <= $count} {incr c} {
        foreach band $channel($c) {
            foreach net [lsort -unique $band] {
                dict incr seen $net
            }
        }
    }
    foreach net $side_nets {
        dict incr seen $net 2
    }
    set spine_nets {}
    dict for {net times} $seen {
        if {$times > 1 || $net in $ports} {
            lappend spine_nets $net
        }
    }
    foreach net $ports {
        if {$net ni $spine_nets} {
            error "port $net reaches no pin"
        }
    }

    # Order the spines, shielded, with the summing nodes nearest the cells
    set order {}
    foreach net [lsort -dictionary $spine_nets] {
        if {$net ni {xs_p xs_n vssa}} {
            lappend order $net
        }
    }
    set order [concat vssa [shielded [concat $order xs_p xs_n]]]
    set spine_x {}
    set x 1.0
    foreach net $order {
        dict lappend spine_x $net [expr {$x + 0.2}]
        set x [expr {$x + $track_pitch}]
    }
    set x0 [expr {$x + 3.0}]
}

# Stack channels and elements from south to north
proc rec::stack {} {
    variable elements
    variable channel
    variable line_y
    variable element_y
    variable line_pitch
    set count [llength $elements]
    set y 0.0
    for {set c 0} {$c <= $count} {incr c} {
        lassign $channel($c) lower upper
        set y [expr {$y + 0.8}]
        set line_y($c) {}
        foreach band {lower upper} nets [list $lower $upper] {
            foreach net $nets {
                lappend line_y($c) [list $band $net $y]
                set y [expr {$y + $line_pitch}]
            }
        }
        set y [expr {$y + 0.4}]
        if {$c < $count} {
            set element_y($c) $y
            set y [expr {$y + [element_height {*}[lindex $elements $c]]}]
        }
    }
    return $y
}

# Place the array and the rows, noting every drop into a channel
proc rec::place {} {
    variable elements
    variable element_y
    variable drops
    variable side_runs
    variable tracks
    variable array_box
    variable x0
    array unset drops
    set side_runs {}
    set right $x0
    for {set e 0} {$e < [llength $elements]} {incr e} {
        lassign [lindex $elements $e] kind content
        if {$kind eq "array"} {
            draw_array $x0 $element_y($e)
            set right [expr {max($right, [lindex $array_box 2])}]
            foreach track $tracks {
                lassign $track net x
                note_drop $e top $net $x [expr {[lindex $array_box 1] - 0.5}] track
                note_drop $e bottom $net $x [expr {[lindex $array_box 3] + 0.5}] track
            }
        } else {
            set right [expr {max($right, [place_row $e $content $x0 $element_y($e)])}]
        }
    }
    return $right
}

# Draw the drops into each band and the lines that join them
proc rec::draw_channels {} {
    variable elements
    variable bands
    variable channel
    variable line_y
    variable drops
    variable spine_x
    variable ports
    variable spine_span {}
    set named {}
    set count [llength $elements]
    for {set c 0} {$c <= $count} {incr c} {
        set ends {}
        foreach band {lower upper} element [list [expr {$c - 1}] $c] end {top bottom} {
            if {$element < 0 || $element >= $count || ![info exists drops($element,$end)]} {
                continue
            }
            foreach drop $drops($element,$end) {
                lassign $drop net dx dy kind

                # Array tracks of the other end stop at the array
                if {$net ni [dict get $bands $element $end]} {
                    continue
                }
                set line [lsearch -inline -index 1 [lsearch -all -inline -index 0 $line_y($c) $band] $net]
                if {$line eq ""} {
                    error "no line for $net in channel $c"
                }
                set ly [lindex $line 2]
                drop_contact $dx $dy $kind
                set low [expr {min($dy, $ly) - 0.2}]
                set high [expr {max(max($dy, $ly) + 0.2, $low + 0.8)}]
                draw m3 [expr {$dx - 0.2}] $low [expr {$dx + 0.2}] $high
                via via2 $dx $ly 0.28
                dict lappend ends "$band $net" $dx
            }
        }

        # Run each line from its spine past its last drop. Shields run the
        # length of their band.
        foreach entry $line_y($c) {
            lassign $entry band net ly
            set xs [expr {[dict exists $ends "$band $net"] ? [dict get $ends "$band $net"] : {}}]
            if {$net eq "vssa"} {
                dict for {key positions} $ends {
                    if {[lindex $key 0] eq $band} {
                        lappend xs {*}$positions
                    }
                }
            }
            if {[llength $xs] == 0} {
                continue
            }
            if {[dict exists $spine_x $net]} {
                foreach sx [dict get $spine_x $net] {
                    lappend xs $sx
                    via via2 $sx $ly 0.28
                }
            }
            set xs [lsort -real $xs]
            draw m2 [expr {[lindex $xs 0] - 0.2}] [expr {$ly - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$ly + 0.2}]
            dict lappend spine_span $net $ly

            # Name each inner net once, so that the extraction keeps the schematic's
            # names (xs_p, cwt_p and so on) that benches probe
            if {$net ne "vssa" && $net ni $ports && ![dict exists $named $net]} {
                set lx [lindex $xs 0]
                box values [grid [expr {$lx - 0.2}]] [grid [expr {$ly - 0.2}]] [grid [expr {$lx + 0.2}]] [grid [expr {$ly + 0.2}]]
                label $net c m2
                dict set named $net 1
            }
        }
    }
}

# Draw the side pin runs and the spines, and label the ports on the spines
proc rec::draw_spines {} {
    variable spine_x
    variable spine_span
    variable side_runs
    variable ports

    # Run side pins straight west on metal2
    foreach run $side_runs {
        lassign $run net rx ry
        set sx [lindex [dict get $spine_x $net] end]
        draw m2 [expr {$sx - 0.2}] [expr {$ry - 0.2}] [expr {$rx + 0.2}] [expr {$ry + 0.2}]
        via via2 $sx $ry 0.28
        dict lappend spine_span $net $ry
    }

    dict for {net xs} $spine_x {
        if {![dict exists $spine_span $net]} {
            error "spine $net meets no line"
        }
        set ys [lsort -real [dict get $spine_span $net]]
        set low [expr {[lindex $ys 0] - 0.2}]
        set high [expr {max([lindex $ys end] + 0.2, $low + 1.0)}]
        foreach sx $xs {
            draw m3 [expr {$sx - 0.2}] $low [expr {$sx + 0.2}] $high
        }
    }

    # Label each port at the south end of its spine
    set index 1
    foreach net $ports {
        set sx [lindex [dict get $spine_x $net] 0]
        set ly [lindex [lsort -real [dict get $spine_span $net]] 0]
        box values [grid [expr {$sx - 0.2}]] [grid [expr {$ly - 0.2}]] [grid [expr {$sx + 0.2}]] [grid [expr {$ly + 0.2}]]
        label $net c m3
        port make $index
        incr index
    }
}

proc rec::main {} {
    variable cells
    variable elements

    # Draw the transistor cells and read their ports
    foreach cell {sw_l sw_m swdrv ota} {
        if {[info procs ::$cell] eq ""} {
            error "layout/cells.tcl has no procedure for $cell"
        }
        ::$cell build/layout
        dict set cells $cell [read_cell $cell]
    }
    draw_unit
    pattern

    # Group the switch roles by bank, in rows no wider than the array
    set north {}
    set south {}
    foreach {name bank drivers en ph cell count cp xp cn xn} [roles] {
        lappend $bank [role_segments $name $drivers $en $ph $cell $count $cp $xp $cn $xn]
    }
    lappend north [trim_segments]
    set width [array_width]

    # List the elements from south to north
    set elements {}
    foreach row [lreverse [pack_rows $south $width]] {
        lappend elements [list row $row]
    }
    lappend elements [list array {}]
    lappend elements [list row [concat [amplifier_segments] [control_segments]]]
    foreach row [pack_rows $north $width] {
        lappend elements [list row $row]
    }

    load recursion -silent
    plan_channels
    set height [stack]
    set right [place]
    draw_channels
    draw_spines

    puts [format "recursion: cell of %.2f um x %.2f um" [expr {$right + 1.0}] $height]
    cellname filepath recursion build/layout
    save
}

if {[catch {
    source layout/cells.tcl
    source tcl/units.tcl
    file mkdir build/layout
    rec::main
    load recursion
    gds write build/layout/recursion.gds
} message]} {
    puts "recursion: $message"
    puts $::errorInfo
    exit 1
}
puts "recursion: wrote build/layout/recursion.gds"
exit 0
