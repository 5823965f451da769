* OTA gain at the swing edge and noise factor
.options num_threads=1
.param cu_side = 5.3
.param edge = 0.45

* Supplies, bias and frozen CMFB phases (ph1 on)
Vdda vdda 0 {vdd}
Ib vdda ibias 20u
Rib vdda ibias 10meg noisy=0
Vcm vcm 0 0.9
Vph1 ph1 0 {vddd}
Vph1b ph1b 0 0
Vph2 ph2 0 0
Vph2b ph2b 0 {vddd}
Xbias vdda 0 ibias vbp vbcp vbcn vbn vbs bias

* Open-loop copy, held by a DC-only loop at a differential output of out_dc
.subckt gaincopy vdda vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b outp outn out_dc=0
Xo vdda 0 inp inn outp outn vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b 0 vdda cms cmg ota
Efp fbp 0 vol='v(outn) + out_dc/2'
Efn fbn 0 vol='v(outp) - out_dc/2'
Lp fbp inp 1e9
Ln fbn inn 1e9
Vac acp 0 dc 0 ac 0.5
Eacn acn 0 acp 0 -1
Cp acp inp 1
Cn acn inn 1
Clp outp 0 3p
Cln outn 0 3p
* Hold the sense node at the charge the refresh capacitors leave on it
Ecm cmset 0 vol='(v(outp)+v(outn))/2 - v(vcm) + v(vbs)'
Rcm cmset cms 1g
Rjoin cms cmg 1
.ends
Xmid vdda vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b midp midn gaincopy out_dc=0
Xhigh vdda vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b highp highn gaincopy out_dc={edge}
Xlow vdda vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b lowp lown gaincopy out_dc={-edge}

* Closed-loop copy for noise, with its own bias: the recursion in phase B
* (C_D0 feedback, C_W, C_E and C_D2 at the input, 9 units of load)
.subckt units top bot n=1
XC top bot sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(n)-0.15} L={cu_side*sqrt(n)-0.15} MF=1
.ends
Ibn vdda ibiasn 20u
Ribn vdda ibiasn 10meg noisy=0
Xbiasn vdda 0 ibiasn nvbp nvbcp nvbcn nvbn nvbs bias
Vcmn ncm_src 0 dc 0.9 ac 1
Rcmn ncm_src ncm 50 noisy=0
Ccmn ncm 0 100p
Xnoise vdda 0 ninp ninn noutp noutn ncm nvbp nvbcp nvbcn nvbn nvbs ph1 ph1b ph2 ph2b 0 vdda ncms ncmg ota
XCfp noutp ninn units n=128
XCfn noutn ninp units n=128
XCip ninp ncm units n=390
XCin ninn ncm units n=390
XClp noutp ncm units n=9
XCln noutn ncm units n=9
Rfp noutp ninn 1g noisy=0
Rfn noutn ninp 1g noisy=0
Ecmn ncmset 0 vol='(v(noutp)+v(noutn))/2 - v(ncm) + v(nvbs)'
Rcmsetn ncmset ncms 1g noisy=0
Rjoinn ncms ncmg 1 noisy=0

.control
op

* Check the operating point of every copy. The gain copies only need an output common
* mode near vcm, so a bias fault that shifts it by tens of mV still gives its gain figure.
set gainfail = 0
set noisefail = 0
foreach c mid high low
  let ocm = (v({$c}p) + v({$c}n))/2 - v(vcm)
  echo "$c copy: output common mode $&ocm V from vcm"
  if abs(ocm) > 0.05
    echo "gain copy $c off its operating point, no gain figure: the $c copy's output common mode is $&ocm V from vcm"
    set gainfail = 1
  end
end
let ocm = (v(noutp) + v(noutn))/2 - v(ncm)
let odm = v(noutp) - v(noutn)
if abs(ocm) > 0.02 or abs(odm) > 0.005
  echo "noise copy off its operating point, no noise figure: it sits at $&ocm V common mode and $&odm V differential"
  set noisefail = 1
end
let dm_high = v(highp) - v(highn)
let dm_low = v(lowp) - v(lown)
echo "edge copies at $&dm_high V and $&dm_low V differential"

* Take the gain at 10 Hz, far below the dominant pole
ac dec 10 10 100
let g_mid = db(v(midp) - v(midn))
let g_high = db(v(highp) - v(highn))
let g_low = db(v(lowp) - v(lown))
let a_mid = g_mid[0]
let a_edge = min(g_high[0], g_low[0])
if $gainfail = 0
  echo "gain_mid_db = $&a_mid"
  echo "gain_edge_db = $&a_edge"
end

* Integrate the output noise over the closed-loop bandwidth
noise v(noutp,noutn) Vcmn dec 20 1 10g 10000
setplot noise2
let pair = onoise_total.m.xnoise.xm1.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xnoise.xm2.msky130_fd_pr__nfet_01v8_lvt^2
let nf = onoise_total^2 / pair

* Print each group's share of the output noise power
let share_pair = 100 * pair / onoise_total^2
let share_sources = 100 * (onoise_total.m.xnoise.xm3.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xnoise.xm4.msky130_fd_pr__pfet_01v8^2) / onoise_total^2
let share_cascodes = 100 * (onoise_total.m.xnoise.xm5.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xnoise.xm6.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xnoise.xm7.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xnoise.xm8.msky130_fd_pr__nfet_01v8_lvt^2) / onoise_total^2
let share_sinks = 100 * (onoise_total.m.xnoise.xm9.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xnoise.xm10.msky130_fd_pr__nfet_01v8^2) / onoise_total^2
let total_uv = 1e6 * onoise_total
echo "noise shares in percent: input pair $&share_pair, folding sources $&share_sources, cascodes $&share_cascodes, sinks $&share_sinks; total $&total_uv uVrms"
if $noisefail = 0
  echo "noise_factor = $&nf"
end
.endc
.end
