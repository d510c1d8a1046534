* nodesets for the held phase: lop high, lon low, e0 and e90 low, e180 and e270 high
* the first newton solve must converge, because gmin stepping pulls the enable
* latches to their symmetric point and drops every nodeset
.nodeset v(xdut.xlo.e0)=0 v(xdut.xlo.e90)=0
.nodeset v(xdut.xlo.e180)={vdd} v(xdut.xlo.e270)={vdd}
.nodeset v(xdut.xlo.lop_buffered)={vdd}
.nodeset v(xdut.xlo.lon_buffered)=0
.nodeset v(xdut.xlo.nor0)={vdd} v(xdut.xlo.nor90)=0 v(xdut.xlo.nor180)=0 v(xdut.xlo.nor270)=0
.nodeset v(xdut.xlo.p0)={vdd} v(xdut.xlo.p90)=0 v(xdut.xlo.p180)=0 v(xdut.xlo.p270)=0
