import cmath
import copy
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from dunlin import devices, measure, post
from dunlin.devices import joined_lines

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 50.0
FREQUENCY_LO = 2.44e9
FREQUENCY_BASEBAND = 1e6
AVAILABLE = 0.5

# Z_rf at f_bb and every harmonic up to the 40th, where the switch windows' series converge
# to about 1 %; lnta noise folded from 3 and 5 f_LO
ORDER = 40
SOURCE_SPAN = 4
NOISE_HARMONICS = (1, 3, 5)

# bench elements: ac ground for the channels, rfmix dc path while measuring Z_rf
BYPASS = 1e-6
OPEN_TERMINATION = 1e6
SUPPLY_NODESETS = {
    "vcm": "0.55", "xbias.gate_n": "0.7", "xbias.kick": "0", "vbp": "{vdd - 0.7}", "vbn": "0.76",
}
LNTA_NODESETS = {"xlnta.nmos_gate": "0.76", "xlnta.drain": "{vdd - 0.8}",
                 "xlnta.pmos_gate": "{vdd - 0.8}", "rfmix": "0.55"}
TIA_NODESETS = {
    "bip": "0.55", "bin": "0.55", "bbip": "0.55", "bbin": "0.55",
    "xtia.first_p": "0.73", "xtia.first_n": "0.73", "xtia.comp_p": "0.73", "xtia.comp_n": "0.73",
    "xtia.tail": "1.15", "xtia.cm_gate": "0.8", "xtia.cm_tail": "1.33", "xtia.sense": "0.55",
}
SWITCH_MODEL = "msky130_fd_pr__nfet_01v8_lvt"
GATE_STEP = 0.005

# tia baseband sweep, points a decade
SWEEP_POINTS = 20
SWEEP_START = 1e4
SWEEP_STOP = 2e9
OUTPUT_TOLERANCE = 0.1
SOURCE_CHECK_TOLERANCE = 0.05
# poly gate resistance, which the kit's mos models leave out (rgatemod = 0): poly 48.2 ohm
# per square (magic technology file); the lnta's drawing contacts every finger's poly at
# both ends, as rf devices are drawn
POLY_SHEET_RESISTANCE = 48.2
GATE_CONTACT_ENDS = 2
GATE_CELL = "lnta"
MOS_MODEL = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_\w+$", re.I)
PASSIVE_MODEL = re.compile(r"^sky130_fd_pr__(cap|res|ind)_\w+$", re.I)
PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|[^\s'\"{}=]+)")
# plain micrometres, so that a value in metres or with a suffix fails
SIZE_RANGE = (0.1, 1e4)
FAILURE = re.compile(r"^\s*error|singular matrix|timestep too small|no such vector|"
                     r"could not find|unknown subckt|cannot", re.I | re.M)


class NoiseError(RuntimeError):
    pass


# switching equations at the baseband offset f_bb, in harmonics n f_LO of the switch windows:
# four windows a quarter period apart (p0 bip, p90 bqp, p180 bin, p270 bqn), each the switch
# conductance over its on-value 1 / R_sw, rfmix floating where every switch is off

def window(harmonic, duty):
    """Complex Fourier coefficient a_n of a rectangular window of duty D starting at t = 0."""
    if harmonic == 0:
        return complex(duty)
    angle = 2 * math.pi * harmonic * duty
    return (1 - cmath.exp(-1j * angle)) / (2j * math.pi * harmonic)


def shape_coefficients(shape):
    """Coefficients a_n of s(t) = sum a_n exp(j 2 pi n t / T) from uniform samples over one
    period, indexed n mod the sample count."""
    shape = np.asarray(shape, dtype=float)
    if shape.ndim != 1 or shape.size < 64:
        raise NoiseError("a window needs at least 64 samples over one period")
    if not np.all(np.isfinite(shape)) or np.any(shape < 0):
        raise NoiseError("a window holds a negative or non-finite conductance")
    return np.fft.fft(shape) / shape.size


def conversion_factor(shape):
    """Fundamental of one window, 2 |a_1|: (2/pi) sin(pi D) for a rectangle of duty D."""
    return float(2 * abs(shape_coefficients(shape)[1]))


class Commutator:
    """Harmonic transfer of the four switches between rfmix and the baseband nodes.

    Switch k conducts g_k(t) = s_k(t) / R_sw, with s_k the window (a^k_n):
      i = g (v_b - v_rf)        i: current from the baseband nodes into rfmix,
      v_rf = Z_rf * (i + J)     v_b = sum_k s_k (v_k + e_k), J: lnta current into rfmix
    so, in harmonics n of f_LO about f_bb, with G the Toeplitz matrix of g and Z = diag Z_rf(n):
      (1 + G Z) I = c - G Z J,  c_n = sum_k (s_k (v_k + e_k))_n / R_sw
    and each baseband node gives i_k = (s_k (v_k + e_k - v_rf))_0 / R_sw.
    The I TIA takes d = (i_0 - i_2) / 2 (bip less bin), the Q TIA (i_1 - i_3) / 2.

    The windows are either four rectangles of duty D a quarter period apart, or four
    measured shapes sampled over one period. A time-varying conductance makes thermal
    current noise of density 4 k T g_k(t), which the windows sqrt(s_k) carry.
    rf_impedance holds Z_rf at n f_LO + f_bb for n = 0 and up; negative n are taken from
    the table where given (n f_LO - f_bb, conjugated) and else mirrored.
    """

    def __init__(self, switch_resistance, rf_impedance, duty=None, shapes=None):
        if (duty is None) == (shapes is None):
            raise NoiseError("give either a duty or four window shapes")
        if duty is not None and not 0 < duty <= 0.25:
            raise NoiseError(f"effective duty {duty} outside (0, 0.25]")
        if not switch_resistance > 0:
            raise NoiseError("switch resistance must be positive")
        order = max(rf_impedance)
        if sorted(n for n in rf_impedance if n >= 0) != list(range(order + 1)):
            raise NoiseError("Z_rf is needed at f_bb and at every harmonic up to the highest")
        self.order = order
        self.resistance = switch_resistance
        self.duty = duty
        if shapes is not None:
            if len(shapes) != 4:
                raise NoiseError("four window shapes are needed")
            self.coefficients = [shape_coefficients(shape) for shape in shapes]
            self.noise_coefficients = [shape_coefficients(np.sqrt(shape)) for shape in shapes]
            if self.coefficients[0].size < 8 * order:
                raise NoiseError("the window shapes hold too few samples for the harmonic order")
        self.harmonics = np.arange(-order, order + 1)
        self.impedance = np.array([rf_impedance[n] if n >= 0 else
                                   (rf_impedance[n] if n in rf_impedance else np.conj(rf_impedance[-n]))
                                   for n in self.harmonics], complex)
        self.windows = np.array([[self.switch_window(k, n) for n in self.harmonics] for k in range(4)])
        difference = self.harmonics[:, None] - self.harmonics[None, :]
        total = np.vectorize(lambda n: sum(self.switch_window(k, n) for k in range(4)))
        self.conductance = total(difference) / switch_resistance
        self.system = np.eye(self.harmonics.size) + self.conductance * self.impedance[None, :]

    def at_baseband(self, impedance):
        """The same switches with Z_rf at the baseband offset replaced."""
        other = copy.copy(self)
        other.impedance = self.impedance.copy()
        other.impedance[self.index(0)] = impedance
        other.system = np.eye(self.harmonics.size) + self.conductance * other.impedance[None, :]
        return other

    def switch_window(self, k, harmonic, noise=False):
        if self.duty is None:
            table = self.noise_coefficients[k] if noise else self.coefficients[k]
            return complex(table[harmonic % table.size])
        return window(harmonic, self.duty) * (-1j) ** (k * harmonic % 4)

    def index(self, harmonic):
        if abs(harmonic) > self.order:
            raise NoiseError(f"harmonic {harmonic} beyond the Z_rf table")
        return harmonic + self.order

    def solve(self, drive=None, injection=None):
        """Baseband currents i_k out of each node, over the leading axes, for drive[k] the
        harmonics of s_k (v_k + e_k) and injection the lnta current J into rfmix.
        Returns the node currents and the harmonics of I."""
        size = self.harmonics.size
        shape = drive.shape[1:-1] if drive is not None else injection.shape[:-1]
        c = drive.sum(axis=0) / self.resistance if drive is not None else np.zeros(shape + (size,), complex)
        injection = injection if injection is not None else np.zeros(shape + (size,), complex)
        right = c - injection @ (self.conductance * self.impedance[None, :]).T
        current = np.linalg.solve(self.system, right.reshape(-1, size).T).T.reshape(right.shape)
        voltage = self.impedance * (current + injection)
        centre = self.index(0)
        nodes = []
        for k in range(4):
            own = drive[k][..., centre] if drive is not None else 0
            # (s_k x)_0 = sum_m conj(a^k_m) x_m for real s_k; v_rf is smooth where rfmix is
            # capacitive, so this converges faster than (s_k i)_0
            nodes.append((own - voltage @ np.conj(self.windows[k])) / self.resistance)
        return nodes, current

    def admittances(self):
        """Y_II and Y_QI: differential currents of both TIAs for 1 V across the I inputs."""
        matrix = self.admittance_matrix()
        return complex(matrix[0, 0]), complex(matrix[1, 0])

    def admittance_matrix(self):
        """Differential port admittances [[Y_II, Y_IQ], [Y_QI, Y_QQ]]: currents out of the
        I and Q ports into the mixer per volt across each port."""
        matrix = np.zeros((2, 2), complex)
        for column, voltages in enumerate(((0.5, 0.0, -0.5, 0.0), (0.0, 0.5, 0.0, -0.5))):
            drive = np.array([self.windows[k] * voltages[k] for k in range(4)])
            i, _ = self.solve(drive, None)
            matrix[:, column] = [(i[0] - i[2]) / 2, (i[1] - i[3]) / 2]
        return matrix

    def baseband_current(self, harmonic=1):
        """Differential short-circuit currents out of the I and Q ports, and the switch
        current I at that harmonic, per unit lnta current at n f_LO + f_bb."""
        injection = np.zeros((1, self.harmonics.size), complex)
        injection[0, self.index(harmonic)] = 1
        i, current = self.solve(None, injection)
        ports = np.array([(i[0] - i[2]) / 2, (i[1] - i[3]) / 2]).reshape(2)
        return ports, complex(current[0, self.index(harmonic)])

    def conversion(self, harmonic):
        """|d|^2 per unit lnta current at n f_LO + f_bb and -n f_LO + f_bb (both sidebands)."""
        injection = np.zeros((2, self.harmonics.size), complex)
        injection[0, self.index(harmonic)] = 1
        injection[1, self.index(-harmonic)] = 1
        i, _ = self.solve(None, injection)
        return float(np.sum(np.abs((i[0] - i[2]) / 2) ** 2))

    def mixer_impedance(self):
        """Impedance into the switches at rfmix at f_LO + f_bb, baseband nodes at ac ground."""
        injection = np.zeros((1, self.harmonics.size), complex)
        injection[0, self.index(1)] = 1
        current = np.linalg.solve(self.system, -(self.conductance * self.impedance[None, :]) @ injection[0])
        voltage = self.impedance[self.index(1)] * (current[self.index(1)] + 1)
        return 1 / (1 / voltage - 1 / self.impedance[self.index(1)])

    def switch_noise(self, temperature):
        """Differential current noise (A^2/Hz one-sided) into the I TIA from the thermal
        noise of all four switches, e_k of density 4 k T R_sw white over every harmonic l,
        entering through the windows sqrt(s_k)."""
        density = 4 * BOLTZMANN * temperature * self.resistance
        total = 0.0
        # e_k beyond the table still folds in through the windows' tails
        sources = np.arange(-SOURCE_SPAN * self.order, SOURCE_SPAN * self.order + 1)
        for k in range(4):
            drive = np.zeros((4, sources.size, self.harmonics.size), complex)
            # harmonic n of sqrt(s_k) e_l is b^k_(n-l)
            drive[k] = np.array([[self.switch_window(k, n - l, noise=True) for n in self.harmonics]
                                 for l in sources])
            i, _ = self.solve(drive, None)
            total += float(np.sum(np.abs((i[0] - i[2]) / 2) ** 2))
        return density * total


def noise_gain(transimpedance, source_admittance, input_capacitance, frequency=FREQUENCY_BASEBAND):
    """OTA input noise to the differential output: |1 + Z_T (Y_s + j w C_in)|, Z_T = 2 Z_F."""
    return abs(1 + transimpedance * (source_admittance + 2j * math.pi * frequency * input_capacitance))


def refer_source(total, source, temperature):
    """Split an output noise power into the added part and the source's share at 290 K.

    .noise gives the source resistor its noise at the bench temperature, so its
    share is taken out at that temperature and put back at 290 K.
    """
    if not (total >= source > 0 and temperature > 0):
        raise NoiseError(f"source share {source:g} must be positive and within the total {total:g}")
    return total - source, source * REFERENCE_TEMPERATURE / temperature


def combine(blocks):
    """Noise factor shares at the I output, DSB, referred to a 290 K source.

    blocks: temperature; lnta {n: (total, source)} lnta current noise into rfmix at n f_LO in
    A^2/Hz (Norton, source at the bench temperature); conversion {n: |d / J|^2 over both
    sidebands}; switch, the switches' differential current noise in A^2/Hz; transimpedance
    Z_T; feedback and ota output noise in V^2/Hz; ota_noise_gain; cross_admittance Y_QI.

      source   conversion_1 S_source(290 K) |Z_T|^2
      lnta     conversion_1 S_added |Z_T|^2, and conversion_n S_total(n f_LO) |Z_T|^2, n = 3, 5
      switch   S_switch |Z_T|^2
      ota      v_n^2 |1 + Z_T (Y_II + j w C_in)|^2, from .noise with 1 / Y_II at the input
      other    v_n^2 |Z_T Y_QI|^2
      F = 1 + sum of the shares
    lnta_parts, where given, {name: {n: A^2/Hz}}: parts of the lnta's added noise, such as its
    gate resistors, whose shares are their output noise over the source's, delta F, and
    already within the lnta's shares.
    """
    required = ("temperature", "lnta", "conversion", "switch", "transimpedance", "feedback", "ota",
                "ota_noise_gain", "cross_admittance")
    missing = [name for name in required if name not in blocks]
    if missing:
        raise NoiseError(f"missing block results: {', '.join(missing)}")
    for name in ("temperature", "switch", "feedback", "ota", "ota_noise_gain"):
        value = blocks[name]
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise NoiseError(f"block result {name} = {value!r} is not a finite non-negative number")
    if blocks["ota_noise_gain"] <= 0 or blocks["temperature"] <= 0:
        raise NoiseError("noise gain and temperature must be positive")
    for harmonic in NOISE_HARMONICS:
        if harmonic not in blocks["lnta"] or harmonic not in blocks["conversion"]:
            raise NoiseError(f"no lnta noise or conversion at {harmonic} f_LO")
        if not (math.isfinite(blocks["conversion"][harmonic]) and blocks["conversion"][harmonic] >= 0):
            raise NoiseError(f"conversion at {harmonic} f_LO is {blocks['conversion'][harmonic]}")
    temperature = blocks["temperature"]
    transimpedance = abs(blocks["transimpedance"])
    cross = abs(blocks["cross_admittance"])
    if not (math.isfinite(transimpedance) and transimpedance > 0 and math.isfinite(cross)):
        raise NoiseError("transimpedance or cross admittance is not a finite number")

    weight = {n: blocks["conversion"][n] * transimpedance ** 2 for n in NOISE_HARMONICS}
    added, source = refer_source(*blocks["lnta"][1], temperature)
    source_out = weight[1] * source
    if not source_out > 0:
        raise NoiseError("the source reaches no output")
    outputs = {"lnta": weight[1] * added}
    outputs["lnta_folded"] = sum(weight[n] * sum(refer_source(*blocks["lnta"][n], temperature))
                                 for n in NOISE_HARMONICS if n != 1)
    outputs["switch"] = blocks["switch"] * transimpedance ** 2
    outputs["ota"] = blocks["ota"]
    outputs["feedback"] = blocks["feedback"]
    # the other TIA's OTA input noise reaches this output through Y_QI
    ota_input = blocks["ota"] / blocks["ota_noise_gain"] ** 2
    outputs["other_tia"] = ota_input * (transimpedance * cross) ** 2
    shares = {name: value / source_out for name, value in outputs.items()}
    factor = 1 + sum(shares.values())
    # parts of the lnta's own noise, already within its shares
    parts = {}
    for name, part in blocks.get("lnta_parts", {}).items():
        for harmonic in NOISE_HARMONICS:
            value = part.get(harmonic) if isinstance(part, dict) else None
            total = blocks["lnta"][harmonic][0] - (blocks["lnta"][1][1] if harmonic == 1 else 0)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and 0 <= value <= total):
                raise NoiseError(f"lnta part {name} at {harmonic} f_LO is {value!r}, not within the lnta's noise")
        parts[name] = sum(weight[n] * part[n] for n in NOISE_HARMONICS) / source_out
    return dict(shares=shares, factor=factor, nf_db=10 * math.log10(factor), parts=parts,
                source_output=source_out, ota_input=ota_input)


# netlists and decks

def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)^\.ends", text, re.S | re.M | re.I)
    return match.group(1) if match else None


def switch_geometry(netlist_text):
    """The mixer switch size from the mixer subcircuit."""
    body = subcircuit(netlist_text, "mixer")
    if body is None:
        raise NoiseError("no mixer subcircuit in the netlist")
    for line in joined_lines(body):
        fields = line.split()
        if fields[0][0] in "xX" and "nfet_01v8_lvt" in line:
            values = dict(re.findall(r"\b(W|L|nf)=([0-9.]+)", line))
            if set(values) != {"W", "L", "nf"}:
                raise NoiseError(f"cannot read the switch size from: {line}")
            return dict(width=float(values["W"]), fingers=int(values["nf"]), length=float(values["L"]))
    raise NoiseError("the mixer subcircuit has no nfet_01v8_lvt switch")


def net_capacitance(netlist_text, cell, net):
    """Sum of the capacitors on a net of a subcircuit, as an extraction writes them; zero
    where the cell is a schematic without them."""
    body = subcircuit(netlist_text, cell)
    if body is None:
        raise NoiseError(f"no {cell} subcircuit in the netlist")
    total = 0.0
    for line in joined_lines(body):
        fields = line.split()
        if fields[0][0] in "cC" and net in fields[1:3]:
            try:
                total += float(fields[3])
            except (IndexError, ValueError):
                raise NoiseError(f"cannot read the capacitor: {line}") from None
    return total


def switch_line(name, drain, gate, source, geometry):
    area = devices.junctions(geometry["width"], geometry["fingers"])
    width = geometry["width"]
    return (f"x{name} {drain} {gate} {source} 0 sky130_fd_pr__nfet_01v8_lvt L={geometry['length']} "
            f"W={width} nf={geometry['fingers']} ad={area['ad']:.4f} as={area['as_']:.4f} "
            f"pd={area['pd']:.4f} ps={area['ps']:.4f} nrd={0.29 / width:.6f} nrs={0.29 / width:.6f} "
            f"sa=0 sb=0 sd=0 mult=1 m=1")


def feedback_resistors(netlist_text):
    """Resistors of the tia that join an input to an output."""
    body = subcircuit(netlist_text, "tia")
    if body is None:
        raise NoiseError("no tia subcircuit in the netlist")
    names = []
    for line in joined_lines(body):
        fields = line.split()
        if fields[0][0] in "xX" and "res_" in line and {fields[1], fields[2]} in ({"inp", "outn"}, {"inn", "outp"}):
            names.append(fields[0].lower())
    if len(names) != 2:
        raise NoiseError(f"expected two tia feedback resistors, found {names}")
    return names


def gate_resistance(width, length, fingers, ends=GATE_CONTACT_ENDS):
    """Series gate resistance of a device of total width W in nf fingers: a finger's poly,
    distributed along its width W / nf, gives R_sq (W / nf) / (3 L) contacted at one end and a
    quarter of that contacted at both; the fingers are in parallel."""
    if ends not in (1, 2):
        raise NoiseError(f"a finger is contacted at one end or both, not {ends}")
    if not (width > 0 and length > 0 and fingers >= 1 and float(fingers).is_integer()):
        raise NoiseError(f"no gate resistance for W={width} L={length} nf={fingers}")
    finger = width / fingers
    resistance = POLY_SHEET_RESISTANCE * finger / (3 * length)
    if ends == 2:
        resistance /= 4
    return resistance / fingers


def instance_fields(line):
    """Name, nets and model of an instance line, and its parameters by lower-case name."""
    parameters = {}
    for key, value in PARAMETER.findall(line):
        key = key.lower()
        if key in parameters:
            raise NoiseError(f"{key} is given twice on: {line}")
        parameters[key] = value
    fields = PARAMETER.sub(" ", line).split()
    if len(fields) < 3 or any(mark in field for field in fields for mark in "='\"{}"):
        raise NoiseError(f"cannot read the device line: {line}")
    return fields, parameters


def size(parameters, key, line, default=None):
    """A plain positive number of micrometres, or a count, from a device's parameters."""
    if key not in parameters:
        if default is None:
            raise NoiseError(f"no {key} on: {line}")
        return default
    try:
        value = float(parameters[key])
    except ValueError:
        raise NoiseError(f"{key}={parameters[key]} is not a plain number on: {line}") from None
    if not (math.isfinite(value) and value > 0):
        raise NoiseError(f"{key}={parameters[key]} is not positive on: {line}")
    return value


def count(parameters, key, line):
    """A whole count, 1 where the line does not give it, as in SPICE."""
    value = size(parameters, key, line, default=1.0)
    if not value.is_integer():
        raise NoiseError(f"{key}={parameters[key]} is not a whole number on: {line}")
    return int(value)


def subcircuit_spans(text, name):
    """Start and end of every definition of a subcircuit; an unterminated one fails."""
    spans = [match.span() for match in re.finditer(rf"^\.subckt\s+{name}(?!\S).*?^\.ends\b[^\n]*$", text,
                                                    re.S | re.M | re.I)]
    opened = re.findall(rf"^\s*\.subckt\s+{name}(?!\S)", text, re.M | re.I)
    if len(opened) != len(spans):
        raise NoiseError(f"a definition of {name} has no .ends")
    return spans


def gate_resistors(netlist_text, cell=GATE_CELL, ends=GATE_CONTACT_ENDS):
    """The netlist with each MOS device of the cell behind a resistor of its poly gate
    resistance, and the resistances by device. The cell must be defined once and every
    line of it must read."""
    spans = subcircuit_spans(netlist_text, cell)
    if len(spans) != 1:
        raise NoiseError(f"{len(spans)} definitions of {cell} in the netlist, not one")
    start, end = spans[0]
    definition = netlist_text[start:end].splitlines()
    ports = definition[0].split()[2:]
    lines = joined_lines("\n".join(definition[1:-1]))
    nets = set(ports)
    entries = []
    for line in lines:
        kind = line[0].lower()
        if kind == ".":
            if not line.lower().startswith(".param"):
                raise NoiseError(f"cannot read the line in {cell}: {line}")
            entries.append((line, None))
        elif kind in "rcl":
            fields = line.split()
            if len(fields) < 4:
                raise NoiseError(f"cannot read the device line: {line}")
            nets.update(fields[1:3])
            entries.append((line, None))
        elif kind == "x":
            fields, parameters = instance_fields(line)
            model = fields[-1]
            nets.update(fields[1:-1])
            if MOS_MODEL.match(model):
                if len(fields) != 6:
                    raise NoiseError(f"a MOS device needs four nets: {line}")
                entries.append((line, (fields, parameters)))
            elif PASSIVE_MODEL.match(model):
                entries.append((line, None))
            else:
                raise NoiseError(f"unknown device {model} in {cell}: {line}")
        else:
            raise NoiseError(f"cannot read the device line: {line}")
    resistances = {}
    rewritten = []
    for line, mos in entries:
        if mos is None:
            rewritten.append(line)
            continue
        (name, drain, gate, source, bulk, model), parameters = mos
        width = size(parameters, "w", line)
        length = size(parameters, "l", line)
        if not (SIZE_RANGE[0] <= width <= SIZE_RANGE[1] and SIZE_RANGE[0] <= length <= SIZE_RANGE[1]):
            raise NoiseError(f"W and L are not plain micrometres on: {line}")
        copies = count(parameters, "m", line)
        if "mult" in parameters and count(parameters, "mult", line) != copies:
            raise NoiseError(f"mult and m disagree on: {line}")
        device = name.lower()
        if device in resistances:
            raise NoiseError(f"device {name} is given twice in {cell}")
        inner = f"{device}_gate"
        if inner in nets:
            raise NoiseError(f"net {inner} is already in {cell}")
        resistance = gate_resistance(width, length, count(parameters, "nf", line), ends) / copies
        resistances[device] = resistance
        rest = line.split(None, 5)[5]
        rewritten += [f"rgate_{device} {gate} {inner} {resistance:.6g}",
                      f"{name} {drain} {inner} {source} {bulk} {rest}"]
    if not resistances:
        raise NoiseError(f"{cell} has no MOS device")
    body = "\n".join([definition[0], "* poly gate resistance in series with each gate", *rewritten,
                      definition[-1]])
    return netlist_text[:start] + body + netlist_text[end:], resistances


def definitions(path, name, seen=None):
    """How many definitions of a subcircuit a file and the files it includes hold; an
    included file that is missing fails."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return 0
    seen.add(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    text = path.read_text(errors="replace")
    found = len(re.findall(rf"^\s*\.subckt\s+{name}(?!\S)", text, re.M | re.I))
    # .lib with a file and a section includes; .lib with a section alone opens one
    for included in re.findall(r"^[ \t]*\.(?:include|inc)[ \t]+(\S+)|^[ \t]*\.lib[ \t]+(\S+)[ \t]+\S+", text,
                          re.M | re.I):
        included = "".join(included)
        found += definitions(path.parent / included.strip("'\""), name, seen)
    return found


def gate_netlist(header, netlist, folder, cell=GATE_CELL):
    """The netlist with the cell's gate resistors, written into the run folder; exactly one
    definition of the cell must reach a deck that includes the header and it."""
    if not Path(netlist).is_file():
        raise NoiseError(f"{netlist} is missing")
    text, resistances = gate_resistors(Path(netlist).read_text(), cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(text)
    found = definitions(header, cell) + definitions(path, cell)
    if found != 1:
        raise NoiseError(f"{found} definitions of {cell} reach the deck, not one")
    return path, resistances


def network_lines(top_text, nets):
    """Passive elements and parameters of dunlin_quad whose nets all belong to a block deck,
    with vss as ground. Nets that only passive elements use (inductor taps) are kept too."""
    body = subcircuit(top_text, "dunlin_quad")
    if body is None:
        raise NoiseError("no dunlin_quad subcircuit in the top-level file")
    lines = joined_lines(body)
    passive = [line for line in lines if line[0].lower() in "clr"]
    instance_nets = {net for line in lines if line[0].lower() == "x" for net in line.split()[1:-1]}
    ports = set(re.search(r"^\.subckt\s+dunlin_quad\s+(.*)$", top_text, re.M | re.I).group(1).split())
    inner = {net for line in passive for net in line.split()[1:3]} - instance_nets - ports
    chosen = [line for line in passive if all(net in nets or net in inner for net in line.split()[1:3])]
    # an inner net must join two chosen elements, or its element hangs loose
    while True:
        count = {}
        for line in chosen:
            for net in line.split()[1:3]:
                count[net] = count.get(net, 0) + 1
        loose = [line for line in chosen if any(net in inner and count[net] < 2 for net in line.split()[1:3])]
        if not loose:
            break
        chosen = [line for line in chosen if line not in loose]
    kept = [line for line in lines if line.lower().startswith(".param")]
    kept += [" ".join(["0" if field == "vss" else field for field in line.split()]) for line in chosen]
    return kept


def nodesets(values, prefix=""):
    return "\n".join(f".nodeset v({prefix}{node})={value}" for node, value in values.items())


def deck_head(title, header, netlist, vdd):
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f"* klu breaks .noise\n.option sparse\n.param vdd={vdd}\nvsupply vdd 0 {{vdd}}\n"
            f"xbias vbn vbp vcm vdd 0 bias\n{nodesets(SUPPLY_NODESETS)}\n")


def switch_deck(header, netlist, vdd, geometry, phase_high=None):
    """Four switches at rfmix, the p0 switch on at the phase high level, channels at vcm."""
    phase_high = vdd if phase_high is None else phase_high
    lines = [deck_head("mixer switch resistance and capacitance at rfmix", header, netlist, vdd),
             f"vphase phase_high 0 {phase_high}",
             switch_line("switch0", "vcm", "phase_high", "rfmix", geometry),
             *[switch_line(f"switch{phase}", "vcm", "0", "rfmix", geometry) for phase in (90, 180, 270)],
             "* channels at vcm, held at ac ground like the tia input capacitors",
             f"cbypass vcm 0 {BYPASS}",
             "itest 0 rfmix dc 0 ac 1",
             ".control",
             "op",
             'echo "vcm $&v(vcm)" > switch.txt',
             'echo "rfmix_dc $&v(rfmix)" >> switch.txt',
             f'echo "threshold $&@m.xswitch0.{SWITCH_MODEL}[vth]" >> switch.txt',
             f'echo "gds $&@m.xswitch0.{SWITCH_MODEL}[gds]" >> switch.txt',
             f"ac lin 1 {FREQUENCY_BASEBAND} {FREQUENCY_BASEBAND}",
             "let resistance = real(v(rfmix) - v(vcm))",
             'echo "resistance $&resistance" >> switch.txt',
             f"ac lin 1 {FREQUENCY_LO} {FREQUENCY_LO}",
             "let y = 1 / (v(rfmix) - v(vcm))",
             "let conductance = real(y)",
             f"let capacitance = imag(y) / (2 * pi * {FREQUENCY_LO})",
             'echo "conductance_lo $&conductance" >> switch.txt',
             'echo "capacitance $&capacitance" >> switch.txt',
             "* channel conductance against gate voltage, for the window shapes",
             "set wr_singlescale",
             f"save all @m.xswitch0.{SWITCH_MODEL}[gds]",
             f"dc vphase 0 {vdd * 1.1:.4f} {GATE_STEP}",
             f"wrdata conductance.txt @m.xswitch0.{SWITCH_MODEL}[gds]",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lnta_deck(header, netlist, top_text, vdd, geometry, termination, with_noise,
              frequency_lo=FREQUENCY_LO, offset=FREQUENCY_BASEBAND, wiring=0.0):
    """LNTA with its external network and the 50 ohm source, rfmix loaded by the four
    switches held off, the drawn core's wiring and a noiseless resistor for the running
    mixer's equivalent impedance."""
    nets = {"rfin", "rfg", "rfsn", "rfsp", "rfmix", "vbn", "vbp", "vcm", "vdd", "vss"}
    sweeps = {"_baseband": f"ac lin 1 {offset} {offset}",
              "": f"ac lin {ORDER} {frequency_lo + offset} {ORDER * frequency_lo + offset}",
              "_lower": f"ac lin {ORDER} {frequency_lo - offset} {ORDER * frequency_lo - offset}",
              "_sweep": f"ac dec {SWEEP_POINTS} {SWEEP_START} {SWEEP_STOP}"}
    lines = [deck_head("lnta into the running mixer's equivalent impedance", header, netlist, vdd),
             "vrf rf_source 0 dc 0 ac 1",
             f"rrf rf_source rfin {SOURCE_RESISTANCE}",
             *network_lines(top_text, nets),
             "xlnta rfg rfsn rfsp rfmix vbn vdd 0 lnta",
             "* switches off; channels at vcm, held at ac ground like the tia inputs",
             *[switch_line(f"switch{phase}", "vcm", "0", "rfmix", geometry) for phase in (0, 90, 180, 270)],
             f"cbypass vcm 0 {BYPASS}",
             "* wiring at rfmix inside the drawn core, to nodes at ac ground",
             f"cextracted_rfmix rfmix 0 {wiring:.6g}",
             "* switch noise is counted apart, so the load is noiseless",
             f"rmixer rfmix vcm {termination:.6g} noisy=0",
             "itest 0 rfmix dc 0 ac 0",
             nodesets(LNTA_NODESETS),
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "op",
             'echo "drain $&v(xlnta.drain)" > lnta.txt',
             'echo "rfmix_dc $&v(rfmix)" >> lnta.txt',
             "let current = -i(vsupply)",
             'echo "supply_current $&current" >> lnta.txt',
             "let coupling = @c.xlnta.xcoutput.c1[capacitance]",
             'echo "coupling $&coupling" >> lnta.txt',
             "* a vector stays with the op plot, so the value goes on as a variable",
             "set coupling = $&coupling"]
    # current into the load per volt of emf and Z_rf in parallel with the load, at f_bb and
    # on both sides of every harmonic of f_LO, with the current through Cc for each drive
    for drive, name, probe in (("vrf", "signal", f"(v(rfmix) - v(vcm)) / {termination:.6g}"),
                               ("itest", "impedance", "v(rfmix) - v(vcm)")):
        other = "itest" if drive == "vrf" else "vrf"
        lines += [f"alter {drive} acmag=1", f"alter {other} acmag=0"]
        for suffix, analysis in sweeps.items():
            lines += [analysis, f"let {name} = {probe}",
                      f"let {name}_coupling = j(2 * pi * frequency) * $coupling * (v(xlnta.drain) - v(rfmix))",
                      f"wrdata {name}{suffix}.txt {name} {name}_coupling"]
    if with_noise:
        last = max(NOISE_HARMONICS)
        lines += ["alter itest acmag=0",
                  "alter vrf acmag=1",
                  f"noise v(rfmix,vcm) vrf lin {(last - 1) // 2 + 1} {frequency_lo} {last * frequency_lo} 1",
                  "setplot previous",
                  "wrdata noise.txt all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tia_deck(header, netlist, top_text, vdd, source_resistance, frequencies=(FREQUENCY_BASEBAND,)):
    """One TIA with its input capacitance, 1 pF loads, and the commutated rfmix impedance
    as a noiseless differential source resistance."""
    nets = {"bip", "bin", "bbip", "bbin", "vcm", "vbp", "vbn", "vdd", "vss"}
    lines = [deck_head("tia with the mixer's baseband source impedance", header, netlist, vdd),
             "xtia bip bin bbip bbin vcm vbp vdd 0 tia",
             *network_lines(top_text, nets),
             "cload_p bbip 0 1p",
             "cload_n bbin 0 1p",
             "* commutated rfmix impedance; the switch noise is counted apart",
             f"rmixer bip bin {source_resistance:.6g} noisy=0",
             "* test current into bip and out of bin",
             "itest bin bip dc 0 ac 1",
             nodesets(TIA_NODESETS),
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "op",
             'echo "vcm $&v(vcm)" > tia.txt',
             'echo "output_p $&v(bbip)" >> tia.txt',
             'echo "output_n $&v(bbin)" >> tia.txt',
             "let capacitance = @c.xtia.xc5.c1[capacitance] + @c.xtia.xc6.c1[capacitance]",
             'echo "input_capacitance $&capacitance" >> tia.txt']
    for number, frequency in enumerate(frequencies):
        lines += [f"ac lin 1 {frequency} {frequency}",
                  "let transimpedance = v(bbip) - v(bbin)",
                  "let input = v(bip) - v(bin)",
                  f"wrdata tia_ac{number}.txt transimpedance input"]
    lines += [f"ac dec {SWEEP_POINTS} {SWEEP_START} {SWEEP_STOP}",
              "let transimpedance = v(bbip) - v(bbin)",
              "let input = v(bip) - v(bin)",
              "wrdata tia_sweep.txt transimpedance input",
              "* two points, so that the spectrum is the plot before the integrated one",
              f"noise v(bbip,bbin) itest lin 2 {FREQUENCY_BASEBAND} {2 * FREQUENCY_BASEBAND} 1",
              "setplot previous",
              "wrdata noise.txt all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# running and reading

def simulate(deck, folder, name):
    """Run one deck in the environment signoff gives its command benches; fail on any
    ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise NoiseError(f"{name}: ngspice did not run: {error}") from None
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or FAILURE.search(log):
        raise NoiseError(f"{name}: ngspice failed, see {folder / name}.log")
    if "\nnoise " in deck and "Using SPARSE" not in log:
        raise NoiseError(f"{name}: .noise did not run on the sparse solver")
    return log


def read_values(path):
    """Lines 'name value' that a block deck echoes, every value finite."""
    try:
        values = post.read_settings(path)
    except measure.MeasurementError as error:
        raise NoiseError(str(error)) from None
    for name, value in values.items():
        if not math.isfinite(value):
            raise NoiseError(f"{Path(path).name}: {name} is not finite")
    return values


def read_columns(path):
    """wrdata with wr_singlescale and wr_vecnames: the header names and the numeric rows."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path.name} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise NoiseError(f"{path.name} holds no data")
    header = lines[0].split()
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise NoiseError(f"{path.name}: a row has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path.name}: a row is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path.name} holds a value that is not finite")
    return header, data


def read_noise(path):
    """Per-device output noise powers (V^2/Hz) per frequency, and the total.

    A device's own vector is kept and its parts (_id, _thermal, _1overf...) are left out;
    the devices must add up to the total.
    """
    header, data = read_columns(path)
    if header[0] != "frequency" or "onoise_spectrum" not in header:
        raise NoiseError(f"{Path(path).name} is not a noise spectrum")
    # ngspice names resistor parts onoise_r..._thermal and transistor parts onoise.m....id
    names = [title for title in header[1:] if re.match(r"onoise[_.]", title) and title != "onoise_spectrum"]
    totals = [name for name in names
              if not any(name.startswith(other + "_") or name.startswith(other + ".") for other in names)]
    powers = {name[len("onoise_"):]: data[:, header.index(name)] ** 2 for name in totals}
    total = data[:, header.index("onoise_spectrum")] ** 2
    if not powers or np.any(np.abs(sum(powers.values()) - total) > 0.01 * total):
        raise NoiseError(f"{Path(path).name}: device contributions do not add up to the total")
    return data[:, 0], powers, total


def check_poly_noise(powers, block):
    """Every poly resistor of the block must make noise in .noise."""
    bodies = [device for device in powers if device.startswith(f"r.{block}.") and device.endswith(".rbody")]
    if not bodies:
        raise NoiseError(f"no poly resistor of {block} appears in .noise")
    silent = [device for device in bodies if not np.all(powers[device] > 0)]
    if silent:
        raise NoiseError(f"poly resistors make no noise in .noise: {', '.join(silent)}")


def gate_noise(powers, resistances, instance):
    """Output noise of the gate resistors, each of which must make noise in .noise."""
    total = 0.0
    for device in resistances:
        name = f"r.{instance}.rgate_{device}"
        if name not in powers:
            raise NoiseError(f"gate resistor {name} is not in .noise")
        if not np.all(powers[name] > 0):
            raise NoiseError(f"gate resistor {name} makes no noise in .noise")
        total = total + powers[name]
    if not resistances:
        raise NoiseError("no gate resistors")
    return total


def bench_temperature(log):
    match = re.search(r"Doing analysis at TEMP = ([-0-9.eE+]+)", log)
    if not match:
        raise NoiseError("the simulation temperature is not in the log")
    return float(match.group(1)) + 273.15


def harmonic_table(frequencies, values, harmonics, frequency_lo=FREQUENCY_LO, offset=FREQUENCY_BASEBAND):
    """Values by harmonic n of f_LO at n f_LO + offset; harmonic 0 stands for the offset."""
    table = {}
    for harmonic in harmonics:
        frequency = harmonic * frequency_lo + offset
        index = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-6))
        if index.size != 1:
            raise NoiseError(f"no result at {harmonic} f_LO + {offset:g} Hz")
        table[harmonic] = values[index[0]]
    return table


def read_sweep(path, columns):
    """Frequencies and complex columns of an ac wrdata file."""
    header, data = read_columns(path)
    if header[0] != "frequency":
        raise NoiseError(f"{Path(path).name} is not an ac result")
    values = []
    for name in columns:
        found = [index for index, title in enumerate(header) if title == name]
        if len(found) != 2:
            raise NoiseError(f"{Path(path).name} has no complex column {name}")
        values.append(data[:, found[0]] + 1j * data[:, found[1]])
    return data[:, 0], values


# block runs

def measure_switch(header, netlist, folder, vdd, geometry, phase_high=None):
    """Switch resistance and capacitance at rfmix, and its channel conductance against
    gate voltage (channel at vcm)."""
    folder = Path(folder)
    simulate(switch_deck(header, netlist, vdd, geometry, phase_high), folder, "switch")
    values = read_values(folder / "switch.txt")
    for name in ("vcm", "rfmix_dc", "threshold", "resistance", "capacitance"):
        if name not in values:
            raise NoiseError(f"switch result {name} is missing")
    if abs(values["rfmix_dc"] - values["vcm"]) > 0.01:
        raise NoiseError("switch channel is not at vcm")
    if not (0 < values["resistance"] < 1e4 and values["capacitance"] > 0):
        raise NoiseError(f"switch figures out of range: {values}")
    header_names, data = read_columns(folder / "conductance.txt")
    if len(header_names) != 2 or data.shape[0] < 10:
        raise NoiseError("conductance.txt is not a gate sweep of one conductance")
    gate, conductance = data[:, 0], data[:, 1]
    if np.any(np.diff(gate) <= 0) or np.any(conductance < 0) or not conductance[-1] > 100 * conductance[0]:
        raise NoiseError("the switch conductance does not rise with its gate voltage")
    return dict(values, geometry=geometry, gate=gate, conductance=conductance)


def measure_lnta(header, netlist, top_text, folder, vdd, geometry, termination, with_noise,
                 frequency_lo=FREQUENCY_LO, offset=FREQUENCY_BASEBAND, wiring=0.0):
    """Z_rf, the Norton current J into rfmix per volt of emf and the current through Cc for
    each drive, on both sides of every harmonic, and with noise the lnta's current noise and
    its gate resistors' part of it. The lnta's MOS devices carry their poly gate resistance."""
    name = "lnta_noise" if with_noise else "lnta_impedance"
    folder = Path(folder) / name
    netlist, resistances = gate_netlist(header, netlist, folder)
    deck = lnta_deck(header, netlist, top_text, vdd, geometry, termination, with_noise, frequency_lo, offset,
                     wiring)
    log = simulate(deck, folder, name)
    operating = read_values(folder / "lnta.txt")
    if not operating.get("coupling", 0) > 0:
        raise NoiseError("the coupling capacitor's value is missing")
    tables = {}
    for name in ("signal", "impedance"):
        for column in (name, f"{name}_coupling"):
            table = {}
            # n f_LO - f_bb is the mirror of harmonic -n about f_bb
            for suffix, harmonics, shift, sign in (("_baseband", [0], offset, 1),
                                                   ("", range(1, ORDER + 1), offset, 1),
                                                   ("_lower", range(1, ORDER + 1), -offset, -1)):
                frequencies, (values,) = read_sweep(folder / f"{name}{suffix}.txt", [column])
                if frequencies.size != len(harmonics):
                    raise NoiseError(f"{name}{suffix}.txt holds {frequencies.size} points, not {len(harmonics)}")
                found = harmonic_table(frequencies, values, harmonics, frequency_lo, shift)
                table.update({sign * n: (np.conj(value) if sign < 0 else value) for n, value in found.items()})
            tables[column] = table
    frequencies, (loaded,) = read_sweep(folder / "impedance_sweep.txt", ["impedance"])
    baseband = dict(frequency=frequencies, impedance=1 / (1 / loaded - 1 / termination))
    # Z_rf: the loaded rfmix impedance less the load; J from the open-circuit voltage
    rf_impedance = {n: 1 / (1 / value - 1 / termination) for n, value in tables["impedance"].items()}
    norton = {n: tables["signal"][n] * termination / (rf_impedance[n] * termination / (rf_impedance[n] + termination))
              for n in rf_impedance}
    result = dict(operating=operating, temperature=bench_temperature(log), signal=tables["signal"],
                  gate_resistance=resistances,
                  rf_impedance=rf_impedance, norton=norton, baseband=baseband,
                  coupling_signal=tables["signal_coupling"], coupling_injection=tables["impedance_coupling"])
    if with_noise:
        noise_frequencies, powers, total = read_noise(folder / "noise.txt")
        if "rrf" not in powers:
            raise NoiseError("no noise from the source resistor rrf")
        check_poly_noise(powers, "xlnta")
        source = powers["rrf"]
        source_table = harmonic_table(noise_frequencies, source, NOISE_HARMONICS, frequency_lo, 0)
        total_table = harmonic_table(noise_frequencies, total, NOISE_HARMONICS, frequency_lo, 0)
        # check: the source's share against 4 k T R |i / v|^2 R_term^2 from the .ac
        expected = (4 * BOLTZMANN * result["temperature"] * SOURCE_RESISTANCE
                    * abs(result["signal"][1]) ** 2 * termination ** 2)
        if abs(source_table[1] / expected - 1) > SOURCE_CHECK_TOLERANCE:
            raise NoiseError(f"source noise {source_table[1]:.3g} disagrees with the .ac gain {expected:.3g}")
        # noise voltage across the load as the lnta's Norton current into rfmix:
        # J = v / R_load (Z_rf + R_load) / Z_rf
        scale = {n: abs((rf_impedance[n] + termination) / rf_impedance[n] / termination) ** 2
                 for n in NOISE_HARMONICS}
        result["noise"] = {n: (total_table[n] * scale[n], source_table[n] * scale[n])
                           for n in NOISE_HARMONICS}
        gate = gate_noise(powers, resistances, "xlnta")
        gate_table = harmonic_table(noise_frequencies, gate, NOISE_HARMONICS, frequency_lo, 0)
        result["parts"] = {"gate": {n: gate_table[n] * scale[n] for n in NOISE_HARMONICS}}
        order = sorted(powers, key=lambda device: -powers[device][0])
        result["devices"] = {device: powers[device][0] * scale[1] for device in order}
    return result


def measure_tia(header, netlist, top_text, folder, vdd, source_resistance, frequencies=(FREQUENCY_BASEBAND,)):
    """Transimpedance with the source resistance, the TIA's own differential input
    impedance and its transimpedance for current into its inputs, at the given
    frequencies and over a sweep; output noise at f_bb."""
    folder = Path(folder) / "tia"
    simulate(tia_deck(header, netlist, top_text, vdd, source_resistance, frequencies), folder, "tia")
    operating = read_values(folder / "tia.txt")
    for side in ("output_p", "output_n"):
        if abs(operating[side] - operating["vcm"]) > OUTPUT_TOLERANCE:
            raise NoiseError(f"tia {side} at {operating[side]:.3f} V, not near vcm {operating['vcm']:.3f} V")

    def split(transimpedance, input_voltage):
        # 1 A into the pair less what the source resistance takes
        own = 1 - input_voltage / source_resistance
        return input_voltage / own, transimpedance / own

    points = {}
    for number, frequency in enumerate(frequencies):
        found, (transimpedance, input_voltage) = read_sweep(folder / f"tia_ac{number}.txt",
                                                            ["transimpedance", "input"])
        if found.size != 1 or not math.isclose(found[0], frequency, rel_tol=1e-6):
            raise NoiseError(f"tia_ac{number}.txt is not at {frequency:g} Hz")
        own_input, own_transimpedance = split(transimpedance[0], input_voltage[0])
        points[frequency] = dict(transimpedance=complex(transimpedance[0]), input=complex(own_input),
                                 own_transimpedance=complex(own_transimpedance))
    sweep, (transimpedance, input_voltage) = read_sweep(folder / "tia_sweep.txt", ["transimpedance", "input"])
    own_input, own_transimpedance = split(transimpedance, input_voltage)
    _, powers, total = read_noise(folder / "noise.txt")
    check_poly_noise(powers, "xtia")
    feedback = 0.0
    for name in feedback_resistors(Path(netlist).read_text()):
        parts = [power for device, power in powers.items() if device.startswith(f"r.xtia.{name}.")]
        if not parts:
            raise NoiseError(f"feedback resistor {name} makes no noise in .noise")
        feedback += float(sum(part[0] for part in parts))
    first = points[frequencies[0]]
    order = sorted(powers, key=lambda device: -powers[device][0])
    return dict(operating=operating, points=points, transimpedance=first["transimpedance"],
                baseband_impedance=first["input"] / 2,
                sweep=dict(frequency=sweep, input=own_input, own_transimpedance=own_transimpedance),
                total=float(total[0]), feedback=feedback, ota=float(total[0]) - feedback,
                devices={device: float(powers[device][0]) for device in order})
