"""Writes synthetic run folders of the iip3 bench, as signoff sim leaves them, for the
tests of dunlin.iip3_sweep. Run from the project root:
python3 tests/cases/iip3_sweep/make_runs.py"""
import math
import shutil
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).parent
FLO = 4.88e9
COLUMNS = ["time", "v(bbip)", "v(bbin)", "v(bbqp)", "v(bbqn)"]
GAIN = 50.0
TONE = 0.02
PILOT = 0.2e-3
# input-referred product 0.8 mV puts iip3 at 0.1 V, -10 dBm
PRODUCT = 0.8e-3
# 1 mV at 1 MHz of the other sense, in quadrature with the product in I, so that
# the amplitudes of I and Q at 1 MHz both grow by the same 0.03 %
IMAGE = 1e-3


def baseband(t, product_sense=1):
    """Q leads I for the tones and the pilot; the product's sense is product_sense."""
    parts = [(2e6, GAIN * PILOT), (10e6, 0.02), (19e6, 0.005)]
    i_wave = sum(amplitude * np.cos(2 * math.pi * frequency * t + 0.3) for frequency, amplitude in parts)
    q_wave = sum(amplitude * np.cos(2 * math.pi * frequency * t + 0.3 + math.pi / 2) for frequency, amplitude in parts)
    omega = 2 * math.pi * 1e6
    i_wave = i_wave + GAIN * PRODUCT * np.cos(omega * t + 0.3) + IMAGE * np.cos(omega * t + 0.3 + math.pi / 2)
    q_wave = q_wave + GAIN * PRODUCT * np.cos(omega * t + 0.3 + product_sense * math.pi / 2) + IMAGE * np.cos(omega * t + 0.3)
    offset = 0.5 + 0 * t
    return [t, offset + i_wave / 2, offset - i_wave / 2, offset + q_wave / 2, offset - q_wave / 2]


def write(path, columns, waves):
    lines = [" ".join(f"{title:>14}" for title in columns)]
    for row in zip(*waves):
        lines.append(" ".join(f"{value:14.6e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def run_folder(name, product_sense, post_log):
    run = FOLDER / name
    run.mkdir(exist_ok=True)
    write(run / "baseband.dat", COLUMNS, baseband(np.arange(0, 1e-6, 2e-9), product_sense))
    shutil.copy(FOLDER.parent / "phases_good.dat", run / "phases.dat")
    lo = FLO / 2
    (run / "stimulus.txt").write_text(
        f"flo_hz {FLO}\nfrf1_hz {lo + 10e6}\nfrf2_hz {lo + 19e6}\nfpilot_hz {lo + 2e6}\ntone_v {TONE}\npilot_v {PILOT}\n"
    )
    (run / "post.log").write_text(post_log)


def main():
    run_folder("tt_tone_0.02", 1, f"iip3_dbm = -10\npilot_gain_db = {20 * math.log10(GAIN):.6g}\n")
    # the product of the wrong sense, as the post step refuses it
    run_folder("tt_tone_0.02_refused", -1, "iip3: measurement refused: Q leads I by -90.0 deg, not 90 deg: wrong quadrature sense\n")
    (FOLDER / "post_garbled.log").write_text("iip3_dbm = -10 dBm\npilot_gain_db = 33.9794\n")
    (FOLDER / "post_letters.log").write_text("iip3_dbm = minus10\npilot_gain_db = 33.9794\n")


if __name__ == "__main__":
    main()
