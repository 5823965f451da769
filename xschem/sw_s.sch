v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate for numerator taps of 1 to 5 units and the trim units of 2 and 4.} -300 -500 0 0 0.3 0.3 {}
T {LVT devices because standard-Vt thin oxide leaves a dead band near 0.9 V at ss, 1.62 V, -40 C.} -300 -470 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=c}
C {devices/iopin.sym} -300 -360 0 0 {name=p2 lab=x}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -300 -280 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MN1 W=5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 120 30 0 0 {name=l2 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=vssa}
T {2.5 kohm at 0.9 V, ss, -40 C, so 0.8 ns on 5 units} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MP1 W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {2x NMOS width, LVT PMOS minimum L} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MN2 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 480 0 0 0 {name=l11 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=vssa}
T {half the fingers of MN1} 460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MP2 W=5.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l13 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 720 30 0 0 {name=l14 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 680 0 0 0 {name=l15 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 720 0 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {half the fingers of MP1} 660 50 0 0 0.2 0.2 {}
