* Recursion step, for the model

* C_W, C_D0, C_D1 at code 7 and C_D2 counts, which set the summing output that makes
* a 0.4 V output step
.param cw_units = 180
.param cd0_units = 128
.param cd1_units = 46
.param cd2_units = 36
.param w_step = {0.4 * cd0_units / cw_units}

xrec wp wn voutp voutn voutp voutn cm cm vcm pa_e pa_l pb_e pb_l d2a_trk d2a_dmp d2b_trk d2b_dmp rec_rst
+ trim0 trim1 trim2 vbp vbcp vbcn vbn vbs vdda vssa vddd vssd recursion
xbias vdda vssa ibias vbp vbcp vbcn vbn vbs bias

* supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
vssd vssd 0 0
ibias vdda ibias 20u
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 50
ccm vcm 0 100p

* Summing output step in the phase B before the period that transfers it, two outputs
* after reset release
vwp wp_source 0 pwl(0 0.9 390n 0.9 390.5n {0.9 + w_step / 2})
vwn wn_source 0 pwl(0 0.9 390n 0.9 390.5n {0.9 - w_step / 2})
rwp wp_source wp 50
rwn wn_source wn 50

* free-running phases with 0.2 ns edges and 1 ns gaps, 10 MHz
vpa_e pa_e_run 0 pulse(0 {vddd} 1.0n 0.2n 0.2n 48.0n 100n)
vpa_l pa_l_run 0 pulse(0 {vddd} 1.0n 0.2n 0.2n 48.8n 100n)
vpb_e pb_e_run 0 pulse(0 {vddd} 51.0n 0.2n 0.2n 48.0n 100n)
vpb_l pb_l_run 0 pulse(0 {vddd} 51.0n 0.2n 0.2n 48.8n 100n)

* C_D2 ping-pong enables, each changing while its own phase is low
vd2a_trk d2a_trk 0 pulse(0 {vddd} 166.7n 0.2n 0.2n 99.6n 200n)
vd2b_dmp d2b_dmp_run 0 pulse(0 {vddd} 233.3n 0.2n 0.2n 99.6n 200n)
vd2b_trk d2b_trk 0 pulse(0 {vddd} 66.7n 0.2n 0.2n 99.6n 200n)
vd2a_dmp d2a_dmp_run 0 pulse(0 {vddd} 133.3n 0.2n 0.2n 99.6n 200n)
vrec_rst rec_rst 0 pwl(0 {vddd} 233.3n {vddd} 233.5n 0)

* Hold phase B of the step for 110 ns, over 20 time constants, so that the fit has the true
* final value
vhold hold 0 pwl(0 0 460n 0 460.2n {vddd})
bpa_e pa_e 0 v = min(v(pa_e_run), v(vddd) - v(hold))
bpa_l pa_l 0 v = min(v(pa_l_run), v(vddd) - v(hold))
bpb_e pb_e 0 v = max(v(pb_e_run), v(hold))
bpb_l pb_l 0 v = max(v(pb_l_run), v(hold))
bd2a_dmp d2a_dmp 0 v = min(v(d2a_dmp_run), v(vddd) - v(hold))
bd2b_dmp d2b_dmp 0 v = max(v(d2b_dmp_run), v(hold))

* code 7, the largest C_E load
vtrim0 trim0 0 {vddd}
vtrim1 trim1 0 {vddd}
vtrim2 trim2 0 {vddd}

* ADC sampling network, tracking from 0 to 33 ns of each period
vadc adc_on_run 0 pulse(0 {vddd} 0.2n 0.2n 0.2n 32.9n 100n)
vadcb adc_off_run 0 pulse({vddd} 0 0.2n 0.2n 0.2n 32.9n 100n)
badc adc_on 0 v = min(v(adc_on_run), v(vddd) - v(hold))
badcb adc_off 0 v = max(v(adc_off_run), v(hold))
xadc_np hold_p adc_on voutp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_pp hold_p adc_off voutp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_cp hold_p 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xadc_nn hold_n adc_on voutn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_pn hold_n adc_off voutn vdda sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_cn hold_n 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1

* Hold the capacitor plates that only open switches reach at vcm for the operating
* point, which ngspice does not find otherwise. The phases start low, so these plates float
* until the first phase edge.
.ic v(xrec.cwt_p)=0.9 v(xrec.cwt_n)=0.9
.ic v(xrec.cwb_p)=0.9 v(xrec.cwb_n)=0.9
.ic v(xrec.cet_p)=0.9 v(xrec.cet_n)=0.9
.ic v(xrec.ceb_p)=0.9 v(xrec.ceb_n)=0.9
.ic v(xrec.d2at_p)=0.9 v(xrec.d2at_n)=0.9
.ic v(xrec.d2ab_p)=0.9 v(xrec.d2ab_n)=0.9
.ic v(xrec.d2bt_p)=0.9 v(xrec.d2bt_n)=0.9
.ic v(xrec.d2bb_p)=0.9 v(xrec.d2bb_n)=0.9

.control
save v(voutp) v(voutn) v(pb_e) v(wp) v(wn) v(trim0) v(trim1) v(trim2) v(vddd) v(adc_on)
tran 0.2n 570n 0 0.5n
wrdata recursion_step.txt v(voutp)-v(voutn) v(pb_e)
.endc
.end
