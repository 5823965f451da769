* Capacitor array values
.options num_threads=1

* Drive every top plate of interest with 1 V AC, ground the rest
Rnum_q1_tp0 num_q1_tp0 0 1m
Rnum_q1_bp0 num_q1_bp0 0 1m
Rnum_q1_tp1 num_q1_tp1 0 1m
Rnum_q1_bp1 num_q1_bp1 0 1m
Vnum_q1_tp2 num_q1_tp2 0 dc 0 ac 1
Rnum_q1_bp2 num_q1_bp2 0 1m
Rnum_q1_tp3 num_q1_tp3 0 1m
Rnum_q1_bp3 num_q1_bp3 0 1m
Rnum_q1_tp4 num_q1_tp4 0 1m
Rnum_q1_bp4 num_q1_bp4 0 1m
Rnum_q1_tp5 num_q1_tp5 0 1m
Rnum_q1_bp5 num_q1_bp5 0 1m
Rnum_q1_tp6 num_q1_tp6 0 1m
Rnum_q1_bp6 num_q1_bp6 0 1m
Rnum_q1_tp7 num_q1_tp7 0 1m
Rnum_q1_bp7 num_q1_bp7 0 1m
Rnum_q1_tp8 num_q1_tp8 0 1m
Rnum_q1_bp8 num_q1_bp8 0 1m
Rnum_q1_tp9 num_q1_tp9 0 1m
Rnum_q1_bp9 num_q1_bp9 0 1m
Rnum_q1_tp10 num_q1_tp10 0 1m
Rnum_q1_bp10 num_q1_bp10 0 1m
Rnum_q1_tp11 num_q1_tp11 0 1m
Rnum_q1_bp11 num_q1_bp11 0 1m
Rnum_q1_tp12 num_q1_tp12 0 1m
Rnum_q1_bp12 num_q1_bp12 0 1m
Rnum_q1_tp13 num_q1_tp13 0 1m
Rnum_q1_bp13 num_q1_bp13 0 1m
Rnum_q1_tn0 num_q1_tn0 0 1m
Rnum_q1_bn0 num_q1_bn0 0 1m
Rnum_q1_tn1 num_q1_tn1 0 1m
Rnum_q1_bn1 num_q1_bn1 0 1m
Rnum_q1_tn2 num_q1_tn2 0 1m
Rnum_q1_bn2 num_q1_bn2 0 1m
Rnum_q1_tn3 num_q1_tn3 0 1m
Rnum_q1_bn3 num_q1_bn3 0 1m
Rnum_q1_tn4 num_q1_tn4 0 1m
Rnum_q1_bn4 num_q1_bn4 0 1m
Rnum_q1_tn5 num_q1_tn5 0 1m
Rnum_q1_bn5 num_q1_bn5 0 1m
Rnum_q1_tn6 num_q1_tn6 0 1m
Rnum_q1_bn6 num_q1_bn6 0 1m
Rnum_q1_tn7 num_q1_tn7 0 1m
Rnum_q1_bn7 num_q1_bn7 0 1m
Rnum_q1_tn8 num_q1_tn8 0 1m
Rnum_q1_bn8 num_q1_bn8 0 1m
Rnum_q1_tn9 num_q1_tn9 0 1m
Rnum_q1_bn9 num_q1_bn9 0 1m
Rnum_q1_tn10 num_q1_tn10 0 1m
Rnum_q1_bn10 num_q1_bn10 0 1m
Rnum_q1_tn11 num_q1_tn11 0 1m
Rnum_q1_bn11 num_q1_bn11 0 1m
Rnum_q1_tn12 num_q1_tn12 0 1m
Rnum_q1_bn12 num_q1_bn12 0 1m
Rnum_q1_tn13 num_q1_tn13 0 1m
Rnum_q1_bn13 num_q1_bn13 0 1m
Xnum_q1 num_q1_tp0 num_q1_bp0 num_q1_tp1 num_q1_bp1 num_q1_tp2 num_q1_bp2 num_q1_tp3 num_q1_bp3
+ num_q1_tp4 num_q1_bp4 num_q1_tp5 num_q1_bp5 num_q1_tp6 num_q1_bp6 num_q1_tp7 num_q1_bp7
+ num_q1_tp8 num_q1_bp8 num_q1_tp9 num_q1_bp9 num_q1_tp10 num_q1_bp10 num_q1_tp11 num_q1_bp11
+ num_q1_tp12 num_q1_bp12 num_q1_tp13 num_q1_bp13 num_q1_tn0 num_q1_bn0 num_q1_tn1 num_q1_bn1
+ num_q1_tn2 num_q1_bn2 num_q1_tn3 num_q1_bn3 num_q1_tn4 num_q1_bn4 num_q1_tn5 num_q1_bn5
+ num_q1_tn6 num_q1_bn6 num_q1_tn7 num_q1_bn7 num_q1_tn8 num_q1_bn8 num_q1_tn9 num_q1_bn9
+ num_q1_tn10 num_q1_bn10 num_q1_tn11 num_q1_bn11 num_q1_tn12 num_q1_bn12 num_q1_tn13
+ num_q1_bn13 num_q1

Vdz_array_cwt_p dz_array_cwt_p 0 dc 0 ac 1
Rdz_array_cwb_p dz_array_cwb_p 0 1m
Vdz_array_cd0t_p dz_array_cd0t_p 0 dc 0 ac 1
Rdz_array_cd0b_p dz_array_cd0b_p 0 1m
Vdz_array_cet_p dz_array_cet_p 0 dc 0 ac 1
Rdz_array_ceb_p dz_array_ceb_p 0 1m
Vdz_array_tr0t_p dz_array_tr0t_p 0 dc 0 ac 1
Rdz_array_tr1t_p dz_array_tr1t_p 0 1m
Rdz_array_tr2t_p dz_array_tr2t_p 0 1m
Vdz_array_d2at_p dz_array_d2at_p 0 dc 0 ac 1
Rdz_array_d2ab_p dz_array_d2ab_p 0 1m
Rdz_array_d2bt_p dz_array_d2bt_p 0 1m
Rdz_array_d2bb_p dz_array_d2bb_p 0 1m
Rdz_array_cwt_n dz_array_cwt_n 0 1m
Rdz_array_cwb_n dz_array_cwb_n 0 1m
Rdz_array_cd0t_n dz_array_cd0t_n 0 1m
Rdz_array_cd0b_n dz_array_cd0b_n 0 1m
Rdz_array_cet_n dz_array_cet_n 0 1m
Rdz_array_ceb_n dz_array_ceb_n 0 1m
Rdz_array_tr0t_n dz_array_tr0t_n 0 1m
Rdz_array_tr1t_n dz_array_tr1t_n 0 1m
Rdz_array_tr2t_n dz_array_tr2t_n 0 1m
Rdz_array_d2at_n dz_array_d2at_n 0 1m
Rdz_array_d2ab_n dz_array_d2ab_n 0 1m
Rdz_array_d2bt_n dz_array_d2bt_n 0 1m
Rdz_array_d2bb_n dz_array_d2bb_n 0 1m
Xdz_array dz_array_cwt_p dz_array_cwb_p dz_array_cd0t_p dz_array_cd0b_p dz_array_cet_p
+ dz_array_ceb_p dz_array_tr0t_p dz_array_tr1t_p dz_array_tr2t_p dz_array_d2at_p dz_array_d2ab_p
+ dz_array_d2bt_p dz_array_d2bb_p dz_array_cwt_n dz_array_cwb_n dz_array_cd0t_n dz_array_cd0b_n
+ dz_array_cet_n dz_array_ceb_n dz_array_tr0t_n dz_array_tr1t_n dz_array_tr2t_n dz_array_d2at_n
+ dz_array_d2ab_n dz_array_d2bt_n dz_array_d2bb_n dz_array

Vcfs_tp cfs_tp 0 dc 0 ac 1
Rcfs_bp cfs_bp 0 1m
Rcfs_tn cfs_tn 0 1m
Rcfs_bn cfs_bn 0 1m
Xcfs cfs_tp cfs_bp cfs_tn cfs_bn cfs

.control
ac lin 1 1Meg 1Meg

* Convert each source current to capacitance
let q4_ff = -imag(i(Vnum_q1_tp2))/(2*pi*1e6)*1e15
let cw_ff = -imag(i(Vdz_array_cwt_p))/(2*pi*1e6)*1e15
let cd0_ff = -imag(i(Vdz_array_cd0t_p))/(2*pi*1e6)*1e15
let ce_ff = -imag(i(Vdz_array_cet_p))/(2*pi*1e6)*1e15
let cd2_ff = -imag(i(Vdz_array_d2at_p))/(2*pi*1e6)*1e15
let trim0_ff = -imag(i(Vdz_array_tr0t_p))/(2*pi*1e6)*1e15
let cfs_ff = -imag(i(Vcfs_tp))/(2*pi*1e6)*1e15
let cu_ff = cd0_ff/128
print q4_ff cw_ff cd0_ff ce_ff cd2_ff trim0_ff cfs_ff cu_ff
.endc
.end
