# Power of a whole-filter run

package require Tcl 8.6
source [file join [file dirname [info script]] logs.tcl]
namespace eval power {}

# Return the power in mW drawn from the analog and digital supplies and the vcm
# reference, from the average currents that a run logged as idda, iddd and icm.
# A supply's current is negative while the source delivers power, as ngspice
# reports it.
proc power::filter_mw {text vdda vddd vcm} {
    foreach {name volts} [list vdda $vdda vddd $vddd vcm $vcm] {
        if {![string is double -strict $volts] || $volts <= 0} {
            error "$name voltage is not a positive number: $volts"
        }
    }
    set analog [expr {-[logs::value $text idda] * $vdda}]
    set digital [expr {-[logs::value $text iddd] * $vddd}]
    foreach {name watts} [list vdda $analog vddd $digital] {
        if {$watts < 0} {
            error "supply $name absorbs power ([format %.3g $watts] W)"
        }
    }

    # The vcm reference can source or sink the filter's current, and either way
    # the reference has to supply that power, so its magnitude is counted
    set reference [expr {abs([logs::value $text icm] * $vcm)}]
    return [expr {($analog + $digital + $reference) * 1e3}]
}
