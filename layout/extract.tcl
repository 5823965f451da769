# Recursion section extraction
#
# Run by make layout after layout/recursion.tcl, in Magic with the kit's rc
# file. It extracts the flattened cell with capacitance only, in the same
# style as the sign-off extraction, and merges the fingers of each MOSFET.

if {[catch {
    source layout/fingers.tcl
    crashbackups stop
    drc off
    addpath build/layout
    load recursion
    if {[lsearch [cellname list children recursion] dz_unit] < 0} {
        error "build/layout/recursion.mag was not read"
    }
    select top cell
    expand
    flatten -noports recursion_flat
    cellname filepath recursion_flat build/layout
    load recursion_flat
    select top cell

    # Extract with capacitance and no resistance, writing the .ext files in build/layout
    set root [pwd]
    cd build/layout
    extract do local
    extract do aliases
    extract no resistance
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract all
    ext2spice -o recursion_flat.spice
    cd $root
    puts "recursion: extracted build/layout/recursion_flat.spice"

    # Merge the fingers and name the subcircuit after the cell
    set channel [open build/layout/recursion_flat.spice]
    set text [read $channel]
    close $channel
    lassign [fingers::merge $text recursion_flat recursion] merged fingers devices
    if {$devices == 0} {
        error "the extraction holds no MOSFET"
    }
    set channel [open build/layout/recursion_extracted.spice w]
    puts $channel $merged
    close $channel
    puts "recursion: merged $fingers MOSFET fingers into $devices devices in build/layout/recursion_extracted.spice"
} message]} {
    puts "recursion: $message"
    exit 1
}
exit 0
