# OTA sizing study

# The study runs the OTA's core alone: ideal current sources feed one-finger replicas for
# the bias gates, and a controlled source closes the common-mode loop, so that each variant
# is judged on its own sizes and not on a bias cell drawn for the present ones. Its figures
# are a sizing study, not sign-off figures.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl logs.tcl]
foreach name {DIR HEADER CORNER VDD} {
    if {![info exists env(SIGNOFF_$name)]} {
        puts stderr "SIGNOFF_$name is not set: run this bench through signoff"
        exit 2
    }
}

# Sizes of the present OTA (xschem/ota.sch) and the replica drops of the bias cell
set present {
    input_w 288 input_l 0.5 input_nf 24 tail_w 264 tail_nf 22 tail_ma 1.44 fold_ma 0.98
    source_w 960 source_l 2 source_nf 96 pcasc_w 800 pcasc_l 1 pcasc_nf 80
    ncasc_w 80 ncasc_l 0.5 ncasc_nf 10 sink_w 64 sink_l 2 sink_nf 8
    source_drop 0.29 sink_drop 0.38 cross_ua 0 cross_w 10 boost 0
}

# Variants, each a change of the present sizes
set variants [list \
    present {} \
    dense_cascodes {pcasc_w 400 pcasc_l 0.5 pcasc_nf 40} \
    fold_ratio {tail_w 147 tail_nf 12 tail_ma 0.8 input_w 960 input_nf 80 pcasc_w 400 pcasc_l 0.5 pcasc_nf 40
        ncasc_w 240 ncasc_l 1 ncasc_nf 30 sink_w 128 sink_l 4 sink_nf 16 sink_drop 0.45} \
    cross_coupled {pcasc_w 400 pcasc_l 0.5 pcasc_nf 40 cross_ua 50} \
    boosted_fold_ratio {tail_w 147 tail_nf 12 tail_ma 0.8 input_w 960 input_nf 80 pcasc_w 400 pcasc_l 0.5 pcasc_nf 40
        ncasc_w 240 ncasc_l 1 ncasc_nf 30 sink_w 128 sink_l 4 sink_nf 16 sink_drop 0.45 boost 1}]

# Return a kit MOSFET line with its junction areas
proc mos {name drain gate source bulk type w l nf} {
    return "x$name $drain $gate $source $bulk sky130_fd_pr__$type L=$l W=$w nf=$nf\
        ad='int(($nf+1)/2)*$w/$nf*0.29' as='int(($nf+2)/2)*$w/$nf*0.29'\
        pd='2*int(($nf+1)/2)*($w/$nf+0.29)' ps='2*int(($nf+2)/2)*($w/$nf+0.29)'"
}

# Return the deck of one variant
proc deck {sizes} {
    global env
    dict with sizes {}
    set lines [list "* OTA sizing study at $env(SIGNOFF_CORNER)" ".include \"$env(SIGNOFF_HEADER)\""]

    # Core with its cascodes' gates on pins, boosted or not
    lappend lines ".subckt core vdda vssa inp inn outp outn vbp vbcp vbcn vbn cmg vbf"
    lappend lines [mos m1 foldn inp tail vssa nfet_01v8_lvt $input_w $input_l $input_nf]
    lappend lines [mos m2 foldp inn tail vssa nfet_01v8_lvt $input_w $input_l $input_nf]
    lappend lines [mos m0 tail vbn vssa vssa nfet_01v8 $tail_w 1 $tail_nf]
    lappend lines [mos m3 foldn vbp vdda vdda pfet_01v8 $source_w $source_l $source_nf]
    lappend lines [mos m4 foldp vbp vdda vdda pfet_01v8 $source_w $source_l $source_nf]
    set gates {vbcp vbcp}
    if {$boost} {
        # Each booster senses its folding node through a follower and drives its cascode's gate
        set gates {boostn boostp}
        foreach side {n p} {
            lappend lines [mos mf$side vdda fold$side shift$side vssa nfet_01v8_lvt 8 1 1]
            lappend lines [mos mfs$side shift$side vbn vssa vssa nfet_01v8 8 1 1]
            lappend lines [mos ma1$side boost$side shift$side atail$side vssa nfet_01v8_lvt 16 1 1]
            lappend lines [mos ma2$side mirror$side shiftr atail$side vssa nfet_01v8_lvt 16 1 1]
            lappend lines [mos mat$side atail$side vbn vssa vssa nfet_01v8 16 1 1]
            lappend lines [mos ma3$side mirror$side mirror$side vdda vdda pfet_01v8 16 1 1]
            lappend lines [mos ma4$side boost$side mirror$side vdda vdda pfet_01v8 16 1 1]
            lappend lines "cboost$side boost$side vdda 2p"
        }
        lappend lines [mos mfr vdda vbf shiftr vssa nfet_01v8_lvt 8 1 1]
        lappend lines [mos mfsr shiftr vbn vssa vssa nfet_01v8 8 1 1]
    }
    lappend lines [mos m5 outn [lindex $gates 0] foldn vdda pfet_01v8_lvt $pcasc_w $pcasc_l $pcasc_nf]
    lappend lines [mos m6 outp [lindex $gates 1] foldp vdda pfet_01v8_lvt $pcasc_w $pcasc_l $pcasc_nf]
    lappend lines [mos m7 outn vbcn sinkn vssa nfet_01v8_lvt $ncasc_w $ncasc_l $ncasc_nf]
    lappend lines [mos m8 outp vbcn sinkp vssa nfet_01v8_lvt $ncasc_w $ncasc_l $ncasc_nf]
    lappend lines [mos m9 sinkn cmg vssa vssa nfet_01v8 $sink_w $sink_l $sink_nf]
    lappend lines [mos m10 sinkp cmg vssa vssa nfet_01v8 $sink_w $sink_l $sink_nf]
    if {$cross_ua > 0} {
        # Cross-coupled pair on the folding nodes, a negative conductance for differential signals
        lappend lines [mos mx1 foldn foldp crosstail vssa nfet_01v8_lvt $cross_w 1 1]
        lappend lines [mos mx2 foldp foldn crosstail vssa nfet_01v8_lvt $cross_w 1 1]
        lappend lines "ix crosstail vssa ${cross_ua}u"
    }
    lappend lines ".ends"

    # Bias gates from one finger of each device at its share of the current
    set tail [expr {$tail_ma * 1e-3}]
    set fold [expr {$fold_ma * 1e-3}]
    set branch [expr {$fold - $tail / 2}]
    lappend lines "vdda vdda 0 {vdd}" "vcm vcm 0 0.9" "vbf vbf 0 {vdd - $source_drop}"
    lappend lines "ibp vbp 0 [expr {$fold / $source_nf}]" [mos rf vbp vbp vdda vdda pfet_01v8 [expr {double($source_w) / $source_nf}] $source_l 1]
    lappend lines "ibn vdda vbn [expr {$tail / $tail_nf}]" [mos rt vbn vbn 0 0 nfet_01v8 [expr {double($tail_w) / $tail_nf}] 1 1]
    lappend lines "vrp vdda xp $source_drop" "ibcp vbcp 0 [expr {$branch / $pcasc_nf}]" \
        [mos rc vbcp vbcp xp vdda pfet_01v8_lvt [expr {double($pcasc_w) / $pcasc_nf}] $pcasc_l 1]
    lappend lines "vrn xn 0 $sink_drop" "ibcn vdda vbcn [expr {$branch / $ncasc_nf}]" \
        [mos rn vbcn vbcn xn 0 nfet_01v8_lvt [expr {double($ncasc_w) / $ncasc_nf}] $ncasc_l 1]
    lappend lines "ibs vdda vbs [expr {$branch / $sink_nf}]" [mos rk vbs vbs 0 0 nfet_01v8 [expr {double($sink_w) / $sink_nf}] $sink_l 1]

    # Open-loop copies at zero and at the 0.45 V swing edges, 3.5 pF a side
    foreach {copy edge} {mid 0 high 0.45 low -0.45} {
        lappend lines "x$copy vdda 0 ${copy}ip ${copy}in ${copy}p ${copy}n vbp vbcp vbcn vbn ${copy}g vbf core"
        lappend lines "e${copy}g ${copy}g 0 vol='v(vbs) + 30*((v(${copy}p)+v(${copy}n))/2 - 0.9)'"
        lappend lines "e${copy}fp ${copy}fp 0 vol='v(${copy}n) + $edge/2'" "e${copy}fn ${copy}fn 0 vol='v(${copy}p) - $edge/2'"
        lappend lines "l${copy}p ${copy}fp ${copy}ip 1e9" "l${copy}n ${copy}fn ${copy}in 1e9"
        lappend lines "c${copy}ap acp ${copy}ip 1" "c${copy}an acn ${copy}in 1" "c${copy}lp ${copy}p 0 3.5p" "c${copy}ln ${copy}n 0 3.5p"
    }
    lappend lines "vac acp 0 dc 0 ac 0.5" "eacn acn 0 acp 0 -1"

    # Closed-loop copy for noise: the recursion in phase B
    lappend lines ".subckt units top bot n=1" "xc top bot sky130_fd_pr__cap_mim_m3_1 W={5.3*sqrt(n)-0.15} L={5.3*sqrt(n)-0.15} MF=1" ".ends"
    lappend lines "xnoise vdda 0 ninp ninn noutp noutn vbp vbcp vbcn vbn ng vbf core"
    lappend lines "eng ng 0 vol='v(vbs) + 30*((v(noutp)+v(noutn))/2 - 0.9)'" "vncm ncm 0 dc 0.9 ac 1"
    lappend lines "xcfp noutp ninn units n=128" "xcfn noutn ninp units n=128" "xcip ninp ncm units n=390" "xcin ninn ncm units n=390"
    lappend lines "xclp noutp ncm units n=9" "xcln noutn ncm units n=9" "rfp noutp ninn 1g noisy=0" "rfn noutn ninp 1g noisy=0"

    # Start the folding nodes, outputs and boosters near their operating point, where the
    # search can fail from zero
    foreach {copy out} {xmid mid xhigh high xlow low xnoise nout} {
        lappend lines ".nodeset v($copy.foldn)={vdd - $source_drop} v($copy.foldp)={vdd - $source_drop} v(${out}p)=0.9 v(${out}n)=0.9"
        if {$boost} {
            lappend lines ".nodeset v($copy.boostn)={vdd - $source_drop - 0.6} v($copy.boostp)={vdd - $source_drop - 0.6}"
        }
    }

    # Gain and its sign at 10 Hz, noise factor, and the margin at unity feedback into 3.5 pF
    lappend lines ".control" "op"
    foreach {copy edge} {mid 0 high 0.45 low -0.45 nout 0} {
        lappend lines "let common = (v(${copy}p) + v(${copy}n)) / 2 - 0.9" "let difference = v(${copy}p) - v(${copy}n) - $edge"
        lappend lines "echo \"operating point $copy \$&common \$&difference\""
    }
    lappend lines "ac dec 10 10 100"
    lappend lines "let mid = v(midp) - v(midn)" "let edge = min(db(v(highp) - v(highn))\[0\], db(v(lowp) - v(lown))\[0\])"
    lappend lines "let gain_mid = db(mid)\[0\]" "let sign = real(mid)\[0\] / abs(mid\[0\])"
    lappend lines {echo "gain_mid_db = $&gain_mid"} {echo "gain_edge_db = $&edge"} {echo "dc_sign = $&sign"}
    lappend lines "noise v(noutp,noutn) vncm dec 20 1 10g 10000" "setplot noise2"
    lappend lines "let pair = onoise_total.m.xnoise.xm1.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xnoise.xm2.msky130_fd_pr__nfet_01v8_lvt^2"
    lappend lines "let factor = onoise_total^2 / pair" {echo "noise_factor = $&factor"}
    lappend lines "ac dec 40 1e5 2e10" "let loop = v(midp) - v(midn)" "let magnitude = db(loop)" "let phase = cph(loop) * 180 / pi"
    lappend lines "meas ac crossover when magnitude=0 fall=1" "meas ac crossing_phase find phase when magnitude=0 fall=1"
    lappend lines "let margin = 180 + crossing_phase" {echo "unity_margin_deg = $&margin"} ".endc" ".end"
    return [join $lines \n]
}

# Run every variant and print its figures under its name
foreach {name change} $variants {
    set sizes [dict merge $present $change]
    set folder [file join $env(SIGNOFF_DIR) $name]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [deck $sizes]
    close $channel
    puts "running $name"
    flush stdout
    if {[catch {exec ngspice -b [file join $folder deck.sp] > [file join $folder run.log] 2>@1} message]} {
        puts stderr "ngspice run $name failed: $message"
        exit 1
    }
    set channel [open [file join $folder run.log] r]
    set text [read $channel]
    close $channel
    # The controlled sources' loops defeat ngspice's first operating-point search, and true
    # gmin stepping finds the point, so that note is dropped here and the point is judged
    # by its outputs instead: every copy within 20 mV of vcm and 5 mV of its set output.
    regsub -all -line {^Warning: Dynamic gmin stepping failed$} $text {} checked
    logs::check_run $checked $name [file join $folder run.log]
    set points [regexp -all -inline -line {^operating point (\S+) (\S+) (\S+)$} $text]
    if {[llength $points] != 16} {
        puts stderr "ngspice run $name printed [expr {[llength $points] / 4}] of 4 operating points"
        exit 1
    }
    foreach {line copy common difference} $points {
        if {abs($common) > 0.02 || abs($difference) > 0.005} {
            puts stderr "ngspice run $name: copy $copy sits $common V from vcm and $difference V from its set output"
            exit 1
        }
    }
    foreach figure {gain_mid_db gain_edge_db dc_sign noise_factor unity_margin_deg} {
        puts [format "%s_%s = %.4g" $name $figure [logs::value $text $figure]]
    }
}
