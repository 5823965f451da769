v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias distribution} -300 -120 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=vbcp}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=vbcn}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=vssa}
T {input diode, 20 uA at 2.5 uA/um} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 0 {name=M2 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l14 sig_type=std_logic lab=vbcp}
C {devices/lab_pin.sym} 360 0 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 400 30 0 0 {name=l16 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 400 0 0 0 {name=l17 sig_type=std_logic lab=vssa}
T {mirror of M1 feeding the vbcp diode} 430 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 30 0 0 {name=l20 sig_type=std_logic lab=vbcp}
C {devices/lab_pin.sym} 740 0 0 0 {name=l21 sig_type=std_logic lab=vbcp}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l22 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 780 0 0 0 {name=l23 sig_type=std_logic lab=vdda}
T {standard pfet diode, tracks the
folding sources and leaves about
0.3 V across them} 810 -84 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=M4 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l28 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l29 sig_type=std_logic lab=vssa}
T {mirror of M1 feeding the vbp branch} 1190 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 0 0 0 {name=M5 W=10 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 30 0 0 {name=l32 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1540 -30 0 0 {name=l34 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l35 sig_type=std_logic lab=vdda}
T {replica of the folding source at
1/40 of its width} 1570 -72 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=M6 W=5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l39 sig_type=std_logic lab=vbcp}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l40 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l41 sig_type=std_logic lab=vdda}
T {replica of the pmos cascode at 1/40
of its width, so M5 sees the drain
voltage of the folding sources} 1950 -84 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M7 W=10 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 290 0 0 {name=l44 sig_type=std_logic lab=vbcn}
C {devices/lab_pin.sym} -20 260 0 0 {name=l45 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l46 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 260 0 0 {name=l47 sig_type=std_logic lab=vdda}
T {pmos source for the vbcn diode} 50 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 260 0 0 {name=M8 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 230 0 0 {name=l50 sig_type=std_logic lab=vbcn}
C {devices/lab_pin.sym} 360 260 0 0 {name=l51 sig_type=std_logic lab=vbcn}
C {devices/lab_pin.sym} 400 290 0 0 {name=l52 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 400 260 0 0 {name=l53 sig_type=std_logic lab=vssa}
T {weak nmos diode, leaves about 0.25
V across the sinks} 430 188 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 260 0 0 {name=M9 W=10 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 290 0 0 {name=l56 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 740 260 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 780 230 0 0 {name=l58 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 780 260 0 0 {name=l59 sig_type=std_logic lab=vdda}
T {pmos source for the vbn branch} 810 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 260 0 0 {name=M10 W=5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 290 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 260 0 0 {name=l63 sig_type=std_logic lab=vbcp}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l64 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 1160 260 0 0 {name=l65 sig_type=std_logic lab=vdda}
T {cascode of M9} 1190 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 260 0 0 {name=M11 W=4 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 230 0 0 {name=l68 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1500 260 0 0 {name=l69 sig_type=std_logic lab=vbcn}
C {devices/lab_pin.sym} 1540 290 0 0 {name=l70 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l71 sig_type=std_logic lab=vssa}
T {replica of the nmos cascode} 1570 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 260 0 0 {name=M12 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l74 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 1880 260 0 0 {name=l75 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l76 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1920 260 0 0 {name=l77 sig_type=std_logic lab=vssa}
T {vbn reference, same density as the
tail and sinks, drain held near the
sink voltage} 1950 176 0 0 0.2 0.2 {}
