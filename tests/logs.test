# Simulator log tests

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl logs.tcl]

# Return "passed" when check_run lets a log through, or the error it gives
proc checked {text} {
    if {[catch {logs::check_run $text tone run.log} message]} {
        return $message
    }
    return passed
}

# Read a log kept in tests/cases
proc case_log {name} {
    global here
    set channel [open [file join $here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test logs-check-clean "a log without errors passes" -body {
    logs::check_run "Circuit: deck\nNo. of Data Rows : 1151\ngain_db = -0.0364\n" tone run.log
} -result {}

# Errors at the start of a line
test logs-check-error "an error line fails and is quoted" -body {
    logs::check_run "Circuit: deck\nError: no such vector v(x)\n" tone run.log
} -returnCodes error -result {ngspice run tone printed 'Error' (see run.log)}

test logs-check-error-capitals "an ERROR line fails" -body {
    checked "Circuit: deck\nERROR: cannot recover\n"
} -result {ngspice run tone printed 'ERROR' (see run.log)}

test logs-check-fatal "a Fatal line fails" -body {
    checked "Fatal error in the co-simulator\n"
} -result {ngspice run tone printed 'Fatal' (see run.log)}

test logs-check-error-plural "Errors at the start of a line is another word and passes" -body {
    checked "Errors = 0\nErrorCount = 0\n"
} -result passed

test logs-check-error-inside "the word Error inside a line passes" -body {
    checked "Reducing trtol to 1, no Error seen\n"
} -result passed

# Time step
test logs-check-timestep "a time step too small fails" -body {
    logs::check_run "doAnalyses: TRAN:  Timestep too small; time = 1e-07" tone run.log
} -returnCodes error -result {ngspice run tone printed 'Timestep too small' (see run.log)}

test logs-check-timestep-near "a time step that is only named passes" -body {
    checked "tran 2n 2.3e-6 with a maximum timestep of 2n\n"
} -result passed

# Aborted run
test logs-check-aborted "an aborted run fails" -body {
    checked "run simulation(s) aborted\n"
} -result {ngspice run tone printed 'simulation(s) aborted' (see run.log)}

test logs-check-aborted-near "a run executed from the control section passes" -body {
    checked "Note: Simulation executed from .control section\n"
} -result passed

# Lower-case error lines
test logs-check-lower-error "a lower-case error line fails" -body {
    checked "  error: unknown parameter nfx\n"
} -result {ngspice run tone printed '  error:' (see run.log)}

test logs-check-word "the word error inside a line does not fail" -body {
    logs::check_run "settle_error_pct = 0.01\n" tone run.log
} -result {}

# Input file
test logs-check-input-file "a missing input file fails" -body {
    checked "Unable to open input file seq_core.vvp\n"
} -result {ngspice run tone printed 'Unable to open input file' (see run.log)}

test logs-check-input-file-near "an input file that opened passes" -body {
    checked "Opened input file seq_core.vvp\n"
} -result passed

# Co-simulator ports
test logs-check-cosimulator "a co-simulator with the wrong port count fails" -body {
    logs::check_run "mismatched XSPICE/co-simulator ports" tone run.log
} -returnCodes error -match glob -result {*mismatched XSPICE/co-simulator*}

test logs-check-cosimulator-near "a co-simulator line without a mismatch passes" -body {
    checked "XSPICE/co-simulator ports: 2 in, 80 out\n"
} -result passed

# Held nodes
test logs-check-held-missing "an initial condition on a node the circuit lacks fails" -body {
    checked "Warning : IC on non-existent node - xdut.xrec.cwt_q, ignored\n   Please check line .ic v(xdut.xrec.cwt_q)=0.9\n"
} -result {ngspice run tone printed 'IC on non-existent node' (see run.log)}

test logs-check-nodeset-missing "a node set on a node the circuit lacks fails" -body {
    checked "Warning : NODESET on non-existent node - nosuch, ignored\n"
} -result {ngspice run tone printed 'NODESET on non-existent node' (see run.log)}

test logs-check-held-near "a line that names an initial condition passes" -body {
    checked "Note: IC on node xdut.sump held at 0.9\n"
} -result passed

# Operating point search
test logs-check-dynamic-gmin "failed dynamic gmin stepping fails" -body {
    checked "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
} -result {ngspice run tone printed 'Warning: Dynamic gmin stepping failed' (see run.log)}

test logs-check-recovered "failed dynamic gmin stepping fails where true gmin stepping then converges" -body {
    checked [case_log logs_recovered_op.txt]
} -result {ngspice run tone printed 'Warning: Dynamic gmin stepping failed' (see run.log)}

test logs-check-true-gmin "failed true gmin stepping fails" -body {
    checked "Warning: True gmin stepping failed\n"
} -result {ngspice run tone printed 'Warning: True gmin stepping failed' (see run.log)}

test logs-check-spice3-gmin "a failed gmin step fails" -body {
    checked "Note: Starting spice3 gmin stepping\nWarning: gmin step failed\n"
} -result {ngspice run tone printed 'Warning: gmin step failed' (see run.log)}

test logs-check-last-gmin "a last gmin step that fails, printed after the step's trial, fails" -body {
    checked "Trying gmin =   1.0000E-03 Warning: Last gmin step failed\n"
} -result {ngspice run tone printed 'Warning: Last gmin step failed' (see run.log)}

test logs-check-source "failed source stepping fails" -body {
    checked "Note: Starting source stepping\nWarning: source stepping failed\n"
} -result {ngspice run tone printed 'Warning: source stepping failed' (see run.log)}

test logs-check-gmin-completed "gmin stepping that completes passes" -body {
    checked "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
} -result passed

test logs-check-gmin-increment "a further gmin increment inside a search that completes passes" -body {
    checked "Warning: Further gmin increment\nNote: Dynamic gmin stepping completed\n"
} -result passed

test logs-check-one-line "a warning and a failed step named on a later line pass" -body {
    checked "Warning: Further gmin increment\nNote: Dynamic gmin stepping completed\nsource stepping failed_runs = 0\n"
} -result passed

test logs-check-transient-op "a transient run in place of the operating point fails" -body {
    checked "Note: Transient op started\nNote: Transient op finished successfully\n"
} -result {ngspice run tone printed 'Transient op started' (see run.log)}

test logs-check-transient-near "the initial transient solution passes" -body {
    checked "Initial Transient Solution\n--------------------------\n"
} -result passed

test logs-check-recursion-case "the recursion block's log of an earlier run fails on its first failed step" -body {
    checked [case_log logs_failed_op.txt]
} -result {ngspice run tone printed 'Warning: Dynamic gmin stepping failed' (see run.log)}

cleanupTests
