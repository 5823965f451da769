# Output noise estimate

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl ktc.tcl]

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

# Read one printed figure from a log
proc figure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value] || $value <= 0} {
        error "no value of $name in the log"
    }
    return $value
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
set unit [figure $unit_text unit_f]

# Integrate the OTA terms of each transfer phase
set summing [figure [simulate summing [deck_body [file join $root bench noise_sum.sp]]] onoise_sum_v]
set recursion [figure [simulate recursion [deck_body [file join $root bench noise_rec.sp]]] onoise_rec_v]

set terms [ktc::terms $temp $unit $code]
set power_gain [dict get $terms power_gain]
set gain [expr {double($units::cw) / $units::cd0}]
set ktc_uv [ktc::total_uvrms $temp $unit $code]
set ota_sum_uv [expr {sqrt($power_gain) * $gain * $summing * 1e6}]
set ota_rec_uv [expr {sqrt($power_gain) * $recursion * 1e6}]
set total [expr {sqrt($ktc_uv ** 2 + $ota_sum_uv ** 2 + $ota_rec_uv ** 2)}]

puts [format "unit capacitor %.2f fF at %s, %s C, code %d" [expr {$unit * 1e15}] $env(SIGNOFF_CORNER) $temp $code]
puts [format "kT/C terms %.1f uVrms, summing OTA %.1f uVrms, recursion OTA %.1f uVrms (estimate from .noise)" $ktc_uv $ota_sum_uv $ota_rec_uv]
puts [format "noise_uvrms = %.2f" $total]
