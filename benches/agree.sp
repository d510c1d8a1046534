dunlin-quad model agreement, 2.440 GHz tone against a 2.420 GHz lo, transient
.include $ROOT/circuits/lo_core.spice
.include $ROOT/circuits/dunlin_quad.spice

* -50 dBm available from 50 ohm is 1 mV amplitude, so 2 mV of emf; 20 MHz baseband
.param frf = 2.440e9 flo = 4.840e9 available = 1m
* 100 ns record, two baseband periods, after 250 ns of settling
.param lo_delay = 2n settle = 250n stop = 350n
.param lo_period = {1 / flo}
.csparam frf = {frf}
.csparam flo = {flo}
.csparam available = {available}
.csparam lo_delay = {lo_delay}
.csparam settle = {settle}
.csparam stop = {stop}
.csparam supply = {vdd}

xdut rfin lop lon bbip bbin bbqp bbqn vdd 0 dunlin_quad
vsupply vdd 0 {vdd}
vrf rf_source 0 dc 0 sin(0 {2 * available} {frf} {lo_delay})
rrf rf_source rfin 50
vlop lop_source 0 pulse({vdd} 0 {lo_delay} 25p 25p {lo_period / 2 - 25p} {lo_period})
vlon lon_source 0 pulse(0 {vdd} {lo_delay} 25p 25p {lo_period / 2 - 25p} {lo_period})
rlop lop_source lop 50
rlon lon_source lon 50
cload_ip bbip 0 1p
cload_in bbin 0 1p
cload_qp bbqp 0 1p
cload_qn bbqn 0 1p

.include $ROOT/benches/front_nodesets.spice
.include $ROOT/benches/held_phase.spice

* start in the held phase so the divider cannot stay symmetric
.ic v(xdut.xlo.e0)=0 v(xdut.xlo.e90)=0
.ic v(xdut.xlo.e180)={vdd} v(xdut.xlo.e270)={vdd}

.save v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.xlnta.drain) v(xdut.rfmix)
.save v(xdut.xlo.p0) v(xdut.xlo.p90) v(xdut.xlo.p180) v(xdut.xlo.p270)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let held = abs(v(xdut.xlo.p0) - supply) lt 0.05 and abs(v(xdut.xlo.p90)) lt 0.05 and abs(v(xdut.xlo.p180)) lt 0.05 and abs(v(xdut.xlo.p270)) lt 0.05
if held = 0
  echo "held phase not reached at the operating point"
  quit 1
end
let coupling = @c.xdut.xlnta.xcoutput.c1[capacitance]
* a vector stays with the op plot, so the value goes on as a variable
set coupling = $&coupling

tran 2p $&stop 0 4p
if length(time) lt 10
  echo "tran failed"
  quit 1
end
echo "flo_hz $&flo" > stimulus.txt
echo "frf_hz $&frf" >> stimulus.txt
echo "available_v $&available" >> stimulus.txt
echo "lo_delay_s $&lo_delay" >> stimulus.txt
echo "coupling_f $coupling" >> stimulus.txt

* baseband on a 0.5 ns grid and the cc terminals on a 2.5 ps grid over the record,
* phases on a 1 ps grid at the end
set window_start = $&settle
set window_stop = $&stop
let phase_start = stop - 2.5n
set phase_start = $&phase_start
setplot new
compose time start=$window_start stop=$window_stop step=0.5n
settype time time
setscale time
let bbip = interpolate(tran1.v(bbip))
let bbin = interpolate(tran1.v(bbin))
let bbqp = interpolate(tran1.v(bbqp))
let bbqn = interpolate(tran1.v(bbqn))
wrdata baseband.dat bbip bbin bbqp bbqn
setplot new
compose time start=$window_start stop=$window_stop step=2.5p
settype time time
setscale time
let drain = interpolate(tran1.v(xdut.xlnta.drain))
let rfmix = interpolate(tran1.v(xdut.rfmix))
wrdata coupling.dat drain rfmix
setplot new
compose time start=$phase_start stop=$window_stop step=1p
settype time time
setscale time
let p0 = interpolate(tran1.v(xdut.xlo.p0))
let p90 = interpolate(tran1.v(xdut.xlo.p90))
let p180 = interpolate(tran1.v(xdut.xlo.p180))
let p270 = interpolate(tran1.v(xdut.xlo.p270))
wrdata phases.dat p0 p90 p180 p270
.endc
.end
