import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from dunlin import measure, noise, post

ROOT = Path(__file__).resolve().parent.parent
CELL = "lo_core"
DECK = ROOT / "benches" / "duty.sp"
LAYOUT = ROOT / "layout" / "lo_core.tcl"
SCHEMATICS = (ROOT / "build" / "netlist" / "divider.spice", ROOT / "build" / "netlist" / "mixer.spice")
TECHNOLOGY = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"
# a wider extracted device may be fingers merged by the extraction
FINGER_LIMIT = 2.0
# a distributed gate fed at one end acts as R/3 of its strip, fed at both as R/12
CONTACT_FACTORS = {1: 3, 2: 12}
RESISTOR_PREFIX = "rgate_"
FET = re.compile(r"^sky130_fd_pr__\w*[np]fet\w*$", re.I)
SUBCKT = re.compile(rf"^\s*\.subckt\s+{CELL}(\s|$)", re.I | re.M)
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\"\s]+)\"?", re.I | re.M)
CORE_INCLUDE = re.compile(r"^\s*\.include\s+\S*circuits/lo_core\.spice\s*$", re.I | re.M)
HELD = "held phase not reached at the operating point"


class GateError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    width: float
    length: float
    multiplier: float
    fields: list


def sheet_resistance(text):
    """Poly sheet resistance in ohm per square: the resist line of allpolynonres in the
    extract section of Magic's technology file, first style, default variant (Magic
    gives it in milliohm per square)."""
    inside, styles, variants, found = False, 0, {"*"}, []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if not inside:
            inside = fields == ["extract"]
            continue
        if fields == ["end"]:
            break
        if fields[0] == "style":
            styles += 1
            if styles > 1:
                break
        elif fields[0] == "variants":
            variants = {name.strip() for name in " ".join(fields[1:]).split(",")}
        elif fields[:2] == ["resist", "(allpolynonres)/active"] and variants & {"()", "*"}:
            found.append(fields[2])
    if len(found) != 1:
        raise GateError(f"{len(found)} poly resist lines for the default extract style, not one")
    try:
        value = float(found[0]) / 1000
    except ValueError:
        raise GateError(f"poly resist '{found[0]}' is not a number") from None
    if not value > 0:
        raise GateError(f"poly sheet resistance {value} is not positive")
    return value


def technology_file():
    if "PDK_ROOT" not in os.environ:
        raise GateError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / TECHNOLOGY
    if not path.is_file():
        raise GateError(f"{path} is missing")
    return path


def contact_ends(text):
    """Fed ends of each finger's gate, from the layout script: its gate_ends setting
    where it draws its own gate bars (every generator call then draws no gate
    contact), else topc and botc of every generator call, which must agree."""
    text = text.replace("\\\n", " ")
    calls = re.findall(r"gencell_makecell\b([^\]]*)\]", text)
    if not calls:
        raise GateError("the layout script calls no device generator")
    declared = re.findall(r"^\s*set\s+gate_ends\s+(\S+)\s*$", text, re.M)
    if len(declared) > 1:
        raise GateError(f"the layout script sets gate_ends {len(declared)} times")
    ends = set()
    for call in calls:
        contacts = []
        for side in ("topc", "botc"):
            match = re.search(rf"\b{side}\s+(\S+)", call)
            if not match or match.group(1) not in ("0", "1"):
                raise GateError(f"a generator call gives {side} no 0 or 1: {call.strip()}")
            contacts.append(int(match.group(1)))
        ends.add(sum(contacts))
    if declared:
        if ends != {0}:
            raise GateError("the layout script sets gate_ends but a generator call draws gate contacts too")
        if declared[0] not in ("1", "2"):
            raise GateError(f"gate_ends is {declared[0]}, not 1 or 2")
        return int(declared[0])
    if len(ends) != 1 or not ends <= set(CONTACT_FACTORS):
        raise GateError(f"fingers contacted at {sorted(ends)} ends; the bench takes one count for all")
    return ends.pop()


def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number(fields, key, line):
    value = fields.get(key)
    if value is None:
        raise GateError(f"no {key} in '{line}'")
    try:
        return float(value)
    except ValueError:
        raise GateError(f"{key} '{value}' is not a number in '{line}'") from None


def mos_device(line):
    """The fields of a MOS line (name, drain, gate, source, bulk, kit fet model, then
    parameters), None for any other line; a MOS line that cannot be read fails."""
    fields = line.split()
    if not fields or fields[0][0].lower() != "x" or not any(FET.match(field) for field in fields):
        return None
    plain = [field for field in fields if "=" not in field]
    if len(plain) != 6 or fields[:6] != plain or not FET.match(fields[5]):
        raise GateError(f"not name, four terminals and a fet model: '{line}'")
    parameters = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        parameters[key.lower()] = value
    if "nf" in parameters:
        raise GateError(f"nf on an extracted line is not read: '{line}'")
    width, length = number(parameters, "w", line), number(parameters, "l", line)
    multiplier = number(parameters, "m", line) if "m" in parameters else 1.0
    if not (width > 0 and length > 0 and multiplier > 0):
        raise GateError(f"w, l and m must be positive: '{line}'")
    return Device(fields[0], fields[1:5], fields[5], width, length, multiplier, fields)


def schematic_devices(texts):
    """Model, L, W and nf of every MOS device of the schematic netlists."""
    devices = []
    for text in texts:
        for line in logical_lines(text):
            fields = line.split()
            if not fields or fields[0][0].lower() != "x":
                continue
            models = [field for field in fields if FET.match(field)]
            if len(models) != 1:
                continue
            parameters = {}
            for field in fields:
                key, _, value = field.partition("=")
                parameters[key.lower()] = value
            width, length = number(parameters, "w", line), number(parameters, "l", line)
            fingers = number(parameters, "nf", line) if "nf" in parameters else 1.0
            devices.append((models[0].lower(), length, width, int(fingers)))
    if not devices:
        raise GateError("the schematic netlists hold no MOS device")
    return devices


def finger_count(device, schematic):
    """Fingers merged in one extracted device: 1 up to the finger limit, else the nf
    of the schematic's device of the same model, L and W (1 where none draws it in
    fingers); a size drawn with different nf fails."""
    if device.width <= FINGER_LIMIT:
        return 1
    counts = {fingers for model, length, width, fingers in schematic
              if model == device.model.lower() and math.isclose(length, device.length, rel_tol=1e-6)
              and math.isclose(width, device.width, rel_tol=1e-6)}
    if len(counts) > 1:
        raise GateError(f"{device.name}: schematic devices of w {device.width:g} l {device.length:g} "
                        f"have nf {sorted(counts)}")
    return counts.pop() if counts else 1


def gate_resistance(sheet, width, length, fingers, ends, multiplier=1.0):
    """Lumped gate of fingers parallel fingers of width width / fingers:
    R = sheet (w / nf) / (3 l nf) fed at one end, / (12 l nf) at both; m copies in parallel."""
    return sheet * (width / fingers) / (CONTACT_FACTORS[ends] * length * fingers) / multiplier


def cell_bounds(lines):
    starts = [index for index, line in enumerate(lines) if SUBCKT.match(line)]
    if len(starts) != 1:
        raise GateError(f"{len(starts)} definitions of {CELL}, not one")
    for end in range(starts[0] + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[end], re.I):
            return starts[0], end
        if re.match(r"\s*\.subckt\b", lines[end], re.I):
            break
    raise GateError(f"{CELL} has no .ends of its own")


def add_gate_resistors(text, sheet, ends, schematic):
    """The netlist with each MOS gate of lo_core behind its finger resistance: a new node
    per device and one resistor from the old gate net to it. Returns the text and the
    notes on merged fingers."""
    lines = text.split("\n")
    start, end = cell_bounds(lines)
    body = logical_lines("\n".join(lines[start + 1:end]))
    taken = {field.lower() for line in body for field in line.split() if "=" not in field}
    notes, modified, wide = [], [], 0
    for line in body:
        device = mos_device(line)
        if device is None:
            modified.append(line)
            continue
        fingers = finger_count(device, schematic)
        if fingers > 1:
            notes.append(f"{device.name} of w {device.width:g} um is taken as {fingers} merged fingers "
                         f"of {device.width / fingers:g} um from the schematic")
        elif device.width > FINGER_LIMIT:
            wide += 1
        node, resistor = f"{device.name}_gate".lower(), f"{RESISTOR_PREFIX}{device.name}".lower()
        if node in taken or resistor in taken:
            raise GateError(f"{node} or {resistor} is already used in {CELL}")
        value = gate_resistance(sheet, device.width, device.length, fingers, ends, device.multiplier)
        fields = list(device.fields)
        fields[2] = node
        modified.append(" ".join(fields))
        modified.append(f"{resistor} {device.nodes[1]} {node} {value:.6g}")
    if wide:
        notes.append(f"devices wider than {FINGER_LIMIT:g} um taken as one finger each, as the schematic "
                     f"draws none of their size in fingers: {wide}")
    return "\n".join(lines[:start + 1] + modified + lines[end:]), notes


def count_gates(text):
    """Gate resistors, MOS lines and the largest resistance of lo_core; every MOS gate
    must be the inner node of one gate resistor, and there must be some."""
    lines = text.split("\n")
    start, end = cell_bounds(lines)
    resistors, devices = {}, []
    for line in logical_lines("\n".join(lines[start + 1:end])):
        fields = line.split()
        if fields and fields[0].lower().startswith(RESISTOR_PREFIX):
            try:
                if len(fields) != 4:
                    raise ValueError
                resistors[fields[2].lower()] = float(fields[3])
            except ValueError:
                raise GateError(f"cannot read gate resistor '{line}'") from None
            continue
        device = mos_device(line)
        if device is not None:
            devices.append(device)
    bare = [device.name for device in devices if device.nodes[1].lower() not in resistors]
    if bare or len(resistors) != len(devices) or not resistors:
        raise GateError(f"{len(resistors)} gate resistors on {len(devices)} MOS lines; "
                        f"without one: {' '.join(bare) or 'none'}")
    return len(resistors), len(devices), max(resistors.values())


def deck_text(template, header, netlist, vdd, frequency_lo):
    """The duty deck on the given netlist: its lo_core include taken out, $ROOT
    replaced, and the header, netlist and .param lines after the title."""
    removed = CORE_INCLUDE.findall(template)
    if len(removed) != 1:
        raise GateError(f"the duty deck has {len(removed)} lo_core includes, not one")
    body = CORE_INCLUDE.sub("* lo_core comes with the netlist", template).replace("$ROOT", str(ROOT))
    title, _, rest = body.partition("\n")
    head = [title, f".include {header}", f".include {netlist}", f".param vdd={vdd:.10g}",
            f".param flo={frequency_lo:.10g}"]
    return "\n".join(head) + "\n" + rest


def definitions(path, seen=None):
    """Definitions of lo_core in a deck and every file it includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return 0
    seen.add(path.resolve())
    if not path.is_file():
        raise GateError(f"included file {path} is missing")
    text = path.read_text(errors="replace")
    count = len(SUBCKT.findall(text))
    for name in INCLUDE.findall(text):
        count += definitions(path.parent / name, seen)
    return count


def check_definitions(deck):
    found = definitions(deck)
    if found != 1:
        raise GateError(f"the deck and its includes define {CELL} {found} times, not once")


def check_log(returncode, log):
    if HELD in log:
        raise GateError(HELD)
    if returncode != 0 or noise.FAILURE.search(log):
        raise GateError(f"ngspice failed with code {returncode}")


def simulate(folder, deck):
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise GateError(f"ngspice did not run: {error}") from None
    log = run.stdout + run.stderr
    (folder / "duty_gate.log").write_text(log)
    try:
        check_log(run.returncode, log)
    except GateError as error:
        raise GateError(f"{error}, see {folder / 'duty_gate.log'}") from None


def settings():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_FLO")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise GateError(f"not set: {', '.join(missing)}")
    for path in SCHEMATICS:
        if not path.is_file():
            raise GateError(f"{path} is missing; run make netlist")
    return (Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            Path(os.environ["SIGNOFF_NETLIST"]).resolve(), float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_FLO"]))


def gate_bench():
    folder, header, netlist, vdd, frequency_lo = settings()
    sheet = sheet_resistance(technology_file().read_text())
    ends = contact_ends(LAYOUT.read_text())
    schematic = schematic_devices(path.read_text() for path in SCHEMATICS)
    text, notes = add_gate_resistors(netlist.read_text(), sheet, ends, schematic)
    resistors, devices, largest = count_gates(text)
    modified = folder / "cells_gate.spice"
    modified.write_text(text)
    deck = folder / "duty_gate.sp"
    deck.write_text(deck_text(DECK.read_text(), header, modified, vdd, frequency_lo))
    check_definitions(deck)
    for note in notes:
        print(f"note: {note}")
    lines = [("gate_resistors", resistors), ("mos_lines", devices), ("gate_resistance_max_ohm", largest)]
    for label, value in lines:
        print(f"{label} = {value:.6g}")
    simulate(folder, deck)
    return post.duty(folder)


def main():
    """Duty bench on the extracted lo_core with each finger's poly gate resistance in
    series with its gate, which the kit's models (rgatemod = 0) and the c-only
    extraction leave out."""
    try:
        lines = gate_bench()
        for label, value in lines:
            if not math.isfinite(value):
                raise GateError(f"{label} is not finite")
    except (GateError, measure.MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"duty_gate: {error}", file=sys.stderr)
        return 1
    for label, value in lines:
        print(f"{label} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
