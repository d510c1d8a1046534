import math
import os
import re
import subprocess
import sys
from pathlib import Path

from dunlin import measure, post

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY_RF = 2.44e9
FREQUENCY_LO = 2 * 2.439e9
FREQUENCY_BASEBAND = 1e6
HOLD_TOLERANCE = 0.05

DECK = """supply ripple ratio, held phase
.include {header}
.include {netlist}
.include {root}/circuits/lo_core.spice
.include {root}/circuits/dunlin_quad.spice

xdut rfin lop lon bbip bbin bbqp bbqn vdd 0 dunlin_quad
vsupply vdd 0 dc {{vdd}} ac 0
vrf rf_source 0 dc 0 ac 0
rrf rf_source rfin 50

* lo held at lop high, then running after 1 ns for the duty transient
vlop lop_source 0 pulse({{vdd}} 0 1n 25p 25p {half_period} {period})
vlon lon_source 0 pulse(0 {{vdd}} 1n 25p 25p {half_period} {period})
rlop lop_source lop 50
rlon lon_source lon 50
cload_ip bbip 0 1p
cload_in bbin 0 1p
cload_qp bbqp 0 1p
cload_qn bbqn 0 1p

* test current into the i and q tia inputs, off but for its own analysis
iinject_i xdut.bin xdut.bip dc 0 ac 0
iinject_q xdut.bqn xdut.bqp dc 0 ac 0

.include {root}/benches/front_nodesets.spice
.include {root}/benches/held_phase.spice
.include {root}/benches/switch_replica.spice
.ic v(xdut.xlo.e0)=0 v(xdut.xlo.e90)=0
.ic v(xdut.xlo.e180)={{vdd}} v(xdut.xlo.e270)={{vdd}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "phases $&v(xdut.xlo.p0) $&v(xdut.xlo.p90) $&v(xdut.xlo.p180) $&v(xdut.xlo.p270)" > operating.txt
echo "vcm $&v(xdut.vcm)" >> operating.txt
echo "threshold $&@m.xreplica.msky130_fd_pr__nfet_01v8_lvt[vth]" >> operating.txt

alter vsupply acmag=1
ac lin 1 {baseband} {baseband}
let ripple_i = mag(v(bbip) - v(bbin))
let ripple_q = mag(v(bbqp) - v(bbqn))
echo "ripple_i $&ripple_i" > ac.txt
echo "ripple_q $&ripple_q" >> ac.txt

alter vsupply acmag=0
alter vrf acmag=1
ac lin 1 {rf} {rf}
* rf current into rfmix through cc, per volt of emf
let coupling = @c.xdut.xlnta.xcoutput.c1[capacitance]
let rf_current = mag(2 * pi * frequency * coupling * (v(xdut.xlnta.drain) - v(xdut.rfmix)))
echo "rf_current $&rf_current" >> ac.txt

alter vrf acmag=0
alter iinject_i acmag=1
alter iinject_q acmag=1
ac lin 1 {baseband} {baseband}
let transimpedance_i = mag(v(bbip) - v(bbin))
let transimpedance_q = mag(v(bbqp) - v(bbqn))
echo "transimpedance_i $&transimpedance_i" >> ac.txt
echo "transimpedance_q $&transimpedance_q" >> ac.txt

alter iinject_i acmag=0
alter iinject_q acmag=0
tran 2p {stop} 0 5p
wrdata phases.dat v(xdut.xlo.p0) v(xdut.xlo.p90) v(xdut.xlo.p180) v(xdut.xlo.p270)
.endc
.end
"""


def simulate(folder, header, netlist, frequency_lo=FREQUENCY_LO, stop=4.5e-9):
    """Held-phase .op, .ac runs and a short transient of the whole circuit in one ngspice run."""
    period = 1 / frequency_lo
    deck = DECK.format(
        header=header,
        netlist=netlist,
        root=ROOT,
        half_period=f"{period / 2 - 25e-12:.6e}",
        period=f"{period:.6e}",
        baseband=FREQUENCY_BASEBAND,
        rf=FREQUENCY_RF,
        stop=f"{stop:.4e}",
    )
    (folder / "ripple.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "ripple.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ripple.log").write_text(run.stdout + run.stderr)
    failed = run.returncode != 0 or re.search(r"^\s*error|singular matrix|timestep too small", run.stdout + run.stderr, re.I | re.M)
    if failed:
        raise measure.MeasurementError(f"ngspice failed, see {folder / 'ripple.log'}")


def results(folder, vdd, frequency_lo=FREQUENCY_LO):
    """Operating point (held phase checked), .ac figures and the last five LO periods of
    the phases, checked for order."""
    operating = {}
    for line in (folder / "operating.txt").read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        operating[fields[0]] = [float(value) for value in fields[1:]]
    phases = operating["phases"]
    if abs(phases[0] - vdd) > HOLD_TOLERANCE or any(abs(value) > HOLD_TOLERANCE for value in phases[1:]):
        raise measure.MeasurementError(f"held phase not reached: p0 p90 p180 p270 = {phases}")
    values = post.read_settings(folder / "ac.txt")
    table = post.read_table(folder / "phases.dat", post.PHASE_COLUMNS)
    period = 2 / frequency_lo
    time = table["time"]
    window = time >= time[-1] - 5 * period
    waves = [table[name][window] for name in post.PHASE_COLUMNS[1:]]
    measure.phase_pulses(time[window], waves, vdd, period)
    return dict(vcm=operating["vcm"][0], threshold=operating["threshold"][0], values=values,
                time=time[window], waves=waves, period=period)


def figures(folder, vdd):
    found = results(folder, vdd)
    values = found["values"]
    # 1 V of ac emf gives 0.5 V available from the 50 ohm source
    transconductance = values["rf_current"] / 0.5
    weights = measure.switch_weights(found["waves"], found["vcm"], found["threshold"], vdd)
    sides = {}
    for side, (positive, negative) in (("i", (0, 2)), ("q", (1, 3))):
        coefficient, duty = measure.mixer_coefficient(found["time"], weights[positive], weights[negative], found["period"])
        gain = measure.conversion_gain_db(transconductance, coefficient, values[f"transimpedance_{side}"])
        sides[side] = (gain, duty)
    conversion, duty = min(sides.values())
    ratio = measure.ripple_ratio_db(conversion, [values["ripple_i"], values["ripple_q"]])
    return [
        ("ratio_db", ratio),
        ("model_cg_db", conversion),
        ("ripple_db", measure.gain_db(max(values["ripple_i"], values["ripple_q"]), 1.0)),
        ("gm_ms", transconductance * 1e3),
        ("effective_duty", duty),
        ("transimpedance_kohm", min(values["transimpedance_i"], values["transimpedance_q"]) / 1e3),
    ]


def main():
    """Ripple ratio of one mismatch sample: the gain equation's conversion gain over the
    gain from 1 MHz on vdd to the differential baseband, from one ngspice run."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        simulate(folder, header, netlist)
    except measure.MeasurementError as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    try:
        for name, value in figures(folder, vdd):
            if not math.isfinite(value):
                raise measure.MeasurementError(f"{name} is not finite")
            print(f"{name} = {value:.6g}")
    except (measure.MeasurementError, KeyError, IndexError, FileNotFoundError) as error:
        print(f"ripple: measurement refused: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
