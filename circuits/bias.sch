v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 1420 -40 0 0 {name=p1 lab=vbn}
C {opin.sym} 1160 -40 0 0 {name=p2 lab=vbp}
C {opin.sym} 900 -40 0 0 {name=p3 lab=vcm}
C {iopin.sym} 0 -260 0 1 {name=p4 lab=vdd}
C {iopin.sym} 0 260 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 1 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M2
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
C {sky130_fd_pr/res_high_po.sym} 620 200 0 0 {name=R1
W=1
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -180 0 1 {name=M3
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -180 0 0 {name=M4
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
C {sky130_fd_pr/pfet_01v8.sym} 100 -180 0 1 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 1 {name=M6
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -30 0 0 {name=M7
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -180 0 0 {name=M8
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
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M9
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -180 0 0 {name=M10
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 100 0 0 {name=M11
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
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=M12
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -180 0 0 {name=M13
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
N 80 -180 80 -210 {}
N 80 100 80 130 {}
N 80 -210 80 -260 {}
N 80 130 80 260 {}
N 80 -150 80 -30 {}
N 80 -30 80 70 {}
N 80 -30 150 -30 {}
N 150 -30 180 -30 {}
N 120 100 120 40 {}
N 120 40 380 40 {}
N 220 0 380 0 {}
N 220 -60 220 -100 {}
N 380 -180 380 -210 {}
N 620 -180 620 -210 {}
N 380 100 380 130 {}
N 380 -210 380 -260 {}
N 620 -210 620 -260 {}
N 380 130 380 260 {}
N 420 -180 500 -180 {}
N 500 -180 580 -180 {}
N 380 -150 380 -60 {}
N 380 -60 380 0 {}
N 380 0 380 40 {}
N 380 40 380 70 {}
N 620 -150 620 -120 {}
N 620 -120 620 -60 {}
N 620 -60 620 70 {}
N 620 -120 500 -120 {}
N 500 -120 500 -180 {}
N 380 40 500 40 {}
N 500 40 500 100 {}
N 420 100 500 100 {}
N 500 100 580 100 {}
N 620 130 620 150 {}
N 620 150 620 170 {}
N 620 230 620 260 {}
N 600 200 600 260 {}
N 820 -180 820 -210 {}
N 820 100 820 130 {}
N 820 -210 820 -260 {}
N 820 130 820 260 {}
N 820 -150 820 -40 {}
N 820 -40 820 40 {}
N 820 40 820 70 {}
N 780 100 780 40 {}
N 780 40 820 40 {}
N 820 -40 900 -40 {}
N 1340 -180 1340 -210 {}
N 1340 100 1340 130 {}
N 1340 -210 1340 -260 {}
N 1340 130 1340 260 {}
N 1340 -150 1340 -40 {}
N 1340 -40 1340 40 {}
N 1340 40 1340 70 {}
N 1300 100 1300 40 {}
N 1300 40 1340 40 {}
N 1340 -40 1420 -40 {}
N 1080 100 1080 130 {}
N 1080 -180 1080 -210 {}
N 1080 -210 1080 -260 {}
N 1080 130 1080 260 {}
N 1080 -150 1080 -120 {}
N 1080 -120 1080 -40 {}
N 1080 -40 1080 70 {}
N 1040 -180 1040 -120 {}
N 1040 -120 1080 -120 {}
N 1080 -40 1160 -40 {}
N 0 -260 80 -260 {}
N 80 -260 380 -260 {}
N 380 -260 620 -260 {}
N 620 -260 820 -260 {}
N 820 -260 1080 -260 {}
N 1080 -260 1340 -260 {}
N 0 260 80 260 {}
N 80 260 380 260 {}
N 380 260 600 260 {}
N 600 260 620 260 {}
N 620 260 820 260 {}
N 820 260 1080 260 {}
N 1080 260 1340 260 {}
C {lab_pin.sym} 120 -180 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} 150 -30 0 0 {name=l2 sig_type=std_logic lab=kick}
C {lab_pin.sym} 220 -30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l4 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 620 100 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 380 -60 1 0 {name=l6 sig_type=std_logic lab=gate_n}
C {lab_wire.sym} 620 -60 1 0 {name=l7 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 620 150 0 0 {name=l8 sig_type=std_logic lab=degenerate}
C {lab_pin.sym} 780 -180 0 0 {name=l9 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1300 -180 0 0 {name=l10 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1040 100 0 0 {name=l11 sig_type=std_logic lab=gate_n}
T {beta multiplier unit} 250 160 0 0 0.2 0.2 {}
T {K = 4} 700 70 0 0 0.2 0.2 {}
T {sets about 20 uA at tt} 700 230 0 0 0.2 0.2 {}
T {long pmos mirror for supply rejection} 390 -250 0 0 0.2 0.2 {}
T {start-up pull-up, under 1 uA} -110 -250 0 0 0.2 0.2 {}
T {holds kick low once current flows} -100 160 0 0 0.2 0.2 {}
T {start-up injection, off in operation} 110 12 0 0 0.2 0.2 {}
T {one reference copy} 830 -250 0 0 0.2 0.2 {}
T {vcm diode, about 0.55 V at tt} 830 150 0 0 0.2 0.2 {}
T {two reference copies, 40 uA} 1350 -250 0 0 0.2 0.2 {}
T {lnta bias diode: W = 4 um, L = 0.15 um, 40 uA. The lnta current density follows this size and current.} 1350 150 0 0 0.2 0.2 {}
T {one reference copy} 1090 150 0 0 0.2 0.2 {}
T {vbp diode, the unit of every tia source} 1090 -250 0 0 0.2 0.2 {}
