* Summing OTA through phase A and phase B
.options num_threads=1

* Unit side and the C_FS and C_W counts
.param cu_side = 5.3
.param cfs_units = 90
.param cw_units = 180
.csparam cfs_count = {cfs_units}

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

* Input of 0.4 V differential, changing sign while phase A holds the bottom plates at vcm
Vinp vinp_src 0 pulse(0.7 1.1 110n 1n 1n 99n 200n)
Vinn vinn_src 0 pulse(1.1 0.7 110n 1n 1n 99n 200n)
Rinp vinp_src vinp 100
Rinn vinn_src vinn 100

Xbias vdda 0 ibias vbp vbcp vbcn vbn vbs bias
Xota vdda 0 inp inn outp outn vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b 0 vdda cm cm ota

* C_FS with its reset switch
XCfp outp inn sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(cfs_units)-0.15} L={cu_side*sqrt(cfs_units)-0.15} MF=1 m=1
XCfn outn inp sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(cfs_units)-0.15} L={cu_side*sqrt(cfs_units)-0.15} MF=1 m=1
XSrp inn outp ph2 ph2b vdda 0 sw_l
XSrn inp outn ph2 ph2b vdda 0 sw_l

* Dumping capacitors, sampling in phase B and dumping in phase A
XCdp tp bp sky130_fd_pr__cap_mim_m3_1 W={cu_side*10-0.15} L={cu_side*10-0.15} MF=1 m=1
XCdn tn bn sky130_fd_pr__cap_mim_m3_1 W={cu_side*10-0.15} L={cu_side*10-0.15} MF=1 m=1
XStp1 tp vcm ph2 ph2b vdda 0 sw_l
XStn1 tn vcm ph2 ph2b vdda 0 sw_l
XSbp1 bp vinp ph2 ph2b vdda 0 sw_l
XSbn1 bn vinn ph2 ph2b vdda 0 sw_l
XStp2 tp inn ph1 ph1b vdda 0 sw_l
XStn2 tn inp ph1 ph1b vdda 0 sw_l
XSbp2 bp vcm ph1 ph1b vdda 0 sw_l
XSbn2 bn vcm ph1 ph1b vdda 0 sw_l

* C_W samples in phase A and is emptied into the recursion in phase B
XCwp wp vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(cw_units)-0.15} L={cu_side*sqrt(cw_units)-0.15} MF=1 m=1
XCwn wn vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(cw_units)-0.15} L={cu_side*sqrt(cw_units)-0.15} MF=1 m=1
XSwp1 wp outp ph1 ph1b vdda 0 sw_l
XSwn1 wn outn ph1 ph1b vdda 0 sw_l
XSwp2 wp vcm ph2 ph2b vdda 0 sw_l
XSwn2 wn vcm ph2 ph2b vdda 0 sw_l

* Wire and switch parasitics and the 176-unit load kept at the output
XCpp outp vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(5.4)-0.15} L={cu_side*sqrt(5.4)-0.15} MF=1 m=1
XCpn outn vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(5.4)-0.15} L={cu_side*sqrt(5.4)-0.15} MF=1 m=1
XClp outp vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(176)-0.15} L={cu_side*sqrt(176)-0.15} MF=1 m=1
XCln outn vcm sky130_fd_pr__cap_mim_m3_1 W={cu_side*sqrt(176)-0.15} L={cu_side*sqrt(176)-0.15} MF=1 m=1

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(inp) v(inn)
tran 0.05n 2200n

let vd = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2 - v(vcm)

* Phase A at 2 us, after the CMFB has settled, the ideal output is 100 units over C_FS of 0.4 V
meas tran va find vd at=2045n
let gain_error_pct = (va/(0.4*100/cfs_count) - 1)*100
echo "sum_out_a_v = $&va"
echo "sum_gain_error_pct = $&gain_error_pct"
let band = abs(vd - va) - 0.01*abs(va)
let ta = 0
meas tran ta when band=0 cross=last from=2001n to=2045n
let settle_a = (ta - 2000.5e-9)*1e9
echo "sum_settle_1pct_ns = $&settle_a"

* Phase B that follows, the reset must not ring through zero
meas tran vb_min min vd from=2050.5n to=2095n
meas tran vb_end find vd at=2095n
let ring_pct = -vb_min/va*100
echo "sum_reset_undershoot_pct = $&ring_pct"
echo "sum_reset_residual_v = $&vb_end"
meas tran cm_dev max ocm from=2000n to=2200n
echo "sum_cm_max_v = $&cm_dev"
wrdata ota_sum_tran.txt vd ocm
.endc
.end
