dunlin-quad out-of-band iip3, tones at 10 and 19 MHz offset, transient
.include $ROOT/circuits/lo_core.spice
.include $ROOT/circuits/dunlin_quad.spice

* two -24 dBm tones (20 mV available amplitude) and a -64 dBm in-band pilot
* (0.2 mV) that gives the gain at baseband; the product 2 f1 - f2 falls at +1 MHz.
* the pilot sits at +2 MHz so that 1 us holds whole periods of every tone; the
* tia droops about 0.7 dB more there than at 1 MHz, so iip3 reads about 0.35 dB low
.param flo = 4.880e9 frf1 = 2.450e9 frf2 = 2.459e9 fpilot = 2.442e9
.param tone = 20m pilot = 0.2m
.param lo_delay = 2n settle = 250n stop = 1.25u
.param lo_period = {1 / flo}
.csparam flo = {flo}
.csparam frf1 = {frf1}
.csparam frf2 = {frf2}
.csparam fpilot = {fpilot}
.csparam tone = {tone}
.csparam pilot = {pilot}
.csparam settle = {settle}
.csparam stop = {stop}

xdut rfin lop lon bbip bbin bbqp bbqn vdd 0 dunlin_quad
vsupply vdd 0 {vdd}
vtone1 rf_source tone_mid dc 0 sin(0 {2 * tone} {frf1} {lo_delay})
vtone2 tone_mid pilot_mid dc 0 sin(0 {2 * tone} {frf2} {lo_delay})
vpilot pilot_mid 0 dc 0 sin(0 {2 * pilot} {fpilot} {lo_delay})
rrf rf_source rfin 50
vlop lop_source 0 pulse({vdd} 0 {lo_delay} 25p 25p {lo_period / 2 - 25p} {lo_period})
vlon lon_source 0 pulse(0 {vdd} {lo_delay} 25p 25p {lo_period / 2 - 25p} {lo_period})
rlop lop_source lop 50
rlon lon_source lon 50
cload_ip bbip 0 1p
cload_in bbin 0 1p
cload_qp bbqp 0 1p
cload_qn bbqn 0 1p

.ic v(xdut.xlo.e0)=0 v(xdut.xlo.e90)=0
.ic v(xdut.xlo.e180)={vdd} v(xdut.xlo.e270)={vdd}

.save v(bbip) v(bbin) v(bbqp) v(bbqn)
.save v(xdut.xlo.p0) v(xdut.xlo.p90) v(xdut.xlo.p180) v(xdut.xlo.p270)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p $&stop 0 4p
echo "flo_hz $&flo" > stimulus.txt
echo "frf1_hz $&frf1" >> stimulus.txt
echo "frf2_hz $&frf2" >> stimulus.txt
echo "fpilot_hz $&fpilot" >> stimulus.txt
echo "tone_v $&tone" >> stimulus.txt
echo "pilot_v $&pilot" >> stimulus.txt

let start = stop - 1u
let phase_start = stop - 2.5n
set window_start = $&start
set window_stop = $&stop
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
