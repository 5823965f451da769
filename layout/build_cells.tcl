# Draw the recursion section cells

# Magic returns 0 from a script that stops on an error, so every failure
# below ends in an explicit exit 1.
proc build {names directory} {
    set failed 0
    foreach name $names {
        if {[info procs $name] eq ""} {
            puts "layout-cells: $name has no procedure"
            set failed 1
            continue
        }
        puts "layout-cells: drawing $name"
        lassign [$name $directory] width height

        # Check the whole cell with the full rule set
        load $name
        select top cell
        drc style drc(full)
        drc check
        drc catchup
        set errors [drc list count total]
        if {![string is integer -strict $errors]} {
            puts "layout-cells: $name gave no Magic DRC count"
            set failed 1
            continue
        }
        puts "layout-cells: $name is $width um x $height um, $errors Magic DRC errors"
        foreach {why boxes} [drc listall why] {
            puts "layout-cells:   $why ([llength $boxes])"
        }
        if {$errors != 0} {
            set failed 1
        }

        gds write [file join $directory $name.gds]
    }
    return $failed
}

set names {sw_l swdrv sw_m sw_s ota}
if {[info exists ::env(CELLS)] && $::env(CELLS) ne ""} {
    set names $::env(CELLS)
}
if {[catch {
    source layout/cells.tcl
    set failed [build $names build/layout]
} message]} {
    puts "layout-cells: $message"
    exit 1
}
if {$failed} {
    exit 1
}
puts "layout-cells: wrote [join $names {, }] to build/layout"
exit 0
