# Measurement and trim test suite

set here [file dirname [file normalize [info script]]]

# Read the listed misses, each a test name and its reason
set misses {}
set miss_file [file join $here misses.txt]
if {[file exists $miss_file]} {
    set channel [open $miss_file r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+)\s+(\S.{2,})$} $line -> name reason]} {
            puts "unreadable line in misses.txt: $line"
            exit 1
        }
        dict set misses $name $reason
    }
    close $channel
}

# Run the suite in a child and echo its lines as they come
set pipe [open |[list [info nameofexecutable] [file join $here suite.tcl] {*}$argv 2>@1] r]
set text ""
while {[gets $pipe line] >= 0} {
    puts $line
    flush stdout
    append text $line \n
}
if {[catch {close $pipe} message]} {
    puts "the suite ended with an error: $message"
    exit 1
}

# Check the totals
if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped failed]} {
    puts "the suite printed no totals"
    exit 1
}
if {[regexp {Test files exiting with errors} $text]} {
    puts "a test file ended with an error"
    exit 1
}
set failed_names [lsort -unique [regexp -all -inline -line {^==== \S+ .*FAILED$} $text]]
set names {}
foreach line $failed_names {
    lappend names [lindex $line 1]
}
set names [lsort -unique $names]
if {[llength $names] != $failed} {
    puts "$failed failures reported but [llength $names] failed tests named"
    exit 1
}

# Separate listed misses from new failures
set unlisted {}
foreach name $names {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        lappend unlisted $name
    }
}
puts "$passed passed, $failed failed, $skipped skipped"
if {$passed == 0} {
    puts "no test ran"
    exit 1
}
if {[llength $unlisted] > 0} {
    puts "failed and not listed as misses: $unlisted"
    exit 1
}
exit 0
