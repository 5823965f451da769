* OTA loop gain in every phase
.options num_threads=1

* Unit side and the C_FS and C_W counts
.param cu_side = 5.3
.param cfs_units = 90
.param cw_units = 180
.param load_units = 128

* Supply
Vdda vdda 0 {vdd}

* Frozen clocks
Vph1on ph1on 0 {vddd}
Vph1off ph1off 0 0
Vph2on ph2on 0 {vddd}
Vph2off ph2off 0 0

* Capacitor of n units, one square MIM plate
.subckt units top bot n=1
XC top bot sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(n)-0.15} L={cu_side*sqrt(n)-0.15} MF=1 m=1
.ends

* OTA with its own bias, reference, loop probes and DC aids. Each loop gets its own vcm
* source, because the common-mode injection of one copy would otherwise move the others.
.subckt probed vdda vcm ph1 ph1b ph2 ph2b rp rn inp inn inj=0
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 50
Ccm vcm 0 100p
Ib vdda ibias 20u
Rib vdda ibias 10meg
Xb vdda 0 ibias vbp vbcp vbcn vbn vbs bias
* The reset preset is off, as in normal operation
Xo vdda 0 inp inn op on vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b 0 vdda cms cmg ota

* Differential probe at the outputs
Vap xp op dc 0 ac {0.5*(1-inj)}
Van xn on dc 0 ac {-0.5*(1-inj)}
Vbp xp rp 0
Vbn xn rn 0
Izp 0 xp dc 0 ac {0.5*inj}
Izn 0 xn dc 0 ac {-0.5*inj}

* Common-mode probe between the sense node and the sink gates
Vca xj cms dc 0 ac {1-inj}
Vcb xj cmg 0
Izc 0 xj dc 0 ac {inj}

* Hold the sense node at the charge the refresh capacitors leave on it. At DC this
* closes the CM loop, above a few hundred hertz the 1 Gohm drops out of the loop.
Ecmset cmset 0 vol='(v(op)+v(on))/2 - v(vcm) + v(vbs)'
Rcmset cmset cms 1g
.ends

* Summing OTA in phase A, C_FS feedback, dumping capacitors and C_W
.subckt sum_a vdda ph1on ph1off ph2on ph2off inj=0
Xp vdda vcm ph1on ph1off ph2off ph2on rp rn inp inn probed inj={inj}
XCfp rp inn units n={cfs_units}
XCfn rn inp units n={cfs_units}
Rfp rp inn 1g
Rfn rn inp 1g
XCdp inp vcm units n=100
XCdn inn vcm units n=100
XSwp rp wp ph1on ph1off vdda 0 sw_l
XSwn rn wn ph1on ph1off vdda 0 sw_l
XCwp wp vcm units n={cw_units}
XCwn wn vcm units n={cw_units}
XClp rp lp units n={load_units}
XCln rn ln units n={load_units}
XMlp lp ph1off 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMln ln ph1off 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Wire loads of spice/ in phase A. The summing node carries 572 fF of its own and the top
* plates of the 11 dumping copies (203 fF), the output 417 fF.
Cip inp 0 775f
Cin inn 0 775f
Cpp rp 0 417f
Cpn rn 0 417f
.ends

* Summing OTA in phase B, C_FS shorted by its reset switch
.subckt sum_b vdda ph1on ph1off ph2on ph2off inj=0
Xp vdda vcm ph1off ph1on ph2on ph2off rp rn inp inn probed inj={inj}
XCfp rp inn units n={cfs_units}
XCfn rn inp units n={cfs_units}
XSrp rp inn ph1on ph1off vdda 0 sw_l
XSrn rn inp ph1on ph1off vdda 0 sw_l

* Wire loads of spice/ in phase B, with every dump switch open
Cip inp 0 572f
Cin inn 0 572f
Cpp rp 0 417f
Cpn rn 0 417f

* Compensation plates, grounded at their bottom plates in phase B only
XClp rp lp units n={load_units}
XCln rn ln units n={load_units}
XMlp lp ph1on 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMln ln ph1on 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends

* Recursion section frozen in one phase, with its own bias and reference. The loop
* breaks between the OTA outputs (op, on) and the network's output pins (rp, rn), and
* between the CMFB sense node and the sink gates, so a drawn cell is probed as drawn.
.subckt recprobe vdda vddd vcm rp rn inj=0 pa=0 pb=0 rr=0
Vcm vcm_src 0 0.9
Rcm vcm_src vcm 50
Ccm vcm 0 100p
Ib vdda ibias 20u
Rib vdda ibias 10meg
Xb vdda 0 ibias vbp vbcp vbcn vbn vbs bias
Vw w_src 0 0.9
Rwp w_src wp 100
Rwn w_src wn 100
Vpa pa 0 {pa*vddd}
Vpb pb 0 {pb*vddd}
Vrr rr 0 {rr*vddd}
Vtrim trim 0 {vddd}
Von high 0 {vddd}
Voff low 0 0

* Copy A of C_D2 dumps in phase B and copy B tracks in phase A, code 7
Xr wp wn op on rp rn cms cmg vcm pa pa pb pb low high high low rr trim trim trim
+ vbp vbcp vbcn vbn vbs vdda 0 vddd 0 recursion

* Differential probe between the OTA outputs and the network
Vap xp op dc 0 ac {0.5*(1-inj)}
Van xn on dc 0 ac {-0.5*(1-inj)}
Vbp xp rp 0
Vbn xn rn 0
Izp 0 xp dc 0 ac {0.5*inj}
Izn 0 xn dc 0 ac {-0.5*inj}

* Common-mode probe between the sense node and the sink gates
Vca xj cms dc 0 ac {1-inj}
Vcb xj cmg 0
Izc 0 xj dc 0 ac {inj}
Ecmset cmset 0 vol='(v(op)+v(on))/2 - v(vcm) + v(vbs)'
Rcmset cmset cms 1g

* Bench-only DC paths across C_D0 and from every capacitor plate to vcm. They are
* 1 Mohm, not 1 Gohm, because at 85 C the switch leakage on the summing nodes pulls
* them 0.1 V through 1 Gohm. With 7 pF they drop out of the loop above 30 kHz, so
* the sweep starts at 100 kHz.
Rfp rp xr.xs_p 1meg
Rfn rn xr.xs_n 1meg
Rd_cwt_p xr.cwt_p vcm 1meg
Rd_cwt_n xr.cwt_n vcm 1meg
Rd_cwb_p xr.cwb_p vcm 1meg
Rd_cwb_n xr.cwb_n vcm 1meg
Rd_cet_p xr.cet_p vcm 1meg
Rd_cet_n xr.cet_n vcm 1meg
Rd_ceb_p xr.ceb_p vcm 1meg
Rd_ceb_n xr.ceb_n vcm 1meg
Rd_d2at_p xr.d2at_p vcm 1meg
Rd_d2at_n xr.d2at_n vcm 1meg
Rd_d2ab_p xr.d2ab_p vcm 1meg
Rd_d2ab_n xr.d2ab_n vcm 1meg
Rd_d2bt_p xr.d2bt_p vcm 1meg
Rd_d2bt_n xr.d2bt_n vcm 1meg
Rd_d2bb_p xr.d2bb_p vcm 1meg
Rd_d2bb_n xr.d2bb_n vcm 1meg
.ends

* Recursion in the phase that the control block sets: phase B, phase A holding its
* output, or phase A held in reset
.subckt rec vdda vddd inj=0 pa=0 pb=0 rr=0
Xp vdda vddd vcm rp rn recprobe inj={inj} pa={pa} pb={pb} rr={rr}
.ends

* Recursion phase and injection, stepped from the control block
.param rec_pa = 0
.param rec_pb = 1
.param rec_rr = 0
.param inj = 0

* One copy of each network. The summing networks stay in every step and are judged in
* the first only, because an .if that leaves them out makes ngspice lose the kit's
* parameters.
Xsum_a vdda ph1on ph1off ph2on ph2off sum_a inj={inj}
Xsum_b vdda ph1on ph1off ph2on ph2off sum_b inj={inj}
Vddd vddd 0 {vddd}
Xrec vdda vddd rec inj={inj} pa={rec_pa} pb={rec_pb} rr={rec_rr}

.control
set num_threads=1
setplot new
set results = $curplot
set opfail = 0
foreach step 1 2 3

  * Set the recursion's phase and the loops judged in it
  if $step = 1
    set instances = ( sum_a sum_b rec )
    set labels = ( sum_a sum_b rec_b )
  end
  if $step = 2
    alterparam rec_pa = 1
    alterparam rec_pb = 0
    set instances = ( rec )
    set labels = ( rec_a )
  end
  if $step = 3
    alterparam rec_rr = 1
    set instances = ( rec )
    set labels = ( rec_r )
  end

  * Check the operating point of every loop
  alterparam inj = 0
  reset
  op
  let k = 0
  foreach c $instances
    let k = k + 1
    set label = $labels[$&k]
    let ocm = (v(x{$c}.xp.op) + v(x{$c}.xp.on))/2 - v(x{$c}.vcm)
    let odm = v(x{$c}.xp.op) - v(x{$c}.xp.on)
    echo "op_$label: common mode $&ocm V from vcm, differential $&odm V"
    if abs(ocm) > 0.02
      echo "Error: $label output common mode is $&ocm V from vcm"
      set opfail = 1
    end
    if abs(odm) > 0.005
      echo "Error: $label differential output is $&odm V"
      set opfail = 1
    end
  end

  * Inject a voltage, then a current
  ac dec 40 100k 10g
  foreach c $instances
    let tv_dm_{$c} = -(v(x{$c}.xp.op) - v(x{$c}.xp.on))/(v(x{$c}.rp) - v(x{$c}.rn))
    let tv_cm_{$c} = -v(x{$c}.xp.cms)/v(x{$c}.xp.cmg)
  end
  set voltage_plot = $curplot
  alterparam inj = 1
  reset
  ac dec 40 100k 10g
  set current_plot = $curplot

  * Combine both injections into the loop gain (Middlebrook)
  let k = 0
  foreach c $instances
    let k = k + 1
    set label = $labels[$&k]
    let tv = {$voltage_plot}.tv_dm_{$c}
    let ti = (i(v.x{$c}.xp.vap) - i(v.x{$c}.xp.van))/(i(v.x{$c}.xp.vbp) - i(v.x{$c}.xp.vbn))
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let fu = 0
    let pm_dm = 180
    if vecmax(tdb) > 0
      meas ac fu when tdb=0 fall=1
      meas ac phu find tph at=fu
      let pm_dm = 180 + phu - 360 * floor((360 + phu) / 360)
    else
      echo "$label differential loop gain stays below 0 dB at every frequency, so it cannot oscillate: margin taken as 180 deg"
    end
    let g0 = tdb[0]
    echo "$label differential: loop gain $&g0 dB at 100 kHz, crossover $&fu Hz, margin $&pm_dm deg"

    let tv = {$voltage_plot}.tv_cm_{$c}
    let ti = i(v.x{$c}.xp.vca)/i(v.x{$c}.xp.vcb)
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let fu = 0
    let pm_cm = 180
    if vecmax(tdb) > 0
      meas ac fu when tdb=0 fall=1
      meas ac phu find tph at=fu
      let pm_cm = 180 + phu - 360 * floor((360 + phu) / 360)
    else
      echo "$label common-mode loop gain stays below 0 dB at every frequency, so it cannot oscillate: margin taken as 180 deg"
    end
    let g0 = tdb[0]
    echo "$label common mode: loop gain $&g0 dB at 100 kHz, crossover $&fu Hz, margin $&pm_cm deg"

    * Keep both margins in the results plot
    setplot $results
    let pm_dm_{$label} = {$current_plot}.pm_dm
    let pm_cm_{$label} = {$current_plot}.pm_cm
    setplot $current_plot
  end
end

* Report the worst case of each row
setplot $results
let bad = $opfail
let pm_hold = pm_dm_rec_a
if pm_dm_rec_r < pm_hold
  let pm_hold = pm_dm_rec_r
end
let pm_cm = pm_cm_sum_a
foreach c sum_b rec_b rec_a rec_r
  let pmx = pm_cm_{$c}
  if pmx < pm_cm
    let pm_cm = pmx
  end
end
* Print the margins only when every check ran
if bad = 0
  echo "pm_sum_deg = $&pm_dm_sum_a"
  echo "pm_sum_reset_deg = $&pm_dm_sum_b"
  echo "pm_rec_deg = $&pm_dm_rec_b"
  echo "pm_rec_hold_deg = $&pm_hold"
  echo "pm_cm_deg = $&pm_cm"
else
  echo "Error: $&bad loop checks failed, so no margin is printed"
end
.endc
.end
