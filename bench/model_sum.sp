* Summing OTA step, for the model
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
Xota vdda 0 inp inn outp outn vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b rst rstb cm cm ota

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

* Start from the OTA's reset state, with its outputs at vcm and its CMFB sense node at
* vbs, released before the first phase edge. Without it the sense node and the OTA's
* inputs float at the operating point, the outputs started near 0.13 V at tt, and their
* common mode was still 58 mV short of its final value at 400 ns, where the step is
* fitted. The OTA's inputs and the capacitor plates, which only open switches reach, are
* held at vcm for the operating point.
Vrst rst 0 pwl(0 {vdd} 0.2n {vdd} 0.4n 0)
Vrstb rstb 0 pwl(0 0 0.2n 0 0.4n {vdd})
.ic v(inp)=0.9 v(inn)=0.9 v(tp)=0.9 v(bp)=0.9 v(tn)=0.9 v(bn)=0.9 v(wp)=0.9 v(wn)=0.9

.control
save v(outp) v(outn) v(ph1)
tran 0.05n 450n 0 0.2n
wrdata summing_step.txt v(outp)-v(outn) v(ph1)
.endc
.end
