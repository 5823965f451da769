# Phase generator SPICE netlist

set usage "usage: tclsh flow/phases_spice.tcl SYNTHESIS.v CELLS.spice OUTPUT.spice"
if {[llength $argv] != 3} {
    puts stderr $usage
    exit 2
}
lassign $argv netlist_path cells_path output_path

source [file join [file dirname [file dirname [file normalize [info script]]]] layout fingers.tcl]

proc stop {message} {
    puts stderr "phases_spice: $message"
    exit 1
}

proc read_file {path} {
    if {![file isfile $path] || ![file readable $path]} {
        stop "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Turn a Verilog net into a SPICE node: ports keep their names with the bit index
# appended, inner nets get a prefix
proc node {net ports} {
    set net [string trim [string trimleft [string trim $net] \\]]
    if {[regexp {^(\w+)\[(\d+)\]$} $net -> name bit] && $name in $ports} {
        return $name$bit
    }
    if {$net in $ports} {
        return $net
    }
    if {![regexp {^[\w.\[\]$]+$} $net]} {
        stop "unexpected net '$net' in seq_phases"
    }
    return n_[regsub -all {[^\w]} $net _]
}

# Find the phase generator in the synthesised netlist
set text [read_file $netlist_path]
set start [string first "\nmodule seq_phases(" $text]
set end [string first "\nendmodule" $text [expr {$start + 1}]]
if {$start < 0 || $end < 0} {
    stop "no module seq_phases in $netlist_path"
}
regexp {\((.*?)\);(.*)$} [string range $text $start $end] -> port_text body
set ports [lmap port [split $port_text ,] {string trim $port}]

# Join the nets of each assign, keeping the port's name
set aliases {}
set widths {}
foreach {whole high name} [regexp -all -inline {(?:input|output)\s+\[(\d+):0\]\s+(\w+);} $body] {
    dict set widths $name [expr {$high + 1}]
}
proc bits {side} {
    global widths
    set side [string trim $side]
    if {[regexp {^\{(.*)\}$} $side -> inner]} {
        return [lmap part [split $inner ,] {string trim $part}]
    }
    if {[dict exists $widths $side]} {
        set names {}
        for {set bit [expr {[dict get $widths $side] - 1}]} {$bit >= 0} {incr bit -1} {
            lappend names "$side\[$bit\]"
        }
        return $names
    }
    return [list $side]
}
foreach {whole left right} [regexp -all -inline {\massign\s+([^=;]+?)\s*=\s*([^=;]+?)\s*;} $body] {
    set targets [bits $left]
    set sources [bits $right]
    if {[llength $targets] != [llength $sources]} {
        stop "assign of unequal widths in seq_phases: $whole"
    }
    foreach target $targets source $sources {
        dict set aliases [node $source $ports] [node $target $ports]
    }
}
proc joined {node} {
    global aliases
    while {[dict exists $aliases $node]} {
        set node [dict get $aliases $node]
    }
    return $node
}
set pins {trk_request2 trk_request1 trk_request0 pa_request pb_request trk_e2 trk_e1 trk_e0
    trk_l2 trk_l1 trk_l0 pa_e pa_l pb_e pb_l vddd vssd}

# Read the kit's cell subcircuits
set cells_text [read_file $cells_path]
set kit {}
foreach {whole name pin_text} [regexp -all -inline -line {^\.subckt (sky130_fd_sc_hd__\w+) (.*)$} $cells_text] {
    dict set kit $name [string trim $pin_text]
}
if {[dict size $kit] == 0} {
    stop "no sky130_fd_sc_hd subcircuit in $cells_path"
}

# Map each cell instance, with the supplies and wells on vddd and vssd
set lines {}
set used {}
set count 0
foreach {whole cell instance connections} [regexp -all -inline {(sky130_fd_sc_hd__\w+)\s+(\\\S+\s|\S+)\s*\(([^;]*)\);} $body] {
    if {![dict exists $kit $cell]} {
        stop "cell $cell of seq_phases is not in $cells_path"
    }
    set wires {}
    foreach {pair pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $connections] {
        dict set wires $pin [joined [node $net $ports]]
    }
    set nodes {}
    foreach pin [dict get $kit $cell] {
        switch -- $pin {
            VPWR - VPB { lappend nodes vddd }
            VGND - VNB { lappend nodes vssd }
            default {
                if {![dict exists $wires $pin]} {
                    stop "pin $pin of $instance ($cell) is not connected"
                }
                lappend nodes [dict get $wires $pin]
            }
        }
    }
    lappend lines "x[regsub -all {[^\w]} [string trim [string trimleft $instance \\]] _] [join $nodes] $cell"
    dict set used $cell 1
    incr count
}
if {$count == 0} {
    stop "seq_phases in $netlist_path has no cells"
}

# Copy the used cells from the kit, with their parallel fingers merged. Each kit MOSFET
# instance carries its own copy of the binned models, and the buf_16 line drivers alone
# hold 12 times 44 of them, so the whole-filter runs simulate the merged devices.
set subcircuits {}
set fingers_before 0
set fingers_after 0
foreach cell [lsort [dict keys $used]] {
    set start [string first "\n.subckt $cell " $cells_text]
    set end [string first "\n.ends" $cells_text $start]
    if {$end < 0} {
        stop "no end of subcircuit $cell in $cells_path"
    }
    if {[catch {fingers::merge [string range $cells_text [expr {$start + 1}] [expr {$end + 5}]]} merged]} {
        stop "cannot merge the fingers of $cell: $merged"
    }
    lassign $merged text before after
    lappend subcircuits $text
    incr fingers_before $before
    incr fingers_after $after
}

set output [list \
    "* Phase generator of the sequencer" \
    "* Generated by flow/phases_spice.tcl from the seq_phases module of $netlist_path" \
    "* and the cells of $cells_path, do not edit" \
    "" \
    ".subckt seq_phases [join $pins]" \
    {*}$lines \
    ".ends seq_phases" \
    "" \
    {*}$subcircuits]
file mkdir [file dirname $output_path]
set channel [open $output_path w]
puts $channel [join $output \n]
close $channel
puts "phases_spice: wrote $count cells of [dict size $used] kinds to $output_path, their $fingers_before MOSFET fingers merged into $fingers_after devices"
