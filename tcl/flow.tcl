# Flow report reader

package require Tcl 8.6
namespace eval flow {}

proc flow::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read flow report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$what is not a number: $value"
    }
    return [expr {double($value)}]
}

# Read the corner report that flow/report.tcl writes. Return a dict by corner of
# setup and hold slack in ns (worst over the path groups) and total power in W.
proc flow::corners {path} {
    set corners {}
    set corner ""
    set section ""
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^corner (\S+)$} $line -> corner]} {
            if {[dict exists $corners $corner]} {
                error "corner $corner appears twice in $path"
            }
            dict set corners $corner {}
            set section ""
            continue
        }
        if {$line in {setup hold power}} {
            if {$corner eq ""} {
                error "section $line before any corner in $path"
            }
            set section $line
            continue
        }

        # Skip table headings and rules
        if {[regexp {^(Group\s|-+$|[0-9.]+%(\s+[0-9.]+%)*$)|\(Watts\)$} $line]} continue

        switch -- $section {
            setup - hold {
                if {![regexp {^(\S+)\s+(\S+)$} $line -> group value]} {
                    error "unreadable $section line in $path: $line"
                }
                set slack [number $value "$section slack of $group at $corner"]
                if {![dict exists $corners $corner $section] || $slack < [dict get $corners $corner $section]} {
                    dict set corners $corner $section $slack
                }
            }
            power {
                if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> internal switching leakage total]} {
                    dict set corners $corner power_w [number $total "total power at $corner"]
                } elseif {![regexp {^(Sequential|Combinational|Clock|Macro|Pad)\s} $line]} {
                    error "unreadable power line in $path: $line"
                }
            }
            default {
                error "unreadable line in $path: $line"
            }
        }
    }

    if {[dict size $corners] == 0} {
        error "no corner in $path"
    }
    dict for {name figures} $corners {
        foreach key {setup hold power_w} {
            if {![dict exists $figures $key]} {
                error "no $key figure for corner $name in $path"
            }
        }
    }
    return $corners
}

# Return the worst setup and hold slack in ns and the largest power in mW over the
# listed corners
proc flow::worst {path names} {
    set corners [corners $path]
    set setup ""
    set hold ""
    set power ""
    foreach name $names {
        if {![dict exists $corners $name]} {
            error "no corner $name in $path"
        }
        set figures [dict get $corners $name]
        if {$setup eq "" || [dict get $figures setup] < $setup} {
            set setup [dict get $figures setup]
        }
        if {$hold eq "" || [dict get $figures hold] < $hold} {
            set hold [dict get $figures hold]
        }
        if {$power eq "" || [dict get $figures power_w] > $power} {
            set power [dict get $figures power_w]
        }
    }
    return [dict create setup_slack_ns $setup hold_slack_ns $hold power_mw [expr {$power * 1e3}]]
}

# Return the detailed router's final violation count from its metrics file
proc flow::route_violations {path} {
    set text [read_text $path]
    set matches [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $text]
    if {[llength $matches] != 2} {
        error "no single final violation count in $path"
    }
    set count [lindex $matches 1]
    if {![string is integer -strict $count] || $count < 0} {
        error "violation count in $path is not a count: $count"
    }
    return $count
}
