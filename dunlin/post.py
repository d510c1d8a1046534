import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dunlin import measure


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.
    The first column is the scale and is returned as time; each other name is matched
    bare (p0) or as a probe of the whole circuit (v(xdut.xlo.p0))."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path.name} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise measure.MeasurementError(f"{path.name} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise measure.MeasurementError(f"{path.name} line {number} is not numeric") from None
    if len(rows) < 4:
        raise measure.MeasurementError(f"{path.name} holds too few rows")
    data = np.array(rows)
    columns = {"time": data[:, 0]}
    for name in names:
        if name == "time":
            continue
        aliases = {name, f"v({name})", f"v(xdut.xlo.{name})"}
        matches = [index for index, title in enumerate(header) if index and title.lower() in aliases]
        if len(matches) != 1:
            raise measure.MeasurementError(f"{path.name} has no single column {name}")
        columns[name] = data[:, matches[0]]
    return columns


def read_settings(path):
    """Lines 'name value' that a deck echoes into a file."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path.name} is missing")
    settings = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise measure.MeasurementError(f"{path.name}: cannot read '{line}'")
        try:
            settings[fields[0]] = float(fields[1])
        except ValueError:
            raise measure.MeasurementError(f"{path.name}: '{fields[1]}' is not a number") from None
    return settings


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise measure.MeasurementError(f"{name} is not set")
    return float(value)


@dataclass
class IIP3Record:
    settings: dict
    time: np.ndarray
    i_wave: np.ndarray
    q_wave: np.ndarray
    offsets: dict
    amplitudes: dict
    refused: dict


PHASE_COLUMNS = ["time", *measure.PHASE_NAMES]
BASEBAND_COLUMNS = ["time", "bbip", "bbin", "bbqp", "bbqn"]


def phases(folder, vdd, frequency_lo):
    table = read_table(folder / "phases.dat", PHASE_COLUMNS)
    waves = [table[name] for name in PHASE_COLUMNS[1:]]
    return table["time"], waves, 2 / frequency_lo


LOOP_COLUMNS = ["time", "e0", "nor90", "lop_buffered", "lon_buffered"]
NOR_NAMES = ("nor0", "nor90", "nor180", "nor270")
ENABLE_NAMES = ("e0", "e90", "e180", "e270")
NET_COLUMNS = ["time", *NOR_NAMES, *ENABLE_NAMES]
PIN_COLUMNS = ["time", "lopsource", "lop", "i(vlop)", "lonsource", "lon", "i(vlon)"]

# the pfet stack of the p0 gate is taken as cut off once e0 is 0.5 V below vdd,
# under the 0.6 V threshold of the model at tt and ss_hot, so the check is strict
PFET_THRESHOLD = 0.5


def duty(folder):
    """Duty, gap, lowest peak and rail error of the phases; slack of the enable loop to
    e0 at the pfet threshold and at half supply; the highest wrong pulse of any NOR
    output and the rail error of the enables. A p0 gate whose pfet stack is still on
    at half supply is held low by its enable nmos, so the pulse ends by ratio, not
    cut-off, and the wrong pulse shows how near that came to half supply. The LO
    pins give their capacitance, slower edge and drive power."""
    vdd = environment("SIGNOFF_VDD")
    frequency_lo = environment("SIGNOFF_FLO")
    time, waves, period = phases(folder, vdd, frequency_lo)
    duty_pct, gap = measure.duty_and_gap(time, waves, vdd, period)
    loop = read_table(folder / "loop.dat", LOOP_COLUMNS)
    edges = [loop[name] for name in LOOP_COLUMNS]
    slack = measure.loop_slack(*edges, vdd - PFET_THRESHOLD, vdd, 1 / frequency_lo)
    slack_half = measure.loop_slack(*edges, vdd / 2, vdd, 1 / frequency_lo)
    nets = read_table(folder / "nets.dat", NET_COLUMNS)
    if nets["time"].shape != time.shape or not np.allclose(nets["time"], time):
        raise measure.MeasurementError("nets.dat and phases.dat have different time points")
    table = read_table(folder / "pins.dat", PIN_COLUMNS)
    pins = [[table[name] for name in PIN_COLUMNS[start:start + 3]] for start in (1, 4)]
    capacitance, edge, power = measure.lo_pins(table["time"], pins, vdd, frequency_lo)
    lines = [("duty_pct", value) for value in duty_pct]
    return lines + [
        ("gap_ps", gap * 1e12),
        ("loop_slack_ps", slack * 1e12),
        ("loop_slack_half_ps", slack_half * 1e12),
        ("peak_mv", measure.lowest_peak(time, waves, vdd, period) * 1e3),
        ("phase_rail_mv", measure.rail_error(time, waves, vdd) * 1e3),
        ("wrong_pulse_mv", measure.wrong_pulse(time, [nets[name] for name in NOR_NAMES], waves, vdd, 1 / frequency_lo) * 1e3),
        ("enable_rail_mv", measure.rail_error(nets["time"], [nets[name] for name in ENABLE_NAMES], vdd) * 1e3),
        ("lo_pin_ff", capacitance * 1e15),
        ("lo_edge_ps", edge * 1e12),
        ("lo_drive_mw", power * 1e3),
    ]


def start(folder):
    """Duty and least gap of the phases after a start from all four enables low;
    a record that does not divide in order is refused."""
    vdd = environment("SIGNOFF_VDD")
    frequency_lo = environment("SIGNOFF_FLO")
    time, waves, period = phases(folder, vdd, frequency_lo)
    duty_pct, gap = measure.duty_and_gap(time, waves, vdd, period)
    return [("duty_pct", value) for value in duty_pct] + [("gap_ps", gap * 1e12)]


def iq(folder):
    vdd = environment("SIGNOFF_VDD")
    settings = read_settings(folder / "stimulus.txt")
    time, waves, period = phases(folder, vdd, settings["flo_hz"])
    return [("iq_error_deg", measure.iq_error_deg(time, waves, vdd, period))]


def tran(folder):
    """Order check on the phases, then one rotating phasor fitted to I + jQ."""
    vdd = environment("SIGNOFF_VDD")
    settings = read_settings(folder / "stimulus.txt")
    time, waves, period = phases(folder, vdd, settings["flo_hz"])
    measure.phase_pulses(time, waves, vdd, period)
    table = read_table(folder / "baseband.dat", BASEBAND_COLUMNS)
    i_wave = table["bbip"] - table["bbin"]
    q_wave = table["bbqp"] - table["bbqn"]
    baseband = settings["frf_hz"] - settings["flo_hz"] / 2
    amplitude = measure.phasor_fit(table["time"], i_wave, q_wave, baseband)
    return [("cg_db", measure.gain_db(amplitude, settings["available_v"]))]


def iip3_record(folder, vdd):
    """Settings and baseband record of the iip3 bench after the order check on its
    phases, the baseband offsets of the product at 2 f1 - f2, the pilot and the two
    tones, and the amplitude of each, fitted beside the other three; a tone whose Q
    does not lead I by 90 degrees is left out with the reason of its refusal."""
    settings = read_settings(folder / "stimulus.txt")
    lo = settings["flo_hz"] / 2
    time, waves, period = phases(folder, vdd, settings["flo_hz"])
    measure.phase_pulses(time, waves, vdd, period)
    table = read_table(folder / "baseband.dat", BASEBAND_COLUMNS)
    i_wave = table["bbip"] - table["bbin"]
    q_wave = table["bbqp"] - table["bbqn"]
    offsets = {
        "product": 2 * settings["frf1_hz"] - settings["frf2_hz"] - lo,
        "pilot": settings["fpilot_hz"] - lo,
        "tone1": settings["frf1_hz"] - lo,
        "tone2": settings["frf2_hz"] - lo,
    }
    fitted, refused = {}, {}
    for name in offsets:
        others = [offset for other, offset in offsets.items() if other != name]
        try:
            amplitude_i, amplitude_q, _ = measure.quadrature_fit(table["time"], i_wave, q_wave, offsets[name], others)
        except measure.MeasurementError as error:
            refused[name] = str(error)
            continue
        fitted[name] = max(amplitude_i, amplitude_q)
    return IIP3Record(settings, table["time"], i_wave, q_wave, offsets, fitted, refused)


def iip3(folder):
    """Input IP3 from the product at 2 f1 - f2, referred to the input by the gain of
    a weak in-band pilot fitted in the same record."""
    record = iip3_record(folder, environment("SIGNOFF_VDD"))
    for name in ("product", "pilot"):
        if name in record.refused:
            raise measure.MeasurementError(record.refused[name])
    gain = record.amplitudes["pilot"] / record.settings["pilot_v"]
    level = measure.available_dbm(record.settings["tone_v"])
    referred = measure.available_dbm(record.amplitudes["product"] / gain)
    return [
        ("iip3_dbm", measure.intercept_dbm(level, referred)),
        ("pilot_gain_db", measure.gain_db(gain, 1.0)),
    ]


BENCHES = {"duty": duty, "start": start, "iq": iq, "tran": tran, "iip3": iip3}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m dunlin.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else Path.cwd()
        for name, value in BENCHES[argv[0]](folder):
            print(f"{name} = {value:.6g}")
    except (measure.MeasurementError, KeyError) as error:
        print(f"{argv[0]}: measurement refused: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
