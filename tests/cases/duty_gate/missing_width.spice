.subckt lo_core lop lon rfmix bip bqp bin bqn vdd vss
X0 bip p0 rfmix vss sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.58 as=1.015 ps=7.58 l=0.15
.ends
