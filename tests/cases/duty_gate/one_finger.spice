* lo_core, extracted by Magic
.subckt lo_core lop lon rfmix bip bqp bin bqn vdd vss
X0 xdivider_shared_lop lop_buffered vdd vdd sky130_fd_pr__pfet_01v8 ad=3.886 pd=27.38 as=3.886 ps=27.38
+ w=13.4 l=0.15
C0 lop_buffered vss 2.5f
.ends
.subckt bias vbn vbp vcm vdd vss
XMN_mirror vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
.ends
