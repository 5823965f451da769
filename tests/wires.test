# Wire-load tests

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl wires.tcl]

proc case_text {name} {
    set channel [open [file join $::here cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

proc near {values expected {tolerance 1e-9}} {
    foreach value $values target $expected {
        if {$value eq "" || $target eq "" || abs($value - $target) > $tolerance} {
            return [list $values not $expected]
        }
    }
    return ok
}

set cell_pins {sw {c x en vssa}}

test wires-couplings-units "atto, femto, pico and bare farads add up on both ends of each capacitor" -body {
    set caps [wires::couplings [case_text wires_extracted.spice]]
    list [near [wires::load $caps a vssa] {4.25 2.0}] [near [wires::load $caps b vssa] {3.0 1.0}] \
        [near [wires::load $caps c vssa] {0.25 0.0}]
} -result {ok ok ok}

test wires-couplings-skip "a coupling to a skipped net is left out of the total" -body {
    set caps [wires::couplings [case_text wires_extracted.spice]]
    near [wires::load $caps a vssa {c b}] {2.0 2.0}
} -result ok

test wires-between "the coupling between two nets reads the same from either end" -body {
    set caps [wires::couplings [case_text wires_extracted.spice]]
    list [wires::between $caps a b] [wires::between $caps b a] [wires::between $caps b c]
} -result {2.0 2.0 0.0}

test wires-couplings-garbled "an unreadable capacitance fails" -body {
    wires::couplings "C0 a b 1.5f\nC1 a b 1.2x"
} -returnCodes error -result {unreadable capacitor: C1 a b 1.2x}

test wires-couplings-empty "an extraction with no capacitor fails" -body {
    wires::couplings ".subckt block a b\nX0 a b c d nfet\n.ends"
} -returnCodes error -result {no capacitor in the extraction}

test wires-load-missing "a net that is not in the extraction fails" -body {
    wires::load [wires::couplings [case_text wires_extracted.spice]] xs_p vssa
} -returnCodes error -result {net xs_p is not in the extraction}

test wires-pin-loads "each pin of a cell carries all its couplings, the grounded ones apart" -body {
    set loads [wires::pin_loads [case_text wires_cell.spice] {vssa VSUBS}]
    list [near [dict get $loads c] {13.25 1.75}] [near [dict get $loads x] {11.25 0.5}] \
        [near [dict get $loads en] {3.5 0.25}]
} -result {ok ok ok}

test wires-pin-loads-floating "a pin without any capacitance fails" -body {
    wires::pin_loads ".subckt sw c x en\nC0 c x 1f\n.ends" vssa
} -returnCodes error -result {pin en of sw has no capacitance}

test wires-instances "pins are counted per net across continued lines, other cells left out" -body {
    set found [wires::instances [case_text wires_netlist.spice] $cell_pins]
    list [dict get $found p] [dict get $found q] [dict get $found r] [dict exists $found other]
} -result {{sw.c 2 sw.x 1} {sw.x 2 sw.c 1} {sw.en 2} 0}

test wires-instances-short "an instance with too few nets for its cell fails" -body {
    wires::instances "x1 p q r sw" $cell_pins
} -returnCodes error -result {x1 has 3 nets for the 4 pins of sw}

test wires-instances-none "a netlist without the cells fails" -body {
    wires::instances "x1 p q other" $cell_pins
} -returnCodes error -result {no instance of sw}

test wires-pin-sum "a net's pin loads add up by their counts" -body {
    set loads [dict create sw [wires::pin_loads [case_text wires_cell.spice] {vssa VSUBS}]]
    set found [wires::instances [case_text wires_netlist.spice] $cell_pins]
    near [wires::pin_sum [dict get $found p] $loads] {37.75 4.0}
} -result ok

test wires-pin-sum-unknown "a pin with no load fails" -body {
    wires::pin_sum {sw.c 1 other.x 2} [dict create sw {c {1.0 0.5}}]
} -returnCodes error -result {no load for pin x of other}

test wires-lengths "the routing list reads into lengths and plate counts" -body {
    set routing [wires::lengths [case_text wires_routing.txt]]
    list [dict get $routing xs track] [dict get $routing xs channel] [dict get $routing xs top] [dict get $routing vbp channel]
} -result {2437.6 1619.2 128 31.1}

test wires-lengths-garbled "a routing line with a field missing fails" -body {
    wires::lengths [case_text wires_routing_garbled.txt]
} -returnCodes error -result {unreadable routing line: xs 2437.6 825.6 1619.2 128}

test wires-lengths-negative "a negative length fails" -body {
    wires::lengths "xs 10.0 -1.0 5.0 1 0"
} -returnCodes error -result {unreadable routing line: xs 10.0 -1.0 5.0 1 0}

test wires-lengths-empty "a routing list with no net fails" -body {
    wires::lengths "# net track_um strap_um channel_um top_plates bottom_plates\n"
} -returnCodes error -result {no routing in the list}

# Rows of y = 2 u + 0.25 l
set exact {{180 4000 1360.0} {36 2000 572.0} {2 1200 304.0} {128 4100 1281.0}}

test wires-fit-known "an exact set of rows gives back its two coefficients" -body {
    near [wires::fit $exact] {2.0 0.25}
} -result ok

test wires-fit-order "the rows' order does not matter, and swapped columns swap the coefficients" -body {
    set swapped [lmap row $exact {list [lindex $row 1] [lindex $row 0] [lindex $row 2]}]
    list [near [wires::fit [lreverse $exact]] {2.0 0.25}] [near [wires::fit $swapped] {0.25 2.0}]
} -result {ok ok}

test wires-fit-one-row "a single row fails" -body {
    wires::fit {{180 4000 1360.0}}
} -returnCodes error -result {a fit of two coefficients needs two rows or more}

test wires-fit-collinear "rows whose units and lengths keep one ratio fail" -body {
    wires::fit {{1 100 10.0} {2 200 20.0} {4 400 41.0}}
} -returnCodes error -result {the rows do not separate the two coefficients}

test wires-per-um "the wiring's share is what is left after the plates and pins, over its length" -body {
    set caps [wires::couplings "C0 w vssa 100f\nC1 w other 0.2p\nC2 w xs 50f"]
    near [wires::per_um $caps w vssa 1000 {100.0 20.0} xs] {0.2 0.08}
} -result ok

test wires-per-um-no-length "a net without wiring length fails" -body {
    wires::per_um [wires::couplings "C0 w vssa 100f"] w vssa 0 {0 0}
} -returnCodes error -result {net w has no wiring length}

test wires-per-um-nothing-left "plates and pins that take the whole net fail" -body {
    wires::per_um [wires::couplings "C0 w vssa 100f"] w vssa 100 {120.0 0}
} -returnCodes error -result {net w has nothing left for its wiring}

# Run layout/wires.rb on a layout that the case script draws
proc routing_of {gds} {
    set out [file join [temporaryDirectory] wires_routing.txt]
    file delete $out
    exec klayout -b -r [file join $::here .. layout wires.rb] -rd gds=$gds -rd out=$out
    set channel [open $out]
    set text [read $channel]
    close $channel
    file delete $out
    return [wires::lengths $text]
}

test wires-layout-known "a track, its straps and a line measure their drawn lengths, with the MIM contacts kept apart" -body {
    set gds [file join [temporaryDirectory] wires_case.gds]
    exec klayout -b -r [file join $here cases wires_layout.rb] -rd out=$gds
    set routing [routing_of $gds]
    set t [dict get $routing t]
    set b [dict get $routing b]
    list [near [list [dict get $t track] [dict get $t strap] [dict get $t channel]] {104.2 7.6 55.2} 0.06] \
        [dict get $t top] [dict get $t bottom] \
        [near [list [dict get $b track] [dict get $b strap] [dict get $b channel]] {1.0 0.0 9.0} 0.06] \
        [dict get $b top] [dict get $b bottom]
} -cleanup {
    file delete $gds
} -result {ok 2 0 ok 0 1}

test wires-layout-missing "a missing layout fails" -body {
    routing_of [file join [temporaryDirectory] no_such_layout.gds]
} -returnCodes error -match glob -result {*no layout at*}

cleanupTests
