* summing transfer with a full-scale step

.include "$ROOT/spice/summing.spice"

* Supplies, bias and reference
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}
vssd vssd 0 0
ibias vdda ibias 20u
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 50
ccm vcm 0 100p
xbias vdda vssa ibias vbp vbcp vbcn vbn vbs bias

* Phases at 10 MHz with 0.2 ns edges and 1 ns gaps, phase A first. Each early phase
* ends 0.8 ns before its late one, so the top plates open ahead of the bottom plates.
vpa_e pa_e 0 pulse(0 {vddd} 1.0n 0.2n 0.2n 48.0n 100n)
vpa_l pa_l 0 pulse(0 {vddd} 1.0n 0.2n 0.2n 48.8n 100n)
vpb_e pb_e 0 pulse(0 {vddd} 51.0n 0.2n 0.2n 48.0n 100n)
vtrk_e trk_e 0 pulse(0 {vddd} 51.0n 0.2n 0.2n 48.0n 100n)
vtrk_l trk_l 0 pulse(0 {vddd} 51.0n 0.2n 0.2n 48.8n 100n)
* The preset holds the common mode at its operating point for the first 150 ns, as reset does
vrec_rst rec_rst 0 pwl(0 {vddd} 150n {vddd} 150.2n 0)

* Input of 0.4 V differential from 100 ohm, changing sign while phase A holds the
* bottom plates at vcm, so that every period dumps a full-scale step of either sign
vinp vinp_source 0 pulse(0.7 1.1 110n 1n 1n 99n 200n)
vinn vinn_source 0 pulse(1.1 0.7 110n 1n 1n 99n 200n)
rinp vinp_source vinp 100
rinn vinn_source vinn 100

xsummer sump sumn wp wn vcm pa_e pb_e rec_rst vbp vbcp vbcn vbn vbs vdda vssa vddd vssd summing

* Capacitor units, each of its own plate as in the arrays
.subckt unit top bot
xu top bot sky130_fd_pr__cap_mim_m3_1 W=5.15 L=5.15 MF=1
.ends
.subckt ten top bot
x0 top bot unit
x1 top bot unit
x2 top bot unit
x3 top bot unit
x4 top bot unit
x5 top bot unit
x6 top bot unit
x7 top bot unit
x8 top bot unit
x9 top bot unit
.ends

* One copy of each tap, in A(z)P(z) order, with the copy switches of its size. Every copy
* tracks in phase B and dumps in phase A, so that each phase A transfers the full-scale
* step of a DC input: 98 units over the 90 of C_FS. Each copy has its own dump drivers, as
* in the numerator, and two drivers serve every copy's tracking switches to keep the run short.
* Each tap carries the numerator's plate loads: 0.95 and 1.08 fF a top and bottom unit, and
* the c sides of its two switches on each plate.
xd1 vddd trk_l s1 s1b vddd vssd swdrv
xd2 vddd trk_e s2 s2b vddd vssd swdrv
.subckt tap0 top bot
xu0 top bot unit
cwt top 0 {1*0.95e-15 + 7.58e-15}
cwb bot 0 {1*1.08e-15 + 7.58e-15}
.ends
xtap0p tp0 bp0 tap0
xtap0n tn0 bn0 tap0
xs1p0 bp0 vinp s1 s1b vdda vssa sw_s
xs2p0 tp0 vcm s2 s2b vdda vssa sw_s
xd3_0 vddd pa_l s3_0 s3b_0 vddd vssd swdrv
xd4_0 vddd pa_e s4_0 s4b_0 vddd vssd swdrv
xs3p0 bp0 vcm s3_0 s3b_0 vdda vssa sw_s
xs4p0 tp0 sump s4_0 s4b_0 vdda vssa sw_s
xs1n0 bn0 vinn s1 s1b vdda vssa sw_s
xs2n0 tn0 vcm s2 s2b vdda vssa sw_s
xs3n0 bn0 vcm s3_0 s3b_0 vdda vssa sw_s
xs4n0 tn0 sumn s4_0 s4b_0 vdda vssa sw_s
.subckt tap1 top bot
xu0 top bot unit
xu1 top bot unit
xu2 top bot unit
xu3 top bot unit
cwt top 0 {4*0.95e-15 + 7.58e-15}
cwb bot 0 {4*1.08e-15 + 7.58e-15}
.ends
xtap1p tp1 bp1 tap1
xtap1n tn1 bn1 tap1
xs1p1 bp1 vinp s1 s1b vdda vssa sw_s
xs2p1 tp1 vcm s2 s2b vdda vssa sw_s
xd3_1 vddd pa_l s3_1 s3b_1 vddd vssd swdrv
xd4_1 vddd pa_e s4_1 s4b_1 vddd vssd swdrv
xs3p1 bp1 vcm s3_1 s3b_1 vdda vssa sw_s
xs4p1 tp1 sump s4_1 s4b_1 vdda vssa sw_s
xs1n1 bn1 vinn s1 s1b vdda vssa sw_s
xs2n1 tn1 vcm s2 s2b vdda vssa sw_s
xs3n1 bn1 vcm s3_1 s3b_1 vdda vssa sw_s
xs4n1 tn1 sumn s4_1 s4b_1 vdda vssa sw_s
.subckt tap2 top bot
xu0 top bot unit
xu1 top bot unit
xu2 top bot unit
xu3 top bot unit
xu4 top bot unit
xu5 top bot unit
xu6 top bot unit
xu7 top bot unit
xu8 top bot unit
cwt top 0 {9*0.95e-15 + 9.18e-15}
cwb bot 0 {9*1.08e-15 + 9.18e-15}
.ends
xtap2p tp2 bp2 tap2
xtap2n tn2 bn2 tap2
xs1p2 bp2 vinp s1 s1b vdda vssa sw_m
xs2p2 tp2 vcm s2 s2b vdda vssa sw_m
xd3_2 vddd pa_l s3_2 s3b_2 vddd vssd swdrv
xd4_2 vddd pa_e s4_2 s4b_2 vddd vssd swdrv
xs3p2 bp2 vcm s3_2 s3b_2 vdda vssa sw_m
xs4p2 tp2 sump s4_2 s4b_2 vdda vssa sw_m
xs1n2 bn2 vinn s1 s1b vdda vssa sw_m
xs2n2 tn2 vcm s2 s2b vdda vssa sw_m
xs3n2 bn2 vcm s3_2 s3b_2 vdda vssa sw_m
xs4n2 tn2 sumn s4_2 s4b_2 vdda vssa sw_m
.subckt tap3 top bot
xt0 top bot ten
xu0 top bot unit
xu1 top bot unit
xu2 top bot unit
xu3 top bot unit
cwt top 0 {14*0.95e-15 + 12.98e-15}
cwb bot 0 {14*1.08e-15 + 12.98e-15}
.ends
xtap3p tp3 bp3 tap3
xtap3n tn3 bn3 tap3
xs1p3 bp3 vinp s1 s1b vdda vssa sw_l
xs2p3 tp3 vcm s2 s2b vdda vssa sw_l
xd3_3 vddd pa_l s3_3 s3b_3 vddd vssd swdrv
xd4_3 vddd pa_e s4_3 s4b_3 vddd vssd swdrv
xs3p3 bp3 vcm s3_3 s3b_3 vdda vssa sw_l
xs4p3 tp3 sump s4_3 s4b_3 vdda vssa sw_l
xs1n3 bn3 vinn s1 s1b vdda vssa sw_l
xs2n3 tn3 vcm s2 s2b vdda vssa sw_l
xs3n3 bn3 vcm s3_3 s3b_3 vdda vssa sw_l
xs4n3 tn3 sumn s4_3 s4b_3 vdda vssa sw_l
.subckt tap4 top bot
xt0 top bot ten
xu0 top bot unit
xu1 top bot unit
xu2 top bot unit
xu3 top bot unit
xu4 top bot unit
xu5 top bot unit
xu6 top bot unit
cwt top 0 {17*0.95e-15 + 12.98e-15}
cwb bot 0 {17*1.08e-15 + 12.98e-15}
.ends
xtap4p tp4 bp4 tap4
xtap4n tn4 bn4 tap4
xs1p4 bp4 vinp s1 s1b vdda vssa sw_l
xs2p4 tp4 vcm s2 s2b vdda vssa sw_l
xd3_4 vddd pa_l s3_4 s3b_4 vddd vssd swdrv
xd4_4 vddd pa_e s4_4 s4b_4 vddd vssd swdrv
xs3p4 bp4 vcm s3_4 s3b_4 vdda vssa sw_l
xs4p4 tp4 sump s4_4 s4b_4 vdda vssa sw_l
xs1n4 bn4 vinn s1 s1b vdda vssa sw_l
xs2n4 tn4 vcm s2 s2b vdda vssa sw_l
xs3n4 bn4 vcm s3_4 s3b_4 vdda vssa sw_l
xs4n4 tn4 sumn s4_4 s4b_4 vdda vssa sw_l
.subckt tap5 top bot
xt0 top bot ten
xu0 top bot unit
xu1 top bot unit
xu2 top bot unit
xu3 top bot unit
xu4 top bot unit
xu5 top bot unit
cwt top 0 {16*0.95e-15 + 12.98e-15}
cwb bot 0 {16*1.08e-15 + 12.98e-15}
.ends
xtap5p tp5 bp5 tap5
xtap5n tn5 bn5 tap5
xs1p5 bp5 vinp s1 s1b vdda vssa sw_l
xs2p5 tp5 vcm s2 s2b vdda vssa sw_l
xd3_5 vddd pa_l s3_5 s3b_5 vddd vssd swdrv
xd4_5 vddd pa_e s4_5 s4b_5 vddd vssd swdrv
xs3p5 bp5 vcm s3_5 s3b_5 vdda vssa sw_l
xs4p5 tp5 sump s4_5 s4b_5 vdda vssa sw_l
xs1n5 bn5 vinn s1 s1b vdda vssa sw_l
xs2n5 tn5 vcm s2 s2b vdda vssa sw_l
xs3n5 bn5 vcm s3_5 s3b_5 vdda vssa sw_l
xs4n5 tn5 sumn s4_5 s4b_5 vdda vssa sw_l
.subckt tap6 top bot
xt0 top bot ten
xu0 top bot unit
xu1 top bot unit
xu2 top bot unit
xu3 top bot unit
cwt top 0 {14*0.95e-15 + 12.98e-15}
cwb bot 0 {14*1.08e-15 + 12.98e-15}
.ends
xtap6p tp6 bp6 tap6
xtap6n tn6 bn6 tap6
xs1p6 bp6 vinp s1 s1b vdda vssa sw_l
xs2p6 tp6 vcm s2 s2b vdda vssa sw_l
xd3_6 vddd pa_l s3_6 s3b_6 vddd vssd swdrv
xd4_6 vddd pa_e s4_6 s4b_6 vddd vssd swdrv
xs3p6 bp6 vcm s3_6 s3b_6 vdda vssa sw_l
xs4p6 tp6 sump s4_6 s4b_6 vdda vssa sw_l
xs1n6 bn6 vinn s1 s1b vdda vssa sw_l
xs2n6 tn6 vcm s2 s2b vdda vssa sw_l
xs3n6 bn6 vcm s3_6 s3b_6 vdda vssa sw_l
xs4n6 tn6 sumn s4_6 s4b_6 vdda vssa sw_l
.subckt tap7 top bot
xt0 top bot ten
cwt top 0 {10*0.95e-15 + 9.18e-15}
cwb bot 0 {10*1.08e-15 + 9.18e-15}
.ends
xtap7p tp7 bp7 tap7
xtap7n tn7 bn7 tap7
xs1p7 bp7 vinp s1 s1b vdda vssa sw_m
xs2p7 tp7 vcm s2 s2b vdda vssa sw_m
xd3_7 vddd pa_l s3_7 s3b_7 vddd vssd swdrv
xd4_7 vddd pa_e s4_7 s4b_7 vddd vssd swdrv
xs3p7 bp7 vcm s3_7 s3b_7 vdda vssa sw_m
xs4p7 tp7 sump s4_7 s4b_7 vdda vssa sw_m
xs1n7 bn7 vinn s1 s1b vdda vssa sw_m
xs2n7 tn7 vcm s2 s2b vdda vssa sw_m
xs3n7 bn7 vcm s3_7 s3b_7 vdda vssa sw_m
xs4n7 tn7 sumn s4_7 s4b_7 vdda vssa sw_m
.subckt tap8 top bot
xu0 top bot unit
xu1 top bot unit
xu2 top bot unit
xu3 top bot unit
xu4 top bot unit
xu5 top bot unit
xu6 top bot unit
cwt top 0 {7*0.95e-15 + 9.18e-15}
cwb bot 0 {7*1.08e-15 + 9.18e-15}
.ends
xtap8p tp8 bp8 tap8
xtap8n tn8 bn8 tap8
xs1p8 bp8 vinp s1 s1b vdda vssa sw_m
xs2p8 tp8 vcm s2 s2b vdda vssa sw_m
xd3_8 vddd pa_l s3_8 s3b_8 vddd vssd swdrv
xd4_8 vddd pa_e s4_8 s4b_8 vddd vssd swdrv
xs3p8 bp8 vcm s3_8 s3b_8 vdda vssa sw_m
xs4p8 tp8 sump s4_8 s4b_8 vdda vssa sw_m
xs1n8 bn8 vinn s1 s1b vdda vssa sw_m
xs2n8 tn8 vcm s2 s2b vdda vssa sw_m
xs3n8 bn8 vcm s3_8 s3b_8 vdda vssa sw_m
xs4n8 tn8 sumn s4_8 s4b_8 vdda vssa sw_m
.subckt tap9 top bot
xu0 top bot unit
xu1 top bot unit
xu2 top bot unit
xu3 top bot unit
cwt top 0 {4*0.95e-15 + 7.58e-15}
cwb bot 0 {4*1.08e-15 + 7.58e-15}
.ends
xtap9p tp9 bp9 tap9
xtap9n tn9 bn9 tap9
xs1p9 bp9 vinp s1 s1b vdda vssa sw_s
xs2p9 tp9 vcm s2 s2b vdda vssa sw_s
xd3_9 vddd pa_l s3_9 s3b_9 vddd vssd swdrv
xd4_9 vddd pa_e s4_9 s4b_9 vddd vssd swdrv
xs3p9 bp9 vcm s3_9 s3b_9 vdda vssa sw_s
xs4p9 tp9 sump s4_9 s4b_9 vdda vssa sw_s
xs1n9 bn9 vinn s1 s1b vdda vssa sw_s
xs2n9 tn9 vcm s2 s2b vdda vssa sw_s
xs3n9 bn9 vcm s3_9 s3b_9 vdda vssa sw_s
xs4n9 tn9 sumn s4_9 s4b_9 vdda vssa sw_s
.subckt tap10 top bot
xu0 top bot unit
xu1 top bot unit
cwt top 0 {2*0.95e-15 + 7.58e-15}
cwb bot 0 {2*1.08e-15 + 7.58e-15}
.ends
xtap10p tp10 bp10 tap10
xtap10n tn10 bn10 tap10
xs1p10 bp10 vinp s1 s1b vdda vssa sw_s
xs2p10 tp10 vcm s2 s2b vdda vssa sw_s
xd3_10 vddd pa_l s3_10 s3b_10 vddd vssd swdrv
xd4_10 vddd pa_e s4_10 s4b_10 vddd vssd swdrv
xs3p10 bp10 vcm s3_10 s3b_10 vdda vssa sw_s
xs4p10 tp10 sump s4_10 s4b_10 vdda vssa sw_s
xs1n10 bn10 vinn s1 s1b vdda vssa sw_s
xs2n10 tn10 vcm s2 s2b vdda vssa sw_s
xs3n10 bn10 vcm s3_10 s3b_10 vdda vssa sw_s
xs4n10 tn10 sumn s4_10 s4b_10 vdda vssa sw_s

* C_W of 180 units, sampling in phase A and emptied in phase B as the recursion does
.subckt cw top bot
x0 top bot ten
x1 top bot ten
x2 top bot ten
x3 top bot ten
x4 top bot ten
x5 top bot ten
x6 top bot ten
x7 top bot ten
x8 top bot ten
x9 top bot ten
x10 top bot ten
x11 top bot ten
x12 top bot ten
x13 top bot ten
x14 top bot ten
x15 top bot ten
x16 top bot ten
x17 top bot ten
.ends
xcw_p cwt_p vcm cw
xcw_n cwt_n vcm cw
xdrv_w vddd pa_e wa wab vddd vssd swdrv
xdrv_e vddd pb_e wb wbb vddd vssd swdrv
xsw1p cwt_p wp wa wab vdda vssa sw_l
xsw1n cwt_n wn wa wab vdda vssa sw_l
xsw2p cwt_p vcm wb wbb vdda vssa sw_l
xsw2n cwt_n vcm wb wbb vdda vssa sw_l

* Wire loads as estimated in spice/ (the summing level's own come with it). The output
* carries the top level's 80 fF and the recursion's extracted wiring and C_W switches on
* wp and wn (107 and 111 fF). The summing node carries the top level's 42 fF, the
* numerator's 105 fF and the x sides of its 33 dump switches (335 fF).
cw_wp wp vssa 189f
cw_wn wn vssa 189f
cw_sump sump vssa 482f
cw_sumn sumn vssa 482f

* Open-loop copy for the large-signal transfer, outputs held at vcm
xlin vdda vssa lin_p lin_n lin_op lin_on vcm vbp vbcp vbcn vbn vbs vddd vssd vssd vddd vssd vddd vbs vbs ota
vlin_op lin_op vcm 0
vlin_on lin_on vcm 0
vlin_d lin_d 0 0
elin_p lin_p vcm lin_d 0 0.5
elin_n lin_n vcm lin_d 0 -0.5

* A relative tolerance of 1e-3, as in the whole-filter runs, takes a third off the run. At
* ss_cold it moved the slewing by 0.005 ns and the error by 0.003 % against 1e-4.
.options reltol=1e-3
.control
* Take the output current against the differential input of the open-loop copy
* over +-0.15 V, where the slope falls to a tenth at 42 to 55 mV over the corners; at -40 C
* each point needs gmin stepping, because every tap's plates float while all phases are low
dc vlin_d -0.15 0.15 2m
wrdata sum_dc.txt i(vlin_op)-i(vlin_on)

* Run six periods, the output common mode within about 20 mV of its final value by the
* fifth after the preset. Steps of at most 0.5 ns: against 0.2 ns at tt, 85 C they read
* the slewing 0.034 ns longer (8.305 against 8.271 ns) and the error 0.002 % larger, for
* 30 % of the CPU time (33 against 109 s).
save v(wp) v(wn) v(sump) v(sumn) v(pa_e)
tran 0.2n 560n 0 0.5n
wrdata sum_tran.txt v(wp)-v(wn) v(sumn)-v(sump) v(pa_e) (v(wp)+v(wn))/2
.endc
.end
