# Switch cell extraction

# Magic returns 0 from a script that stops on an error, so every failure
# below ends in an explicit exit 1.
if {[catch {
    source layout/cells.tcl
    crashbackups stop
    drc off
    set folder build/layout/cells
    file mkdir $folder
    set root [pwd]
    foreach name {sw_s sw_m sw_l swdrv} {

        # Draw the cell on its own, apart from the recursion section's copies
        $name $folder
        load $name
        select top cell

        # Extract with capacitance only, as the recursion section is
        cd $folder
        extract do local
        extract no resistance
        ext2spice lvs
        ext2spice cthresh 0
        extract all
        ext2spice -o $name.spice
        cd $root
        if {![file exists [file join $folder $name.spice]]} {
            error "no extraction of $name"
        }
        puts "wires: extracted $name into [file join $folder $name.spice]"
    }
} message]} {
    puts "wires: $message"
    exit 1
}
exit 0
