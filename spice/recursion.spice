* Recursion section
.subckt recursion wp wn voutp voutn yp yn cms cmg vcm pa_e pa_l pb_e pb_l d2a_trk d2a_dmp d2b_trk d2b_dmp
+ rec_rst trim0 trim1 trim2 vbp vbcp vbcn vbn vbs vdda vssa vddd vssd
* Amplifier
* The summing nodes cross over so that the loop through C_D0 is negative.
xota vdda vssa xs_n xs_p voutp voutn vcm vbp vbcp vbcn vbn vbs ph1 ph1b ph2 ph2b rst rstb cms cmg ota
xdph1 vddd pa_e ph1 ph1b vddd vssd swdrv
xdph2 vddd pb_e ph2 ph2b vddd vssd swdrv
* Capacitor array, fed back through yp and yn
xdz cwt_p cwb_p xs_p yp cet_p ceb_p tr0t_p tr1t_p tr2t_p d2at_p d2ab_p d2bt_p d2bb_p
+ cwt_n cwb_n xs_n yn cet_n ceb_n tr0t_n tr1t_n tr2t_n d2at_n d2ab_n d2bt_n d2bb_n dz_array
* Reset of C_D0
xdrst rec_rst vddd rst rstb vddd vssd swdrv
xrstp xs_p yp rst rstb vdda vssa sw_m
xrstn xs_n yn rst rstb vdda vssa sw_m
* Switch group cw1
xcw1_d0 vddd pa_l cw1_on cw1_onb vddd vssd swdrv
xcw1_d1 vddd pa_l cw1_on cw1_onb vddd vssd swdrv
xcw1_p0 cwb_p wp cw1_on cw1_onb vdda vssa sw_l
xcw1_p1 cwb_p wp cw1_on cw1_onb vdda vssa sw_l
xcw1_p2 cwb_p wp cw1_on cw1_onb vdda vssa sw_l
xcw1_p3 cwb_p wp cw1_on cw1_onb vdda vssa sw_l
xcw1_p4 cwb_p wp cw1_on cw1_onb vdda vssa sw_l
xcw1_p5 cwb_p wp cw1_on cw1_onb vdda vssa sw_l
xcw1_n0 cwb_n wn cw1_on cw1_onb vdda vssa sw_l
xcw1_n1 cwb_n wn cw1_on cw1_onb vdda vssa sw_l
xcw1_n2 cwb_n wn cw1_on cw1_onb vdda vssa sw_l
xcw1_n3 cwb_n wn cw1_on cw1_onb vdda vssa sw_l
xcw1_n4 cwb_n wn cw1_on cw1_onb vdda vssa sw_l
xcw1_n5 cwb_n wn cw1_on cw1_onb vdda vssa sw_l
* Switch group cw2
xcw2_d0 vddd pa_e cw2_on cw2_onb vddd vssd swdrv
xcw2_d1 vddd pa_e cw2_on cw2_onb vddd vssd swdrv
xcw2_p0 cwt_p vcm cw2_on cw2_onb vdda vssa sw_l
xcw2_p1 cwt_p vcm cw2_on cw2_onb vdda vssa sw_l
xcw2_p2 cwt_p vcm cw2_on cw2_onb vdda vssa sw_l
xcw2_p3 cwt_p vcm cw2_on cw2_onb vdda vssa sw_l
xcw2_p4 cwt_p vcm cw2_on cw2_onb vdda vssa sw_l
xcw2_p5 cwt_p vcm cw2_on cw2_onb vdda vssa sw_l
xcw2_n0 cwt_n vcm cw2_on cw2_onb vdda vssa sw_l
xcw2_n1 cwt_n vcm cw2_on cw2_onb vdda vssa sw_l
xcw2_n2 cwt_n vcm cw2_on cw2_onb vdda vssa sw_l
xcw2_n3 cwt_n vcm cw2_on cw2_onb vdda vssa sw_l
xcw2_n4 cwt_n vcm cw2_on cw2_onb vdda vssa sw_l
xcw2_n5 cwt_n vcm cw2_on cw2_onb vdda vssa sw_l
* Switch group cw3
xcw3_d0 vddd pb_l cw3_on cw3_onb vddd vssd swdrv
xcw3_d1 vddd pb_l cw3_on cw3_onb vddd vssd swdrv
xcw3_d2 vddd pb_l cw3_on cw3_onb vddd vssd swdrv
xcw3_d3 vddd pb_l cw3_on cw3_onb vddd vssd swdrv
xcw3_p0 cwb_p vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_p1 cwb_p vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_p2 cwb_p vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_p3 cwb_p vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_p4 cwb_p vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_p5 cwb_p vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_p6 cwb_p vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_p7 cwb_p vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_p8 cwb_p vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_p9 cwb_p vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_p10 cwb_p vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_p11 cwb_p vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_n0 cwb_n vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_n1 cwb_n vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_n2 cwb_n vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_n3 cwb_n vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_n4 cwb_n vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_n5 cwb_n vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_n6 cwb_n vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_n7 cwb_n vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_n8 cwb_n vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_n9 cwb_n vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_n10 cwb_n vcm cw3_on cw3_onb vdda vssa sw_l
xcw3_n11 cwb_n vcm cw3_on cw3_onb vdda vssa sw_l
* Switch group cw4
xcw4_d0 vddd pb_e cw4_on cw4_onb vddd vssd swdrv
xcw4_d1 vddd pb_e cw4_on cw4_onb vddd vssd swdrv
xcw4_d2 vddd pb_e cw4_on cw4_onb vddd vssd swdrv
xcw4_d3 vddd pb_e cw4_on cw4_onb vddd vssd swdrv
xcw4_p0 cwt_p xs_p cw4_on cw4_onb vdda vssa sw_l
xcw4_p1 cwt_p xs_p cw4_on cw4_onb vdda vssa sw_l
xcw4_p2 cwt_p xs_p cw4_on cw4_onb vdda vssa sw_l
xcw4_p3 cwt_p xs_p cw4_on cw4_onb vdda vssa sw_l
xcw4_p4 cwt_p xs_p cw4_on cw4_onb vdda vssa sw_l
xcw4_p5 cwt_p xs_p cw4_on cw4_onb vdda vssa sw_l
xcw4_p6 cwt_p xs_p cw4_on cw4_onb vdda vssa sw_l
xcw4_p7 cwt_p xs_p cw4_on cw4_onb vdda vssa sw_l
xcw4_p8 cwt_p xs_p cw4_on cw4_onb vdda vssa sw_l
xcw4_p9 cwt_p xs_p cw4_on cw4_onb vdda vssa sw_l
xcw4_p10 cwt_p xs_p cw4_on cw4_onb vdda vssa sw_l
xcw4_p11 cwt_p xs_p cw4_on cw4_onb vdda vssa sw_l
xcw4_n0 cwt_n xs_n cw4_on cw4_onb vdda vssa sw_l
xcw4_n1 cwt_n xs_n cw4_on cw4_onb vdda vssa sw_l
xcw4_n2 cwt_n xs_n cw4_on cw4_onb vdda vssa sw_l
xcw4_n3 cwt_n xs_n cw4_on cw4_onb vdda vssa sw_l
xcw4_n4 cwt_n xs_n cw4_on cw4_onb vdda vssa sw_l
xcw4_n5 cwt_n xs_n cw4_on cw4_onb vdda vssa sw_l
xcw4_n6 cwt_n xs_n cw4_on cw4_onb vdda vssa sw_l
xcw4_n7 cwt_n xs_n cw4_on cw4_onb vdda vssa sw_l
xcw4_n8 cwt_n xs_n cw4_on cw4_onb vdda vssa sw_l
xcw4_n9 cwt_n xs_n cw4_on cw4_onb vdda vssa sw_l
xcw4_n10 cwt_n xs_n cw4_on cw4_onb vdda vssa sw_l
xcw4_n11 cwt_n xs_n cw4_on cw4_onb vdda vssa sw_l
* Switch group ce1
xce1_d0 vddd pa_l ce1_on ce1_onb vddd vssd swdrv
xce1_d1 vddd pa_l ce1_on ce1_onb vddd vssd swdrv
xce1_p0 ceb_p yn ce1_on ce1_onb vdda vssa sw_l
xce1_p1 ceb_p yn ce1_on ce1_onb vdda vssa sw_l
xce1_p2 ceb_p yn ce1_on ce1_onb vdda vssa sw_l
xce1_p3 ceb_p yn ce1_on ce1_onb vdda vssa sw_l
xce1_p4 ceb_p yn ce1_on ce1_onb vdda vssa sw_l
xce1_p5 ceb_p yn ce1_on ce1_onb vdda vssa sw_l
xce1_p6 ceb_p yn ce1_on ce1_onb vdda vssa sw_l
xce1_n0 ceb_n yp ce1_on ce1_onb vdda vssa sw_l
xce1_n1 ceb_n yp ce1_on ce1_onb vdda vssa sw_l
xce1_n2 ceb_n yp ce1_on ce1_onb vdda vssa sw_l
xce1_n3 ceb_n yp ce1_on ce1_onb vdda vssa sw_l
xce1_n4 ceb_n yp ce1_on ce1_onb vdda vssa sw_l
xce1_n5 ceb_n yp ce1_on ce1_onb vdda vssa sw_l
xce1_n6 ceb_n yp ce1_on ce1_onb vdda vssa sw_l
* Switch group ce2
xce2_d0 vddd pa_e ce2_on ce2_onb vddd vssd swdrv
xce2_d1 vddd pa_e ce2_on ce2_onb vddd vssd swdrv
xce2_p0 cet_p vcm ce2_on ce2_onb vdda vssa sw_l
xce2_p1 cet_p vcm ce2_on ce2_onb vdda vssa sw_l
xce2_p2 cet_p vcm ce2_on ce2_onb vdda vssa sw_l
xce2_p3 cet_p vcm ce2_on ce2_onb vdda vssa sw_l
xce2_p4 cet_p vcm ce2_on ce2_onb vdda vssa sw_l
xce2_p5 cet_p vcm ce2_on ce2_onb vdda vssa sw_l
xce2_p6 cet_p vcm ce2_on ce2_onb vdda vssa sw_l
xce2_n0 cet_n vcm ce2_on ce2_onb vdda vssa sw_l
xce2_n1 cet_n vcm ce2_on ce2_onb vdda vssa sw_l
xce2_n2 cet_n vcm ce2_on ce2_onb vdda vssa sw_l
xce2_n3 cet_n vcm ce2_on ce2_onb vdda vssa sw_l
xce2_n4 cet_n vcm ce2_on ce2_onb vdda vssa sw_l
xce2_n5 cet_n vcm ce2_on ce2_onb vdda vssa sw_l
xce2_n6 cet_n vcm ce2_on ce2_onb vdda vssa sw_l
* Switch group ce3
xce3_d0 vddd pb_l ce3_on ce3_onb vddd vssd swdrv
xce3_d1 vddd pb_l ce3_on ce3_onb vddd vssd swdrv
xce3_d2 vddd pb_l ce3_on ce3_onb vddd vssd swdrv
xce3_d3 vddd pb_l ce3_on ce3_onb vddd vssd swdrv
xce3_p0 ceb_p vcm ce3_on ce3_onb vdda vssa sw_l
xce3_p1 ceb_p vcm ce3_on ce3_onb vdda vssa sw_l
xce3_p2 ceb_p vcm ce3_on ce3_onb vdda vssa sw_l
xce3_p3 ceb_p vcm ce3_on ce3_onb vdda vssa sw_l
xce3_p4 ceb_p vcm ce3_on ce3_onb vdda vssa sw_l
xce3_p5 ceb_p vcm ce3_on ce3_onb vdda vssa sw_l
xce3_p6 ceb_p vcm ce3_on ce3_onb vdda vssa sw_l
xce3_p7 ceb_p vcm ce3_on ce3_onb vdda vssa sw_l
xce3_p8 ceb_p vcm ce3_on ce3_onb vdda vssa sw_l
xce3_p9 ceb_p vcm ce3_on ce3_onb vdda vssa sw_l
xce3_p10 ceb_p vcm ce3_on ce3_onb vdda vssa sw_l
xce3_p11 ceb_p vcm ce3_on ce3_onb vdda vssa sw_l
xce3_p12 ceb_p vcm ce3_on ce3_onb vdda vssa sw_l
xce3_p13 ceb_p vcm ce3_on ce3_onb vdda vssa sw_l
xce3_n0 ceb_n vcm ce3_on ce3_onb vdda vssa sw_l
xce3_n1 ceb_n vcm ce3_on ce3_onb vdda vssa sw_l
xce3_n2 ceb_n vcm ce3_on ce3_onb vdda vssa sw_l
xce3_n3 ceb_n vcm ce3_on ce3_onb vdda vssa sw_l
xce3_n4 ceb_n vcm ce3_on ce3_onb vdda vssa sw_l
xce3_n5 ceb_n vcm ce3_on ce3_onb vdda vssa sw_l
xce3_n6 ceb_n vcm ce3_on ce3_onb vdda vssa sw_l
xce3_n7 ceb_n vcm ce3_on ce3_onb vdda vssa sw_l
xce3_n8 ceb_n vcm ce3_on ce3_onb vdda vssa sw_l
xce3_n9 ceb_n vcm ce3_on ce3_onb vdda vssa sw_l
xce3_n10 ceb_n vcm ce3_on ce3_onb vdda vssa sw_l
xce3_n11 ceb_n vcm ce3_on ce3_onb vdda vssa sw_l
xce3_n12 ceb_n vcm ce3_on ce3_onb vdda vssa sw_l
xce3_n13 ceb_n vcm ce3_on ce3_onb vdda vssa sw_l
* Switch group ce4
xce4_d0 vddd pb_e ce4_on ce4_onb vddd vssd swdrv
xce4_d1 vddd pb_e ce4_on ce4_onb vddd vssd swdrv
xce4_d2 vddd pb_e ce4_on ce4_onb vddd vssd swdrv
xce4_d3 vddd pb_e ce4_on ce4_onb vddd vssd swdrv
xce4_p0 cet_p xs_p ce4_on ce4_onb vdda vssa sw_l
xce4_p1 cet_p xs_p ce4_on ce4_onb vdda vssa sw_l
xce4_p2 cet_p xs_p ce4_on ce4_onb vdda vssa sw_l
xce4_p3 cet_p xs_p ce4_on ce4_onb vdda vssa sw_l
xce4_p4 cet_p xs_p ce4_on ce4_onb vdda vssa sw_l
xce4_p5 cet_p xs_p ce4_on ce4_onb vdda vssa sw_l
xce4_p6 cet_p xs_p ce4_on ce4_onb vdda vssa sw_l
xce4_p7 cet_p xs_p ce4_on ce4_onb vdda vssa sw_l
xce4_p8 cet_p xs_p ce4_on ce4_onb vdda vssa sw_l
xce4_p9 cet_p xs_p ce4_on ce4_onb vdda vssa sw_l
xce4_p10 cet_p xs_p ce4_on ce4_onb vdda vssa sw_l
xce4_p11 cet_p xs_p ce4_on ce4_onb vdda vssa sw_l
xce4_p12 cet_p xs_p ce4_on ce4_onb vdda vssa sw_l
xce4_p13 cet_p xs_p ce4_on ce4_onb vdda vssa sw_l
xce4_n0 cet_n xs_n ce4_on ce4_onb vdda vssa sw_l
xce4_n1 cet_n xs_n ce4_on ce4_onb vdda vssa sw_l
xce4_n2 cet_n xs_n ce4_on ce4_onb vdda vssa sw_l
xce4_n3 cet_n xs_n ce4_on ce4_onb vdda vssa sw_l
xce4_n4 cet_n xs_n ce4_on ce4_onb vdda vssa sw_l
xce4_n5 cet_n xs_n ce4_on ce4_onb vdda vssa sw_l
xce4_n6 cet_n xs_n ce4_on ce4_onb vdda vssa sw_l
xce4_n7 cet_n xs_n ce4_on ce4_onb vdda vssa sw_l
xce4_n8 cet_n xs_n ce4_on ce4_onb vdda vssa sw_l
xce4_n9 cet_n xs_n ce4_on ce4_onb vdda vssa sw_l
xce4_n10 cet_n xs_n ce4_on ce4_onb vdda vssa sw_l
xce4_n11 cet_n xs_n ce4_on ce4_onb vdda vssa sw_l
xce4_n12 cet_n xs_n ce4_on ce4_onb vdda vssa sw_l
xce4_n13 cet_n xs_n ce4_on ce4_onb vdda vssa sw_l
* Trim units join C_E when their bit is set and rest on vcm otherwise
xdt0 trim0 vddd t0 t0b vddd vssd swdrv
xdt1 trim1 vddd t1 t1b vddd vssd swdrv
xdt2 trim2 vddd t2 t2b vddd vssd swdrv
xt0ep tr0t_p cet_p t0 t0b vdda vssa sw_l
xt0en tr0t_n cet_n t0 t0b vdda vssa sw_l
xt0vp tr0t_p vcm t0b t0 vdda vssa sw_l
xt0vn tr0t_n vcm t0b t0 vdda vssa sw_l
xt1ep tr1t_p cet_p t1 t1b vdda vssa sw_l
xt1en tr1t_n cet_n t1 t1b vdda vssa sw_l
xt1vp tr1t_p vcm t1b t1 vdda vssa sw_l
xt1vn tr1t_n vcm t1b t1 vdda vssa sw_l
xt2ep tr2t_p cet_p t2 t2b vdda vssa sw_l
xt2en tr2t_n cet_n t2 t2b vdda vssa sw_l
xt2vp tr2t_p vcm t2b t2 vdda vssa sw_l
xt2vn tr2t_n vcm t2b t2 vdda vssa sw_l
* Switch group da1
xda1_d0 d2a_trk pa_l da1_on da1_onb vddd vssd swdrv
xda1_p0 d2ab_p yn da1_on da1_onb vdda vssa sw_l
xda1_p1 d2ab_p yn da1_on da1_onb vdda vssa sw_l
xda1_n0 d2ab_n yp da1_on da1_onb vdda vssa sw_l
xda1_n1 d2ab_n yp da1_on da1_onb vdda vssa sw_l
* Switch group da2
xda2_d0 d2a_trk pa_e da2_on da2_onb vddd vssd swdrv
xda2_p0 d2at_p vcm da2_on da2_onb vdda vssa sw_l
xda2_p1 d2at_p vcm da2_on da2_onb vdda vssa sw_l
xda2_n0 d2at_n vcm da2_on da2_onb vdda vssa sw_l
xda2_n1 d2at_n vcm da2_on da2_onb vdda vssa sw_l
* Switch group da3
xda3_d0 d2a_dmp pb_l da3_on da3_onb vddd vssd swdrv
xda3_p0 d2ab_p vcm da3_on da3_onb vdda vssa sw_l
xda3_p1 d2ab_p vcm da3_on da3_onb vdda vssa sw_l
xda3_n0 d2ab_n vcm da3_on da3_onb vdda vssa sw_l
xda3_n1 d2ab_n vcm da3_on da3_onb vdda vssa sw_l
* Switch group da4
xda4_d0 d2a_dmp pb_e da4_on da4_onb vddd vssd swdrv
xda4_p0 d2at_p xs_p da4_on da4_onb vdda vssa sw_l
xda4_p1 d2at_p xs_p da4_on da4_onb vdda vssa sw_l
xda4_n0 d2at_n xs_n da4_on da4_onb vdda vssa sw_l
xda4_n1 d2at_n xs_n da4_on da4_onb vdda vssa sw_l
* Switch group db1
xdb1_d0 d2b_trk pa_l db1_on db1_onb vddd vssd swdrv
xdb1_p0 d2bb_p yn db1_on db1_onb vdda vssa sw_l
xdb1_p1 d2bb_p yn db1_on db1_onb vdda vssa sw_l
xdb1_n0 d2bb_n yp db1_on db1_onb vdda vssa sw_l
xdb1_n1 d2bb_n yp db1_on db1_onb vdda vssa sw_l
* Switch group db2
xdb2_d0 d2b_trk pa_e db2_on db2_onb vddd vssd swdrv
xdb2_p0 d2bt_p vcm db2_on db2_onb vdda vssa sw_l
xdb2_p1 d2bt_p vcm db2_on db2_onb vdda vssa sw_l
xdb2_n0 d2bt_n vcm db2_on db2_onb vdda vssa sw_l
xdb2_n1 d2bt_n vcm db2_on db2_onb vdda vssa sw_l
* Switch group db3
xdb3_d0 d2b_dmp pb_l db3_on db3_onb vddd vssd swdrv
xdb3_p0 d2bb_p vcm db3_on db3_onb vdda vssa sw_l
xdb3_p1 d2bb_p vcm db3_on db3_onb vdda vssa sw_l
xdb3_n0 d2bb_n vcm db3_on db3_onb vdda vssa sw_l
xdb3_n1 d2bb_n vcm db3_on db3_onb vdda vssa sw_l
* Switch group db4
xdb4_d0 d2b_dmp pb_e db4_on db4_onb vddd vssd swdrv
xdb4_p0 d2bt_p xs_p db4_on db4_onb vdda vssa sw_l
xdb4_p1 d2bt_p xs_p db4_on db4_onb vdda vssa sw_l
xdb4_n0 d2bt_n xs_n db4_on db4_onb vdda vssa sw_l
xdb4_n1 d2bt_n xs_n db4_on db4_onb vdda vssa sw_l
.ends recursion
