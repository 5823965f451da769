# Datasheet generator tests

package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl datasheet.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc rows {} {
    datasheet::summarise [datasheet::read_limits [case datasheet.toml]] [datasheet::read_values [case datasheet_values.csv]]
}

proc row {name} {
    foreach row [rows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

proc figures {row} {
    if {![dict get $row measured]} {
        return "not measured"
    }
    return [list [dict get $row where] [dict get $row value] [dict get $row least] [dict get $row greatest] [dict get $row places]]
}

# Copy a page into the temporary folder and write a block into it twice
proc page_after {name block} {
    set path [file join [temporaryDirectory] $name]
    file copy -force [case $name] $path
    try {
        datasheet::replace_block $path $block
        datasheet::replace_block $path $block
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } finally {
        file delete $path
    }
    return $text
}

# Known answers
test datasheet-limits {the included rows come first, each with its limits} -body {
    lmap spec [datasheet::read_limits [case datasheet.toml]] {
        list [dict get $spec name] [datasheet::limit_text $spec]
    }
} -result {{gain {-1 to 1 dB}} {settling {at most 45 ns}} {thd_stretch {at most -60 dB (stretch, gates nothing)}} {margin {at least 60 deg}} {offset {-10 to 10 mV}}}

test datasheet-about-comment {a hash inside a quoted string is text} -body {
    dict get [lindex [datasheet::read_limits [case datasheet.toml]] 3] about
} -result {phase margin of the recursion loop, with a # inside the text}

test datasheet-values {every line is read, an empty value kept} -body {
    set values [datasheet::read_values [case datasheet_values.csv]]
    list [llength $values] [dict get [lindex $values 3] where] [dict get [lindex $values 3] value] [dict get [lindex $values 8] value]
} -result {10 {tt temp=-40} 26.578 {}}

test datasheet-window-row {a window row's worst is the value farthest from its centre} -body {
    figures [row gain]
} -result {ss_cold -0.3 -0.3 0.2 3}

test datasheet-max-row {a max row's worst is its largest value} -body {
    figures [row settling]
} -result {{tt temp=85} 33.3 26.578 33.3 2}

test datasheet-min-row {a min row's worst is its smallest value} -body {
    figures [row margin]
} -result {{tt temp=85} 70.1 70.1 84.5 2}

test datasheet-empty-value {an empty value is counted as a place not measured} -body {
    set row [row offset]
    list [figures $row] [datasheet::range_text $row]
} -result {{{tt sample 3} 2.7 -1.9 2.7 2} {-1.9 to 2.7 mV (2 places), 1 not measured}}

test datasheet-not-measured {a row with no line is kept and says not measured} -body {
    set row [row thd_stretch]
    list [figures $row] [datasheet::worst_text $row]
} -result {{not measured} {not measured}}

test datasheet-views {each row takes its view from its bench} -body {
    lmap row [rows] {dict get $row view}
} -result {extracted extracted model extracted extracted}

test datasheet-agreement-view {the agreement row is the model against transistors} -body {
    datasheet::view {name model_agreement figure filter.agree_db max 0.2}
} -result {model against transistors}

test datasheet-netlist-column {the view comes from the bench, not from the netlist column} -body {
    set values [datasheet::read_values [case datasheet_values.csv]]
    set values [lmap line $values {dict set line netlist schematic}]
    dict get [lindex [datasheet::summarise [datasheet::read_limits [case datasheet.toml]] $values] 0] view
} -result extracted

# Worst of unequal values in both orders
test datasheet-worst-max {the largest wins in either order} -body {
    set spec {name a max 45.0}
    list [datasheet::worst $spec {p 30 q 40}] [datasheet::worst $spec {q 40 p 30}]
} -result {{q 40} {q 40}}

test datasheet-worst-min {the smallest wins in either order} -body {
    set spec {name a min 60.0}
    list [datasheet::worst $spec {p 70 q 80}] [datasheet::worst $spec {q 80 p 70}]
} -result {{p 70} {p 70}}

test datasheet-worst-window {the farthest from the centre wins in either order, on either side} -body {
    set spec {name a min -1.0 max 3.0}
    list [datasheet::worst $spec {p 2.5 q -0.8}] [datasheet::worst $spec {q -0.8 p 2.5}] \
        [datasheet::worst $spec {p 2.7 r 0.5 s -0.6}] [datasheet::worst $spec {s -0.6 p 2.7}]
} -result {{q -0.8} {q -0.8} {p 2.7} {p 2.7}}

test datasheet-worst-negative-max {a max row with negative values still takes the largest} -body {
    datasheet::worst {name a max -30.0} {p -38.8 q -38.3 r -38.9}
} -result {q -38.3}

test datasheet-worst-tie {of equal values the first is kept, in either order} -body {
    set spec {name a max 45.0}
    list [datasheet::worst $spec {p 40 q 40}] [datasheet::worst $spec {q 40 p 40}] \
        [datasheet::worst {name a min 60.0} {q 70 p 70}]
} -result {{p 40} {q 40} {q 70}}

test datasheet-worst-window-tie {values equally far out on both sides of a window keep the first} -body {
    set spec {name a min -1.0 max 3.0}
    list [datasheet::worst $spec {p 3.0 q -1.0}] [datasheet::worst $spec {q -1.0 p 3.0}]
} -result {{p 3.0} {q -1.0}}

test datasheet-worst-single {a single value is the worst} -body {
    datasheet::worst {name a min 60.0} {p 70}
} -result {p 70}

test datasheet-worst-none {a row with no values or no limit fails} -body {
    list [catch {datasheet::worst {name a max 1.0} {}} message] $message \
        [catch {datasheet::worst {name a} {p 1}} message] $message
} -result {1 {no value to pick from for row a} 1 {row a has no limit}}

# Short rows of a sign-off run, in the order of the configuration
set short_specs {
    {name noise figure noise.vout_uv max 250.0 unit uVrms}
    {name gain figure filter.gain_db min -1.0 max 1.0 unit dB}
    {name function_typical figure filter.gain_db min -0.5 max 0.5 unit dB}
    {name thd_stretch figure model.thd_db max -60.0 unit dB stretch true}
}
set short_values {
    {row noise where tt value 239.26 unit uVrms netlist schematic}
    {row noise where {ff_hot temp=85} value 241.347 unit uVrms netlist schematic}
    {row gain where tt value 0.3 unit dB netlist schematic}
    {row function_typical where tt value -0.03642 unit dB netlist schematic}
    {row function_typical where {tt temp=85} value 0.0364 unit dB netlist schematic}
}

test datasheet-short-block {the short block lists only the short rows, each worst with its place} -body {
    set block [datasheet::short_block [datasheet::summarise $short_specs $short_values] "test run" values.csv]
    join [lrange [split $block \n] 2 end] \n
} -result [join {
    {| Row | Limit | Worst | View |}
    {|---|---|---|---|}
    {| Output noise, 0 to 5 MHz (estimate) | at most 250 uVrms | 241.3 uVrms (ff_hot temp=85) | schematic OTA |}
    {| Gain at 1 MHz, typical | -0.5 to 0.5 dB | -0.03642 dB (tt) | extracted |}
    {| THD at 1 MHz, stretch | at most -60 dB (stretch, gates nothing) | not measured | model |}
} \n]

test datasheet-short-header {the short block names its run and its values file} -body {
    lindex [split [datasheet::short_block [datasheet::summarise $short_specs $short_values] "test run" values.csv] \n] 0
} -result {Generated by `tcl/datasheet.tcl` (`make datasheet`) from `values.csv`, the values of the run "test run". The datasheet has every row, with its corners and range.}

test datasheet-short-unrun {with no run every short row is not yet run, with no place} -body {
    set rows [lmap row [datasheet::summarise $short_specs {}] {dict set row unrun 1}]
    join [lrange [split [datasheet::short_block $rows "" ""] \n] 4 end] \n
} -result [join {
    {| Output noise, 0 to 5 MHz (estimate) | at most 250 uVrms | not yet run | schematic OTA |}
    {| Gain at 1 MHz, typical | -0.5 to 0.5 dB | not yet run | extracted |}
    {| THD at 1 MHz, stretch | at most -60 dB (stretch, gates nothing) | not yet run | model |}
} \n]

# Blocks in the pages
test datasheet-block {the block is replaced twice and the text around it kept} -body {
    page_after datasheet_page.md "New results."
} -result "# Test page\n\nText above.\n\n<!-- results: generated by tcl/datasheet.tcl from spec/values.csv; do not edit -->\nNew results.\n<!-- end of results -->\n\nText below.\n"

test datasheet-long-block {the datasheet block names its generator, run, view and every row} -body {
    set block [datasheet::long_block [rows] "test run" values.csv]
    list [string match "Generated by `tcl/datasheet.tcl`*the run \"test run\"*" $block] \
        [regexp -line {^\| Passband gain at 1 MHz \(`gain`\) \| -1 to 1 dB \| -0.3 dB \| ss_cold \| -0.3 to 0.2 dB \(3 places\) \| extracted \| test run \|$} $block] \
        [regexp -line {^\| 1 MHz, 0.8 Vpp differential, model \(`thd_stretch`\) \| at most -60 dB \(stretch, gates nothing\) \| not measured \|} $block] \
        [regexp -line {^Not measured in this run: `thd_stretch`\.$} $block]
} -result {1 1 1 1}

test datasheet-limits-only {with no run every row is listed as not yet run} -body {
    set rows [lmap row [datasheet::summarise [datasheet::read_limits [case datasheet.toml]] {}] {dict set row unrun 1}]
    set block [datasheet::long_block $rows "" ""]
    list [regexp -all -line {\| not yet run \|.*\| not yet run \|$} $block] [string match "*No sign-off run has been read yet*" $block]
} -result {5 1}

# Rejected input
test datasheet-missing-file {a missing values file is an error} -body {
    datasheet::read_values [case no_such_values.csv]
} -returnCodes error -match glob -result {cannot read values file *}

test datasheet-garbled-value {a value that is not a number is an error} -body {
    datasheet::read_values [case datasheet_garbled.csv]
} -returnCodes error -match glob -result {line 3 of * has a value that is not a number: gain,ss_cold,-0.3O,dB,configured}

test datasheet-short-line {a line with a field missing is an error} -body {
    datasheet::read_values [case datasheet_short_line.csv]
} -returnCodes error -match glob -result {line 2 of * has 4 fields, not 5*}

test datasheet-unknown-header {an unknown header is an error} -body {
    datasheet::read_values [case datasheet_header.csv]
} -returnCodes error -match glob -result {unknown header 'row,corner,value,unit'*}

test datasheet-unknown-row {a row with no limit is an error} -body {
    datasheet::summarise [datasheet::read_limits [case datasheet.toml]] [datasheet::read_values [case datasheet_unknown_row.csv]]
} -returnCodes error -result {row bandwidth of the values has no limit in the configuration}

test datasheet-missing-config {a missing configuration is an error} -body {
    datasheet::read_limits [case no_such.toml]
} -returnCodes error -match glob -result {cannot read configuration *}

test datasheet-no-marker {a page with no results marker is an error} -body {
    page_after datasheet_no_marker.md "New results."
} -returnCodes error -match glob -result {no results marker in *}

test datasheet-no-run {a run with no label is an error} -body {
    datasheet::main [list -config [case datasheet.toml] [case datasheet_values.csv]]
} -returnCodes error -match glob -result {no run label*}

test datasheet-unknown-bench {a figure of a bench with no view is an error} -body {
    datasheet::view {name a figure dac.inl_lsb max 1}
} -returnCodes error -result {no view known for bench dac of row a}

cleanupTests
