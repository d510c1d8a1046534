import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from dunlin import devices, measure, post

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

# effective duty of the first cut at tt (ripple bench); the divider does not divide at ss
DUTY = 0.20

# mixer switch as drawn; checked against the mixer subcircuit when the netlist has one
SWITCH = dict(width=36.0, fingers=8, length=0.15)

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
OUTPUT_TOLERANCE = 0.1
SOURCE_CHECK_TOLERANCE = 0.05
FAILURE = re.compile(r"^\s*error|singular matrix|timestep too small|no such vector|"
                     r"could not find|unknown subckt|cannot", re.I | re.M)


class NoiseError(RuntimeError):
    pass


# switching equations at the baseband offset f_bb, in harmonics n f_LO of the switch windows:
# four ideal windows of the effective duty D, a quarter period apart (p0 bip, p90 bqp,
# p180 bin, p270 bqn), R_sw while open, rfmix floating in the gaps between them

def window(harmonic, duty):
    """Complex Fourier coefficient a_n of a switch window of duty D starting at t = 0."""
    if harmonic == 0:
        return complex(duty)
    angle = 2 * math.pi * harmonic * duty
    return (1 - cmath.exp(-1j * angle)) / (2j * math.pi * harmonic)


class Commutator:
    """Harmonic transfer of the four switches between rfmix and the baseband nodes.

    Switch k takes window s_k(t) (a_n exp(-j n k pi/2)); g(t) = sum_k s_k / R_sw.
      i = g (v_b - v_rf)        i: current from the baseband nodes into rfmix,
      v_rf = Z_rf * (i + J)     v_b = sum_k s_k (v_k + e_k), J: lnta current into rfmix
    so, in harmonics n of f_LO about f_bb, with G the Toeplitz matrix of g and Z = diag Z_rf(n):
      (1 + G Z) I = c - G Z J,  c_n = sum_k (s_k (v_k + e_k))_n / R_sw
    and each baseband node gives i_k = (s_k (v_k + e_k - v_rf))_0 / R_sw.
    The I TIA takes d = (i_0 - i_2) / 2 (bip less bin), the Q TIA (i_1 - i_3) / 2.
    """

    def __init__(self, switch_resistance, rf_impedance, duty):
        if not 0 < duty <= 0.25:
            raise NoiseError(f"effective duty {duty} outside (0, 0.25]")
        if not switch_resistance > 0:
            raise NoiseError("switch resistance must be positive")
        order = max(rf_impedance)
        if sorted(rf_impedance) != list(range(order + 1)):
            raise NoiseError("Z_rf is needed at f_bb and at every harmonic up to the highest")
        self.order = order
        self.resistance = switch_resistance
        self.duty = duty
        self.harmonics = np.arange(-order, order + 1)
        self.impedance = np.array([rf_impedance[n] if n >= 0 else np.conj(rf_impedance[-n])
                                   for n in self.harmonics], complex)
        self.windows = np.array([[self.switch_window(k, n) for n in self.harmonics] for k in range(4)])
        difference = self.harmonics[:, None] - self.harmonics[None, :]
        conductance = np.vectorize(lambda n: sum(self.switch_window(k, n) for k in range(4)))(difference)
        self.conductance = conductance / switch_resistance
        self.system = np.eye(self.harmonics.size) + self.conductance * self.impedance[None, :]

    def switch_window(self, k, harmonic):
        return window(harmonic, self.duty) * (-1j) ** (k * harmonic % 4)

    def index(self, harmonic):
        if abs(harmonic) > self.order:
            raise NoiseError(f"harmonic {harmonic} beyond the Z_rf table")
        return harmonic + self.order

    def solve(self, drive=None, injection=None):
        """Baseband currents i_k out of each node, over the leading axes, for drive[k] the
        harmonics of s_k (v_k + e_k) and injection the lnta current J into rfmix."""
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
            # (s_k x)_0 = sum_m conj(a^k_m) x_m; v_rf is smooth where rfmix is capacitive,
            # so this converges faster than (s_k i)_0
            nodes.append((own - voltage @ np.conj(self.windows[k])) / self.resistance)
        return nodes

    def admittances(self):
        """Y_II and Y_QI: differential currents of both TIAs for 1 V across the I inputs."""
        voltages = (0.5, 0.0, -0.5, 0.0)
        drive = np.array([self.windows[k] * voltages[k] for k in range(4)])
        i = self.solve(drive, None)
        return complex((i[0] - i[2]) / 2), complex((i[1] - i[3]) / 2)

    def conversion(self, harmonic):
        """|d|^2 per unit lnta current at n f_LO + f_bb and -n f_LO + f_bb (both sidebands)."""
        injection = np.zeros((2, self.harmonics.size), complex)
        injection[0, self.index(harmonic)] = 1
        injection[1, self.index(-harmonic)] = 1
        i = self.solve(None, injection)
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
        noise 4 k T R_sw of all four switches, each e_k white over every harmonic l."""
        density = 4 * BOLTZMANN * temperature * self.resistance
        total = 0.0
        # e_k beyond the table still folds in through the windows' tails
        sources = np.arange(-SOURCE_SPAN * self.order, SOURCE_SPAN * self.order + 1)
        for k in range(4):
            drive = np.zeros((4, sources.size, self.harmonics.size), complex)
            # harmonic n of s_k e_l is a^k_(n-l)
            drive[k] = np.array([[self.switch_window(k, n - l) for n in self.harmonics] for l in sources])
            i = self.solve(drive, None)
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
    return dict(shares=shares, factor=factor, nf_db=10 * math.log10(factor),
                source_output=source_out, ota_input=ota_input)


# netlists and decks

def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)^\.ends", text, re.S | re.M | re.I)
    return match.group(1) if match else None


def joined_lines(body):
    lines = []
    for line in body.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def switch_geometry(netlist_text):
    """The mixer switch size from the netlist's mixer subcircuit, or the drawn size."""
    body = subcircuit(netlist_text, "mixer")
    if body is None:
        return dict(SWITCH)
    for line in joined_lines(body):
        fields = line.split()
        if fields[0][0] in "xX" and "nfet_01v8_lvt" in line:
            values = dict(re.findall(r"\b(W|L|nf)=([0-9.]+)", line))
            if set(values) != {"W", "L", "nf"}:
                raise NoiseError(f"cannot read the switch size from: {line}")
            return dict(width=float(values["W"]), fingers=int(values["nf"]), length=float(values["L"]))
    raise NoiseError("the mixer subcircuit has no nfet_01v8_lvt switch")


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
             'echo "threshold $&@m.xswitch0.msky130_fd_pr__nfet_01v8_lvt[vth]" >> switch.txt',
             'echo "gds $&@m.xswitch0.msky130_fd_pr__nfet_01v8_lvt[gds]" >> switch.txt',
             f"ac lin 1 {FREQUENCY_BASEBAND} {FREQUENCY_BASEBAND}",
             "let resistance = real(v(rfmix) - v(vcm))",
             'echo "resistance $&resistance" >> switch.txt',
             f"ac lin 1 {FREQUENCY_LO} {FREQUENCY_LO}",
             "let y = 1 / (v(rfmix) - v(vcm))",
             "let conductance = real(y)",
             f"let capacitance = imag(y) / (2 * pi * {FREQUENCY_LO})",
             'echo "conductance_lo $&conductance" >> switch.txt',
             'echo "capacitance $&capacitance" >> switch.txt',
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lnta_deck(header, netlist, top_text, vdd, geometry, termination, with_noise):
    """LNTA with its external network and the 50 ohm source, rfmix loaded by the four
    switches held off and a noiseless resistor for the running mixer's equivalent impedance."""
    nets = {"rfin", "rfg", "rfsn", "rfsp", "rfmix", "vbn", "vbp", "vcm", "vdd", "vss"}
    low = f"ac lin 1 {FREQUENCY_BASEBAND} {FREQUENCY_BASEBAND}"
    high = f"ac lin {ORDER} {FREQUENCY_LO} {ORDER * FREQUENCY_LO}"
    lines = [deck_head("lnta into the running mixer's equivalent impedance", header, netlist, vdd),
             "vrf rf_source 0 dc 0 ac 1",
             f"rrf rf_source rfin {SOURCE_RESISTANCE}",
             *network_lines(top_text, nets),
             "xlnta rfg rfsn rfsp rfmix vbn vdd 0 lnta",
             "* switches off; channels at vcm, held at ac ground like the tia inputs",
             *[switch_line(f"switch{phase}", "vcm", "0", "rfmix", geometry) for phase in (0, 90, 180, 270)],
             f"cbypass vcm 0 {BYPASS}",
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
             'echo "supply_current $&current" >> lnta.txt']
    # current into the load per volt of emf, then Z_rf in parallel with the load, at f_bb
    # and at every harmonic of f_LO
    for drive, name, probe in (("vrf", "signal", f"(v(rfmix) - v(vcm)) / {termination:.6g}"),
                               ("itest", "impedance", "v(rfmix) - v(vcm)")):
        other = "itest" if drive == "vrf" else "vrf"
        lines += [f"alter {drive} acmag=1", f"alter {other} acmag=0"]
        for analysis, suffix in ((low, "_baseband"), (high, "")):
            lines += [analysis, f"let {name} = {probe}", f"wrdata {name}{suffix}.txt {name}"]
    if with_noise:
        last = max(NOISE_HARMONICS)
        lines += ["alter itest acmag=0",
                  "alter vrf acmag=1",
                  f"noise v(rfmix,vcm) vrf lin {(last - 1) // 2 + 1} {FREQUENCY_LO} {last * FREQUENCY_LO} 1",
                  "setplot previous",
                  "wrdata noise.txt all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tia_deck(header, netlist, top_text, vdd, source_resistance):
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
             'echo "input_capacitance $&capacitance" >> tia.txt',
             f"ac lin 1 {FREQUENCY_BASEBAND} {FREQUENCY_BASEBAND}",
             "let transimpedance = v(bbip) - v(bbin)",
             "let input = v(bip) - v(bin)",
             "wrdata tia_ac.txt transimpedance input",
             "* two points, so that the spectrum is the plot before the integrated one",
             f"noise v(bbip,bbin) itest lin 2 {FREQUENCY_BASEBAND} {2 * FREQUENCY_BASEBAND} 1",
             "setplot previous",
             "wrdata noise.txt all",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


# running and reading

def simulate(deck, folder, name):
    """Run one deck under signoff's start-up file; fail on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(devices.STARTUP)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                             text=True, env=environment, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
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


def read_complex(path, name, count):
    header, data = read_columns(path)
    columns = [index for index, title in enumerate(header) if title == name]
    if len(columns) != 2 or data.shape[0] != count:
        raise NoiseError(f"{Path(path).name}: expected {count} complex values of {name}")
    return data[:, 0], data[:, columns[0]] + 1j * data[:, columns[1]]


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


def bench_temperature(log):
    match = re.search(r"Doing analysis at TEMP = ([-0-9.eE+]+)", log)
    if not match:
        raise NoiseError("the simulation temperature is not in the log")
    return float(match.group(1)) + 273.15


def harmonic_table(frequencies, values, harmonics):
    """Values by harmonic of f_LO; harmonic 0 stands for f_bb."""
    table = {}
    for harmonic in harmonics:
        frequency = harmonic * FREQUENCY_LO if harmonic else FREQUENCY_BASEBAND
        index = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-6))
        if index.size != 1:
            raise NoiseError(f"no result at {harmonic} f_LO")
        table[harmonic] = values[index[0]]
    return table


# block runs

def measure_switch(header, netlist, folder, vdd, phase_high=None):
    geometry = switch_geometry(Path(netlist).read_text())
    simulate(switch_deck(header, netlist, vdd, geometry, phase_high), folder, "switch")
    values = read_values(Path(folder) / "switch.txt")
    for name in ("vcm", "rfmix_dc", "threshold", "resistance", "capacitance"):
        if name not in values:
            raise NoiseError(f"switch result {name} is missing")
    if abs(values["rfmix_dc"] - values["vcm"]) > 0.01:
        raise NoiseError("switch channel is not at vcm")
    if not (0 < values["resistance"] < 1e4 and values["capacitance"] > 0):
        raise NoiseError(f"switch figures out of range: {values}")
    return dict(values, geometry=geometry)


def measure_lnta(header, netlist, top_text, folder, vdd, geometry, termination, with_noise):
    name = "lnta_noise" if with_noise else "lnta_impedance"
    folder = Path(folder) / name
    log = simulate(lnta_deck(header, netlist, top_text, vdd, geometry, termination, with_noise),
                   folder, name)
    operating = read_values(folder / "lnta.txt")
    harmonics = range(ORDER + 1)
    tables = {}
    for name in ("signal", "impedance"):
        low_frequency, low = read_complex(folder / f"{name}_baseband.txt", name, 1)
        frequencies, values = read_complex(folder / f"{name}.txt", name, ORDER)
        tables[name] = harmonic_table(np.concatenate([low_frequency, frequencies]),
                                      np.concatenate([low, values]), harmonics)
    # Z_rf: the loaded rfmix impedance less the load
    rf_impedance = {n: 1 / (1 / value - 1 / termination) for n, value in tables["impedance"].items()}
    result = dict(operating=operating, temperature=bench_temperature(log), signal=tables["signal"],
                  rf_impedance=rf_impedance)
    if with_noise:
        noise_frequencies, powers, total = read_noise(folder / "noise.txt")
        if "rrf" not in powers:
            raise NoiseError("no noise from the source resistor rrf")
        check_poly_noise(powers, "xlnta")
        source = powers["rrf"]
        source_table = harmonic_table(noise_frequencies, source, NOISE_HARMONICS)
        total_table = harmonic_table(noise_frequencies, total, NOISE_HARMONICS)
        # check: the source's share against 4 k T R |i / v|^2 R_term^2 from the .ac
        expected = (4 * BOLTZMANN * result["temperature"] * SOURCE_RESISTANCE
                    * abs(result["signal"][1]) ** 2 * termination ** 2)
        if abs(source_table[1] / expected - 1) > SOURCE_CHECK_TOLERANCE:
            raise NoiseError(f"source noise {source_table[1]:.3g} disagrees with the .ac gain {expected:.3g}")
        # noise voltage across the load as the lnta's Norton current into rfmix:
        # J = v / R_load (Z_rf + R_load) / Z_rf
        norton = {n: abs((rf_impedance[n] + termination) / rf_impedance[n] / termination) ** 2
                  for n in NOISE_HARMONICS}
        result["noise"] = {n: (total_table[n] * norton[n], source_table[n] * norton[n])
                           for n in NOISE_HARMONICS}
        order = sorted(powers, key=lambda device: -powers[device][0])
        result["devices"] = {device: powers[device][0] * norton[1] for device in order}
    return result


def measure_tia(header, netlist, top_text, folder, vdd, source_resistance):
    folder = Path(folder) / "tia"
    simulate(tia_deck(header, netlist, top_text, vdd, source_resistance), folder, "tia")
    operating = read_values(folder / "tia.txt")
    for side in ("output_p", "output_n"):
        if abs(operating[side] - operating["vcm"]) > OUTPUT_TOLERANCE:
            raise NoiseError(f"tia {side} at {operating[side]:.3f} V, not near vcm {operating['vcm']:.3f} V")
    _, transimpedance = read_complex(folder / "tia_ac.txt", "transimpedance", 1)
    _, input_voltage = read_complex(folder / "tia_ac.txt", "input", 1)
    _, powers, total = read_noise(folder / "noise.txt")
    check_poly_noise(powers, "xtia")
    feedback_names = feedback_resistors(Path(netlist).read_text())
    feedback = 0.0
    for name in feedback_names:
        parts = [power for device, power in powers.items() if device.startswith(f"r.xtia.{name}.")]
        if not parts:
            raise NoiseError(f"feedback resistor {name} makes no noise in .noise")
        feedback += float(sum(part[0] for part in parts))
    # TIA input impedance alone, per side: the measured input less the source resistance
    own_input = 1 / (1 / input_voltage[0] - 1 / source_resistance)
    order = sorted(powers, key=lambda device: -powers[device][0])
    return dict(operating=operating, transimpedance=complex(transimpedance[0]),
                baseband_impedance=own_input / 2, total=float(total[0]), feedback=feedback,
                ota=float(total[0]) - feedback,
                devices={device: float(powers[device][0]) for device in order})


def estimate(header, netlist, folder, vdd, duty=DUTY, top=ROOT / "circuits" / "dunlin_quad.spice"):
    """DSB noise figure estimate: block .op, .ac and .noise runs combined by the switching
    equations, since ngspice has no periodic noise analysis. Returns the figures and the
    block results."""
    folder = Path(folder)
    top_text = Path(top).read_text()
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    switch = measure_switch(header, netlist, folder / "switch", vdd)
    resistance = switch["resistance"]
    unloaded = measure_lnta(header, netlist, top_text, folder, vdd, switch["geometry"],
                            OPEN_TERMINATION, with_noise=False)
    commutator = Commutator(resistance, unloaded["rf_impedance"], duty)
    own, cross = commutator.admittances()
    if not own.real > 0:
        raise NoiseError(f"commutated admittance {own:g} S has no positive real part")
    tia = measure_tia(header, netlist, top_text, folder, vdd, 1 / own.real)
    # running mixer's load at rfmix, with the TIA input per side seen through the windows
    load = commutator.mixer_impedance() + 4 * abs(window(1, duty)) ** 2 * tia["baseband_impedance"]
    if not load.real > 0:
        raise NoiseError(f"mixer load {load:g} ohm has no positive real part")
    lnta = measure_lnta(header, netlist, top_text, folder, vdd, switch["geometry"], load.real,
                        with_noise=True)
    gain = noise_gain(tia["transimpedance"], own.real, tia["operating"]["input_capacitance"])
    blocks = dict(temperature=lnta["temperature"], lnta=lnta["noise"],
                  conversion={n: commutator.conversion(n) for n in NOISE_HARMONICS},
                  switch=commutator.switch_noise(lnta["temperature"]),
                  transimpedance=tia["transimpedance"], feedback=tia["feedback"], ota=tia["ota"],
                  ota_noise_gain=gain, cross_admittance=cross)
    result = combine(blocks)
    result.update(switch=switch, tia=tia, lnta=lnta, load=load, own_admittance=own.real,
                  cross_admittance=cross, noise_gain=gain, duty=duty, blocks=blocks)
    write_devices(folder / "devices.txt", result)
    return result


def write_devices(path, result):
    """Each device's share of the noise factor, largest first, for the design notes."""
    source_rf = refer_source(*result["lnta"]["noise"][1], result["lnta"]["temperature"])[1]
    lines = ["* lnta block at f_LO, share of F (rrf at the bench temperature)"]
    lines += [f"{device} {power / source_rf:.4g}" for device, power in result["lnta"]["devices"].items()]
    lines += ["* tia block at f_bb with the commutated source resistance, share of F"]
    lines += [f"{device} {power / result['source_output']:.4g}"
              for device, power in result["tia"]["devices"].items()]
    Path(path).write_text("\n".join(lines) + "\n")


def figures(result):
    shares = result["shares"]
    lnta, tia, switch = result["lnta"], result["tia"], result["switch"]
    transimpedance = abs(tia["transimpedance"])
    rf = lnta["rf_impedance"][1]
    lines = [
        ("effective_duty", result["duty"]),
        ("temperature_k", lnta["temperature"]),
        ("switch_resistance_ohm", switch["resistance"]),
        ("switch_capacitance_ff", switch["capacitance"] * 1e15),
        ("switch_threshold_v", switch["threshold"]),
        ("vcm_v", switch["vcm"]),
        ("rf_impedance_real_ohm", rf.real),
        ("rf_impedance_imag_ohm", rf.imag),
        ("commutated_resistance_ohm", 1 / result["own_admittance"]),
        ("mixer_load_ohm", result["load"].real),
        ("mixer_load_imag_ohm", result["load"].imag),
        ("gm_running_ms", abs(lnta["signal"][1]) / AVAILABLE * 1e3),
        ("transimpedance_kohm", transimpedance / 1e3),
        ("ota_noise_gain", result["noise_gain"]),
        ("cross_gain", transimpedance * abs(result["cross_admittance"])),
        ("ota_input_nv", math.sqrt(result["ota_input"]) * 1e9),
        ("source_output_nv", math.sqrt(result["source_output"]) * 1e9),
    ]
    lines += [(f"share_{name}", value) for name, value in shares.items()]
    lines += [("nf_lnta_db", 10 * math.log10(1 + shares["lnta"])), ("nf_db", result["nf_db"])]
    return lines


def cell_netlist(folder, cells=("bias", "lnta", "mixer", "tia")):
    """The leaf netlists from make netlist in one file, without their .end lines."""
    parts = []
    for cell in cells:
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            raise NoiseError(f"{path} is missing; run make netlist")
        parts += [line for line in path.read_text().splitlines() if line.strip().lower() != ".end"]
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="first DSB noise figure estimate from block .noise")
    parser.add_argument("--corner", default="tt", choices=sorted(devices.CORNERS))
    parser.add_argument("--duty", type=float, default=DUTY, help="effective mixer duty")
    parser.add_argument("--out", default=None, help="run folder (build/noise/CORNER)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out or ROOT / "build" / "noise" / arguments.corner).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(devices.corner_header(arguments.corner) + "\n")
        netlist = cell_netlist(folder)
        result = estimate(header, netlist, folder, devices.corner_supply(arguments.corner),
                          arguments.duty)
        lines = figures(result)
        for name, value in lines:
            if not math.isfinite(value):
                raise NoiseError(f"{name} is not finite")
    except (NoiseError, OSError, KeyError, ValueError, ZeroDivisionError, np.linalg.LinAlgError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("estimate = .noise of blocks on the schematic, not a periodic noise analysis")
    print(f"corner = {arguments.corner}")
    for name, value in lines:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
