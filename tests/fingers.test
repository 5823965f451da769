# Finger merge tests

package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. layout fingers.tcl]

proc case_text {} {
    set channel [open [file join [file dirname [file normalize [info script]]] cases fingers.spice]]
    set text [read $channel]
    close $channel
    return $text
}

# Find the merged line of a device by its first finger's name
proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

test fingers-count "six fingers become three devices" -body {
    lassign [fingers::merge [case_text]] text fingers devices
    list $fingers $devices
} -result {6 3}

test fingers-switch "three fingers of either orientation sum their widths and areas on each net" -body {
    lassign [fingers::merge [case_text]] text
    device $text X0
} -result {X0 c en x vssa sky130_fd_pr__nfet_01v8_lvt ad=1501.74 pd=2013.16 as=0.87 ps=6.58 w=9 l=0.15 nf=3}

test fingers-dummy "a dummy with one net on both sides splits its area between them" -body {
    lassign [fingers::merge [case_text]] text
    device $text X3
} -result {X3 c vssa c vssa sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5 as=0.8 ps=5 w=6 l=0.15 nf=2}

test fingers-width "a finger of another width stays apart" -body {
    lassign [fingers::merge [case_text]] text
    device $text X5
} -result {X5 c en x vssa sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.435 ps=3.29 w=4 l=0.15 nf=1}

test fingers-others "capacitors pass unchanged and the subcircuit is renamed" -body {
    lassign [fingers::merge [case_text] flat recursion] text
    list [device $text X6] [device $text C0] [lsearch -inline [split $text \n] .subckt*]
} -result {{X6 x c sky130_fd_pr__cap_mim_m3_1 l=5.15 w=5.15} {C0 x vssa 1.5f} {.subckt recursion c x en vssa}}

test fingers-unknown "an unknown device parameter fails" -body {
    fingers::merge "X0 a g b s sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2"
} -returnCodes error -result {X0: unexpected parameter m=2}

test fingers-garbled "an unreadable number fails" -body {
    fingers::merge "X0 a g b s sky130_fd_pr__nfet_01v8 w=1x l=0.15"
} -returnCodes error -result {unreadable number 1x}

cleanupTests
