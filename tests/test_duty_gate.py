import os
from pathlib import Path

import pytest

from dunlin import duty_gate

CASES = Path(__file__).parent / "cases" / "duty_gate"
SHEET = 48.2
# 13.4 um by 0.15 um fed at one end: 48.2 * 13.4 / (3 * 0.15)
WIDE_FINGER_OHM = 1435.2889


def case(name):
    return (CASES / name).read_text()


def schematic(name="merged_schematic.spice"):
    return duty_gate.schematic_devices([case(name)])


def resistors(text):
    """Gate resistor lines of a modified netlist: name, outer node, inner node, value."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith(duty_gate.RESISTOR_PREFIX):
            found[fields[0]] = (fields[1], fields[2], float(fields[3]))
    return found


def test_gate_resistance_known_answers():
    assert duty_gate.gate_resistance(SHEET, 13.4, 0.15, 1, 1) == pytest.approx(WIDE_FINGER_OHM, rel=1e-6)
    assert duty_gate.gate_resistance(SHEET, 13.4, 0.15, 1, 2) == pytest.approx(WIDE_FINGER_OHM / 4, rel=1e-6)
    # unequal w and l, so that a swap shows
    assert duty_gate.gate_resistance(SHEET, 1.0, 0.5, 1, 1) == pytest.approx(48.2 / 1.5, rel=1e-6)
    # 16 fingers of 1.75 um in parallel
    assert duty_gate.gate_resistance(SHEET, 28, 0.15, 16, 1) == pytest.approx(48.2 * 1.75 / (0.45 * 16), rel=1e-6)
    assert duty_gate.gate_resistance(SHEET, 3.5, 0.15, 1, 1, 8) == pytest.approx(48.2 * 3.5 / 0.45 / 8, rel=1e-6)


def test_inserted_resistor_has_the_known_value():
    text, notes = duty_gate.add_gate_resistors(case("one_finger.spice"), SHEET, 1, schematic())
    assert len(notes) == 1 and notes[0].startswith("devices wider than 2 um") and notes[0].endswith(": 1")
    lines = text.splitlines()
    device = next(line for line in lines if line.startswith("X0 "))
    assert device.split()[:6] == ["X0", "xdivider_shared_lop", "x0_gate", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"]
    outer, inner, value = resistors(text)["rgate_x0"]
    assert (outer, inner) == ("lop_buffered", "x0_gate")
    assert value == pytest.approx(WIDE_FINGER_OHM, rel=1e-4)
    # the other cells are left as they were
    assert "XMN_mirror vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1" in lines
    assert len(resistors(text)) == 1


def test_both_end_contacts_give_a_quarter():
    text, _ = duty_gate.add_gate_resistors(case("one_finger.spice"), SHEET, 2, schematic())
    assert resistors(text)["rgate_x0"][2] == pytest.approx(WIDE_FINGER_OHM / 4, rel=1e-4)


@pytest.mark.parametrize("name", ["widest_first.spice", "widest_last.spice"])
def test_count_and_largest_in_either_order(name):
    text, _ = duty_gate.add_gate_resistors(case(name), SHEET, 1, schematic())
    count, devices, largest = duty_gate.count_gates(text)
    assert (count, devices) == (2, 2)
    assert largest == pytest.approx(WIDE_FINGER_OHM, rel=1e-4)
    assert resistors(text)["rgate_x1"][2] == pytest.approx(48.2 * 0.42 / 0.45, rel=1e-4)


def test_merged_fingers_take_nf_from_the_schematic():
    text, notes = duty_gate.add_gate_resistors(case("merged.spice"), SHEET, 1, schematic())
    found = resistors(text)
    assert found["rgate_x0"][2] == pytest.approx(48.2 * 1.75 / (0.45 * 16), rel=1e-4)
    # a wide device that the schematic draws as one finger stays one
    assert found["rgate_x1"][2] == pytest.approx(48.2 * 7 / 0.45, rel=1e-4)
    assert len(notes) == 2 and "X0" in notes[0] and "16" in notes[0]
    assert notes[1].startswith("devices wider than 2 um") and notes[1].endswith(": 1")
    assert all("=" not in note for note in notes)


def test_merged_fingers_without_schematic_fingers_are_one():
    text, notes = duty_gate.add_gate_resistors(case("merged.spice"), SHEET, 1, schematic("one_finger.spice"))
    assert len(notes) == 1 and notes[0].startswith("devices wider than 2 um") and notes[0].endswith(": 2")
    assert resistors(text)["rgate_x0"][2] == pytest.approx(48.2 * 28 / 0.45, rel=1e-4)


def test_schematic_with_two_finger_counts_of_one_size_fails():
    with pytest.raises(duty_gate.GateError):
        duty_gate.add_gate_resistors(case("merged.spice"), SHEET, 1, schematic("ambiguous_schematic.spice"))


def test_two_definitions_of_lo_core_fail():
    with pytest.raises(duty_gate.GateError):
        duty_gate.add_gate_resistors(case("two_definitions.spice"), SHEET, 1, schematic())


def test_netlist_without_lo_core_fails():
    with pytest.raises(duty_gate.GateError):
        duty_gate.add_gate_resistors(case("core_again.spice").replace("lo_core", "other"), SHEET, 1, schematic())


@pytest.mark.parametrize("name", ["missing_length.spice", "missing_width.spice", "missing_terminal.spice",
                                  "letters_width.spice"])
def test_garbled_mos_line_fails(name):
    with pytest.raises(duty_gate.GateError):
        duty_gate.add_gate_resistors(case(name), SHEET, 1, schematic())


def test_mos_line_without_resistor_fails_the_count():
    with pytest.raises(duty_gate.GateError, match="X1"):
        duty_gate.count_gates(case("unresisted.spice"))


def test_cell_without_mos_lines_fails_the_count():
    with pytest.raises(duty_gate.GateError):
        duty_gate.count_gates(case("no_devices.spice"))


def test_contacts_of_the_drawn_layout_are_one_end():
    assert duty_gate.contact_ends(duty_gate.LAYOUT.read_text()) == 1
    assert duty_gate.contact_ends(case("layout_both_ends.tcl")) == 2


def test_gate_bars_of_the_script_set_the_ends():
    assert duty_gate.contact_ends(case("layout_gate_bars.tcl")) == 1
    assert duty_gate.contact_ends(case("layout_gate_bars_both.tcl")) == 2


@pytest.mark.parametrize("name", ["layout_mixed.tcl", "layout_variable.tcl", "layout_no_generator.tcl",
                                  "layout_gate_bars_and_contacts.tcl", "layout_gate_bars_twice.tcl",
                                  "layout_gate_bars_three.tcl"])
def test_unreadable_contacts_fail(name):
    with pytest.raises(duty_gate.GateError):
        duty_gate.contact_ends(case(name))


def test_sheet_resistance_of_the_default_variant():
    assert duty_gate.sheet_resistance(case("technology.tech")) == pytest.approx(48.2)
    assert duty_gate.sheet_resistance(case("technology_second_style.tech")) == pytest.approx(48.2)


def test_sheet_resistance_of_the_kit():
    assert duty_gate.sheet_resistance(duty_gate.technology_file().read_text()) == pytest.approx(48.2)


@pytest.mark.parametrize("name", ["technology_no_poly.tech", "technology_letters.tech"])
def test_unreadable_technology_fails(name):
    with pytest.raises(duty_gate.GateError):
        duty_gate.sheet_resistance(case(name))


def test_assembled_deck_defines_lo_core_once(tmp_path):
    netlist = tmp_path / "cells_gate.spice"
    text, _ = duty_gate.add_gate_resistors(case("one_finger.spice"), SHEET, 1, schematic())
    netlist.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    deck = tmp_path / "duty_gate.sp"
    deck.write_text(duty_gate.deck_text(duty_gate.DECK.read_text(), header, netlist, 1.8, 4.97e9))
    written = deck.read_text()
    assert "circuits/lo_core.spice" not in written and "$ROOT" not in written
    assert ".param vdd=1.8\n" in written and ".param flo=4970000000\n" in written
    assert written.splitlines()[0] == duty_gate.DECK.read_text().splitlines()[0]
    assert duty_gate.definitions(deck) == 1
    duty_gate.check_definitions(deck)


def test_deck_with_a_second_lo_core_fails():
    assert duty_gate.definitions(CASES / "deck_twice.sp") == 2
    with pytest.raises(duty_gate.GateError):
        duty_gate.check_definitions(CASES / "deck_twice.sp")


def test_deck_with_a_missing_include_fails():
    with pytest.raises(duty_gate.GateError):
        duty_gate.check_definitions(CASES / "deck_missing.sp")


def test_duty_deck_without_its_lo_core_include_fails():
    with pytest.raises(duty_gate.GateError):
        duty_gate.deck_text(case("deck_no_core_include.sp"), "header.spice", "cells.spice", 1.8, 4.8e9)


def test_simulation_log_checks():
    duty_gate.check_log(0, "Note: Compatibility modes selected: hs a\nheld_p0 = 1.8\n")
    with pytest.raises(duty_gate.GateError, match="held phase"):
        duty_gate.check_log(1, "held_p0 = 0.9\nheld phase not reached at the operating point\n")
    with pytest.raises(duty_gate.GateError):
        duty_gate.check_log(1, "")
    with pytest.raises(duty_gate.GateError):
        duty_gate.check_log(0, "Error: unknown subckt: x0 bip p0 rfmix vss sky130_fd_pr__nfet\n")


def test_bench_without_its_settings_fails(monkeypatch, capsys):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    assert duty_gate.main() == 1
    assert "not set" in capsys.readouterr().err
