.subckt lo_core lop lon rfmix bip bqp bin bqn vdd vss
X0 bip p0 rfmix vss sky130_fd_pr__nfet_01v8_lvt ad=8.12 pd=60.64 as=8.12 ps=60.64 w=28 l=0.15
X1 nor0 e0 vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.03 pd=14.58 as=2.03 ps=14.58 w=7 l=0.15
.ends
