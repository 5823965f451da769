v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 110 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdda dir=inout}
L 4 -100 10 -80 10 {}
T {vdda} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vssa dir=inout}
L 4 -100 50 -80 50 {}
T {vssa} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ibias dir=in}
L 4 -100 30 -80 30 {}
T {ibias} -75 24 0 0 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vbp dir=out}
L 4 80 10 100 10 {}
T {vbp} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vbcp dir=out}
L 4 80 30 100 30 {}
T {vbcp} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vbcn dir=out}
L 4 80 50 100 50 {}
T {vbcn} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=vbn dir=out}
L 4 80 70 100 70 {}
T {vbn} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=vbs dir=out}
L 4 80 90 100 90 {}
T {vbs} 75 84 0 1 0.2 0.2 {}
T {@symname} -30 115 0 0 0.25 0.25 {}
T {@name} -30 -30 0 0 0.25 0.25 {}
