.subckt mixer rfmix p0 p90 p180 p270 bip bqp bin bqn vss
XM0 bip p0 rfmix vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=28 nf=16 mult=1 m=1
XM90 bqp p90 rfmix vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=28 nf=8 mult=1 m=1
.ends
