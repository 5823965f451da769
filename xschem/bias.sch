v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias distribution} -400 -1000 0 0 0.6 0.6 {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -500 -260 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -500 -220 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -500 -180 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -500 -140 0 0 {name=p5 lab=vbcp}
C {devices/opin.sym} -500 -100 0 0 {name=p6 lab=vbcn}
C {devices/opin.sym} -500 -60 0 0 {name=p7 lab=vbn}
C {devices/opin.sym} -500 -20 0 0 {name=p8 lab=vbs}
T {Ports} -520 -340 0 0 0.4 0.4 {}
T {Input} -40 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MB1 W=4.8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 180 0 0 {name=l1 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 150 0 0 {name=l2 sig_type=std_logic lab=vssa}
N 20 120 20 40 {}
C {devices/lab_pin.sym} 20 40 0 0 {name=l3 sig_type=std_logic lab=ibias}
N -20 150 -20 90 {}
N -20 90 20 90 {}
T {20 uA into 4.8/1, the
tail density, so the
4.8/1 mirrors copy ibias} -60 230 0 0 0.2 0.2 {}
T {Folding source gate} 260 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MB4 W=19.6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l4 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MB2 W=4.8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 180 0 0 {name=l6 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 150 0 0 {name=l7 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 280 150 0 1 {name=l8 sig_type=std_logic lab=ibias}
N 320 -170 320 -20 {}
N 320 -20 320 120 {}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l9 sig_type=std_logic lab=vbp}
N 280 -200 280 -140 {}
N 280 -140 320 -140 {}
T {19.6/2 diode at 20 uA: the
960/2 sources carry 0.93 mA} 340 -290 0 0 0.2 0.2 {}
T {Tail gate} 560 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MB10 W=19.6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l10 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l12 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MB11 W=3.62 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 180 0 0 {name=l13 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 150 0 0 {name=l14 sig_type=std_logic lab=vssa}
N 620 -170 620 -20 {}
N 620 -20 620 120 {}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l15 sig_type=std_logic lab=vbn}
N 580 150 580 90 {}
N 580 90 620 90 {}
T {3.62/1 diode at 20 uA:
the 264/1 tail carries 1.44 mA} 640 230 0 0 0.2 0.2 {}
T {PMOS cascode gate} 860 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 920 -220 0 0 {name=R1 W=0.35 L=13.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 -250 0 0 {name=l16 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 900 -220 0 1 {name=l17 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -60 0 0 {name=MB5 W=60 L=1 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l18 sig_type=std_logic lab=vdda}
N 920 -190 920 -140 {}
N 920 -140 920 -90 {}
C {devices/lab_pin.sym} 920 -140 0 0 {name=l19 sig_type=std_logic lab=xp}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MB3 W=4.8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 180 0 0 {name=l20 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 920 150 0 0 {name=l21 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 880 150 0 1 {name=l22 sig_type=std_logic lab=ibias}
N 920 -30 920 60 {}
N 920 60 920 120 {}
C {devices/lab_pin.sym} 920 60 0 0 {name=l23 sig_type=std_logic lab=vbcp}
N 880 -60 880 0 {}
N 880 0 920 0 {}
T {0.35 x 13.7 res_high_po, 0.29 V at 20 uA:
the folding sources Vsd, 0.07 V above Vdsat} 940 -300 0 0 0.2 0.2 {}
T {lvt 60/1 at 20 uA, the density
of the 800/1 cascodes} 960 -90 0 0 0.2 0.2 {}
T {NMOS cascode gate} 1160 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MB6 W=19.6 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l24 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1180 -200 0 1 {name=l26 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 40 0 0 {name=MB8 W=6 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l27 sig_type=std_logic lab=vssa}
N 1220 -170 1220 -80 {}
N 1220 -80 1220 10 {}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=l28 sig_type=std_logic lab=vbcn}
N 1180 40 1180 -20 {}
N 1180 -20 1220 -20 {}
C {sky130_fd_pr/res_high_po.sym} 1220 160 0 0 {name=R2 W=0.35 L=18.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l29 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1200 160 0 1 {name=l30 sig_type=std_logic lab=vssa}
N 1220 70 1220 100 {}
N 1220 100 1220 130 {}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l31 sig_type=std_logic lab=xn}
T {lvt 6/0.5, the density
of the 80/0.5 cascodes} 1260 10 0 0 0.2 0.2 {}
T {0.35 x 18.7, 0.38 V at 20 uA:
the sinks Vds} 1260 150 0 0 0.2 0.2 {}
T {Sink reference for the CMFB} 1460 -360 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MB7 W=38 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l32 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1480 -200 0 1 {name=l34 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MB12 W=5.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l35 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l36 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1480 150 0 1 {name=l37 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 1750 150 0 0 {name=MB9 W=2.67 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1770 180 0 0 {name=l38 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1770 150 0 0 {name=l39 sig_type=std_logic lab=vssa}
N 1520 -170 1520 20 {}
N 1520 20 1520 120 {}
N 1520 20 1770 20 {}
N 1770 20 1770 120 {}
C {devices/lab_pin.sym} 1640 20 0 0 {name=l40 sig_type=std_logic lab=vbs}
N 1730 150 1730 90 {}
N 1730 90 1770 90 {}
T {38/2 in 4 fingers copies a folding source at 1/25,
5.5/1 takes 1/24 of a half tail, and the 2.67/2 diode
carries the difference at 1/24 of a sink: vbs is the
sink gate voltage at balance, the reference of the CMFB.
38 centres the output common mode between ss, -40 C,
low R (13 mV low) and ff, 85 C, high R (14 mV high)} 1540 -300 0 0 0.2 0.2 {}
