v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=lop}
C {ipin.sym} -300 -570 0 0 {name=p2 lab=lon}
C {opin.sym} -300 -540 0 0 {name=p3 lab=p0}
C {opin.sym} -300 -510 0 0 {name=p4 lab=p90}
C {opin.sym} -300 -480 0 0 {name=p5 lab=p180}
C {opin.sym} -300 -450 0 0 {name=p6 lab=p270}
C {opin.sym} -300 -420 0 0 {name=p9 lab=e0}
C {opin.sym} -300 -390 0 0 {name=p10 lab=e90}
C {opin.sym} -300 -360 0 0 {name=p11 lab=e180}
C {opin.sym} -300 -330 0 0 {name=p12 lab=e270}
C {opin.sym} -300 -300 0 0 {name=p13 lab=nor0}
C {opin.sym} -300 -270 0 0 {name=p14 lab=nor90}
C {opin.sym} -300 -240 0 0 {name=p15 lab=nor180}
C {opin.sym} -300 -210 0 0 {name=p16 lab=nor270}
C {opin.sym} -300 -180 0 0 {name=p17 lab=lop_buffered}
C {opin.sym} -300 -150 0 0 {name=p18 lab=lon_buffered}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=vss}
T {lo input stages} -40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN_lop_input
L=0.15
W=13
nf=1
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
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=lop_buffered}
C {lab_pin.sym} 20 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=lon}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {one inverting stage per line from the other pin, so lop_buffered follows lop; pfet width balances duty between tt and ff_cold} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 110 0 0 {name=MP_lop_input
L=0.15
W=23.5
nf=1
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
C {lab_pin.sym} 20 140 0 1 {name=l13 sig_type=std_logic lab=lop_buffered}
C {lab_pin.sym} 20 80 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 110 0 0 {name=l15 sig_type=std_logic lab=lon}
C {lab_pin.sym} 20 110 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=MN_lon_input
L=0.15
W=13
nf=1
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
C {lab_pin.sym} 20 410 0 1 {name=l25 sig_type=std_logic lab=lon_buffered}
C {lab_pin.sym} 20 470 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l27 sig_type=std_logic lab=lop}
C {lab_pin.sym} 20 440 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MP_lon_input
L=0.15
W=23.5
nf=1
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
C {lab_pin.sym} 20 580 0 1 {name=l29 sig_type=std_logic lab=lon_buffered}
C {lab_pin.sym} 20 520 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 550 0 0 {name=l31 sig_type=std_logic lab=lop}
C {lab_pin.sym} 20 550 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {cross-coupled deskew inverters} 380 -80 0 0 0.2 0.2 {}
T {weak cross-coupled pair, pulls lop and lon edges together} 510 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 440 0 0 {name=MN_skew_buffered_p
L=0.15
W=0.42
nf=1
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
C {lab_pin.sym} 440 410 0 1 {name=l57 sig_type=std_logic lab=lon_buffered}
C {lab_pin.sym} 440 470 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 440 0 0 {name=l59 sig_type=std_logic lab=lop_buffered}
C {lab_pin.sym} 440 440 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 550 0 0 {name=MP_skew_buffered_p
L=0.15
W=0.84
nf=1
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
C {lab_pin.sym} 440 580 0 1 {name=l61 sig_type=std_logic lab=lon_buffered}
C {lab_pin.sym} 440 520 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 550 0 0 {name=l63 sig_type=std_logic lab=lop_buffered}
C {lab_pin.sym} 440 550 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 660 0 0 {name=MN_skew_buffered_n
L=0.15
W=0.42
nf=1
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
C {lab_pin.sym} 440 630 0 1 {name=l65 sig_type=std_logic lab=lop_buffered}
C {lab_pin.sym} 440 690 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 660 0 0 {name=l67 sig_type=std_logic lab=lon_buffered}
C {lab_pin.sym} 440 660 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 770 0 0 {name=MP_skew_buffered_n
L=0.15
W=0.84
nf=1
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
C {lab_pin.sym} 440 800 0 1 {name=l69 sig_type=std_logic lab=lop_buffered}
C {lab_pin.sym} 440 740 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 770 0 0 {name=l71 sig_type=std_logic lab=lon_buffered}
C {lab_pin.sym} 440 770 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {output nor gates, top pfet shared by opposite phases} 800 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=MN_nor0_lo
L=0.15
W=7.5
nf=1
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
C {lab_pin.sym} 860 -30 0 1 {name=l73 sig_type=std_logic lab=nor0}
C {lab_pin.sym} 860 30 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l75 sig_type=std_logic lab=lon_buffered}
C {lab_pin.sym} 860 0 0 1 {name=l76 sig_type=std_logic lab=vss}
T {lo nmos ends each pulse against the nor wire; wider narrows tt more than ff_cold} 930 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 110 0 0 {name=MN_nor0_enable
L=0.15
W=7
nf=1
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
C {lab_pin.sym} 860 80 0 1 {name=l77 sig_type=std_logic lab=nor0}
C {lab_pin.sym} 860 140 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 110 0 0 {name=l79 sig_type=std_logic lab=e0}
C {lab_pin.sym} 860 110 0 1 {name=l80 sig_type=std_logic lab=vss}
T {enable nmos holds the late wrong pulse down, so the latches keep count at tt; 7 um still holds it under mismatch} 930 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=MP_nor0_enable
L=0.15
W=14.3
nf=1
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
C {lab_pin.sym} 860 250 0 1 {name=l81 sig_type=std_logic lab=nor0}
C {lab_pin.sym} 860 190 0 1 {name=l82 sig_type=std_logic lab=shared_lon}
C {lab_pin.sym} 820 220 0 0 {name=l83 sig_type=std_logic lab=e0}
C {lab_pin.sym} 860 220 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {enable pfet wide for the nor rise against its wire, at the cost of enable load} 930 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 330 0 0 {name=MN_nor180_lo
L=0.15
W=7.5
nf=1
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
C {lab_pin.sym} 860 300 0 1 {name=l85 sig_type=std_logic lab=nor180}
C {lab_pin.sym} 860 360 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 330 0 0 {name=l87 sig_type=std_logic lab=lon_buffered}
C {lab_pin.sym} 860 330 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 440 0 0 {name=MN_nor180_enable
L=0.15
W=7
nf=1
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
C {lab_pin.sym} 860 410 0 1 {name=l89 sig_type=std_logic lab=nor180}
C {lab_pin.sym} 860 470 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 440 0 0 {name=l91 sig_type=std_logic lab=e180}
C {lab_pin.sym} 860 440 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 550 0 0 {name=MP_nor180_enable
L=0.15
W=14.3
nf=1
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
C {lab_pin.sym} 860 580 0 1 {name=l93 sig_type=std_logic lab=nor180}
C {lab_pin.sym} 860 520 0 1 {name=l94 sig_type=std_logic lab=shared_lon}
C {lab_pin.sym} 820 550 0 0 {name=l95 sig_type=std_logic lab=e180}
C {lab_pin.sym} 860 550 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 660 0 0 {name=MN_nor90_lo
L=0.15
W=7.5
nf=1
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
C {lab_pin.sym} 860 630 0 1 {name=l97 sig_type=std_logic lab=nor90}
C {lab_pin.sym} 860 690 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 660 0 0 {name=l99 sig_type=std_logic lab=lop_buffered}
C {lab_pin.sym} 860 660 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 770 0 0 {name=MN_nor90_enable
L=0.15
W=7
nf=1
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
C {lab_pin.sym} 860 740 0 1 {name=l101 sig_type=std_logic lab=nor90}
C {lab_pin.sym} 860 800 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 770 0 0 {name=l103 sig_type=std_logic lab=e90}
C {lab_pin.sym} 860 770 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 880 0 0 {name=MP_nor90_enable
L=0.15
W=14.3
nf=1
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
C {lab_pin.sym} 860 910 0 1 {name=l105 sig_type=std_logic lab=nor90}
C {lab_pin.sym} 860 850 0 1 {name=l106 sig_type=std_logic lab=shared_lop}
C {lab_pin.sym} 820 880 0 0 {name=l107 sig_type=std_logic lab=e90}
C {lab_pin.sym} 860 880 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 990 0 0 {name=MN_nor270_lo
L=0.15
W=7.5
nf=1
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
C {lab_pin.sym} 860 960 0 1 {name=l109 sig_type=std_logic lab=nor270}
C {lab_pin.sym} 860 1020 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 990 0 0 {name=l111 sig_type=std_logic lab=lop_buffered}
C {lab_pin.sym} 860 990 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1100 0 0 {name=MN_nor270_enable
L=0.15
W=7
nf=1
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
C {lab_pin.sym} 860 1070 0 1 {name=l113 sig_type=std_logic lab=nor270}
C {lab_pin.sym} 860 1130 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1100 0 0 {name=l115 sig_type=std_logic lab=e270}
C {lab_pin.sym} 860 1100 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1210 0 0 {name=MP_nor270_enable
L=0.15
W=14.3
nf=1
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
C {lab_pin.sym} 860 1240 0 1 {name=l117 sig_type=std_logic lab=nor270}
C {lab_pin.sym} 860 1180 0 1 {name=l118 sig_type=std_logic lab=shared_lop}
C {lab_pin.sym} 820 1210 0 0 {name=l119 sig_type=std_logic lab=e270}
C {lab_pin.sym} 860 1210 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MP_shared_lon
L=0.15
W=67
nf=1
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
C {lab_pin.sym} 1280 30 0 1 {name=l121 sig_type=std_logic lab=shared_lon}
C {lab_pin.sym} 1280 -30 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l123 sig_type=std_logic lab=lon_buffered}
C {lab_pin.sym} 1280 0 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {one pfet makes two rising edges, wide so the shared node sags little while a late enable lets the other gate draw} 1350 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 110 0 0 {name=MP_shared_lop
L=0.15
W=67
nf=1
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
C {lab_pin.sym} 1280 140 0 1 {name=l125 sig_type=std_logic lab=shared_lop}
C {lab_pin.sym} 1280 80 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 110 0 0 {name=l127 sig_type=std_logic lab=lop_buffered}
C {lab_pin.sym} 1280 110 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {enable latches} 1640 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=MN_e180_a
L=0.15
W=7.8
nf=1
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
C {lab_pin.sym} 1700 -30 0 1 {name=l129 sig_type=std_logic lab=e180}
C {lab_pin.sym} 1700 30 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l131 sig_type=std_logic lab=nor90}
C {lab_pin.sym} 1700 0 0 1 {name=l132 sig_type=std_logic lab=vss}
T {latch a, set by p90 and reset by p270, wide phase nmos pulls the enable down fast} 1770 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 110 0 0 {name=MN_e180_b
L=0.15
W=0.42
nf=1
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
C {lab_pin.sym} 1700 80 0 1 {name=l133 sig_type=std_logic lab=e180}
C {lab_pin.sym} 1700 140 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 110 0 0 {name=l135 sig_type=std_logic lab=e0}
C {lab_pin.sym} 1700 110 0 1 {name=l136 sig_type=std_logic lab=vss}
T {regular vt and minimum, holds only and lets the output rise early in the loop} 1770 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 220 0 0 {name=MP_e180_a
L=0.15
W=9.9
nf=1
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
C {lab_pin.sym} 1700 250 0 1 {name=l137 sig_type=std_logic lab=e180_stack}
C {lab_pin.sym} 1700 190 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 220 0 0 {name=l139 sig_type=std_logic lab=nor90}
C {lab_pin.sym} 1700 220 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {phase input at the top, stack node stays charged; wide against the enable wire} 1770 210 0 0 0.2 0.2 {}
T {enable-gated pfet, 11 um enough for the loop, less enable load} 1770 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 330 0 0 {name=MP_e180_b
L=0.15
W=11
nf=1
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
C {lab_pin.sym} 1700 360 0 1 {name=l141 sig_type=std_logic lab=e180}
C {lab_pin.sym} 1700 300 0 1 {name=l142 sig_type=std_logic lab=e180_stack}
C {lab_pin.sym} 1660 330 0 0 {name=l143 sig_type=std_logic lab=e0}
C {lab_pin.sym} 1700 330 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 440 0 0 {name=MN_e0_a
L=0.15
W=7.8
nf=1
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
C {lab_pin.sym} 1700 410 0 1 {name=l145 sig_type=std_logic lab=e0}
C {lab_pin.sym} 1700 470 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 440 0 0 {name=l147 sig_type=std_logic lab=nor270}
C {lab_pin.sym} 1700 440 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 550 0 0 {name=MN_e0_b
L=0.15
W=0.42
nf=1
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
C {lab_pin.sym} 1700 520 0 1 {name=l149 sig_type=std_logic lab=e0}
C {lab_pin.sym} 1700 580 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 550 0 0 {name=l151 sig_type=std_logic lab=e180}
C {lab_pin.sym} 1700 550 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 660 0 0 {name=MP_e0_a
L=0.15
W=9.9
nf=1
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
C {lab_pin.sym} 1700 690 0 1 {name=l153 sig_type=std_logic lab=e0_stack}
C {lab_pin.sym} 1700 630 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 660 0 0 {name=l155 sig_type=std_logic lab=nor270}
C {lab_pin.sym} 1700 660 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 770 0 0 {name=MP_e0_b
L=0.15
W=11
nf=1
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
C {lab_pin.sym} 1700 800 0 1 {name=l157 sig_type=std_logic lab=e0}
C {lab_pin.sym} 1700 740 0 1 {name=l158 sig_type=std_logic lab=e0_stack}
C {lab_pin.sym} 1660 770 0 0 {name=l159 sig_type=std_logic lab=e180}
C {lab_pin.sym} 1700 770 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 880 0 0 {name=MN_e90_a
L=0.15
W=7.8
nf=1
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
C {lab_pin.sym} 1700 850 0 1 {name=l161 sig_type=std_logic lab=e90}
C {lab_pin.sym} 1700 910 0 1 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 880 0 0 {name=l163 sig_type=std_logic lab=nor0}
C {lab_pin.sym} 1700 880 0 1 {name=l164 sig_type=std_logic lab=vss}
T {latch b, set by p0 and reset by p180} 1770 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 990 0 0 {name=MN_e90_b
L=0.15
W=0.42
nf=1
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
C {lab_pin.sym} 1700 960 0 1 {name=l165 sig_type=std_logic lab=e90}
C {lab_pin.sym} 1700 1020 0 1 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 990 0 0 {name=l167 sig_type=std_logic lab=e270}
C {lab_pin.sym} 1700 990 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1100 0 0 {name=MP_e90_a
L=0.15
W=9.9
nf=1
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
C {lab_pin.sym} 1700 1130 0 1 {name=l169 sig_type=std_logic lab=e90_stack}
C {lab_pin.sym} 1700 1070 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1100 0 0 {name=l171 sig_type=std_logic lab=nor0}
C {lab_pin.sym} 1700 1100 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1210 0 0 {name=MP_e90_b
L=0.15
W=11
nf=1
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
C {lab_pin.sym} 1700 1240 0 1 {name=l173 sig_type=std_logic lab=e90}
C {lab_pin.sym} 1700 1180 0 1 {name=l174 sig_type=std_logic lab=e90_stack}
C {lab_pin.sym} 1660 1210 0 0 {name=l175 sig_type=std_logic lab=e270}
C {lab_pin.sym} 1700 1210 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MN_e270_a
L=0.15
W=7.8
nf=1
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
C {lab_pin.sym} 2120 -30 0 1 {name=l177 sig_type=std_logic lab=e270}
C {lab_pin.sym} 2120 30 0 1 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l179 sig_type=std_logic lab=nor180}
C {lab_pin.sym} 2120 0 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 110 0 0 {name=MN_e270_b
L=0.15
W=0.42
nf=1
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
C {lab_pin.sym} 2120 80 0 1 {name=l181 sig_type=std_logic lab=e270}
C {lab_pin.sym} 2120 140 0 1 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 110 0 0 {name=l183 sig_type=std_logic lab=e90}
C {lab_pin.sym} 2120 110 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=MP_e270_a
L=0.15
W=9.9
nf=1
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
C {lab_pin.sym} 2120 250 0 1 {name=l185 sig_type=std_logic lab=e270_stack}
C {lab_pin.sym} 2120 190 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 220 0 0 {name=l187 sig_type=std_logic lab=nor180}
C {lab_pin.sym} 2120 220 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 330 0 0 {name=MP_e270_b
L=0.15
W=11
nf=1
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
C {lab_pin.sym} 2120 360 0 1 {name=l189 sig_type=std_logic lab=e270}
C {lab_pin.sym} 2120 300 0 1 {name=l190 sig_type=std_logic lab=e270_stack}
C {lab_pin.sym} 2080 330 0 0 {name=l191 sig_type=std_logic lab=e90}
C {lab_pin.sym} 2120 330 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {switch drivers} 2480 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 0 0 0 {name=MN_drive0
L=0.15
W=2.8
nf=1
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
C {lab_pin.sym} 2540 -30 0 1 {name=l193 sig_type=std_logic lab=drive0}
C {lab_pin.sym} 2540 30 0 1 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 0 0 0 {name=l195 sig_type=std_logic lab=nor0}
C {lab_pin.sym} 2540 0 0 1 {name=l196 sig_type=std_logic lab=vss}
T {first driver, scaled with the second; strong pfet so each phase falls on time at tt} 2610 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 110 0 0 {name=MP_drive0
L=0.15
W=9
nf=1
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
C {lab_pin.sym} 2540 140 0 1 {name=l197 sig_type=std_logic lab=drive0}
C {lab_pin.sym} 2540 80 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 110 0 0 {name=l199 sig_type=std_logic lab=nor0}
C {lab_pin.sym} 2540 110 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 220 0 0 {name=MN_phase0
L=0.15
W=9.5
nf=1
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
C {lab_pin.sym} 2540 190 0 1 {name=l201 sig_type=std_logic lab=p0}
C {lab_pin.sym} 2540 250 0 1 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 220 0 0 {name=l203 sig_type=std_logic lab=drive0}
C {lab_pin.sym} 2540 220 0 1 {name=l204 sig_type=std_logic lab=vss}
T {drives the 28 um switch and its wire, narrow for current; regular vt nmos slows the fall at tt more than at ff_cold, pfet sets the gap} 2610 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 330 0 0 {name=MP_phase0
L=0.15
W=16
nf=1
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
C {lab_pin.sym} 2540 360 0 1 {name=l205 sig_type=std_logic lab=p0}
C {lab_pin.sym} 2540 300 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 330 0 0 {name=l207 sig_type=std_logic lab=drive0}
C {lab_pin.sym} 2540 330 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 440 0 0 {name=MN_drive90
L=0.15
W=2.8
nf=1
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
C {lab_pin.sym} 2540 410 0 1 {name=l209 sig_type=std_logic lab=drive90}
C {lab_pin.sym} 2540 470 0 1 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 440 0 0 {name=l211 sig_type=std_logic lab=nor90}
C {lab_pin.sym} 2540 440 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 550 0 0 {name=MP_drive90
L=0.15
W=9
nf=1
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
C {lab_pin.sym} 2540 580 0 1 {name=l213 sig_type=std_logic lab=drive90}
C {lab_pin.sym} 2540 520 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 550 0 0 {name=l215 sig_type=std_logic lab=nor90}
C {lab_pin.sym} 2540 550 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 660 0 0 {name=MN_phase90
L=0.15
W=9.5
nf=1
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
C {lab_pin.sym} 2540 630 0 1 {name=l217 sig_type=std_logic lab=p90}
C {lab_pin.sym} 2540 690 0 1 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 660 0 0 {name=l219 sig_type=std_logic lab=drive90}
C {lab_pin.sym} 2540 660 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 770 0 0 {name=MP_phase90
L=0.15
W=16
nf=1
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
C {lab_pin.sym} 2540 800 0 1 {name=l221 sig_type=std_logic lab=p90}
C {lab_pin.sym} 2540 740 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 770 0 0 {name=l223 sig_type=std_logic lab=drive90}
C {lab_pin.sym} 2540 770 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 880 0 0 {name=MN_drive180
L=0.15
W=2.8
nf=1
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
C {lab_pin.sym} 2540 850 0 1 {name=l225 sig_type=std_logic lab=drive180}
C {lab_pin.sym} 2540 910 0 1 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 880 0 0 {name=l227 sig_type=std_logic lab=nor180}
C {lab_pin.sym} 2540 880 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 990 0 0 {name=MP_drive180
L=0.15
W=9
nf=1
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
C {lab_pin.sym} 2540 1020 0 1 {name=l229 sig_type=std_logic lab=drive180}
C {lab_pin.sym} 2540 960 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 990 0 0 {name=l231 sig_type=std_logic lab=nor180}
C {lab_pin.sym} 2540 990 0 1 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1100 0 0 {name=MN_phase180
L=0.15
W=9.5
nf=1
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
C {lab_pin.sym} 2540 1070 0 1 {name=l233 sig_type=std_logic lab=p180}
C {lab_pin.sym} 2540 1130 0 1 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 1100 0 0 {name=l235 sig_type=std_logic lab=drive180}
C {lab_pin.sym} 2540 1100 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1210 0 0 {name=MP_phase180
L=0.15
W=16
nf=1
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
C {lab_pin.sym} 2540 1240 0 1 {name=l237 sig_type=std_logic lab=p180}
C {lab_pin.sym} 2540 1180 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 1210 0 0 {name=l239 sig_type=std_logic lab=drive180}
C {lab_pin.sym} 2540 1210 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 0 0 0 {name=MN_drive270
L=0.15
W=2.8
nf=1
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
C {lab_pin.sym} 2960 -30 0 1 {name=l241 sig_type=std_logic lab=drive270}
C {lab_pin.sym} 2960 30 0 1 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 0 0 0 {name=l243 sig_type=std_logic lab=nor270}
C {lab_pin.sym} 2960 0 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2940 110 0 0 {name=MP_drive270
L=0.15
W=9
nf=1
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
C {lab_pin.sym} 2960 140 0 1 {name=l245 sig_type=std_logic lab=drive270}
C {lab_pin.sym} 2960 80 0 1 {name=l246 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 110 0 0 {name=l247 sig_type=std_logic lab=nor270}
C {lab_pin.sym} 2960 110 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2940 220 0 0 {name=MN_phase270
L=0.15
W=9.5
nf=1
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
C {lab_pin.sym} 2960 190 0 1 {name=l249 sig_type=std_logic lab=p270}
C {lab_pin.sym} 2960 250 0 1 {name=l250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 220 0 0 {name=l251 sig_type=std_logic lab=drive270}
C {lab_pin.sym} 2960 220 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2940 330 0 0 {name=MP_phase270
L=0.15
W=16
nf=1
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
C {lab_pin.sym} 2960 360 0 1 {name=l253 sig_type=std_logic lab=p270}
C {lab_pin.sym} 2960 300 0 1 {name=l254 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 330 0 0 {name=l255 sig_type=std_logic lab=drive270}
C {lab_pin.sym} 2960 330 0 1 {name=l256 sig_type=std_logic lab=vdd}
