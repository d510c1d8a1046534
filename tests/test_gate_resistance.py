from pathlib import Path

import numpy as np
import pytest

from dunlin import noise

CASES = Path(__file__).parent / "cases" / "gate"
NMOS_LINE = ("XMnmos drain nmos_gate rfsn vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=20 "
             "ad='int((nf+1)/2) * W/nf * 0.29' sa=0 m=1")


def test_gate_resistance_of_a_known_device():
    # 4 um fingers of 0.15 um: 48.2 * 4 / 0.15 = 1285.3 ohm of poly a finger, a third of it
    # from one end, a twelfth from both, twenty fingers in parallel
    assert noise.gate_resistance(80, 0.15, 20, ends=1) == pytest.approx(21.4222, rel=1e-4)
    assert noise.gate_resistance(80, 0.15, 20, ends=2) == pytest.approx(5.35556, rel=1e-4)
    assert noise.gate_resistance(80, 0.15, 20) == pytest.approx(5.35556, rel=1e-4)
    assert noise.gate_resistance(400, 0.15, 100, ends=1) == pytest.approx(4.28444, rel=1e-4)
    # W and L swapped, nf ignored
    assert noise.gate_resistance(0.15, 80, 20) == pytest.approx(1.8828e-5, rel=1e-4)
    assert noise.gate_resistance(80, 0.15, 1) == pytest.approx(2142.2, rel=1e-4)
    # twice the fingers at the same width: half the finger, twice in parallel
    assert noise.gate_resistance(80, 0.15, 40) == pytest.approx(5.35556 / 4, rel=1e-4)


@pytest.mark.parametrize("width, length, fingers, ends", [
    (80, 0.15, 20, 3), (80, 0.15, 20, 0), (0, 0.15, 20, 2), (80, -0.15, 20, 2), (80, 0.15, 0, 2),
    (80, 0.15, 2.5, 2)])
def test_gate_resistance_refuses_bad_input(width, length, fingers, ends):
    with pytest.raises(noise.NoiseError):
        noise.gate_resistance(width, length, fingers, ends)


def test_rewritten_subcircuit_puts_each_resistor_in_series_with_its_gate():
    original = (CASES / "lnta_good.spice").read_text()
    text, resistances = noise.gate_resistors(original)
    # two copies of the nmos halve its resistance
    assert resistances == pytest.approx({"xmpmos": 1.07111, "xmnmos": 5.35556 / 2}, rel=1e-4)
    body = noise.joined_lines(noise.subcircuit(text, "lnta"))
    assert "rgate_xmpmos pmos_gate xmpmos_gate 1.07111" in body
    assert "rgate_xmnmos nmos_gate xmnmos_gate 2.67778" in body
    pmos = [line for line in body if line.startswith("XMpmos")]
    nmos = [line for line in body if line.startswith("XMnmos")]
    assert pmos[0].split()[:6] == ["XMpmos", "drain", "xmpmos_gate", "rfsp", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert nmos[0].split()[:6] == ["XMnmos", "drain", "xmnmos_gate", "rfsn", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "ps='2*int((nf+2)/2) * (W/nf + 0.29)'" in pmos[0]
    # the other lines and cells are left as they were
    assert "XCnmos_gate nmos_gate rfg sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=2 m=2" in body
    assert "cwire drain vss 5f" in body
    assert noise.subcircuit(text, "bias") == noise.subcircuit(original, "bias")
    assert noise.subcircuit(text, "lnta_core") == noise.subcircuit(original, "lnta_core")
    assert "rgate" not in noise.subcircuit(text, "lnta_core")
    assert len(noise.subcircuit_spans(text, "lnta")) == 1


def test_contacts_at_one_end_give_four_times_the_resistance():
    _, both = noise.gate_resistors((CASES / "lnta_good.spice").read_text(), ends=2)
    _, one = noise.gate_resistors((CASES / "lnta_good.spice").read_text(), ends=1)
    assert one["xmnmos"] == pytest.approx(4 * both["xmnmos"], rel=1e-9)


def test_gate_netlist_writes_one_definition(tmp_path):
    path, resistances = noise.gate_netlist(CASES / "header_good.spice", CASES / "lnta_good.spice", tmp_path)
    assert path.parent == tmp_path
    assert "rgate_xmnmos" in path.read_text()
    assert noise.definitions(path, "lnta") == 1
    assert noise.definitions(CASES / "header_good.spice", "sky130_fd_pr__nfet_01v8") == 1


def test_two_lnta_definitions_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.gate_resistors((CASES / "lnta_twice.spice").read_text())
    with pytest.raises(noise.NoiseError):
        noise.gate_netlist(CASES / "header_good.spice", CASES / "lnta_twice.spice", tmp_path)
    # a second one in a library section the header includes
    assert noise.definitions(CASES / "header_with_lnta.spice", "lnta") == 1
    with pytest.raises(noise.NoiseError):
        noise.gate_netlist(CASES / "header_with_lnta.spice", CASES / "lnta_good.spice", tmp_path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.gate_netlist(CASES / "header_missing.spice", CASES / "lnta_good.spice", tmp_path)
    with pytest.raises(noise.NoiseError):
        noise.gate_netlist(CASES / "header_good.spice", CASES / "lnta_absent.spice", tmp_path)
    with pytest.raises(noise.NoiseError):
        noise.gate_resistors((CASES / "header_good.spice").read_text())


def test_garbled_device_line_fails():
    with pytest.raises(noise.NoiseError):
        noise.gate_resistors((CASES / "lnta_garbled.spice").read_text())


@pytest.mark.parametrize("old, new", [
    ("w=80", "w=80u"), ("w=80", "w=80e-6"), ("l=0.15 ", ""), ("w=80", "w={width}"), ("nf=20", "nf=2.5"),
    ("nf=20", "nf=20 nf=20"), ("m=1", "m=1 mult=2"), ("drain nmos_gate", "nmos_gate"),
    ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet01v8 "), ("sky130_fd_pr__nfet_01v8", "nmos_model"),
    ("w=80", "w=")])
def test_unreadable_device_fails(old, new):
    line = NMOS_LINE.replace(old, new, 1)
    assert line != NMOS_LINE
    text = f".subckt lnta rfg rfsn rfsp rfmix vbn vdd vss\n{line}\n.ends lnta\n"
    with pytest.raises(noise.NoiseError):
        noise.gate_resistors(text)


@pytest.mark.parametrize("line", [".include other.spice", "mextra d g s b nshort", "q1 c b e npn",
                                  ".subckt inner a b", "rshort a"])
def test_unreadable_line_in_the_cell_fails(line):
    text = f".subckt lnta rfg rfsn rfsp rfmix vbn vdd vss\n{NMOS_LINE}\n{line}\n.ends lnta\n"
    with pytest.raises(noise.NoiseError):
        noise.gate_resistors(text)


def test_a_cell_without_mos_devices_or_an_end_fails():
    with pytest.raises(noise.NoiseError):
        noise.gate_resistors(".subckt lnta a b\ncwire a b 1f\n.ends lnta\n")
    with pytest.raises(noise.NoiseError):
        noise.gate_resistors(f".subckt lnta rfg rfsn rfsp rfmix vbn vdd vss\n{NMOS_LINE}\n")
    # a net of the cell that the new gate node would take
    with pytest.raises(noise.NoiseError):
        noise.gate_resistors(f".subckt lnta rfg xmnmos_gate vss\n{NMOS_LINE}\n.ends lnta\n")


def test_gate_noise_needs_every_resistor_noisy():
    resistances = {"xmpmos": 1.0, "xmnmos": 5.0}
    powers = {"r.xlnta.rgate_xmpmos": np.array([1e-18, 2e-18]), "r.xlnta.rgate_xmnmos": np.array([3e-18, 4e-18])}
    assert noise.gate_noise(powers, resistances, "xlnta") == pytest.approx([4e-18, 6e-18])
    with pytest.raises(noise.NoiseError):
        noise.gate_noise({"r.xlnta.rgate_xmpmos": powers["r.xlnta.rgate_xmpmos"]}, resistances, "xlnta")
    with pytest.raises(noise.NoiseError):
        noise.gate_noise(dict(powers, **{"r.xlnta.rgate_xmnmos": np.array([3e-18, 0.0])}), resistances, "xlnta")
    with pytest.raises(noise.NoiseError):
        noise.gate_noise(powers, {}, "xlnta")


def blocks(parts=None):
    value = dict(temperature=290.0, lnta={1: (3e-22, 1e-22), 3: (1e-23, 2e-24), 5: (1e-24, 1e-25)},
                 conversion={1: 0.01, 3: 0.001, 5: 0.0004}, switch=0.0, transimpedance=1e4,
                 feedback=0.0, ota=0.0, ota_noise_gain=1.0, cross_admittance=0.0)
    if parts is not None:
        value["lnta_parts"] = parts
    return value


def test_gate_share_is_its_output_noise_over_the_source():
    # source at the output 0.01 * 1e-22; the part 0.01 * 5e-23 + 0.001 * 4e-24 + 0.0004 * 2e-25
    part = {1: 5e-23, 3: 4e-24, 5: 2e-25}
    combined = noise.combine(blocks({"gate": part}))
    expected = (0.01 * 5e-23 + 0.001 * 4e-24 + 0.0004 * 2e-25) / (0.01 * 1e-22)
    assert combined["parts"]["gate"] == pytest.approx(expected, rel=1e-9)
    assert combined["parts"]["gate"] == pytest.approx(0.50408, rel=1e-4)
    # the part is already within the lnta's shares
    assert combined["factor"] == pytest.approx(noise.combine(blocks())["factor"], rel=1e-12)
    assert noise.combine(blocks())["parts"] == {}


@pytest.mark.parametrize("part", [
    {1: 2.5e-22, 3: 0, 5: 0},
    {1: 1e-23, 3: 2e-23, 5: 0},
    {1: 1e-23, 3: 0},
    {1: -1e-23, 3: 0, 5: 0},
    {1: float("nan"), 3: 0, 5: 0},
    "garbled"])
def test_a_part_outside_the_lnta_noise_fails(part):
    with pytest.raises(noise.NoiseError):
        noise.combine(blocks({"gate": part}))
