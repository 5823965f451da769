# Output noise estimate

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl noise.tcl]
source [file join $root tcl logs.tcl]

foreach name {DIR HEADER NETLIST TEMP CORNER} {
    if {![info exists env(SIGNOFF_$name)]} {
        puts stderr "SIGNOFF_$name is not set: run this bench through signoff"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set temp $env(SIGNOFF_TEMP)
set code 7

# Run a deck body in its own folder under the corner's header and cells
proc simulate {name body} {
    global folder env root
    set run [file join $folder $name]
    file mkdir $run
    set channel [open [file join $run deck.sp] w]
    puts $channel "* $name at $env(SIGNOFF_CORNER)"
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    puts $channel [string map [list {$ROOT} $root] $body]
    close $channel
    puts "running $name"
    flush stdout
    set previous [pwd]
    cd $run
    set status [catch {exec ngspice -b deck.sp >& run.log} message]
    cd $previous
    set channel [open [file join $run run.log] r]
    set text [read $channel]
    close $channel
    if {$status || [regexp -line {^\s*(Error|ERROR|error:)|Timestep too small|aborted} $text]} {
        error "ngspice run $name failed (see [file join $run run.log])"
    }
    return $text
}

# Read a project deck without its title line
proc deck_body {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [join [lrange [split $text \n] 1 end] \n]
}

# Measure one capacitor unit at this corner
set unit_text [simulate unit {
xunit top 0 sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1
vunit top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let unit_f = abs(imag(i(vunit))) / (2 * 3.14159265358979 * 1e6)
print unit_f
.endc
.end
}]
set unit [logs::value $unit_text unit_f]

# Integrate the OTA noise of each phase
set summing [logs::value [simulate summing [deck_body [file join $root bench noise_sum.sp]]] onoise_sum_v]
set transfer_text [simulate recursion [deck_body [file join $root bench noise_rec.sp]]]
set output [logs::value $transfer_text onoise_rec_v]
set transfer [logs::value $transfer_text onoise_transfer_v]
set hold [logs::value [simulate hold [deck_body [file join $root bench noise_hold.sp]]] onoise_hold_v]

set terms [noise::estimate [ktc::total_uvrms $temp $unit $code] $summing $transfer $hold $code]
puts [format "unit capacitor %.2f fF at %s, %s C, code %d" [expr {$unit * 1e15}] $env(SIGNOFF_CORNER) $temp $code]
puts [format "recursion OTA in phase B: %.1f uVrms at the output, %.1f uVrms held on C_D0" [expr {$output * 1e6}] [expr {$transfer * 1e6}]]
puts [format "kT/C terms %.1f uVrms, summing OTA %.1f uVrms, recursion OTA %.1f uVrms in phase B and %.1f uVrms in its phase A hold (estimate from .noise)" \
    [dict get $terms ktc_uv] [dict get $terms summing_uv] [dict get $terms recursion_transfer_uv] [dict get $terms recursion_hold_uv]]
puts [format "noise_uvrms = %.2f" [dict get $terms total_uv]]
