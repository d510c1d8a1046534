.subckt lo_core lop lon rfmix bip bqp bin bqn vdd vss
X1 lon_buffered lop_buffered vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X0 xdivider_shared_lop lop_buffered vdd vdd sky130_fd_pr__pfet_01v8 ad=3.886 pd=27.38 as=3.886 ps=27.38 w=13.4 l=0.15
.ends
