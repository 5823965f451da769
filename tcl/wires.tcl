# Wire loads from an extraction

package require Tcl 8.6
namespace eval wires {}

# Read the capacitors of a C-only extraction into a dict of net, other net and fF
proc wires::couplings {text} {
    set scales {a 1e-3 f 1.0 p 1e3 n 1e6 {} 1e15}
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set caps {}
    set count 0
    foreach line [split $text \n] {
        if {![regexp {^[Cc]} $line]} {
            continue
        }
        if {![regexp "^\[Cc\]\\S*\\s+(\\S+)\\s+(\\S+)\\s+($number)(\[afpn\]?)\\s*(\\$.*)?$" $line -> one other value unit]} {
            error "unreadable capacitor: $line"
        }
        if {$one eq $other} {
            continue
        }
        set femto [expr {$value * [dict get $scales $unit]}]
        foreach {from to} [list $one $other $other $one] {
            if {[dict exists $caps $from $to]} {
                dict set caps $from $to [expr {[dict get $caps $from $to] + $femto}]
            } else {
                dict set caps $from $to $femto
            }
        }
        incr count
    }
    if {$count == 0} {
        error "no capacitor in the extraction"
    }
    return $caps
}

# Return a net's capacitance in fF, in all and to the ground net, leaving out the nets in skip
proc wires::load {caps net ground {skip {}}} {
    if {![dict exists $caps $net]} {
        error "net $net is not in the extraction"
    }
    set total 0.0
    set to_ground 0.0
    dict for {other value} [dict get $caps $net] {
        if {$other in $skip} {
            continue
        }
        set total [expr {$total + $value}]
        if {$other eq $ground} {
            set to_ground [expr {$to_ground + $value}]
        }
    }
    return [list $total $to_ground]
}

# Return the coupling between two nets in fF
proc wires::between {caps net other} {
    if {![dict exists $caps $net]} {
        error "net $net is not in the extraction"
    }
    if {[dict exists $caps $net $other]} {
        return [dict get $caps $net $other]
    }
    return 0.0
}

# Read the pins of the first .subckt line of a netlist
proc wires::subckt_pins {text} {
    set text [string map [list "\n+" " "] $text]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            return [list $name [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $pins] *=*]]
        }
    }
    error "no .subckt line"
}

# Return a dict of pin and its load {total ground} in fF, from the extraction of a cell alone
proc wires::pin_loads {text grounds} {
    lassign [subckt_pins $text] name pins
    set caps [couplings $text]
    set loads {}
    foreach pin $pins {
        if {![dict exists $caps $pin]} {
            error "pin $pin of $name has no capacitance"
        }
        set total 0.0
        set to_ground 0.0
        dict for {other value} [dict get $caps $pin] {
            set total [expr {$total + $value}]
            if {$other in $grounds} {
                set to_ground [expr {$to_ground + $value}]
            }
        }
        dict set loads $pin [list $total $to_ground]
    }
    return $loads
}

# Count the pins of the given cells on each net of a netlist. Cells is a dict of
# cell name and pin list, and the result a dict of net, cell.pin and count.
proc wires::instances {text cells} {
    set text [string map [list "\n+" " "] $text]
    set found {}
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        set words [lsearch -all -inline -not -glob [lrange [regexp -all -inline {\S+} $line] 1 end] *=*]
        set cell [lindex $words end]
        if {![dict exists $cells $cell]} {
            continue
        }
        set nets [lrange $words 0 end-1]
        set pins [dict get $cells $cell]
        if {[llength $nets] != [llength $pins]} {
            error "[lindex [regexp -all -inline {\S+} $line] 0] has [llength $nets] nets for the [llength $pins] pins of $cell"
        }
        foreach net $nets pin $pins {
            dict update found $net counts {
                dict incr counts $cell.$pin
            }
        }
        incr count
    }
    if {$count == 0} {
        error "no instance of [join [dict keys $cells] {, }]"
    }
    return $found
}

# Sum the pin loads {total ground} of a net's pins. Loads is a dict of cell and its pin loads.
proc wires::pin_sum {counts loads} {
    set total 0.0
    set to_ground 0.0
    dict for {key count} $counts {
        lassign [split $key .] cell pin
        if {![dict exists $loads $cell $pin]} {
            error "no load for pin $pin of $cell"
        }
        lassign [dict get $loads $cell $pin] pin_total pin_ground
        set total [expr {$total + $count * $pin_total}]
        set to_ground [expr {$to_ground + $count * $pin_ground}]
    }
    return [list $total $to_ground]
}

# Read the routing of each net, as written by layout/wires.rb
proc wires::lengths {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "unreadable routing line: $line"
        }
        lassign $fields net track strap channel top bottom
        foreach value [list $track $strap $channel] {
            if {![string is double -strict $value] || $value < 0} {
                error "unreadable routing line: $line"
            }
        }
        foreach value [list $top $bottom] {
            if {![string is integer -strict $value] || $value < 0} {
                error "unreadable routing line: $line"
            }
        }
        dict set result $net [dict create track $track strap $strap channel $channel top $top bottom $bottom]
    }
    if {[dict size $result] == 0} {
        error "no routing in the list"
    }
    return $result
}

# Least squares of y = a u + b l over rows of {u l y}, returned as {a b}
proc wires::fit {rows} {
    if {[llength $rows] < 2} {
        error "a fit of two coefficients needs two rows or more"
    }
    set uu 0.0
    set ul 0.0
    set ll 0.0
    set uy 0.0
    set ly 0.0
    foreach row $rows {
        lassign $row u l y
        set uu [expr {$uu + $u * $u}]
        set ul [expr {$ul + $u * $l}]
        set ll [expr {$ll + $l * $l}]
        set uy [expr {$uy + $u * $y}]
        set ly [expr {$ly + $l * $y}]
    }
    set determinant [expr {$uu * $ll - $ul * $ul}]
    if {abs($determinant) <= 1e-12 * $uu * $ll} {
        error "the rows do not separate the two coefficients"
    }
    return [list [expr {($uy * $ll - $ly * $ul) / $determinant}] [expr {($ly * $uu - $uy * $ul) / $determinant}]]
}

# Return the capacitance per um {total ground} of what is left of a net after its
# plates and pins. Parts is the {total ground} of those plates and pins in fF.
proc wires::per_um {caps net ground length parts {skip {}}} {
    if {![string is double -strict $length] || $length <= 0} {
        error "net $net has no wiring length"
    }
    lassign [load $caps $net $ground $skip] total to_ground
    lassign $parts part_total part_ground
    set wire [expr {$total - $part_total}]
    set wire_ground [expr {$to_ground - $part_ground}]
    if {$wire <= 0} {
        error "net $net has nothing left for its wiring"
    }
    return [list [expr {$wire / $length}] [expr {max(0.0, $wire_ground) / $length}]]
}
