import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import interp1d

from dunlin import measure, noise, ripple

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY_RF = 2.44e9
GAIN_OFFSET = 1e6
AVAILABLE = 0.5
PHASE_STOP = 6e-9
WINDOW_SAMPLES = 4096
WINDOW_PERIODS = 2
CURVE = np.logspace(5, 8, 31)


class ModelError(RuntimeError):
    pass


def conductance_shapes(time, waves, period, gate, conductance, high):
    """Each switch's conductance over one LO period, over its value at the pulse top, from
    the phase waveforms and the switch's conductance against gate voltage. The last whole
    periods of the record are averaged."""
    time = np.asarray(time, dtype=float)
    if time[-1] - time[0] < WINDOW_PERIODS * period:
        raise ModelError("phase record shorter than the window periods")
    if not conductance[-1] > 0 or not gate[0] <= high <= gate[-1]:
        raise ModelError(f"pulse top {high:.3f} V outside the gate sweep")
    on = np.interp(high, gate, conductance)
    grid = time[-1] - WINDOW_PERIODS * period + period * np.arange(WINDOW_PERIODS * WINDOW_SAMPLES) / WINDOW_SAMPLES
    shapes = []
    for wave in waves:
        level = np.interp(grid, time, np.asarray(wave, dtype=float))
        shape = np.interp(level, gate, conductance) / on
        shapes.append(shape.reshape(WINDOW_PERIODS, WINDOW_SAMPLES).mean(axis=0))
    return shapes


def pulse_top(time, waves, vdd, period):
    """Mean top of the whole phase pulses."""
    table = measure.phase_pulses(time, waves, vdd, period)
    tops = []
    for cycle in table:
        for number, (rise, fall) in enumerate(cycle):
            inside = (time >= rise) & (time <= fall)
            tops.append(float(np.max(np.asarray(waves[number])[inside])))
    return float(np.mean(tops))


def complex_interpolator(frequencies, values):
    """Complex values against log frequency; held at the ends of the sweep."""
    logs = np.log10(frequencies)
    real = interp1d(logs, values.real, bounds_error=False, fill_value=(values.real[0], values.real[-1]))
    imag = interp1d(logs, values.imag, bounds_error=False, fill_value=(values.imag[0], values.imag[-1]))
    low = frequencies[0]

    def at(frequency):
        """Value at a signed baseband frequency; a negative one takes the conjugate."""
        where = np.log10(max(abs(frequency), low))
        value = complex(real(where), imag(where))
        return value if frequency >= 0 else value.conjugate()

    return at


class Frontend:
    """The receiver as the model sees it at one LO frequency, per volt of source emf.

      J         lnta Norton current into rfmix at f_LO + f_bb
      c         short-circuit currents out of the I and Q ports per unit J, and Y the port
                admittances, from the commutator (switch windows, R_sw, Z_rf at every harmonic)
      Z_in      TIA differential input impedance, Z_T0 its transimpedance for current into it
      i_TIA = -(1 + Y Z_in)^-1 c J,   v_out = Z_T0 i_TIA
    """

    def __init__(self, commutator, norton, tia, offset, baseband_impedance, frequency_lo):
        self.commutator = commutator
        self.frequency_lo = frequency_lo
        self.norton = norton
        self.offset = offset
        sweep = tia["sweep"]
        self.input = complex_interpolator(sweep["frequency"], sweep["input"])
        self.transimpedance = complex_interpolator(sweep["frequency"], sweep["own_transimpedance"])
        self.points = tia["points"]
        self.rf_baseband = complex_interpolator(baseband_impedance["frequency"], baseband_impedance["impedance"])

    def tia_at(self, frequency):
        if frequency in self.points:
            point = self.points[frequency]
            return point["input"], point["own_transimpedance"]
        return self.input(frequency), self.transimpedance(frequency)

    def solve(self, frequency):
        """TIA input currents (I, Q), their outputs, and the switch current at f_LO + f_bb,
        for 1 V of emf at f_LO + frequency."""
        commutator = self.commutator
        if frequency != self.offset:
            commutator = commutator.at_baseband(self.rf_baseband(frequency))
        ports, switch = commutator.baseband_current(1)
        admittance = commutator.admittance_matrix()
        input_impedance, transimpedance = self.tia_at(frequency)
        currents = -np.linalg.solve(np.eye(2) + admittance * input_impedance, ports * self.norton)
        return currents, currents * transimpedance, switch * self.norton

    def output(self, frequency):
        return self.solve(frequency)[1]

    def gain_db(self, frequency):
        """Conversion gain through the same rotating-phasor fit as the transistor benches."""
        period = 1 / abs(frequency)
        time = np.linspace(0, period, 400, endpoint=False)
        out_i, out_q = self.output(frequency)
        i_wave = np.real(out_i * np.exp(2j * math.pi * frequency * time))
        q_wave = np.real(out_q * np.exp(2j * math.pi * frequency * time))
        return measure.gain_db(measure.phasor_fit(time, i_wave, q_wave, frequency), AVAILABLE)

    def synthesize(self, step, count, tone, start, stop, frequency):
        """I and Q outputs on the grid k step for a tone of emf amplitude tone at
        f_LO + frequency switched on at start and off at stop: the complex envelope
        a(t) = tone exp(j w_bb t) on [start, stop), and out(t) = Re IFFT(H(d) A(d))."""
        time = step * np.arange(count)
        gate = (time >= start) & (time < stop)
        envelope = np.where(gate, tone * np.exp(2j * math.pi * frequency * (time - start)), 0)
        spectrum = np.fft.fft(envelope)
        offsets = np.fft.fftfreq(count, step)
        transfer = np.zeros((2, count), complex)
        for index, offset in enumerate(offsets):
            # the TIA has no gain left beyond a quarter of the LO
            if abs(offset) < self.frequency_lo / 4:
                transfer[:, index] = self.output(offset if offset else offsets[1] / 100)
        waves = np.real(np.fft.ifft(spectrum[None, :] * transfer, axis=1))
        return time, waves[0], waves[1]


def blocks(folder, header, netlist, mixer_netlist, top_text, vdd, offset, with_noise):
    """Every block simulation the model needs at one corner, at LO f_RF - offset."""
    folder = Path(folder)
    frequency_lo = FREQUENCY_RF - offset
    whole = folder / "whole"
    whole.mkdir(parents=True, exist_ok=True)
    ripple.simulate(whole, header, netlist, 2 * frequency_lo, PHASE_STOP)
    found = ripple.results(whole, vdd, 2 * frequency_lo)
    high = pulse_top(found["time"], found["waves"], vdd, found["period"])
    geometry = noise.switch_geometry(Path(mixer_netlist).read_text())
    switch = noise.measure_switch(header, netlist, folder / "switch", vdd, geometry, high)
    shapes = conductance_shapes(found["time"], found["waves"], found["period"], switch["gate"],
                                switch["conductance"], high)
    wiring = noise.net_capacitance(Path(netlist).read_text(), "lo_core", "rfmix")
    lnta = noise.measure_lnta(header, netlist, top_text, folder, vdd, geometry, noise.OPEN_TERMINATION,
                              False, frequency_lo, offset, wiring)
    commutator = noise.Commutator(switch["resistance"], lnta["rf_impedance"], shapes=shapes)
    admittance = commutator.admittance_matrix()
    own = admittance[0, 0]
    if not own.real > 0:
        raise ModelError(f"commutated admittance {own:g} S has no positive real part")
    tia = noise.measure_tia(header, netlist, top_text, folder, vdd, 1 / own.real, (offset,))
    frontend = Frontend(commutator, lnta["norton"][1], tia, offset, lnta["baseband"], frequency_lo)
    result = dict(found=found, high=high, switch=switch, shapes=shapes, lnta=lnta, commutator=commutator, wiring=wiring,
                  admittance=admittance, tia=tia, frontend=frontend, frequency_lo=frequency_lo)
    if with_noise:
        result["noise"] = noise_figure(header, netlist, top_text, folder, vdd, result)
    return result


def noise_figure(header, netlist, top_text, folder, vdd, result):
    """DSB noise factor shares at the I output, referred to a 290 K source: the lnta under
    the running mixer's load, the switches through their windows, the OTA through the
    noise gain that the commutated rfmix impedance sets, and the other TIA's share."""
    commutator, tia, switch = result["commutator"], result["tia"], result["switch"]
    own, cross = result["admittance"][0, 0], result["admittance"][1, 0]
    # running mixer's load at rfmix, with the TIA input per side seen through the windows
    first = commutator.switch_window(0, 1)
    load = commutator.mixer_impedance() + 4 * abs(first) ** 2 * tia["baseband_impedance"]
    if not load.real > 0:
        raise ModelError(f"mixer load {load:g} ohm has no positive real part")
    loaded = noise.measure_lnta(header, netlist, top_text, folder, vdd, switch["geometry"], load.real, True,
                                result["frequency_lo"], GAIN_OFFSET, result["wiring"])
    gain = noise.noise_gain(tia["transimpedance"], own.real, tia["operating"]["input_capacitance"])
    parts = dict(temperature=loaded["temperature"], lnta=loaded["noise"],
                 conversion={n: commutator.conversion(n) for n in noise.NOISE_HARMONICS},
                 switch=commutator.switch_noise(loaded["temperature"]),
                 transimpedance=tia["transimpedance"], feedback=tia["feedback"], ota=tia["ota"],
                 ota_noise_gain=gain, cross_admittance=cross, lnta_parts=loaded["parts"])
    combined = noise.combine(parts)
    combined.update(load=load, noise_gain=gain, temperature=loaded["temperature"])
    return combined


def coupling_gm_ms(result, frequency):
    """Current through Cc at the RF under the running mixer, per available volt:
    i_Cc = a + b I, with a and b its transfers from the emf and from current injected into
    rfmix, and I the switches' current into rfmix."""
    _, _, switch_current = result["frontend"].solve(frequency)
    lnta = result["lnta"]
    current = lnta["coupling_signal"][1] + lnta["coupling_injection"][1] * switch_current
    return abs(current) / AVAILABLE * 1e3


def figures(result, vdd):
    """The model's figures at the cg offset, and its parameters."""
    frontend, found, switch, tia = result["frontend"], result["found"], result["switch"], result["tia"]
    values = found["values"]
    gain = frontend.gain_db(GAIN_OFFSET)
    coupling = max(values["ripple_i"], values["ripple_q"])
    lnta = result["lnta"]
    factors = [noise.conversion_factor(shape) for shape in result["shapes"]]
    ports, _ = result["commutator"].baseband_current(1)
    lines = [
        ("cg_db", gain),
        ("iq_error_deg", measure.iq_error_deg(found["time"], found["waves"], vdd, found["period"])),
        ("supply_gain_db", measure.gain_db(coupling, 1.0)),
        ("ripple_ratio_db", measure.ripple_ratio_db(gain, [values["ripple_i"], values["ripple_q"]])),
        ("gm_ms", coupling_gm_ms(result, GAIN_OFFSET)),
        ("gm_held_ms", values["rf_current"] / AVAILABLE * 1e3),
        ("norton_ms", abs(lnta["norton"][1]) / AVAILABLE * 1e3),
        ("mixer_factor", float(np.mean(np.abs(ports)))),
        ("window_factor", min(factors)),
        ("effective_duty", min(float(np.mean(shape)) for shape in result["shapes"])),
        ("pulse_top_v", result["high"]),
        ("switch_resistance_ohm", switch["resistance"]),
        ("switch_threshold_v", switch["threshold"]),
        ("transimpedance_kohm", abs(tia["points"][GAIN_OFFSET]["own_transimpedance"]) / 1e3),
        ("tia_input_ohm", abs(tia["points"][GAIN_OFFSET]["input"])),
        ("commutated_resistance_ohm", 1 / result["admittance"][0, 0].real),
        ("cross_admittance_us", abs(result["admittance"][1, 0]) * 1e6),
        ("rfmix_wiring_ff", result["wiring"] * 1e15),
    ]
    lines += [(f"gate_{device}_ohm", value) for device, value in lnta["gate_resistance"].items()]
    if "noise" in result:
        estimate = result["noise"]
        lines += [(f"share_{name}", value) for name, value in estimate["shares"].items()]
        lines += [("ota_noise_gain", estimate["noise_gain"]),
                  ("mixer_load_ohm", estimate["load"].real),
                  ("nf_lnta_db", 10 * math.log10(1 + estimate["shares"]["lnta"])),
                  ("nf_db", estimate["nf_db"]),
                  # delta F: the gate resistors' output noise over the source's at 290 K
                  ("nf_gate_share", estimate["parts"]["gate"])]
    return lines


def write_curve(path, frontend):
    """Conversion gain against baseband frequency, for the datasheet."""
    rows = ["frequency_hz cg_db"] + [f"{frequency:.6e} {frontend.gain_db(frequency):.4f}" for frequency in CURVE]
    Path(path).write_text("\n".join(rows) + "\n")


def settings():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    mixer = ROOT / "build" / "netlist" / "mixer.spice"
    if not mixer.is_file():
        raise ModelError(f"{mixer} is missing; run make netlist")
    top = (ROOT / "circuits" / "dunlin_quad.spice").read_text()
    return (Path(os.environ["SIGNOFF_DIR"]), str(Path(os.environ["SIGNOFF_HEADER"]).resolve()),
            str(Path(os.environ["SIGNOFF_NETLIST"]).resolve()), mixer, top, float(os.environ["SIGNOFF_VDD"]))


FAILURES = (ModelError, noise.NoiseError, measure.MeasurementError, OSError, KeyError, ValueError,
            ZeroDivisionError, np.linalg.LinAlgError)


def run_bench(name, work):
    """Run a command bench's work, which returns its figures, and print them; a failure is
    printed on stderr and exits 1."""
    try:
        lines = work()
        for label, value in lines:
            if not math.isfinite(value):
                raise ModelError(f"{label} is not finite")
    except FAILURES as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for label, value in lines:
        print(f"{label} = {value:.6g}")
    return 0


def model_bench():
    folder, header, netlist, mixer, top, vdd = settings()
    result = blocks(folder, header, netlist, mixer, top, vdd, GAIN_OFFSET, with_noise=True)
    lines = figures(result, vdd)
    write_curve(folder / "gain_curve.txt", result["frontend"])
    return lines


def main():
    """Model bench: block simulations at the corner, then gain, noise, I/Q error and supply
    coupling. The noise figure is an estimate from .noise, since ngspice has no periodic
    noise analysis."""
    return run_bench("model", model_bench)


if __name__ == "__main__":
    sys.exit(main())
