divider start from all four enables low, the lo running from the first instant

.include $ROOT/circuits/lo_core.spice
.include $ROOT/circuits/dunlin_quad.spice

* tramp: supply ramp from 0 v, none at 0, where the enables start low by .ic;
* pause: both lo pins held high for this long from tpause, none at 0
.param tramp = 0
.param pause = 0
.param tpause = 3n
.param tlo = {1 / flo}
.param tedge = 25p
* the phases are written over the last 8 ns of a run 16 ns past the ramp and pause
.csparam run_stop = {tramp + pause + 16n}
.csparam write_start = {tramp + pause + 8n}
* each parameter that a row sets, by its bare name, as signoff asks
.csparam ramp_time = {tramp}
.csparam pause_time = {pause}
.csparam lo_frequency = {flo}

* the ramp ends a quarter lo period after tramp: its corner on an lo edge
* (1 us is 4970 lo periods) stopped ngspice with timestep too small
vvdd vdd 0 pwl(0 {tramp > 0 ? 0 : vdd} {tramp > 0 ? tramp + tlo / 4 : 1p} {vdd})
vrf rfsource 0 0
rrf rfsource rfin 50

* lo buffer on the supply: unit square waves scaled by vdd, both raised to the
* rail over the pause; lop falls first, at the first instant
vlop_unit lop_unit 0 pulse(1 0 0 {tedge} {tedge} {tlo / 2 - tedge} {tlo})
vlon_unit lon_unit 0 pulse(0 1 0 {tedge} {tedge} {tlo / 2 - tedge} {tlo})
vpause pause_unit 0 pwl(0 0 {tpause} 0 {tpause + tedge} {pause > 0 ? 1 : 0}
+ {tpause + tedge + pause} {pause > 0 ? 1 : 0} {tpause + 2 * tedge + pause} 0)
blop lop_drive 0 v = v(vdd) * max(v(lop_unit), v(pause_unit))
blon lon_drive 0 v = v(vdd) * max(v(lon_unit), v(pause_unit))
vlop lop_drive lopsource 0
vlon lon_drive lonsource 0
rlop lopsource lop 50
rlon lonsource lon 50

xdut rfin lop lon bbip bbin bbqp bbqn vdd 0 dunlin_quad
cbbip bbip 0 1p
cbbin bbin 0 1p
cbbqp bbqp 0 1p
cbbqn bbqn 0 1p

* no held phase: every enable starts low
.ic v(xdut.xlo.e0)=0 v(xdut.xlo.e90)=0 v(xdut.xlo.e180)=0 v(xdut.xlo.e270)=0
.include $ROOT/benches/front_nodesets.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xlo.p0) v(xdut.xlo.p90) v(xdut.xlo.p180) v(xdut.xlo.p270)
tran 1p $&run_stop $&write_start 2p
wrdata phases.dat v(xdut.xlo.p0) v(xdut.xlo.p90) v(xdut.xlo.p180) v(xdut.xlo.p270)
quit 0
.endc

.end
