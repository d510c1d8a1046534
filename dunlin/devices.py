import math
import os
import re
import subprocess
import tempfile

import numpy as np

CORNERS = {
    "tt": ("tt", 1.8, 27, "nom", "nom", "res_typical__cap_typical"),
    "ss_cold": ("ss", 1.62, -20, "high", "high", "res_high__cap_high"),
    "ss_hot": ("ss", 1.62, 85, "high", "high", "res_high__cap_high"),
    "ff_cold": ("ff", 1.98, -20, "low", "low", "res_low__cap_low"),
}

FIGURES = ["id", "gm", "gds", "gmbs", "cgs", "cgso", "cgd", "cgdo", "capbd", "capbs", "vdsat", "vth"]

# two fingers as wide as the bias diode, so the mirror holds its density
FINGER_WIDTH = 4.0
SWEEP_WIDTH = 2 * FINGER_WIDTH
SWEEP_FINGERS = 2


# the start-up file signoff gives ngspice; hsa changes the sky130 device figures
STARTUP = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def run_ngspice(deck_text, folder, output):
    """Run one deck in folder under the signoff start-up file and load its wrdata output."""
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(STARTUP)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=environment)
    data_path = os.path.join(folder, output)
    if result.returncode != 0 or not os.path.exists(data_path):
        raise RuntimeError(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return np.atleast_2d(np.loadtxt(data_path))


def corner_supply(corner):
    return CORNERS[corner][1]


def corner_header(corner):
    process, vdd, temp, res, cap, rescap = CORNERS[corner]
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in [f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"]:
        lines.append(f".include {root}/continuous/{name}.spice")
    lines.append(f".include {root}/corners/{process}.spice")
    lines.append(f".include {root}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {root}/rescap/{rescap}.spice")
    lines.append(f".include {root}/rescap/{rescap}__lin.spice")
    lines.append(".option seed=1")
    lines.append(f".temp {temp}")
    return "\n".join(lines)


def junctions(width, fingers):
    """The kit symbol's drain and source areas and perimeters."""
    finger = width / fingers
    drains = int((fingers + 1) / 2)
    sources = int((fingers + 2) / 2)
    return dict(ad=drains * finger * 0.29, as_=sources * finger * 0.29,
                pd=2 * drains * (finger + 0.29), ps=2 * sources * (finger + 0.29))


class SizeError(ValueError):
    """A device size that cannot be read, or that does not agree with another."""


def number(text, what):
    try:
        value = float(text.strip("'\""))
    except ValueError:
        raise SizeError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SizeError(f"{what} '{text}' is not positive")
    return value


def schematic_devices(schematic_text, symbol):
    """Length, width and fingers of each instance of a kit symbol in an xschem schematic,
    by instance name."""
    found = {}
    for symbol_name, body in re.findall(r"^C \{sky130_fd_pr/(\S+)\.sym\}[^{]*\{(.*?)\}\s*$",
                                        schematic_text, re.S | re.M):
        if symbol_name != symbol:
            continue
        values = dict(re.findall(r"^(\w+)=(\S+)", body, re.M))
        if "name" not in values:
            raise SizeError(f"an instance of {symbol} has no name")
        missing = {"L", "W", "nf"} - set(values)
        if missing:
            raise SizeError(f"{values['name']} has no {', '.join(sorted(missing))}")
        fingers = number(values["nf"], f"{values['name']} nf")
        if fingers != int(fingers):
            raise SizeError(f"{values['name']} has {fingers} fingers")
        found[values["name"]] = dict(length=number(values["L"], f"{values['name']} L"),
                                     width=number(values["W"], f"{values['name']} W"),
                                     fingers=int(fingers))
    return found


def joined_lines(text):
    """Lines of a SPICE text with their continuation lines joined, comments and blanks
    left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def deck_device(deck_text, name):
    """Model and parameters of one instance line of a SPICE deck, its continuation lines
    joined."""
    matches = [line for line in joined_lines(deck_text) if line.split()[0].lower() == name.lower()]
    if len(matches) != 1:
        raise SizeError(f"the deck has {len(matches)} instances {name}")
    fields = matches[0].split()
    models = [field for field in fields if field.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise SizeError(f"{name} names no single kit model")
    values = dict(re.findall(r"\b(\w+)=(\S+)", matches[0]))
    return models[0], values


def check_replica(deck_text, schematic_text, name="xreplica", symbol="nfet_01v8_lvt"):
    """The switch replica against the mixer schematic's switches: all of one size, and the
    replica of that model, length, width and fingers, with the kit symbol's junction areas
    and perimeters for that finger count. Returns the size."""
    switches = schematic_devices(schematic_text, symbol)
    if not switches:
        raise SizeError(f"the schematic has no {symbol} switch")
    sizes = {tuple(size.items()) for size in switches.values()}
    if len(sizes) != 1:
        raise SizeError(f"the switches differ: {switches}")
    size = dict(sizes.pop())
    model, values = deck_device(deck_text, name)
    if model != f"sky130_fd_pr__{symbol}":
        raise SizeError(f"{name} is a {model}, the switches are {symbol}")
    expected = dict(L=size["length"], W=size["width"], nf=size["fingers"])
    expected.update(zip(["ad", "as", "pd", "ps"], junctions(size["width"], size["fingers"]).values()))
    for key, value in expected.items():
        if key not in values:
            raise SizeError(f"{name} has no {key}")
        read = number(values[key], f"{name} {key}")
        if not math.isclose(read, value, rel_tol=1e-3):
            raise SizeError(f"{name} {key}={read:g}, the drawn switch gives {value:g}")
    return size


def sweep_deck(kind, corner, length, drain_voltage, width=SWEEP_WIDTH, fingers=SWEEP_FINGERS):
    """nfet: gate swept at a fixed drain, or diode connected with no drain voltage.
    pfet: diode connected, as in the lnta."""
    vdd = corner_supply(corner)
    area = junctions(width, fingers)
    geometry = (f"L={length} W={width} nf={fingers} ad={area['ad']:.4f} as={area['as_']:.4f} "
                f"pd={area['pd']:.4f} ps={area['ps']:.4f} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1")
    device = f"m.xdevice.msky130_fd_pr__{kind}_01v8"
    saves = " ".join(f"@{device}[{name}]" for name in FIGURES)
    if kind == "nfet" and drain_voltage is None:
        body = f"xdevice gate gate 0 0 sky130_fd_pr__nfet_01v8 {geometry}\nvgate gate 0 0\n"
        analysis = "dc vgate 0.3 1.3 0.002"
    elif kind == "nfet":
        body = (f"xdevice drain gate 0 0 sky130_fd_pr__nfet_01v8 {geometry}\n"
                f"vdrain drain 0 {drain_voltage}\nvgate gate 0 0\n")
        analysis = "dc vgate 0.3 1.3 0.002"
    else:
        body = (f"xdevice drain drain supply supply sky130_fd_pr__pfet_01v8 {geometry}\n"
                f"vsupply supply 0 {vdd}\nvdrop supply drain 0\n")
        analysis = f"dc vdrop 0.3 {min(1.3, vdd - 0.1):.3f} 0.002"
    return (f"{kind} sweep\n{corner_header(corner)}\n{body}"
            f".control\nset num_threads=1\nsave {saves}\n{analysis}\n"
            f"wrdata sweep.txt {saves}\n.endc\n.end\n")


def run_sweep(kind, corner="tt", length=0.15, drain_voltage=None, width=SWEEP_WIDTH,
              fingers=SWEEP_FINGERS):
    """Figures per um of total width, one row per swept bias point."""
    with tempfile.TemporaryDirectory(prefix="dunlin_devices_") as folder:
        data = run_ngspice(sweep_deck(kind, corner, length, drain_voltage, width, fingers), folder,
                           "sweep.txt")
    if data.ndim != 2 or data.shape[0] < 10:
        raise RuntimeError(f"ngspice sweep of {kind} at {corner} gave no data")
    bias = data[:, 0]
    values = {name: data[:, 2 * index + 1] for index, name in enumerate(FIGURES)}
    figures = {
        "bias": bias,
        "density": np.abs(values["id"]) / width,
        "gm": values["gm"] / width,
        "gds": values["gds"] / width,
        "gmb": values["gmbs"] / width,
        "cgs": (-values["cgs"] + values["cgso"]) / width,
        "cgd": (np.maximum(-values["cgd"], 0) + values["cgdo"]) / width,
        "cdb": values["capbd"] / width,
        "csb": values["capbs"] / width,
        "vdsat": np.abs(values["vdsat"]),
        "vth": np.abs(values["vth"]),
    }
    return figures


def noise_deck(kind, corner, length, bias, drain_voltage):
    """Drain noise current into a noiseless 1 ohm load at 2.44 GHz."""
    vdd = corner_supply(corner)
    area = junctions(SWEEP_WIDTH, SWEEP_FINGERS)
    geometry = (f"L={length} W={SWEEP_WIDTH} nf={SWEEP_FINGERS} ad={area['ad']:.4f} as={area['as_']:.4f} "
                f"pd={area['pd']:.4f} ps={area['ps']:.4f} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1")
    if kind == "nfet":
        body = (f"xdevice drain gate 0 0 sky130_fd_pr__nfet_01v8 {geometry}\n"
                f"vgate gate 0 {bias} ac 1\nrload load drain 1 noisy=0\nvdrain load 0 {drain_voltage}\n")
    else:
        body = (f"xdevice drain gate supply supply sky130_fd_pr__pfet_01v8 {geometry}\n"
                f"vsupply supply 0 {vdd}\nvgate supply gate {bias} ac 1\n"
                f"rload load drain 1 noisy=0\nvdrain supply load {bias}\n")
    return (f"{kind} noise\n{corner_header(corner)}\n{body}"
            f".control\nset num_threads=1\nnoise v(drain,load) vgate lin 1 2.44e9 2.44e9 1\n"
            f"setplot noise1\nwrdata noise.txt onoise_spectrum\n.endc\n.end\n")


def drain_noise(kind, corner, length, bias, drain_voltage=None):
    """Drain noise current density in A^2/Hz per um of width at a gate bias."""
    if drain_voltage is None:
        drain_voltage = corner_supply(corner) / 2
    with tempfile.TemporaryDirectory(prefix="dunlin_devices_") as folder:
        data = run_ngspice(noise_deck(kind, corner, length, bias, drain_voltage), folder, "noise.txt")
    return float(data[0, 1]) ** 2 / SWEEP_WIDTH


def admittance_deck(kind, corner, length, points, port, frequency):
    """One instance per bias point, every terminal held by a source, one terminal driven."""
    vdd = corner_supply(corner)
    area = junctions(SWEEP_WIDTH, SWEEP_FINGERS)
    geometry = (f"L={length} W={SWEEP_WIDTH} nf={SWEEP_FINGERS} ad={area['ad']:.4f} as={area['as_']:.4f} "
                f"pd={area['pd']:.4f} ps={area['ps']:.4f} nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1")
    lines = [f"{kind} admittance", corner_header(corner)]
    reference = 0.0 if kind == "nfet" else vdd
    sign = 1 if kind == "nfet" else -1
    if kind == "pfet":
        lines.append(f"vbody body 0 {vdd}")
    currents = []
    for index, (gate, drain) in enumerate(points):
        body = "0" if kind == "nfet" else "body"
        lines.append(f"xdevice{index} d{index} g{index} s{index} {body} sky130_fd_pr__{kind}_01v8 {geometry}")
        for terminal, value in (("g", reference + sign * gate), ("d", reference + sign * drain),
                                ("s", reference)):
            drive = " ac 1" if terminal == port else ""
            lines.append(f"v{terminal}{index} {terminal}{index} 0 {value:.6f}{drive}")
            currents.append(f"i(v{terminal}{index})")
    lines += [".control", "set num_threads=1", f"ac lin 1 {frequency} {frequency}",
              "wrdata admittance.txt " + " ".join(currents), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def admittance(kind, corner, length, points, frequency=2.44e9):
    """Terminal admittance matrices (gate, drain, source; body at AC ground) per um of width.

    points holds (VGS, VDS) magnitudes. Entry [j, k] is the current into terminal j for 1 V on
    terminal k.
    """
    result = np.zeros((len(points), 3, 3), complex)
    for column, port in enumerate("gds"):
        with tempfile.TemporaryDirectory(prefix="dunlin_devices_") as folder:
            data = run_ngspice(admittance_deck(kind, corner, length, points, port, frequency), folder,
                               "admittance.txt")
        # wrdata gives frequency, real, imaginary for every vector
        values = data[0, 1::3] + 1j * data[0, 2::3]
        if values.size != 3 * len(points):
            raise RuntimeError(f"ngspice admittance of {kind} at {corner} gave {values.size} values")
        result[:, :, column] = -values.reshape(len(points), 3)
    return result / SWEEP_WIDTH


def at_bias(figures, bias):
    """Figures per um interpolated at a gate-source voltage."""
    if not figures["bias"][0] <= bias <= figures["bias"][-1]:
        raise ValueError(f"bias {bias:g} V outside the sweep")
    return {name: float(np.interp(bias, figures["bias"], values)) for name, values in figures.items()}


def at_density(figures, density):
    """Figures per um interpolated at a current density in A/um."""
    order = np.argsort(figures["density"])
    current = figures["density"][order]
    if not current[0] <= density <= current[-1]:
        raise ValueError(f"density {density:g} A/um outside the sweep")
    return {name: float(np.interp(density, current, values[order]))
            for name, values in figures.items()}
