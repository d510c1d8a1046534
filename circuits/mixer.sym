v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 200 {}
B 5 77.5 -2.5 82.5 2.5 {name=rfmix dir=inout}
L 4 60 0 80 0 {}
T {rfmix} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=p0 dir=in}
L 4 -80 20 -60 20 {}
T {p0} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=p90 dir=in}
L 4 -80 40 -60 40 {}
T {p90} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=p180 dir=in}
L 4 -80 60 -60 60 {}
T {p180} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=p270 dir=in}
L 4 -80 80 -60 80 {}
T {p270} -55 74 0 0 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=bip dir=inout}
L 4 60 100 80 100 {}
T {bip} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=bqp dir=inout}
L 4 60 120 80 120 {}
T {bqp} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=bin dir=inout}
L 4 60 140 80 140 {}
T {bin} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=bqn dir=inout}
L 4 60 160 80 160 {}
T {bqn} 55 154 0 1 0.2 0.2 {}
B 5 77.5 177.5 82.5 182.5 {name=vss dir=inout}
L 4 60 180 80 180 {}
T {vss} 55 174 0 1 0.2 0.2 {}
T {@symname} -40 210 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
