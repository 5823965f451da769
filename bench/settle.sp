* recursion section settling
.include $ROOT/spice/recursion.spice

xrec wp wn voutp voutn vcm pa_e pa_l pb_e pb_l d2a_trk d2a_dmp d2b_trk d2b_dmp rec_rst trim0 trim1 trim2
+ vbp vbcp vbcn vbn vdda vssa vddd vssd recursion
xbias vdda vssa ibias vbp vbcp vbcn vbn bias

* supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
vssd vssd 0 0
ibias vdda ibias 20u
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 50
ccm vcm 0 100p

* summing output steps: +0.4 V for the first step, then -0.2 V for a 0.6 V step
vwp wp_source 0 pwl(0 0.9 990n 0.9 990.5n 1.1 1790n 1.1 1790.5n 0.8)
vwn wn_source 0 pwl(0 0.9 990n 0.9 990.5n 0.7 1790n 0.7 1790.5n 1.0)
rwp wp_source wp 50
rwn wn_source wn 50

* phases with 0.2 ns edges and 1 ns gaps, 10 MHz
vpa_e pa_e 0 pulse(0 {vddd} 1.0n 0.2n 0.2n 48.0n 100n)
vpa_l pa_l 0 pulse(0 {vddd} 1.0n 0.2n 0.2n 48.8n 100n)
vpb_e pb_e 0 pulse(0 {vddd} 51.0n 0.2n 0.2n 48.0n 100n)
vpb_l pb_l 0 pulse(0 {vddd} 51.0n 0.2n 0.2n 48.8n 100n)

* C_D2 ping-pong enables, each changing while its own phase is low
vd2a_trk d2a_trk 0 pulse(0 {vddd} 166.7n 0.2n 0.2n 99.6n 200n)
vd2b_dmp d2b_dmp 0 pulse(0 {vddd} 233.3n 0.2n 0.2n 99.6n 200n)
vd2b_trk d2b_trk 0 pulse(0 {vddd} 66.7n 0.2n 0.2n 99.6n 200n)
vd2a_dmp d2a_dmp 0 pulse(0 {vddd} 133.3n 0.2n 0.2n 99.6n 200n)
vrec_rst rec_rst 0 pwl(0 {vddd} 233.3n {vddd} 233.5n 0)

* code 7, the largest C_E load
vtrim0 trim0 0 {vddd}
vtrim1 trim1 0 {vddd}
vtrim2 trim2 0 {vddd}

* ADC sampling network, tracking from 0 to 33 ns of each period
vadc adc_on 0 pulse(0 {vddd} 0.2n 0.2n 0.2n 32.9n 100n)
vadcb adc_off 0 pulse({vddd} 0 0.2n 0.2n 0.2n 32.9n 100n)
xadc_np hold_p adc_on voutp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_pp hold_p adc_off voutp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_cp hold_p 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xadc_nn hold_n adc_on voutn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_pn hold_n adc_off voutn vdda sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_cn hold_n 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1

.control
save v(voutp) v(voutn) v(pb_e)
tran 0.2n 2000n
wrdata settle.txt v(voutp)-v(voutn) (v(voutp)+v(voutn))/2
.endc
.end
