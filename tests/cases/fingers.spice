* three fingers of one switch, a dummy, a wider device and a capacitor
.subckt flat c x en vssa
X0 x en c vssa sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X1 c en x vssa sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.435 ps=3.29
+ w=3 l=0.15
X2 x en c vssa sky130_fd_pr__nfet_01v8_lvt as=1.5k ps=2k w=3 l=0.15
X3 c vssa c vssa sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2 as=0.5 ps=3 w=3 l=0.15
X4 c vssa c vssa sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2 as=0.5 ps=3 w=3 l=0.15
X5 x en c vssa sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=4 l=0.15
X6 x c sky130_fd_pr__cap_mim_m3_1 l=5.15 w=5.15
C0 x vssa 1.5f
.ends
