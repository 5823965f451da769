* Summing transfer fed with the charges of a full-scale tone
.include "$ROOT/spice/numerator.spice"
.include "$ROOT/spice/summing.spice"
.include "$ROOT/build/flow/seq_phases.spice"
.include "$ROOT/bench/sequencer.spice"
.model seq_core_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq_core.vvp"] delay=1e-12
.option klu chgtol=1e-13

* Clock period, reset release, tone, and the start of phase A in each output period
.param clock_period = {100n / 3}
.param release = 200n
.param tone = 1meg
.param phase_a = 11.9n

* Summing output of a 0.8 Vpp differential input tone at 1 MHz: 0.4 V times |Q| over C_FS
.param w_peak = 0.39148
.param feed_units = 98
.param cfs_units = 90

xseq clk rst_n trk_e0 trk_e1 trk_e2 trk_l0 trk_l1 trk_l2 pa_e pa_l pb_e pb_l
+ trk0_0 trk0_1 trk0_2 trk0_3 trk0_4 trk0_5 trk0_6 trk0_7 trk0_8 trk0_9 trk1_0 trk1_1 trk1_2 trk1_3
+ trk1_4 trk1_5 trk1_6 trk1_7 trk1_8 trk1_9 trk1_10 trk1_11 trk1_12 trk1_13 trk2_0 trk2_1 trk2_2
+ trk2_3 trk2_4 trk2_5 trk2_6 trk2_7 trk2_8 dmp0_0 dmp0_1 dmp0_2 dmp0_3 dmp0_4 dmp0_5 dmp0_6 dmp0_7
+ dmp0_8 dmp0_9 dmp1_0 dmp1_1 dmp1_2 dmp1_3 dmp1_4 dmp1_5 dmp1_6 dmp1_7 dmp1_8 dmp1_9 dmp1_10
+ dmp1_11 dmp1_12 dmp1_13 dmp2_0 dmp2_1 dmp2_2 dmp2_3 dmp2_4 dmp2_5 dmp2_6 dmp2_7 dmp2_8 d2a_trk
+ d2a_dmp d2b_trk d2b_dmp rec_rst clk_adc vddd vssd bench_sequencer

* Charge feeder
* The 98 units that the numerator dumps each period, as one copy that tracks a staircase
* in phase B and dumps in phase A. Seven sets of the large copy's switches in parallel
* match the conductance of the eleven copies that dump together. The units are C_FS's
* own and eight more, so that the ratio to C_FS holds at every capacitor corner.
xfeed ftp fbp ftn fbn cfs
xfeed_p1 ftp fbp sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1 m=1
xfeed_p2 ftp fbp sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1 m=1
xfeed_p3 ftp fbp sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1 m=1
xfeed_p4 ftp fbp sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1 m=1
xfeed_p5 ftp fbp sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1 m=1
xfeed_p6 ftp fbp sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1 m=1
xfeed_p7 ftp fbp sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1 m=1
xfeed_p8 ftp fbp sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1 m=1
xfeed_n1 ftn fbn sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1 m=1
xfeed_n2 ftn fbn sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1 m=1
xfeed_n3 ftn fbn sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1 m=1
xfeed_n4 ftn fbn sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1 m=1
xfeed_n5 ftn fbn sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1 m=1
xfeed_n6 ftn fbn sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1 m=1
xfeed_n7 ftn fbn sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1 m=1
xfeed_n8 ftn fbn sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1 m=1
xsw1 ftp fbp ftn fbn feedp feedn sump sumn vcm pb_e pb_l pa_e pa_l vddd vddd vdda vssa vddd vssd ncopy_l
xsw2 ftp fbp ftn fbn feedp feedn sump sumn vcm pb_e pb_l pa_e pa_l vddd vddd vdda vssa vddd vssd ncopy_l
xsw3 ftp fbp ftn fbn feedp feedn sump sumn vcm pb_e pb_l pa_e pa_l vddd vddd vdda vssa vddd vssd ncopy_l
xsw4 ftp fbp ftn fbn feedp feedn sump sumn vcm pb_e pb_l pa_e pa_l vddd vddd vdda vssa vddd vssd ncopy_l
xsw5 ftp fbp ftn fbn feedp feedn sump sumn vcm pb_e pb_l pa_e pa_l vddd vddd vdda vssa vddd vssd ncopy_l
xsw6 ftp fbp ftn fbn feedp feedn sump sumn vcm pb_e pb_l pa_e pa_l vddd vddd vdda vssa vddd vssd ncopy_l
xsw7 ftp fbp ftn fbn feedp feedn sump sumn vcm pb_e pb_l pa_e pa_l vddd vddd vdda vssa vddd vssd ncopy_l

* Staircase of the tone's summing charges, stepping in the middle of each phase A
.param step_time = {phase_a + 25n}
bfeed_p feedp_source 0 v = 0.9 + u(time - release) * w_peak * cfs_units / feed_units / 2
+ * sin(2 * pi * tone * floor((time - step_time) / 100n) * 100n)
bfeed_n feedn_source 0 v = 0.9 - u(time - release) * w_peak * cfs_units / feed_units / 2
+ * sin(2 * pi * tone * floor((time - step_time) / 100n) * 100n)
rfeed_p feedp_source feedp 100
rfeed_n feedn_source feedn 100

* Summing integrator, the top level's own level
xsummer sump sumn wp wn vcm pa_e pb_e rec_rst vbp vbcp vbcn vbn vbs vdda vssa vddd vssd summing

* Recursion section at code 3, the summing output's real load
xrec wp wn voutp voutn voutp voutn rec_cm rec_cm vcm pa_e pa_l pb_e pb_l d2a_trk d2a_dmp d2b_trk d2b_dmp
+ rec_rst trim0 trim1 trim2 vbp vbcp vbcn vbn vbs vdda vssa vddd vssd recursion
xbias vdda vssa ibias vbp vbcp vbcn vbn vbs bias
vtrim0 trim0 0 {vddd}
vtrim1 trim1 0 {vddd}
vtrim2 trim2 0 0

* Wire loads of the top level and the numerator, and the 26 dump drivers the feeder lacks
cw_wp wp vssa 80f
cw_wn wn vssa 80f
* The summing nodes' lines and the pins of the copies that the feeder leaves out: 775 fF a
* side at the top level in phase A (design note "Wire loads"), less the summing section's
* own 90 fF and the feeder's seven large copies' 99 fF
cw_sump sump vssa 586f
cw_sumn sumn vssa 586f
cw_vbp vbp vssa 96f
cw_vbcp vbcp vssa 96f
cw_vbcn vbcn vssa 96f
cw_vbn vbn vssa 96f
cw_vbs vbs vssa 96f
cw_pae pa_e vssd 0.8p
cw_pal pa_l vssd 0.8p

* ADC: 100 ohm bench switch from 2 ns after clk_adc falls, 0.5 pF of kit MIM a side
aadc_in [clk_adc] [adc_clock] adc_in
aadc_delay adc_clock adc_late adc_delay
aadc_out [adc_late] [adc_on] adc_out
.model adc_in adc_bridge(in_low={vddd / 2} in_high={vddd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model adc_delay d_buffer(rise_delay=2n fall_delay=2n)
.model adc_out dac_bridge(out_low=0 out_high={vddd} t_rise=0.2n t_fall=0.2n)
.model adc_switch sw(vt={vddd / 2} vh=0 ron=100 roff=1e12)
sadc_p hold_p voutp adc_on 0 adc_switch
sadc_n hold_n voutn adc_on 0 adc_switch
xadc_cp hold_p 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xadc_cn hold_n 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1

* Supplies, bias and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
vssd vssd 0 0
ibias vdda ibias 20u
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 50
ccm vcm 0 100p

* Clock and reset
vclk clk 0 pulse(0 {vddd} 10n 0.2n 0.2n {clock_period / 2 - 0.2n} {clock_period})
vrst rst_n 0 pwl(0 0 {release} 0 {release + 0.2n} {vddd})

.control
save v(wp) v(wn) v(pa_e) v(pb_e) v(feedp_source) v(feedn_source)
tran 1n 3.3u
wrdata summing.txt v(wp)-v(wn) v(pa_e) v(feedp_source)-v(feedn_source) v(pb_e)
.endc
.end
