v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Recursion section} -900 -300 0 0 0.8 0.8 {}
C {devices/ipin.sym} -800 -160 0 0 {name=p1 lab=wp}
C {devices/ipin.sym} -800 -120 0 0 {name=p2 lab=wn}
C {devices/opin.sym} -800 -80 0 0 {name=p3 lab=voutp}
C {devices/opin.sym} -800 -40 0 0 {name=p4 lab=voutn}
C {devices/opin.sym} -800 0 0 0 {name=p5 lab=yp}
C {devices/opin.sym} -800 40 0 0 {name=p6 lab=yn}
C {devices/iopin.sym} -800 80 0 0 {name=p7 lab=cms}
C {devices/iopin.sym} -800 120 0 0 {name=p8 lab=cmg}
C {devices/ipin.sym} -800 160 0 0 {name=p9 lab=vcm}
C {devices/ipin.sym} -800 200 0 0 {name=p10 lab=pa_e}
C {devices/ipin.sym} -800 240 0 0 {name=p11 lab=pa_l}
C {devices/ipin.sym} -800 280 0 0 {name=p12 lab=pb_e}
C {devices/ipin.sym} -800 320 0 0 {name=p13 lab=pb_l}
C {devices/ipin.sym} -800 360 0 0 {name=p14 lab=d2a_trk}
C {devices/ipin.sym} -800 400 0 0 {name=p15 lab=d2a_dmp}
C {devices/ipin.sym} -800 440 0 0 {name=p16 lab=d2b_trk}
C {devices/ipin.sym} -800 480 0 0 {name=p17 lab=d2b_dmp}
C {devices/ipin.sym} -800 520 0 0 {name=p18 lab=rec_rst}
C {devices/ipin.sym} -800 560 0 0 {name=p19 lab=trim0}
C {devices/ipin.sym} -800 600 0 0 {name=p20 lab=trim1}
C {devices/ipin.sym} -800 640 0 0 {name=p21 lab=trim2}
C {devices/ipin.sym} -800 680 0 0 {name=p22 lab=vbp}
C {devices/ipin.sym} -800 720 0 0 {name=p23 lab=vbcp}
C {devices/ipin.sym} -800 760 0 0 {name=p24 lab=vbcn}
C {devices/ipin.sym} -800 800 0 0 {name=p25 lab=vbn}
C {devices/ipin.sym} -800 840 0 0 {name=p26 lab=vbs}
C {devices/iopin.sym} -800 880 0 0 {name=p27 lab=vdda}
C {devices/iopin.sym} -800 920 0 0 {name=p28 lab=vssa}
C {devices/iopin.sym} -800 960 0 0 {name=p29 lab=vddd}
C {devices/iopin.sym} -800 1000 0 0 {name=p30 lab=vssd}
L 4 -200 -300 1000 -300 {}
L 4 1000 -300 1000 500 {}
L 4 1000 500 -200 500 {}
L 4 -200 500 -200 -300 {}
T {amplifier} -180 -285 0 0 0.6 0.6 {}
C {ota.sym} 700 -100 0 0 {name=xota}
N 600 -90 580 -90 {}
C {devices/lab_pin.sym} 580 -90 0 0 {name=l1 sig_type=std_logic lab=vdda}
N 600 -70 580 -70 {}
C {devices/lab_pin.sym} 580 -70 0 0 {name=l2 sig_type=std_logic lab=xs_n}
N 600 -50 580 -50 {}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l3 sig_type=std_logic lab=xs_p}
N 600 -30 580 -30 {}
C {devices/lab_pin.sym} 580 -30 0 0 {name=l4 sig_type=std_logic lab=vcm}
N 600 -10 580 -10 {}
C {devices/lab_pin.sym} 580 -10 0 0 {name=l5 sig_type=std_logic lab=vbp}
N 600 10 580 10 {}
C {devices/lab_pin.sym} 580 10 0 0 {name=l6 sig_type=std_logic lab=vbcp}
N 600 30 580 30 {}
C {devices/lab_pin.sym} 580 30 0 0 {name=l7 sig_type=std_logic lab=vbcn}
N 600 50 580 50 {}
C {devices/lab_pin.sym} 580 50 0 0 {name=l8 sig_type=std_logic lab=vbn}
N 600 70 580 70 {}
C {devices/lab_pin.sym} 580 70 0 0 {name=l9 sig_type=std_logic lab=vbs}
N 600 170 580 170 {}
C {devices/lab_pin.sym} 580 170 0 0 {name=l10 sig_type=std_logic lab=rst}
N 600 190 580 190 {}
C {devices/lab_pin.sym} 580 190 0 0 {name=l11 sig_type=std_logic lab=rstb}
N 600 210 580 210 {}
C {devices/lab_pin.sym} 580 210 0 0 {name=l12 sig_type=std_logic lab=vssa}
N 800 -90 820 -90 {}
C {devices/lab_pin.sym} 820 -90 2 0 {name=l13 sig_type=std_logic lab=voutp}
N 800 -70 820 -70 {}
C {devices/lab_pin.sym} 820 -70 2 0 {name=l14 sig_type=std_logic lab=voutn}
N 800 -50 820 -50 {}
C {devices/lab_pin.sym} 820 -50 2 0 {name=l15 sig_type=std_logic lab=cms}
N 800 -30 820 -30 {}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l16 sig_type=std_logic lab=cmg}
T {The summing nodes cross over so that the loop through C_D0 is negative.} 580 260 0 0 0.2 0.2 {}
C {swdrv.sym} 200 50 0 0 {name=xdph1}
N 120 50 100 50 {}
C {devices/lab_pin.sym} 100 50 0 0 {name=l17 sig_type=std_logic lab=vddd}
N 120 70 100 70 {}
C {devices/lab_pin.sym} 100 70 0 0 {name=l18 sig_type=std_logic lab=pa_e}
N 120 90 100 90 {}
C {devices/lab_pin.sym} 100 90 0 0 {name=l19 sig_type=std_logic lab=vddd}
N 120 110 100 110 {}
C {devices/lab_pin.sym} 100 110 0 0 {name=l20 sig_type=std_logic lab=vssd}
C {swdrv.sym} 200 200 0 0 {name=xdph2}
N 120 200 100 200 {}
C {devices/lab_pin.sym} 100 200 0 0 {name=l21 sig_type=std_logic lab=vddd}
N 120 220 100 220 {}
C {devices/lab_pin.sym} 100 220 0 0 {name=l22 sig_type=std_logic lab=pb_e}
N 120 240 100 240 {}
C {devices/lab_pin.sym} 100 240 0 0 {name=l23 sig_type=std_logic lab=vddd}
N 120 260 100 260 {}
C {devices/lab_pin.sym} 100 260 0 0 {name=l24 sig_type=std_logic lab=vssd}
N 280 50 400 50 {}
N 400 50 400 90 {}
N 400 90 600 90 {}
N 280 70 380 70 {}
N 380 70 380 110 {}
N 380 110 600 110 {}
N 280 200 400 200 {}
N 400 200 400 130 {}
N 400 130 600 130 {}
N 280 220 380 220 {}
N 380 220 380 150 {}
N 380 150 600 150 {}
C {devices/lab_wire.sym} 400 90 0 0 {name=l25 sig_type=std_logic lab=ph1}
C {devices/lab_wire.sym} 380 110 0 0 {name=l26 sig_type=std_logic lab=ph1b}
C {devices/lab_wire.sym} 400 130 0 0 {name=l27 sig_type=std_logic lab=ph2}
C {devices/lab_wire.sym} 380 150 0 0 {name=l28 sig_type=std_logic lab=ph2b}
L 4 1100 -300 1900 -300 {}
L 4 1900 -300 1900 500 {}
L 4 1900 500 1100 500 {}
L 4 1100 500 1100 -300 {}
T {reset} 1120 -285 0 0 0.6 0.6 {}
C {swdrv.sym} 1300 -100 0 0 {name=xdrst_d}
N 1220 -100 1200 -100 {}
C {devices/lab_pin.sym} 1200 -100 0 0 {name=l29 sig_type=std_logic lab=rec_rst}
N 1220 -80 1200 -80 {}
C {devices/lab_pin.sym} 1200 -80 0 0 {name=l30 sig_type=std_logic lab=vddd}
N 1220 -60 1200 -60 {}
C {devices/lab_pin.sym} 1200 -60 0 0 {name=l31 sig_type=std_logic lab=vddd}
N 1220 -40 1200 -40 {}
C {devices/lab_pin.sym} 1200 -40 0 0 {name=l32 sig_type=std_logic lab=vssd}
C {sw_m.sym} 1600 -120 0 0 {name=xdrst_p}
N 1520 -120 1500 -120 {}
C {devices/lab_pin.sym} 1500 -120 0 0 {name=l33 sig_type=std_logic lab=xs_p}
N 1680 -120 1700 -120 {}
C {devices/lab_pin.sym} 1700 -120 2 0 {name=l34 sig_type=std_logic lab=yp}
N 1680 -100 1700 -100 {}
C {devices/lab_pin.sym} 1700 -100 2 0 {name=l35 sig_type=std_logic lab=vdda}
N 1680 -80 1700 -80 {}
C {devices/lab_pin.sym} 1700 -80 2 0 {name=l36 sig_type=std_logic lab=vssa}
C {sw_m.sym} 1600 80 0 0 {name=xdrst_n}
N 1520 80 1500 80 {}
C {devices/lab_pin.sym} 1500 80 0 0 {name=l37 sig_type=std_logic lab=xs_n}
N 1680 80 1700 80 {}
C {devices/lab_pin.sym} 1700 80 2 0 {name=l38 sig_type=std_logic lab=yn}
N 1680 100 1700 100 {}
C {devices/lab_pin.sym} 1700 100 2 0 {name=l39 sig_type=std_logic lab=vdda}
N 1680 120 1700 120 {}
C {devices/lab_pin.sym} 1700 120 2 0 {name=l40 sig_type=std_logic lab=vssa}
N 1380 -100 1450 -100 {}
N 1450 -100 1520 -100 {}
N 1450 -100 1450 100 {}
N 1450 100 1520 100 {}
N 1380 -80 1470 -80 {}
N 1470 -80 1520 -80 {}
N 1470 -80 1470 120 {}
N 1470 120 1520 120 {}
C {devices/lab_wire.sym} 1450 -100 0 0 {name=l41 sig_type=std_logic lab=rst}
C {devices/lab_wire.sym} 1470 -80 0 0 {name=l42 sig_type=std_logic lab=rstb}
T {Closed while rec_rst is high, to clear C_D0 at start-up} 1120 400 0 0 0.2 0.2 {}
L 4 2000 -300 2800 -300 {}
L 4 2800 -300 2800 500 {}
L 4 2800 500 2000 500 {}
L 4 2000 500 2000 -300 {}
T {array} 2020 -285 0 0 0.6 0.6 {}
C {dz_array.sym} 2400 -150 0 0 {name=xdz}
N 2300 -150 2280 -150 {}
C {devices/lab_pin.sym} 2280 -150 0 0 {name=l43 sig_type=std_logic lab=cwt_p}
N 2500 -150 2520 -150 {}
C {devices/lab_pin.sym} 2520 -150 2 0 {name=l44 sig_type=std_logic lab=cwt_n}
N 2300 -130 2280 -130 {}
C {devices/lab_pin.sym} 2280 -130 0 0 {name=l45 sig_type=std_logic lab=cwb_p}
N 2500 -130 2520 -130 {}
C {devices/lab_pin.sym} 2520 -130 2 0 {name=l46 sig_type=std_logic lab=cwb_n}
N 2300 -110 2280 -110 {}
C {devices/lab_pin.sym} 2280 -110 0 0 {name=l47 sig_type=std_logic lab=xs_p}
N 2500 -110 2520 -110 {}
C {devices/lab_pin.sym} 2520 -110 2 0 {name=l48 sig_type=std_logic lab=xs_n}
N 2300 -90 2280 -90 {}
C {devices/lab_pin.sym} 2280 -90 0 0 {name=l49 sig_type=std_logic lab=yp}
N 2500 -90 2520 -90 {}
C {devices/lab_pin.sym} 2520 -90 2 0 {name=l50 sig_type=std_logic lab=yn}
N 2300 -70 2280 -70 {}
C {devices/lab_pin.sym} 2280 -70 0 0 {name=l51 sig_type=std_logic lab=cet_p}
N 2500 -70 2520 -70 {}
C {devices/lab_pin.sym} 2520 -70 2 0 {name=l52 sig_type=std_logic lab=cet_n}
N 2300 -50 2280 -50 {}
C {devices/lab_pin.sym} 2280 -50 0 0 {name=l53 sig_type=std_logic lab=ceb_p}
N 2500 -50 2520 -50 {}
C {devices/lab_pin.sym} 2520 -50 2 0 {name=l54 sig_type=std_logic lab=ceb_n}
N 2300 -30 2280 -30 {}
C {devices/lab_pin.sym} 2280 -30 0 0 {name=l55 sig_type=std_logic lab=tr0t_p}
N 2500 -30 2520 -30 {}
C {devices/lab_pin.sym} 2520 -30 2 0 {name=l56 sig_type=std_logic lab=tr0t_n}
N 2300 -10 2280 -10 {}
C {devices/lab_pin.sym} 2280 -10 0 0 {name=l57 sig_type=std_logic lab=tr1t_p}
N 2500 -10 2520 -10 {}
C {devices/lab_pin.sym} 2520 -10 2 0 {name=l58 sig_type=std_logic lab=tr1t_n}
N 2300 10 2280 10 {}
C {devices/lab_pin.sym} 2280 10 0 0 {name=l59 sig_type=std_logic lab=tr2t_p}
N 2500 10 2520 10 {}
C {devices/lab_pin.sym} 2520 10 2 0 {name=l60 sig_type=std_logic lab=tr2t_n}
N 2300 30 2280 30 {}
C {devices/lab_pin.sym} 2280 30 0 0 {name=l61 sig_type=std_logic lab=d2at_p}
N 2500 30 2520 30 {}
C {devices/lab_pin.sym} 2520 30 2 0 {name=l62 sig_type=std_logic lab=d2at_n}
N 2300 50 2280 50 {}
C {devices/lab_pin.sym} 2280 50 0 0 {name=l63 sig_type=std_logic lab=d2ab_p}
N 2500 50 2520 50 {}
C {devices/lab_pin.sym} 2520 50 2 0 {name=l64 sig_type=std_logic lab=d2ab_n}
N 2300 70 2280 70 {}
C {devices/lab_pin.sym} 2280 70 0 0 {name=l65 sig_type=std_logic lab=d2bt_p}
N 2500 70 2520 70 {}
C {devices/lab_pin.sym} 2520 70 2 0 {name=l66 sig_type=std_logic lab=d2bt_n}
N 2300 90 2280 90 {}
C {devices/lab_pin.sym} 2280 90 0 0 {name=l67 sig_type=std_logic lab=d2bb_p}
N 2500 90 2520 90 {}
C {devices/lab_pin.sym} 2520 90 2 0 {name=l68 sig_type=std_logic lab=d2bb_n}
T {C_D0 sits across the OTA, so its plates are xs and y} 2020 400 0 0 0.2 0.2 {}
L 4 2900 -300 4300 -300 {}
L 4 4300 -300 4300 1300 {}
L 4 4300 1300 2900 1300 {}
L 4 2900 1300 2900 -300 {}
T {trim} 2920 -285 0 0 0.6 0.6 {}
C {swdrv.sym} 3100 -100 0 0 {name=xt0e_d}
N 3020 -100 3000 -100 {}
C {devices/lab_pin.sym} 3000 -100 0 0 {name=l69 sig_type=std_logic lab=trim0}
N 3020 -80 3000 -80 {}
C {devices/lab_pin.sym} 3000 -80 0 0 {name=l70 sig_type=std_logic lab=vddd}
N 3020 -60 3000 -60 {}
C {devices/lab_pin.sym} 3000 -60 0 0 {name=l71 sig_type=std_logic lab=vddd}
N 3020 -40 3000 -40 {}
C {devices/lab_pin.sym} 3000 -40 0 0 {name=l72 sig_type=std_logic lab=vssd}
C {sw_l.sym} 3400 -120 0 0 {name=xt0e_p}
N 3320 -120 3300 -120 {}
C {devices/lab_pin.sym} 3300 -120 0 0 {name=l73 sig_type=std_logic lab=tr0t_p}
N 3480 -120 3500 -120 {}
C {devices/lab_pin.sym} 3500 -120 2 0 {name=l74 sig_type=std_logic lab=cet_p}
N 3480 -100 3500 -100 {}
C {devices/lab_pin.sym} 3500 -100 2 0 {name=l75 sig_type=std_logic lab=vdda}
N 3480 -80 3500 -80 {}
C {devices/lab_pin.sym} 3500 -80 2 0 {name=l76 sig_type=std_logic lab=vssa}
C {sw_l.sym} 3400 80 0 0 {name=xt0e_n}
N 3320 80 3300 80 {}
C {devices/lab_pin.sym} 3300 80 0 0 {name=l77 sig_type=std_logic lab=tr0t_n}
N 3480 80 3500 80 {}
C {devices/lab_pin.sym} 3500 80 2 0 {name=l78 sig_type=std_logic lab=cet_n}
N 3480 100 3500 100 {}
C {devices/lab_pin.sym} 3500 100 2 0 {name=l79 sig_type=std_logic lab=vdda}
N 3480 120 3500 120 {}
C {devices/lab_pin.sym} 3500 120 2 0 {name=l80 sig_type=std_logic lab=vssa}
N 3180 -100 3250 -100 {}
N 3250 -100 3320 -100 {}
N 3250 -100 3250 100 {}
N 3250 100 3320 100 {}
N 3180 -80 3270 -80 {}
N 3270 -80 3320 -80 {}
N 3270 -80 3270 120 {}
N 3270 120 3320 120 {}
C {devices/lab_wire.sym} 3250 -100 0 0 {name=l81 sig_type=std_logic lab=t0}
C {devices/lab_wire.sym} 3270 -80 0 0 {name=l82 sig_type=std_logic lab=t0b}
C {sw_l.sym} 3880 -120 0 0 {name=xt0vp}
N 3800 -120 3780 -120 {}
C {devices/lab_pin.sym} 3780 -120 0 0 {name=l83 sig_type=std_logic lab=tr0t_p}
N 3960 -120 3980 -120 {}
C {devices/lab_pin.sym} 3980 -120 2 0 {name=l84 sig_type=std_logic lab=vcm}
N 3960 -100 3980 -100 {}
C {devices/lab_pin.sym} 3980 -100 2 0 {name=l85 sig_type=std_logic lab=vdda}
N 3960 -80 3980 -80 {}
C {devices/lab_pin.sym} 3980 -80 2 0 {name=l86 sig_type=std_logic lab=vssa}
N 3800 -100 3780 -100 {}
C {devices/lab_pin.sym} 3780 -100 0 0 {name=l87 sig_type=std_logic lab=t0b}
N 3800 -80 3780 -80 {}
C {devices/lab_pin.sym} 3780 -80 0 0 {name=l88 sig_type=std_logic lab=t0}
C {sw_l.sym} 3880 80 0 0 {name=xt0vn}
N 3800 80 3780 80 {}
C {devices/lab_pin.sym} 3780 80 0 0 {name=l89 sig_type=std_logic lab=tr0t_n}
N 3960 80 3980 80 {}
C {devices/lab_pin.sym} 3980 80 2 0 {name=l90 sig_type=std_logic lab=vcm}
N 3960 100 3980 100 {}
C {devices/lab_pin.sym} 3980 100 2 0 {name=l91 sig_type=std_logic lab=vdda}
N 3960 120 3980 120 {}
C {devices/lab_pin.sym} 3980 120 2 0 {name=l92 sig_type=std_logic lab=vssa}
N 3800 100 3780 100 {}
C {devices/lab_pin.sym} 3780 100 0 0 {name=l93 sig_type=std_logic lab=t0b}
N 3800 120 3780 120 {}
C {devices/lab_pin.sym} 3780 120 0 0 {name=l94 sig_type=std_logic lab=t0}
C {swdrv.sym} 3100 350 0 0 {name=xt1e_d}
N 3020 350 3000 350 {}
C {devices/lab_pin.sym} 3000 350 0 0 {name=l95 sig_type=std_logic lab=trim1}
N 3020 370 3000 370 {}
C {devices/lab_pin.sym} 3000 370 0 0 {name=l96 sig_type=std_logic lab=vddd}
N 3020 390 3000 390 {}
C {devices/lab_pin.sym} 3000 390 0 0 {name=l97 sig_type=std_logic lab=vddd}
N 3020 410 3000 410 {}
C {devices/lab_pin.sym} 3000 410 0 0 {name=l98 sig_type=std_logic lab=vssd}
C {sw_l.sym} 3400 330 0 0 {name=xt1e_p}
N 3320 330 3300 330 {}
C {devices/lab_pin.sym} 3300 330 0 0 {name=l99 sig_type=std_logic lab=tr1t_p}
N 3480 330 3500 330 {}
C {devices/lab_pin.sym} 3500 330 2 0 {name=l100 sig_type=std_logic lab=cet_p}
N 3480 350 3500 350 {}
C {devices/lab_pin.sym} 3500 350 2 0 {name=l101 sig_type=std_logic lab=vdda}
N 3480 370 3500 370 {}
C {devices/lab_pin.sym} 3500 370 2 0 {name=l102 sig_type=std_logic lab=vssa}
C {sw_l.sym} 3400 530 0 0 {name=xt1e_n}
N 3320 530 3300 530 {}
C {devices/lab_pin.sym} 3300 530 0 0 {name=l103 sig_type=std_logic lab=tr1t_n}
N 3480 530 3500 530 {}
C {devices/lab_pin.sym} 3500 530 2 0 {name=l104 sig_type=std_logic lab=cet_n}
N 3480 550 3500 550 {}
C {devices/lab_pin.sym} 3500 550 2 0 {name=l105 sig_type=std_logic lab=vdda}
N 3480 570 3500 570 {}
C {devices/lab_pin.sym} 3500 570 2 0 {name=l106 sig_type=std_logic lab=vssa}
N 3180 350 3250 350 {}
N 3250 350 3320 350 {}
N 3250 350 3250 550 {}
N 3250 550 3320 550 {}
N 3180 370 3270 370 {}
N 3270 370 3320 370 {}
N 3270 370 3270 570 {}
N 3270 570 3320 570 {}
C {devices/lab_wire.sym} 3250 350 0 0 {name=l107 sig_type=std_logic lab=t1}
C {devices/lab_wire.sym} 3270 370 0 0 {name=l108 sig_type=std_logic lab=t1b}
C {sw_l.sym} 3880 330 0 0 {name=xt1vp}
N 3800 330 3780 330 {}
C {devices/lab_pin.sym} 3780 330 0 0 {name=l109 sig_type=std_logic lab=tr1t_p}
N 3960 330 3980 330 {}
C {devices/lab_pin.sym} 3980 330 2 0 {name=l110 sig_type=std_logic lab=vcm}
N 3960 350 3980 350 {}
C {devices/lab_pin.sym} 3980 350 2 0 {name=l111 sig_type=std_logic lab=vdda}
N 3960 370 3980 370 {}
C {devices/lab_pin.sym} 3980 370 2 0 {name=l112 sig_type=std_logic lab=vssa}
N 3800 350 3780 350 {}
C {devices/lab_pin.sym} 3780 350 0 0 {name=l113 sig_type=std_logic lab=t1b}
N 3800 370 3780 370 {}
C {devices/lab_pin.sym} 3780 370 0 0 {name=l114 sig_type=std_logic lab=t1}
C {sw_l.sym} 3880 530 0 0 {name=xt1vn}
N 3800 530 3780 530 {}
C {devices/lab_pin.sym} 3780 530 0 0 {name=l115 sig_type=std_logic lab=tr1t_n}
N 3960 530 3980 530 {}
C {devices/lab_pin.sym} 3980 530 2 0 {name=l116 sig_type=std_logic lab=vcm}
N 3960 550 3980 550 {}
C {devices/lab_pin.sym} 3980 550 2 0 {name=l117 sig_type=std_logic lab=vdda}
N 3960 570 3980 570 {}
C {devices/lab_pin.sym} 3980 570 2 0 {name=l118 sig_type=std_logic lab=vssa}
N 3800 550 3780 550 {}
C {devices/lab_pin.sym} 3780 550 0 0 {name=l119 sig_type=std_logic lab=t1b}
N 3800 570 3780 570 {}
C {devices/lab_pin.sym} 3780 570 0 0 {name=l120 sig_type=std_logic lab=t1}
C {swdrv.sym} 3100 800 0 0 {name=xt2e_d}
N 3020 800 3000 800 {}
C {devices/lab_pin.sym} 3000 800 0 0 {name=l121 sig_type=std_logic lab=trim2}
N 3020 820 3000 820 {}
C {devices/lab_pin.sym} 3000 820 0 0 {name=l122 sig_type=std_logic lab=vddd}
N 3020 840 3000 840 {}
C {devices/lab_pin.sym} 3000 840 0 0 {name=l123 sig_type=std_logic lab=vddd}
N 3020 860 3000 860 {}
C {devices/lab_pin.sym} 3000 860 0 0 {name=l124 sig_type=std_logic lab=vssd}
C {sw_l.sym} 3400 780 0 0 {name=xt2e_p}
N 3320 780 3300 780 {}
C {devices/lab_pin.sym} 3300 780 0 0 {name=l125 sig_type=std_logic lab=tr2t_p}
N 3480 780 3500 780 {}
C {devices/lab_pin.sym} 3500 780 2 0 {name=l126 sig_type=std_logic lab=cet_p}
N 3480 800 3500 800 {}
C {devices/lab_pin.sym} 3500 800 2 0 {name=l127 sig_type=std_logic lab=vdda}
N 3480 820 3500 820 {}
C {devices/lab_pin.sym} 3500 820 2 0 {name=l128 sig_type=std_logic lab=vssa}
C {sw_l.sym} 3400 980 0 0 {name=xt2e_n}
N 3320 980 3300 980 {}
C {devices/lab_pin.sym} 3300 980 0 0 {name=l129 sig_type=std_logic lab=tr2t_n}
N 3480 980 3500 980 {}
C {devices/lab_pin.sym} 3500 980 2 0 {name=l130 sig_type=std_logic lab=cet_n}
N 3480 1000 3500 1000 {}
C {devices/lab_pin.sym} 3500 1000 2 0 {name=l131 sig_type=std_logic lab=vdda}
N 3480 1020 3500 1020 {}
C {devices/lab_pin.sym} 3500 1020 2 0 {name=l132 sig_type=std_logic lab=vssa}
N 3180 800 3250 800 {}
N 3250 800 3320 800 {}
N 3250 800 3250 1000 {}
N 3250 1000 3320 1000 {}
N 3180 820 3270 820 {}
N 3270 820 3320 820 {}
N 3270 820 3270 1020 {}
N 3270 1020 3320 1020 {}
C {devices/lab_wire.sym} 3250 800 0 0 {name=l133 sig_type=std_logic lab=t2}
C {devices/lab_wire.sym} 3270 820 0 0 {name=l134 sig_type=std_logic lab=t2b}
C {sw_l.sym} 3880 780 0 0 {name=xt2vp}
N 3800 780 3780 780 {}
C {devices/lab_pin.sym} 3780 780 0 0 {name=l135 sig_type=std_logic lab=tr2t_p}
N 3960 780 3980 780 {}
C {devices/lab_pin.sym} 3980 780 2 0 {name=l136 sig_type=std_logic lab=vcm}
N 3960 800 3980 800 {}
C {devices/lab_pin.sym} 3980 800 2 0 {name=l137 sig_type=std_logic lab=vdda}
N 3960 820 3980 820 {}
C {devices/lab_pin.sym} 3980 820 2 0 {name=l138 sig_type=std_logic lab=vssa}
N 3800 800 3780 800 {}
C {devices/lab_pin.sym} 3780 800 0 0 {name=l139 sig_type=std_logic lab=t2b}
N 3800 820 3780 820 {}
C {devices/lab_pin.sym} 3780 820 0 0 {name=l140 sig_type=std_logic lab=t2}
C {sw_l.sym} 3880 980 0 0 {name=xt2vn}
N 3800 980 3780 980 {}
C {devices/lab_pin.sym} 3780 980 0 0 {name=l141 sig_type=std_logic lab=tr2t_n}
N 3960 980 3980 980 {}
C {devices/lab_pin.sym} 3980 980 2 0 {name=l142 sig_type=std_logic lab=vcm}
N 3960 1000 3980 1000 {}
C {devices/lab_pin.sym} 3980 1000 2 0 {name=l143 sig_type=std_logic lab=vdda}
N 3960 1020 3980 1020 {}
C {devices/lab_pin.sym} 3980 1020 2 0 {name=l144 sig_type=std_logic lab=vssa}
N 3800 1000 3780 1000 {}
C {devices/lab_pin.sym} 3780 1000 0 0 {name=l145 sig_type=std_logic lab=t2b}
N 3800 1020 3780 1020 {}
C {devices/lab_pin.sym} 3780 1020 0 0 {name=l146 sig_type=std_logic lab=t2}
T {Each trim capacitor joins C_E while its bit is set and rests on vcm otherwise.} 2920 1250 0 0 0.2 0.2 {}
L 4 -200 1400 1300 1400 {}
L 4 1300 1400 1300 2400 {}
L 4 1300 2400 -200 2400 {}
L 4 -200 2400 -200 1400 {}
T {C_W switches} -180 1415 0 0 0.6 0.6 {}
C {swdrv.sym} 0 1600 0 0 {name=xcw1_d[1:0]}
N -80 1600 -100 1600 {}
C {devices/lab_pin.sym} -100 1600 0 0 {name=l147 sig_type=std_logic lab=vddd}
N -80 1620 -100 1620 {}
C {devices/lab_pin.sym} -100 1620 0 0 {name=l148 sig_type=std_logic lab=pa_l}
N -80 1640 -100 1640 {}
C {devices/lab_pin.sym} -100 1640 0 0 {name=l149 sig_type=std_logic lab=vddd}
N -80 1660 -100 1660 {}
C {devices/lab_pin.sym} -100 1660 0 0 {name=l150 sig_type=std_logic lab=vssd}
C {sw_l.sym} 300 1580 0 0 {name=xcw1_p[5:0]}
N 220 1580 200 1580 {}
C {devices/lab_pin.sym} 200 1580 0 0 {name=l151 sig_type=std_logic lab=cwb_p}
N 380 1580 400 1580 {}
C {devices/lab_pin.sym} 400 1580 2 0 {name=l152 sig_type=std_logic lab=wp}
N 380 1600 400 1600 {}
C {devices/lab_pin.sym} 400 1600 2 0 {name=l153 sig_type=std_logic lab=vdda}
N 380 1620 400 1620 {}
C {devices/lab_pin.sym} 400 1620 2 0 {name=l154 sig_type=std_logic lab=vssa}
C {sw_l.sym} 300 1780 0 0 {name=xcw1_n[5:0]}
N 220 1780 200 1780 {}
C {devices/lab_pin.sym} 200 1780 0 0 {name=l155 sig_type=std_logic lab=cwb_n}
N 380 1780 400 1780 {}
C {devices/lab_pin.sym} 400 1780 2 0 {name=l156 sig_type=std_logic lab=wn}
N 380 1800 400 1800 {}
C {devices/lab_pin.sym} 400 1800 2 0 {name=l157 sig_type=std_logic lab=vdda}
N 380 1820 400 1820 {}
C {devices/lab_pin.sym} 400 1820 2 0 {name=l158 sig_type=std_logic lab=vssa}
N 80 1600 150 1600 {}
N 150 1600 220 1600 {}
N 150 1600 150 1800 {}
N 150 1800 220 1800 {}
N 80 1620 170 1620 {}
N 170 1620 220 1620 {}
N 170 1620 170 1820 {}
N 170 1820 220 1820 {}
C {devices/lab_wire.sym} 150 1600 0 0 {name=l159 sig_type=std_logic lab=cw1_on}
C {devices/lab_wire.sym} 170 1620 0 0 {name=l160 sig_type=std_logic lab=cw1_onb}
C {swdrv.sym} 700 1600 0 0 {name=xcw2_d[1:0]}
N 620 1600 600 1600 {}
C {devices/lab_pin.sym} 600 1600 0 0 {name=l161 sig_type=std_logic lab=vddd}
N 620 1620 600 1620 {}
C {devices/lab_pin.sym} 600 1620 0 0 {name=l162 sig_type=std_logic lab=pa_e}
N 620 1640 600 1640 {}
C {devices/lab_pin.sym} 600 1640 0 0 {name=l163 sig_type=std_logic lab=vddd}
N 620 1660 600 1660 {}
C {devices/lab_pin.sym} 600 1660 0 0 {name=l164 sig_type=std_logic lab=vssd}
C {sw_l.sym} 1000 1580 0 0 {name=xcw2_p[5:0]}
N 920 1580 900 1580 {}
C {devices/lab_pin.sym} 900 1580 0 0 {name=l165 sig_type=std_logic lab=cwt_p}
N 1080 1580 1100 1580 {}
C {devices/lab_pin.sym} 1100 1580 2 0 {name=l166 sig_type=std_logic lab=vcm}
N 1080 1600 1100 1600 {}
C {devices/lab_pin.sym} 1100 1600 2 0 {name=l167 sig_type=std_logic lab=vdda}
N 1080 1620 1100 1620 {}
C {devices/lab_pin.sym} 1100 1620 2 0 {name=l168 sig_type=std_logic lab=vssa}
C {sw_l.sym} 1000 1780 0 0 {name=xcw2_n[5:0]}
N 920 1780 900 1780 {}
C {devices/lab_pin.sym} 900 1780 0 0 {name=l169 sig_type=std_logic lab=cwt_n}
N 1080 1780 1100 1780 {}
C {devices/lab_pin.sym} 1100 1780 2 0 {name=l170 sig_type=std_logic lab=vcm}
N 1080 1800 1100 1800 {}
C {devices/lab_pin.sym} 1100 1800 2 0 {name=l171 sig_type=std_logic lab=vdda}
N 1080 1820 1100 1820 {}
C {devices/lab_pin.sym} 1100 1820 2 0 {name=l172 sig_type=std_logic lab=vssa}
N 780 1600 850 1600 {}
N 850 1600 920 1600 {}
N 850 1600 850 1800 {}
N 850 1800 920 1800 {}
N 780 1620 870 1620 {}
N 870 1620 920 1620 {}
N 870 1620 870 1820 {}
N 870 1820 920 1820 {}
C {devices/lab_wire.sym} 850 1600 0 0 {name=l173 sig_type=std_logic lab=cw2_on}
C {devices/lab_wire.sym} 870 1620 0 0 {name=l174 sig_type=std_logic lab=cw2_onb}
C {swdrv.sym} 0 2050 0 0 {name=xcw3_d[3:0]}
N -80 2050 -100 2050 {}
C {devices/lab_pin.sym} -100 2050 0 0 {name=l175 sig_type=std_logic lab=vddd}
N -80 2070 -100 2070 {}
C {devices/lab_pin.sym} -100 2070 0 0 {name=l176 sig_type=std_logic lab=pb_l}
N -80 2090 -100 2090 {}
C {devices/lab_pin.sym} -100 2090 0 0 {name=l177 sig_type=std_logic lab=vddd}
N -80 2110 -100 2110 {}
C {devices/lab_pin.sym} -100 2110 0 0 {name=l178 sig_type=std_logic lab=vssd}
C {sw_l.sym} 300 2030 0 0 {name=xcw3_p[11:0]}
N 220 2030 200 2030 {}
C {devices/lab_pin.sym} 200 2030 0 0 {name=l179 sig_type=std_logic lab=cwb_p}
N 380 2030 400 2030 {}
C {devices/lab_pin.sym} 400 2030 2 0 {name=l180 sig_type=std_logic lab=vcm}
N 380 2050 400 2050 {}
C {devices/lab_pin.sym} 400 2050 2 0 {name=l181 sig_type=std_logic lab=vdda}
N 380 2070 400 2070 {}
C {devices/lab_pin.sym} 400 2070 2 0 {name=l182 sig_type=std_logic lab=vssa}
C {sw_l.sym} 300 2230 0 0 {name=xcw3_n[11:0]}
N 220 2230 200 2230 {}
C {devices/lab_pin.sym} 200 2230 0 0 {name=l183 sig_type=std_logic lab=cwb_n}
N 380 2230 400 2230 {}
C {devices/lab_pin.sym} 400 2230 2 0 {name=l184 sig_type=std_logic lab=vcm}
N 380 2250 400 2250 {}
C {devices/lab_pin.sym} 400 2250 2 0 {name=l185 sig_type=std_logic lab=vdda}
N 380 2270 400 2270 {}
C {devices/lab_pin.sym} 400 2270 2 0 {name=l186 sig_type=std_logic lab=vssa}
N 80 2050 150 2050 {}
N 150 2050 220 2050 {}
N 150 2050 150 2250 {}
N 150 2250 220 2250 {}
N 80 2070 170 2070 {}
N 170 2070 220 2070 {}
N 170 2070 170 2270 {}
N 170 2270 220 2270 {}
C {devices/lab_wire.sym} 150 2050 0 0 {name=l187 sig_type=std_logic lab=cw3_on}
C {devices/lab_wire.sym} 170 2070 0 0 {name=l188 sig_type=std_logic lab=cw3_onb}
C {swdrv.sym} 700 2050 0 0 {name=xcw4_d[3:0]}
N 620 2050 600 2050 {}
C {devices/lab_pin.sym} 600 2050 0 0 {name=l189 sig_type=std_logic lab=vddd}
N 620 2070 600 2070 {}
C {devices/lab_pin.sym} 600 2070 0 0 {name=l190 sig_type=std_logic lab=pb_e}
N 620 2090 600 2090 {}
C {devices/lab_pin.sym} 600 2090 0 0 {name=l191 sig_type=std_logic lab=vddd}
N 620 2110 600 2110 {}
C {devices/lab_pin.sym} 600 2110 0 0 {name=l192 sig_type=std_logic lab=vssd}
C {sw_l.sym} 1000 2030 0 0 {name=xcw4_p[11:0]}
N 920 2030 900 2030 {}
C {devices/lab_pin.sym} 900 2030 0 0 {name=l193 sig_type=std_logic lab=cwt_p}
N 1080 2030 1100 2030 {}
C {devices/lab_pin.sym} 1100 2030 2 0 {name=l194 sig_type=std_logic lab=xs_p}
N 1080 2050 1100 2050 {}
C {devices/lab_pin.sym} 1100 2050 2 0 {name=l195 sig_type=std_logic lab=vdda}
N 1080 2070 1100 2070 {}
C {devices/lab_pin.sym} 1100 2070 2 0 {name=l196 sig_type=std_logic lab=vssa}
C {sw_l.sym} 1000 2230 0 0 {name=xcw4_n[11:0]}
N 920 2230 900 2230 {}
C {devices/lab_pin.sym} 900 2230 0 0 {name=l197 sig_type=std_logic lab=cwt_n}
N 1080 2230 1100 2230 {}
C {devices/lab_pin.sym} 1100 2230 2 0 {name=l198 sig_type=std_logic lab=xs_n}
N 1080 2250 1100 2250 {}
C {devices/lab_pin.sym} 1100 2250 2 0 {name=l199 sig_type=std_logic lab=vdda}
N 1080 2270 1100 2270 {}
C {devices/lab_pin.sym} 1100 2270 2 0 {name=l200 sig_type=std_logic lab=vssa}
N 780 2050 850 2050 {}
N 850 2050 920 2050 {}
N 850 2050 850 2250 {}
N 850 2250 920 2250 {}
N 780 2070 870 2070 {}
N 870 2070 920 2070 {}
N 870 2070 870 2270 {}
N 870 2270 920 2270 {}
C {devices/lab_wire.sym} 850 2050 0 0 {name=l201 sig_type=std_logic lab=cw4_on}
C {devices/lab_wire.sym} 870 2070 0 0 {name=l202 sig_type=std_logic lab=cw4_onb}
L 4 1400 1400 2900 1400 {}
L 4 2900 1400 2900 2400 {}
L 4 2900 2400 1400 2400 {}
L 4 1400 2400 1400 1400 {}
T {C_E switches} 1420 1415 0 0 0.6 0.6 {}
C {swdrv.sym} 1600 1600 0 0 {name=xce1_d[1:0]}
N 1520 1600 1500 1600 {}
C {devices/lab_pin.sym} 1500 1600 0 0 {name=l203 sig_type=std_logic lab=vddd}
N 1520 1620 1500 1620 {}
C {devices/lab_pin.sym} 1500 1620 0 0 {name=l204 sig_type=std_logic lab=pa_l}
N 1520 1640 1500 1640 {}
C {devices/lab_pin.sym} 1500 1640 0 0 {name=l205 sig_type=std_logic lab=vddd}
N 1520 1660 1500 1660 {}
C {devices/lab_pin.sym} 1500 1660 0 0 {name=l206 sig_type=std_logic lab=vssd}
C {sw_l.sym} 1900 1580 0 0 {name=xce1_p[6:0]}
N 1820 1580 1800 1580 {}
C {devices/lab_pin.sym} 1800 1580 0 0 {name=l207 sig_type=std_logic lab=ceb_p}
N 1980 1580 2000 1580 {}
C {devices/lab_pin.sym} 2000 1580 2 0 {name=l208 sig_type=std_logic lab=yn}
N 1980 1600 2000 1600 {}
C {devices/lab_pin.sym} 2000 1600 2 0 {name=l209 sig_type=std_logic lab=vdda}
N 1980 1620 2000 1620 {}
C {devices/lab_pin.sym} 2000 1620 2 0 {name=l210 sig_type=std_logic lab=vssa}
C {sw_l.sym} 1900 1780 0 0 {name=xce1_n[6:0]}
N 1820 1780 1800 1780 {}
C {devices/lab_pin.sym} 1800 1780 0 0 {name=l211 sig_type=std_logic lab=ceb_n}
N 1980 1780 2000 1780 {}
C {devices/lab_pin.sym} 2000 1780 2 0 {name=l212 sig_type=std_logic lab=yp}
N 1980 1800 2000 1800 {}
C {devices/lab_pin.sym} 2000 1800 2 0 {name=l213 sig_type=std_logic lab=vdda}
N 1980 1820 2000 1820 {}
C {devices/lab_pin.sym} 2000 1820 2 0 {name=l214 sig_type=std_logic lab=vssa}
N 1680 1600 1750 1600 {}
N 1750 1600 1820 1600 {}
N 1750 1600 1750 1800 {}
N 1750 1800 1820 1800 {}
N 1680 1620 1770 1620 {}
N 1770 1620 1820 1620 {}
N 1770 1620 1770 1820 {}
N 1770 1820 1820 1820 {}
C {devices/lab_wire.sym} 1750 1600 0 0 {name=l215 sig_type=std_logic lab=ce1_on}
C {devices/lab_wire.sym} 1770 1620 0 0 {name=l216 sig_type=std_logic lab=ce1_onb}
C {swdrv.sym} 2300 1600 0 0 {name=xce2_d[1:0]}
N 2220 1600 2200 1600 {}
C {devices/lab_pin.sym} 2200 1600 0 0 {name=l217 sig_type=std_logic lab=vddd}
N 2220 1620 2200 1620 {}
C {devices/lab_pin.sym} 2200 1620 0 0 {name=l218 sig_type=std_logic lab=pa_e}
N 2220 1640 2200 1640 {}
C {devices/lab_pin.sym} 2200 1640 0 0 {name=l219 sig_type=std_logic lab=vddd}
N 2220 1660 2200 1660 {}
C {devices/lab_pin.sym} 2200 1660 0 0 {name=l220 sig_type=std_logic lab=vssd}
C {sw_l.sym} 2600 1580 0 0 {name=xce2_p[6:0]}
N 2520 1580 2500 1580 {}
C {devices/lab_pin.sym} 2500 1580 0 0 {name=l221 sig_type=std_logic lab=cet_p}
N 2680 1580 2700 1580 {}
C {devices/lab_pin.sym} 2700 1580 2 0 {name=l222 sig_type=std_logic lab=vcm}
N 2680 1600 2700 1600 {}
C {devices/lab_pin.sym} 2700 1600 2 0 {name=l223 sig_type=std_logic lab=vdda}
N 2680 1620 2700 1620 {}
C {devices/lab_pin.sym} 2700 1620 2 0 {name=l224 sig_type=std_logic lab=vssa}
C {sw_l.sym} 2600 1780 0 0 {name=xce2_n[6:0]}
N 2520 1780 2500 1780 {}
C {devices/lab_pin.sym} 2500 1780 0 0 {name=l225 sig_type=std_logic lab=cet_n}
N 2680 1780 2700 1780 {}
C {devices/lab_pin.sym} 2700 1780 2 0 {name=l226 sig_type=std_logic lab=vcm}
N 2680 1800 2700 1800 {}
C {devices/lab_pin.sym} 2700 1800 2 0 {name=l227 sig_type=std_logic lab=vdda}
N 2680 1820 2700 1820 {}
C {devices/lab_pin.sym} 2700 1820 2 0 {name=l228 sig_type=std_logic lab=vssa}
N 2380 1600 2450 1600 {}
N 2450 1600 2520 1600 {}
N 2450 1600 2450 1800 {}
N 2450 1800 2520 1800 {}
N 2380 1620 2470 1620 {}
N 2470 1620 2520 1620 {}
N 2470 1620 2470 1820 {}
N 2470 1820 2520 1820 {}
C {devices/lab_wire.sym} 2450 1600 0 0 {name=l229 sig_type=std_logic lab=ce2_on}
C {devices/lab_wire.sym} 2470 1620 0 0 {name=l230 sig_type=std_logic lab=ce2_onb}
C {swdrv.sym} 1600 2050 0 0 {name=xce3_d[3:0]}
N 1520 2050 1500 2050 {}
C {devices/lab_pin.sym} 1500 2050 0 0 {name=l231 sig_type=std_logic lab=vddd}
N 1520 2070 1500 2070 {}
C {devices/lab_pin.sym} 1500 2070 0 0 {name=l232 sig_type=std_logic lab=pb_l}
N 1520 2090 1500 2090 {}
C {devices/lab_pin.sym} 1500 2090 0 0 {name=l233 sig_type=std_logic lab=vddd}
N 1520 2110 1500 2110 {}
C {devices/lab_pin.sym} 1500 2110 0 0 {name=l234 sig_type=std_logic lab=vssd}
C {sw_l.sym} 1900 2030 0 0 {name=xce3_p[13:0]}
N 1820 2030 1800 2030 {}
C {devices/lab_pin.sym} 1800 2030 0 0 {name=l235 sig_type=std_logic lab=ceb_p}
N 1980 2030 2000 2030 {}
C {devices/lab_pin.sym} 2000 2030 2 0 {name=l236 sig_type=std_logic lab=vcm}
N 1980 2050 2000 2050 {}
C {devices/lab_pin.sym} 2000 2050 2 0 {name=l237 sig_type=std_logic lab=vdda}
N 1980 2070 2000 2070 {}
C {devices/lab_pin.sym} 2000 2070 2 0 {name=l238 sig_type=std_logic lab=vssa}
C {sw_l.sym} 1900 2230 0 0 {name=xce3_n[13:0]}
N 1820 2230 1800 2230 {}
C {devices/lab_pin.sym} 1800 2230 0 0 {name=l239 sig_type=std_logic lab=ceb_n}
N 1980 2230 2000 2230 {}
C {devices/lab_pin.sym} 2000 2230 2 0 {name=l240 sig_type=std_logic lab=vcm}
N 1980 2250 2000 2250 {}
C {devices/lab_pin.sym} 2000 2250 2 0 {name=l241 sig_type=std_logic lab=vdda}
N 1980 2270 2000 2270 {}
C {devices/lab_pin.sym} 2000 2270 2 0 {name=l242 sig_type=std_logic lab=vssa}
N 1680 2050 1750 2050 {}
N 1750 2050 1820 2050 {}
N 1750 2050 1750 2250 {}
N 1750 2250 1820 2250 {}
N 1680 2070 1770 2070 {}
N 1770 2070 1820 2070 {}
N 1770 2070 1770 2270 {}
N 1770 2270 1820 2270 {}
C {devices/lab_wire.sym} 1750 2050 0 0 {name=l243 sig_type=std_logic lab=ce3_on}
C {devices/lab_wire.sym} 1770 2070 0 0 {name=l244 sig_type=std_logic lab=ce3_onb}
C {swdrv.sym} 2300 2050 0 0 {name=xce4_d[3:0]}
N 2220 2050 2200 2050 {}
C {devices/lab_pin.sym} 2200 2050 0 0 {name=l245 sig_type=std_logic lab=vddd}
N 2220 2070 2200 2070 {}
C {devices/lab_pin.sym} 2200 2070 0 0 {name=l246 sig_type=std_logic lab=pb_e}
N 2220 2090 2200 2090 {}
C {devices/lab_pin.sym} 2200 2090 0 0 {name=l247 sig_type=std_logic lab=vddd}
N 2220 2110 2200 2110 {}
C {devices/lab_pin.sym} 2200 2110 0 0 {name=l248 sig_type=std_logic lab=vssd}
C {sw_l.sym} 2600 2030 0 0 {name=xce4_p[13:0]}
N 2520 2030 2500 2030 {}
C {devices/lab_pin.sym} 2500 2030 0 0 {name=l249 sig_type=std_logic lab=cet_p}
N 2680 2030 2700 2030 {}
C {devices/lab_pin.sym} 2700 2030 2 0 {name=l250 sig_type=std_logic lab=xs_p}
N 2680 2050 2700 2050 {}
C {devices/lab_pin.sym} 2700 2050 2 0 {name=l251 sig_type=std_logic lab=vdda}
N 2680 2070 2700 2070 {}
C {devices/lab_pin.sym} 2700 2070 2 0 {name=l252 sig_type=std_logic lab=vssa}
C {sw_l.sym} 2600 2230 0 0 {name=xce4_n[13:0]}
N 2520 2230 2500 2230 {}
C {devices/lab_pin.sym} 2500 2230 0 0 {name=l253 sig_type=std_logic lab=cet_n}
N 2680 2230 2700 2230 {}
C {devices/lab_pin.sym} 2700 2230 2 0 {name=l254 sig_type=std_logic lab=xs_n}
N 2680 2250 2700 2250 {}
C {devices/lab_pin.sym} 2700 2250 2 0 {name=l255 sig_type=std_logic lab=vdda}
N 2680 2270 2700 2270 {}
C {devices/lab_pin.sym} 2700 2270 2 0 {name=l256 sig_type=std_logic lab=vssa}
N 2380 2050 2450 2050 {}
N 2450 2050 2520 2050 {}
N 2450 2050 2450 2250 {}
N 2450 2250 2520 2250 {}
N 2380 2070 2470 2070 {}
N 2470 2070 2520 2070 {}
N 2470 2070 2470 2270 {}
N 2470 2270 2520 2270 {}
C {devices/lab_wire.sym} 2450 2050 0 0 {name=l257 sig_type=std_logic lab=ce4_on}
C {devices/lab_wire.sym} 2470 2070 0 0 {name=l258 sig_type=std_logic lab=ce4_onb}
T {C_E and C_D2 sample the opposite output, because their transfer is non-inverting.} 1420 2350 0 0 0.2 0.2 {}
L 4 -200 2500 1300 2500 {}
L 4 1300 2500 1300 3500 {}
L 4 1300 3500 -200 3500 {}
L 4 -200 3500 -200 2500 {}
T {C_D2 A} -180 2515 0 0 0.6 0.6 {}
C {swdrv.sym} 0 2700 0 0 {name=xda1_d}
N -80 2700 -100 2700 {}
C {devices/lab_pin.sym} -100 2700 0 0 {name=l259 sig_type=std_logic lab=d2a_trk}
N -80 2720 -100 2720 {}
C {devices/lab_pin.sym} -100 2720 0 0 {name=l260 sig_type=std_logic lab=pa_l}
N -80 2740 -100 2740 {}
C {devices/lab_pin.sym} -100 2740 0 0 {name=l261 sig_type=std_logic lab=vddd}
N -80 2760 -100 2760 {}
C {devices/lab_pin.sym} -100 2760 0 0 {name=l262 sig_type=std_logic lab=vssd}
C {sw_l.sym} 300 2680 0 0 {name=xda1_p[1:0]}
N 220 2680 200 2680 {}
C {devices/lab_pin.sym} 200 2680 0 0 {name=l263 sig_type=std_logic lab=d2ab_p}
N 380 2680 400 2680 {}
C {devices/lab_pin.sym} 400 2680 2 0 {name=l264 sig_type=std_logic lab=yn}
N 380 2700 400 2700 {}
C {devices/lab_pin.sym} 400 2700 2 0 {name=l265 sig_type=std_logic lab=vdda}
N 380 2720 400 2720 {}
C {devices/lab_pin.sym} 400 2720 2 0 {name=l266 sig_type=std_logic lab=vssa}
C {sw_l.sym} 300 2880 0 0 {name=xda1_n[1:0]}
N 220 2880 200 2880 {}
C {devices/lab_pin.sym} 200 2880 0 0 {name=l267 sig_type=std_logic lab=d2ab_n}
N 380 2880 400 2880 {}
C {devices/lab_pin.sym} 400 2880 2 0 {name=l268 sig_type=std_logic lab=yp}
N 380 2900 400 2900 {}
C {devices/lab_pin.sym} 400 2900 2 0 {name=l269 sig_type=std_logic lab=vdda}
N 380 2920 400 2920 {}
C {devices/lab_pin.sym} 400 2920 2 0 {name=l270 sig_type=std_logic lab=vssa}
N 80 2700 150 2700 {}
N 150 2700 220 2700 {}
N 150 2700 150 2900 {}
N 150 2900 220 2900 {}
N 80 2720 170 2720 {}
N 170 2720 220 2720 {}
N 170 2720 170 2920 {}
N 170 2920 220 2920 {}
C {devices/lab_wire.sym} 150 2700 0 0 {name=l271 sig_type=std_logic lab=da1_on}
C {devices/lab_wire.sym} 170 2720 0 0 {name=l272 sig_type=std_logic lab=da1_onb}
C {swdrv.sym} 700 2700 0 0 {name=xda2_d}
N 620 2700 600 2700 {}
C {devices/lab_pin.sym} 600 2700 0 0 {name=l273 sig_type=std_logic lab=d2a_trk}
N 620 2720 600 2720 {}
C {devices/lab_pin.sym} 600 2720 0 0 {name=l274 sig_type=std_logic lab=pa_e}
N 620 2740 600 2740 {}
C {devices/lab_pin.sym} 600 2740 0 0 {name=l275 sig_type=std_logic lab=vddd}
N 620 2760 600 2760 {}
C {devices/lab_pin.sym} 600 2760 0 0 {name=l276 sig_type=std_logic lab=vssd}
C {sw_l.sym} 1000 2680 0 0 {name=xda2_p[1:0]}
N 920 2680 900 2680 {}
C {devices/lab_pin.sym} 900 2680 0 0 {name=l277 sig_type=std_logic lab=d2at_p}
N 1080 2680 1100 2680 {}
C {devices/lab_pin.sym} 1100 2680 2 0 {name=l278 sig_type=std_logic lab=vcm}
N 1080 2700 1100 2700 {}
C {devices/lab_pin.sym} 1100 2700 2 0 {name=l279 sig_type=std_logic lab=vdda}
N 1080 2720 1100 2720 {}
C {devices/lab_pin.sym} 1100 2720 2 0 {name=l280 sig_type=std_logic lab=vssa}
C {sw_l.sym} 1000 2880 0 0 {name=xda2_n[1:0]}
N 920 2880 900 2880 {}
C {devices/lab_pin.sym} 900 2880 0 0 {name=l281 sig_type=std_logic lab=d2at_n}
N 1080 2880 1100 2880 {}
C {devices/lab_pin.sym} 1100 2880 2 0 {name=l282 sig_type=std_logic lab=vcm}
N 1080 2900 1100 2900 {}
C {devices/lab_pin.sym} 1100 2900 2 0 {name=l283 sig_type=std_logic lab=vdda}
N 1080 2920 1100 2920 {}
C {devices/lab_pin.sym} 1100 2920 2 0 {name=l284 sig_type=std_logic lab=vssa}
N 780 2700 850 2700 {}
N 850 2700 920 2700 {}
N 850 2700 850 2900 {}
N 850 2900 920 2900 {}
N 780 2720 870 2720 {}
N 870 2720 920 2720 {}
N 870 2720 870 2920 {}
N 870 2920 920 2920 {}
C {devices/lab_wire.sym} 850 2700 0 0 {name=l285 sig_type=std_logic lab=da2_on}
C {devices/lab_wire.sym} 870 2720 0 0 {name=l286 sig_type=std_logic lab=da2_onb}
C {swdrv.sym} 0 3150 0 0 {name=xda3_d}
N -80 3150 -100 3150 {}
C {devices/lab_pin.sym} -100 3150 0 0 {name=l287 sig_type=std_logic lab=d2a_dmp}
N -80 3170 -100 3170 {}
C {devices/lab_pin.sym} -100 3170 0 0 {name=l288 sig_type=std_logic lab=pb_l}
N -80 3190 -100 3190 {}
C {devices/lab_pin.sym} -100 3190 0 0 {name=l289 sig_type=std_logic lab=vddd}
N -80 3210 -100 3210 {}
C {devices/lab_pin.sym} -100 3210 0 0 {name=l290 sig_type=std_logic lab=vssd}
C {sw_l.sym} 300 3130 0 0 {name=xda3_p[1:0]}
N 220 3130 200 3130 {}
C {devices/lab_pin.sym} 200 3130 0 0 {name=l291 sig_type=std_logic lab=d2ab_p}
N 380 3130 400 3130 {}
C {devices/lab_pin.sym} 400 3130 2 0 {name=l292 sig_type=std_logic lab=vcm}
N 380 3150 400 3150 {}
C {devices/lab_pin.sym} 400 3150 2 0 {name=l293 sig_type=std_logic lab=vdda}
N 380 3170 400 3170 {}
C {devices/lab_pin.sym} 400 3170 2 0 {name=l294 sig_type=std_logic lab=vssa}
C {sw_l.sym} 300 3330 0 0 {name=xda3_n[1:0]}
N 220 3330 200 3330 {}
C {devices/lab_pin.sym} 200 3330 0 0 {name=l295 sig_type=std_logic lab=d2ab_n}
N 380 3330 400 3330 {}
C {devices/lab_pin.sym} 400 3330 2 0 {name=l296 sig_type=std_logic lab=vcm}
N 380 3350 400 3350 {}
C {devices/lab_pin.sym} 400 3350 2 0 {name=l297 sig_type=std_logic lab=vdda}
N 380 3370 400 3370 {}
C {devices/lab_pin.sym} 400 3370 2 0 {name=l298 sig_type=std_logic lab=vssa}
N 80 3150 150 3150 {}
N 150 3150 220 3150 {}
N 150 3150 150 3350 {}
N 150 3350 220 3350 {}
N 80 3170 170 3170 {}
N 170 3170 220 3170 {}
N 170 3170 170 3370 {}
N 170 3370 220 3370 {}
C {devices/lab_wire.sym} 150 3150 0 0 {name=l299 sig_type=std_logic lab=da3_on}
C {devices/lab_wire.sym} 170 3170 0 0 {name=l300 sig_type=std_logic lab=da3_onb}
C {swdrv.sym} 700 3150 0 0 {name=xda4_d}
N 620 3150 600 3150 {}
C {devices/lab_pin.sym} 600 3150 0 0 {name=l301 sig_type=std_logic lab=d2a_dmp}
N 620 3170 600 3170 {}
C {devices/lab_pin.sym} 600 3170 0 0 {name=l302 sig_type=std_logic lab=pb_e}
N 620 3190 600 3190 {}
C {devices/lab_pin.sym} 600 3190 0 0 {name=l303 sig_type=std_logic lab=vddd}
N 620 3210 600 3210 {}
C {devices/lab_pin.sym} 600 3210 0 0 {name=l304 sig_type=std_logic lab=vssd}
C {sw_l.sym} 1000 3130 0 0 {name=xda4_p[1:0]}
N 920 3130 900 3130 {}
C {devices/lab_pin.sym} 900 3130 0 0 {name=l305 sig_type=std_logic lab=d2at_p}
N 1080 3130 1100 3130 {}
C {devices/lab_pin.sym} 1100 3130 2 0 {name=l306 sig_type=std_logic lab=xs_p}
N 1080 3150 1100 3150 {}
C {devices/lab_pin.sym} 1100 3150 2 0 {name=l307 sig_type=std_logic lab=vdda}
N 1080 3170 1100 3170 {}
C {devices/lab_pin.sym} 1100 3170 2 0 {name=l308 sig_type=std_logic lab=vssa}
C {sw_l.sym} 1000 3330 0 0 {name=xda4_n[1:0]}
N 920 3330 900 3330 {}
C {devices/lab_pin.sym} 900 3330 0 0 {name=l309 sig_type=std_logic lab=d2at_n}
N 1080 3330 1100 3330 {}
C {devices/lab_pin.sym} 1100 3330 2 0 {name=l310 sig_type=std_logic lab=xs_n}
N 1080 3350 1100 3350 {}
C {devices/lab_pin.sym} 1100 3350 2 0 {name=l311 sig_type=std_logic lab=vdda}
N 1080 3370 1100 3370 {}
C {devices/lab_pin.sym} 1100 3370 2 0 {name=l312 sig_type=std_logic lab=vssa}
N 780 3150 850 3150 {}
N 850 3150 920 3150 {}
N 850 3150 850 3350 {}
N 850 3350 920 3350 {}
N 780 3170 870 3170 {}
N 870 3170 920 3170 {}
N 870 3170 870 3370 {}
N 870 3370 920 3370 {}
C {devices/lab_wire.sym} 850 3150 0 0 {name=l313 sig_type=std_logic lab=da4_on}
C {devices/lab_wire.sym} 870 3170 0 0 {name=l314 sig_type=std_logic lab=da4_onb}
L 4 1400 2500 2900 2500 {}
L 4 2900 2500 2900 3500 {}
L 4 2900 3500 1400 3500 {}
L 4 1400 3500 1400 2500 {}
T {C_D2 B} 1420 2515 0 0 0.6 0.6 {}
C {swdrv.sym} 1600 2700 0 0 {name=xdb1_d}
N 1520 2700 1500 2700 {}
C {devices/lab_pin.sym} 1500 2700 0 0 {name=l315 sig_type=std_logic lab=d2b_trk}
N 1520 2720 1500 2720 {}
C {devices/lab_pin.sym} 1500 2720 0 0 {name=l316 sig_type=std_logic lab=pa_l}
N 1520 2740 1500 2740 {}
C {devices/lab_pin.sym} 1500 2740 0 0 {name=l317 sig_type=std_logic lab=vddd}
N 1520 2760 1500 2760 {}
C {devices/lab_pin.sym} 1500 2760 0 0 {name=l318 sig_type=std_logic lab=vssd}
C {sw_l.sym} 1900 2680 0 0 {name=xdb1_p[1:0]}
N 1820 2680 1800 2680 {}
C {devices/lab_pin.sym} 1800 2680 0 0 {name=l319 sig_type=std_logic lab=d2bb_p}
N 1980 2680 2000 2680 {}
C {devices/lab_pin.sym} 2000 2680 2 0 {name=l320 sig_type=std_logic lab=yn}
N 1980 2700 2000 2700 {}
C {devices/lab_pin.sym} 2000 2700 2 0 {name=l321 sig_type=std_logic lab=vdda}
N 1980 2720 2000 2720 {}
C {devices/lab_pin.sym} 2000 2720 2 0 {name=l322 sig_type=std_logic lab=vssa}
C {sw_l.sym} 1900 2880 0 0 {name=xdb1_n[1:0]}
N 1820 2880 1800 2880 {}
C {devices/lab_pin.sym} 1800 2880 0 0 {name=l323 sig_type=std_logic lab=d2bb_n}
N 1980 2880 2000 2880 {}
C {devices/lab_pin.sym} 2000 2880 2 0 {name=l324 sig_type=std_logic lab=yp}
N 1980 2900 2000 2900 {}
C {devices/lab_pin.sym} 2000 2900 2 0 {name=l325 sig_type=std_logic lab=vdda}
N 1980 2920 2000 2920 {}
C {devices/lab_pin.sym} 2000 2920 2 0 {name=l326 sig_type=std_logic lab=vssa}
N 1680 2700 1750 2700 {}
N 1750 2700 1820 2700 {}
N 1750 2700 1750 2900 {}
N 1750 2900 1820 2900 {}
N 1680 2720 1770 2720 {}
N 1770 2720 1820 2720 {}
N 1770 2720 1770 2920 {}
N 1770 2920 1820 2920 {}
C {devices/lab_wire.sym} 1750 2700 0 0 {name=l327 sig_type=std_logic lab=db1_on}
C {devices/lab_wire.sym} 1770 2720 0 0 {name=l328 sig_type=std_logic lab=db1_onb}
C {swdrv.sym} 2300 2700 0 0 {name=xdb2_d}
N 2220 2700 2200 2700 {}
C {devices/lab_pin.sym} 2200 2700 0 0 {name=l329 sig_type=std_logic lab=d2b_trk}
N 2220 2720 2200 2720 {}
C {devices/lab_pin.sym} 2200 2720 0 0 {name=l330 sig_type=std_logic lab=pa_e}
N 2220 2740 2200 2740 {}
C {devices/lab_pin.sym} 2200 2740 0 0 {name=l331 sig_type=std_logic lab=vddd}
N 2220 2760 2200 2760 {}
C {devices/lab_pin.sym} 2200 2760 0 0 {name=l332 sig_type=std_logic lab=vssd}
C {sw_l.sym} 2600 2680 0 0 {name=xdb2_p[1:0]}
N 2520 2680 2500 2680 {}
C {devices/lab_pin.sym} 2500 2680 0 0 {name=l333 sig_type=std_logic lab=d2bt_p}
N 2680 2680 2700 2680 {}
C {devices/lab_pin.sym} 2700 2680 2 0 {name=l334 sig_type=std_logic lab=vcm}
N 2680 2700 2700 2700 {}
C {devices/lab_pin.sym} 2700 2700 2 0 {name=l335 sig_type=std_logic lab=vdda}
N 2680 2720 2700 2720 {}
C {devices/lab_pin.sym} 2700 2720 2 0 {name=l336 sig_type=std_logic lab=vssa}
C {sw_l.sym} 2600 2880 0 0 {name=xdb2_n[1:0]}
N 2520 2880 2500 2880 {}
C {devices/lab_pin.sym} 2500 2880 0 0 {name=l337 sig_type=std_logic lab=d2bt_n}
N 2680 2880 2700 2880 {}
C {devices/lab_pin.sym} 2700 2880 2 0 {name=l338 sig_type=std_logic lab=vcm}
N 2680 2900 2700 2900 {}
C {devices/lab_pin.sym} 2700 2900 2 0 {name=l339 sig_type=std_logic lab=vdda}
N 2680 2920 2700 2920 {}
C {devices/lab_pin.sym} 2700 2920 2 0 {name=l340 sig_type=std_logic lab=vssa}
N 2380 2700 2450 2700 {}
N 2450 2700 2520 2700 {}
N 2450 2700 2450 2900 {}
N 2450 2900 2520 2900 {}
N 2380 2720 2470 2720 {}
N 2470 2720 2520 2720 {}
N 2470 2720 2470 2920 {}
N 2470 2920 2520 2920 {}
C {devices/lab_wire.sym} 2450 2700 0 0 {name=l341 sig_type=std_logic lab=db2_on}
C {devices/lab_wire.sym} 2470 2720 0 0 {name=l342 sig_type=std_logic lab=db2_onb}
C {swdrv.sym} 1600 3150 0 0 {name=xdb3_d}
N 1520 3150 1500 3150 {}
C {devices/lab_pin.sym} 1500 3150 0 0 {name=l343 sig_type=std_logic lab=d2b_dmp}
N 1520 3170 1500 3170 {}
C {devices/lab_pin.sym} 1500 3170 0 0 {name=l344 sig_type=std_logic lab=pb_l}
N 1520 3190 1500 3190 {}
C {devices/lab_pin.sym} 1500 3190 0 0 {name=l345 sig_type=std_logic lab=vddd}
N 1520 3210 1500 3210 {}
C {devices/lab_pin.sym} 1500 3210 0 0 {name=l346 sig_type=std_logic lab=vssd}
C {sw_l.sym} 1900 3130 0 0 {name=xdb3_p[1:0]}
N 1820 3130 1800 3130 {}
C {devices/lab_pin.sym} 1800 3130 0 0 {name=l347 sig_type=std_logic lab=d2bb_p}
N 1980 3130 2000 3130 {}
C {devices/lab_pin.sym} 2000 3130 2 0 {name=l348 sig_type=std_logic lab=vcm}
N 1980 3150 2000 3150 {}
C {devices/lab_pin.sym} 2000 3150 2 0 {name=l349 sig_type=std_logic lab=vdda}
N 1980 3170 2000 3170 {}
C {devices/lab_pin.sym} 2000 3170 2 0 {name=l350 sig_type=std_logic lab=vssa}
C {sw_l.sym} 1900 3330 0 0 {name=xdb3_n[1:0]}
N 1820 3330 1800 3330 {}
C {devices/lab_pin.sym} 1800 3330 0 0 {name=l351 sig_type=std_logic lab=d2bb_n}
N 1980 3330 2000 3330 {}
C {devices/lab_pin.sym} 2000 3330 2 0 {name=l352 sig_type=std_logic lab=vcm}
N 1980 3350 2000 3350 {}
C {devices/lab_pin.sym} 2000 3350 2 0 {name=l353 sig_type=std_logic lab=vdda}
N 1980 3370 2000 3370 {}
C {devices/lab_pin.sym} 2000 3370 2 0 {name=l354 sig_type=std_logic lab=vssa}
N 1680 3150 1750 3150 {}
N 1750 3150 1820 3150 {}
N 1750 3150 1750 3350 {}
N 1750 3350 1820 3350 {}
N 1680 3170 1770 3170 {}
N 1770 3170 1820 3170 {}
N 1770 3170 1770 3370 {}
N 1770 3370 1820 3370 {}
C {devices/lab_wire.sym} 1750 3150 0 0 {name=l355 sig_type=std_logic lab=db3_on}
C {devices/lab_wire.sym} 1770 3170 0 0 {name=l356 sig_type=std_logic lab=db3_onb}
C {swdrv.sym} 2300 3150 0 0 {name=xdb4_d}
N 2220 3150 2200 3150 {}
C {devices/lab_pin.sym} 2200 3150 0 0 {name=l357 sig_type=std_logic lab=d2b_dmp}
N 2220 3170 2200 3170 {}
C {devices/lab_pin.sym} 2200 3170 0 0 {name=l358 sig_type=std_logic lab=pb_e}
N 2220 3190 2200 3190 {}
C {devices/lab_pin.sym} 2200 3190 0 0 {name=l359 sig_type=std_logic lab=vddd}
N 2220 3210 2200 3210 {}
C {devices/lab_pin.sym} 2200 3210 0 0 {name=l360 sig_type=std_logic lab=vssd}
C {sw_l.sym} 2600 3130 0 0 {name=xdb4_p[1:0]}
N 2520 3130 2500 3130 {}
C {devices/lab_pin.sym} 2500 3130 0 0 {name=l361 sig_type=std_logic lab=d2bt_p}
N 2680 3130 2700 3130 {}
C {devices/lab_pin.sym} 2700 3130 2 0 {name=l362 sig_type=std_logic lab=xs_p}
N 2680 3150 2700 3150 {}
C {devices/lab_pin.sym} 2700 3150 2 0 {name=l363 sig_type=std_logic lab=vdda}
N 2680 3170 2700 3170 {}
C {devices/lab_pin.sym} 2700 3170 2 0 {name=l364 sig_type=std_logic lab=vssa}
C {sw_l.sym} 2600 3330 0 0 {name=xdb4_n[1:0]}
N 2520 3330 2500 3330 {}
C {devices/lab_pin.sym} 2500 3330 0 0 {name=l365 sig_type=std_logic lab=d2bt_n}
N 2680 3330 2700 3330 {}
C {devices/lab_pin.sym} 2700 3330 2 0 {name=l366 sig_type=std_logic lab=xs_n}
N 2680 3350 2700 3350 {}
C {devices/lab_pin.sym} 2700 3350 2 0 {name=l367 sig_type=std_logic lab=vdda}
N 2680 3370 2700 3370 {}
C {devices/lab_pin.sym} 2700 3370 2 0 {name=l368 sig_type=std_logic lab=vssa}
N 2380 3150 2450 3150 {}
N 2450 3150 2520 3150 {}
N 2450 3150 2450 3350 {}
N 2450 3350 2520 3350 {}
N 2380 3170 2470 3170 {}
N 2470 3170 2520 3170 {}
N 2470 3170 2470 3370 {}
N 2470 3370 2520 3370 {}
C {devices/lab_wire.sym} 2450 3150 0 0 {name=l369 sig_type=std_logic lab=db4_on}
C {devices/lab_wire.sym} 2470 3170 0 0 {name=l370 sig_type=std_logic lab=db4_onb}
