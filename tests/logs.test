# Simulator log tests

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl logs.tcl]

test logs-check-clean "a log without errors passes" -body {
    logs::check_run "Circuit: deck\nNo. of Data Rows : 1151\ngain_db = -0.0364\n" tone run.log
} -result {}

test logs-check-error "an error line fails and is quoted" -body {
    logs::check_run "Circuit: deck\nError: no such vector v(x)\n" tone run.log
} -returnCodes error -result {ngspice run tone printed 'Error' (see run.log)}

test logs-check-timestep "a time step too small fails" -body {
    logs::check_run "doAnalyses: TRAN:  Timestep too small; time = 1e-07" tone run.log
} -returnCodes error -result {ngspice run tone printed 'Timestep too small' (see run.log)}

test logs-check-cosimulator "a co-simulator with the wrong port count fails" -body {
    logs::check_run "mismatched XSPICE/co-simulator ports" tone run.log
} -returnCodes error -match glob -result {*mismatched XSPICE/co-simulator*}

test logs-check-word "the word error inside a line does not fail" -body {
    logs::check_run "settle_error_pct = 0.01\n" tone run.log
} -result {}

cleanupTests
