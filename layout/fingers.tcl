# Finger merge of an extracted netlist
#
# Magic writes every finger of a multi-finger MOSFET as its own instance, and
# each kit MOSFET instance carries its own copy of the binned models. The
# drawn recursion section held 4,526 instances, and a 200 ns stretch of the
# settling deck took 501 s and 2.9 GB on it (42 s on the schematic), so a
# whole settling run did not finish in 30 minutes. Merged, it holds 390
# devices and the same stretch takes 8.7 s and 0.34 GB, with the same
# differential output to 0.01 mV. Fingers with the same model, length,
# width and nets become one instance with nf fingers, the width summed and
# the junction areas and perimeters summed on each net, as the schematic's
# devices are written. Capacitors and every other line pass unchanged.

namespace eval fingers {}

# Read a SPICE number with an optional scale suffix
proc fingers::number {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> value suffix]} {
        error "unreadable number $text"
    }
    set scale [dict get {{} 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} \
        [string tolower $suffix]]
    return [expr {$value * $scale}]
}

# Merge the fingers in a netlist's text, optionally renaming one subcircuit
proc fingers::merge {text {from ""} {to ""}} {
    # Join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set devices {}
    set order {}
    set count 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || ![regexp {__[np]fet} [lindex $words 5]]} {
            if {$from ne "" && [string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $from} {
                set line [join [lreplace $words 1 1 $to]]
            }
            lappend order [list line $line]
            continue
        }
        lassign $words name drain gate source bulk model
        set values {ad 0 pd 0 as 0 ps 0}
        foreach pair [lrange $words 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $pair -> key value] || [string tolower $key] ni {ad pd as ps w l}} {
                error "$name: unexpected parameter $pair"
            }
            dict set values [string tolower $key] [number $value]
        }
        if {![dict exists $values w] || ![dict exists $values l]} {
            error "$name has no w or l"
        }

        # A MOSFET is symmetric, so order its two diffusion nets
        lassign [lsort [list $drain $source]] first second
        set key [list $model $gate $bulk $first $second [dict get $values w] [dict get $values l]]
        if {![dict exists $devices $key]} {
            dict set devices $key [dict create name $name fingers 0 areas {}]
            lappend order [list device $key]
        }
        dict with devices $key {
            incr fingers
            foreach net [list $drain $source] area {ad as} perimeter {pd ps} {
                dict update areas $net sums {
                    if {![info exists sums]} {
                        set sums {0 0}
                    }
                    lassign $sums a p
                    set sums [list [expr {$a + [dict get $values $area]}] [expr {$p + [dict get $values $perimeter]}]]
                }
            }
        }
        incr count
    }

    # Write the merged devices where their first finger stood
    set result {}
    foreach entry $order {
        lassign $entry kind content
        if {$kind eq "line"} {
            lappend result $content
            continue
        }
        lassign $content model gate bulk first second width length
        set device [dict get $devices $content]
        set fingers [dict get $device fingers]
        set areas [dict get $device areas]
        if {$first eq $second} {
            lassign [dict get $areas $first] a p
            set drain [list [expr {$a / 2}] [expr {$p / 2}]]
            set source $drain
        } else {
            set drain [dict get $areas $first]
            set source [dict get $areas $second]
        }
        lappend result [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g nf=%d" \
            [dict get $device name] $first $gate $second $bulk $model {*}$drain {*}$source \
            [expr {$width * $fingers}] $length $fingers]
    }
    return [list [join $result \n] $count [dict size $devices]]
}
