dunlin-quad conversion gain, 2.440 GHz tone against a 2.439 GHz lo, transient
.include $ROOT/circuits/lo_core.spice
.include $ROOT/circuits/dunlin_quad.spice

* -50 dBm available from 50 ohm is 1 mV amplitude, so 2 mV of emf
.param frf = 2.440e9 flo = 4.878e9 available = 1m
* half a baseband period after settling, fitted as one rotating phasor
.param lo_delay = 2n settle = 250n stop = 750n
.param lo_period = {1 / flo}
.csparam frf = {frf}
.csparam flo = {flo}
.csparam available = {available}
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
.include $ROOT/benches/switch_replica.spice

* start in the held phase so the divider cannot stay symmetric
.ic v(xdut.xlo.e0)=0 v(xdut.xlo.e90)=0
.ic v(xdut.xlo.e180)={vdd} v(xdut.xlo.e270)={vdd}

.save v(bbip) v(bbin) v(bbqp) v(bbqn) i(vsupply)
.save v(xdut.xlo.p0) v(xdut.xlo.p90) v(xdut.xlo.p180) v(xdut.xlo.p270)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* headroom at the held operating point: least vds - vdsat in the signal path,
* and the on switch's overdrive above vcm
op
let held = abs(v(xdut.xlo.p0) - supply) lt 0.05 and abs(v(xdut.xlo.p90)) lt 0.05 and abs(v(xdut.xlo.p180)) lt 0.05 and abs(v(xdut.xlo.p270)) lt 0.05
if held = 0
  echo "held phase not reached at the operating point"
  quit 1
end
let least = 10
foreach device m.xdut.xlnta.xmnmos.msky130_fd_pr__nfet_01v8 m.xdut.xlnta.xmpmos.msky130_fd_pr__pfet_01v8 m.xdut.xtia_i.xm1.msky130_fd_pr__pfet_01v8_lvt m.xdut.xtia_i.xm2.msky130_fd_pr__pfet_01v8_lvt m.xdut.xtia_i.xm3.msky130_fd_pr__pfet_01v8_lvt m.xdut.xtia_i.xm4.msky130_fd_pr__nfet_01v8 m.xdut.xtia_i.xm5.msky130_fd_pr__nfet_01v8 m.xdut.xtia_i.xm6.msky130_fd_pr__nfet_01v8 m.xdut.xtia_i.xm7.msky130_fd_pr__nfet_01v8 m.xdut.xtia_i.xm8.msky130_fd_pr__pfet_01v8_lvt m.xdut.xtia_i.xm9.msky130_fd_pr__pfet_01v8_lvt m.xdut.xtia_q.xm1.msky130_fd_pr__pfet_01v8_lvt m.xdut.xtia_q.xm2.msky130_fd_pr__pfet_01v8_lvt m.xdut.xtia_q.xm3.msky130_fd_pr__pfet_01v8_lvt m.xdut.xtia_q.xm4.msky130_fd_pr__nfet_01v8 m.xdut.xtia_q.xm5.msky130_fd_pr__nfet_01v8 m.xdut.xtia_q.xm6.msky130_fd_pr__nfet_01v8 m.xdut.xtia_q.xm7.msky130_fd_pr__nfet_01v8 m.xdut.xtia_q.xm8.msky130_fd_pr__pfet_01v8_lvt m.xdut.xtia_q.xm9.msky130_fd_pr__pfet_01v8_lvt
  let margin = abs(@{$device}[vds]) - abs(@{$device}[vdsat])
  if margin lt least
    let least = margin
    set worst = $device
  end
end
let switch_overdrive = @m.xreplica.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xreplica.msky130_fd_pr__nfet_01v8_lvt[vth]
if switch_overdrive lt least
  let least = switch_overdrive
  set worst = p0_switch
end
let headroom_mv = least * 1e3
echo "headroom_mv = $&headroom_mv"
echo "headroom device: $worst"

tran 2p $&stop 0 4p
if length(time) < 10
  echo "tran failed"
  quit 1
end

* whole lo periods from the end of settling
let periods = floor((stop - settle) * flo / 2)
let start = stop - periods * 2 / flo
meas tran supply_current avg i(vsupply) from=$&start to=$&stop
let power_mw = -supply_current * supply * 1e3
echo "power_mw = $&power_mw"

echo "flo_hz $&flo" > stimulus.txt
echo "frf_hz $&frf" >> stimulus.txt
echo "available_v $&available" >> stimulus.txt

* baseband on a 0.5 ns grid from the end of settling, phases on a 1 ps grid at the end
set window_start = $&start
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
