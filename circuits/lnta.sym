v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 140 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=rfg dir=in}
L 4 -80 0 -60 0 {}
T {rfg} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=rfsn dir=inout}
L 4 60 20 80 20 {}
T {rfsn} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=rfsp dir=inout}
L 4 60 40 80 40 {}
T {rfsp} 55 34 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=rfmix dir=out}
L 4 60 0 80 0 {}
T {rfmix} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vbn dir=in}
L 4 -80 40 -60 40 {}
T {vbn} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vdd dir=inout}
L 4 -80 100 -60 100 {}
T {vdd} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}
L 4 -80 120 -60 120 {}
T {vss} -55 114 0 0 0.2 0.2 {}
T {@symname} -40 150 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
