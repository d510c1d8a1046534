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
.nodeset v(xdut.xlo.xdivider.e0)=0 v(xdut.xlo.xdivider.e90)=0
+ v(xdut.xlo.xdivider.e180)={vdd} v(xdut.xlo.xdivider.e270)={vdd}
+ v(xdut.xlo.p0)={vdd} v(xdut.xlo.p90)=0 v(xdut.xlo.p180)=0 v(xdut.xlo.p270)=0
.ic v(xdut.xlo.xdivider.e0)=0 v(xdut.xlo.xdivider.e90)=0
+ v(xdut.xlo.xdivider.e180)={vdd} v(xdut.xlo.xdivider.e270)={vdd}

* the whole-circuit op does not converge from zero at ss_cold (tia), and the
* transient op that ngspice falls back on drops the .ic, so the baseband and
* bias lines get starting values
.nodeset v(bbip)=0.58 v(bbin)=0.58 v(bbqp)=0.58 v(bbqn)=0.58
+ v(xdut.bip)=0.58 v(xdut.bin)=0.58 v(xdut.bqp)=0.58 v(xdut.bqn)=0.58
+ v(xdut.vcm)=0.58 v(xdut.vbn)=0.8 v(xdut.vbp)=0.85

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
+ v(xdut.xlo.xdivider.e0) v(xdut.xlo.xdivider.nor90) v(xdut.xlo.xdivider.lop_buffered)
+ v(xdut.xlo.xdivider.lon_buffered)
tran 1p 12n 3.5n 2p

* loop_slack_ps: for every rise of e0 through vdd - |Vtp| in the window, the
* loop start is the fall of lop_buffered through vdd/2 that last precedes the
* rise of nor90 through vdd/2 before that e0 rise, and the deadline is the next
* fall of lon_buffered through vdd/2. The slack is the deadline less the e0 rise,
* the least over the window. |Vtp| is taken as 0.5 V, below the 0.6 V of the
* model at tt and ss_hot, so the check is strict.
let period = 1 / lo_hz
let threshold = vdd_op - 0.5
let half = vdd_op / 2
let cycles = floor((12e-9 - 3.5e-9 - 2 * period) / (2 * period))
let slack = 1
let slack_half = 1
let k = 2
while k <= cycles
  meas tran rise_e0 WHEN v(xdut.xlo.xdivider.e0)=$&threshold RISE=$&k
  let before = rise_e0 - period
  meas tran rise_nor WHEN v(xdut.xlo.xdivider.nor90)=$&half RISE=1 TD=$&before
  let before = rise_nor - period / 2
  meas tran fall_lop WHEN v(xdut.xlo.xdivider.lop_buffered)=$&half FALL=1 TD=$&before
  meas tran fall_lon WHEN v(xdut.xlo.xdivider.lon_buffered)=$&half FALL=1 TD=$&fall_lop
  meas tran half_e0 WHEN v(xdut.xlo.xdivider.e0)=$&half RISE=1 TD=$&fall_lop
  let margin = fall_lon - rise_e0
  if margin < slack
    let slack = margin
  end
  let margin = fall_lon - half_e0
  if margin < slack_half
    let slack_half = margin
  end
  let k = k + 1
end
let loop_slack_ps = slack * 1e12
print loop_slack_ps

* loop_slack_half_ps: the same loop to e0 through vdd/2. A p0 gate whose pfet
* stack is still on there is held low by its enable nmos, so the pulse ends by
* ratio rather than by cut-off
let loop_slack_half_ps = slack_half * 1e12
print loop_slack_half_ps

* peak_mv: the lowest top of any single phase pulse in the window
let peak = vdd_op * 2
foreach phase p0 p90 p180 p270
  let k = 1
  while k <= cycles
    meas tran rise_p WHEN v(xdut.xlo.$phase)=$&half RISE=$&k
    meas tran fall_p WHEN v(xdut.xlo.$phase)=$&half FALL=1 TD=$&rise_p
    meas tran top_p MAX v(xdut.xlo.$phase) FROM=$&rise_p TO=$&fall_p
    if top_p < peak
      let peak = top_p
    end
    let k = k + 1
  end
end
let peak_mv = peak * 1000
print peak_mv

* divider_ma: mean supply current over whole lo periods, less the held phase
let span_start = 12e-9 - 2 * cycles * period
meas tran supply_avg AVG i(vvdd) FROM=$&span_start TO=12e-9
let divider_ma = -supply_avg * 1000 - held_ma
print divider_ma

wrdata phases.dat v(xdut.xlo.p0) v(xdut.xlo.p90) v(xdut.xlo.p180) v(xdut.xlo.p270)
quit 0
.endc

.end
