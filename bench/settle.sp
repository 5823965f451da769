* recursion section settling

* C_W, C_D0, C_D1 at code 7 and C_D2 counts, which set the summing output that makes
* each output step
.param cw_units = 180
.param cd0_units = 128
.param cd1_units = 46
.param cd2_units = 36
.param w_step = {0.4 * cd0_units / cw_units}

* One period at the first step's input runs between the two steps. It leaves the output
* at 0.4 V less its C_D1 share, with C_D2 holding the held 0.4 V.
.param y_between = {0.4 * (1 - cd1_units / cd0_units)}
.param w_back = {(y_between - 0.6 + (cd1_units * y_between + cd2_units * 0.4) / cd0_units) * cd0_units / cw_units}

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

* Summing output steps, each in the phase B before the period that transfers it: a 0.4 V
* output step from rest, and a -0.6 V step in the second period after the first long
* phase B. The first step comes eight outputs after reset release, because the zero-input
* offset is the mean of the last four. The recursion's start error falls by its pole
* radius, sqrt(C_D2/C_D0) = 0.53, a period, so the mean of the fifth to eighth outputs
* lies within 0.4 % of the offset.
vwp wp_source 0 pwl(0 0.9 990n 0.9 990.5n {0.9 + w_step / 2} 1590n {0.9 + w_step / 2} 1590.5n {0.9 + w_back / 2})
vwn wn_source 0 pwl(0 0.9 990n 0.9 990.5n {0.9 - w_step / 2} 1590n {0.9 - w_step / 2} 1590.5n {0.9 - w_back / 2})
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

* Hold phase B of each measured step for 400 ns more, so that the step is judged
* against its true final value. The hold starts 60 ns into a period that starts on a
* multiple of 200 ns and lasts two C_D2 periods, and changes only while phase B is
* high and phase A, the C_D2 copy due next and the ADC are off. Every edge therefore
* stays that of the free-running sources, and the ping-pong resumes in step.
vhold hold 0 pwl(0 0 1060n 0 1060.2n {vddd} 1460n {vddd} 1460.2n 0 1660n 0 1660.2n {vddd} 2060n {vddd} 2060.2n 0)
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

.control
save v(voutp) v(voutn) v(pb_e) v(wp) v(wn) v(trim0) v(trim1) v(trim2) v(vddd) v(adc_on)
* Steps of at most 0.5 ns. The settling time interpolates the exit from the band
* between two points, and against steps of at most 0.2 ns it read 0.026 ns less at tt,
* 85 C and 0.015 ns less at ss_cold, 85 C on the extracted section, for 68 % and 85 %
* of the CPU time.
tran 0.2n 2160n 0 0.5n
wrdata settle.txt v(voutp)-v(voutn) (v(voutp)+v(voutn))/2 v(pb_e) v(wp)-v(wn) (v(trim0)+2*v(trim1)+4*v(trim2))/v(vddd) v(adc_on)
.endc
.end
