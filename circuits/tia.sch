v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 20 0 0 {name=p2 lab=inn}
C {opin.sym} -200 40 0 0 {name=p3 lab=outp}
C {opin.sym} -200 60 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 80 0 0 {name=p5 lab=vcm}
C {ipin.sym} -200 100 0 0 {name=p6 lab=vbp}
C {iopin.sym} -200 120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 140 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1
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
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=first_p}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=tail}
T {input pair, lvt in weak inversion for headroom, bulk at tail} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2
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
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3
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
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {tail, 10 vbp units, 200 uA} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4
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
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {first-stage loads, 3 cmfb diode units} 940 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5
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
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6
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
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 1480 0 0 1 {name=l22 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {second stage, wide to keep the first-stage level low} 1540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M7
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
C {lab_pin.sym} 20 220 0 0 {name=l25 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} -20 250 0 1 {name=l26 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 20 280 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 250 0 0 {name=M8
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
C {lab_pin.sym} 320 280 0 0 {name=l29 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 280 250 0 1 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 220 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 250 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {second-stage sources, 6 units, 125 uA, for out-of-band iip3 within the power row} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=M9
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
C {lab_pin.sym} 620 280 0 0 {name=l33 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 580 250 0 1 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 220 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 250 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {vsource.sym} 900 250 0 0 {name=Vprobe_p value=0 savecurrent=false}
C {lab_pin.sym} 900 220 0 0 {name=l37 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 900 280 0 0 {name=l38 sig_type=std_logic lab=outp}
T {loop-gain probe, a plain wire in normal operation} 940 180 0 0 0.2 0.2 {}
C {vsource.sym} 1200 250 0 0 {name=Vprobe_n value=0 savecurrent=false}
C {lab_pin.sym} 1200 220 0 0 {name=l39 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1200 280 0 0 {name=l40 sig_type=std_logic lab=outn}
C {sky130_fd_pr/res_high_po.sym} 1500 250 0 0 {name=R1
W=1
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 220 0 0 {name=l41 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 1500 280 0 0 {name=l42 sig_type=std_logic lab=comp_p}
C {lab_pin.sym} 1480 250 0 1 {name=l43 sig_type=std_logic lab=vss}
T {nulling resistor} 1540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R2
W=1
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 470 0 0 {name=l44 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 0 530 0 0 {name=l45 sig_type=std_logic lab=comp_n}
C {lab_pin.sym} -20 500 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 0 {name=l47 sig_type=std_logic lab=comp_p}
C {lab_pin.sym} 300 530 0 0 {name=l48 sig_type=std_logic lab=outp}
T {miller, about 1.8 pF} 340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 500 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 0 {name=l49 sig_type=std_logic lab=comp_n}
C {lab_pin.sym} 600 530 0 0 {name=l50 sig_type=std_logic lab=outn}
C {sky130_fd_pr/res_high_po.sym} 900 500 0 0 {name=R3
W=1
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 470 0 0 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 530 0 0 {name=l52 sig_type=std_logic lab=inn}
C {lab_pin.sym} 880 500 0 1 {name=l53 sig_type=std_logic lab=vss}
T {rf, about 5.2 kohm} 940 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=R4
W=1
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 470 0 0 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 530 0 0 {name=l55 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1180 500 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=C3 model=cap_mim_m3_1 W=67 L=67 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=l57 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1500 530 0 0 {name=l58 sig_type=std_logic lab=outp}
T {cf, feedback pole 4 MHz at tt and 3 MHz at ss_hot, bottom plate on the output} 1540 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 750 0 0 {name=C4 model=cap_mim_m3_1 W=67 L=67 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l59 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 780 0 0 {name=l60 sig_type=std_logic lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 750 0 0 {name=C5 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l61 sig_type=std_logic lab=inp}
C {lab_pin.sym} 300 780 0 0 {name=l62 sig_type=std_logic lab=inn}
T {20 pF across the inputs, two crossed halves} 340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 750 0 0 {name=C6 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 720 0 0 {name=l63 sig_type=std_logic lab=inn}
C {lab_pin.sym} 600 780 0 0 {name=l64 sig_type=std_logic lab=inp}
C {sky130_fd_pr/res_high_po.sym} 900 750 0 0 {name=R5
W=0.5
L=70
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 720 0 0 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 780 0 0 {name=l66 sig_type=std_logic lab=sense}
C {lab_pin.sym} 880 750 0 1 {name=l67 sig_type=std_logic lab=vss}
T {output cm sense, about 45 kohm} 940 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 750 0 0 {name=R6
W=0.5
L=70
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 720 0 0 {name=l68 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 780 0 0 {name=l69 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1180 750 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 750 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 720 0 0 {name=l71 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1500 780 0 0 {name=l72 sig_type=std_logic lab=outp}
T {sense bypass} 1540 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l73 sig_type=std_logic lab=sense}
C {lab_pin.sym} 0 1030 0 0 {name=l74 sig_type=std_logic lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1000 0 0 {name=M10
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
C {lab_pin.sym} 320 1030 0 0 {name=l75 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 280 1000 0 1 {name=l76 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 970 0 0 {name=l77 sig_type=std_logic lab=cm_tail}
C {lab_pin.sym} 320 1000 0 0 {name=l78 sig_type=std_logic lab=cm_tail}
T {cmfb pair, sense side to the load diode} 340 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1000 0 0 {name=M11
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
C {lab_pin.sym} 620 1030 0 0 {name=l79 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 580 1000 0 1 {name=l80 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 970 0 0 {name=l81 sig_type=std_logic lab=cm_tail}
C {lab_pin.sym} 620 1000 0 0 {name=l82 sig_type=std_logic lab=cm_tail}
T {cmfb reference side into the first-stage outputs. When the outputs latch high and the input pair is off, this current alone lifts the first-stage outputs and restarts the second stage.} 640 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1000 0 0 {name=M12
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
C {lab_pin.sym} 920 1030 0 0 {name=l83 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 880 1000 0 1 {name=l84 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 970 0 0 {name=l85 sig_type=std_logic lab=cm_tail}
C {lab_pin.sym} 920 1000 0 0 {name=l86 sig_type=std_logic lab=cm_tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=M13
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
C {lab_pin.sym} 1220 1030 0 0 {name=l87 sig_type=std_logic lab=cm_tail}
C {lab_pin.sym} 1180 1000 0 1 {name=l88 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 970 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {cmfb tail, 4 units} 1240 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=M14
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
C {lab_pin.sym} 1520 970 0 0 {name=l91 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 1480 1000 0 1 {name=l92 sig_type=std_logic lab=cm_gate}
C {lab_pin.sym} 1520 1030 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l94 sig_type=std_logic lab=vss}
T {cmfb diode} 1540 930 0 0 0.2 0.2 {}
