v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -220 -190 0 0 {name=p1 lab=inp}
C {ipin.sym} 220 -190 0 1 {name=p2 lab=inn}
C {opin.sym} -740 -40 0 1 {name=p3 lab=outp}
C {opin.sym} 740 -40 0 0 {name=p4 lab=outn}
C {ipin.sym} 1900 -180 0 0 {name=p5 lab=vcm}
C {ipin.sym} -40 -320 0 0 {name=p6 lab=vbp}
C {iopin.sym} -860 -400 0 1 {name=p7 lab=vdd}
C {iopin.sym} -860 400 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -140 -190 0 0 {name=M1
W=60
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -190 0 1 {name=M2
W=60
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -320 0 0 {name=M3
W=20
L=1
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 60 0 1 {name=M4
W=12
L=4
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M5
W=12
L=4
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -520 -20 0 1 {name=M6
W=40
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -20 0 0 {name=M7
W=40
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -520 -260 0 1 {name=M8
W=20
L=1
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -260 0 0 {name=M9
W=20
L=1
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {vsource.sym} -660 -120 0 0 {name=Vprobe_p value=0 savecurrent=false}
C {vsource.sym} 660 -120 0 0 {name=Vprobe_n value=0 savecurrent=false}
C {sky130_fd_pr/res_high_po.sym} -300 140 0 0 {name=R1
W=1
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 140 0 1 {name=R2
W=1
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 280 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 280 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -560 640 0 0 {name=R3
W=1
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -60 640 0 0 {name=R4
W=1
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 640 2 1 {name=C3 model=cap_mim_m3_1 W=67 L=67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 640 2 1 {name=C4 model=cap_mim_m3_1 W=67 L=67 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 640 0 0 {name=C5 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 640 2 1 {name=C6 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 980 -240 0 0 {name=R5
W=0.5
L=70
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1380 -240 0 0 {name=R6
W=0.5
L=70
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -240 2 1 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1580 -240 2 1 {name=C8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 -180 0 0 {name=M10
W=8
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -180 0 0 {name=M11
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -180 0 0 {name=M12
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -320 0 0 {name=M13
W=20
L=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 100 0 0 {name=M14
W=12
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 0 -320 0 -350 {}
N 0 -350 0 -400 {}
N 0 -290 0 -260 {}
N -120 -260 -40 -260 {}
N -40 -260 0 -260 {}
N 0 -260 120 -260 {}
N -120 -190 -120 -220 {}
N -120 -220 -120 -260 {}
N -160 -190 -220 -190 {}
N -120 60 -120 90 {}
N -120 90 -120 400 {}
N -120 -160 -120 -80 {}
N -120 -80 -120 -20 {}
N -120 -20 -120 30 {}
N -540 -20 -540 10 {}
N -540 10 -540 400 {}
N -500 -20 -300 -20 {}
N -300 -20 -120 -20 {}
N -540 -260 -540 -290 {}
N -540 -290 -540 -400 {}
N -540 -230 -540 -150 {}
N -540 -150 -540 -60 {}
N -540 -60 -540 -50 {}
N -540 -150 -660 -150 {}
N -660 -90 -660 -40 {}
N -660 -40 -740 -40 {}
N -300 110 -300 -20 {}
N -300 170 -300 210 {}
N -300 210 -300 250 {}
N -300 310 -300 340 {}
N 120 -190 120 -220 {}
N 120 -220 120 -260 {}
N 160 -190 220 -190 {}
N 120 60 120 90 {}
N 120 90 120 400 {}
N 120 -160 120 -80 {}
N 120 -80 120 -20 {}
N 120 -20 120 30 {}
N 540 -20 540 10 {}
N 540 10 540 400 {}
N 500 -20 300 -20 {}
N 300 -20 120 -20 {}
N 540 -260 540 -290 {}
N 540 -290 540 -400 {}
N 540 -230 540 -150 {}
N 540 -150 540 -60 {}
N 540 -60 540 -50 {}
N 540 -150 660 -150 {}
N 660 -90 660 -40 {}
N 660 -40 740 -40 {}
N 300 110 300 -20 {}
N 300 170 300 210 {}
N 300 210 300 250 {}
N 300 310 300 340 {}
N -80 60 0 60 {}
N 0 60 80 60 {}
N 980 -270 980 -300 {}
N 980 -300 1180 -300 {}
N 1180 -300 1180 -270 {}
N 980 -210 980 -180 {}
N 1180 -210 1180 -180 {}
N 1380 -270 1380 -300 {}
N 1380 -300 1580 -300 {}
N 1580 -300 1580 -270 {}
N 1380 -210 1380 -180 {}
N 1580 -210 1580 -180 {}
N 1740 -180 1740 -210 {}
N 1940 -180 1940 -210 {}
N 2140 -180 2140 -210 {}
N 1940 -320 1940 -350 {}
N 1740 100 1740 130 {}
N 980 -180 1180 -180 {}
N 1180 -180 1380 -180 {}
N 1380 -180 1580 -180 {}
N 1580 -180 1660 -180 {}
N 1660 -180 1700 -180 {}
N 1940 -350 1940 -400 {}
N 1940 -290 1940 -260 {}
N 1940 -210 1940 -260 {}
N 1740 -210 1740 -260 {}
N 1740 -260 1840 -260 {}
N 1840 -260 1940 -260 {}
N 1940 -260 2140 -260 {}
N 2140 -260 2140 -210 {}
N 1740 -150 1740 -40 {}
N 1740 -40 1740 40 {}
N 1740 40 1740 70 {}
N 1700 100 1700 40 {}
N 1700 40 1740 40 {}
N 1740 130 1740 400 {}
N 1940 -150 1940 -80 {}
N 2140 -150 2140 -80 {}
N -560 610 -560 580 {}
N -560 580 -360 580 {}
N -360 580 -360 610 {}
N -560 670 -560 700 {}
N -560 700 -360 700 {}
N -360 700 -360 670 {}
N -60 610 -60 580 {}
N -60 580 140 580 {}
N 140 580 140 610 {}
N -60 670 -60 700 {}
N -60 700 140 700 {}
N 140 700 140 670 {}
N 440 610 440 580 {}
N 440 580 640 580 {}
N 640 580 640 610 {}
N 440 670 440 700 {}
N 440 700 640 700 {}
N 640 700 640 670 {}
N -860 -400 -540 -400 {}
N -540 -400 0 -400 {}
N 0 -400 540 -400 {}
N 540 -400 1940 -400 {}
N -860 400 -540 400 {}
N -540 400 -120 400 {}
N -120 400 120 400 {}
N 120 400 540 400 {}
N 540 400 1740 400 {}
C {lab_wire.sym} -40 -260 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_wire.sym} -120 -80 1 0 {name=l2 sig_type=std_logic lab=first_p}
C {lab_pin.sym} -500 -260 0 1 {name=l3 sig_type=std_logic lab=vbp}
C {lab_wire.sym} -540 -60 1 0 {name=l4 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} -320 140 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 210 0 0 {name=l6 sig_type=std_logic lab=comp_p}
C {lab_pin.sym} -300 340 0 0 {name=l7 sig_type=std_logic lab=outp}
C {lab_wire.sym} 120 -80 1 0 {name=l8 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 500 -260 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 540 -60 1 0 {name=l10 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 320 140 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 210 0 1 {name=l12 sig_type=std_logic lab=comp_n}
C {lab_pin.sym} 300 340 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_wire.sym} 0 60 0 0 {name=l14 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 960 -240 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -300 0 0 {name=l16 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1360 -240 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -300 0 0 {name=l18 sig_type=std_logic lab=outn}
C {lab_wire.sym} 1660 -180 0 0 {name=l19 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2100 -180 0 0 {name=l20 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1900 -320 0 0 {name=l21 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 1840 -260 0 0 {name=l22 sig_type=std_logic lab=cm_tail}
C {lab_wire.sym} 1740 -40 1 0 {name=l23 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 1940 -80 0 1 {name=l24 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 2140 -80 0 1 {name=l25 sig_type=std_logic lab=first_n}
C {lab_pin.sym} -580 640 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -560 580 0 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} -560 700 0 0 {name=l28 sig_type=std_logic lab=inn}
C {lab_pin.sym} -80 640 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 580 0 0 {name=l30 sig_type=std_logic lab=outn}
C {lab_pin.sym} -60 700 0 0 {name=l31 sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 580 0 0 {name=l32 sig_type=std_logic lab=inp}
C {lab_pin.sym} 440 700 0 0 {name=l33 sig_type=std_logic lab=inn}
T {input pair, lvt in weak inversion for headroom, bulk at tail} -135 -150 0 1 0.2 0.2 {}
T {tail, 10 vbp units, 200 uA} 110 -340 0 0 0.2 0.2 {}
T {first-stage loads, 3 cmfb diode units} -110 110 0 0 0.2 0.2 {}
T {second stage, wide to keep the first-stage level low} -650 10 0 1 0.2 0.2 {}
T {second-stage sources, 6 units, 120 uA, for out-of-band iip3 within the power row} -650 -280 0 1 0.2 0.2 {}
T {loop-gain probe, a plain wire in normal operation} -680 -135 0 1 0.2 0.2 {}
T {nulling resistor} -365 160 0 1 0.2 0.2 {}
T {miller, about 1.8 pF} -290 330 0 0 0.2 0.2 {}
T {rf, about 5.2 kohm} -600 730 0 0 0.2 0.2 {}
T {cf, feedback pole 4 MHz at tt and 3 MHz at ss_hot, bottom plate on the output} -600 750 0 0 0.2 0.2 {}
T {20 pF across the inputs, two crossed halves} 400 730 0 0 0.2 0.2 {}
T {output cm sense, about 45 kohm} 940 -360 0 0 0.2 0.2 {}
T {sense bypass} 1140 -340 0 0 0.2 0.2 {}
T {cmfb pair, sense side to the load diode} 1730 -130 0 1 0.2 0.2 {}
T {cmfb reference side into the first-stage outputs. When the outputs latch high and the input pair is off, this current alone lifts the first-stage outputs and restarts the second stage.} 1800 -40 0 0 0.2 0.2 {}
T {cmfb tail, 4 units} 2030 -340 0 0 0.2 0.2 {}
T {cmfb diode} 1850 90 0 0 0.2 0.2 {}
