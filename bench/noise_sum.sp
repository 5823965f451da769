* Summing OTA noise in phase A
.options num_threads=1

* Unit side and the C_FS and C_W counts
.param cu_side = 5.3
.param cfs_units = 90
.param cw_units = 180

* Supplies and frozen phase A clocks
Vdda vdda 0 {vdd}
Vph1 ph1 0 {vddd}
Vph1b ph1b 0 0
Vph2 ph2 0 0
Vph2b ph2b 0 {vddd}

* Bench sources are kept noiseless so that only the OTA and its bias are counted
Ib vdda ibias 20u
Rib vdda ibias 10meg noisy=0
Vcm vcm_src 0 dc 0.9 ac 1
Rcm vcm_src vcm 50 noisy=0
Ccm vcm 0 100p

Xbias vdda 0 ibias vbp vbcp vbcn vbn vbs bias
Xota vdda 0 inp inn outp outn vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b 0 vdda cm cm ota

* C_FS feedback, dumping capacitors and C_W behind its phase A switch. The switches' own noise
* is a kT/C term, so it is taken out of the total below; the switch still filters the OTA's
* noise on its way to C_W.
XCfp outp inn sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(cfs_units)-0.15} L={cu_side*sqrt(cfs_units)-0.15} MF=1 m=1
XCfn outn inp sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(cfs_units)-0.15} L={cu_side*sqrt(cfs_units)-0.15} MF=1 m=1
XCdp inp vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*10-0.15} L={cu_side*10-0.15} MF=1 m=1
XCdn inn vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*10-0.15} L={cu_side*10-0.15} MF=1 m=1
XSwp outp cwp ph1 ph1b vdda 0 sw_l
XSwn outn cwn ph1 ph1b vdda 0 sw_l
XCwp cwp vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(cw_units)-0.15} L={cu_side*sqrt(cw_units)-0.15} MF=1 m=1
XCwn cwn vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(cw_units)-0.15} L={cu_side*sqrt(cw_units)-0.15} MF=1 m=1

* Wire loads of spice/ in phase A. The summing node carries 572 fF of its own and the top
* plates of the 11 dumping copies (203 fF), the output 417 fF.
Cip inp 0 775f
Cin inn 0 775f
Cpp outp 0 417f
Cpn outn 0 417f

* Compensation plates, their bottoms floating behind the open ground switch in phase A
XClp outp lp sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(128)-0.15} L={cu_side*sqrt(128)-0.15} MF=1 m=1
XCln outn ln sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(128)-0.15} L={cu_side*sqrt(128)-0.15} MF=1 m=1
XMlp lp ph2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMln ln ph2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
Rlp lp 0 1g noisy=0
Rln ln 0 1g noisy=0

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

* Integrate the differential noise on C_W over the closed-loop bandwidth, less the switches' own
noise v(cwp,cwn) Vcm dec 20 1 10g 10000
setplot noise2
let switches = 0
foreach side p n
  foreach device xmn1.msky130_fd_pr__nfet_01v8_lvt xmn2.msky130_fd_pr__nfet_01v8_lvt xmp1.msky130_fd_pr__pfet_01v8_lvt xmp2.msky130_fd_pr__pfet_01v8_lvt
    let switches = switches + onoise_total.m.xsw{$side}.{$device}^2
  end
  let switches = switches + onoise_total.m.xml{$side}.msky130_fd_pr__nfet_01v8^2
end
let onoise_v = sqrt(onoise_total^2 - switches)
let switches_v = sqrt(switches)
echo "switch noise on C_W $&switches_v V, taken out"
echo "onoise_sum_v = $&onoise_v"
.endc
.end
