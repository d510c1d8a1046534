"""Writes synthetic run folders of the duty bench, as signoff sim leaves them, for the
tests of dunlin.envelope. Run from the project root:
PYTHONPATH=. python3 tests/cases/envelope/make_runs.py"""
from pathlib import Path

import numpy as np

from dunlin import measure

FOLDER = Path(__file__).parent
VDD = 1.8
FLO = 4.88e9
PERIOD = 2 / FLO
EDGE = 12e-12
STEP = 4e-12
STOP = 1.3e-9
DUTY_PCT = (22.0, 23.0, 24.0, 21.5)
COLUMNS = ["time"] + [f"v(xdut.xlo.{name})" for name in measure.PHASE_NAMES]


def deck(corner_header, temp):
    return (
        f"* run at {corner_header}\n"
        f".temp {temp}\n.param vdd={VDD}\n.param flo={FLO}\n"
        "tran 1p 10p\n"
        f"tran 1p {STOP * 1e9:g}n 0 {STEP * 1e12:g}p\n"
        f".param vdd={VDD}\n.param flo={FLO}\n"
    )


def trapezoid(t, start, width):
    rise = np.clip((t - (start - EDGE / 2)) / EDGE, 0, 1)
    fall = np.clip((t - (start + width - EDGE / 2)) / EDGE, 0, 1)
    return VDD * (rise - fall)


def phase_waves(t, order):
    waves = [np.zeros_like(t) for _ in range(4)]
    for slot, number in enumerate(order):
        for cycle in range(4):
            start = 20e-12 + cycle * PERIOD + slot * PERIOD / 4
            waves[number] += trapezoid(t, start, DUTY_PCT[number] / 100 * PERIOD)
    return waves


def write_phases(folder, waves, t):
    lines = [" ".join(f"{title:>14}" for title in COLUMNS)]
    for row in zip(t, *waves):
        lines.append(" ".join(f"{value:14.6e}" for value in row))
    (folder / "phases.dat").write_text("\n".join(lines) + "\n")


def run_folder(name, corner_header, temp, log, post=None, waves=None, t=None):
    folder = FOLDER / name
    folder.mkdir(exist_ok=True)
    for stale in folder.iterdir():
        stale.unlink()
    (folder / "run.sp").write_text(deck(corner_header, temp))
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)
    if waves is not None:
        write_phases(folder, waves, t)


def main():
    t = np.arange(0, STOP + STEP / 2, STEP)
    suffix = f"flo_{FLO:.1f}"
    done = "held_p0 = 1.8\ndivider_ma = 3.2\nngspice-45 done\n"

    good = phase_waves(t, (0, 1, 2, 3))
    duty, gap = measure.duty_and_gap(t, good, VDD, PERIOD)
    figures = "".join(f"duty_pct = {value:.6g}\n" for value in duty) + f"gap_ps = {gap * 1e12:.6g}\n"
    run_folder(f"tt_{suffix}", "tt, 1.8 V, 27 C", 27, done, figures + "loop_slack_ps = -60\n", good, t)

    swapped = phase_waves(t, (0, 2, 1, 3))
    refusal = "duty: measurement refused: phase order is not p0 p90 p180 p270: p0 p180 p90 p270 p0 p180 p90 p270\n"
    run_folder(f"ss_hot_{suffix}", "ss, 1.8 V, 85 C, res high, cap high", 85, done, refusal, swapped, t)

    held = "held_p0 = 0.9\nheld phase not reached at the operating point\nngspice-45 done\n"
    run_folder(f"ss_cold_{suffix}", "ss, 1.8 V, -20 C, res high, cap high", -20, held)

    # the post step refuses a run whose phases divide: a fault of the bench, not no division
    loop_refusal = "duty: measurement refused: loop.dat is missing\n"
    run_folder(f"ff_cold_{suffix}", "ff, 1.8 V, -20 C, res low, cap low", -20, done, loop_refusal, good, t)

    # an ngspice error voids a run even where the post step gave figures
    error = done + "Error: no such vector v(xdut.xlo.e0)\n"
    run_folder(f"tt_{suffix}_error", "tt, 1.8 V, 27 C", 27, error, figures, good, t)

    # the record ends before the tran stop with a clean log
    short = t[: len(t) // 2]
    run_folder(f"tt_{suffix}_short", "tt, 1.8 V, 27 C", 27, done, refusal, [wave[: len(short)] for wave in good], short)


if __name__ == "__main__":
    main()
