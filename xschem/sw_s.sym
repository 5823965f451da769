v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=c dir=inout}
T {c} -55 -6 0 0 0.2 0.2 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=x dir=inout}
T {x} 55 -6 0 1 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=en dir=in}
T {en} -55 14 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=enb dir=in}
T {enb} -55 34 0 0 0.2 0.2 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=vdda dir=inout}
T {vdda} 55 14 0 1 0.2 0.2 {}
L 7 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=vssa dir=inout}
T {vssa} 55 34 0 1 0.2 0.2 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} 50 -40 0 1 0.25 0.25 {}
