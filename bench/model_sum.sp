* Summing OTA steps, for the model
.include "$ROOT/spice/numerator.spice"
.options num_threads=1

* Ten steps of summing output from 0.1 to 0.55 V, alternating in sign, from the third
* period on, and the units that the numerator dumps each period
.param first = 400n
.param feed_units = 98
.param cfs_units = 90
.func step_size(k) {(0.1 + 0.05 * k) * (1 - 2 * (k - 2 * floor(k / 2)))}

* Phases with the sequencer's early and late edges and phase B's length, every phase A held
* 98 ns so that each step reaches its final value
vpb_e pb_e 0 pulse(0 {vddd} 1.0n 0.2n 0.2n 48.45n 150n)
vpb_l pb_l 0 pulse(0 {vddd} 1.2n 0.2n 0.2n 48.95n 150n)
vpa_e pa_e 0 pulse(0 {vddd} 51.0n 0.2n 0.2n 97.6n 150n)
vpa_l pa_l 0 pulse(0 {vddd} 51.2n 0.2n 0.2n 98.1n 150n)

* Charge feeder
* The 98 units that the numerator dumps each period, as one copy that tracks the input in
* phase B and dumps in phase A. Seven sets of the large copy's switches in parallel match
* the conductance of the eleven copies that dump together, which sets how hard the dump
* kicks the summing node. The input changes in the middle of phase A.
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
bfeed_p feedp_source 0 v = 0.9 + u(time - first) * step_size(floor((time - first) / 150n)) * cfs_units / feed_units / 2
bfeed_n feedn_source 0 v = 0.9 - u(time - first) * step_size(floor((time - first) / 150n)) * cfs_units / feed_units / 2
rfeed_p feedp_source feedp 100
rfeed_n feedn_source feedn 100

* Summing integrator, as at the top level
xsum vdda vssa sumn sump wp wn vcm vbp vbcp vbcn vbn vbs sum_ph1 sum_ph1b sum_ph2 sum_ph2b sum_pre sum_preb
+ sum_cm sum_cm ota
xcfs sump wp sumn wn cfs
xrst_p sump wp sum_rst sum_rstb vdda vssa sw_m
xrst_n sumn wn sum_rst sum_rstb vdda vssa sw_m
xrst_drv vddd pb_e sum_rst sum_rstb vddd vssd swdrv
xsum_ph1 vddd pa_e sum_ph1 sum_ph1b vddd vssd swdrv
xsum_ph2 vddd pb_e sum_ph2 sum_ph2b vddd vssd swdrv
xsum_pre vssd vddd sum_pre sum_preb vddd vssd swdrv
xload_p wp vssa sky130_fd_pr__cap_mim_m3_1 W=70.16 L=70.16 MF=1
xload_n wn vssa sky130_fd_pr__cap_mim_m3_1 W=70.16 L=70.16 MF=1
* Recursion section held in reset, the summing output's own load with C_W, its switches
* and their wiring as drawn
xrec wp wn voutp voutn voutp voutn rec_cm rec_cm vcm pa_e pa_l pb_e pb_l vssd vssd vssd vssd vddd
+ vddd vddd vssd vbp vbcp vbcn vbn vbs vdda vssa vddd vssd recursion
cout_p voutp 0 0.5p
cout_n voutn 0 0.5p
xbias vdda vssa ibias vbp vbcp vbcn vbn vbs bias

* Wire loads of the top level and the numerator
cw_wp wp vssa 60f
cw_wn wn vssa 60f
cw_sump sump vssa 140f
cw_sumn sumn vssa 140f

* Supplies and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
vssd vssd 0 0
ibias vdda ibias 20u
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 50
ccm vcm 0 100p

.control
save v(wp) v(wn) v(pa_e)
tran 0.05n 1.96u 0 0.2n
wrdata summing_step.txt v(wp)-v(wn) v(pa_e)
.endc
.end
