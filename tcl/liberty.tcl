# Liberty delay reader

namespace eval liberty {
    variable cache
    array set cache {}

    # Delay cell and the point at which its tables are read
    variable cell sky130_fd_sc_hd__dlygate4sd3_1
    variable input_pin A
    variable output_pin X
    variable slew_ns 0.05
    variable load_pf 0.005

    variable corners {
        tt sky130_fd_sc_hd__tt_025C_1v80.lib
        ss sky130_fd_sc_hd__ss_n40C_1v60.lib
        ff sky130_fd_sc_hd__ff_100C_1v95.lib
    }
}

proc liberty::library_dir {} {
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set root $::env(PDK_ROOT)
    }
    return [file join $root sky130A libs.ref sky130_fd_sc_hd lib]
}

# Read a library once per path
proc liberty::load {path} {
    variable cache
    if {[info exists cache($path)]} {
        return $cache($path)
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read Liberty file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -indices {^\s*library\s*\(\s*"?[^)"]*"?\s*\)\s*\{} $text header]} {
        error "$path does not start with a library group"
    }
    set body [body_at $text [lindex $header 1] $path]

    set library [dict create text $body path $path]
    dict set library time_ps [time_scale $body $path]
    dict set library cap_pf [cap_scale $body $path]
    set cache($path) $library
    return $library
}

# Return the text between the brace at open and its partner
proc liberty::body_at {text open where} {
    if {[string index $text $open] ne "\{"} {
        error "garbled Liberty group in $where"
    }
    set depth 0
    set position $open
    set length [string length $text]
    while {$position < $length} {
        set next_open [string first "\{" $text [expr {$position + 1}]]
        set next_close [string first "\}" $text [expr {$position + 1}]]
        if {$next_close < 0} {
            error "unbalanced braces in Liberty group in $where"
        }
        if {$next_open >= 0 && $next_open < $next_close} {
            incr depth
            set position $next_open
        } elseif {$depth > 0} {
            incr depth -1
            set position $next_close
        } else {
            return [string range $text [expr {$open + 1}] [expr {$next_close - 1}]]
        }
    }
    error "unbalanced braces in Liberty group in $where"
}

# Find the body of a named group, such as cell ("name") { ... }
proc liberty::group {text kind name where} {
    set pattern [format {\m%s\s*\(\s*"?%s"?\s*\)\s*\{} $kind [regsub -all {\W} $name {\\&}]]
    if {![regexp -indices $pattern $text match]} {
        error "no $kind $name in $where"
    }
    return [body_at $text [lindex $match 1] "$kind $name of $where"]
}

# List the bodies of every group of one kind at the top level of text
proc liberty::groups {text kind where} {
    set bodies {}
    set start 0
    set pattern [format {\m%s\s*\([^)]*\)\s*\{} $kind]
    while {[regexp -indices -start $start $pattern $text match]} {
        set open [lindex $match 1]
        set body [body_at $text $open "$kind of $where"]
        lappend bodies $body
        set start [expr {$open + [string length $body] + 2}]
    }
    return $bodies
}

proc liberty::attribute {text name} {
    if {[regexp [format {(?:^|[\s;])%s\s*:\s*"?([^";]*)"?\s*;} $name] $text -> value]} {
        return [string trim $value]
    }
    return ""
}

# Convert the library time unit to ps
proc liberty::time_scale {text where} {
    set unit [attribute $text time_unit]
    if {![regexp {^([0-9.]+)\s*(ps|ns|us)$} $unit -> number suffix]} {
        error "unknown time_unit '$unit' in $where"
    }
    return [expr {$number * [dict get {ps 1.0 ns 1e3 us 1e6} $suffix]}]
}

# Convert the library capacitance unit to pF
proc liberty::cap_scale {text where} {
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(ff|pf)"?\s*\)} \
            [string tolower $text] -> number suffix]} {
        error "no capacitive_load_unit in $where"
    }
    return [expr {$number * [dict get {ff 1e-3 pf 1.0} $suffix]}]
}

# Parse a quoted, comma-separated number list
proc liberty::numbers {text where} {
    set clean [string map {\" " " \\ " " , " "} $text]
    set values {}
    foreach word $clean {
        if {![string is double -strict $word]} {
            error "garbled number '$word' in $where"
        }
        lappend values [expr {double($word)}]
    }
    if {[llength $values] == 0} {
        error "empty number list in $where"
    }
    return $values
}

proc liberty::index {table template name where} {
    foreach source [list $table $template] {
        if {[regexp [format {%s\s*\(([^)]*)\)} $name] $source -> list]} {
            set values [numbers $list "$name of $where"]
            set previous ""
            foreach value $values {
                if {$previous ne "" && $value <= $previous} {
                    error "$name of $where does not increase"
                }
                set previous $value
            }
            return $values
        }
    }
    error "no $name for $where"
}

# Read one delay table as a dict of slew, load and values
proc liberty::table {library cell pin related kind} {
    set where "[dict get $library path] cell $cell"
    set cell_body [group [dict get $library text] cell $cell [dict get $library path]]
    set pin_body [group $cell_body pin $pin $where]

    set timing ""
    foreach candidate [groups $pin_body timing "pin $pin of $where"] {
        if {[attribute $candidate related_pin] eq $related} {
            set timing $candidate
            break
        }
    }
    if {$timing eq ""} {
        error "no timing arc from $related to $pin in $where"
    }

    set pattern [format {(?:^|[\s;])%s\s*\(\s*"?([^)"]*)"?\s*\)\s*\{} $kind]
    if {![regexp -indices $pattern $timing match name_range]} {
        error "no $kind table from $related to $pin in $where"
    }
    set template_name [string range $timing {*}$name_range]
    set table_body [body_at $timing [lindex $match 1] "$kind of $where"]
    set template [group [dict get $library text] lu_table_template $template_name [dict get $library path]]

    # Map the template variables onto slew and load
    set axes {}
    foreach variable {variable_1 variable_2} index {index_1 index_2} {
        switch -- [attribute $template $variable] {
            input_net_transition { dict set axes slew $index }
            total_output_net_capacitance { dict set axes load $index }
            default { error "template $template_name of $where has an unknown $variable" }
        }
    }
    if {![dict exists $axes slew] || ![dict exists $axes load]} {
        error "template $template_name of $where is not a slew and load table"
    }

    set first [index $table_body $template index_1 "$kind of $where"]
    set second [index $table_body $template index_2 "$kind of $where"]
    if {![regexp {values\s*\(([^)]*)\)} $table_body -> values_text]} {
        error "no values in $kind of $where"
    }
    set flat [numbers $values_text "values of $kind of $where"]
    if {[llength $flat] != [llength $first] * [llength $second]} {
        error "values of $kind of $where do not fill a [llength $first] by [llength $second] table"
    }
    set rows {}
    for {set row 0} {$row < [llength $first]} {incr row} {
        set start [expr {$row * [llength $second]}]
        lappend rows [lrange $flat $start [expr {$start + [llength $second] - 1}]]
    }

    # Store rows by slew and columns by load
    if {[dict get $axes slew] eq "index_1"} {
        return [dict create slew $first load $second values $rows]
    }
    set columns {}
    for {set column 0} {$column < [llength $second]} {incr column} {
        set line {}
        foreach row $rows {
            lappend line [lindex $row $column]
        }
        lappend columns $line
    }
    return [dict create slew $second load $first values $columns]
}

# Find the segment that holds value and its weight
proc liberty::segment {axis value what} {
    set last [expr {[llength $axis] - 1}]
    if {$last < 1} {
        if {$value == [lindex $axis 0]} {
            return {0 0 0.0}
        }
        error "$what $value is off a one-point table"
    }
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        error "$what $value is outside the table range [lindex $axis 0] to [lindex $axis end]"
    }
    for {set low 0} {$low < $last - 1 && $value > [lindex $axis [expr {$low + 1}]]} {incr low} {}
    set high [expr {$low + 1}]
    set weight [expr {($value - [lindex $axis $low]) / ([lindex $axis $high] - [lindex $axis $low])}]
    return [list $low $high $weight]
}

# Interpolate a table bilinearly at slew and load in library units
proc liberty::lookup {table slew load} {
    lassign [segment [dict get $table slew] $slew slew] row_low row_high row_weight
    lassign [segment [dict get $table load] $load load] column_low column_high column_weight
    set values [dict get $table values]
    set low [expr {
        (1.0 - $column_weight) * [lindex $values $row_low $column_low] +
        $column_weight * [lindex $values $row_low $column_high]}]
    set high [expr {
        (1.0 - $column_weight) * [lindex $values $row_high $column_low] +
        $column_weight * [lindex $values $row_high $column_high]}]
    return [expr {(1.0 - $row_weight) * $low + $row_weight * $high}]
}

# Return rise and fall delays in ps at a slew in ns and a load in pF
proc liberty::delay {path cell pin related slew_ns load_pf} {
    set library [load $path]
    set time_ps [dict get $library time_ps]
    set slew [expr {$slew_ns * 1e3 / $time_ps}]
    set load [expr {$load_pf / [dict get $library cap_pf]}]
    set result {}
    foreach {name kind} {rise_ps cell_rise fall_ps cell_fall} {
        set table [table $library $cell $pin $related $kind]
        dict set result $name [expr {[lookup $table $slew $load] * $time_ps}]
    }
    return $result
}

# Write the simulation include with one rise and fall delay per corner
proc liberty::write_delays {output} {
    variable cell
    variable input_pin
    variable output_pin
    variable slew_ns
    variable load_pf
    variable corners

    set lines [list \
        "// Generated by tcl/liberty.tcl from the sky130_fd_sc_hd Liberty files, do not edit" \
        "// $cell $input_pin to $output_pin at $slew_ns ns input slew and $load_pf pF load"]
    foreach {corner file} $corners {
        set path [file join [library_dir] $file]
        set delays [delay $path $cell $output_pin $input_pin $slew_ns $load_pf]
        set rise [expr {round([dict get $delays rise_ps])}]
        set fall [expr {round([dict get $delays fall_ps])}]
        puts "liberty: $corner $file rise $rise ps fall $fall ps"
        set upper [string toupper $corner]
        lappend lines "localparam int DLY_${upper}_RISE_PS = $rise;"
        lappend lines "localparam int DLY_${upper}_FALL_PS = $fall;"
    }

    file mkdir [file dirname $output]
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
    puts "liberty: wrote $output"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh tcl/liberty.tcl OUTPUT.svh"
        exit 2
    }
    if {[catch {liberty::write_delays [lindex $::argv 0]} message]} {
        puts stderr "liberty: $message"
        exit 1
    }
}
