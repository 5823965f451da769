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
L 4 -100 -20 100 -20 {}
L 4 -100 380 100 380 {}
L 4 -100 -20 -100 380 {}
L 4 100 -20 100 380 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=wp dir=in}
T {wp} -95 -6 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=wn dir=in}
T {wn} -95 14 0 0 0.2 0.2 {}
L 7 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=voutp dir=out}
T {voutp} 95 -6 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=voutn dir=out}
T {voutn} 95 14 0 1 0.2 0.2 {}
L 7 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=yp dir=out}
T {yp} 95 34 0 1 0.2 0.2 {}
L 7 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=yn dir=out}
T {yn} 95 54 0 1 0.2 0.2 {}
L 7 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=cms dir=inout}
T {cms} 95 94 0 1 0.2 0.2 {}
L 7 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=cmg dir=inout}
T {cmg} 95 114 0 1 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=vcm dir=in}
T {vcm} -95 34 0 0 0.2 0.2 {}
L 7 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=pa_e dir=in}
T {pa_e} -95 74 0 0 0.2 0.2 {}
L 7 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=pa_l dir=in}
T {pa_l} -95 94 0 0 0.2 0.2 {}
L 7 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=pb_e dir=in}
T {pb_e} -95 114 0 0 0.2 0.2 {}
L 7 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=pb_l dir=in}
T {pb_l} -95 134 0 0 0.2 0.2 {}
L 7 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=d2a_trk dir=in}
T {d2a_trk} -95 154 0 0 0.2 0.2 {}
L 7 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=d2a_dmp dir=in}
T {d2a_dmp} -95 174 0 0 0.2 0.2 {}
L 7 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=d2b_trk dir=in}
T {d2b_trk} -95 194 0 0 0.2 0.2 {}
L 7 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=d2b_dmp dir=in}
T {d2b_dmp} -95 214 0 0 0.2 0.2 {}
L 7 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=rec_rst dir=in}
T {rec_rst} -95 234 0 0 0.2 0.2 {}
L 7 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=trim0 dir=in}
T {trim0} -95 254 0 0 0.2 0.2 {}
L 7 -120 280 -100 280 {}
B 5 -122.5 277.5 -117.5 282.5 {name=trim1 dir=in}
T {trim1} -95 274 0 0 0.2 0.2 {}
L 7 -120 300 -100 300 {}
B 5 -122.5 297.5 -117.5 302.5 {name=trim2 dir=in}
T {trim2} -95 294 0 0 0.2 0.2 {}
L 7 100 160 120 160 {}
B 5 117.5 157.5 122.5 162.5 {name=vbp dir=in}
T {vbp} 95 154 0 1 0.2 0.2 {}
L 7 100 180 120 180 {}
B 5 117.5 177.5 122.5 182.5 {name=vbcp dir=in}
T {vbcp} 95 174 0 1 0.2 0.2 {}
L 7 100 200 120 200 {}
B 5 117.5 197.5 122.5 202.5 {name=vbcn dir=in}
T {vbcn} 95 194 0 1 0.2 0.2 {}
L 7 100 220 120 220 {}
B 5 117.5 217.5 122.5 222.5 {name=vbn dir=in}
T {vbn} 95 214 0 1 0.2 0.2 {}
L 7 100 240 120 240 {}
B 5 117.5 237.5 122.5 242.5 {name=vbs dir=in}
T {vbs} 95 234 0 1 0.2 0.2 {}
L 7 100 260 120 260 {}
B 5 117.5 257.5 122.5 262.5 {name=vdda dir=inout}
T {vdda} 95 254 0 1 0.2 0.2 {}
L 7 100 280 120 280 {}
B 5 117.5 277.5 122.5 282.5 {name=vssa dir=inout}
T {vssa} 95 274 0 1 0.2 0.2 {}
L 7 100 300 120 300 {}
B 5 117.5 297.5 122.5 302.5 {name=vddd dir=inout}
T {vddd} 95 294 0 1 0.2 0.2 {}
L 7 100 320 120 320 {}
B 5 117.5 317.5 122.5 322.5 {name=vssd dir=inout}
T {vssd} 95 314 0 1 0.2 0.2 {}
T {@symname} -90 -45 0 0 0.25 0.25 {}
T {@name} 90 -45 0 1 0.25 0.25 {}
