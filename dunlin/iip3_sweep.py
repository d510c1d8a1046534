import argparse
import cmath
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dunlin import devices, measure, post

CONFIGURATION = "signoff/dunlin_quad.toml"
BENCH = "iip3"
CORNER = "tt"
LEVELS_DBM = (-40.0, -32.0, -30.0, -28.0, -26.0, -24.0)
JOBS = 3
# the product at least 20 dB over its image moves by under 1 dB
CLEARANCE_DB = 20.0
# mean gain drop of the two tones
COMPRESSION_DB = 0.5
LEAST_LEVELS = 3
# the post step prints six figures
AGREEMENT_DB = 0.01


@dataclass
class Level:
    level_dbm: float
    status: str = "failed"
    reason: str = ""
    minutes: float = float("nan")
    pilot_gain: float = float("nan")
    tone_gains: tuple = ()
    product_v: float = float("nan")
    image_v: float = float("nan")
    refusal: str = ""
    one_level_dbm: float = float("nan")
    netlists: str = ""
    fundamental_dbm: float = float("nan")
    product_dbm: float = float("nan")
    floor_dbm: float = float("nan")


@dataclass
class Line:
    slope: float
    offset: float


def tone_volts(level_dbm, resistance=50.0):
    """Peak amplitude at a matched load for an available power in dBm, the deck's tone."""
    return math.sqrt(2 * resistance * 1e-3 * 10 ** (level_dbm / 10))


def folder_name(level_dbm):
    sign = "minus_" if level_dbm < 0 else ""
    return f"level_{sign}{abs(level_dbm):g}_dbm"


def read_post(path):
    """Figures of a post step's log; a refusal or an unread line is an error."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path.parent.name}: no {path.name}, so the deck failed before the post step")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise measure.MeasurementError(f"{path.name}: '{line.strip()}'")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise measure.MeasurementError(f"{path.name}: '{match.group(2)}' is not a number") from None
    if "iip3_dbm" not in figures:
        raise measure.MeasurementError(f"{path.name} gives no iip3_dbm")
    return figures


def senses(record, name):
    """Amplitudes in z = I + jQ at one offset of the phasor of the sense of RF above
    the LO, Q leading I, and of its image, each fitted beside the other tones."""
    tones = [record.offsets[name], *(offset for other, offset in record.offsets.items() if other != name)]
    phasors = []
    for wave in (record.i_wave, record.q_wave):
        amplitude, phase = measure.multitone_fit(record.time, wave, tones)[0]
        phasors.append(amplitude * cmath.exp(1j * math.radians(phase)))
    i, q = phasors
    return abs(i - 1j * q) / 2, abs(i + 1j * q) / 2


def measure_run(run, level_dbm, vdd):
    """Gains of the pilot and of both tones, the product and its image at the output of
    one run of the bench, and its one-level iip3, checked against the level asked for
    and against the post step's own figure. A product refused for its quadrature
    sense, which the post step must refuse too, is returned as that reason."""
    run = Path(run)
    record = post.iip3_record(run, vdd)
    for name in ("pilot", "tone1", "tone2"):
        if name in record.refused:
            raise measure.MeasurementError(f"{name}: {record.refused[name]}")
    tone = record.settings["tone_v"]
    if abs(measure.available_dbm(tone) - level_dbm) > AGREEMENT_DB:
        raise measure.MeasurementError(
            f"the deck ran tones of {measure.available_dbm(tone):.2f} dBm, not {level_dbm:g} dBm"
        )
    gain = record.amplitudes["pilot"] / record.settings["pilot_v"]
    values = {
        "pilot_gain": gain,
        "tone_gains": (record.amplitudes["tone1"] / tone, record.amplitudes["tone2"] / tone),
        "image_v": senses(record, "product")[1],
    }
    if "product" in record.refused:
        log = run / "post.log"
        if not log.is_file() or "measurement refused" not in log.read_text():
            raise measure.MeasurementError("the record refuses the product and post.log does not")
        return {**values, "refusal": record.refused["product"]}
    product = record.amplitudes["product"]
    one_level = measure.intercept_dbm(level_dbm, measure.available_dbm(product / gain))
    printed = read_post(run / "post.log")["iip3_dbm"]
    if abs(printed - one_level) > AGREEMENT_DB:
        raise measure.MeasurementError(f"post.log gives {printed:.3f} dBm against {one_level:.3f} dBm from the record")
    return {**values, "product_v": product, "one_level_dbm": one_level}


def judge(level, out, result, vdd):
    """Fills a level from its signoff folder; any fault leaves it failed with the reason."""
    if result.returncode not in (0, 1):
        # signoff sim exits 1 for a row that is missed, which a low iip3 is
        level.reason = f"signoff sim exited {result.returncode}: {(result.stderr or result.stdout).strip()[-300:]}"
        return level
    netlists = re.search(r"^Not a sign-off\. (.+?); runs in ", result.stdout, re.MULTILINE)
    if not netlists:
        level.reason = "signoff sim printed no netlist line"
        return level
    level.netlists = netlists.group(1)
    runs = [path for path in (Path(out) / "spec" / BENCH).glob(f"{CORNER}_*") if path.is_dir()]
    if len(runs) != 1:
        level.reason = f"{len(runs)} run folders, not one"
        return level
    try:
        for name, value in measure_run(runs[0], level.level_dbm, vdd).items():
            setattr(level, name, value)
    except (ValueError, KeyError) as error:
        level.reason = f"measurement refused: {error}"
        return level
    level.status = "measured"
    return level


def simulate(level_dbm, out):
    """One signoff sim of the bench at one tone level, on one core, in its own folder."""
    level = Level(level_dbm)
    folder = Path(out) / folder_name(level_dbm)
    command = [
        "signoff", "sim", CONFIGURATION, BENCH, "--corner", CORNER,
        "--at", f"tone={tone_volts(level_dbm):.6g}", "-j", "1", "--out", str(folder),
    ]
    print(" ".join(command), flush=True)
    start = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        level.reason = f"signoff sim did not start: {error}"
        return level
    level.minutes = (time.monotonic() - start) / 60
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)
    return judge(level, folder, result, devices.corner_supply(CORNER))


def classify(levels):
    """Refers each measured level to the input and marks the levels of the linear
    region: the product clear of its image and the tones not compressed. The
    fundamental is the level moved by the mean gain change of the two tones, and the
    product and its image are referred by the pilot gain, all against the lowest
    measured level, taken as small-signal."""
    levels = sorted(levels, key=lambda level: level.level_dbm)
    measured = []
    for level in levels:
        if level.status == "failed":
            continue
        gains = (level.pilot_gain, *level.tone_gains) + (() if level.refusal else (level.product_v,))
        if len(level.tone_gains) == 2 and all(math.isfinite(value) and value > 0 for value in gains) \
                and math.isfinite(level.image_v) and level.image_v >= 0:
            measured.append(level)
        else:
            level.status, level.reason = "failed", "a gain, the product or its image is not positive and finite"
    if not measured:
        return levels
    reference = measured[0]
    for level in measured:
        moved_db = float(np.mean([measure.gain_db(gain, start) for gain, start in zip(level.tone_gains, reference.tone_gains)]))
        level.fundamental_dbm = level.level_dbm + moved_db
        level.floor_dbm = measure.available_dbm(level.image_v / reference.pilot_gain) if level.image_v > 0 else -math.inf
        if level.refusal:
            level.status, level.reason = "refused", f"product under its image: {level.refusal}"
            continue
        level.product_dbm = measure.available_dbm(level.product_v / reference.pilot_gain)
        if level.product_dbm - level.floor_dbm < CLEARANCE_DB:
            level.status = "floor"
            level.reason = f"product {level.product_dbm - level.floor_dbm:.1f} dB over its image"
        elif abs(moved_db) > COMPRESSION_DB:
            level.status = "compressed"
            level.reason = f"tone gain moved {moved_db:+.2f} dB"
        else:
            level.status, level.reason = "fitted", ""
    return levels


def fit_line(levels, values, slope=None):
    """Least-squares line through (level, value), or its offset alone at a fixed slope."""
    x = np.asarray(levels, dtype=float)
    y = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < LEAST_LEVELS:
        raise measure.MeasurementError(f"{x.size} levels to fit, at least {LEAST_LEVELS} are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise measure.MeasurementError("a level or value to fit is not finite")
    if np.unique(x).size < 2:
        raise measure.MeasurementError("the levels to fit are all equal")
    if slope is None:
        slope, offset = np.polyfit(x, y, 1)
        return Line(float(slope), float(offset))
    return Line(float(slope), float(np.mean(y - slope * x)))


def meet(first, second):
    """Input level where two lines cross."""
    if math.isclose(first.slope, second.slope):
        raise measure.MeasurementError("the lines are parallel")
    return (second.offset - first.offset) / (first.slope - second.slope)


def fit(levels, statuses=("fitted",)):
    """Fundamental and product lines over the levels of the given status, free and at
    slopes 1 and 3, and the input intercept of each pair."""
    chosen = [level for level in levels if level.status in statuses]
    x = [level.level_dbm for level in chosen]
    fundamental = fit_line(x, [level.fundamental_dbm for level in chosen])
    product = fit_line(x, [level.product_dbm for level in chosen])
    fundamental_fixed = fit_line(x, [level.fundamental_dbm for level in chosen], 1.0)
    product_fixed = fit_line(x, [level.product_dbm for level in chosen], 3.0)
    return {
        "fundamental": fundamental,
        "product": product,
        "iip3_fitted_dbm": meet(fundamental, product),
        "iip3_fixed_dbm": meet(fundamental_fixed, product_fixed),
        "levels": x,
    }


def number(value, digits=2):
    return "-" if not math.isfinite(value) else f"{value:.{digits}f}"


def fit_lines(title, fitted):
    return [
        f"{title} {len(fitted['levels'])} levels: {', '.join(f'{x:g}' for x in fitted['levels'])} dBm",
        f"fundamental slope {fitted['fundamental'].slope:.3f}, product slope {fitted['product'].slope:.3f}",
        f"iip3 from the fitted slopes {fitted['iip3_fitted_dbm']:.2f} dBm",
        f"iip3 at slopes 1 and 3 {fitted['iip3_fixed_dbm']:.2f} dBm",
    ]


def report(levels, fitted, error, outside, wall_minutes):
    """The results table, the fit and the run's provenance as text."""
    netlists = sorted({level.netlists for level in levels if level.netlists})
    lines = [
        f"make iip3-sweep: {BENCH} bench of {CONFIGURATION} at {CORNER}, tone level only changed",
        f"netlists: {'; '.join(netlists) if netlists else 'none reported'}",
        "dBm are available power per tone; against the lowest measured level, the fundamental is the level "
        "moved by the mean gain change of the two tones, and the product and its image at 2 f1 - f2 "
        "(the floor) are referred to the input by its pilot gain",
        f"linear region: product {CLEARANCE_DB:g} dB or more over its image, tone gain within {COMPRESSION_DB:g} dB",
        "",
    ]
    header = ["level_dbm", "pilot_gain_db", "fundamental_dbm", "product_dbm", "floor_dbm",
              "one_level_iip3_dbm", "minutes", "status"]
    rows = [header]
    for level in levels:
        gain_db = measure.gain_db(level.pilot_gain, 1.0) if level.pilot_gain > 0 else float("nan")
        rows.append([
            f"{level.level_dbm:g}", number(gain_db), number(level.fundamental_dbm), number(level.product_dbm),
            number(level.floor_dbm), number(level.one_level_dbm), number(level.minutes, 1),
            level.status + (f" ({level.reason})" if level.reason else ""),
        ])
    widths = [max(len(row[column]) for row in rows) for column in range(len(header) - 1)]
    for row in rows:
        lines.append("  ".join(cell.rjust(width) for cell, width in zip(row, widths)) + "  " + row[-1])
    lines.append("")
    if fitted is None:
        lines.append(f"no fit in the linear region: {error}")
    else:
        lines += fit_lines("linear region,", fitted)
    if outside is not None:
        lines += fit_lines("outside the linear region, not an intercept, all", outside)
    failed = [level for level in levels if level.status == "failed"]
    lines.append(f"{len(failed)} of {len(levels)} levels failed; wall time {wall_minutes:.1f} minutes")
    return "\n".join(lines) + "\n"


def conclude(levels, out, wall_minutes):
    """Classifies and fits the levels and writes results.txt; non-zero when the linear
    region holds too few levels to fit, where the lines through every measured level
    are printed apart as no intercept."""
    levels = classify(levels)
    outside = None
    try:
        fitted, error = fit(levels), None
    except measure.MeasurementError as failure:
        fitted, error = None, failure
        try:
            outside = fit(levels, ("fitted", "floor", "compressed"))
        except measure.MeasurementError:
            pass
    text = report(levels, fitted, error, outside, wall_minutes)
    (Path(out) / "results.txt").write_text(text)
    print(text, end="")
    print(f"wrote {Path(out) / 'results.txt'}")
    return 0 if fitted is not None else 1


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m dunlin.iip3_sweep")
    parser.add_argument("--levels", type=float, nargs="+", default=list(LEVELS_DBM), help="tone levels in dBm")
    parser.add_argument("--out", default="build/iip3_sweep", help="folder for the level runs")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS, help=f"runs at once, at most {JOBS}")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= JOBS:
        parser.error(f"jobs must be 1 to {JOBS}")
    if len(set(arguments.levels)) != len(arguments.levels):
        parser.error("a level is given twice")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        levels = list(pool.map(lambda level: simulate(level, out), arguments.levels))
    return conclude(levels, out, (time.monotonic() - start) / 60)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
