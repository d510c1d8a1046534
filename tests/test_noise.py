import math

import numpy as np
import pytest

from dunlin import noise

BOLTZMANN = 1.380649e-23
HOT = 273.15 + 85
def resistive(value):
    return {n: complex(value) for n in range(noise.ORDER + 1)}


def test_noiseless_stage_with_a_hot_source_reads_0_db():
    # R9: a 50 ohm source at 85 C through a noiseless stage of 20 mS
    gain = 0.02
    source = 4 * BOLTZMANN * HOT * 50 * gain ** 2
    added, reference = noise.refer_source(source, source, HOT)
    assert added == pytest.approx(0, abs=1e-40)
    assert reference == pytest.approx(4 * BOLTZMANN * 290 * 50 * gain ** 2, rel=1e-12)
    assert 10 * math.log10((added + reference) / reference) == pytest.approx(0.0, abs=1e-12)


def test_added_noise_is_referred_to_290_kelvin_at_85_c():
    # a stage adding the 290 K source noise reads 3.01 dB at any bench temperature,
    # where a source at the bench temperature would read 2.58 dB
    gain = 0.02
    hot_source = 4 * BOLTZMANN * HOT * 50 * gain ** 2
    stage = 4 * BOLTZMANN * 290 * 50 * gain ** 2
    added, reference = noise.refer_source(hot_source + stage, hot_source, HOT)
    assert 10 * math.log10(1 + added / reference) == pytest.approx(3.0103, abs=1e-4)


def test_window_coefficient():
    assert abs(noise.window(1, 0.25)) == pytest.approx(math.sin(math.pi / 4) / math.pi, rel=1e-12)
    assert noise.window(0, 0.2) == pytest.approx(0.2)
    assert abs(noise.window(5, 0.2)) == pytest.approx(0, abs=1e-15)


def capacitor(capacitance, order=noise.ORDER):
    table = {0: complex(1e12)}
    table.update({n: 1 / (2j * math.pi * n * 2.44e9 * capacitance) for n in range(1, order + 1)})
    return table


def test_switched_capacitor_at_rfmix():
    # rfmix holds its charge in the gaps and hands it from each node to the next once a
    # period: Y_II = |Y_QI| = C f_LO / 2
    commutator = noise.Commutator(20.0, capacitor(0.2e-12), 0.2)
    own, cross = commutator.admittances()
    hand = 0.2e-12 * 2.44e9 / 2
    assert abs(own) == pytest.approx(hand, rel=0.02)
    assert abs(cross) == pytest.approx(hand, rel=0.02)


def test_switch_noise_of_a_switched_capacitor_is_kt_over_c():
    # one settled kT/C sample per window: S_d = 2 k T C f_LO, whatever R_sw
    commutator = noise.Commutator(20.0, capacitor(0.2e-12), 0.2)
    hand = 2 * BOLTZMANN * 300 * 0.2e-12 * 2.44e9
    assert commutator.switch_noise(300) == pytest.approx(hand, rel=0.08)


def test_current_into_a_capacitor_is_taken_each_quarter_period():
    # the gaps lose no charge, so the conversion is that of 25 % windows, 1 / pi^2
    commutator = noise.Commutator(20.0, capacitor(0.2e-12), 0.2)
    assert commutator.conversion(1) == pytest.approx(1 / math.pi ** 2, rel=0.01)


def test_resistive_loop_at_quarter_duty():
    # with no gap the switch current is J R / (R + R_sw) at every instant
    commutator = noise.Commutator(10.0, resistive(50.0), 0.25)
    assert commutator.conversion(1) == pytest.approx(2 * abs(noise.window(1, 0.25)) ** 2 * (50 / 60) ** 2,
                                                     rel=1e-9)
    assert commutator.mixer_impedance() == pytest.approx(10.0, rel=1e-9)
    own, cross = commutator.admittances()
    assert abs(cross) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("switch_resistance, table, duty", [
    (10.0, {n: 50j for n in range(1, 41)}, 0.2),     # no f_bb entry
    (10.0, {n: 50j for n in range(0, 41, 2)}, 0.2),  # a harmonic missing
    (10.0, {n: 50j for n in range(41)}, 0.3),
    (0.0, {n: 50j for n in range(41)}, 0.2),
])
def test_commutator_refuses_bad_input(switch_resistance, table, duty):
    with pytest.raises(noise.NoiseError):
        noise.Commutator(switch_resistance, table, duty)


def hand_blocks():
    transimpedance = 1e4
    return dict(
        temperature=290.0,
        # lnta current noise into rfmix (total, source): added twice the source at f_LO,
        # and 9 and 25 times the source at 3 and 5 f_LO
        lnta={1: (3e-22, 1e-22), 3: (9e-22, 1e-22), 5: (25e-22, 1e-22)},
        # 25 % windows: 2 |a_n|^2 over both sidebands
        conversion={1: 1 / math.pi ** 2, 3: 1 / (9 * math.pi ** 2), 5: 1 / (25 * math.pi ** 2)},
        switch=0.5e-22 / math.pi ** 2,
        transimpedance=complex(0, transimpedance),
        ota=2 * 1e8 / math.pi ** 2 * 1e-22,
        feedback=0.5 * 1e8 / math.pi ** 2 * 1e-22,
        ota_noise_gain=4.0,
        cross_admittance=2 / transimpedance,
    )


def test_combination_against_a_hand_value():
    # source at the output: Zt^2 / pi^2 S; folded n = 3, 5 with 9 and 25 times the source
    # at 1/9 and 1/25 the weight; switch: 0.5e-22 / pi^2 Zt^2 over 1e-22 Zt^2 / pi^2;
    # other tia: ota / 4^2 (Zt Y)^2 = ota / 4
    result = noise.combine(hand_blocks())
    shares = result["shares"]
    assert shares["lnta"] == pytest.approx(2.0, rel=1e-9)
    assert shares["lnta_folded"] == pytest.approx(2.0, rel=1e-9)
    assert shares["switch"] == pytest.approx(0.5, rel=1e-9)
    assert shares["ota"] == pytest.approx(2.0, rel=1e-9)
    assert shares["feedback"] == pytest.approx(0.5, rel=1e-9)
    assert shares["other_tia"] == pytest.approx(0.5, rel=1e-9)
    assert result["nf_db"] == pytest.approx(10 * math.log10(8.5), abs=1e-9)


def test_combination_refers_a_hot_source_to_290_kelvin():
    blocks = hand_blocks()
    blocks["temperature"] = HOT
    blocks["lnta"] = {n: (source * HOT / 290, source * HOT / 290)
                      for n, (_, source) in hand_blocks()["lnta"].items()}
    blocks.update(ota=0.0, feedback=0.0, switch=0.0)
    result = noise.combine(blocks)
    assert result["shares"]["lnta"] == pytest.approx(0.0, abs=1e-12)
    # only the folded source noise remains: 1/9 + 1/25
    assert result["factor"] == pytest.approx(1 + 1 / 9 + 1 / 25, rel=1e-9)


@pytest.mark.parametrize("name", ["ota", "lnta", "transimpedance", "switch", "conversion"])
def test_missing_block_result_fails(name):
    blocks = hand_blocks()
    del blocks[name]
    with pytest.raises(noise.NoiseError):
        noise.combine(blocks)


@pytest.mark.parametrize("name, value", [
    ("ota", float("nan")),
    ("feedback", -1e-18),
    ("ota_noise_gain", 0.0),
    ("transimpedance", float("inf")),
    ("lnta", {1: (3e-22, 1e-22)}),
    ("lnta", {1: (1e-22, 3e-22), 3: (9e-22, 1e-22), 5: (25e-22, 1e-22)}),
    ("ota", "12 nV"),
    ("switch", float("nan")),
    ("conversion", {1: 0.1, 3: 0.01}),
    ("conversion", {1: float("nan"), 3: 0.01, 5: 0.004}),
])
def test_garbled_block_result_fails(name, value):
    blocks = hand_blocks()
    blocks[name] = value
    with pytest.raises(noise.NoiseError):
        noise.combine(blocks)


def test_garbled_result_file_fails(tmp_path):
    path = tmp_path / "switch.txt"
    path.write_text("resistance 60.7\ncapacitance\n")
    with pytest.raises(noise.NoiseError):
        noise.read_values(path)
    path.write_text("resistance 6O.7\n")
    with pytest.raises(noise.NoiseError):
        noise.read_values(path)
    with pytest.raises(noise.NoiseError):
        noise.read_values(tmp_path / "absent.txt")


def test_noise_file_must_add_up(tmp_path):
    path = tmp_path / "noise.txt"
    header = " frequency inoise_spectrum onoise_ra onoise_ra_thermal onoise_rb onoise_spectrum\n"
    path.write_text(header + " 1e6 1 3e-9 3e-9 4e-9 5e-9\n")
    frequencies, powers, total = noise.read_noise(path)
    assert set(powers) == {"ra", "rb"}
    assert total[0] == pytest.approx(25e-18)
    path.write_text(header + " 1e6 1 3e-9 3e-9 4e-9 6e-9\n")
    with pytest.raises(noise.NoiseError):
        noise.read_noise(path)
    path.write_text(header + " 1e6 1 3e-9 3e-9 4e-9\n")
    with pytest.raises(noise.NoiseError):
        noise.read_noise(path)


def test_network_lines_keep_the_block_and_its_taps():
    top = """.subckt dunlin_quad rfin lop lon bbip bbin bbqp bbqn vdd vss
.param lg = 9n
cpad rfin vss 100f
lgate rfin gate_tap {lg}
rgate gate_tap rfg 1
lsource_n rfsn source_n_tap 1n
rsource_n source_n_tap vss 1
xlnta rfg rfsn rfsp rfmix vbn vdd vss lnta
xtia_i bip bin bbip bbin vcm vbp vdd vss tia
cwire_bip bip vss 15f
.ends dunlin_quad
"""
    lines = noise.network_lines(top, {"rfin", "rfg", "rfsn", "vdd", "vss"})
    assert lines == [".param lg = 9n", "cpad rfin 0 100f", "lgate rfin gate_tap {lg}",
                     "rgate gate_tap rfg 1", "lsource_n rfsn source_n_tap 1n", "rsource_n source_n_tap 0 1"]
    tia = noise.network_lines(top, {"bip", "vss"})
    assert tia == [".param lg = 9n", "cwire_bip bip 0 15f"]


def test_silent_poly_resistor_fails():
    powers = {"r.xtia.xr3.rbody": np.array([1e-17]), "r.xtia.xr4.rbody": np.array([0.0])}
    with pytest.raises(noise.NoiseError):
        noise.check_poly_noise(powers, "xtia")
    with pytest.raises(noise.NoiseError):
        noise.check_poly_noise({"rrf": np.array([1e-17])}, "xtia")
    noise.check_poly_noise({"r.xtia.xr3.rbody": np.array([1e-17])}, "xtia")
