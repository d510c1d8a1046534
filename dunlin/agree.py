import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from dunlin import measure, model, post

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "agree.sp"
OFFSET = 20e6
# the synthesized record runs on the baseband grid, long enough that the tone's switch-off
# after the record has died away before the transform wraps round
STEP = 0.5e-9
COUNT = 2000
TONE_OFF = 600e-9
FAILURE = re.compile(r"^\s*error|singular matrix|timestep too small|held phase not reached|tran failed", re.I | re.M)


def deck_text(header, netlist, vdd):
    """benches/agree.sp with the corner's models, the netlist and the supply."""
    lines = DECK.read_text().replace("$ROOT", str(ROOT)).splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".param vdd = {vdd}", *lines[1:]]) + "\n"


def fundamental(time, wave, frequency):
    """Complex amplitude of one tone over whole periods: (2/N) sum x exp(-j w t)."""
    time, wave = np.asarray(time), np.asarray(wave)
    cycles = (time[-1] - time[0]) * frequency
    if abs(cycles - round(cycles)) > 0.01 or round(cycles) < 1:
        raise measure.MeasurementError(f"record holds {cycles:.3f} periods of {frequency:g} Hz, not a whole number")
    # drop the closing sample, which repeats the first
    samples = wave[:-1]
    return 2 * np.mean(samples * np.exp(-2j * math.pi * frequency * time[:-1]))


def transistors(folder, vdd):
    """Conversion gain of the transistor record through the rotating-phasor fit, and the
    current through Cc at the RF per available volt."""
    settings = post.read_settings(folder / "stimulus.txt")
    time, waves, period = post.phases(folder, vdd, settings["flo_hz"])
    measure.phase_pulses(time, waves, vdd, period)
    table = post.read_table(folder / "baseband.dat", post.BASEBAND_COLUMNS)
    i_wave = table["bbip"] - table["bbin"]
    q_wave = table["bbqp"] - table["bbqn"]
    baseband = settings["frf_hz"] - settings["flo_hz"] / 2
    amplitude = measure.phasor_fit(table["time"], i_wave, q_wave, baseband)
    coupling = post.read_table(folder / "coupling.dat", ["time", "drain", "rfmix"])
    across = fundamental(coupling["time"], coupling["drain"] - coupling["rfmix"], settings["frf_hz"])
    current = 2 * math.pi * settings["frf_hz"] * settings["coupling_f"] * abs(across)
    return dict(cg_db=measure.gain_db(amplitude, settings["available_v"]), time=table["time"],
                gm_ms=current / settings["available_v"] * 1e3, settings=settings)


def synthesized(frontend, record_time, settings):
    """The model's record at the transistor record's times, through the same fit."""
    tone = 2 * settings["available_v"]
    time, i_wave, q_wave = frontend.synthesize(STEP, COUNT, tone, settings["lo_delay_s"], TONE_OFF, OFFSET)
    index = np.rint(np.asarray(record_time) / STEP).astype(int)
    if np.any(np.abs(index * STEP - record_time) > 1e-3 * STEP) or index[-1] >= COUNT:
        raise measure.MeasurementError("the transistor record is not on the synthesis grid")
    amplitude = measure.phasor_fit(time[index], i_wave[index], q_wave[index], OFFSET)
    return measure.gain_db(amplitude, settings["available_v"])


def agree_bench():
    folder, header, netlist, mixer, top, vdd = model.settings()
    (folder / "agree.sp").write_text(deck_text(header, netlist, vdd))
    run = subprocess.run(["ngspice", "-b", "agree.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "agree.log").write_text(log)
    if run.returncode != 0 or FAILURE.search(log):
        raise model.ModelError("ngspice failed, see agree.log")
    measured = transistors(folder, vdd)
    result = model.blocks(folder / "model", header, netlist, mixer, top, vdd, OFFSET, with_noise=False)
    frontend = result["frontend"]
    predicted = synthesized(frontend, measured["time"], measured["settings"])
    return [
        ("cg_error_db", abs(predicted - measured["cg_db"])),
        ("model_cg_db", predicted),
        ("transistor_cg_db", measured["cg_db"]),
        ("model_steady_cg_db", frontend.gain_db(OFFSET)),
        ("model_gm_ms", model.coupling_gm_ms(result, OFFSET)),
        ("transistor_gm_ms", measured["gm_ms"]),
    ]


def main():
    """Agreement: the whole circuit on transistors and the model on the same 100 ns record
    of a 2.44 GHz tone at 20 MHz offset, both through the rotating-phasor fit."""
    return model.run_bench("agree", agree_bench)


if __name__ == "__main__":
    sys.exit(main())
