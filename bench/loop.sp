* OTA loop gain in every phase
.include $ROOT/bench/pins.spice
.options num_threads=1

* Unit side and the C_FS and C_W counts
.param cu_side = 5.3
.param cfs_units = 64
.param cw_units = 128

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
Xb vdda 0 ibias vbp vbcp vbcn vbn vbs bias_pins
* The reset preset is off, as in normal operation
Xo vdda 0 inp inn op on vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b 0 vdda cms cmg ota_pins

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
Ecmset cmset 0 vol='(v(op)+v(on))/2 - v(vcm) + v(vbn)'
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
XCpp rp vcm units n=5.4
XCpn rn vcm units n=5.4
XClp rp vcm units n=8
XCln rn vcm units n=8
.ends

* Summing OTA in phase B, C_FS shorted by its reset switch
.subckt sum_b vdda ph1on ph1off ph2on ph2off inj=0
Xp vdda vcm ph1off ph1on ph2on ph2off rp rn inp inn probed inj={inj}
XCfp rp inn units n={cfs_units}
XCfn rn inp units n={cfs_units}
XSrp rp inn ph1on ph1off vdda 0 sw_l
XSrn rn inp ph1on ph1off vdda 0 sw_l
XCpp rp vcm units n=9
XCpn rn vcm units n=9
XCip inp vcm units n=2
XCin inn vcm units n=2

* Reset load of 8 units kept on each summing output. Without it the phase B margin
* falls to 45 deg at ff_hot with 0.5 pF of wiring.
XClp rp vcm units n=8
XCln rn vcm units n=8
.ends

* Recursion OTA in phase B, C_D0 feedback, C_W with C_E and C_D2 at code 7 (210 units) at the input
.subckt rec_b vdda ph1on ph1off ph2on ph2off inj=0
Xp vdda vcm ph1off ph1on ph2on ph2off rp rn inp inn probed inj={inj}
XCfp rp inn units n=128
XCfn rn inp units n=128
Rfp rp inn 1g
Rfn rn inp 1g
XCip inp vcm units n={cw_units+210}
XCin inn vcm units n={cw_units+210}
XCpp rp vcm units n=9
XCpn rn vcm units n=9
.ends

* Recursion OTA in phase A, holding through C_D0, loaded by C_E, C_D2 and the ADC
.subckt rec_a vdda ph1on ph1off ph2on ph2off inj=0
Xp vdda vcm ph1on ph1off ph2off ph2on rp rn inp inn probed inj={inj}
XCfp rp inn units n=128
XCfn rn inp units n=128
Rfp rp inn 1g
Rfn rn inp 1g
XCip inp vcm units n=2
XCin inn vcm units n=2
XCep rp vcm units n=210
XCen rn vcm units n=210
XCpp rp vcm units n=9
XCpn rn vcm units n=9
.ends

* Recursion OTA held in reset, C_D0 shorted, phase A load
.subckt rec_r vdda ph1on ph1off ph2on ph2off inj=0
Xp vdda vcm ph1on ph1off ph2off ph2on rp rn inp inn probed inj={inj}
XCfp rp inn units n=128
XCfn rn inp units n=128
XSrp rp inn ph1on ph1off vdda 0 sw_l
XSrn rn inp ph1on ph1off vdda 0 sw_l
XCip inp vcm units n=2
XCin inn vcm units n=2
XCep rp vcm units n=210
XCen rn vcm units n=210
XCpp rp vcm units n=9
XCpn rn vcm units n=9
.ends

* Voltage and current injection copies of each loop
Xsum_a_v vdda ph1on ph1off ph2on ph2off sum_a inj=0
Xsum_a_i vdda ph1on ph1off ph2on ph2off sum_a inj=1
Xsum_b_v vdda ph1on ph1off ph2on ph2off sum_b inj=0
Xsum_b_i vdda ph1on ph1off ph2on ph2off sum_b inj=1
Xrec_b_v vdda ph1on ph1off ph2on ph2off rec_b inj=0
Xrec_b_i vdda ph1on ph1off ph2on ph2off rec_b inj=1
Xrec_a_v vdda ph1on ph1off ph2on ph2off rec_a inj=0
Xrec_a_i vdda ph1on ph1off ph2on ph2off rec_a inj=1
Xrec_r_v vdda ph1on ph1off ph2on ph2off rec_r inj=0
Xrec_r_i vdda ph1on ph1off ph2on ph2off rec_r inj=1

.control
set num_threads=1
op

* Check the operating point of every loop
set opfail = 0
foreach c sum_a sum_b rec_b rec_a rec_r
  let ocm = (v(x{$c}_v.xp.op) + v(x{$c}_v.xp.on))/2 - v(x{$c}_v.vcm)
  let odm = v(x{$c}_v.xp.op) - v(x{$c}_v.xp.on)
  echo "op_$c: common mode $&ocm V from vcm, differential $&odm V"
  if abs(ocm) > 0.02
    echo "Error: $c output common mode is $&ocm V from vcm"
    set opfail = 1
  end
  if abs(odm) > 0.005
    echo "Error: $c differential output is $&odm V"
    set opfail = 1
  end
end

ac dec 40 1k 10g
let bad = $opfail

* Combine both injections into the loop gain (Middlebrook)
foreach c sum_a sum_b rec_b rec_a rec_r
  let tv = -(v(x{$c}_v.xp.op) - v(x{$c}_v.xp.on))/(v(x{$c}_v.rp) - v(x{$c}_v.rn))
  let ti = (i(v.x{$c}_i.xp.vap) - i(v.x{$c}_i.xp.van))/(i(v.x{$c}_i.xp.vbp) - i(v.x{$c}_i.xp.vbn))
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fu = 0
  meas ac fu when tdb=0 fall=1
  let pm_dm_{$c} = 0
  if fu > 0
    meas ac phu find tph at=fu
    let pm_dm_{$c} = 180 + phu
  else
    echo "Error: $c differential loop gain never crosses 0 dB"
    let bad = bad + 1
  end
  let g0 = tdb[0]
  let pmx = pm_dm_{$c}
  echo "$c differential: loop gain $&g0 dB at 1 kHz, crossover $&fu Hz, margin $&pmx deg"

  let tv = -v(x{$c}_v.xp.cms)/v(x{$c}_v.xp.cmg)
  let ti = i(v.x{$c}_i.xp.vca)/i(v.x{$c}_i.xp.vcb)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fu = 0
  meas ac fu when tdb=0 fall=1
  let pm_cm_{$c} = 0
  if fu > 0
    meas ac phu find tph at=fu
    let pm_cm_{$c} = 180 + phu
  else
    echo "Error: $c common-mode loop gain never crosses 0 dB"
    let bad = bad + 1
  end
  let g0 = tdb[0]
  let pmx = pm_cm_{$c}
  echo "$c common mode: loop gain $&g0 dB at 1 kHz, crossover $&fu Hz, margin $&pmx deg"
end

* Report the worst case of each row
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
