"""LNTA sizing search on Thijssen et al., 2.4-GHz Highly Selective IoT Receiver Front End,
Section III-B, equations (7) and (8), and the search model of Section III-C."""

import argparse
import itertools
import sys

import numpy as np

from dunlin import devices

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
SOURCE_IMPEDANCE = 50.0
CENTRE = 2.44e9
BAND = (2.400e9, 2.4835e9)
QUALITY = 10.0
MAXIMUM_INDUCTANCE = 10e-9

# external network and parasitics
PAD = 100e-15
ESD_TO_VSS = 75e-15
ESD_TO_VDD = 75e-15
GATE_WIRE = 20e-15
BOTTOM_PLATE_FRACTION = 0.02
COUPLING = 2e-12
OUTPUT_COUPLING = 2e-12
NMOS_BIAS_RESISTANCE = 22e3
PMOS_FEEDBACK_RESISTANCE = 44e3
MIRROR_OUTPUT_RESISTANCE = 2e3
RFMIX_WIRE = 20e-15

# mixer input, held phase, worst corner: four 36 um nfet_01v8_lvt switches, one on
# (gate at 1.62 V, channel at vcm 0.52 V), from the switch deck of dunlin.noise at ss_hot;
# the drawn 28 um switch gives 79.7 ohm there, and the search has not been rerun with it
SWITCH_CAPACITANCE = 92e-15
SWITCH_RESISTANCE = 60.7
TIA_CAPACITANCE = 20e-12
TIA_FEEDBACK = 5e3

# bias: diode-connected nfet_01v8, L = 0.15 um, W = 4 um, 40 uA
MIRROR_DENSITY = 10e-6
FINGER_WIDTH = 4.0
DIODE_WIDTH = 4.0
LENGTH = 0.15
PMOS_REFERENCE_DENSITY = 3e-6
PMOS_DENSITY_RANGE = (0.5e-6, 30e-6)

# targets
GM_TARGET = 25e-3
S11_TARGET = -12.0
NOISE_FIGURE_TARGET = 3.5
CGS_SPREAD = (0.9, 1.0, 1.1)
LAYOUT_CASES = (0.0, 1.0)
GM_MARGIN = 1.2
HEADROOM_TARGET = 0.05
HOT_CURRENT_RISE = 1.3


def noise_factor(gate_resistance, source_resistance, alpha, gamma, z0=SOURCE_IMPEDANCE):
    """Equation (7): noise factor with inductor losses, Lg = alpha Ls."""
    values = (gate_resistance, source_resistance, alpha, gamma, z0)
    if not np.all(np.isfinite(values)) or z0 <= 0 or alpha < 0 or gamma <= 0 \
            or gate_resistance < 0 or source_resistance < 0:
        raise ValueError("noise factor needs z0 > 0, alpha >= 0, gamma > 0 and resistances >= 0")
    loss = (z0 + gate_resistance + source_resistance) / z0
    return 1 + gate_resistance / z0 + source_resistance / z0 + gamma / (1 + alpha) * loss ** 2


def required_gm(target_factor, total_inductance, gamma, quality=QUALITY, frequency=CENTRE,
                z0=SOURCE_IMPEDANCE):
    """Equation (8): gm needed for a noise factor with Ltot = Lg + Ls of quality Q."""
    values = (target_factor, total_inductance, gamma, quality, frequency, z0)
    if not np.all(np.isfinite(values)) or min(values[1:]) <= 0:
        raise ValueError("required gm needs positive inductance, gamma, Q, frequency and z0")
    omega = 2 * np.pi * frequency
    loss = 1 + omega * total_inductance / (quality * z0)
    if target_factor <= loss:
        raise ValueError(f"noise factor {target_factor:g} is below the inductor loss floor {loss:g}")
    return gamma * z0 / (omega ** 2 * total_inductance ** 2) * loss ** 2 / (target_factor - loss)


def series_resistance(inductance):
    return 2 * np.pi * CENTRE * inductance / QUALITY


def parallel(first, second):
    return first * second / (first + second)


# node numbers of the small-signal model; ground is not a node
RFIN, RFG, GATE_N, GATE_P, SOURCE_N, SOURCE_P, DRAIN, RFMIX, TIA = range(9)
NODES = 9


class Network:
    """Small-signal elements of every candidate, each an array over candidates."""

    def __init__(self, nmos_fingers, pmos_width, gate_inductance, nmos_source_inductance,
                 pmos_source_inductance, nmos, pmos, temperature):
        self.nmos_width = FINGER_WIDTH * np.asarray(nmos_fingers, float)
        self.current = self.nmos_width * nmos["density"]
        self.pmos_width = np.asarray(pmos_width, float)
        self.gate_inductance = np.asarray(gate_inductance, float)
        self.nmos_source_inductance = np.asarray(nmos_source_inductance, float)
        self.pmos_source_inductance = np.asarray(pmos_source_inductance, float)
        self.temperature = temperature
        self.nmos = {name: nmos[name] * self.nmos_width for name in ("gm", "cgs")}
        self.nmos["admittance"] = nmos["admittance"][None] * self.nmos_width[:, None, None]
        self.nmos["gamma"] = nmos["gamma"]
        density = self.current / self.pmos_width
        self.pmos = {name: pmos[name](density) * self.pmos_width for name in ("gm", "cgs")}
        self.pmos["admittance"] = pmos["admittance"](density) * self.pmos_width[:, None, None]
        self.pmos["gamma"] = pmos["gamma"]

    def size(self):
        return self.current.size

    def matrix(self, frequency, cgs_scale=1.0, layout=1.0):
        """Nodal admittance matrix, one per candidate, with the source resistance at rfin.

        layout scales the estimated wire and bottom-plate capacitances, which the kit's MIM
        model and the netlist do not carry.
        """
        omega = 2 * np.pi * frequency
        count = self.size()
        matrix = np.zeros((count, NODES, NODES), complex)

        def branch(a, b, admittance):
            admittance = np.broadcast_to(admittance, (count,))
            matrix[:, a, a] += admittance
            if b is not None:
                matrix[:, b, b] += admittance
                matrix[:, a, b] -= admittance
                matrix[:, b, a] -= admittance

        capacitor = lambda value: 1j * omega * value
        inductor = lambda value: 1 / (1j * omega * value + series_resistance(value))

        branch(RFIN, None, 1 / SOURCE_IMPEDANCE + capacitor(PAD + ESD_TO_VSS + ESD_TO_VDD))
        branch(RFIN, RFG, inductor(self.gate_inductance))
        branch(RFG, None, capacitor(layout * (GATE_WIRE + 2 * BOTTOM_PLATE_FRACTION * COUPLING)))
        branch(RFG, GATE_N, capacitor(COUPLING))
        branch(RFG, GATE_P, capacitor(COUPLING))
        branch(GATE_N, None, 1 / (NMOS_BIAS_RESISTANCE + MIRROR_OUTPUT_RESISTANCE))
        branch(GATE_P, DRAIN, 1 / PMOS_FEEDBACK_RESISTANCE)

        for device, gate, source, inductance in (
                (self.nmos, GATE_N, SOURCE_N, self.nmos_source_inductance),
                (self.pmos, GATE_P, SOURCE_P, self.pmos_source_inductance)):
            # terminal admittances taken at the centre, capacitances scaled to this frequency
            terminal = device["admittance"]
            terminal = terminal.real + 1j * terminal.imag * frequency / CENTRE
            nodes = (gate, DRAIN, source)
            for row, column in itertools.product(range(3), range(3)):
                matrix[:, nodes[row], nodes[column]] += terminal[:, row, column]
            branch(gate, source, capacitor((cgs_scale - 1) * device["cgs"]))
            branch(source, None, inductor(inductance))

        branch(DRAIN, RFMIX, capacitor(OUTPUT_COUPLING))
        branch(RFMIX, None, capacitor(layout * BOTTOM_PLATE_FRACTION * OUTPUT_COUPLING + RFMIX_WIRE
                                      + SWITCH_CAPACITANCE))
        branch(RFMIX, TIA, 1 / SWITCH_RESISTANCE)
        branch(TIA, None, capacitor(TIA_CAPACITANCE) + 1 / TIA_FEEDBACK)
        return matrix

    def voltages(self, frequency, cgs_scale=1.0, layout=1.0):
        """Node voltages for a 1 V EMF behind 50 ohm at rfin."""
        matrix = self.matrix(frequency, cgs_scale, layout)
        drive = np.zeros((self.size(), NODES), complex)
        drive[:, RFIN] = 1 / SOURCE_IMPEDANCE
        return np.linalg.solve(matrix, drive[..., None])[..., 0]

    def input_impedance(self, frequency, cgs_scale=1.0, layout=1.0):
        input_voltage = self.voltages(frequency, cgs_scale, layout)[:, RFIN]
        return input_voltage * SOURCE_IMPEDANCE / (1 - input_voltage)

    def response(self, frequency, cgs_scale=1.0, layout=1.0):
        """S11 in dB, and Gm into the mixer and through Cc per available input volt."""
        voltage = self.voltages(frequency, cgs_scale, layout)
        input_voltage = voltage[:, RFIN]
        impedance = input_voltage * SOURCE_IMPEDANCE / (1 - input_voltage)
        reflection = (impedance - SOURCE_IMPEDANCE) / (impedance + SOURCE_IMPEDANCE)
        available = 0.5
        omega = 2 * np.pi * frequency
        mixer = (voltage[:, RFMIX] - voltage[:, TIA]) / SWITCH_RESISTANCE / available
        coupling = (voltage[:, DRAIN] - voltage[:, RFMIX]) * 1j * omega * OUTPUT_COUPLING / available
        return 20 * np.log10(np.abs(reflection)), np.abs(mixer), np.abs(coupling)

    def noise_figure(self, frequency=CENTRE, layout=1.0):
        """LNTA noise figure into the mixer: source, inductor losses, channels and bias resistors."""
        matrix = self.matrix(frequency, layout=layout)
        count = self.size()
        omega = 2 * np.pi * frequency
        thermal = 4 * BOLTZMANN * self.temperature
        sources = []

        def injection(a, b, density):
            vector = np.zeros((count, NODES), complex)
            vector[:, a] = 1
            if b is not None:
                vector[:, b] = -1
            sources.append((vector, np.broadcast_to(density, (count,))))

        injection(RFIN, None, 4 * BOLTZMANN * REFERENCE_TEMPERATURE / SOURCE_IMPEDANCE)

        # series loss of each inductor, as a current across its branch
        for a, b, inductance in ((RFIN, RFG, self.gate_inductance),
                                 (SOURCE_N, None, self.nmos_source_inductance),
                                 (SOURCE_P, None, self.pmos_source_inductance)):
            resistance = series_resistance(inductance)
            admittance = 1 / (1j * omega * inductance + resistance)
            injection(a, b, thermal * resistance * np.abs(admittance) ** 2)
        injection(GATE_N, None, thermal / (NMOS_BIAS_RESISTANCE + MIRROR_OUTPUT_RESISTANCE))
        injection(GATE_P, DRAIN, thermal / PMOS_FEEDBACK_RESISTANCE)
        injection(DRAIN, SOURCE_N, thermal * self.nmos["gamma"] * self.nmos["gm"])
        injection(DRAIN, SOURCE_P, thermal * self.pmos["gamma"] * self.pmos["gm"])

        vectors = np.stack([vector for vector, _ in sources], axis=2)
        voltage = np.linalg.solve(matrix, vectors)
        output = (voltage[:, RFMIX, :] - voltage[:, TIA, :]) / SWITCH_RESISTANCE
        power = np.abs(output) ** 2 * np.stack([density for _, density in sources], axis=1)
        return 10 * np.log10(power.sum(axis=1) / power[:, 0])


def nmos_figures(corner, pmos_sweep, pmos_density, diode_density=MIRROR_DENSITY):
    """nfet at the bias diode's gate voltage, its drain one pfet VSG below vdd.

    The diode sits at VDS = VGS and the lnta nfet well above it, and the single narrow diode
    finger has a higher threshold than a wide device, so the lnta density exceeds the diode's.
    """
    vdd = devices.corner_supply(corner)
    diode = devices.at_density(devices.run_sweep("nfet", corner, LENGTH, None, DIODE_WIDTH, 1),
                               diode_density)
    vsg = devices.at_density(pmos_sweep, pmos_density)["bias"]
    sweep = devices.run_sweep("nfet", corner, LENGTH, vdd - vsg)
    figures = devices.at_bias(sweep, diode["bias"])
    figures["drain"] = vdd - vsg
    return figures


def device_tables(corner):
    """nfet figures at the mirror bias, pfet figures as functions of density."""
    temperature = devices.CORNERS[corner][2] + 273.15
    pmos_sweep = devices.run_sweep("pfet", corner, LENGTH)
    nmos = nmos_figures(corner, pmos_sweep, PMOS_REFERENCE_DENSITY)
    nmos["admittance"] = devices.admittance("nfet", corner, LENGTH, [(nmos["bias"], nmos["drain"])])[0]
    nmos["gamma"] = (devices.drain_noise("nfet", corner, LENGTH, nmos["bias"], nmos["drain"])
                     / (4 * BOLTZMANN * temperature * nmos["gm"]))

    order = np.argsort(pmos_sweep["density"])
    density = pmos_sweep["density"][order]

    def interpolator(name):
        values = pmos_sweep[name][order]
        return lambda query: np.interp(query, density, values, left=np.nan, right=np.nan)

    pmos = {name: interpolator(name) for name in pmos_sweep}
    table = np.geomspace(PMOS_DENSITY_RANGE[0], PMOS_DENSITY_RANGE[1], 40)
    bias = pmos["bias"](table)
    terminal = devices.admittance("pfet", corner, LENGTH, [(value, value) for value in bias])

    def admittance(query):
        query = np.log(np.atleast_1d(query))
        result = np.zeros(query.shape + (3, 3), complex)
        for row, column in itertools.product(range(3), range(3)):
            for part in (np.real, np.imag):
                values = np.interp(query, np.log(table), part(terminal[:, row, column]),
                                   left=np.nan, right=np.nan)
                result[..., row, column] += values if part is np.real else 1j * values
        return result

    pmos["admittance"] = admittance
    reference = devices.at_density(pmos_sweep, PMOS_REFERENCE_DENSITY)
    pmos["gamma"] = (devices.drain_noise("pfet", corner, LENGTH, reference["bias"], reference["bias"])
                     / (4 * BOLTZMANN * temperature * reference["gm"]))
    return nmos, pmos


def headroom(nmos_fingers, pmos_width, corner, current_rise=1.0):
    """nfet VDS less VDSsat, with the drains one pfet VSG below vdd."""
    pmos_sweep = devices.run_sweep("pfet", corner, LENGTH)
    density = MIRROR_DENSITY * current_rise
    nmos = nmos_figures(corner, pmos_sweep, density * FINGER_WIDTH * nmos_fingers / pmos_width, density)
    for _ in range(3):
        pmos_density = nmos["density"] * FINGER_WIDTH * nmos_fingers / pmos_width
        nmos = nmos_figures(corner, pmos_sweep, pmos_density, density)
    return nmos["drain"] - nmos["vdsat"]


def grid():
    return dict(
        nmos_fingers=np.arange(12, 29, 2),
        pmos_width=np.array([100, 150, 200, 250, 300, 400]),
        gate_inductance=np.arange(2e-9, 10.01e-9, 0.25e-9),
        nmos_source_inductance=np.arange(0.25e-9, 3.01e-9, 0.25e-9),
        pmos_source_inductance=np.arange(0.25e-9, 3.01e-9, 0.25e-9),
    )


def evaluate(candidates, nmos, pmos, temperature, frequencies):
    network = Network(*candidates, nmos=nmos, pmos=pmos, temperature=temperature)
    worst = np.full(network.size(), -np.inf)
    for frequency, scale, layout in itertools.product(frequencies, CGS_SPREAD, LAYOUT_CASES):
        s11, _, _ = network.response(frequency, scale, layout)
        worst = np.maximum(worst, s11)
    return network, worst


def search(corner="tt", gm_target=GM_TARGET, verbose=True):
    nmos, pmos = device_tables(corner)
    temperature = devices.CORNERS[corner][2] + 273.15
    axes = grid()
    mesh = np.meshgrid(*axes.values(), indexing="ij")
    candidates = [axis.ravel() for axis in mesh]

    # equation (8) floor, the two source inductors acting in parallel
    target_factor = 10 ** (NOISE_FIGURE_TARGET / 10)
    gamma = max(nmos["gamma"], pmos["gamma"])
    total = np.round(candidates[2] + parallel(candidates[3], candidates[4]), 15)
    floor = {value: required_gm(target_factor, value, gamma) for value in np.unique(total)}
    nmos_width = FINGER_WIDTH * candidates[0]
    pmos_gm = pmos["gm"](nmos_width * nmos["density"] / candidates[1]) * candidates[1]
    total_gm = nmos["gm"] * nmos_width + pmos_gm
    pmos_density = nmos_width * nmos["density"] / candidates[1]
    keep = ((pmos_density >= PMOS_DENSITY_RANGE[0]) & (pmos_density <= PMOS_DENSITY_RANGE[1])
            & (total_gm >= np.array([floor[value] for value in total])))
    candidates = [axis[keep] for axis in candidates]

    # coarse screen at the band edges and centre, then the whole band
    edges = [BAND[0], CENTRE, BAND[1]]
    chunks = []
    for start in range(0, candidates[0].size, 20000):
        part = [axis[start:start + 20000] for axis in candidates]
        _, worst = evaluate(part, nmos, pmos, temperature, edges)
        chunks.append(worst <= S11_TARGET + 1.0)
    keep = np.concatenate(chunks)
    candidates = [axis[keep] for axis in candidates]
    if candidates[0].size == 0:
        raise RuntimeError("no candidate matches the input within the screen")

    band = np.linspace(BAND[0], BAND[1], 21)
    network, worst = evaluate(candidates, nmos, pmos, temperature, band)
    _, gm_mixer, gm_coupling = network.response(CENTRE)
    noise = network.noise_figure()
    feasible = ((worst <= S11_TARGET) & (gm_mixer >= GM_MARGIN * gm_target)
                & (noise <= NOISE_FIGURE_TARGET)
                & (candidates[2] <= MAXIMUM_INDUCTANCE) & (candidates[3] <= MAXIMUM_INDUCTANCE)
                & (candidates[4] <= MAXIMUM_INDUCTANCE))
    if not feasible.any():
        best = np.argmax(gm_mixer - 1e-3 * np.maximum(worst - S11_TARGET, 0))
        raise RuntimeError(f"no feasible candidate; best Gm {gm_mixer[best] * 1e3:.1f} mS "
                           f"at S11 {worst[best]:.1f} dB, NF {noise[best]:.2f} dB")

    # least current, then the largest Gm, then the best match
    index = np.flatnonzero(feasible)
    order = np.lexsort((worst[index], -np.round(gm_mixer[index] * 1e3, 0), candidates[0][index]))
    chosen = index[order[0]]
    design = [axis[chosen:chosen + 1] for axis in candidates]
    single = Network(*design, nmos=nmos, pmos=pmos, temperature=temperature)
    _, _, gm_schematic = single.response(CENTRE, layout=0.0)
    inductance = parallel(design[3][0], design[4][0])
    current = single.current[0]
    return dict(
        corner=corner,
        current=current,
        nmos_fingers=int(design[0][0]),
        nmos_width=single.nmos_width[0],
        pmos_width=design[1][0],
        gate_inductance=design[2][0],
        nmos_source_inductance=design[3][0],
        pmos_source_inductance=design[4][0],
        s11_db=worst[chosen],
        gm_mixer=gm_mixer[chosen],
        gm_coupling=gm_schematic[0],
        noise_figure_db=noise[chosen],
        equation_noise_db=10 * np.log10(noise_factor(
            series_resistance(design[2][0]), series_resistance(inductance),
            design[2][0] / inductance, gamma)),
        nmos=nmos,
        pmos_gm=single.pmos["gm"][0],
        pmos_vsg=float(pmos["bias"](current / design[1][0])),
        feasible=int(feasible.sum()),
    )


def report(result):
    nmos = result["nmos"]
    lines = [
        f"corner = {result['corner']}",
        f"nmos = nfet_01v8 W {result['nmos_width']:.0f} um L {LENGTH} um nf {result['nmos_fingers']}, "
        f"{nmos['density'] * 1e6:.1f} uA/um at VGS {nmos['bias']:.3f} V, mirror ratio {result['nmos_fingers']}",
        f"pmos = pfet_01v8 W {result['pmos_width']:.0f} um L {LENGTH} um nf {result['pmos_width'] / FINGER_WIDTH:.0f}, "
        f"VSG {result['pmos_vsg']:.3f} V",
        f"current_ma = {result['current'] * 1e3:.3f}",
        f"gm_nmos_ms = {nmos['gm'] * result['nmos_width'] * 1e3:.2f}",
        f"gm_pmos_ms = {result['pmos_gm'] * 1e3:.2f}",
        f"lg_nh = {result['gate_inductance'] * 1e9:.2f}",
        f"lsn_nh = {result['nmos_source_inductance'] * 1e9:.2f}",
        f"lsp_nh = {result['pmos_source_inductance'] * 1e9:.2f}",
        f"s11_db = {result['s11_db']:.2f}",
        f"gm_ms = {result['gm_mixer'] * 1e3:.2f}",
        f"gm_cc_schematic_ms = {result['gm_coupling'] * 1e3:.2f}",
        f"nf_lnta_db = {result['noise_figure_db']:.2f}",
        f"nf_equation_db = {result['equation_noise_db']:.2f}",
        f"feasible = {result['feasible']}",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LNTA sizing search")
    parser.add_argument("--corner", default="tt", choices=sorted(devices.CORNERS))
    parser.add_argument("--gm-target", type=float, default=GM_TARGET * 1e3, help="mS into rfmix")
    arguments = parser.parse_args(argv)
    result = search(arguments.corner, arguments.gm_target * 1e-3)
    print(report(result))
    status = 0
    for corner in ("ss_cold", "ss_hot"):
        rise = HOT_CURRENT_RISE if corner == "ss_hot" else 1.0
        margin = headroom(result["nmos_fingers"], result["pmos_width"], corner, rise)
        print(f"headroom_{corner}_mv = {margin * 1e3:.0f}")
        if margin < HEADROOM_TARGET:
            print(f"nmos headroom at {corner} is below {HEADROOM_TARGET * 1e3:.0f} mV", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
