.subckt lo_core lop lon rfmix bip bqp bin bqn vdd vss
X0 xdivider_shared_lop lop_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=13.4 l=0.15
.ends
.subckt lo_core lop lon rfmix bip bqp bin bqn vdd vss
xdivider lop lon p0 p90 p180 p270 e0 e90 e180 e270 nor0 nor90 nor180 nor270
+ lop_buffered lon_buffered vdd vss divider
.ends lo_core
