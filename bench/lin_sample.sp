* Sampling network into an ideal virtual ground
.include "$ROOT/spice/numerator.spice"
.include "$ROOT/build/flow/seq_phases.spice"
.include "$ROOT/bench/sequencer.spice"
.model seq_core_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq_core.vvp"] delay=1e-12

* Run at the whole-filter runs' tolerances, because the numerator at reltol 1e-4 ran past
* 30 minutes. The whole filter's THD at tt read the same at reltol 1e-4 and 1e-14 C.
.option reltol=1e-3 klu chgtol=1e-13

* Clock period, reset release and the 0.8 Vpp differential tone
.param clock_period = {100n / 3}
.param release = 200n
.param tone = 1meg
.param peak = 0.4

xseq clk rst_n trk_e0 trk_e1 trk_e2 trk_l0 trk_l1 trk_l2 pa_e pa_l pb_e pb_l
+ trk0_0 trk0_1 trk0_2 trk0_3 trk0_4 trk0_5 trk0_6 trk0_7 trk0_8 trk0_9 trk1_0 trk1_1 trk1_2 trk1_3
+ trk1_4 trk1_5 trk1_6 trk1_7 trk1_8 trk1_9 trk1_10 trk1_11 trk1_12 trk1_13 trk2_0 trk2_1 trk2_2
+ trk2_3 trk2_4 trk2_5 trk2_6 trk2_7 trk2_8 dmp0_0 dmp0_1 dmp0_2 dmp0_3 dmp0_4 dmp0_5 dmp0_6 dmp0_7
+ dmp0_8 dmp0_9 dmp1_0 dmp1_1 dmp1_2 dmp1_3 dmp1_4 dmp1_5 dmp1_6 dmp1_7 dmp1_8 dmp1_9 dmp1_10
+ dmp1_11 dmp1_12 dmp1_13 dmp2_0 dmp2_1 dmp2_2 dmp2_3 dmp2_4 dmp2_5 dmp2_6 dmp2_7 dmp2_8 d2a_trk
+ d2a_dmp d2b_trk d2b_dmp rec_rst clk_adc vddd vssd bench_sequencer

xnum vinp vinn sump sumn vcm trk_e0 trk_e1 trk_e2 trk_l0 trk_l1 trk_l2 pa_e pa_l
+ trk0_0 trk0_1 trk0_2 trk0_3 trk0_4 trk0_5 trk0_6 trk0_7 trk0_8 trk0_9 trk1_0 trk1_1 trk1_2 trk1_3
+ trk1_4 trk1_5 trk1_6 trk1_7 trk1_8 trk1_9 trk1_10 trk1_11 trk1_12 trk1_13 trk2_0 trk2_1 trk2_2 trk2_3
+ trk2_4 trk2_5 trk2_6 trk2_7 trk2_8 dmp0_0 dmp0_1 dmp0_2 dmp0_3 dmp0_4 dmp0_5 dmp0_6 dmp0_7 dmp0_8
+ dmp0_9 dmp1_0 dmp1_1 dmp1_2 dmp1_3 dmp1_4 dmp1_5 dmp1_6 dmp1_7 dmp1_8 dmp1_9 dmp1_10 dmp1_11 dmp1_12
+ dmp1_13 dmp2_0 dmp2_1 dmp2_2 dmp2_3 dmp2_4 dmp2_5 dmp2_6 dmp2_7 dmp2_8
+ vdda vssa vddd vssd numerator

* Summing integrator with an ideal amplifier
* Each side's VCVS holds its summing node at vcm, so the numerator dumps into a true
* virtual ground and C_FS carries its charge alone. This stands in for the summing OTA.
xcfs sump wp sumn wn cfs
esum_p wp vcm vcm sump 1e5
esum_n wn vcm vcm sumn 1e5
xrst_p sump wp sum_rst sum_rstb vdda vssa sw_m
xrst_n sumn wn sum_rst sum_rstb vdda vssa sw_m
xrst_drv vddd pb_e sum_rst sum_rstb vddd vssd swdrv
cw_sump sump vssa 40f
cw_sumn sumn vssa 40f

* Supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
vssd vssd 0 0
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 50
ccm vcm 0 100p

* Input tone from 100 ohm and 1 pF a side, starting at reset release
vinp_dc inp_0 0 0.9
vinn_dc inn_0 0 0.9
vinp_tone inp_1 inp_0 sin(0 {peak / 2} {tone} {release})
vinn_tone inn_1 inn_0 sin(0 {-peak / 2} {tone} {release})
rinp inp_1 vinp 100
cinp vinp 0 1p
rinn inn_1 vinn 100
cinn vinn 0 1p

* Clock and reset
vclk clk 0 pulse(0 {vddd} 10n 0.2n 0.2n {clock_period / 2 - 0.2n} {clock_period})
vrst rst_n 0 pwl(0 0 {release} 0 {release + 0.2n} {vddd})

.control
save v(wp) v(wn) v(pa_e) v(pb_e) v(vinp) v(vinn)
tran 1n 2.9u
wrdata sample.txt v(wp)-v(wn) v(pa_e) v(vinp)-v(vinn) v(pb_e)
.endc
.end
