duty cycle, phase gap and enable loop of the windmill divider

.include $ROOT/circuits/lo_core.spice
.include $ROOT/circuits/dunlin_quad.spice

.param tlo = {1 / flo}
.param tstart = 200p
.param tedge = 25p

vvdd vdd 0 {vdd}
vflo flo_value 0 {flo}
vrf rfsource 0 0
rrf rfsource rfin 50

* lo starts from the held phase, lop high and lon low
vlop lopsource 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {tlo / 2 - tedge} {tlo})
vlon lonsource 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tlo / 2 - tedge} {tlo})
rlop lopsource lop 50
rlon lonsource lon 50

xdut rfin lop lon bbip bbin bbqp bbqn vdd 0 dunlin_quad
cbbip bbip 0 1p
cbbin bbin 0 1p
cbbqp bbqp 0 1p
cbbqn bbqn 0 1p

* held phase: p0 alone high
.ic v(xdut.xlo.e0)=0 v(xdut.xlo.e90)=0
+ v(xdut.xlo.e180)={vdd} v(xdut.xlo.e270)={vdd}

* the first newton solve must hold the latches, hence the shared held-phase
* nodesets
.include $ROOT/benches/front_nodesets.spice
.include $ROOT/benches/held_phase.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* a plain op can settle on the metastable point of the latches, so the held
* phase is read at the first point of a short transient, whose op the .ic holds
save v(xdut.xlo.p0) v(xdut.xlo.p90) v(xdut.xlo.p180) v(xdut.xlo.p270) v(vdd) i(vvdd) v(flo_value)
tran 1p 10p
setplot const
let held_ma = -tran1.i(vvdd)[0] * 1000
let held_p0 = tran1.v(xdut.xlo.p0)[0]
let held_p90 = tran1.v(xdut.xlo.p90)[0]
let held_p180 = tran1.v(xdut.xlo.p180)[0]
let held_p270 = tran1.v(xdut.xlo.p270)[0]
let vdd_op = tran1.v(vdd)[0]
let lo_hz = tran1.v(flo_value)[0]
print held_p0 held_p90 held_p180 held_p270
if held_p0 < vdd_op - 0.05 | held_p90 > 0.05 | held_p180 > 0.05 | held_p270 > 0.05
  echo "held phase not reached at the operating point"
  quit 1
end

save v(xdut.xlo.p0) v(xdut.xlo.p90) v(xdut.xlo.p180) v(xdut.xlo.p270) i(vvdd)
+ v(xdut.xlo.e0) v(xdut.xlo.nor90) v(xdut.xlo.lop_buffered) v(xdut.xlo.lon_buffered)
+ v(xdut.xlo.e90) v(xdut.xlo.e180) v(xdut.xlo.e270)
+ v(xdut.xlo.nor0) v(xdut.xlo.nor180) v(xdut.xlo.nor270)
+ v(lopsource) v(lonsource) v(lop) v(lon) i(vlop) i(vlon)
tran 1p 12n 3.5n 2p

* divider_ma: mean supply current over whole output periods, less the held phase
let period = 2 / lo_hz
let cycles = floor((12e-9 - 3.5e-9) / period)
let span_start = 12e-9 - cycles * period
meas tran supply_avg AVG i(vvdd) FROM=$&span_start TO=12e-9
let divider_ma = -supply_avg * 1000 - held_ma
print divider_ma

* loop slack, peak, wrong pulse, rail levels and the lo pins are taken from
* the written waveforms by the post step
echo "flo_hz $&lo_hz" > stimulus.txt
wrdata phases.dat v(xdut.xlo.p0) v(xdut.xlo.p90) v(xdut.xlo.p180) v(xdut.xlo.p270)
wrdata loop.dat v(xdut.xlo.e0) v(xdut.xlo.nor90) v(xdut.xlo.lop_buffered) v(xdut.xlo.lon_buffered)
wrdata nets.dat v(xdut.xlo.nor0) v(xdut.xlo.nor90) v(xdut.xlo.nor180) v(xdut.xlo.nor270)
+ v(xdut.xlo.e0) v(xdut.xlo.e90) v(xdut.xlo.e180) v(xdut.xlo.e270)
wrdata pins.dat v(lopsource) v(lop) i(vlop) v(lonsource) v(lon) i(vlon)
quit 0
.endc

.end
