* Recursion section

* Switch groups for one role on both sides. One driver serves both sides so
* that the p and n switches open together. The six and seven switch groups take
* two drivers with their outputs tied, to keep the edges under 0.5 ns.
.subckt lgroup2 cp xp cn xn en ph vdda vssa vddd vssd
xd0 en ph on onb vddd vssd swdrv
xp0 cp xp on onb vdda vssa sw_l
xp1 cp xp on onb vdda vssa sw_l
xn0 cn xn on onb vdda vssa sw_l
xn1 cn xn on onb vdda vssa sw_l

* Estimate the drive lines along the group
cw on vssd 40f
cwb onb vssd 40f
.ends

.subckt lgroup6 cp xp cn xn en ph vdda vssa vddd vssd
xd0 en ph on onb vddd vssd swdrv
xd1 en ph on onb vddd vssd swdrv
xp0 cp xp on onb vdda vssa sw_l
xp1 cp xp on onb vdda vssa sw_l
xp2 cp xp on onb vdda vssa sw_l
xp3 cp xp on onb vdda vssa sw_l
xp4 cp xp on onb vdda vssa sw_l
xp5 cp xp on onb vdda vssa sw_l
xn0 cn xn on onb vdda vssa sw_l
xn1 cn xn on onb vdda vssa sw_l
xn2 cn xn on onb vdda vssa sw_l
xn3 cn xn on onb vdda vssa sw_l
xn4 cn xn on onb vdda vssa sw_l
xn5 cn xn on onb vdda vssa sw_l

* Estimate the drive lines along the group
cw on vssd 120f
cwb onb vssd 120f
.ends

.subckt lgroup7 cp xp cn xn en ph vdda vssa vddd vssd
xd0 en ph on onb vddd vssd swdrv
xd1 en ph on onb vddd vssd swdrv
xp0 cp xp on onb vdda vssa sw_l
xp1 cp xp on onb vdda vssa sw_l
xp2 cp xp on onb vdda vssa sw_l
xp3 cp xp on onb vdda vssa sw_l
xp4 cp xp on onb vdda vssa sw_l
xp5 cp xp on onb vdda vssa sw_l
xp6 cp xp on onb vdda vssa sw_l
xn0 cn xn on onb vdda vssa sw_l
xn1 cn xn on onb vdda vssa sw_l
xn2 cn xn on onb vdda vssa sw_l
xn3 cn xn on onb vdda vssa sw_l
xn4 cn xn on onb vdda vssa sw_l
xn5 cn xn on onb vdda vssa sw_l
xn6 cn xn on onb vdda vssa sw_l

* Estimate the drive lines along the group
cw on vssd 140f
cwb onb vssd 140f
.ends

.subckt recursion wp wn voutp voutn vcm pa_e pa_l pb_e pb_l d2a_trk d2a_dmp d2b_trk d2b_dmp
+ rec_rst trim0 trim1 trim2 vbp vbcp vbcn vbn vdda vssa vddd vssd

* Amplifier and its CMFB phases
* The summing nodes cross over so that the loop through C_D0 is negative.
xota vdda vssa xs_n xs_p voutp voutn vcm vbp vbcp vbcn vbn ph1 ph1b ph2 ph2b rst rstb ota
xdph1 vddd pa_e ph1 ph1b vddd vssd swdrv
xdph2 vddd pb_e ph2 ph2b vddd vssd swdrv

* Capacitor array
xdz cwt_p cwb_p xs_p voutp cet_p ceb_p tr0t_p tr1t_p tr2t_p d2at_p d2ab_p d2bt_p d2bb_p
+ cwt_n cwb_n xs_n voutn cet_n ceb_n tr0t_n tr1t_n tr2t_n d2at_n d2ab_n d2bt_n d2bb_n dz_array

* Reset C_D0, and hold the OTA outputs and CMFB at their operating point meanwhile
xdrst rec_rst vddd rst rstb vddd vssd swdrv
xrstp xs_p voutp rst rstb vdda vssa sw_m
xrstn xs_n voutn rst rstb vdda vssa sw_m

* C_W samples w in phase A and dumps in phase B
xcw1 cwb_p wp cwb_n wn vddd pa_l vdda vssa vddd vssd lgroup6
xcw2 cwt_p vcm cwt_n vcm vddd pa_e vdda vssa vddd vssd lgroup6
xcw3 cwb_p vcm cwb_n vcm vddd pb_l vdda vssa vddd vssd lgroup6
xcw4 cwt_p xs_p cwt_n xs_n vddd pb_e vdda vssa vddd vssd lgroup6

* C_E samples y in phase A and dumps in phase B
* C_E and C_D2 sample the opposite output. Their transfer into the integrator is
* non-inverting, and the recursion diverges if they sample their own side.
xce1 ceb_p voutn ceb_n voutp vddd pa_l vdda vssa vddd vssd lgroup7
xce2 cet_p vcm cet_n vcm vddd pa_e vdda vssa vddd vssd lgroup7
xce3 ceb_p vcm ceb_n vcm vddd pb_l vdda vssa vddd vssd lgroup7
xce4 cet_p xs_p cet_n xs_n vddd pb_e vdda vssa vddd vssd lgroup7

* Trim units join C_E when their bit is set and rest on vcm otherwise
xdt0 trim0 vddd t0 t0b vddd vssd swdrv
xdt1 trim1 vddd t1 t1b vddd vssd swdrv
xdt2 trim2 vddd t2 t2b vddd vssd swdrv
xt0ep tr0t_p cet_p t0 t0b vdda vssa sw_s
xt0en tr0t_n cet_n t0 t0b vdda vssa sw_s
xt0vp tr0t_p vcm t0b t0 vdda vssa sw_s
xt0vn tr0t_n vcm t0b t0 vdda vssa sw_s
xt1ep tr1t_p cet_p t1 t1b vdda vssa sw_s
xt1en tr1t_n cet_n t1 t1b vdda vssa sw_s
xt1vp tr1t_p vcm t1b t1 vdda vssa sw_s
xt1vn tr1t_n vcm t1b t1 vdda vssa sw_s
xt2ep tr2t_p cet_p t2 t2b vdda vssa sw_m
xt2en tr2t_n cet_n t2 t2b vdda vssa sw_m
xt2vp tr2t_p vcm t2b t2 vdda vssa sw_m
xt2vn tr2t_n vcm t2b t2 vdda vssa sw_m

* C_D2 copy A
xda1 d2ab_p voutn d2ab_n voutp d2a_trk pa_l vdda vssa vddd vssd lgroup2
xda2 d2at_p vcm d2at_n vcm d2a_trk pa_e vdda vssa vddd vssd lgroup2
xda3 d2ab_p vcm d2ab_n vcm d2a_dmp pb_l vdda vssa vddd vssd lgroup2
xda4 d2at_p xs_p d2at_n xs_n d2a_dmp pb_e vdda vssa vddd vssd lgroup2

* C_D2 copy B
xdb1 d2bb_p voutn d2bb_n voutp d2b_trk pa_l vdda vssa vddd vssd lgroup2
xdb2 d2bt_p vcm d2bt_n vcm d2b_trk pa_e vdda vssa vddd vssd lgroup2
xdb3 d2bb_p vcm d2bb_n vcm d2b_dmp pb_l vdda vssa vddd vssd lgroup2
xdb4 d2bt_p xs_p d2bt_n xs_n d2b_dmp pb_e vdda vssa vddd vssd lgroup2

* Estimated wire loads
* The summing nodes and outputs run across the whole D(z) array, about 300 um.
cwxsp xs_p vssa 80f
cwxsn xs_n vssa 80f
cwyp voutp vssa 150f
cwyn voutn vssa 150f

* The w lines come from the summing OTA, and vcm reaches every capacitor.
cwwp wp vssa 100f
cwwn wn vssa 100f
cwvcm vcm vssa 200f

* Each phase line fans out to about 20 drivers.
cwpae pa_e vssd 200f
cwpal pa_l vssd 200f
cwpbe pb_e vssd 200f
cwpbl pb_l vssd 200f
.ends recursion
