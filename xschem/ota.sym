v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 330 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdda dir=inout}
L 4 -100 10 -80 10 {}
T {vdda} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 307.5 -97.5 312.5 {name=vssa dir=inout}
L 4 -100 310 -80 310 {}
T {vssa} -75 304 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=inp dir=in}
L 4 -100 30 -80 30 {}
T {inp} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=inn dir=in}
L 4 -100 50 -80 50 {}
T {inn} -75 44 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=outp dir=out}
L 4 80 10 100 10 {}
T {outp} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=outn dir=out}
L 4 80 30 100 30 {}
T {outn} 75 24 0 1 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vcm dir=in}
L 4 -100 70 -80 70 {}
T {vcm} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vbp dir=in}
L 4 -100 90 -80 90 {}
T {vbp} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vbcp dir=in}
L 4 -100 110 -80 110 {}
T {vbcp} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=vbcn dir=in}
L 4 -100 130 -80 130 {}
T {vbcn} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=vbn dir=in}
L 4 -100 150 -80 150 {}
T {vbn} -75 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=vbs dir=in}
L 4 -100 170 -80 170 {}
T {vbs} -75 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=ph1 dir=in}
L 4 -100 190 -80 190 {}
T {ph1} -75 184 0 0 0.2 0.2 {}
B 5 -102.5 207.5 -97.5 212.5 {name=ph1b dir=in}
L 4 -100 210 -80 210 {}
T {ph1b} -75 204 0 0 0.2 0.2 {}
B 5 -102.5 227.5 -97.5 232.5 {name=ph2 dir=in}
L 4 -100 230 -80 230 {}
T {ph2} -75 224 0 0 0.2 0.2 {}
B 5 -102.5 247.5 -97.5 252.5 {name=ph2b dir=in}
L 4 -100 250 -80 250 {}
T {ph2b} -75 244 0 0 0.2 0.2 {}
B 5 -102.5 267.5 -97.5 272.5 {name=rst dir=in}
L 4 -100 270 -80 270 {}
T {rst} -75 264 0 0 0.2 0.2 {}
B 5 -102.5 287.5 -97.5 292.5 {name=rstb dir=in}
L 4 -100 290 -80 290 {}
T {rstb} -75 284 0 0 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=cms dir=inout}
L 4 80 50 100 50 {}
T {cms} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=cmg dir=inout}
L 4 80 70 100 70 {}
T {cmg} 75 64 0 1 0.2 0.2 {}
T {@symname} -30 335 0 0 0.25 0.25 {}
T {@name} -30 -30 0 0 0.25 0.25 {}
