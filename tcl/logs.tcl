# Simulator log values

package require Tcl 8.6
namespace eval logs {}

# Return the first value printed as "name = number" in a log, failing when it is
# missing or is not a finite number
proc logs::value {text name} {
    if {![regexp -line -- "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $text -> value]} {
        error "no value of $name in the log"
    }
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "value of $name is not a number: $value"
    }
    return $value
}

# Fail when an ngspice log shows an error, a time step too small, an aborted run, a
# missing input file, a co-simulator whose ports do not match, a held node that the
# circuit does not have, a failed step of the operating point search, or a transient
# run in place of the operating point. A failed step fails the run even where a later
# step converges, because a deck that needs the later steps leaves a node without a
# defined DC path, and the point found then rests on leakage. A Tcl pattern ends a
# word with \M, because \b there is a backspace.
proc logs::check_run {text name log} {
    set patterns {
        {(?m)^\s*(Error|ERROR|Fatal)\M}
        {Timestep too small}
        {simulation\(s\) aborted}
        {(?m)^\s*error:}
        {Unable to open input file}
        {mismatched XSPICE/co-simulator}
        {(IC|NODESET) on non-existent node}
        {(?m)Warning: .*\m(gmin|source) step(ping)? failed}
        {Transient op started}
    }
    foreach pattern $patterns {
        if {[regexp -- $pattern $text match]} {
            error "ngspice run $name printed '$match' (see $log)"
        }
    }
}
