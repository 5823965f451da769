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
