.subckt mixer rfmix p0 p90 p180 p270 bip bqp bin bqn vss
XM0 bip p0 rfmix vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=28 nf=16 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XMN_nor0_enable nor0 e0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=7 nf=1 mult=1 m=1
XMP_phase0 p0 drive0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=28 nf=4 mult=1 m=1
.ends
