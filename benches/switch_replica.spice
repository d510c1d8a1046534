* one mixer switch of the drawn size, gate at p0 and channel at rfmix, on nodes of
* its own so that it loads nothing; benches read its threshold here because the
* devices of an extracted lo_core are renumbered
breplica_gate replica_gate 0 v=v(xdut.xlo.p0)
breplica_channel replica_channel 0 v=v(xdut.rfmix)
xreplica replica_channel replica_gate replica_channel 0 sky130_fd_pr__nfet_01v8_lvt
+ L=0.15 W=28 nf=16 ad=4.06 as=4.5675 pd=32.64 ps=36.72 nrd=0.01036 nrs=0.01036
+ sa=0 sb=0 sd=0 mult=1 m=1
