* Recursion OTA noise in phase B
.options num_threads=1

* Unit side and the C_W count
.param cu_side = 5.3
.param cw_units = 180

* Supplies and frozen phase B clocks
Vdda vdda 0 {vdd}
Vph1 ph1 0 0
Vph1b ph1b 0 {vddd}
Vph2 ph2 0 {vddd}
Vph2b ph2b 0 0

* Bench sources are kept noiseless so that only the OTA and its bias are counted
Ib vdda ibias 20u
Rib vdda ibias 10meg noisy=0
Vcm vcm_src 0 dc 0.9 ac 1
Rcm vcm_src vcm 50 noisy=0
Ccm vcm 0 100p

Xbias vdda 0 ibias vbp vbcp vbcn vbn vbs bias
Xota vdda 0 inp inn outp outn vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b 0 vdda cm cm ota

* C_D0 feedback, C_W with C_E and C_D2 at code 7 (210 units) at the input, the ADC at the output
XCfp outp inn sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(128)-0.15} L={cu_side*sqrt(128)-0.15} MF=1 m=1
XCfn outn inp sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(128)-0.15} L={cu_side*sqrt(128)-0.15} MF=1 m=1
XCip inp vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(cw_units+210)-0.15} L={cu_side*sqrt(cw_units+210)-0.15} MF=1 m=1
XCin inn vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(cw_units+210)-0.15} L={cu_side*sqrt(cw_units+210)-0.15} MF=1 m=1
* Wiring of the summing nodes xs_p and xs_n, 1.41 pF each in the recursion section's
* extraction without the coupling between C_D0's own plates (design note "Wire loads")
cxs_p inp vcm 1.41p
cxs_n inn vcm 1.41p
XCpp outp vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*3-0.15} L={cu_side*3-0.15} MF=1 m=1
XCpn outn vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*3-0.15} L={cu_side*3-0.15} MF=1 m=1

* Voltage across each C_D0, which holds the phase's noise once the transfer switches open
Eheldp heldp 0 outp inn 1
Eheldn heldn 0 outn inp 1

* Bench-only DC paths, noiseless
Rfp outp inn 1g noisy=0
Rfn outn inp 1g noisy=0
Ecmset cmset 0 vol='(v(outp)+v(outn))/2 - v(vcm) + v(vbs)'
Rcmset cmset cm 1g noisy=0

.control
set num_threads=1
op

* Check the operating point
let ocm = (v(outp) + v(outn))/2 - v(vcm)
let odm = v(outp) - v(outn)
echo "operating point: common mode $&ocm V from vcm, differential $&odm V"
if abs(ocm) > 0.02
  echo "Error: output common mode is $&ocm V from vcm"
end
if abs(odm) > 0.005
  echo "Error: differential output is $&odm V"
end

* Integrate the differential output noise and the noise held on C_D0 over the closed-loop bandwidth
noise v(outp,outn) Vcm dec 20 1 10g
setplot noise2
let onoise_v = onoise_total
echo "onoise_rec_v = $&onoise_v"
noise v(heldp,heldn) Vcm dec 20 1 10g
setplot noise4
let onoise_v = onoise_total
echo "onoise_transfer_v = $&onoise_v"
.endc
.end
