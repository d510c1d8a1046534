bias and tia start-up after a supply ramp, lo held
.include $ROOT/circuits/lo_core.spice
.include $ROOT/circuits/dunlin_quad.spice

.param tsettle = 5u
.param supply_start = {vdd}
.param output_start = 0
.csparam supply_level = {vdd}
.csparam ramp_stop = {tramp + tsettle}
.csparam ramp_step = {(tramp + tsettle) / 4000}

vsupply vdd 0 pwl(0 {supply_start} {tramp} {vdd})
vrf rfsrc 0 0
rrf rfsrc rfin 50
vlop lopsrc 0 pwl(0 {supply_start} {tramp} {vdd})
rlop lopsrc lop 50
vlon lonsrc 0 0
rlon lonsrc lon 50
xdut rfin lop lon bbip bbin bbqp bbqn vdd 0 dunlin_quad
cbip bbip 0 1p
cbin bbin 0 1p
cbqp bbqp 0 1p
cbqn bbqn 0 1p

* intended state for the reference operating point
.include $ROOT/benches/front_nodesets.spice
.include $ROOT/benches/held_phase.spice

* tia start state. the ramp run starts every node at zero with the supply.
* the second run starts with the supply up and both tias latched: outputs and
* inputs at vdd, first-stage outputs low, second stage off
.ic v(bbip)={output_start} v(bbin)={output_start} v(bbqp)={output_start} v(bbqn)={output_start}
.ic v(xdut.bip)={output_start} v(xdut.bin)={output_start} v(xdut.bqp)={output_start} v(xdut.bqn)={output_start}
.ic v(xdut.xtia_i.first_p)=0 v(xdut.xtia_i.first_n)=0 v(xdut.xtia_q.first_p)=0 v(xdut.xtia_q.first_n)=0

.control
set num_threads=1
save v(xdut.xbias.degenerate) v(xdut.vcm) v(bbip) v(bbin) v(bbqp) v(bbqn) v(vdd)
* the drop across the bias resistor stands for the reference current,
* so the ratio does not depend on the resistor corner
op
let reference = v(xdut.xbias.degenerate)
if reference lt 0.02
  echo "reference operating point is not the intended state"
  quit 1
end
set reference = $&reference

* plain ramp
alterparam supply_start = 0
reset
tran $&ramp_step $&ramp_stop
if v(vdd)[0] gt 0.01
  echo "supply does not start at zero"
  quit 1
end
let iref_ratio = v(xdut.xbias.degenerate)[length(time) - 1] / $reference
let error_ip = abs(v(bbip) - v(xdut.vcm))
let error_in = abs(v(bbin) - v(xdut.vcm))
let error_qp = abs(v(bbqp) - v(xdut.vcm))
let error_qn = abs(v(bbqn) - v(xdut.vcm))
let last = length(time) - 1
let worst = max(error_ip[last], max(error_in[last], max(error_qp[last], error_qn[last]))) * 1000
echo "iref_ratio = $&iref_ratio"
echo "tia_output_error_mv = $&worst"

* latched outputs
alterparam supply_start = $&supply_level
alterparam output_start = $&supply_level
reset
tran 1n 5u
if v(bbip)[0] lt v(vdd)[0] - 0.05
  echo "outputs do not start latched"
  quit 1
end
let error_ip = abs(v(bbip) - v(xdut.vcm))
let error_in = abs(v(bbin) - v(xdut.vcm))
let error_qp = abs(v(bbqp) - v(xdut.vcm))
let error_qn = abs(v(bbqn) - v(xdut.vcm))
let last = length(time) - 1
let worst = max(error_ip[last], max(error_in[last], max(error_qp[last], error_qn[last]))) * 1000
echo "tia_output_error_mv = $&worst"
.endc
.end
