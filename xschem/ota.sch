v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA with switched-capacitor CMFB} -300 -120 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=vbcp}
C {devices/ipin.sym} -300 360 0 0 {name=p10 lab=vbcn}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=vbn}
C {devices/ipin.sym} -300 440 0 0 {name=p12 lab=ph1}
C {devices/ipin.sym} -300 480 0 0 {name=p13 lab=ph1b}
C {devices/ipin.sym} -300 520 0 0 {name=p14 lab=ph2}
C {devices/ipin.sym} -300 560 0 0 {name=p15 lab=ph2b}
C {devices/ipin.sym} -300 600 0 0 {name=p16 lab=rst}
C {devices/ipin.sym} -300 640 0 0 {name=p17 lab=rstb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=160 L=0.5 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l16 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l19 sig_type=std_logic lab=vssa}
T {lvt input pair, 160 um at L 0.5,
weak-to-moderate inversion for gm
near 4.7 mS at ss 85 C with 0.4 mA} 50 -84 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 0 0 0 {name=M2 W=160 L=0.5 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l22 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 360 0 0 0 {name=l23 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 400 30 0 0 {name=l24 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 0 0 0 {name=l25 sig_type=std_logic lab=vssa}
T {matched to M1} 430 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=M0 W=320 L=0.5 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l28 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 740 0 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 780 30 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 780 0 0 0 {name=l31 sig_type=std_logic lab=vssa}
T {tail 0.8 mA, 40 times the vbn
reference, low density so that it
stays saturated near 0.2 V at ss
cold} 810 -96 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 0 0 0 {name=M3 W=400 L=0.5 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l34 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l36 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l37 sig_type=std_logic lab=vdda}
T {folding source 0.8 mA, standard
pfet because the lvt one needs 0.5
V to saturate} 1190 -84 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 0 0 0 {name=M4 W=400 L=0.5 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 30 0 0 {name=l40 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1540 -30 0 0 {name=l42 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l43 sig_type=std_logic lab=vdda}
T {matched to M3} 1570 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=M5 W=200 L=1 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l46 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l47 sig_type=std_logic lab=vbcp}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l48 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l49 sig_type=std_logic lab=vdda}
T {pmos cascode 0.4 mA, lvt for
headroom at 1.62 V, long L for
output resistance} 1950 -84 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M6 W=200 L=1 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 290 0 0 {name=l52 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 260 0 0 {name=l53 sig_type=std_logic lab=vbcp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l54 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 20 260 0 0 {name=l55 sig_type=std_logic lab=vdda}
T {matched to M5} 50 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 260 0 0 {name=M7 W=80 L=0.25 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 230 0 0 {name=l58 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 360 260 0 0 {name=l59 sig_type=std_logic lab=vbcn}
C {devices/lab_pin.sym} 400 290 0 0 {name=l60 sig_type=std_logic lab=sinkn}
C {devices/lab_pin.sym} 400 260 0 0 {name=l61 sig_type=std_logic lab=vssa}
T {nmos cascode 0.4 mA, short L keeps
the pole at the sink drain high} 430 188 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 260 0 0 {name=M8 W=80 L=0.25 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 230 0 0 {name=l64 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 740 260 0 0 {name=l65 sig_type=std_logic lab=vbcn}
C {devices/lab_pin.sym} 780 290 0 0 {name=l66 sig_type=std_logic lab=sinkp}
C {devices/lab_pin.sym} 780 260 0 0 {name=l67 sig_type=std_logic lab=vssa}
T {matched to M7} 810 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 260 0 0 {name=M9 W=160 L=0.5 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l70 sig_type=std_logic lab=sinkn}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l71 sig_type=std_logic lab=cmfbg}
C {devices/lab_pin.sym} 1160 290 0 0 {name=l72 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1160 260 0 0 {name=l73 sig_type=std_logic lab=vssa}
T {sink 0.4 mA at the vbn reference
density, gate driven by the CMFB} 1190 188 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 260 0 0 {name=M10 W=160 L=0.5 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 230 0 0 {name=l76 sig_type=std_logic lab=sinkp}
C {devices/lab_pin.sym} 1500 260 0 0 {name=l77 sig_type=std_logic lab=cmfbg}
C {devices/lab_pin.sym} 1540 290 0 0 {name=l78 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l79 sig_type=std_logic lab=vssa}
T {matched to M9} 1570 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 260 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l82 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1900 290 0 0 {name=l83 sig_type=std_logic lab=outp}
T {sense capacitor, about twice the
sink gate capacitance so the CM
loop keeps its gain} 1950 176 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 0 {name=l86 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 0 550 0 0 {name=l87 sig_type=std_logic lab=outn}
T {matched to C1} 50 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 380 520 0 0 {name=R1 W=5 L=0.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 490 0 0 {name=l90 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 380 550 0 0 {name=l91 sig_type=std_logic lab=cmfbg}
T {poly link of about 5 ohm between
the sense node and the sink gates,
so that the CM loop can be broken
for its stability check} 430 424 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 520 0 0 {name=C3 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 490 0 0 {name=l94 sig_type=std_logic lab=cmfsa}
C {devices/lab_pin.sym} 760 550 0 0 {name=l95 sig_type=std_logic lab=outa_p}
T {refresh capacitor, set A, charged
to vcm minus vbn in ph2} 810 448 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 520 0 0 {name=C4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 490 0 0 {name=l98 sig_type=std_logic lab=cmfsa}
C {devices/lab_pin.sym} 1140 550 0 0 {name=l99 sig_type=std_logic lab=outa_n}
T {matched to C3} 1190 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 520 0 0 {name=C5 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l102 sig_type=std_logic lab=cmfsb}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l103 sig_type=std_logic lab=outb_p}
T {refresh capacitor, set B, charged
in ph1} 1570 448 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 520 0 0 {name=C6 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 490 0 0 {name=l106 sig_type=std_logic lab=cmfsb}
C {devices/lab_pin.sym} 1900 550 0 0 {name=l107 sig_type=std_logic lab=outb_n}
T {matched to C5} 1950 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=MA1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 750 0 0 {name=l110 sig_type=std_logic lab=outa_p}
C {devices/lab_pin.sym} -20 780 0 0 {name=l111 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 20 810 0 0 {name=l112 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 780 0 0 {name=l113 sig_type=std_logic lab=vssa}
T {lvt: a standard gate pair at 0.9 V
is 0.7 Mohm at ss, -40 C, 1.62 V and left
the refresh unfinished; lvt 1/2 is
about 12 kohm there, 3 ns on 0.25 pF.
Small gate, a few fF of charge injection} 50 708 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 780 0 0 {name=MA1p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 810 0 0 {name=l116 sig_type=std_logic lab=outa_p}
C {devices/lab_pin.sym} 360 780 0 0 {name=l117 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 400 750 0 0 {name=l118 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 400 780 0 0 {name=l119 sig_type=std_logic lab=vdda}
T {pmos half of the same gate} 430 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 780 0 0 {name=MA2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 750 0 0 {name=l122 sig_type=std_logic lab=outa_n}
C {devices/lab_pin.sym} 740 780 0 0 {name=l123 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 780 810 0 0 {name=l124 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 780 780 0 0 {name=l125 sig_type=std_logic lab=vssa}
T {set A to outputs in ph1} 810 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 780 0 0 {name=MA2p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 810 0 0 {name=l128 sig_type=std_logic lab=outa_n}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l129 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 1160 750 0 0 {name=l130 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1160 780 0 0 {name=l131 sig_type=std_logic lab=vdda}
T {pmos half of the same gate} 1190 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 780 0 0 {name=MA3n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 750 0 0 {name=l134 sig_type=std_logic lab=cmfsa}
C {devices/lab_pin.sym} 1500 780 0 0 {name=l135 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1540 810 0 0 {name=l136 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l137 sig_type=std_logic lab=vssa}
T {set A to sense node in ph1} 1570 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 780 0 0 {name=MA3p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 810 0 0 {name=l140 sig_type=std_logic lab=cmfsa}
C {devices/lab_pin.sym} 1880 780 0 0 {name=l141 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 1920 750 0 0 {name=l142 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1920 780 0 0 {name=l143 sig_type=std_logic lab=vdda}
T {pmos half of the same gate} 1950 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MA4n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l146 sig_type=std_logic lab=outa_p}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l147 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l148 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l149 sig_type=std_logic lab=vssa}
T {set A to vcm in ph2} 50 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 1040 0 0 {name=MA4p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l152 sig_type=std_logic lab=outa_p}
C {devices/lab_pin.sym} 360 1040 0 0 {name=l153 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 400 1010 0 0 {name=l154 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l155 sig_type=std_logic lab=vdda}
T {pmos half of the same gate} 430 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1040 0 0 {name=MA5n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 1010 0 0 {name=l158 sig_type=std_logic lab=outa_n}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l159 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 780 1070 0 0 {name=l160 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l161 sig_type=std_logic lab=vssa}
T {set A to vcm in ph2} 810 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1040 0 0 {name=MA5p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 1070 0 0 {name=l164 sig_type=std_logic lab=outa_n}
C {devices/lab_pin.sym} 1120 1040 0 0 {name=l165 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 1160 1010 0 0 {name=l166 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1160 1040 0 0 {name=l167 sig_type=std_logic lab=vdda}
T {pmos half of the same gate} 1190 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 1040 0 0 {name=MA6n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 1010 0 0 {name=l170 sig_type=std_logic lab=cmfsa}
C {devices/lab_pin.sym} 1500 1040 0 0 {name=l171 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 1540 1070 0 0 {name=l172 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1540 1040 0 0 {name=l173 sig_type=std_logic lab=vssa}
T {set A to vbn in ph2} 1570 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 1040 0 0 {name=MA6p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 1070 0 0 {name=l176 sig_type=std_logic lab=cmfsa}
C {devices/lab_pin.sym} 1880 1040 0 0 {name=l177 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 1920 1010 0 0 {name=l178 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1920 1040 0 0 {name=l179 sig_type=std_logic lab=vdda}
T {pmos half of the same gate} 1950 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MB1n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l182 sig_type=std_logic lab=outb_p}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l183 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l184 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l185 sig_type=std_logic lab=vssa}
T {set B to outputs in ph2} 50 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 1300 0 0 {name=MB1p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 1330 0 0 {name=l188 sig_type=std_logic lab=outb_p}
C {devices/lab_pin.sym} 360 1300 0 0 {name=l189 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 400 1270 0 0 {name=l190 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l191 sig_type=std_logic lab=vdda}
T {pmos half of the same gate} 430 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1300 0 0 {name=MB2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 1270 0 0 {name=l194 sig_type=std_logic lab=outb_n}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l195 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 780 1330 0 0 {name=l196 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l197 sig_type=std_logic lab=vssa}
T {set B to outputs in ph2} 810 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1300 0 0 {name=MB2p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 1330 0 0 {name=l200 sig_type=std_logic lab=outb_n}
C {devices/lab_pin.sym} 1120 1300 0 0 {name=l201 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 1160 1270 0 0 {name=l202 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1160 1300 0 0 {name=l203 sig_type=std_logic lab=vdda}
T {pmos half of the same gate} 1190 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 1300 0 0 {name=MB3n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 1270 0 0 {name=l206 sig_type=std_logic lab=cmfsb}
C {devices/lab_pin.sym} 1500 1300 0 0 {name=l207 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 1540 1330 0 0 {name=l208 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l209 sig_type=std_logic lab=vssa}
T {set B to sense node in ph2} 1570 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 1300 0 0 {name=MB3p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 1330 0 0 {name=l212 sig_type=std_logic lab=cmfsb}
C {devices/lab_pin.sym} 1880 1300 0 0 {name=l213 sig_type=std_logic lab=ph2b}
C {devices/lab_pin.sym} 1920 1270 0 0 {name=l214 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1920 1300 0 0 {name=l215 sig_type=std_logic lab=vdda}
T {pmos half of the same gate} 1950 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1560 0 0 {name=MB4n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l218 sig_type=std_logic lab=outb_p}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l219 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l220 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l221 sig_type=std_logic lab=vssa}
T {set B to vcm in ph1} 50 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 1560 0 0 {name=MB4p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 1590 0 0 {name=l224 sig_type=std_logic lab=outb_p}
C {devices/lab_pin.sym} 360 1560 0 0 {name=l225 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l226 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 400 1560 0 0 {name=l227 sig_type=std_logic lab=vdda}
T {pmos half of the same gate} 430 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1560 0 0 {name=MB5n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 1530 0 0 {name=l230 sig_type=std_logic lab=outb_n}
C {devices/lab_pin.sym} 740 1560 0 0 {name=l231 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 780 1590 0 0 {name=l232 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 780 1560 0 0 {name=l233 sig_type=std_logic lab=vssa}
T {set B to vcm in ph1} 810 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1560 0 0 {name=MB5p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 1590 0 0 {name=l236 sig_type=std_logic lab=outb_n}
C {devices/lab_pin.sym} 1120 1560 0 0 {name=l237 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 1160 1530 0 0 {name=l238 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1160 1560 0 0 {name=l239 sig_type=std_logic lab=vdda}
T {pmos half of the same gate} 1190 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 1560 0 0 {name=MB6n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 1530 0 0 {name=l242 sig_type=std_logic lab=cmfsb}
C {devices/lab_pin.sym} 1500 1560 0 0 {name=l243 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 1540 1590 0 0 {name=l244 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1540 1560 0 0 {name=l245 sig_type=std_logic lab=vssa}
T {set B to vbn in ph1} 1570 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 1560 0 0 {name=MB6p W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 1590 0 0 {name=l248 sig_type=std_logic lab=cmfsb}
C {devices/lab_pin.sym} 1880 1560 0 0 {name=l249 sig_type=std_logic lab=ph1b}
C {devices/lab_pin.sym} 1920 1530 0 0 {name=l250 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1920 1560 0 0 {name=l251 sig_type=std_logic lab=vdda}
T {pmos half of the same gate} 1950 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1820 0 0 {name=MR1n W=16 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l300 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l301 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l302 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l303 sig_type=std_logic lab=vssa}
T {reset preset: pulls outp to vcm while rst is high, so that the CMFB
capacitors start near their operating charge. 16 um lvt with its pmos
half is about 0.7 kohm at 0.9 V at ss, -40 C, 1.62 V. The OTA's own
current fights it there: the outputs reach 0.79 V by reset release} 50 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 1820 0 0 {name=MR1p W=32 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 1790 0 0 {name=l304 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 360 1820 0 0 {name=l305 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 400 1850 0 0 {name=l306 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 400 1820 0 0 {name=l307 sig_type=std_logic lab=vdda}
T {pmos half, twice the nmos for equal on-resistance} 430 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1820 0 0 {name=MR2n W=16 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 1790 0 0 {name=l308 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 740 1820 0 0 {name=l309 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 780 1850 0 0 {name=l310 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 780 1820 0 0 {name=l311 sig_type=std_logic lab=vssa}
T {matched to MR1n} 810 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1820 0 0 {name=MR2p W=32 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 1790 0 0 {name=l312 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1120 1820 0 0 {name=l313 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1160 1850 0 0 {name=l314 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1160 1820 0 0 {name=l315 sig_type=std_logic lab=vdda}
T {matched to MR1p} 1190 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 1820 0 0 {name=MR3n W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 1790 0 0 {name=l316 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1500 1820 0 0 {name=l317 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1540 1850 0 0 {name=l318 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1540 1820 0 0 {name=l319 sig_type=std_logic lab=vssa}
T {holds the sense node at vbn, the value it takes when the outputs
sit at vcm; only gate current flows, so 4 um lvt (about 3 kohm
at ss, -40 C) settles its 3 pF in 10 ns} 1570 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 1820 0 0 {name=MR3p W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 1790 0 0 {name=l320 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1880 1820 0 0 {name=l321 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1920 1850 0 0 {name=l322 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1920 1820 0 0 {name=l323 sig_type=std_logic lab=vdda}
T {pmos half of the same gate} 1950 1720 0 0 0.2 0.2 {}
