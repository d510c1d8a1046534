from pathlib import Path

import pytest

from dunlin import devices

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
MIXER = (ROOT / "circuits" / "mixer.sch").read_text()
REPLICA = (ROOT / "benches" / "switch_replica.spice").read_text()


def test_the_replica_is_the_drawn_switch():
    size = devices.check_replica(REPLICA, MIXER)
    switches = devices.schematic_devices(MIXER, "nfet_01v8_lvt")
    assert sorted(switches) == ["M0", "M180", "M270", "M90"]
    assert all(switch == size for switch in switches.values())


def test_junctions_of_the_kit_symbol():
    # drains inside, sources at both ends: 8 and 9 strips of 1.75 um for 16 fingers,
    # 4 and 5 of 3.5 um for 8
    assert devices.junctions(28, 16) == pytest.approx(dict(ad=4.06, as_=4.5675, pd=32.64, ps=36.72), rel=1e-9)
    assert devices.junctions(28, 8) == pytest.approx(dict(ad=4.06, as_=5.075, pd=30.32, ps=37.9), rel=1e-9)


@pytest.mark.parametrize("case, reason", [
    ("switch_replica_eight_fingers.spice", "nf=8"),
    ("switch_replica_swapped.spice", "ad=4.5675"),
    ("switch_replica_no_width.spice", "no W"),
    ("switch_replica_garbled.spice", "not a number"),
])
def test_a_replica_unlike_the_switch_is_refused(case, reason):
    with pytest.raises(devices.SizeError, match=reason):
        devices.check_replica((CASES / case).read_text(), MIXER)


@pytest.mark.parametrize("case, reason", [
    ("mixer_unequal.sch", "differ"),
    ("mixer_no_fingers.sch", "M180 has no nf"),
])
def test_switches_that_cannot_be_matched_are_refused(case, reason):
    with pytest.raises(devices.SizeError, match=reason):
        devices.check_replica(REPLICA, (CASES / case).read_text())


def test_missing_input_is_refused():
    with pytest.raises(devices.SizeError, match="no nfet_01v8_lvt switch"):
        devices.check_replica(REPLICA, "v {xschem version=3.4.5 file_version=1.2}\n")
    with pytest.raises(devices.SizeError, match="0 instances"):
        devices.check_replica("* nothing here\n", MIXER)
    with pytest.raises(devices.SizeError, match="pfet_01v8"):
        devices.check_replica(REPLICA.replace("nfet_01v8_lvt", "pfet_01v8"), MIXER)
