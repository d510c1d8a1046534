s11 at rfin and lnta gm into rfmix, held phase
.include $ROOT/circuits/lo_core.spice
.include $ROOT/circuits/dunlin_quad.spice

vsupply vdd 0 {vdd}
vrf rfsrc 0 dc 0 ac 1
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
let drain = v(xdut.xlnta.drain)
echo "lnta_drain_v = $&drain"

* 1 V emf behind 50 ohm, so s11 = 2 v(rfin) - 1
ac lin 21 2.400e9 2.4835e9
let reflection_db = db(2 * v(rfin) - 1)
meas ac s11_db max reflection_db
set wr_singlescale
set wr_vecnames
wrdata s11.dat reflection_db

* cc branch current per available volt (half the emf)
let coupling = @c.xdut.xlnta.xcoutput.c1[capacitance]
let branch_current = 2 * pi * frequency * coupling * (v(xdut.xlnta.drain) - v(xdut.rfmix))
let transconductance = mag(branch_current) / 0.5
meas ac gm_s find transconductance at = 2.44e9
let gm_ms = 1e3 * gm_s
echo "gm_ms = $&gm_ms"
.endc
.end
