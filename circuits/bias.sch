v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -200 0 0 0 {name=p1 lab=vbn}
C {opin.sym} -200 20 0 0 {name=p2 lab=vbp}
C {opin.sym} -200 40 0 0 {name=p3 lab=vcm}
C {iopin.sym} -200 60 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=20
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {beta multiplier unit} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
W=20
L=4
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=degenerate}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {K = 4} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1
W=1
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=degenerate}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l11 sig_type=std_logic lab=vss}
T {sets about 20 uA at tt} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M3
W=40
L=4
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
C {lab_pin.sym} 920 30 0 0 {name=l12 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 880 0 0 1 {name=l13 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 920 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {long pmos mirror for supply rejection} 940 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M4
W=40
L=4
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
C {lab_pin.sym} 1220 30 0 0 {name=l16 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1180 0 0 1 {name=l17 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M5
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l20 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1480 0 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {start-up pull-up, under 1 uA} 1540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M6
W=1
L=1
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
C {lab_pin.sym} 20 220 0 0 {name=l24 sig_type=std_logic lab=kick}
C {lab_pin.sym} -20 250 0 1 {name=l25 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 280 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l27 sig_type=std_logic lab=vss}
T {holds kick low once current flows} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M7
W=1
L=1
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
C {lab_pin.sym} 320 220 0 0 {name=l28 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 280 250 0 1 {name=l29 sig_type=std_logic lab=kick}
C {lab_pin.sym} 320 280 0 0 {name=l30 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 320 250 0 0 {name=l31 sig_type=std_logic lab=vss}
T {start-up injection, off in operation} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 250 0 0 {name=M8
W=40
L=4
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
C {lab_pin.sym} 620 280 0 0 {name=l32 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 580 250 0 1 {name=l33 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 620 220 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 250 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {one reference copy} 640 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=M9
W=160
L=1
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l36 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 880 250 0 1 {name=l37 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 280 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 250 0 0 {name=l39 sig_type=std_logic lab=vss}
T {vcm diode, about 0.55 V at tt} 940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 250 0 0 {name=M10
W=40
L=4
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
C {lab_pin.sym} 1220 280 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 250 0 1 {name=l41 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1220 220 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 250 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {two reference copies, 40 uA} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=M11
W=4
L=0.15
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
C {lab_pin.sym} 1520 220 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1480 250 0 1 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 280 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 250 0 0 {name=l47 sig_type=std_logic lab=vss}
T {lnta bias diode: W = 4 um, L = 0.15 um, 40 uA. The lnta current density follows this size and current.} 1540 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M12
W=20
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
C {lab_pin.sym} 20 470 0 0 {name=l48 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 500 0 1 {name=l49 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 20 530 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l51 sig_type=std_logic lab=vss}
T {one reference copy} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 500 0 0 {name=M13
W=20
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
C {lab_pin.sym} 320 530 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 500 0 1 {name=l53 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 470 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 500 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {vbp diode, the unit of every tia source} 340 430 0 0 0.2 0.2 {}
