"""Writes the synthetic waveforms in this folder, in the format of ngspice's wrdata
with wr_singlescale and wr_vecnames. Run from the project root:
python3 tests/cases/make_cases.py"""
import math
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).parent
VDD = 1.8
FLO = 4.88e9
PERIOD = 2 / FLO
EDGE = 12e-12
STEP = 2e-12
CYCLES = 4

# each phase: start of its rise after its nominal slot, and width at half supply
DUTY_PCT = (22.0, 23.0, 24.0, 21.5)
SKEW_S = (0.0, PERIOD / 360, 0.0, 0.0)
SLOT = PERIOD / 4
PHASE_COLUMNS = ["time"] + [f"v(xdut.xlo.{name})" for name in ("p0", "p90", "p180", "p270")]
LOOP_COLUMNS = ["time"] + [f"v(xdut.xlo.{name})" for name in ("e0", "nor90", "lop_buffered", "lon_buffered")]
LO_PERIOD = PERIOD / 2
NOR_DELAY = 30e-12
NET_COLUMNS = ["time"] + [f"v(xdut.xlo.{name})" for name in ("nor0", "nor90", "nor180", "nor270", "e0", "e90", "e180", "e270")]
# wrong pulse of each nor output, one LO period after its own pulse
WRONG_V = (0.10, 0.25, 0.15, 0.20)


def bump(t, centre, height, width=40e-12):
    """Triangle of the given height, centred at centre."""
    return height * np.clip(1 - np.abs(t - centre) / (width / 2), 0, None)


def net_waves(t, wrong=WRONG_V, every_lo=None, undershoot=None):
    """NOR outputs pulse a quarter output period apart and bump one LO period later;
    each enable falls a quarter period before its NOR pulse and rises a quarter
    period after it, so it is low for half an output period. undershoot, as
    (enable, depth), dips one low stretch of that enable below ground."""
    nors = []
    enables = []
    for number in range(4):
        nor = np.zeros_like(t)
        enable = np.full_like(t, VDD)
        for cycle in range(-1, CYCLES + 1):
            start = 20e-12 + cycle * PERIOD + number * SLOT
            nor += trapezoid(t, start, SLOT)
            nor += bump(t, start + LO_PERIOD + SLOT / 2, wrong[number])
            if every_lo == number:
                nor += trapezoid(t, start + LO_PERIOD, SLOT)
            enable -= trapezoid(t, start - SLOT, 2 * SLOT)
        nors.append(nor)
        enables.append(enable)
    if undershoot is not None:
        number, depth = undershoot
        centre = 20e-12 + 2 * PERIOD + number * SLOT
        enables[number] -= bump(t, centre, depth, 20e-12)
    return nors + enables


def trapezoid(t, start, width):
    """Pulse whose half-supply crossings are start and start + width."""
    rise = np.clip((t - (start - EDGE / 2)) / EDGE, 0, 1)
    fall = np.clip((t - (start + width - EDGE / 2)) / EDGE, 0, 1)
    return VDD * (rise - fall)


def phase_waves(t, order=(0, 1, 2, 3), tied=None):
    waves = [np.zeros_like(t) for _ in range(4)]
    for slot, number in enumerate(order):
        for cycle in range(CYCLES + 1):
            start = 20e-12 + cycle * PERIOD + slot * SLOT + SKEW_S[number]
            waves[number] += trapezoid(t, start, DUTY_PCT[number] / 100 * PERIOD)
    if tied is not None:
        waves[tied[1]] = waves[tied[0]].copy()
    return waves


def loop_waves(t, delays, missing=None):
    """Enable loop: nor90 rises NOR_DELAY after every second lop_buffered fall and e0
    the given delay after that, so the slack at half supply of loop i is
    LO_PERIOD / 2 - NOR_DELAY - delays[i]."""
    lop = np.zeros_like(t)
    lon = np.zeros_like(t)
    nor = np.zeros_like(t)
    e0 = np.zeros_like(t)
    for k in range(-1, 2 * len(delays) + 3):
        fall = 20e-12 + k * LO_PERIOD
        lop += trapezoid(t, fall - LO_PERIOD / 2, LO_PERIOD / 2)
        lon += trapezoid(t, fall, LO_PERIOD / 2)
    for index, delay in enumerate(delays):
        start = 20e-12 + (2 * index + 1) * LO_PERIOD + NOR_DELAY
        if index != missing:
            nor += trapezoid(t, start, 40e-12)
        e0 += trapezoid(t, start + delay, LO_PERIOD)
    return [e0, nor, lop, lon]


PIN_COLUMNS = ["time", "v(lopsource)", "v(lop)", "i(vlop)", "v(lonsource)", "v(lon)", "i(vlon)"]
PIN_RESISTANCE = 50.0
PIN_FARADS = (200e-15, 150e-15)


def pin_waves(t, farads, invert=False):
    """50 ohm LO source with 1 ps edges into a pin capacitance, integrated in exact
    exponential steps; returns source voltage, pin voltage and the source's current
    into its positive node."""
    lo_period = PERIOD / 2
    phase = (t - 20e-12) % lo_period
    source = np.where(phase < lo_period / 2, VDD, 0.0)
    if invert:
        source = VDD - source
    pin = np.zeros_like(t)
    pin[0] = source[0]
    decay = np.exp(-np.diff(t) / (PIN_RESISTANCE * farads))
    for index in range(1, t.size):
        pin[index] = source[index] + (pin[index - 1] - source[index]) * decay[index - 1]
    return [source, pin, -(source - pin) / PIN_RESISTANCE]


def write(name, columns, waves, mangle=None):
    lines = [" ".join(f"{title:>14}" for title in columns)]
    for row in zip(*waves):
        lines.append(" ".join(f"{value:14.6e}" for value in row))
    if mangle:
        lines = mangle(lines)
    (FOLDER / name).write_text("\n".join(lines) + "\n")


def main():
    t = np.arange(0, CYCLES * PERIOD, STEP)
    write("phases_good.dat", PHASE_COLUMNS, [t, *phase_waves(t)])
    write("phases_reversed.dat", PHASE_COLUMNS, [t, *phase_waves(t, order=(0, 3, 2, 1))])
    write("phases_symmetric.dat", PHASE_COLUMNS, [t, *phase_waves(t, tied=(0, 2))])

    def garble(lines):
        lines[40] = lines[40].replace("e", "x", 1)
        return lines

    # a record that starts after the first p0 pulse and ends inside a period, so p90
    # has a pulse before the first p0 and one after the last whole period
    partial = np.arange(0.3 * PERIOD, (CYCLES + 0.6) * PERIOD, STEP)
    write("phases_partial.dat", PHASE_COLUMNS, [partial, *phase_waves(partial)])
    write("phases_garbled.dat", PHASE_COLUMNS, [t, *phase_waves(t)], mangle=garble)
    write("phases_short_row.dat", PHASE_COLUMNS, [t, *phase_waves(t)], mangle=lambda lines: lines[:50] + [lines[50][:40]] + lines[51:])

    write("loop_good.dat", LOOP_COLUMNS, [t, *loop_waves(t, [40e-12, 40e-12, 40e-12])])
    write("loop_worst_first.dat", LOOP_COLUMNS, [t, *loop_waves(t, [130e-12, 40e-12, 60e-12])])
    write("loop_worst_last.dat", LOOP_COLUMNS, [t, *loop_waves(t, [40e-12, 60e-12, 130e-12])])
    fine = np.arange(0, 2 * PERIOD, 0.5e-12)
    write("pins_good.dat", PIN_COLUMNS, [fine, *pin_waves(fine, PIN_FARADS[0]), *pin_waves(fine, PIN_FARADS[1], invert=True)])
    write("pins_swapped.dat", PIN_COLUMNS, [fine, *pin_waves(fine, PIN_FARADS[1]), *pin_waves(fine, PIN_FARADS[0], invert=True)])
    write("nets_good.dat", NET_COLUMNS, [t, *net_waves(t)])
    write("nets_every_lo.dat", NET_COLUMNS, [t, *net_waves(t, every_lo=2)])
    write("nets_wrong_last.dat", NET_COLUMNS, [t, *net_waves(t, wrong=(0.10, 0.15, 0.20, 0.30))])
    write("nets_undershoot.dat", NET_COLUMNS, [t, *net_waves(t, undershoot=(1, 0.12))])
    write("loop_missing.dat", LOOP_COLUMNS, [t, *loop_waves(t, [40e-12, 40e-12, 40e-12], missing=1)])

    # baseband: 1 MHz tone, I amplitude 30 mV, Q 28 mV leading by 90 degrees, plus offset and drift
    tb = np.arange(0, 1.25e-6, 2.5e-9)
    omega = 2 * math.pi * 1e6
    offset = 0.5 + 2e3 * tb
    i_wave = 0.030 * np.cos(omega * tb + 0.4)
    q_wave = 0.028 * np.cos(omega * tb + 0.4 + math.pi / 2)
    columns = ["time", "v(bbip)", "v(bbin)", "v(bbqp)", "v(bbqn)"]
    write("baseband_good.dat", columns, [tb, offset + i_wave / 2, offset - i_wave / 2, offset + q_wave / 2, offset - q_wave / 2])
    write("baseband_mirrored.dat", columns, [tb, offset + i_wave / 2, offset - i_wave / 2, offset - q_wave / 2, offset + q_wave / 2])
    # iip3: gain 50, pilot 0.2 mV at +2 MHz, tones 20 mV at +10 and +19 MHz, and the
    # product at +1 MHz of an input-referred 0.8 mV, which puts iip3 at 0.1 V, -10 dBm
    ti = np.arange(0, 1e-6, 2e-9)
    gain = 50.0
    parts = [(1e6, gain * 0.8e-3), (2e6, gain * 0.2e-3), (10e6, 0.02), (19e6, 0.005)]
    i_iip3 = sum(amplitude * np.cos(2 * math.pi * frequency * ti + 0.3) for frequency, amplitude in parts)
    q_iip3 = sum(amplitude * np.cos(2 * math.pi * frequency * ti + 0.3 + math.pi / 2) for frequency, amplitude in parts)
    offset = 0.5 + 0 * ti
    write("baseband_iip3.dat", columns, [ti, offset + i_iip3 / 2, offset - i_iip3 / 2, offset + q_iip3 / 2, offset - q_iip3 / 2])
    lo = FLO / 2
    (FOLDER / "stimulus_iip3.txt").write_text(
        f"flo_hz {FLO}\nfrf1_hz {lo + 10e6}\nfrf2_hz {lo + 19e6}\nfpilot_hz {lo + 2e6}\ntone_v 0.02\npilot_v 0.0002\n"
    )
    (FOLDER / "stimulus_good.txt").write_text(f"flo_hz {FLO}\nfrf_hz {FLO / 2 + 1e6}\navailable_v 0.001\n")
    (FOLDER / "stimulus_garbled.txt").write_text(f"flo_hz {FLO}\nfrf_hz 2.44GHz\navailable_v 0.001\n")


if __name__ == "__main__":
    main()
