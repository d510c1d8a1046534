tia loop stability, differential and common mode, held phase
.include $ROOT/circuits/lo_core.spice
.include $ROOT/circuits/dunlin_quad.spice

* tian's method: each tia has a 0 V probe in series between its second-stage
* drains and its outputs, a plain wire in normal operation. one ac run drives
* the probes (tv = -v(drain) / v(output)), one injects current at the outputs
* (ti = -i(probe) / i(load)), and t = (tv ti - 1) / (tv + ti + 2) is the return
* ratio at the probe, which every loop of the tia (rf and cf, cmfb, miller)
* passes through. differential mode drives the two sides in antiphase,
* common mode in phase.

vsupply vdd 0 {vdd}
vrf rfsrc 0 0
rrf rfsrc rfin 50
vlop lopsrc 0 {vdd}
rlop lopsrc lop 50
vlon lonsrc 0 0
rlon lonsrc lon 50
xdut rfin lop lon bbip bbin bbqp bbqn vdd 0 dunlin_quad
cbip bbip 0 1p
cbin bbin 0 1p
cbqp bbqp 0 1p
cbqn bbqn 0 1p

* current injection at the outputs
iinject_ip 0 bbip dc 0 ac 0
iinject_in 0 bbin dc 0 ac 0
iinject_qp 0 bbqp dc 0 ac 0
iinject_qn 0 bbqn dc 0 ac 0

.include $ROOT/benches/front_nodesets.spice
.include $ROOT/benches/held_phase.spice

.control
set num_threads=1
op
let p0 = v(xdut.xlo.p0)
let p90 = v(xdut.xlo.p90)
let p180 = v(xdut.xlo.p180)
let p270 = v(xdut.xlo.p270)
let supply = v(vdd)
echo "phase_p0_v = $&p0"
echo "phase_p90_v = $&p90"
echo "phase_p180_v = $&p180"
echo "phase_p270_v = $&p270"
let held = abs(p0 - supply) lt 0.05 and abs(p90) lt 0.05 and abs(p180) lt 0.05 and abs(p270) lt 0.05
if held = 0
  echo "held phase not reached at the operating point"
  quit 1
end

* tia i, differential mode
alter @v.xdut.xtia_i.vprobe_p[acmag] = 1
alter @v.xdut.xtia_i.vprobe_n[acmag] = 1
alter @v.xdut.xtia_i.vprobe_n[acphase] = 180
ac dec 40 1k 3g
let tv = -(v(xdut.xtia_i.drain_p) - v(xdut.xtia_i.drain_n)) / (v(bbip) - v(bbin))
set voltage_plot = $curplot
alter @v.xdut.xtia_i.vprobe_p[acmag] = 0
alter @v.xdut.xtia_i.vprobe_n[acmag] = 0
alter @iinject_ip[acmag] = 1
alter @iinject_in[acmag] = 1
alter @iinject_in[acphase] = 180
ac dec 40 1k 3g
alter @iinject_ip[acmag] = 0
alter @iinject_in[acmag] = 0
let forward = i(v.xdut.xtia_i.vprobe_p) - i(v.xdut.xtia_i.vprobe_n)
let ti = -forward / (forward + 2)
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * ph(loop)
let crossover = 0
let phase_at = -180
meas ac crossover when loop_db = 0 fall = last
meas ac phase_at find loop_phase at = crossover
let margin = 180 + phase_at
if phase_at > 0
  let margin = phase_at - 180
end
let low = loop_db[0]
echo "tia i dm: low-frequency loop gain $&low dB, crossover $&crossover Hz"
echo "pm_deg = $&margin"

* tia i, common mode
alter @v.xdut.xtia_i.vprobe_p[acmag] = 1
alter @v.xdut.xtia_i.vprobe_n[acmag] = 1
alter @v.xdut.xtia_i.vprobe_n[acphase] = 0
ac dec 40 1k 3g
let tv = -(v(xdut.xtia_i.drain_p) + v(xdut.xtia_i.drain_n)) / (v(bbip) + v(bbin))
set voltage_plot = $curplot
alter @v.xdut.xtia_i.vprobe_p[acmag] = 0
alter @v.xdut.xtia_i.vprobe_n[acmag] = 0
alter @iinject_ip[acmag] = 1
alter @iinject_in[acmag] = 1
alter @iinject_in[acphase] = 0
ac dec 40 1k 3g
alter @iinject_ip[acmag] = 0
alter @iinject_in[acmag] = 0
let forward = i(v.xdut.xtia_i.vprobe_p) + i(v.xdut.xtia_i.vprobe_n)
let ti = -forward / (forward + 2)
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * ph(loop)
let crossover = 0
let phase_at = -180
meas ac crossover when loop_db = 0 fall = last
meas ac phase_at find loop_phase at = crossover
let margin = 180 + phase_at
if phase_at > 0
  let margin = phase_at - 180
end
let low = loop_db[0]
echo "tia i cm: low-frequency loop gain $&low dB, crossover $&crossover Hz"
echo "pm_cm_deg = $&margin"

* tia q, differential mode
alter @v.xdut.xtia_q.vprobe_p[acmag] = 1
alter @v.xdut.xtia_q.vprobe_n[acmag] = 1
alter @v.xdut.xtia_q.vprobe_n[acphase] = 180
ac dec 40 1k 3g
let tv = -(v(xdut.xtia_q.drain_p) - v(xdut.xtia_q.drain_n)) / (v(bbqp) - v(bbqn))
set voltage_plot = $curplot
alter @v.xdut.xtia_q.vprobe_p[acmag] = 0
alter @v.xdut.xtia_q.vprobe_n[acmag] = 0
alter @iinject_qp[acmag] = 1
alter @iinject_qn[acmag] = 1
alter @iinject_qn[acphase] = 180
ac dec 40 1k 3g
alter @iinject_qp[acmag] = 0
alter @iinject_qn[acmag] = 0
let forward = i(v.xdut.xtia_q.vprobe_p) - i(v.xdut.xtia_q.vprobe_n)
let ti = -forward / (forward + 2)
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * ph(loop)
let crossover = 0
let phase_at = -180
meas ac crossover when loop_db = 0 fall = last
meas ac phase_at find loop_phase at = crossover
let margin = 180 + phase_at
if phase_at > 0
  let margin = phase_at - 180
end
let low = loop_db[0]
echo "tia q dm: low-frequency loop gain $&low dB, crossover $&crossover Hz"
echo "pm_deg = $&margin"

* tia q, common mode
alter @v.xdut.xtia_q.vprobe_p[acmag] = 1
alter @v.xdut.xtia_q.vprobe_n[acmag] = 1
alter @v.xdut.xtia_q.vprobe_n[acphase] = 0
ac dec 40 1k 3g
let tv = -(v(xdut.xtia_q.drain_p) + v(xdut.xtia_q.drain_n)) / (v(bbqp) + v(bbqn))
set voltage_plot = $curplot
alter @v.xdut.xtia_q.vprobe_p[acmag] = 0
alter @v.xdut.xtia_q.vprobe_n[acmag] = 0
alter @iinject_qp[acmag] = 1
alter @iinject_qn[acmag] = 1
alter @iinject_qn[acphase] = 0
ac dec 40 1k 3g
alter @iinject_qp[acmag] = 0
alter @iinject_qn[acmag] = 0
let forward = i(v.xdut.xtia_q.vprobe_p) + i(v.xdut.xtia_q.vprobe_n)
let ti = -forward / (forward + 2)
let tv = {$voltage_plot}.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * ph(loop)
let crossover = 0
let phase_at = -180
meas ac crossover when loop_db = 0 fall = last
meas ac phase_at find loop_phase at = crossover
let margin = 180 + phase_at
if phase_at > 0
  let margin = phase_at - 180
end
let low = loop_db[0]
echo "tia q cm: low-frequency loop gain $&low dB, crossover $&crossover Hz"
echo "pm_cm_deg = $&margin"
.endc
.end
