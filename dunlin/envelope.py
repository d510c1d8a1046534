import argparse
import csv
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dunlin import measure, post

CONFIGURATION = "signoff/dunlin_quad.toml"
GENERATOR = "dunlin/envelope.py"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
# each sign-off corner at its own temperature, and typical silicon at 85 C, which
# the row duty_typical_hot holds; each grid sets its temperature, so a row with a
# temperature of its own adds no runs
GRIDS = (("tt", 27), ("tt", 85), ("ss_cold", -20), ("ss_hot", 85), ("ff_cold", -20))
SUPPLIES = (1.62, 1.71, 1.80, 1.89, 1.98)
LO_ENDS = (4.80e9, 4.97e9)
LO_STEPS = tuple(3.50e9 + 0.25e9 * step for step in range(7))
FREQUENCIES = tuple(sorted(set(LO_STEPS + LO_ENDS)))
REFUSED = "duty: measurement refused: "
NO_DIVISION = "no division"

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class RunFailed(RuntimeError):
    """A run that failed for a reason other than its phases; never read as no division."""


@dataclass
class Run:
    corner: str
    temp: float
    vdd: float
    flo: float
    divides: bool
    duty_pct: tuple = ()
    gap_ps: float = float("nan")
    reason: str = ""


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise RunFailed(f"cannot read the number '{text}'")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def deck_value(deck, pattern, name):
    values = set(re.findall(pattern, deck, re.MULTILINE))
    if len(values) != 1:
        raise RunFailed(f"run.sp gives {len(values)} values of {name}, not one")
    return values.pop()


def read_post(folder):
    """Figures of post.log, or the reason of its refusal."""
    path = folder / "post.log"
    if not path.is_file():
        raise RunFailed(f"{folder.name}: no post.log, so the deck failed before the post step")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) == 1 and lines[0].startswith(REFUSED):
        return None, lines[0][len(REFUSED):]
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match:
            raise RunFailed(f"{folder.name}: cannot read the post.log line '{line}'")
        figures.setdefault(match.group(1), []).append(float(match.group(2)))
    if len(figures.get("duty_pct", [])) != 4 or len(figures.get("gap_ps", [])) != 1:
        raise RunFailed(f"{folder.name}: post.log lacks four duty_pct and one gap_ps")
    return figures, ""


def judge(folder, corner):
    """One duty run: it divides when the post step accepts its phases, it does not when
    the post step refuses them and the same check on phases.dat agrees, and any other
    outcome raises RunFailed."""
    folder = Path(folder)
    if not folder.name.startswith(corner + "_"):
        raise RunFailed(f"{folder.name} is not a run at {corner}")
    deck_path, log_path = folder / "run.sp", folder / "run.log"
    if not deck_path.is_file() or not log_path.is_file():
        raise RunFailed(f"{folder.name}: run.sp or run.log is missing")
    deck = deck_path.read_text()
    vdd = spice_number(deck_value(deck, r"^\.param vdd=(\S+)\s*$", "vdd"))
    flo = spice_number(deck_value(deck, r"^\.param flo=(\S+)\s*$", "flo"))
    temp = spice_number(deck_value(deck, r"^\.temp (\S+)\s*$", "temp"))
    stops = re.findall(r"^\s*tran\s+\S+\s+(\S+)", deck, re.MULTILINE)
    if not stops:
        raise RunFailed(f"{folder.name}: run.sp has no tran line")
    log = log_path.read_text(errors="replace")
    if "held phase not reached" in log:
        raise RunFailed(f"{folder.name}: held phase not reached at the operating point")
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE)]
    if errors or "timestep too small" in log.lower():
        raise RunFailed(f"{folder.name}: ngspice error: {errors[0] if errors else 'timestep too small'}")
    figures, reason = read_post(folder)
    try:
        time, waves, period = post.phases(folder, vdd, flo)
    except measure.MeasurementError as error:
        raise RunFailed(f"{folder.name}: phases.dat unreadable: {error}") from None
    stop = spice_number(stops[-1])
    if time[-1] < stop * (1 - 1e-6):
        raise RunFailed(f"{folder.name}: record ends at {time[-1]:.4g} s before the stop at {stop:.4g} s")
    try:
        duty, gap = measure.duty_and_gap(time, waves, vdd, period)
    except measure.MeasurementError as error:
        if figures is not None:
            raise RunFailed(f"{folder.name}: post step gave figures for phases that do not divide ({error})") from None
        return Run(corner, temp, vdd, flo, False, reason=reason)
    if figures is None:
        raise RunFailed(f"{folder.name}: post step refused phases that divide: {reason}")
    agree = np.allclose(duty, figures["duty_pct"], rtol=1e-4, atol=1e-3) and \
        np.isclose(gap * 1e12, figures["gap_ps"][0], rtol=1e-4, atol=1e-3)
    if not agree:
        raise RunFailed(f"{folder.name}: post.log figures differ from the phases")
    return Run(corner, temp, vdd, flo, True, tuple(figures["duty_pct"]), figures["gap_ps"][0])


def highest_dividing(runs):
    """Highest LO that divides, and the refused LO below it."""
    dividing = [run.flo for run in runs if run.divides]
    if not dividing:
        return None, []
    top = max(dividing)
    return top, sorted(run.flo for run in runs if not run.divides and run.flo < top)


def simulate(corner, temp, out, jobs):
    """One signoff sim of the duty bench over the whole grid at one corner and
    temperature; returns its runs, the failures of the others and the netlist phrase
    that signoff prints."""
    folder = out / f"{corner}_{temp:g}C"
    command = [
        "signoff", "sim", CONFIGURATION, "duty", "--corner", corner, "--at", f"temp={temp:g}",
        "--at", "vdd=" + ",".join(f"{vdd:.2f}" for vdd in SUPPLIES),
        "--at", "flo=" + ",".join(f"{flo / 1e9:.2f}e9" for flo in FREQUENCIES),
        "-j", str(jobs), "--out", str(folder),
    ]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (out / f"{corner}_{temp:g}C.log").write_text(result.stdout + result.stderr)
    # signoff sim exits 1 when a row is missed or not measured, which no division does
    if result.returncode not in (0, 1):
        raise RunFailed(f"signoff sim at {corner} exited {result.returncode}: {result.stderr.strip()[-500:]}")
    netlists = re.search(r"^Not a sign-off\. (.+?); runs in ", result.stdout, re.MULTILINE)
    if not netlists:
        raise RunFailed(f"signoff sim at {corner} printed no netlist line")
    runs, failures = [], []
    for run in sorted((folder / "spec" / "duty").glob("*")):
        if run.is_dir():
            try:
                runs.append(judge(run, corner))
            except RunFailed as error:
                failures.append(str(error))
    return runs, failures + off_temperature(runs, temp) + grid_gaps(runs, len(failures), corner), netlists.group(1)


def off_temperature(runs, temp):
    """Runs whose deck is not at the grid's temperature."""
    return [f"{run.corner} at {run.temp:g} C, {run.vdd:.2f} V, {run.flo / 1e9:.2f} GHz is off the grid's {temp:g} C"
            for run in runs if run.temp != temp]


def grid_gaps(runs, failed, corner):
    """The runs of one grid, with those that failed, must cover supply and LO once each."""
    wanted = {(round(vdd, 3), round(flo)) for vdd in SUPPLIES for flo in FREQUENCIES}
    found = {(round(run.vdd, 3), round(run.flo)) for run in runs}
    if len(runs) + failed != len(wanted) or len(found) != len(runs) or not found <= wanted:
        return [f"runs at {corner} do not cover the grid of supply and LO once each"]
    return []


def table(runs):
    """One row for each corner, temperature and supply, in the order of CORNERS, rising
    temperature and SUPPLIES."""
    rows = []
    for corner, temp in sorted({(run.corner, run.temp) for run in runs}, key=lambda key: (CORNERS.index(key[0]), key[1])):
        for vdd in SUPPLIES:
            here = [run for run in runs if run.corner == corner and run.temp == temp and abs(run.vdd - vdd) < 1e-6]
            if not here:
                continue
            top, refused = highest_dividing(here)
            row = {
                "corner": corner,
                "temp_c": f"{here[0].temp:g}",
                "vdd_v": f"{vdd:.2f}",
                "highest_dividing_lo_ghz": "none" if top is None else f"{top / 1e9:.2f}",
                "refused_below_ghz": " ".join(f"{flo / 1e9:.2f}" for flo in refused),
            }
            for end in LO_ENDS:
                at_end = [run for run in here if abs(run.flo - end) < 1]
                if len(at_end) != 1:
                    raise RunFailed(f"no single run at {corner} {temp:g} C {vdd} V {end / 1e9:.2f} GHz")
                run = at_end[0]
                label = f"{end / 1e9:.2f}".replace(".", "g")
                if run.divides:
                    row[f"duty_min_pct_{label}"] = f"{min(run.duty_pct):.2f}"
                    row[f"duty_max_pct_{label}"] = f"{max(run.duty_pct):.2f}"
                    row[f"gap_ps_{label}"] = f"{run.gap_ps:.2f}"
                else:
                    for name in ("duty_min_pct", "duty_max_pct", "gap_ps"):
                        row[f"{name}_{label}"] = NO_DIVISION
            rows.append(row)
    return rows


def first_line(netlists):
    return f"generated by make envelope ({GENERATOR}) from {CONFIGURATION}, duty bench; {netlists}, every other cell from its extracted layout"


def write_csv(path, rows, netlists):
    path = Path(path)
    with path.open("w", newline="") as handle:
        handle.write(f"# {first_line(netlists)}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def span(row, label):
    if row[f"duty_min_pct_{label}"] == NO_DIVISION:
        return NO_DIVISION, NO_DIVISION
    low, high = row[f"duty_min_pct_{label}"], row[f"duty_max_pct_{label}"]
    return (low if low == high else f"{low} to {high}"), row[f"gap_ps_{label}"]


def write_rst(path, rows, netlists):
    header = ["Corner", "Supply V", "Highest dividing LO GHz",
              "Duty % at 4.80 GHz", "Gap ps at 4.80 GHz", "Duty % at 4.97 GHz", "Gap ps at 4.97 GHz"]
    lines = [
        f"Generated by ``make envelope`` ({GENERATOR}) from {CONFIGURATION}, duty bench; {netlists}, every other cell from its extracted layout.",
        "",
        "Duty is the range over the four phases at half supply, and the gap is the least between one phase "
        "falling and the next rising. The LO runs from 3.50 to 5.00 GHz in 0.25 GHz steps, plus 4.80 and 4.97 GHz. "
        "A run divides when the duty bench's post step finds one pulse of each phase per output period, in order; "
        "none means that no LO of the sweep divides.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for cells in [header] + [
        [f"{row['corner']} ({row['temp_c']} C)", row["vdd_v"], row["highest_dividing_lo_ghz"],
         *span(row, "4g80"), *span(row, "4g97")]
        for row in rows
    ]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    holes = [f"{row['corner']} at {row['vdd_v']} V: {row['refused_below_ghz']} GHz" for row in rows if row["refused_below_ghz"]]
    if holes:
        lines += ["", "Refused below the highest dividing LO: " + "; ".join(holes) + "."]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m dunlin.envelope")
    parser.add_argument("--out", default="build/envelope", help="folder for the signoff runs")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="cores for each signoff sim")
    parser.add_argument("--csv", default="doc/envelope.csv")
    parser.add_argument("--rst", default="doc/envelope.rst")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    runs, failures, netlists = [], [], set()
    try:
        for corner, temp in GRIDS:
            found, failed, phrase = simulate(corner, temp, out, arguments.jobs)
            runs += found
            failures += failed
            netlists.add(phrase)
    except RunFailed as error:
        failures.append(str(error))
    if failures:
        for failure in failures:
            print(f"envelope: {failure}", file=sys.stderr)
        print(f"envelope: {len(failures)} runs failed; no table written", file=sys.stderr)
        return 1
    phrase = "; ".join(sorted(netlists))
    rows = table(runs)
    write_csv(arguments.csv, rows, phrase)
    write_rst(arguments.rst, rows, phrase)
    print(f"wrote {arguments.csv} and {arguments.rst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
