# Log value and power tests

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tcl power.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Make a log with the three average currents as ngspice's meas prints them
proc run_log {idda iddd icm} {
    return [join [list "Circuit: whole filter" \
        "idda                =  $idda from=  1.20000e-06 to=  2.40000e-06" \
        "iddd                =  $iddd from=  1.20000e-06 to=  2.40000e-06" \
        "icm                 =  $icm from=  1.20000e-06 to=  2.40000e-06" \
        "idda = $idda" ""] \n]
}

test logs-value "a value printed by meas is read" -body {
    logs::value [run_log -3.0e-03 -2.5e-04 -2.0e-04] iddd
} -result -2.5e-04

test logs-value-first "the first line of a name is read, not a later print" -body {
    logs::value "gain = 1.5\ngain = 2.5\n" gain
} -result 1.5

test logs-value-prefix "a name is not found inside a longer name" -body {
    logs::value "xidda = 1.0\n" idda
} -returnCodes error -result {no value of idda in the log}

test logs-value-missing "a missing value fails" -body {
    logs::value "idda = 1.0\n" iddd
} -returnCodes error -result {no value of iddd in the log}

test logs-value-nan "a value that is not a number fails" -body {
    logs::value "idda = nan\n" idda
} -returnCodes error -match glob -result {*not a number*}

test power-sum "analog, digital and reference terms add to 5.985 mW" -body {
    near [power::filter_mw [run_log -3.0e-03 -2.5e-04 -2.0e-04] 1.8 1.62 0.9] 5.985 1e-9
} -result 1

test power-digital "the digital supply counts at its own voltage" -body {
    set low [power::filter_mw [run_log -3.0e-03 -2.5e-04 -2.0e-04] 1.8 1.62 0.9]
    set high [power::filter_mw [run_log -3.0e-03 -2.5e-04 -2.0e-04] 1.8 1.98 0.9]
    near [expr {$high - $low}] [expr {2.5e-4 * 0.36 * 1e3}] 1e-9
} -result 1

test power-reference-sign "the reference counts the same whether it sources or sinks" -body {
    set sourcing [power::filter_mw [run_log -3.0e-03 -2.5e-04 -2.0e-04] 1.8 1.8 0.9]
    set sinking [power::filter_mw [run_log -3.0e-03 -2.5e-04 2.0e-04] 1.8 1.8 0.9]
    list [near $sourcing $sinking 1e-12] [near $sourcing [expr {5.4 + 0.45 + 0.18}] 1e-9]
} -result {1 1}

test power-supply-sign "a supply that absorbs power fails" -body {
    power::filter_mw [run_log 3.0e-03 -2.5e-04 -2.0e-04] 1.8 1.8 0.9
} -returnCodes error -match glob -result {supply vdda absorbs power*}

test power-missing "a log without the digital current fails" -body {
    power::filter_mw "idda = -3e-3\nicm = 1e-4\n" 1.8 1.8 0.9
} -returnCodes error -result {no value of iddd in the log}

test power-missing-reference "a log without the reference current fails" -body {
    power::filter_mw "idda = -3e-3\niddd = -2e-4\n" 1.8 1.8 0.9
} -returnCodes error -result {no value of icm in the log}

test power-garbled "a garbled current fails" -body {
    power::filter_mw [run_log -3.0e-03 -2.5e-0x4 -2.0e-04] 1.8 1.8 0.9
} -returnCodes error -match glob -result {value of iddd is not a number*}

test power-bad-voltage "a supply voltage that is not a number fails" -body {
    power::filter_mw [run_log -3.0e-03 -2.5e-04 -2.0e-04] 1.8 {} 0.9
} -returnCodes error -match glob -result {vddd voltage is not a positive number*}

cleanupTests
