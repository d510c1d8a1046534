v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=rfg}
C {iopin.sym} -700 -370 0 0 {name=p2 lab=rfsn}
C {iopin.sym} -700 -340 0 0 {name=p3 lab=rfsp}
C {opin.sym} -700 -310 0 0 {name=p4 lab=rfmix}
C {ipin.sym} -700 -280 0 0 {name=p5 lab=vbn}
C {iopin.sym} -700 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -220 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mpmos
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
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=rfsp}
C {lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=drain}
C {lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {carries the nmos current at 2.4 uA/um, gm close to the nmos} 90 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mnmos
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
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=drain}
C {lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=rfsn}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {4 um fingers, 20 times the 4 um bias diode} 90 -10 0 0 0.2 0.2 {}
T {drain-induced barrier lowering gives 11.7 uA/um, 0.94 mA at tt} 90 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 -200 0 0 {name=Cpmos_gate model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_pin.sym} -250 -230 0 1 {name=l9 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} -250 -170 0 0 {name=l10 sig_type=std_logic lab=rfg}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 0 0 0 {name=Cnmos_gate model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_pin.sym} -250 -30 0 1 {name=l11 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} -250 30 0 0 {name=l12 sig_type=std_logic lab=rfg}
T {2 pF each, five times the pmos gate capacitance} -420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -200 0 0 {name=Rpmos_feedback
W=0.35
L=43
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -500 -230 0 0 {name=l13 sig_type=std_logic lab=drain}
C {lab_pin.sym} -500 -170 0 0 {name=l14 sig_type=std_logic lab=pmos_gate}
C {lab_pin.sym} -520 -200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {44 kohm from the drains, so vsg equals vsd at dc} -660 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 0 0 0 {name=Rnmos_bias
W=0.35
L=21
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -500 -30 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -500 30 0 0 {name=l17 sig_type=std_logic lab=nmos_gate}
C {lab_pin.sym} -520 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {22 kohm, its noise well below the channel noise} -660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=Coutput model=cap_mim_m3_1 W=22 L=22 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l19 sig_type=std_logic lab=drain}
C {lab_pin.sym} 300 -70 0 0 {name=l20 sig_type=std_logic lab=rfmix}
T {2 pF blocks the nmos to pmos current imbalance from the tia} 320 -60 0 0 0.2 0.2 {}
T {bottom plate on the low-impedance mixer side} 320 -35 0 0 0.2 0.2 {}
