v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA with switched-capacitor CMFB} -400 -1000 0 0 0.6 0.6 {}
C {devices/iopin.sym} -600 -900 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -600 -860 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -600 -820 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -600 -780 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -600 -740 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -600 -700 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -600 -660 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -600 -620 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -600 -580 0 0 {name=p9 lab=vbcp}
C {devices/ipin.sym} -600 -540 0 0 {name=p10 lab=vbcn}
C {devices/ipin.sym} -600 -500 0 0 {name=p11 lab=vbn}
C {devices/ipin.sym} -600 -460 0 0 {name=p12 lab=vbs}
C {devices/ipin.sym} -600 -420 0 0 {name=p13 lab=ph1}
C {devices/ipin.sym} -600 -380 0 0 {name=p14 lab=ph1b}
C {devices/ipin.sym} -600 -340 0 0 {name=p15 lab=ph2}
C {devices/ipin.sym} -600 -300 0 0 {name=p16 lab=ph2b}
C {devices/ipin.sym} -600 -260 0 0 {name=p17 lab=rst}
C {devices/ipin.sym} -600 -220 0 0 {name=p18 lab=rstb}
C {devices/iopin.sym} -600 -180 0 0 {name=p19 lab=cms}
C {devices/iopin.sym} -600 -140 0 0 {name=p20 lab=cmg}
T {Ports} -620 -940 0 0 0.4 0.4 {}
T {cms and cmg are the CMFB sense node and the sink gates.
The level above joins them, so that a loop bench can
break the common-mode loop between them.} -620 -60 0 0 0.2 0.2 {}
T {Folding sources} -120 -760 0 0 0.4 0.4 {}
T {Cascodes} -120 -520 0 0 0.4 0.4 {}
T {Sinks} -120 -240 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M3 W=960 L=2 nf=96 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=M5 W=800 L=1 nf=80 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M7 W=80 L=0.5 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M9 W=64 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 -570 20 -480 {}
N 20 -420 20 -330 {}
N 20 -270 20 -180 {}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l2 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -600 0 1 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l4 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 -450 0 1 {name=l5 sig_type=std_logic lab=vbcp}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l6 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 -300 0 1 {name=l7 sig_type=std_logic lab=vbcn}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l8 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l9 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 -150 0 1 {name=l10 sig_type=std_logic lab=cmg}
N 20 -375 -100 -375 {}
C {devices/lab_pin.sym} -100 -375 0 0 {name=l11 sig_type=std_logic lab=outn}
N 20 -225 -40 -225 {}
C {devices/lab_pin.sym} -40 -225 0 0 {name=l12 sig_type=std_logic lab=sinkn}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 1 {name=M4 W=960 L=2 nf=96 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -450 0 1 {name=M6 W=800 L=1 nf=80 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -300 0 1 {name=M8 W=80 L=0.5 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 1 {name=M10 W=64 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 980 -570 980 -480 {}
N 980 -420 980 -330 {}
N 980 -270 980 -180 {}
C {devices/lab_pin.sym} 980 -630 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 980 -600 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 980 -450 0 1 {name=l16 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l17 sig_type=std_logic lab=vbcp}
C {devices/lab_pin.sym} 980 -300 0 1 {name=l18 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l19 sig_type=std_logic lab=vbcn}
C {devices/lab_pin.sym} 980 -120 0 1 {name=l20 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 980 -150 0 1 {name=l21 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l22 sig_type=std_logic lab=cmg}
N 980 -375 1100 -375 {}
C {devices/lab_pin.sym} 1100 -375 0 1 {name=l23 sig_type=std_logic lab=outp}
N 980 -225 1040 -225 {}
C {devices/lab_pin.sym} 1040 -225 0 1 {name=l24 sig_type=std_logic lab=sinkp}
T {M3, M4: 0.93 mA, 960/2 in 96 fingers as drawn, gm/Id near 7 so that
the sources add about 21 % of the noise, long L for flicker} 80 -660 0 0 0.2 0.2 {}
T {M5, M6: lvt 800/1 at 0.35 uA/um, Vdsat near 0.13 V, so they
stay saturated at 1.125 V out on 1.62 V (0.45 V swing edge)} 80 -510 0 0 0.2 0.2 {}
T {M7, M8: lvt 80/0.5 in 10 fingers as drawn, 0.21 mA, Vdsat 0.12 V} 80 -360 0 0 0.2 0.2 {}
T {M9, M10: 0.21 mA, 64/2 at gm/Id near 7.5 for low noise,
gates from the CMFB, Vds set to 0.35 V by vbcn} 80 -210 0 0 0.2 0.2 {}
T {Input pair} 330 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -50 0 0 {name=M1 W=288 L=0.5 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -50 0 1 {name=M2 W=288 L=0.5 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M0 W=264 L=1 nf=22 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 420 -80 420 -525 {}
N 420 -525 20 -525 {}
N 580 -80 580 -525 {}
N 580 -525 980 -525 {}
C {devices/lab_pin.sym} 20 -525 0 0 {name=l25 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 980 -525 0 1 {name=l26 sig_type=std_logic lab=foldp}
N 420 -20 420 20 {}
N 420 20 580 20 {}
N 580 20 580 -20 {}
N 520 70 520 20 {}
C {devices/lab_pin.sym} 500 20 0 0 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 -50 0 1 {name=l28 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l29 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 580 -50 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 480 100 0 1 {name=l32 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 520 130 0 0 {name=l33 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 520 100 0 0 {name=l34 sig_type=std_logic lab=vssa}
T {M1, M2: lvt 288/0.5 in 24 fingers, 0.72 mA each near
2.5 uA/um: gm 10.7 mS at ss, 1.62 V, 85 C} 640 -20 0 0 0.2 0.2 {}
T {M0: tail 1.44 mA, 264/1 at the vbn replica density,
Vdsat 0.15 V at ss, -40 C where the tail node is 0.22 V} 560 120 0 0 0.2 0.2 {}
T {CMFB} 1500 -760 0 0 0.4 0.4 {}
T {The sense capacitors hold cms at vbs plus the output common mode less vcm.
Each refresh pair is charged to vcm and vbs in one phase and shares its
charge with the sense pair in the other.} 1500 -730 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -560 0 0 {name=C1 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -560 0 0 {name=C2 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
N 1500 -590 1600 -590 {}
N 1600 -590 1700 -590 {}
C {devices/lab_pin.sym} 1600 -590 0 0 {name=l35 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 1500 -530 0 0 {name=l36 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1700 -530 0 0 {name=l37 sig_type=std_logic lab=outn}
T {C1, C2: sense, 0.5 pF each} 1740 -620 0 0 0.2 0.2 {}
T {Refresh pair A: shares in ph1, set in ph2} 1500 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -340 0 0 {name=C3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -340 0 0 {name=C4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1920 -370 2020 -370 {}
N 2020 -370 2120 -370 {}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l38 sig_type=std_logic lab=cmfsa}
C {devices/lab_pin.sym} 1920 -310 0 0 {name=l39 sig_type=std_logic lab=outa_p}
C {devices/lab_pin.sym} 2120 -310 0 0 {name=l40 sig_type=std_logic lab=outa_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -380 0 0 {name=MA1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 -380 0 0 {name=MA1p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2320 -410 2460 -410 {}
N 2320 -350 2460 -350 {}
C {devices/lab_pin.sym} 2320 -410 0 1 {name=l41 sig_type=std_logic lab=outa_p}
C {devices/lab_pin.sym} 2460 -350 0 0 {name=l42 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2280 -380 0 1 {name=l43 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 2420 -380 0 1 {name=l44 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 2320 -380 0 0 {name=l45 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2460 -380 0 0 {name=l46 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -380 0 0 {name=MA2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 -380 0 0 {name=MA2p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2620 -410 2760 -410 {}
N 2620 -350 2760 -350 {}
C {devices/lab_pin.sym} 2620 -410 0 1 {name=l47 sig_type=std_logic lab=outa_n}
C {devices/lab_pin.sym} 2760 -350 0 0 {name=l48 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2580 -380 0 1 {name=l49 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 2720 -380 0 1 {name=l50 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 2620 -380 0 0 {name=l51 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2760 -380 0 0 {name=l52 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -380 0 0 {name=MA3n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 -380 0 0 {name=MA3p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2920 -410 3060 -410 {}
N 2920 -350 3060 -350 {}
C {devices/lab_pin.sym} 2920 -410 0 1 {name=l53 sig_type=std_logic lab=cmfsa}
C {devices/lab_pin.sym} 3060 -350 0 0 {name=l54 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 2880 -380 0 1 {name=l55 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 3020 -380 0 1 {name=l56 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 2920 -380 0 0 {name=l57 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3060 -380 0 0 {name=l58 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -250 0 0 {name=MA4n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 -250 0 0 {name=MA4p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2320 -280 2460 -280 {}
N 2320 -220 2460 -220 {}
C {devices/lab_pin.sym} 2320 -280 0 1 {name=l59 sig_type=std_logic lab=outa_p}
C {devices/lab_pin.sym} 2460 -220 0 0 {name=l60 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2280 -250 0 1 {name=l61 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 2420 -250 0 1 {name=l62 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 2320 -250 0 0 {name=l63 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2460 -250 0 0 {name=l64 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -250 0 0 {name=MA5n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 -250 0 0 {name=MA5p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2620 -280 2760 -280 {}
N 2620 -220 2760 -220 {}
C {devices/lab_pin.sym} 2620 -280 0 1 {name=l65 sig_type=std_logic lab=outa_n}
C {devices/lab_pin.sym} 2760 -220 0 0 {name=l66 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2580 -250 0 1 {name=l67 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 2720 -250 0 1 {name=l68 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 2620 -250 0 0 {name=l69 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2760 -250 0 0 {name=l70 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -250 0 0 {name=MA6n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 -250 0 0 {name=MA6p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2920 -280 3060 -280 {}
N 2920 -220 3060 -220 {}
C {devices/lab_pin.sym} 2920 -280 0 1 {name=l71 sig_type=std_logic lab=cmfsa}
C {devices/lab_pin.sym} 3060 -220 0 0 {name=l72 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 2880 -250 0 1 {name=l73 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 3020 -250 0 1 {name=l74 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 2920 -250 0 0 {name=l75 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3060 -250 0 0 {name=l76 sig_type=std_logic lab=vdda}
T {Refresh pair B: shares in ph2, set in ph1} 1500 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -20 0 0 {name=C5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 -20 0 0 {name=C6 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
N 1920 -50 2020 -50 {}
N 2020 -50 2120 -50 {}
C {devices/lab_pin.sym} 2020 -50 0 0 {name=l77 sig_type=std_logic lab=cmfsb}
C {devices/lab_pin.sym} 1920 10 0 0 {name=l78 sig_type=std_logic lab=outb_p}
C {devices/lab_pin.sym} 2120 10 0 0 {name=l79 sig_type=std_logic lab=outb_n}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -60 0 0 {name=MB1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 -60 0 0 {name=MB1p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2320 -90 2460 -90 {}
N 2320 -30 2460 -30 {}
C {devices/lab_pin.sym} 2320 -90 0 1 {name=l80 sig_type=std_logic lab=outb_p}
C {devices/lab_pin.sym} 2460 -30 0 0 {name=l81 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2280 -60 0 1 {name=l82 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 2420 -60 0 1 {name=l83 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 2320 -60 0 0 {name=l84 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2460 -60 0 0 {name=l85 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -60 0 0 {name=MB2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 -60 0 0 {name=MB2p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2620 -90 2760 -90 {}
N 2620 -30 2760 -30 {}
C {devices/lab_pin.sym} 2620 -90 0 1 {name=l86 sig_type=std_logic lab=outb_n}
C {devices/lab_pin.sym} 2760 -30 0 0 {name=l87 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2580 -60 0 1 {name=l88 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 2720 -60 0 1 {name=l89 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 2620 -60 0 0 {name=l90 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2760 -60 0 0 {name=l91 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -60 0 0 {name=MB3n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 -60 0 0 {name=MB3p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2920 -90 3060 -90 {}
N 2920 -30 3060 -30 {}
C {devices/lab_pin.sym} 2920 -90 0 1 {name=l92 sig_type=std_logic lab=cmfsb}
C {devices/lab_pin.sym} 3060 -30 0 0 {name=l93 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 2880 -60 0 1 {name=l94 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 3020 -60 0 1 {name=l95 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 2920 -60 0 0 {name=l96 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3060 -60 0 0 {name=l97 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 70 0 0 {name=MB4n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 70 0 0 {name=MB4p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2320 40 2460 40 {}
N 2320 100 2460 100 {}
C {devices/lab_pin.sym} 2320 40 0 1 {name=l98 sig_type=std_logic lab=outb_p}
C {devices/lab_pin.sym} 2460 100 0 0 {name=l99 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2280 70 0 1 {name=l100 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l101 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l102 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2460 70 0 0 {name=l103 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 70 0 0 {name=MB5n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 70 0 0 {name=MB5p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2620 40 2760 40 {}
N 2620 100 2760 100 {}
C {devices/lab_pin.sym} 2620 40 0 1 {name=l104 sig_type=std_logic lab=outb_n}
C {devices/lab_pin.sym} 2760 100 0 0 {name=l105 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2580 70 0 1 {name=l106 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 2720 70 0 1 {name=l107 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 2620 70 0 0 {name=l108 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2760 70 0 0 {name=l109 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 70 0 0 {name=MB6n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 70 0 0 {name=MB6p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2920 40 3060 40 {}
N 2920 100 3060 100 {}
C {devices/lab_pin.sym} 2920 40 0 1 {name=l110 sig_type=std_logic lab=cmfsb}
C {devices/lab_pin.sym} 3060 100 0 0 {name=l111 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 2880 70 0 1 {name=l112 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l113 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 2920 70 0 0 {name=l114 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3060 70 0 0 {name=l115 sig_type=std_logic lab=vdda}
T {C3 to C6: refresh, 0.25 pF each; switches lvt 1/0.15 and 2/0.35} 1920 -180 0 0 0.2 0.2 {}
T {Reset preset} 1500 210 0 0 0.4 0.4 {}
T {While rst is high the outputs are pulled to vcm and the sense node to vbs,
so the common mode starts near its operating point. lvt 16/0.15 and 32/0.35.} 1500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 340 0 0 {name=MR1n W=16 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 340 0 0 {name=MR1p W=32 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1620 310 1760 310 {}
N 1620 370 1760 370 {}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l116 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1760 370 0 0 {name=l117 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1580 340 0 1 {name=l118 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1720 340 0 1 {name=l119 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1620 340 0 0 {name=l120 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1760 340 0 0 {name=l121 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 340 0 0 {name=MR2n W=16 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 340 0 0 {name=MR2p W=32 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1920 310 2060 310 {}
N 1920 370 2060 370 {}
C {devices/lab_pin.sym} 1920 310 0 1 {name=l122 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2060 370 0 0 {name=l123 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1880 340 0 1 {name=l124 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2020 340 0 1 {name=l125 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1920 340 0 0 {name=l126 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2060 340 0 0 {name=l127 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 340 0 0 {name=MR3n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 340 0 0 {name=MR3p W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2220 310 2360 310 {}
N 2220 370 2360 370 {}
C {devices/lab_pin.sym} 2220 310 0 1 {name=l128 sig_type=std_logic lab=cms}
C {devices/lab_pin.sym} 2360 370 0 0 {name=l129 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 2180 340 0 1 {name=l130 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2320 340 0 1 {name=l131 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 2220 340 0 0 {name=l132 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2360 340 0 0 {name=l133 sig_type=std_logic lab=vdda}
