# Slack and power of each corner

# Keep rst_n still, since it only toggles at power-up
set_power_activity -input_ports [get_ports rst_n] -activity 0

set text ""
foreach corner $::env(CORNERS) {
    sta::redirect_string_begin
    puts "setup"
    report_checks -path_delay max -corner $corner -format slack_only -digits 4
    puts "hold"
    report_checks -path_delay min -corner $corner -format slack_only -digits 4
    puts "power"
    report_power -corner $corner -digits 6
    append text "corner $corner\n" [sta::redirect_string_end]
}

set report [file join $::env(REPORTS_DIR) decim_seq_corners.rpt]
set channel [open $report w]
puts -nonewline $channel $text
close $channel
puts "report: wrote $report"
