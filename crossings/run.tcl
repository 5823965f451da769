# Crossing corner runs

set root [file dirname [file dirname [file normalize [info script]]]]
set config crossings/crossings.toml
set folder [file join $root build crossings]
file mkdir $folder
cd $root

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh crossings/run.tcl BENCH@CORNER ..."
    exit 2
}

set failed {}
foreach run $argv {
    if {![regexp {^(\w+)@(\w+)$} $run -> bench corner]} {
        puts stderr "'$run' is not BENCH@CORNER"
        exit 2
    }
    set log [file join $folder $bench-$corner.log]
    puts "crossings: $bench at $corner, log build/crossings/[file tail $log]"
    flush stdout

    # Run one bench at one corner
    set start [clock seconds]
    set status [catch {exec signoff sim $config $bench --corner $corner >& $log}]
    set seconds [expr {[clock seconds] - $start}]
    set channel [open $log r]
    set text [read $channel]
    close $channel

    # Keep a missed limit as a result and fail a run that left any row without a figure.
    # signoff sim exits 1 in both cases, so its row lines tell them apart.
    set rows [regexp -all -inline -line {^row \S+, .*$} $text]
    set measured [lsearch -all -inline -regexp $rows {^row \S+, (met|missed)( on the schematic)?: }]
    foreach line $rows {
        puts "crossings:   $line"
    }
    if {[llength $rows] == 0 || [llength $measured] != [llength $rows] || ![regexp -line {^Not a sign-off\.} $text]} {
        puts "crossings: $bench at $corner gave no figures after $seconds s (see build/crossings/[file tail $log])"
        lappend failed $run
    } else {
        puts "crossings: $bench at $corner done in $seconds s[expr {$status ? {, a limit missed} : {}}]"
    }
    flush stdout
}

if {[llength $failed] > 0} {
    puts "crossings: no figures from [join $failed {, }]"
    exit 1
}
puts "crossings: every run gave its figures"
