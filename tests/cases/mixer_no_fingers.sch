v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -260 350 0 1 {name=p1 lab=rfmix}
C {ipin.sym} -80 0 0 0 {name=p2 lab=p0}
C {ipin.sym} -80 200 0 0 {name=p3 lab=p90}
C {ipin.sym} -80 400 0 0 {name=p4 lab=p180}
C {ipin.sym} -80 600 0 0 {name=p5 lab=p270}
C {iopin.sym} 140 -50 0 0 {name=p6 lab=bip}
C {iopin.sym} 140 150 0 0 {name=p7 lab=bqp}
C {iopin.sym} 140 350 0 0 {name=p8 lab=bin}
C {iopin.sym} 140 550 0 0 {name=p9 lab=bqn}
C {iopin.sym} -260 720 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M0
L=0.15
W=28
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M90
L=0.15
W=28
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M180
L=0.15
W=28
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M270
L=0.15
W=28
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 30 20 50 {}
N 20 50 -160 50 {}
N -80 0 -20 0 {}
N 20 -30 20 -50 {}
N 20 -50 140 -50 {}
N 20 230 20 250 {}
N 20 250 -160 250 {}
N -80 200 -20 200 {}
N 20 170 20 150 {}
N 20 150 140 150 {}
N 20 430 20 450 {}
N 20 450 -160 450 {}
N -80 400 -20 400 {}
N 20 370 20 350 {}
N 20 350 140 350 {}
N 20 630 20 650 {}
N 20 650 -160 650 {}
N -80 600 -20 600 {}
N 20 570 20 550 {}
N 20 550 140 550 {}
N -160 50 -160 250 {}
N -160 250 -160 350 {}
N -160 350 -160 450 {}
N -160 450 -160 650 {}
N -260 350 -160 350 {}
C {lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l4 sig_type=std_logic lab=vss}
T {28 um, about 80 ohm at ss_hot with the channel at 0.5 V; noise figure no worse, lighter phase driver load} 140 -20 0 0 0.2 0.2 {}
T {16 fingers of 1.75 um, two a unit: gate under 1 ps} 25 34 0 0 0.12 0.12 {}
T {16 fingers of 1.75 um, two a unit: gate under 1 ps} 25 234 0 0 0.12 0.12 {}
T {16 fingers of 1.75 um, two a unit: gate under 1 ps} 25 434 0 0 0.12 0.12 {}
T {16 fingers of 1.75 um, two a unit: gate under 1 ps} 25 634 0 0 0.12 0.12 {}
