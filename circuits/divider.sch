v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 740 0 0 {name=p1 lab=lop}
C {ipin.sym} -1400 240 0 0 {name=p2 lab=lon}
C {opin.sym} 920 240 0 0 {name=p3 lab=p0}
C {opin.sym} 920 1340 0 0 {name=p4 lab=p90}
C {opin.sym} 920 840 0 0 {name=p5 lab=p180}
C {opin.sym} 920 1840 0 0 {name=p6 lab=p270}
C {opin.sym} -240 1300 0 0 {name=p9 lab=e0}
C {opin.sym} -880 1920 0 0 {name=p10 lab=e90}
C {opin.sym} -880 1300 0 0 {name=p11 lab=e180}
C {opin.sym} -240 1920 0 0 {name=p12 lab=e270}
C {opin.sym} 480 200 0 0 {name=p13 lab=nor0}
C {opin.sym} 480 1300 0 0 {name=p14 lab=nor90}
C {opin.sym} 480 800 0 0 {name=p15 lab=nor180}
C {opin.sym} 480 1800 0 0 {name=p16 lab=nor270}
C {opin.sym} -1150 200 0 0 {name=p17 lab=lop_buffered}
C {opin.sym} -1150 700 0 0 {name=p18 lab=lon_buffered}
C {iopin.sym} -1450 0 0 1 {name=p7 lab=vdd}
C {iopin.sym} -1450 380 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1300 300 0 0 {name=MN_lop_input
L=0.15
W=11.5
nf=10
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
C {sky130_fd_pr/pfet_01v8.sym} -1300 130 0 0 {name=MP_lop_input
L=0.15
W=22.5
nf=15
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1300 800 0 0 {name=MN_lon_input
L=0.15
W=11.5
nf=10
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
C {sky130_fd_pr/pfet_01v8.sym} -1300 630 0 0 {name=MP_lon_input
L=0.15
W=22.5
nf=15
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 800 0 1 {name=MN_skew_buffered_p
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
C {sky130_fd_pr/pfet_01v8.sym} -1000 630 0 1 {name=MP_skew_buffered_p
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 300 0 1 {name=MN_skew_buffered_n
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
C {sky130_fd_pr/pfet_01v8.sym} -1000 130 0 1 {name=MP_skew_buffered_n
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 300 0 0 {name=MN_nor0_lo
L=0.15
W=7.5
nf=5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 300 0 0 {name=MN_nor0_enable
L=0.15
W=5.2
nf=4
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
C {sky130_fd_pr/pfet_01v8.sym} 100 170 0 0 {name=MP_nor0_enable
L=0.15
W=14.32
nf=8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 900 0 0 {name=MN_nor180_lo
L=0.15
W=7.5
nf=5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 900 0 0 {name=MN_nor180_enable
L=0.15
W=5.2
nf=4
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
C {sky130_fd_pr/pfet_01v8.sym} 100 770 0 0 {name=MP_nor180_enable
L=0.15
W=14.32
nf=8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 1400 0 0 {name=MN_nor90_lo
L=0.15
W=7.5
nf=5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1400 0 0 {name=MN_nor90_enable
L=0.15
W=5.2
nf=4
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
C {sky130_fd_pr/pfet_01v8.sym} 100 1270 0 0 {name=MP_nor90_enable
L=0.15
W=14.32
nf=8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 1900 0 0 {name=MN_nor270_lo
L=0.15
W=7.5
nf=5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1900 0 0 {name=MN_nor270_enable
L=0.15
W=5.2
nf=4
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
C {sky130_fd_pr/pfet_01v8.sym} 100 1770 0 0 {name=MP_nor270_enable
L=0.15
W=14.32
nf=8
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
C {sky130_fd_pr/pfet_01v8.sym} 100 50 0 0 {name=MP_shared_lon
L=0.15
W=66.98
nf=34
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
C {sky130_fd_pr/pfet_01v8.sym} 100 1150 0 0 {name=MP_shared_lop
L=0.15
W=66.98
nf=34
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1020 1400 0 0 {name=MN_e180_a
L=0.15
W=11.7
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} -1300 1400 0 0 {name=MN_e180_b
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
C {sky130_fd_pr/pfet_01v8.sym} -1300 1150 0 0 {name=MP_e180_a
L=0.15
W=10.92
nf=6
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
C {sky130_fd_pr/pfet_01v8.sym} -1300 1270 0 0 {name=MP_e180_b
L=0.15
W=12
nf=6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 1400 0 0 {name=MN_e0_a
L=0.15
W=11.7
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} -600 1400 0 0 {name=MN_e0_b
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
C {sky130_fd_pr/pfet_01v8.sym} -600 1150 0 0 {name=MP_e0_a
L=0.15
W=10.92
nf=6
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
C {sky130_fd_pr/pfet_01v8.sym} -600 1270 0 0 {name=MP_e0_b
L=0.15
W=12
nf=6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1020 2020 0 0 {name=MN_e90_a
L=0.15
W=11.7
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} -1300 2020 0 0 {name=MN_e90_b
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
C {sky130_fd_pr/pfet_01v8.sym} -1300 1770 0 0 {name=MP_e90_a
L=0.15
W=10.92
nf=6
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
C {sky130_fd_pr/pfet_01v8.sym} -1300 1890 0 0 {name=MP_e90_b
L=0.15
W=12
nf=6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 2020 0 0 {name=MN_e270_a
L=0.15
W=11.7
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} -600 2020 0 0 {name=MN_e270_b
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
C {sky130_fd_pr/pfet_01v8.sym} -600 1770 0 0 {name=MP_e270_a
L=0.15
W=10.92
nf=6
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
C {sky130_fd_pr/pfet_01v8.sym} -600 1890 0 0 {name=MP_e270_b
L=0.15
W=12
nf=6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 300 0 0 {name=MN_drive0
L=0.15
W=2.8
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 580 130 0 0 {name=MP_drive0
L=0.15
W=9
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN_phase0
L=0.15
W=7.5
nf=5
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
C {sky130_fd_pr/pfet_01v8.sym} 800 130 0 0 {name=MP_phase0
L=0.15
W=12
nf=8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 1400 0 0 {name=MN_drive90
L=0.15
W=2.8
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 580 1230 0 0 {name=MP_drive90
L=0.15
W=9
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MN_phase90
L=0.15
W=7.5
nf=5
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
C {sky130_fd_pr/pfet_01v8.sym} 800 1230 0 0 {name=MP_phase90
L=0.15
W=12
nf=8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 900 0 0 {name=MN_drive180
L=0.15
W=2.8
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 580 730 0 0 {name=MP_drive180
L=0.15
W=9
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MN_phase180
L=0.15
W=7.5
nf=5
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
C {sky130_fd_pr/pfet_01v8.sym} 800 730 0 0 {name=MP_phase180
L=0.15
W=12
nf=8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 1900 0 0 {name=MN_drive270
L=0.15
W=2.8
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 580 1730 0 0 {name=MP_drive270
L=0.15
W=9
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} 800 1900 0 0 {name=MN_phase270
L=0.15
W=7.5
nf=5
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
C {sky130_fd_pr/pfet_01v8.sym} 800 1730 0 0 {name=MP_phase270
L=0.15
W=12
nf=8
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -450 1200 0 0 {name=MN_e0_lift
L=0.15
W=3.6
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1150 1200 0 0 {name=MN_e180_lift
L=0.15
W=3.6
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1150 1820 0 0 {name=MN_e90_lift
L=0.15
W=3.6
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} -450 1820 0 0 {name=MN_e270_lift
L=0.15
W=3.6
nf=2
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
N -1280 130 -1280 100 {}
N -1280 300 -1280 330 {}
N -1280 100 -1280 0 {}
N -1280 330 -1280 380 {}
N -1320 130 -1320 240 {}
N -1320 240 -1320 300 {}
N -1280 160 -1280 240 {}
N -1280 240 -1280 270 {}
N -1400 240 -1320 240 {}
N -1020 130 -1020 100 {}
N -1020 300 -1020 330 {}
N -1020 100 -1020 0 {}
N -1020 330 -1020 380 {}
N -980 130 -980 240 {}
N -980 240 -980 300 {}
N -1020 160 -1020 240 {}
N -1020 240 -1020 270 {}
N -1280 240 -1150 240 {}
N -1150 240 -1020 240 {}
N -1150 240 -1150 200 {}
N -1450 0 -1280 0 {}
N -1280 0 -1020 0 {}
N -1450 380 -1280 380 {}
N -1280 380 -1020 380 {}
N -1280 630 -1280 600 {}
N -1280 800 -1280 830 {}
N -1280 600 -1280 500 {}
N -1280 830 -1280 880 {}
N -1320 630 -1320 740 {}
N -1320 740 -1320 800 {}
N -1280 660 -1280 740 {}
N -1280 740 -1280 770 {}
N -1400 740 -1320 740 {}
N -1020 630 -1020 600 {}
N -1020 800 -1020 830 {}
N -1020 600 -1020 500 {}
N -1020 830 -1020 880 {}
N -980 630 -980 740 {}
N -980 740 -980 800 {}
N -1020 660 -1020 740 {}
N -1020 740 -1020 770 {}
N -1280 740 -1150 740 {}
N -1150 740 -1020 740 {}
N -1150 740 -1150 700 {}
N -1280 500 -1020 500 {}
N -1280 880 -1020 880 {}
N -1280 1150 -1280 1120 {}
N -1280 1120 -1280 1100 {}
N -1280 1180 -1280 1210 {}
N -1280 1210 -1280 1240 {}
N -1280 1400 -1280 1430 {}
N -1000 1400 -1000 1430 {}
N -1280 1430 -1280 1480 {}
N -1000 1430 -1000 1480 {}
N -1280 1300 -1280 1340 {}
N -1280 1340 -1280 1370 {}
N -1280 1340 -1000 1340 {}
N -1000 1340 -1000 1370 {}
N -1320 1270 -1370 1270 {}
N -1370 1270 -1370 1340 {}
N -1370 1340 -1370 1400 {}
N -1370 1400 -1320 1400 {}
N -580 1150 -580 1120 {}
N -580 1120 -580 1100 {}
N -580 1180 -580 1210 {}
N -580 1210 -580 1240 {}
N -580 1400 -580 1430 {}
N -300 1400 -300 1430 {}
N -580 1430 -580 1480 {}
N -300 1430 -300 1480 {}
N -580 1300 -580 1340 {}
N -580 1340 -580 1370 {}
N -580 1340 -300 1340 {}
N -300 1340 -300 1370 {}
N -620 1270 -670 1270 {}
N -670 1270 -670 1340 {}
N -670 1340 -670 1400 {}
N -670 1400 -620 1400 {}
N -1000 1340 -880 1340 {}
N -880 1340 -670 1340 {}
N -300 1340 -240 1340 {}
N -240 1340 -190 1340 {}
N -190 1340 -190 1540 {}
N -190 1540 -1370 1540 {}
N -1370 1540 -1370 1400 {}
N -880 1340 -880 1300 {}
N -240 1340 -240 1300 {}
N -1280 1100 -580 1100 {}
N -580 1100 -300 1100 {}
N -1280 1480 -1000 1480 {}
N -1000 1480 -580 1480 {}
N -580 1480 -300 1480 {}
N -1280 1770 -1280 1740 {}
N -1280 1740 -1280 1720 {}
N -1280 1800 -1280 1830 {}
N -1280 1830 -1280 1860 {}
N -1280 2020 -1280 2050 {}
N -1000 2020 -1000 2050 {}
N -1280 2050 -1280 2100 {}
N -1000 2050 -1000 2100 {}
N -1280 1920 -1280 1960 {}
N -1280 1960 -1280 1990 {}
N -1280 1960 -1000 1960 {}
N -1000 1960 -1000 1990 {}
N -1320 1890 -1370 1890 {}
N -1370 1890 -1370 1960 {}
N -1370 1960 -1370 2020 {}
N -1370 2020 -1320 2020 {}
N -580 1770 -580 1740 {}
N -580 1740 -580 1720 {}
N -580 1800 -580 1830 {}
N -580 1830 -580 1860 {}
N -580 2020 -580 2050 {}
N -300 2020 -300 2050 {}
N -580 2050 -580 2100 {}
N -300 2050 -300 2100 {}
N -580 1920 -580 1960 {}
N -580 1960 -580 1990 {}
N -580 1960 -300 1960 {}
N -300 1960 -300 1990 {}
N -620 1890 -670 1890 {}
N -670 1890 -670 1960 {}
N -670 1960 -670 2020 {}
N -670 2020 -620 2020 {}
N -1000 1960 -880 1960 {}
N -880 1960 -670 1960 {}
N -300 1960 -240 1960 {}
N -240 1960 -190 1960 {}
N -190 1960 -190 2160 {}
N -190 2160 -1370 2160 {}
N -1370 2160 -1370 2020 {}
N -880 1960 -880 1920 {}
N -240 1960 -240 1920 {}
N -1280 1720 -580 1720 {}
N -580 1720 -300 1720 {}
N -1280 2100 -1000 2100 {}
N -1000 2100 -580 2100 {}
N -580 2100 -300 2100 {}
N 120 50 120 20 {}
N 120 20 120 0 {}
N 120 80 120 110 {}
N 120 110 120 140 {}
N 120 300 120 330 {}
N 400 300 400 330 {}
N 120 330 120 380 {}
N 400 330 400 380 {}
N 120 200 120 240 {}
N 120 240 120 270 {}
N 120 240 400 240 {}
N 400 240 400 270 {}
N 80 170 30 170 {}
N 30 170 30 240 {}
N 30 240 30 300 {}
N 30 300 80 300 {}
N 600 130 600 100 {}
N 600 300 600 330 {}
N 600 100 600 0 {}
N 600 330 600 380 {}
N 560 130 560 240 {}
N 560 240 560 300 {}
N 600 160 600 240 {}
N 600 240 600 270 {}
N 400 240 480 240 {}
N 480 240 560 240 {}
N 480 240 480 200 {}
N 820 130 820 100 {}
N 820 300 820 330 {}
N 820 100 820 0 {}
N 820 330 820 380 {}
N 780 130 780 240 {}
N 780 240 780 300 {}
N 820 160 820 240 {}
N 820 240 820 270 {}
N 600 240 750 240 {}
N 750 240 780 240 {}
N 820 240 920 240 {}
N 120 0 600 0 {}
N 600 0 820 0 {}
N 120 380 400 380 {}
N 400 380 600 380 {}
N 600 380 820 380 {}
N 120 740 120 710 {}
N 120 900 120 930 {}
N 400 900 400 930 {}
N 120 930 120 980 {}
N 400 930 400 980 {}
N 120 800 120 840 {}
N 120 840 120 870 {}
N 120 840 400 840 {}
N 400 840 400 870 {}
N 80 770 30 770 {}
N 30 770 30 840 {}
N 30 840 30 900 {}
N 30 900 80 900 {}
N 120 710 -40 710 {}
N -40 710 -40 110 {}
N -40 110 70 110 {}
N 70 110 120 110 {}
N 600 730 600 700 {}
N 600 900 600 930 {}
N 600 700 600 600 {}
N 600 930 600 980 {}
N 560 730 560 840 {}
N 560 840 560 900 {}
N 600 760 600 840 {}
N 600 840 600 870 {}
N 400 840 480 840 {}
N 480 840 560 840 {}
N 480 840 480 800 {}
N 820 730 820 700 {}
N 820 900 820 930 {}
N 820 700 820 600 {}
N 820 930 820 980 {}
N 780 730 780 840 {}
N 780 840 780 900 {}
N 820 760 820 840 {}
N 820 840 820 870 {}
N 600 840 750 840 {}
N 750 840 780 840 {}
N 820 840 920 840 {}
N 600 600 820 600 {}
N 120 980 400 980 {}
N 400 980 600 980 {}
N 600 980 820 980 {}
N 120 1150 120 1120 {}
N 120 1120 120 1100 {}
N 120 1180 120 1210 {}
N 120 1210 120 1240 {}
N 120 1400 120 1430 {}
N 400 1400 400 1430 {}
N 120 1430 120 1480 {}
N 400 1430 400 1480 {}
N 120 1300 120 1340 {}
N 120 1340 120 1370 {}
N 120 1340 400 1340 {}
N 400 1340 400 1370 {}
N 80 1270 30 1270 {}
N 30 1270 30 1340 {}
N 30 1340 30 1400 {}
N 30 1400 80 1400 {}
N 600 1230 600 1200 {}
N 600 1400 600 1430 {}
N 600 1200 600 1100 {}
N 600 1430 600 1480 {}
N 560 1230 560 1340 {}
N 560 1340 560 1400 {}
N 600 1260 600 1340 {}
N 600 1340 600 1370 {}
N 400 1340 480 1340 {}
N 480 1340 560 1340 {}
N 480 1340 480 1300 {}
N 820 1230 820 1200 {}
N 820 1400 820 1430 {}
N 820 1200 820 1100 {}
N 820 1430 820 1480 {}
N 780 1230 780 1340 {}
N 780 1340 780 1400 {}
N 820 1260 820 1340 {}
N 820 1340 820 1370 {}
N 600 1340 750 1340 {}
N 750 1340 780 1340 {}
N 820 1340 920 1340 {}
N 120 1100 600 1100 {}
N 600 1100 820 1100 {}
N 120 1480 400 1480 {}
N 400 1480 600 1480 {}
N 600 1480 820 1480 {}
N 120 1740 120 1710 {}
N 120 1900 120 1930 {}
N 400 1900 400 1930 {}
N 120 1930 120 1980 {}
N 400 1930 400 1980 {}
N 120 1800 120 1840 {}
N 120 1840 120 1870 {}
N 120 1840 400 1840 {}
N 400 1840 400 1870 {}
N 80 1770 30 1770 {}
N 30 1770 30 1840 {}
N 30 1840 30 1900 {}
N 30 1900 80 1900 {}
N 120 1710 -40 1710 {}
N -40 1710 -40 1210 {}
N -40 1210 70 1210 {}
N 70 1210 120 1210 {}
N 600 1730 600 1700 {}
N 600 1900 600 1930 {}
N 600 1700 600 1600 {}
N 600 1930 600 1980 {}
N 560 1730 560 1840 {}
N 560 1840 560 1900 {}
N 600 1760 600 1840 {}
N 600 1840 600 1870 {}
N 400 1840 480 1840 {}
N 480 1840 560 1840 {}
N 480 1840 480 1800 {}
N 820 1730 820 1700 {}
N 820 1900 820 1930 {}
N 820 1700 820 1600 {}
N 820 1930 820 1980 {}
N 780 1730 780 1840 {}
N 780 1840 780 1900 {}
N 820 1760 820 1840 {}
N 820 1840 820 1870 {}
N 600 1840 750 1840 {}
N 750 1840 780 1840 {}
N 820 1840 920 1840 {}
N 600 1600 820 1600 {}
N 120 1980 400 1980 {}
N 400 1980 600 1980 {}
N 600 1980 820 1980 {}
C {lab_pin.sym} -980 240 0 1 {name=l1 sig_type=std_logic lab=lon_buffered}
C {lab_pin.sym} -980 740 0 1 {name=l2 sig_type=std_logic lab=lop_buffered}
C {lab_pin.sym} -1020 500 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1020 880 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1280 1270 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 1270 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1280 1210 0 0 {name=l7 sig_type=std_logic lab=e180_stack}
C {lab_pin.sym} -580 1210 0 0 {name=l8 sig_type=std_logic lab=e0_stack}
C {lab_pin.sym} -1320 1150 0 0 {name=l9 sig_type=std_logic lab=nor90}
C {lab_pin.sym} -1040 1400 0 0 {name=l10 sig_type=std_logic lab=nor90}
C {lab_pin.sym} -620 1150 0 0 {name=l11 sig_type=std_logic lab=nor270}
C {lab_pin.sym} -340 1400 0 0 {name=l12 sig_type=std_logic lab=nor270}
C {lab_pin.sym} -300 1100 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 1480 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1280 1890 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 1890 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1280 1830 0 0 {name=l17 sig_type=std_logic lab=e90_stack}
C {lab_pin.sym} -580 1830 0 0 {name=l18 sig_type=std_logic lab=e270_stack}
C {lab_pin.sym} -1320 1770 0 0 {name=l19 sig_type=std_logic lab=nor0}
C {lab_pin.sym} -1040 2020 0 0 {name=l20 sig_type=std_logic lab=nor0}
C {lab_pin.sym} -620 1770 0 0 {name=l21 sig_type=std_logic lab=nor180}
C {lab_pin.sym} -340 2020 0 0 {name=l22 sig_type=std_logic lab=nor180}
C {lab_pin.sym} -300 1720 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 2100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 50 0 0 {name=l26 sig_type=std_logic lab=lon_buffered}
C {lab_pin.sym} 360 300 0 0 {name=l27 sig_type=std_logic lab=lon_buffered}
C {lab_pin.sym} 30 240 0 0 {name=l28 sig_type=std_logic lab=e0}
C {lab_wire.sym} 750 240 0 0 {name=l29 sig_type=std_logic lab=drive0}
C {lab_pin.sym} 820 0 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 380 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 770 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 70 110 0 0 {name=l33 sig_type=std_logic lab=shared_lon}
C {lab_pin.sym} 360 900 0 0 {name=l34 sig_type=std_logic lab=lon_buffered}
C {lab_pin.sym} 30 840 0 0 {name=l35 sig_type=std_logic lab=e180}
C {lab_wire.sym} 750 840 0 0 {name=l36 sig_type=std_logic lab=drive180}
C {lab_pin.sym} 820 600 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 980 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1270 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 1150 0 0 {name=l40 sig_type=std_logic lab=lop_buffered}
C {lab_pin.sym} 360 1400 0 0 {name=l41 sig_type=std_logic lab=lop_buffered}
C {lab_pin.sym} 30 1340 0 0 {name=l42 sig_type=std_logic lab=e90}
C {lab_wire.sym} 750 1340 0 0 {name=l43 sig_type=std_logic lab=drive90}
C {lab_pin.sym} 820 1100 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1480 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1770 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 70 1210 0 0 {name=l47 sig_type=std_logic lab=shared_lop}
C {lab_pin.sym} 360 1900 0 0 {name=l48 sig_type=std_logic lab=lop_buffered}
C {lab_pin.sym} 30 1840 0 0 {name=l49 sig_type=std_logic lab=e270}
C {lab_wire.sym} 750 1840 0 0 {name=l50 sig_type=std_logic lab=drive270}
C {lab_pin.sym} 820 1600 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1980 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} -430 1170 0 1 {name=l_e0_lift_d sig_type=std_logic lab=vdd}
C {lab_pin.sym} -470 1200 0 0 {name=l_e0_lift_g sig_type=std_logic lab=nor90}
C {lab_pin.sym} -430 1230 0 1 {name=l_e0_lift_s sig_type=std_logic lab=e0}
C {lab_pin.sym} -430 1200 0 1 {name=l_e0_lift_b sig_type=std_logic lab=vss}
C {lab_pin.sym} -1130 1170 0 1 {name=l_e180_lift_d sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1170 1200 0 0 {name=l_e180_lift_g sig_type=std_logic lab=nor270}
C {lab_pin.sym} -1130 1230 0 1 {name=l_e180_lift_s sig_type=std_logic lab=e180}
C {lab_pin.sym} -1130 1200 0 1 {name=l_e180_lift_b sig_type=std_logic lab=vss}
C {lab_pin.sym} -1130 1790 0 1 {name=l_e90_lift_d sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1170 1820 0 0 {name=l_e90_lift_g sig_type=std_logic lab=nor180}
C {lab_pin.sym} -1130 1850 0 1 {name=l_e90_lift_s sig_type=std_logic lab=e90}
C {lab_pin.sym} -1130 1820 0 1 {name=l_e90_lift_b sig_type=std_logic lab=vss}
C {lab_pin.sym} -430 1790 0 1 {name=l_e270_lift_d sig_type=std_logic lab=vdd}
C {lab_pin.sym} -470 1820 0 0 {name=l_e270_lift_g sig_type=std_logic lab=nor0}
C {lab_pin.sym} -430 1850 0 1 {name=l_e270_lift_s sig_type=std_logic lab=e270}
C {lab_pin.sym} -430 1820 0 1 {name=l_e270_lift_b sig_type=std_logic lab=vss}
T {lo input stages} -1450 -100 0 0 0.2 0.2 {}
T {one inverting stage per line from the other pin, so lop_buffered follows lop; pfet width balances duty between tt and ff_cold} -1450 410 0 0 0.2 0.2 {}
T {cross-coupled deskew inverters} -1120 -100 0 0 0.2 0.2 {}
T {weak cross-coupled pair, pulls lop and lon edges together} -1120 910 0 0 0.2 0.2 {}
T {output nor gates, top pfet shared by opposite phases} 0 -110 0 0 0.2 0.2 {}
T {lo nmos ends each pulse against the nor wire; wider narrows tt more than ff_cold} 400 415 0 0 0.2 0.2 {}
T {enable nmos holds the late wrong pulse down, so the latches keep count at tt; narrower widens tt more than ff_cold, as the lift shortens the wrong pulse} 120 395 0 0 0.2 0.2 {}
T {enable pfet wide for the nor rise against its wire, at the cost of enable load} 120 -60 0 0 0.2 0.2 {}
T {one pfet makes two rising edges, wide so the shared node sags little while a late enable lets the other gate draw} 120 -80 0 0 0.2 0.2 {}
T {enable latches} -1370 1000 0 0 0.2 0.2 {}
T {latch a, set by nor90 and reset by nor270; phase nmos pulls the enable down before the lo edge, else the nor rises late at 85 C} -1370 1030 0 0 0.2 0.2 {}
T {regular vt and minimum, holds only and lets the output rise early in the loop} -1270 1495 0 0 0.2 0.2 {}
T {phase input at the top, stack node stays charged; wide against the enable wire} -1180 1145 0 0 0.2 0.2 {}
T {enable-gated pfet, 11 um enough for the loop, less enable load} -1180 1265 0 0 0.2 0.2 {}
T {latch b, set by nor0 and reset by nor180} -1370 1650 0 0 0.2 0.2 {}
T {switch drivers} 540 -110 0 0 0.2 0.2 {}
T {first driver, scaled with the second; strong pfet so each phase falls on time at tt} 600 -35 0 0 0.2 0.2 {}
T {drives the 28 um switch and its wire, narrow for current; regular vt nmos slows the fall at tt more than at ff_cold, pfet sets the gap} 820 435 0 0 0.2 0.2 {}
T {10 fingers of 1.15 um: gate under 1 ps} -1275 334 0 0 0.12 0.12 {}
T {15 fingers of 1.5 um: gate under 1 ps} -1275 164 0 0 0.12 0.12 {}
T {10 fingers of 1.15 um: gate under 1 ps} -1275 834 0 0 0.12 0.12 {}
T {15 fingers of 1.5 um: gate under 1 ps} -1275 664 0 0 0.12 0.12 {}
T {one finger: gate under 1 ps} -1150 834 0 0 0.12 0.12 {}
T {one finger: gate under 1 ps} -1150 664 0 0 0.12 0.12 {}
T {one finger: gate under 1 ps} -1150 334 0 0 0.12 0.12 {}
T {one finger: gate under 1 ps} -1150 164 0 0 0.12 0.12 {}
T {5 fingers of 1.5 um: gate under 1 ps} 405 334 0 0 0.12 0.12 {}
T {4 fingers of 1.3 um: gate under 1 ps} 125 334 0 0 0.12 0.12 {}
T {8 fingers of 1.79 um: gate under 1 ps} 125 204 0 0 0.12 0.12 {}
T {5 fingers of 1.5 um: gate under 1 ps} 405 934 0 0 0.12 0.12 {}
T {4 fingers of 1.3 um: gate under 1 ps} 125 934 0 0 0.12 0.12 {}
T {8 fingers of 1.79 um: gate under 1 ps} 125 804 0 0 0.12 0.12 {}
T {5 fingers of 1.5 um: gate under 1 ps} 405 1434 0 0 0.12 0.12 {}
T {4 fingers of 1.3 um: gate under 1 ps} 125 1434 0 0 0.12 0.12 {}
T {8 fingers of 1.79 um: gate under 1 ps} 125 1304 0 0 0.12 0.12 {}
T {5 fingers of 1.5 um: gate under 1 ps} 405 1934 0 0 0.12 0.12 {}
T {4 fingers of 1.3 um: gate under 1 ps} 125 1934 0 0 0.12 0.12 {}
T {8 fingers of 1.79 um: gate under 1 ps} 125 1804 0 0 0.12 0.12 {}
T {34 fingers of 1.97 um: gate under 1 ps} 125 84 0 0 0.12 0.12 {}
T {34 fingers of 1.97 um: gate under 1 ps} 125 1184 0 0 0.12 0.12 {}
T {6 fingers of 1.95 um: gate under 1 ps} -995 1434 0 0 0.12 0.12 {}
T {one finger: gate under 1 ps} -1275 1434 0 0 0.12 0.12 {}
T {6 fingers of 1.82 um: gate under 1 ps} -1275 1184 0 0 0.12 0.12 {}
T {6 fingers of 2 um: gate under 1 ps} -1275 1304 0 0 0.12 0.12 {}
T {6 fingers of 1.95 um: gate under 1 ps} -295 1434 0 0 0.12 0.12 {}
T {one finger: gate under 1 ps} -575 1434 0 0 0.12 0.12 {}
T {6 fingers of 1.82 um: gate under 1 ps} -575 1184 0 0 0.12 0.12 {}
T {6 fingers of 2 um: gate under 1 ps} -575 1304 0 0 0.12 0.12 {}
T {6 fingers of 1.95 um: gate under 1 ps} -995 2054 0 0 0.12 0.12 {}
T {one finger: gate under 1 ps} -1275 2054 0 0 0.12 0.12 {}
T {6 fingers of 1.82 um: gate under 1 ps} -1275 1804 0 0 0.12 0.12 {}
T {6 fingers of 2 um: gate under 1 ps} -1275 1924 0 0 0.12 0.12 {}
T {6 fingers of 1.95 um: gate under 1 ps} -295 2054 0 0 0.12 0.12 {}
T {one finger: gate under 1 ps} -575 2054 0 0 0.12 0.12 {}
T {6 fingers of 1.82 um: gate under 1 ps} -575 1804 0 0 0.12 0.12 {}
T {6 fingers of 2 um: gate under 1 ps} -575 1924 0 0 0.12 0.12 {}
T {2 fingers of 1.4 um: gate under 1 ps} 605 334 0 0 0.12 0.12 {}
T {6 fingers of 1.5 um: gate under 1 ps} 605 164 0 0 0.12 0.12 {}
T {5 fingers of 1.5 um: gate under 1 ps} 825 334 0 0 0.12 0.12 {}
T {8 fingers of 1.5 um: gate under 1 ps} 825 164 0 0 0.12 0.12 {}
T {2 fingers of 1.4 um: gate under 1 ps} 605 1434 0 0 0.12 0.12 {}
T {6 fingers of 1.5 um: gate under 1 ps} 605 1264 0 0 0.12 0.12 {}
T {5 fingers of 1.5 um: gate under 1 ps} 825 1434 0 0 0.12 0.12 {}
T {8 fingers of 1.5 um: gate under 1 ps} 825 1264 0 0 0.12 0.12 {}
T {2 fingers of 1.4 um: gate under 1 ps} 605 934 0 0 0.12 0.12 {}
T {6 fingers of 1.5 um: gate under 1 ps} 605 764 0 0 0.12 0.12 {}
T {5 fingers of 1.5 um: gate under 1 ps} 825 934 0 0 0.12 0.12 {}
T {8 fingers of 1.5 um: gate under 1 ps} 825 764 0 0 0.12 0.12 {}
T {2 fingers of 1.4 um: gate under 1 ps} 605 1934 0 0 0.12 0.12 {}
T {6 fingers of 1.5 um: gate under 1 ps} 605 1764 0 0 0.12 0.12 {}
T {5 fingers of 1.5 um: gate under 1 ps} 825 1934 0 0 0.12 0.12 {}
T {8 fingers of 1.5 um: gate under 1 ps} 825 1764 0 0 0.12 0.12 {}
T {lift: follows the setting nor from vdd, so a latch whose two nors are high together is not held at ground; it stops near 1 V; about a third of the enable nmos} -650 1245 0 0 0.12 0.12 {}
T {2 fingers of 1.8 um: gate under 1 ps} -425 1235 0 0 0.12 0.12 {}
T {2 fingers of 1.8 um: gate under 1 ps} -1125 1235 0 0 0.12 0.12 {}
T {2 fingers of 1.8 um: gate under 1 ps} -1125 1855 0 0 0.12 0.12 {}
T {2 fingers of 1.8 um: gate under 1 ps} -425 1855 0 0 0.12 0.12 {}
