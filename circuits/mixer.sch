v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=rfmix}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=p0}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=p90}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=p180}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=p270}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=bip}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=bqp}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=bin}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=bqn}
C {iopin.sym} -300 -130 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M0
L=0.15
W=28
nf=8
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
C {lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=bip}
C {lab_pin.sym} 20 30 0 1 {name=l12 sig_type=std_logic lab=rfmix}
C {lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=p0}
C {lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {28 um, about 80 ohm at ss_hot with the channel at 0.5 V; noise figure no worse, lighter phase driver load} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 110 0 0 {name=M90
L=0.15
W=28
nf=8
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
C {lab_pin.sym} 20 80 0 1 {name=l15 sig_type=std_logic lab=bqp}
C {lab_pin.sym} 20 140 0 1 {name=l16 sig_type=std_logic lab=rfmix}
C {lab_pin.sym} -20 110 0 0 {name=l17 sig_type=std_logic lab=p90}
C {lab_pin.sym} 20 110 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=M180
L=0.15
W=28
nf=8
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
C {lab_pin.sym} 20 190 0 1 {name=l19 sig_type=std_logic lab=bin}
C {lab_pin.sym} 20 250 0 1 {name=l20 sig_type=std_logic lab=rfmix}
C {lab_pin.sym} -20 220 0 0 {name=l21 sig_type=std_logic lab=p180}
C {lab_pin.sym} 20 220 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 330 0 0 {name=M270
L=0.15
W=28
nf=8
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
C {lab_pin.sym} 20 300 0 1 {name=l23 sig_type=std_logic lab=bqn}
C {lab_pin.sym} 20 360 0 1 {name=l24 sig_type=std_logic lab=rfmix}
C {lab_pin.sym} -20 330 0 0 {name=l25 sig_type=std_logic lab=p270}
C {lab_pin.sym} 20 330 0 1 {name=l26 sig_type=std_logic lab=vss}
