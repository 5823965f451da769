#!/usr/bin/env tclsh
# Sequencer flow bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl flow.tcl]

# make all runs the flow into build/flow, because the phase generator's SPICE netlist
# comes from its synthesis
set base [file join $root build flow]
set corner_report [file join $base reports sky130hd decim_seq base decim_seq_corners.rpt]
set route_metrics [file join $base logs sky130hd decim_seq base 5_2_route.json]

if {[catch {
    puts "flow: reading $corner_report"
    set worst [flow::worst $corner_report {slow fast}]
    puts "flow: reading $route_metrics"
    set violations [flow::route_violations $route_metrics]
} message]} {
    puts stderr "flow: $message (run make flow first)"
    exit 1
}

puts [format "setup_slack_ns = %.4f" [dict get $worst setup_slack_ns]]
puts [format "hold_slack_ns = %.4f" [dict get $worst hold_slack_ns]]
puts "route_violations = $violations"
puts [format "seq_power_mw = %.4f" [dict get $worst power_mw]]
