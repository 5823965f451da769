# Flow report reader tests

package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl flow.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc figures {name} {
    set worst [flow::worst [case $name] {slow fast}]
    return [list [format %.4f [dict get $worst setup_slack_ns]] [format %.4f [dict get $worst hold_slack_ns]] \
        [format %.4f [dict get $worst power_mw]]]
}

# Known answers
test flow-report "a report of the flow gives its worst slacks and largest power" -body {
    figures flow_corners.rpt
} -result {1.2578 0.1659 0.2437}

test flow-slow-worse "the slow corner's figures are taken where they are worse" -body {
    figures flow_slow_worse.rpt
} -result {1.2578 0.1250 0.2937}

test flow-fast-worse "the fast corner's figures are taken where they are worse" -body {
    figures flow_fast_worse.rpt
} -result {-0.4595 0.1659 0.2437}

test flow-route "the final violation count is read, not an iteration's" -body {
    flow::route_violations [case flow_route.json]
} -result 2

# Rejected input
test flow-missing-report "a missing report is an error" -body {
    flow::worst [case no_such_report.rpt] {slow fast}
} -returnCodes error -match glob -result {cannot read flow report *}

test flow-garbled-slack "a garbled slack is an error" -body {
    flow::worst [case flow_garbled_slack.rpt] {slow fast}
} -returnCodes error -match glob -result {hold slack of clk at slow is not a number: 0.68x2}

test flow-no-power "a corner without its power total is an error" -body {
    flow::worst [case flow_no_power.rpt] {slow fast}
} -returnCodes error -match glob -result {no power_w figure for corner fast in *}

test flow-missing-corner "a corner missing from the report is an error" -body {
    flow::worst [case flow_corners.rpt] {slow typical}
} -returnCodes error -match glob -result {no corner typical in *}

test flow-not-report "a file of another kind is an error" -body {
    flow::worst [case flow_route.json] {slow fast}
} -returnCodes error -match glob -result {unreadable line in *}

test flow-route-missing "a missing metrics file is an error" -body {
    flow::route_violations [case no_such_route.json]
} -returnCodes error -match glob -result {cannot read flow report *}

test flow-route-garbled "a violation count that is not a count is an error" -body {
    flow::route_violations [case flow_route_garbled.json]
} -returnCodes error -match glob -result {violation count in * is not a count: "N/A"}

cleanupTests
