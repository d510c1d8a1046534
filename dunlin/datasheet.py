import csv
import math
import re
from pathlib import Path

import numpy as np

from dunlin import envelope, measure, post

CURVE_HEADER = ["frequency_hz", "cg_db"]
S11_BAND_HZ = (2.400e9, 2.4835e9)
CORNERS = envelope.CORNERS
LO_ENDS = envelope.LO_ENDS
SWEEP_TOP_GHZ = max(envelope.FREQUENCIES) / 1e9


def read_curve(path, least=2):
    """Frequency and conversion gain, from a first line 'frequency_hz cg_db' and rows of
    two numbers, frequency positive and rising."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines or lines[0][1] != CURVE_HEADER:
        raise measure.MeasurementError(f"{path}: the first line is not '{' '.join(CURVE_HEADER)}'")
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != 2:
            raise measure.MeasurementError(f"{path} line {number} has {len(fields)} fields, not 2")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise measure.MeasurementError(f"{path} line {number} is not numeric") from None
    if len(rows) < least:
        raise measure.MeasurementError(f"{path} holds {len(rows)} rows, fewer than {least}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise measure.MeasurementError(f"{path} holds a value that is not finite")
    frequency, gain = data[:, 0], data[:, 1]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError(f"{path}: frequency is not positive and rising")
    return frequency, gain


def check_corner(folder, corner):
    """signoff names each run's folder by its corner."""
    name = Path(folder).name
    if name != corner and not name.startswith(corner + "_"):
        raise measure.MeasurementError(f"{folder} is not a run at {corner}")


def conditions(folder):
    """Supply and temperature of a run, from the deck that signoff wrote."""
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    deck = path.read_text()
    try:
        vdd = envelope.spice_number(envelope.deck_value(deck, r"^\.param vdd=(\S+)\s*$", "vdd"))
        temp = envelope.spice_number(envelope.deck_value(deck, r"^\.temp (\S+)\s*$", "temp"))
    except envelope.RunFailed as error:
        raise measure.MeasurementError(f"{path}: {error}") from None
    return vdd, temp


def read_s11(folder, corner):
    """Frequency and S11 in dB from s11.dat of one s11 run, which must span the band
    and agree with the worst value that the deck printed."""
    folder = Path(folder)
    check_corner(folder, corner)
    try:
        table = post.read_table(folder / "s11.dat", ["reflection_db"])
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{folder}: {error}") from None
    frequency, s11_db = table["time"], table["reflection_db"]
    if not np.all(np.isfinite(s11_db)) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError(f"{folder / 's11.dat'} is not finite and rising in frequency")
    if not np.allclose([frequency[0], frequency[-1]], S11_BAND_HZ, rtol=1e-6, atol=0):
        raise measure.MeasurementError(f"{folder / 's11.dat'} spans {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, not the band")
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasurementError(f"{log} is missing")
    printed = re.findall(r"^s11_db\s*=\s*(\S+)", log.read_text(errors="replace"), re.MULTILINE)
    if len(printed) != 1:
        raise measure.MeasurementError(f"{log} holds {len(printed)} values of s11_db, not one")
    if not math.isclose(float(printed[0]), s11_db.max(), abs_tol=1e-3):
        raise measure.MeasurementError(f"{folder / 's11.dat'} peaks at {s11_db.max():.4f} dB, but the deck printed {printed[0]}")
    return frequency, s11_db


def read_phases(folder, corner="tt"):
    """Time, the four phases, supply and output period of one duty run."""
    folder = Path(folder)
    check_corner(folder, corner)
    vdd, _ = conditions(folder)
    try:
        frequency_lo = post.read_settings(folder / "stimulus.txt").get("flo_hz")
        if frequency_lo is None or frequency_lo <= 0:
            raise measure.MeasurementError("stimulus.txt gives no flo_hz")
        time, waves, period = post.phases(folder, vdd, frequency_lo)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{folder}: {error}") from None
    return time, dict(zip(measure.PHASE_NAMES, waves)), vdd, period


def last_periods(time, waves, period, count=2):
    """The last count output periods of a record."""
    start = time[-1] - count * period
    if start < time[0]:
        raise measure.MeasurementError(f"the record holds fewer than {count} output periods")
    keep = time >= start - 1e-6 * period
    return time[keep], {name: wave[keep] for name, wave in waves.items()}


def end_label(end):
    return f"{end / 1e9:.2f}".replace(".", "g")


def envelope_number(text, path, number, blank):
    """A table entry: a number, or nan where the table writes blank."""
    if text == blank:
        return math.nan
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasurementError(f"{path} line {number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise measure.MeasurementError(f"{path} line {number}: '{text}' is not finite")
    return value


def read_envelope(path):
    """For each corner and temperature, in the table's order: supply, highest dividing LO
    in GHz (nan for none) and, for each LO end, least and most duty in % (nan where the
    divider does not divide). Every corner must have a row."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines, restkey="extra")
    duty_columns = [f"duty_{side}_pct_{end_label(end)}" for end in LO_ENDS for side in ("min", "max")]
    wanted = ["corner", "temp_c", "vdd_v", "highest_dividing_lo_ghz", *duty_columns]
    missing = [name for name in wanted if name not in (reader.fieldnames or [])]
    if missing:
        raise measure.MeasurementError(f"{path} has no column {', '.join(missing)}")
    found = {}
    for number, row in enumerate(reader, start=2):
        if "extra" in row or None in row.values():
            raise measure.MeasurementError(f"{path} line {number} has the wrong number of fields")
        if row["corner"] not in CORNERS:
            raise measure.MeasurementError(f"{path} line {number}: unknown corner '{row['corner']}'")
        temp = envelope_number(row["temp_c"], path, number, None)
        vdd = envelope_number(row["vdd_v"], path, number, None)
        top = envelope_number(row["highest_dividing_lo_ghz"], path, number, "none")
        duty = [envelope_number(row[name], path, number, envelope.NO_DIVISION) for name in duty_columns]
        for low, high in zip(duty[0::2], duty[1::2]):
            if math.isnan(low) != math.isnan(high) or low > high:
                raise measure.MeasurementError(f"{path} line {number}: duty range {low} to {high}")
        found.setdefault((row["corner"], temp), []).append([vdd, top, *duty])
    for corner in CORNERS:
        if not any(key[0] == corner for key in found):
            raise measure.MeasurementError(f"{path} has no row at {corner}")
    curves = {}
    for (corner, temp), rows in sorted(found.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1])):
        data = np.array(sorted(rows))
        if np.any(np.diff(data[:, 0]) <= 0):
            raise measure.MeasurementError(f"{path} repeats a supply at {corner}, {temp:g} C")
        curve = {"vdd_v": data[:, 0], "highest_lo_ghz": data[:, 1]}
        for index, end in enumerate(LO_ENDS):
            curve[end] = (data[:, 2 + 2 * index], data[:, 3 + 2 * index])
        curves[(corner, temp)] = curve
    return curves
