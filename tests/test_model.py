import math

import numpy as np
import pytest

from dunlin import agree, measure, model, noise

LO = 2.42e9
SAMPLES = 4096


def rectangle(duty, delay=0.0):
    phase = (np.arange(SAMPLES) / SAMPLES - delay) % 1
    return (phase < duty).astype(float)


def trapezoid(base, edge):
    """Rises linearly over edge, flat, then falls over edge; base is the width at the foot."""
    phase = np.arange(SAMPLES) / SAMPLES
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((base - phase) / edge, 0, 1)
    return np.minimum(rising, falling)


def resistive(value, order=noise.ORDER):
    return {n: complex(value) for n in range(order + 1)}


def flat_tia(input_impedance, transimpedance, pole=None):
    frequency = np.logspace(3, 10, 141)
    own = transimpedance / (1 + 1j * frequency / pole) if pole else np.full(frequency.size, complex(transimpedance))
    return dict(sweep=dict(frequency=frequency, input=np.full(frequency.size, complex(input_impedance)),
                           own_transimpedance=own), points={})


def frontend(norton=0.02, switch=10.0, rf=50.0, input_impedance=0.0, transimpedance=1e4, pole=None,
             shapes=None):
    shapes = shapes or [rectangle(0.25, k / 4) for k in range(4)]
    commutator = noise.Commutator(switch, resistive(rf), shapes=shapes)
    baseband = dict(frequency=np.logspace(3, 10, 141), impedance=np.full(141, complex(rf)))
    return model.Frontend(commutator, norton, flat_tia(input_impedance, transimpedance, pole), 1e6, baseband, LO)


def test_conversion_factor_of_a_quarter_rectangle():
    assert noise.conversion_factor(rectangle(0.25)) == pytest.approx(2 / math.pi * math.sin(math.pi / 4), rel=1e-4)
    assert noise.conversion_factor(rectangle(0.125)) == pytest.approx(2 / math.pi * math.sin(math.pi / 8), rel=1e-4)


def test_conversion_factor_of_a_pulse_with_finite_edges():
    # a rectangle of the mean width convolved with the edge: a_1 falls by sinc(edge / T)
    edge, base = 0.05, 0.30
    mean_width = base - edge
    expected = 2 / math.pi * math.sin(math.pi * mean_width) * math.sin(math.pi * edge) / (math.pi * edge)
    assert noise.conversion_factor(trapezoid(base, edge)) == pytest.approx(expected, rel=2e-3)
    # the same area in a rectangle converts more
    assert noise.conversion_factor(rectangle(mean_width)) > noise.conversion_factor(trapezoid(base, edge)) * 1.003


def test_measured_rectangles_match_the_duty_commutator():
    by_duty = noise.Commutator(10.0, resistive(50.0), 0.25)
    by_shape = noise.Commutator(10.0, resistive(50.0), shapes=[rectangle(0.25, k / 4) for k in range(4)])
    assert by_shape.conversion(1) == pytest.approx(by_duty.conversion(1), rel=1e-3)
    assert by_shape.mixer_impedance() == pytest.approx(by_duty.mixer_impedance(), rel=1e-3)


def test_gain_equation_against_a_hand_value():
    # 25 % windows with no gap, resistive rfmix: the switch current is J R / (R + R_sw), so
    # cg = Gm (2/pi) sin(pi/4) R / (R + R_sw) Zt / 2 with Gm = J / 0.5 V
    hand = 20 * math.log10(0.02 / 0.5 * (2 / math.pi) * math.sin(math.pi / 4) * (50 / 60) * 1e4 / 2)
    assert hand == pytest.approx(37.50, abs=0.01)
    assert frontend().gain_db(1e6) == pytest.approx(hand, abs=0.02)


def test_gain_follows_switch_resistance_and_transimpedance():
    base = frontend().gain_db(1e6)
    assert frontend(transimpedance=2e4).gain_db(1e6) == pytest.approx(base + 6.02, abs=0.02)
    assert frontend(switch=50.0).gain_db(1e6) == pytest.approx(base + 20 * math.log10((50 / 100) / (50 / 60)), abs=0.02)


def test_tia_input_impedance_lowers_the_gain():
    # a TIA input of Z_in in series with the commutated source takes a share of the current
    assert frontend(input_impedance=500.0).gain_db(1e6) < frontend().gain_db(1e6) - 0.5


def test_synthesized_record_settles_to_the_steady_gain():
    ahead = frontend(pole=3e6)
    steady = ahead.gain_db(20e6)
    step, count, start = 0.5e-9, 2000, 2e-9
    time, i_wave, q_wave = ahead.synthesize(step, count, 2e-3, start, 600e-9, 20e6)
    late = slice(500, 701)
    settled = measure.gain_db(measure.phasor_fit(time[late], i_wave[late], q_wave[late], 20e6), 1e-3)
    assert settled == pytest.approx(steady, abs=0.05)
    # the 3 MHz pole's transient: tens of percent off the steady sine just after the tone
    # starts, and gone after 250 ns
    out_i, _ = ahead.output(20e6)
    sine = np.real(2e-3 * out_i * np.exp(2j * math.pi * 20e6 * (time - start)))
    amplitude = abs(2e-3 * out_i)
    assert np.max(np.abs(i_wave - sine)[(time > start) & (time < start + 50e-9)]) > 0.2 * amplitude
    assert np.max(np.abs(i_wave - sine)[late]) < 0.01 * amplitude


def test_synthesized_record_is_quiet_before_the_tone():
    ahead = frontend(pole=3e6)
    time, i_wave, q_wave = ahead.synthesize(0.5e-9, 2000, 2e-3, 100e-9, 600e-9, 20e6)
    peak = np.max(np.abs(i_wave))
    assert np.max(np.abs(i_wave[time < 95e-9])) < 0.02 * peak


def test_negative_frequency_takes_the_conjugate():
    frequency = np.array([1e3, 1e6, 1e9])
    at = model.complex_interpolator(frequency, np.array([1 + 1j, 2 + 3j, 4 - 1j]))
    assert at(1e6) == pytest.approx(2 + 3j)
    assert at(-1e6) == pytest.approx(2 - 3j)
    assert at(0.0) == pytest.approx(1 + 1j)


def test_conductance_shapes_of_square_phases():
    period = 1 / LO
    time = np.linspace(0, 4 * period, 8001)
    gate = np.linspace(0, 2.0, 201)
    conductance = np.clip(gate - 1.1, 0, None) + 1e-9
    waves = [1.8 * (((time / period - k / 4) % 1) < 0.25) for k in range(4)]
    shapes = model.conductance_shapes(time, waves, period, gate, conductance, 1.8)
    for shape in shapes:
        assert np.mean(shape) == pytest.approx(0.25, abs=0.01)
        assert np.max(shape) == pytest.approx(1.0, rel=1e-6)
    # a switch that conducts from 1.45 V on sees half the conductance of its top at 1.45 + 0.35 / 2
    half = model.conductance_shapes(time, [np.full(time.size, 1.625)] * 4, period, gate, conductance, 1.8)
    assert np.mean(half[0]) == pytest.approx((1.625 - 1.1) / (1.8 - 1.1), rel=1e-3)


def test_conductance_shapes_refuse_a_top_outside_the_sweep():
    period = 1 / LO
    time = np.linspace(0, 4 * period, 801)
    gate = np.linspace(0, 1.0, 101)
    with pytest.raises(model.ModelError):
        model.conductance_shapes(time, [np.zeros(time.size)] * 4, period, gate, gate, 1.8)
    with pytest.raises(model.ModelError):
        model.conductance_shapes(time[:100], [np.zeros(100)] * 4, period, gate, gate, 0.9)


def test_pulse_top_is_the_mean_of_the_tops():
    period = 1 / LO
    time = np.linspace(0, 4 * period, 4001)
    tops = [1.70, 1.76, 1.72, 1.74]
    waves = [tops[k] * (((time / period - k / 4 - 0.05) % 1) < 0.2) for k in range(4)]
    assert model.pulse_top(time, waves, 1.8, period) == pytest.approx(np.mean(tops), abs=1e-9)


@pytest.mark.parametrize("shapes", [
    [rectangle(0.25)] * 3,
    [rectangle(0.25)] * 3 + [-rectangle(0.25)],
    [rectangle(0.25)] * 3 + [np.full(SAMPLES, np.nan)],
    [rectangle(0.25)[:32]] * 4,
])
def test_commutator_refuses_garbled_windows(shapes):
    with pytest.raises(noise.NoiseError):
        noise.Commutator(10.0, resistive(50.0), shapes=shapes)


def test_commutator_needs_one_kind_of_window():
    with pytest.raises(noise.NoiseError):
        noise.Commutator(10.0, resistive(50.0))
    with pytest.raises(noise.NoiseError):
        noise.Commutator(10.0, resistive(50.0), 0.25, [rectangle(0.25)] * 4)


def test_fundamental_known_answer_and_refusal():
    time = np.linspace(0, 100e-9, 40001)
    wave = 0.3 * np.cos(2 * math.pi * 2.44e9 * time + 0.4) + 0.05 * np.cos(2 * math.pi * 2.42e9 * time) + 0.7
    amplitude = agree.fundamental(time, wave, 2.44e9)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-6)
    assert np.angle(amplitude) == pytest.approx(0.4, abs=1e-6)
    with pytest.raises(measure.MeasurementError):
        agree.fundamental(time[:-3000], wave[:-3000], 2.44e9)


def test_settings_fail_without_the_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model.ModelError):
        model.settings()
    assert model.main() == 1
    assert agree.main() == 1


def test_model_fails_when_a_block_run_fails(tmp_path, monkeypatch):
    # a deck whose ngspice run fails leaves the bench with exit 1, not a figure
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_netlist.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    assert model.main() == 1


def test_wiring_at_a_net_of_the_extraction():
    netlist = """.subckt lo_core lop lon rfmix bip bqp bin bqn vdd vss
Cw7 bin rfmix 8.4e-15
Cw201 rfmix vss 6.8e-15
Cw3 bin p0 1.6e-18
+ 
.ends
.subckt tia inp inn
.ends
"""
    assert noise.net_capacitance(netlist, "lo_core", "rfmix") == pytest.approx(15.2e-15, rel=1e-9)
    assert noise.net_capacitance(netlist, "tia", "inp") == 0.0
    with pytest.raises(noise.NoiseError):
        noise.net_capacitance(netlist, "mixer", "rfmix")
    with pytest.raises(noise.NoiseError):
        noise.net_capacitance(netlist.replace("6.8e-15", "6.8f"), "lo_core", "rfmix")
