v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Gates en with ph. The NAND output is onb and drives the PMOS gates directly, and one inverter makes on, so on lags onb by one inverter delay.} -300 -560 0 0 0.25 0.25 {}
T {Sized for the largest load, two sw_l groups of seven in parallel drivers, so the small numerator loads see sharp edges.} -300 -510 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=ph}
C {devices/opin.sym} -300 -320 0 0 {name=p3 lab=on}
C {devices/opin.sym} -300 -280 0 0 {name=p4 lab=onb}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=vddd}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=vssd}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MP1 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 120 30 0 0 {name=l2 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=vddd}
T {NAND pull-up, 6 um: onb rises in 0.35 ns into 0.6 pF} 40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=MP2 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 270 30 0 0 {name=l6 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 230 0 0 0 {name=l7 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 sig_type=std_logic lab=vddd}
T {NAND pull-up, same as MP1} 190 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MN1 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 170 0 0 {name=l9 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 120 230 0 0 {name=l10 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 80 200 0 0 {name=l11 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 200 0 0 {name=l12 sig_type=std_logic lab=vssd}
T {series pull-down, 8 um each: two in series match one 6 um PMOS} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 350 0 0 {name=MN2 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 320 0 0 {name=l13 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 120 380 0 0 {name=l14 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 80 350 0 0 {name=l15 sig_type=std_logic lab=ph}
C {devices/lab_pin.sym} 120 350 0 0 {name=l16 sig_type=std_logic lab=vssd}
T {series pull-down, same as MN1} 40 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MP3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l17 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 470 30 0 0 {name=l18 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 430 0 0 0 {name=l19 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 470 0 0 0 {name=l20 sig_type=std_logic lab=vddd}
T {inverter, 4 um: the NMOS gates it drives are half the PMOS width} 390 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 470 170 0 0 {name=l21 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 470 230 0 0 {name=l22 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 430 200 0 0 {name=l23 sig_type=std_logic lab=onb}
C {devices/lab_pin.sym} 470 200 0 0 {name=l24 sig_type=std_logic lab=vssd}
T {inverter pull-down, 2 um} 390 250 0 0 0.2 0.2 {}
