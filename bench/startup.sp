* OTA start-up on a supply ramp
.options num_threads=1

* Unit side and the C_FS and C_W counts
.param cu_side = 5.3
.param cfs_units = 90
.param cw_units = 180

* Supplies ramp from zero in 1 us
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})
Ib vdda ibias pwl(0 0 1u 20u)
Rib vdda ibias 10meg

* Reference from the ADC, ramping with its own supply
Vcm vcm_src 0 pwl(0 0 1u 0.9)
Rcm vcm_src vcm 50
Ccm vcm 0 100p

* Phases at 10 MHz with 0.2 ns edges and 5 ns gaps, through 100 ohm
Vph1 ph1_src 0 pulse(0 {vddd} 0.5n 0.2n 0.2n 44.8n 100n)
Vph1b ph1b_src 0 pulse({vddd} 0 0.5n 0.2n 0.2n 44.8n 100n)
Vph2 ph2_src 0 pulse(0 {vddd} 50.5n 0.2n 0.2n 44.8n 100n)
Vph2b ph2b_src 0 pulse({vddd} 0 50.5n 0.2n 0.2n 44.8n 100n)
Rph1 ph1_src ph1 100
Rph1b ph1b_src ph1b 100
Rph2 ph2_src ph2 100
Rph2b ph2b_src ph2b 100

Xbias vdda 0 ibias vbp vbcp vbcn vbn vbs bias
* The reset preset stays off, so the CMFB starts from the supply ramp on its own: the slower case
Xota vdda 0 inp inn outp outn vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b 0 vdda cm cm ota

* Summing network with its reset switch closed in phase B
XCfp outp inn sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(cfs_units)-0.15} L={cu_side*sqrt(cfs_units)-0.15} MF=1 m=1
XCfn outn inp sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(cfs_units)-0.15} L={cu_side*sqrt(cfs_units)-0.15} MF=1 m=1
XSrpn outp ph2 inn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSrpp outp ph2b inn vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSrnn outn ph2 inp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSrnp outn ph2b inp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCdp inp vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*10-0.15} L={cu_side*10-0.15} MF=1 m=1
XCdn inn vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*10-0.15} L={cu_side*10-0.15} MF=1 m=1
XCwp outp vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(cw_units)-0.15} L={cu_side*sqrt(cw_units)-0.15} MF=1 m=1
XCwn outn vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(cw_units)-0.15} L={cu_side*sqrt(cw_units)-0.15} MF=1 m=1

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(vdda) i(vdda)
tran 0.2n 4u uic

* Find the last time the output common mode is more than 20 mV from vcm
let err = abs((v(outp) + v(outn))/2 - v(vcm))
let last = length(err) - 1
let err_end = err[last]
echo "final common-mode error $&err_end V"
if err_end > 0.02
  echo "Error: output common mode has not settled within 20 mV by 4 us"
else
  let t_out = 0
  meas tran t_out when err=0.02 fall=last
  if t_out > 0
    let settle = t_out*1e6
    echo "settle_us = $&settle"
  else
    echo "Error: the output common mode never falls through 20 mV of vcm"
  end
end

* Report the supply current once settled
meas tran idd avg i(vdda) from=3u to=4u
let vsupply = v(vdda)
let power_mw = -idd*vsupply[last]*1e3
echo "startup_power_mw = $&power_mw"
.endc
.end
