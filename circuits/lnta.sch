v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -20 0 0 0 {name=p1 lab=rfg}
C {iopin.sym} 500 200 0 0 {name=p2 lab=rfsn}
C {iopin.sym} 500 -200 0 0 {name=p3 lab=rfsp}
C {opin.sym} 880 90 0 0 {name=p4 lab=rfmix}
C {ipin.sym} -20 260 0 0 {name=p5 lab=vbn}
C {iopin.sym} -20 360 0 1 {name=p6 lab=vdd}
C {iopin.sym} -20 400 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 -130 0 0 {name=Mpmos
L=0.15
W=400
nf=100
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 130 0 0 {name=Mnmos
L=0.15
W=80
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -60 0 0 {name=Cpmos_gate model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 60 2 1 {name=Cnmos_gate model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 320 -70 2 1 {name=Rpmos_feedback
W=0.35
L=43
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 320 190 2 1 {name=Rnmos_bias
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 30 0 0 {name=Coutput model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
N 500 -100 500 0 {}
N 500 0 500 100 {}
N 500 -160 500 -200 {}
N 500 160 500 200 {}
N -20 0 100 0 {}
N 100 -30 100 0 {}
N 100 0 100 30 {}
N 100 -90 100 -130 {}
N 100 -130 320 -130 {}
N 320 -130 420 -130 {}
N 420 -130 460 -130 {}
N 100 90 100 130 {}
N 100 130 320 130 {}
N 320 130 420 130 {}
N 420 130 460 130 {}
N 320 -100 320 -130 {}
N 320 -40 320 0 {}
N 320 0 500 0 {}
N 320 160 320 130 {}
N 320 220 320 260 {}
N 320 260 -20 260 {}
N 500 0 700 0 {}
N 700 0 780 0 {}
N 780 60 780 90 {}
N 780 90 880 90 {}
C {lab_pin.sym} 500 -130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 130 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -70 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 190 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 700 0 0 0 {name=l5 sig_type=std_logic lab=drain}
C {lab_wire.sym} 420 -130 0 0 {name=l6 sig_type=std_logic lab=pmos_gate}
C {lab_wire.sym} 420 130 0 0 {name=l7 sig_type=std_logic lab=nmos_gate}
T {carries the nmos current at 2.4 uA/um, gm close to the nmos} 620 -150 0 0 0.2 0.2 {}
T {100 fingers of 4 um, gates contacted at both ends: 1.1 ohm} 620 -170 0 0 0.2 0.2 {}
T {4 um fingers, 20 times the 4 um bias diode} 620 110 0 0 0.2 0.2 {}
T {gates contacted at both finger ends: 5.4 ohm} 620 150 0 0 0.2 0.2 {}
T {drain-induced barrier lowering gives 11.7 uA/um, 0.94 mA at tt} 620 130 0 0 0.2 0.2 {}
T {2 pF each, five times the pmos gate capacitance} -40 170 0 0 0.2 0.2 {}
T {44 kohm from the drains, so vsg equals vsd at dc} 120 -190 0 0 0.2 0.2 {}
T {22 kohm, its noise well below the channel noise} 60 280 0 0 0.2 0.2 {}
T {2 pF blocks the nmos to pmos current imbalance from the tia} 900 0 0 0 0.2 0.2 {}
T {bottom plate on the low-impedance mixer side} 900 20 0 0 0.2 0.2 {}
