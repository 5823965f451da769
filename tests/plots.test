# Plot input tests

package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl plots.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

# Known answers
test plots-filter-point {the filter bench's gain is placed at 1 MHz} -body {
    plots::filter_point [case plots_filter_log.txt]
} -result {1e6 -0.0377}

test plots-trim-points {the gains are those of the picked code, not of the last code run} -body {
    plots::trim_points [case plots_trim_log.txt]
} -result {0.5e6 -0.2220 2.5e6 -0.2150}

test plots-alias-points {every tone line is read, in Hz} -body {
    plots::alias_points [case plots_alias_log.txt]
} -result {7500000.0 -68.30 8333000.0 -38.80 9167000.0 -45.10}

test plots-columns {a comment line is skipped and the points kept in order} -body {
    plots::read_columns [case plots_response.txt] 2
} -result {{0 0.0} {50000 0.001} {100000 0.004}}

test plots-harmonic-points {harmonics 2 to 4 are placed at 2, 3 and 4 MHz with their own levels} -body {
    plots::harmonic_points [case plots_harmonics_log.txt]
} -result {2000000.0 -87.44 3000000.0 -72.26 4000000.0 -74.06}

# Rejected input
test plots-harmonic-missing {a log without harmonic lines is an error} -body {
    plots::harmonic_points [case plots_filter_log.txt]
} -returnCodes error -match glob -result {no harmonic 2 in *}

test plots-harmonic-garbled {a garbled harmonic level is an error} -body {
    plots::harmonic_points [case plots_harmonics_garbled_log.txt]
} -returnCodes error -match glob -result {unreadable harmonic line in *: harmonic 3: -72.2b dB}

test plots-missing-file {a missing file is an error} -body {
    plots::read_columns [case no_such_response.txt] 2
} -returnCodes error -match glob -result {cannot read *}

test plots-garbled-columns {a line with an extra column is an error} -body {
    plots::read_columns [case plots_response_garbled.txt] 2
} -returnCodes error -match glob -result {line 2 of * has 3 columns, not 2: 50000 0.001 7}

test plots-picked-code-missing {a log with no gains at the picked code is an error} -body {
    plots::trim_points [case plots_trim_other_code_log.txt]
} -returnCodes error -match glob -result {no gains of the picked code 5 in *}

test plots-no-gain {a log with no gain_db is an error} -body {
    plots::filter_point [case plots_alias_log.txt]
} -returnCodes error -result {no value of gain_db in the log}

test plots-garbled-tone {a garbled tone level is an error} -body {
    plots::alias_points [case plots_alias_garbled_log.txt]
} -returnCodes error -match glob -result {unreadable tone line in *: 8.333 MHz: -3B.80 dB}

test plots-no-tones {a log with no tone lines is an error} -body {
    plots::alias_points [case plots_filter_log.txt]
} -returnCodes error -match glob -result {no tone lines in *}

cleanupTests
