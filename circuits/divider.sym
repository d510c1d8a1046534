v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 160 {}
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
B 5 77.5 117.5 82.5 122.5 {name=vdd dir=inout}
L 4 60 120 80 120 {}
T {vdd} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=vss dir=inout}
L 4 60 140 80 140 {}
T {vss} 55 134 0 1 0.2 0.2 {}
T {@symname} -40 170 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
