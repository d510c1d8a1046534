* nodesets of the bias, lnta and both tias, which every whole-circuit bench
* includes: from a cold start the tia does not converge, hence the nodesets
* inside it and more newton iterations than the default before gmin stepping
.options itl1=1000
.nodeset v(xdut.xbias.gate_n)=0.7 v(xdut.xbias.kick)=0 v(xdut.vbp)={vdd - 0.7}
.nodeset v(xdut.vcm)=0.55 v(xdut.vbn)=0.76 v(xdut.xlnta.nmos_gate)=0.76
.nodeset v(xdut.xlnta.drain)={vdd - 0.8} v(xdut.xlnta.pmos_gate)={vdd - 0.8}
.nodeset v(bbip)=0.55 v(bbin)=0.55 v(bbqp)=0.55 v(bbqn)=0.55
.nodeset v(xdut.bip)=0.55 v(xdut.bin)=0.55 v(xdut.bqp)=0.55 v(xdut.bqn)=0.55 v(xdut.rfmix)=0.55
.nodeset v(xdut.xtia_i.first_p)=0.73 v(xdut.xtia_i.first_n)=0.73 v(xdut.xtia_q.first_p)=0.73 v(xdut.xtia_q.first_n)=0.73
.nodeset v(xdut.xtia_i.comp_p)=0.73 v(xdut.xtia_i.comp_n)=0.73 v(xdut.xtia_q.comp_p)=0.73 v(xdut.xtia_q.comp_n)=0.73
.nodeset v(xdut.xtia_i.tail)=1.15 v(xdut.xtia_q.tail)=1.15 v(xdut.xtia_i.cm_gate)=0.8 v(xdut.xtia_q.cm_gate)=0.8
.nodeset v(xdut.xtia_i.cm_tail)=1.33 v(xdut.xtia_q.cm_tail)=1.33 v(xdut.xtia_i.sense)=0.55 v(xdut.xtia_q.sense)=0.55
