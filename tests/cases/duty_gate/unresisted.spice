.subckt lo_core lop lon rfmix bip bqp bin bqn vdd vss
X0 bip x0_gate rfmix vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15
rgate_x0 p0 x0_gate 374.889
X1 bip p0 rfmix vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.15
.ends
