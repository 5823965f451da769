* Summing OTA steps, for the model
.include "$ROOT/spice/summing.spice"
.options num_threads=1

* Four steps of summing output from 0.1 to 0.55 V, alternating in sign, from the third
* period on, and the units that the numerator dumps each period
.param first = 400n
.param feed_units = 98
.param cfs_units = 90
.func step_size(k) {(0.1 + 0.15 * k) * (1 - 2 * (k - 2 * floor(k / 2)))}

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
* kicks the summing node. Four drivers serve them all, to keep the run short. The input
* changes in the middle of phase A.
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
xd1 vddd pb_l s1 s1b vddd vssd swdrv
xd2 vddd pb_e s2 s2b vddd vssd swdrv
xd3 vddd pa_l s3 s3b vddd vssd swdrv
xd4 vddd pa_e s4 s4b vddd vssd swdrv
xs1p1 fbp feedp s1 s1b vdda vssa sw_l
xs2p1 ftp vcm s2 s2b vdda vssa sw_l
xs3p1 fbp vcm s3 s3b vdda vssa sw_l
xs4p1 ftp sump s4 s4b vdda vssa sw_l
xs1n1 fbn feedn s1 s1b vdda vssa sw_l
xs2n1 ftn vcm s2 s2b vdda vssa sw_l
xs3n1 fbn vcm s3 s3b vdda vssa sw_l
xs4n1 ftn sumn s4 s4b vdda vssa sw_l
xs1p2 fbp feedp s1 s1b vdda vssa sw_l
xs2p2 ftp vcm s2 s2b vdda vssa sw_l
xs3p2 fbp vcm s3 s3b vdda vssa sw_l
xs4p2 ftp sump s4 s4b vdda vssa sw_l
xs1n2 fbn feedn s1 s1b vdda vssa sw_l
xs2n2 ftn vcm s2 s2b vdda vssa sw_l
xs3n2 fbn vcm s3 s3b vdda vssa sw_l
xs4n2 ftn sumn s4 s4b vdda vssa sw_l
xs1p3 fbp feedp s1 s1b vdda vssa sw_l
xs2p3 ftp vcm s2 s2b vdda vssa sw_l
xs3p3 fbp vcm s3 s3b vdda vssa sw_l
xs4p3 ftp sump s4 s4b vdda vssa sw_l
xs1n3 fbn feedn s1 s1b vdda vssa sw_l
xs2n3 ftn vcm s2 s2b vdda vssa sw_l
xs3n3 fbn vcm s3 s3b vdda vssa sw_l
xs4n3 ftn sumn s4 s4b vdda vssa sw_l
xs1p4 fbp feedp s1 s1b vdda vssa sw_l
xs2p4 ftp vcm s2 s2b vdda vssa sw_l
xs3p4 fbp vcm s3 s3b vdda vssa sw_l
xs4p4 ftp sump s4 s4b vdda vssa sw_l
xs1n4 fbn feedn s1 s1b vdda vssa sw_l
xs2n4 ftn vcm s2 s2b vdda vssa sw_l
xs3n4 fbn vcm s3 s3b vdda vssa sw_l
xs4n4 ftn sumn s4 s4b vdda vssa sw_l
xs1p5 fbp feedp s1 s1b vdda vssa sw_l
xs2p5 ftp vcm s2 s2b vdda vssa sw_l
xs3p5 fbp vcm s3 s3b vdda vssa sw_l
xs4p5 ftp sump s4 s4b vdda vssa sw_l
xs1n5 fbn feedn s1 s1b vdda vssa sw_l
xs2n5 ftn vcm s2 s2b vdda vssa sw_l
xs3n5 fbn vcm s3 s3b vdda vssa sw_l
xs4n5 ftn sumn s4 s4b vdda vssa sw_l
xs1p6 fbp feedp s1 s1b vdda vssa sw_l
xs2p6 ftp vcm s2 s2b vdda vssa sw_l
xs3p6 fbp vcm s3 s3b vdda vssa sw_l
xs4p6 ftp sump s4 s4b vdda vssa sw_l
xs1n6 fbn feedn s1 s1b vdda vssa sw_l
xs2n6 ftn vcm s2 s2b vdda vssa sw_l
xs3n6 fbn vcm s3 s3b vdda vssa sw_l
xs4n6 ftn sumn s4 s4b vdda vssa sw_l
xs1p7 fbp feedp s1 s1b vdda vssa sw_l
xs2p7 ftp vcm s2 s2b vdda vssa sw_l
xs3p7 fbp vcm s3 s3b vdda vssa sw_l
xs4p7 ftp sump s4 s4b vdda vssa sw_l
xs1n7 fbn feedn s1 s1b vdda vssa sw_l
xs2n7 ftn vcm s2 s2b vdda vssa sw_l
xs3n7 fbn vcm s3 s3b vdda vssa sw_l
xs4n7 ftn sumn s4 s4b vdda vssa sw_l
bfeed_p feedp_source 0 v = 0.9 + u(time - first) * step_size(floor((time - first) / 150n)) * cfs_units / feed_units / 2
bfeed_n feedn_source 0 v = 0.9 - u(time - first) * step_size(floor((time - first) / 150n)) * cfs_units / feed_units / 2
rfeed_p feedp_source feedp 100
rfeed_n feedn_source feedn 100

* Summing integrator, the top level's own level
xsummer sump sumn wp wn vcm pa_e pb_e rec_rst vbp vbcp vbcn vbn vbs vdda vssa vddd vssd summing
vrec_rst rec_rst 0 0

* Hold the nodes that only open switches reach at the operating point, where every phase is
* low: the summing nodes, the feeder's plates and the CMFB's refresh plates at vcm, the
* compensation plates' bottoms at ground. ngspice releases them when the transient starts.
.ic v(sump)=0.9 v(sumn)=0.9 v(ftp)=0.9 v(fbp)=0.9 v(ftn)=0.9 v(fbn)=0.9
.ic v(xsummer.xsum.cmfsa)=0.9 v(xsummer.xsum.outa_p)=0.9 v(xsummer.xsum.outa_n)=0.9
.ic v(xsummer.xsum.cmfsb)=0.9 v(xsummer.xsum.outb_p)=0.9 v(xsummer.xsum.outb_n)=0.9
.ic v(xsummer.comp_p)=0 v(xsummer.comp_n)=0
* Recursion section held in reset, the summing output's own load with C_W, its switches
* and their wiring as drawn
xrec wp wn voutp voutn voutp voutn rec_cm rec_cm vcm pa_e pa_l pb_e pb_l vssd vssd vssd vssd vddd
+ vddd vddd vssd vbp vbcp vbcn vbn vbs vdda vssa vddd vssd recursion
cout_p voutp 0 0.5p
cout_n voutn 0 0.5p
xbias vdda vssa ibias vbp vbcp vbcn vbn vbs bias

* Wire loads of the top level and the numerator
cw_wp wp vssa 80f
cw_wn wn vssa 80f
* The summing nodes' lines and the pins of the copies that the feeder leaves out: 775 fF a
* side at the top level in phase A (design note "Wire loads"), less the summing section's
* own 90 fF and the feeder's seven large copies' 99 fF
cw_sump sump vssa 586f
cw_sumn sumn vssa 586f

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
* Steps of at most 0.5 ns: against 0.2 ns the law read the same to 0.2 % at tt (tau 4.800
* against 4.802 ns, slew 0.0255 V/ns) and at ss_cold (6.299 against 6.289 ns, 0.0308 V/ns),
* for 68 % and 69 % of the CPU time. The steps start at 400 ns: started at 250 or 150 ns,
* before the section has settled from its start, the law's time constant read 7 % and
* 12 % shorter at tt.
tran 0.05n 1.06u 0 0.5n
wrdata summing_step.txt v(wp)-v(wn) v(pa_e)
.endc
.end
