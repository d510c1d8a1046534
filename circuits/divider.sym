v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 360 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=lop dir=in}
L 4 -80 0 -60 0 {}
T {lop} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=lon dir=in}
L 4 -80 20 -60 20 {}
T {lon} -55 14 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=p0 dir=out}
L 4 60 40 80 40 {}
T {p0} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=p90 dir=out}
L 4 60 60 80 60 {}
T {p90} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=p180 dir=out}
L 4 60 80 80 80 {}
T {p180} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=p270 dir=out}
L 4 60 100 80 100 {}
T {p270} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=e0 dir=out}
L 4 60 120 80 120 {}
T {e0} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=e90 dir=out}
L 4 60 140 80 140 {}
T {e90} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=e180 dir=out}
L 4 60 160 80 160 {}
T {e180} 55 154 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=e270 dir=out}
L 4 60 180 80 180 {}
T {e270} 55 174 0 1 0.2 0.2 {}
B 5 77.5 197.5 82.5 202.5 {name=nor0 dir=out}
L 4 60 200 80 200 {}
T {nor0} 55 194 0 1 0.2 0.2 {}
B 5 77.5 217.5 82.5 222.5 {name=nor90 dir=out}
L 4 60 220 80 220 {}
T {nor90} 55 214 0 1 0.2 0.2 {}
B 5 77.5 237.5 82.5 242.5 {name=nor180 dir=out}
L 4 60 240 80 240 {}
T {nor180} 55 234 0 1 0.2 0.2 {}
B 5 77.5 257.5 82.5 262.5 {name=nor270 dir=out}
L 4 60 260 80 260 {}
T {nor270} 55 254 0 1 0.2 0.2 {}
B 5 77.5 277.5 82.5 282.5 {name=lop_buffered dir=out}
L 4 60 280 80 280 {}
T {lop_buffered} 55 274 0 1 0.2 0.2 {}
B 5 77.5 297.5 82.5 302.5 {name=lon_buffered dir=out}
L 4 60 300 80 300 {}
T {lon_buffered} 55 294 0 1 0.2 0.2 {}
B 5 77.5 317.5 82.5 322.5 {name=vdd dir=inout}
L 4 60 320 80 320 {}
T {vdd} 55 314 0 1 0.2 0.2 {}
B 5 77.5 337.5 82.5 342.5 {name=vss dir=inout}
L 4 60 340 80 340 {}
T {vss} 55 334 0 1 0.2 0.2 {}
T {@symname} -40 370 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
