# Test files of the suite

package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
file mkdir [file join $here .. build tests]
configure -testdir $here -tmpdir [file join $here .. build tests] -verbose {start pass fail error skip} {*}$argv
runAllTests
