* Recursion OTA settling a 0.6 V step
.options num_threads=1

* Unit side and the C_W count
.param cu_side = 5.3
.param cw_units = 180

* Supplies and reference
Vdda vdda 0 {vdd}
Ib vdda ibias 20u
Rib vdda ibias 10meg
Vcm vcm_src 0 0.9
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

* Reset of C_D0 until the CMFB has settled
Vrst rst_src 0 pwl(0 {vddd} 1990n {vddd} 1990.2n 0)
Vrstb rstb_src 0 pwl(0 0 1990n 0 1990.2n {vddd})
Rrst rst_src rst 100
Rrstb rstb_src rstb 100

* Summing output that takes the recursion to -0.3 V and then steps it by 0.6 V to +0.3 V
Vwp wp_src 0 pwl(0 0.75 2110n 0.75 2111n 1.2 2210n 1.2 2211n 0.9)
Vwn wn_src 0 pwl(0 1.05 2110n 1.05 2111n 0.6 2210n 0.6 2211n 0.9)
Rwp wp_src wp 100
Rwn wn_src wn 100

Xbias vdda 0 ibias vbp vbcp vbcn vbn vbs bias
Xota vdda 0 inp inn outp outn vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b 0 vdda cm cm ota

* C_D0 with its reset switch
XCfp outp inn sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(128)-0.15} L={cu_side*sqrt(128)-0.15} MF=1 m=1
XCfn outn inp sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(128)-0.15} L={cu_side*sqrt(128)-0.15} MF=1 m=1
XSrp inn outp rst rstb vdda 0 sw_l
XSrn inp outn rst rstb vdda 0 sw_l

* C_W samples in phase A and dumps in phase B with its plates swapped
XCwp cwp_a cwp_b sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(cw_units)-0.15} L={cu_side*sqrt(cw_units)-0.15} MF=1 m=1
XCwn cwn_a cwn_b sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(cw_units)-0.15} L={cu_side*sqrt(cw_units)-0.15} MF=1 m=1
XSw1 cwp_a wp ph1 ph1b vdda 0 sw_l
XSw2 cwn_a wn ph1 ph1b vdda 0 sw_l
XSw3 cwp_b vcm ph1 ph1b vdda 0 sw_l
XSw4 cwn_b vcm ph1 ph1b vdda 0 sw_l
XSw5 cwp_a vcm ph2 ph2b vdda 0 sw_l
XSw6 cwn_a vcm ph2 ph2b vdda 0 sw_l
XSw7 cwp_b inn ph2 ph2b vdda 0 sw_l
XSw8 cwn_b inp ph2 ph2b vdda 0 sw_l

* C_E and C_D2 as one 210-unit set, sampling the output in phase A and empty at the input in phase B
XCep cep_a cep_b sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(210)-0.15} L={cu_side*sqrt(210)-0.15} MF=1 m=1
XCen cen_a cen_b sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(210)-0.15} L={cu_side*sqrt(210)-0.15} MF=1 m=1
XSe1 cep_a outp ph1 ph1b vdda 0 sw_l
XSe2 cen_a outn ph1 ph1b vdda 0 sw_l
XSe3 cep_b vcm ph1 ph1b vdda 0 sw_l
XSe4 cen_b vcm ph1 ph1b vdda 0 sw_l
XSe5 cep_a vcm ph2 ph2b vdda 0 sw_l
XSe6 cen_a vcm ph2 ph2b vdda 0 sw_l
XSe7 cep_b vcm ph2 ph2b vdda 0 sw_l
XSe8 cen_b vcm ph2 ph2b vdda 0 sw_l
XCe2p cep2 vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(210)-0.15} L={cu_side*sqrt(210)-0.15} MF=1 m=1
XCe2n cen2 vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(210)-0.15} L={cu_side*sqrt(210)-0.15} MF=1 m=1
XSe9 cep2 inn ph2 ph2b vdda 0 sw_l
XSe10 cen2 inp ph2 ph2b vdda 0 sw_l
XSe11 cep2 vcm ph1 ph1b vdda 0 sw_l
XSe12 cen2 vcm ph1 ph1b vdda 0 sw_l

* ADC sampling capacitor
XCap outp vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*3-0.15} L={cu_side*3-0.15} MF=1 m=1
XCan outn vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*3-0.15} L={cu_side*3-0.15} MF=1 m=1

.control
set num_threads=1
save v(outp) v(outn) v(vcm)
tran 0.05n 2300n

let vd = v(outp) - v(outn)

* Transfer phase B from 2150.5 ns, settled value taken at its end
meas tran v0 find vd at=2150n
meas tran v1 find vd at=2195n
let step = v1 - v0
echo "rec_step_v = $&step"
let band = abs(vd - v1) - 0.001*abs(step)
let tb = 0
meas tran tb when band=0 cross=last from=2151n to=2195n
let settle_b = (tb - 2150.5e-9)*1e9
echo "rec_settle_ns = $&settle_b"

* Recovery from the C_E load step in the next phase A, read where the ADC samples
meas tran v33 find vd at=2233.5n
meas tran v45 find vd at=2245n
let recovery_error = (v33 - v45)/step*100
echo "rec_hold_error_33ns_pct = $&recovery_error"
wrdata ota_rec_step.txt vd
.endc
.end
