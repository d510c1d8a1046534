import math
from pathlib import Path

import numpy as np
import pytest

import shutil

from dunlin import measure, post

CASES = Path(__file__).parent / "cases"
VDD = 1.8
FLO = 4.88e9
PERIOD = 2 / FLO


def phase_case(name):
    return post.phases(CASES, VDD, FLO) if name == "phases.dat" else _load(name)


def _load(name):
    table = post.read_table(CASES / name, post.PHASE_COLUMNS)
    return table["time"], [table[column] for column in post.PHASE_COLUMNS[1:]]


def test_crossings_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, +1) == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.25, -1) == pytest.approx([1.75, 3.75])


def test_duty_and_gap_known_answer():
    time, waves = _load("phases_good.dat")
    duty, gap = measure.duty_and_gap(time, waves, VDD, PERIOD)
    assert duty == pytest.approx([22.0, 23.0, 24.0, 21.5], abs=0.05)
    # p0 falls at 22 % and p90 rises at 25 % plus one degree of skew
    slots = [(0.22, 0.25 + 1 / 360), (0.25 + 1 / 360 + 0.23, 0.50), (0.74, 0.75), (0.965, 1.0)]
    assert gap == pytest.approx(min(rise - fall for fall, rise in slots) * PERIOD, abs=0.1e-12)


def test_iq_error_sign_and_size():
    time, waves = _load("phases_good.dat")
    # p90 is one degree late and every phase is narrower than 25 %
    centre = [duty / 100 / 2 for duty in (22.0, 23.0, 24.0, 21.5)]
    phase_i = (centre[0] + centre[2] + 0.5 - 0.5) / 2
    phase_q = (centre[1] + 0.25 + 1 / 360 + centre[3] + 0.75 - 0.5) / 2
    expected = (phase_q - phase_i) * 360 - 90
    assert measure.iq_error_deg(time, waves, VDD, PERIOD) == pytest.approx(expected, abs=0.02)
    assert expected == pytest.approx(-0.85, abs=0.005)


def test_partial_periods_at_both_ends_are_accepted():
    time, waves = _load("phases_partial.dat")
    duty, gap = measure.duty_and_gap(time, waves, VDD, PERIOD)
    assert duty == pytest.approx([22.0, 23.0, 24.0, 21.5], abs=0.05)
    assert measure.phase_pulses(time, waves, VDD, PERIOD).shape == (3, 4, 2)


@pytest.mark.parametrize("name", ["phases_reversed.dat", "phases_symmetric.dat"])
def test_phase_order_refused(name):
    time, waves = _load(name)
    with pytest.raises(measure.MeasurementError):
        measure.duty_and_gap(time, waves, VDD, PERIOD)
    with pytest.raises(measure.MeasurementError):
        measure.iq_error_deg(time, waves, VDD, PERIOD)


def test_wrong_period_refused():
    time, waves = _load("phases_good.dat")
    with pytest.raises(measure.MeasurementError):
        measure.duty_and_gap(time, waves, VDD, PERIOD / 2)


@pytest.mark.parametrize("name", ["phases_garbled.dat", "phases_short_row.dat", "phases_missing.dat"])
def test_garbled_phase_file_refused(name):
    with pytest.raises(measure.MeasurementError):
        _load(name)


def test_flat_phases_refused():
    t = np.linspace(0, 4 * PERIOD, 500)
    with pytest.raises(measure.MeasurementError):
        measure.duty_and_gap(t, [np.zeros_like(t)] * 4, VDD, PERIOD)


def test_tone_fit_known_answer():
    t = np.linspace(0, 1e-6, 2001)
    v = 0.2 + 1e4 * t + 0.05 * np.cos(2 * math.pi * 3e6 * t - 0.7)
    ((amplitude, phase),) = measure.multitone_fit(t, v, [3e6])
    assert amplitude == pytest.approx(0.05, rel=1e-6)
    assert phase == pytest.approx(math.degrees(-0.7), abs=1e-4)


def test_multitone_fit_separates_close_tones():
    t = np.linspace(0, 2e-6, 4001)
    v = 1e-4 * np.cos(2 * math.pi * 1e6 * t) + 3e-2 * np.cos(2 * math.pi * 1.5e6 * t + 1)
    (small, _), (large, _) = measure.multitone_fit(t, v, [1e6, 1.5e6])
    assert small == pytest.approx(1e-4, rel=1e-3)
    assert large == pytest.approx(3e-2, rel=1e-6)


def test_quadrature_gain_from_files(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    settings = post.read_settings(CASES / "stimulus_good.txt")
    table = post.read_table(CASES / "baseband_good.dat", post.BASEBAND_COLUMNS)
    i_wave = table["bbip"] - table["bbin"]
    q_wave = table["bbqp"] - table["bbqn"]
    amplitude_i, amplitude_q, lead = measure.quadrature_fit(table["time"], i_wave, q_wave, settings["frf_hz"] - settings["flo_hz"] / 2)
    assert measure.gain_db(amplitude_i, settings["available_v"]) == pytest.approx(20 * math.log10(30), abs=0.01)
    assert measure.gain_db(amplitude_q, settings["available_v"]) == pytest.approx(20 * math.log10(28), abs=0.01)
    assert lead == pytest.approx(90, abs=0.1)


def test_mirrored_quadrature_refused():
    table = post.read_table(CASES / "baseband_mirrored.dat", post.BASEBAND_COLUMNS)
    i_wave = table["bbip"] - table["bbin"]
    q_wave = table["bbqp"] - table["bbqn"]
    with pytest.raises(measure.MeasurementError):
        measure.quadrature_fit(table["time"], i_wave, q_wave, 1e6)


def test_garbled_settings_refused():
    with pytest.raises(measure.MeasurementError):
        post.read_settings(CASES / "stimulus_garbled.txt")
    with pytest.raises(measure.MeasurementError):
        post.read_settings(CASES / "stimulus_missing.txt")


def square_phases(period, t, high=1.8):
    slot = (t % period) / period
    return [np.where((slot >= k / 4) & (slot < (k + 1) / 4), high, 0.0) for k in range(4)]


def test_mixer_coefficient_of_ideal_switches():
    period = 1e-9
    t = np.linspace(0, 4 * period, 16001)
    weights = measure.switch_weights(square_phases(period, t), 0.5, 0.4, 1.8)
    coefficient, duty = measure.mixer_coefficient(t, weights[0], weights[2], period)
    assert coefficient == pytest.approx(2 / math.pi * math.sin(math.pi / 4), rel=0.005)
    assert duty == pytest.approx(0.25, abs=0.003)


def test_mixer_coefficient_of_slow_phases():
    period = 1e-9
    t = np.linspace(0, 4 * period, 16001)
    # trapezoids that spend a quarter of each slot ramping; alone, a switch takes all
    # the current once its phase passes vcm plus threshold (0.9 V, half of each ramp)
    slot = (t % period) / period
    ramp = np.clip(np.minimum(slot * 16, (0.25 - slot) * 16), 0, 1)
    phases = [1.8 * np.roll(ramp, k * 1000) for k in range(4)]
    weights = measure.switch_weights(phases, 0.5, 0.4, 1.8)
    coefficient, duty = measure.mixer_coefficient(t, weights[0], weights[2], period)
    assert duty == pytest.approx(0.25 - 1 / 16, abs=0.002)
    assert coefficient == pytest.approx(2 / math.pi * math.sin(math.pi * 0.1875), rel=0.01)


def test_mixer_coefficient_sign_and_pair():
    period = 1e-9
    t = np.linspace(0, 4 * period, 16001)
    weights = measure.switch_weights(square_phases(period, t), 0.5, 0.4, 1.8)
    # the same switch on both sides cancels, which the measurement refuses
    with pytest.raises(measure.MeasurementError):
        measure.mixer_coefficient(t, weights[0], weights[0], period)


def test_switch_weights_refuse_bad_input():
    t = np.linspace(0, 4e-9, 101)
    with pytest.raises(measure.MeasurementError):
        measure.switch_weights([np.zeros_like(t)] * 4, 1.0, 0.9, 1.8)
    # no switch ever conducts, so there is no fundamental to refuse on
    weights = measure.switch_weights([np.zeros_like(t)] * 4, 0.5, 0.4, 1.8)
    with pytest.raises(measure.MeasurementError):
        measure.mixer_coefficient(t, weights[0], weights[2], 1e-9)


def test_conversion_gain_equation():
    # 25 mS, ideal 25 % switches, twice 5 kohm: 20 log(0.025 * 0.4502 * 10000 / 2) = 35.01 dB
    coefficient = 2 / math.pi * math.sin(math.pi / 4)
    assert measure.conversion_gain_db(0.025, coefficient, 10000) == pytest.approx(35.01, abs=0.01)


@pytest.mark.parametrize("gains", [[0.01, 0.03], [0.03, 0.01]])
def test_ripple_ratio_takes_worst_in_either_order(gains):
    assert measure.ripple_ratio_db(35.0, gains) == pytest.approx(35.0 - 20 * math.log10(0.03), abs=1e-9)


@pytest.mark.parametrize("gains", [[], [0.01, float("nan")], [0.0], [-0.01]])
def test_ripple_ratio_refuses_bad_input(gains):
    with pytest.raises(measure.MeasurementError):
        measure.ripple_ratio_db(35.0, gains)


def test_missing_p0_refused():
    time, waves = _load("phases_good.dat")
    waves[0] = np.zeros_like(waves[0])
    with pytest.raises(measure.MeasurementError):
        measure.duty_and_gap(time, waves, VDD, PERIOD)


def iip3_folder(tmp_path, monkeypatch, baseband="baseband_iip3.dat", phases="phases_good.dat"):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    shutil.copy(CASES / baseband, tmp_path / "baseband.dat")
    shutil.copy(CASES / phases, tmp_path / "phases.dat")
    shutil.copy(CASES / "stimulus_iip3.txt", tmp_path / "stimulus.txt")
    return tmp_path


def test_iip3_known_answer(tmp_path, monkeypatch):
    figures = dict(post.iip3(iip3_folder(tmp_path, monkeypatch)))
    assert figures["iip3_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert figures["pilot_gain_db"] == pytest.approx(20 * math.log10(50), abs=0.05)


def test_iip3_refuses_reversed_phases(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasurementError):
        post.iip3(iip3_folder(tmp_path, monkeypatch, phases="phases_reversed.dat"))


def test_iip3_refuses_mirrored_baseband(tmp_path, monkeypatch):
    folder = iip3_folder(tmp_path, monkeypatch)
    table = post.read_table(folder / "baseband.dat", post.BASEBAND_COLUMNS)
    swapped = ["time  bbip  bbin  bbqp  bbqn"] + [
        f"{t} {a} {b} {d} {c}" for t, a, b, c, d in zip(table["time"], table["bbip"], table["bbin"], table["bbqp"], table["bbqn"])
    ]
    (folder / "baseband.dat").write_text("\n".join(swapped) + "\n")
    with pytest.raises(measure.MeasurementError):
        post.iip3(folder)


def test_post_main_fails_on_missing_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    for bench in ("duty", "start", "iq", "tran", "iip3"):
        assert post.main([bench]) == 1
    assert "=" not in capsys.readouterr().out


def test_post_duty_from_files(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "phases_good.dat", tmp_path / "phases.dat")
    shutil.copy(CASES / "loop_good.dat", tmp_path / "loop.dat")
    shutil.copy(CASES / "nets_undershoot.dat", tmp_path / "nets.dat")
    shutil.copy(CASES / "pins_good.dat", tmp_path / "pins.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    assert post.main(["duty"]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = ["duty_pct"] * 4 + ["gap_ps", "loop_slack_ps", "loop_slack_half_ps", "peak_mv",
                                "phase_rail_mv", "wrong_pulse_mv", "enable_rail_mv",
                                "lo_pin_ff", "lo_edge_ps", "lo_drive_mw"]
    assert [line.split(" = ")[0] for line in lines] == names
    assert float(lines[2].split(" = ")[1]) == pytest.approx(24.0, abs=0.05)
    assert float(lines[6].split(" = ")[1]) == pytest.approx((LO_PERIOD / 2 - 70e-12) * 1e12, abs=0.5)
    assert float(lines[7].split(" = ")[1]) == pytest.approx(VDD * 1e3, abs=0.01)
    assert float(lines[8].split(" = ")[1]) == pytest.approx(0.0, abs=0.01)
    assert float(lines[9].split(" = ")[1]) == pytest.approx(250, abs=5)
    assert float(lines[10].split(" = ")[1]) == pytest.approx(120, abs=5)
    assert float(lines[11].split(" = ")[1]) == pytest.approx(200, rel=0.04)
    assert float(lines[13].split(" = ")[1]) == pytest.approx(350e-15 * VDD ** 2 * FLO * 1e3, rel=0.04)


def start_folder(tmp_path, monkeypatch, case):
    shutil.copy(CASES / case, tmp_path / "phases.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    return tmp_path


def test_post_start_known_answer(tmp_path, monkeypatch):
    figures = post.start(start_folder(tmp_path, monkeypatch, "phases_good.dat"))
    assert [name for name, _ in figures] == ["duty_pct"] * 4 + ["gap_ps"]
    assert [value for _, value in figures[:4]] == pytest.approx([22.0, 23.0, 24.0, 21.5], abs=0.05)
    slots = [(0.22, 0.25 + 1 / 360), (0.25 + 1 / 360 + 0.23, 0.50), (0.74, 0.75), (0.965, 1.0)]
    assert figures[4][1] == pytest.approx(min(rise - fall for fall, rise in slots) * PERIOD * 1e12, abs=0.1)


# p0 pulsing with p180, as in the state with every enable low
@pytest.mark.parametrize("case", ["phases_symmetric.dat", "phases_reversed.dat", "phases_garbled.dat"])
def test_post_start_refuses_a_record_without_division_in_order(tmp_path, monkeypatch, case):
    start_folder(tmp_path, monkeypatch, case)
    assert post.main(["start"]) == 1


@pytest.mark.parametrize("missing", ["nets.dat", "pins.dat"])
def test_post_duty_refuses_a_missing_net_or_pin_record(tmp_path, monkeypatch, missing):
    shutil.copy(CASES / "phases_good.dat", tmp_path / "phases.dat")
    shutil.copy(CASES / "loop_good.dat", tmp_path / "loop.dat")
    for name, case in (("nets.dat", "nets_good.dat"), ("pins.dat", "pins_good.dat")):
        if name != missing:
            shutil.copy(CASES / case, tmp_path / name)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    assert post.main(["duty"]) == 1


def test_post_duty_refuses_a_missing_loop_record(tmp_path, monkeypatch):
    shutil.copy(CASES / "phases_good.dat", tmp_path / "phases.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_FLO", str(FLO))
    assert post.main(["duty"]) == 1


def half_period_record(lead_deg=90.0, drift=True):
    t = np.linspace(0.25e-6, 0.75e-6, 1001)
    omega = 2 * math.pi * 1e6
    i_wave = 0.030 * np.cos(omega * t + 0.4) + (0.01 + 4e3 * t if drift else 0)
    q_wave = 0.030 * np.cos(omega * t + 0.4 + math.radians(lead_deg)) + (-0.02 + 1e3 * t if drift else 0)
    return t, i_wave, q_wave


def test_phasor_fit_half_period_known_answer():
    t, i_wave, q_wave = half_period_record()
    assert measure.phasor_fit(t, i_wave, q_wave, 1e6) == pytest.approx(0.030, rel=1e-4)


def test_phasor_fit_accepts_small_phase_error():
    t, i_wave, q_wave = half_period_record(lead_deg=80.0, drift=False)
    assert measure.phasor_fit(t, i_wave, q_wave, 1e6) == pytest.approx(0.030 * math.cos(math.radians(5)), rel=0.02)


def test_phasor_fit_refuses_reversed_sense():
    t, i_wave, q_wave = half_period_record(lead_deg=-90.0)
    with pytest.raises(measure.MeasurementError):
        measure.phasor_fit(t, i_wave, q_wave, 1e6)


def test_phasor_fit_refuses_short_or_garbled_window():
    t, i_wave, q_wave = half_period_record()
    with pytest.raises(measure.MeasurementError):
        measure.phasor_fit(t[:200], i_wave[:200], q_wave[:200], 1e6)
    i_wave[10] = float("nan")
    with pytest.raises(measure.MeasurementError):
        measure.phasor_fit(t, i_wave, q_wave, 1e6)


def test_post_tran_from_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    shutil.copy(CASES / "baseband_good.dat", tmp_path / "baseband.dat")
    shutil.copy(CASES / "phases_good.dat", tmp_path / "phases.dat")
    shutil.copy(CASES / "stimulus_good.txt", tmp_path / "stimulus.txt")
    figures = dict(post.tran(tmp_path))
    # I is 30 mV and Q 28 mV, so the common phasor is their mean
    assert figures["cg_db"] == pytest.approx(20 * math.log10(29), abs=0.02)
    shutil.copy(CASES / "baseband_mirrored.dat", tmp_path / "baseband.dat")
    with pytest.raises(measure.MeasurementError):
        post.tran(tmp_path)


def test_order_broken_in_the_last_partial_period_refused():
    time, waves = _load("phases_good.dat")
    # the record ends in a partial period p0 p90 p180; its p180 pulse moves to p270
    rise, fall = measure.pulses(time, waves[2], VDD / 2)[-1]
    window = (time > rise - 20e-12) & (time < fall + 20e-12)
    waves[3] = np.where(window, waves[2], waves[3])
    waves[2] = np.where(window, 0.0, waves[2])
    with pytest.raises(measure.MeasurementError):
        measure.duty_and_gap(time, waves, VDD, PERIOD)



LO_PERIOD = 1 / FLO
EDGE = 12e-12


def _loop(name):
    table = post.read_table(CASES / name, post.LOOP_COLUMNS)
    return [table[column] for column in post.LOOP_COLUMNS]


def test_loop_slack_known_answer():
    edges = _loop("loop_good.dat")
    # half an lo period less 30 ps to nor90 and 40 ps to e0
    slack = measure.loop_slack(*edges, VDD / 2, VDD, LO_PERIOD)
    assert slack == pytest.approx(LO_PERIOD / 2 - 70e-12, abs=0.5e-12)
    # at 0.9 vdd the e0 rise is 0.4 of an edge later
    late = measure.loop_slack(*edges, 0.9 * VDD, VDD, LO_PERIOD)
    assert late == pytest.approx(slack - 0.4 * EDGE, abs=0.5e-12)


@pytest.mark.parametrize("name", ["loop_worst_first.dat", "loop_worst_last.dat"])
def test_loop_slack_takes_the_worst_loop_in_either_order(name):
    slack = measure.loop_slack(*_loop(name), VDD / 2, VDD, LO_PERIOD)
    assert slack == pytest.approx(LO_PERIOD / 2 - 160e-12, abs=0.5e-12)
    assert slack < 0


def test_loop_slack_refuses_a_missing_edge():
    with pytest.raises(measure.MeasurementError, match="no nor90 rise"):
        measure.loop_slack(*_loop("loop_missing.dat"), VDD / 2, VDD, LO_PERIOD)


def test_loop_slack_refuses_garbled_input():
    edges = _loop("loop_good.dat")
    edges[1] = edges[1].copy()
    edges[1][100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.loop_slack(*edges, VDD / 2, VDD, LO_PERIOD)
    with pytest.raises(measure.MeasurementError):
        measure.loop_slack(*[edge[:3] for edge in _loop("loop_good.dat")], VDD / 2, VDD, LO_PERIOD)


def test_lowest_peak_known_answer():
    time, waves = _load("phases_good.dat")
    rise, fall = measure.phase_pulses(time, waves, VDD, PERIOD)[1, 2]
    low = [wave.copy() for wave in waves]
    inside = (time > rise - EDGE) & (time < fall + EDGE)
    low[2][inside] = np.minimum(low[2][inside], 1.3)
    assert measure.lowest_peak(time, waves, VDD, PERIOD) == pytest.approx(VDD, abs=1e-9)
    assert measure.lowest_peak(time, low, VDD, PERIOD) == pytest.approx(1.3, abs=1e-9)


def _nets(name):
    table = post.read_table(CASES / name, post.NET_COLUMNS)
    return table["time"], [table[column] for column in post.NOR_NAMES], [table[column] for column in post.ENABLE_NAMES]


def test_wrong_pulse_known_answer():
    # bumps of 0.10, 0.25, 0.15 and 0.20 V, one LO period after each nor pulse
    time, nors, _ = _nets("nets_good.dat")
    _, phases = _load("phases_good.dat")
    assert measure.wrong_pulse(time, nors, phases, VDD, LO_PERIOD) == pytest.approx(0.25, abs=0.005)


def test_wrong_pulse_takes_the_highest_in_either_order():
    time, nors, _ = _nets("nets_good.dat")
    _, phases = _load("phases_good.dat")
    # the highest bump second of four here, last in the other case
    assert measure.wrong_pulse(time, nors, phases, VDD, LO_PERIOD) == pytest.approx(0.25, abs=0.005)
    time, nors, _ = _nets("nets_wrong_last.dat")
    assert measure.wrong_pulse(time, nors, phases, VDD, LO_PERIOD) == pytest.approx(0.30, abs=0.01)


def test_wrong_pulse_reports_a_nor_pulsing_every_lo_period():
    # nor180 pulses in its disabled slot too, with its 0.15 V bump on top
    time, nors, _ = _nets("nets_every_lo.dat")
    _, phases = _load("phases_good.dat")
    assert measure.wrong_pulse(time, nors, phases, VDD, LO_PERIOD) == pytest.approx(VDD + 0.15, abs=0.01)


def test_wrong_pulse_refuses_broken_phases_or_garbled_input():
    time, nors, _ = _nets("nets_good.dat")
    _, phases = _load("phases_good.dat")
    _, reversed_phases = _load("phases_reversed.dat")
    with pytest.raises(measure.MeasurementError, match="order"):
        measure.wrong_pulse(time, nors, reversed_phases, VDD, LO_PERIOD)
    broken = nors[1].copy()
    broken[50] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.wrong_pulse(time, [nors[0], broken, nors[2], nors[3]], phases, VDD, LO_PERIOD)
    with pytest.raises(measure.MeasurementError, match="four"):
        measure.wrong_pulse(time, nors[:3], phases, VDD, LO_PERIOD)


def test_rail_error_known_answer():
    time, _, enables = _nets("nets_good.dat")
    assert measure.rail_error(time, enables, VDD) == pytest.approx(0.0, abs=1e-9)
    # e90 dips 0.12 V under ground once
    time, _, enables = _nets("nets_undershoot.dat")
    assert measure.rail_error(time, enables, VDD) == pytest.approx(0.12, abs=0.005)
    assert measure.rail_error(time, enables[::-1], VDD) == pytest.approx(0.12, abs=0.005)


def test_rail_error_counts_a_short_swing_and_an_overshoot():
    time, _, enables = _nets("nets_good.dat")
    short = [wave.copy() for wave in enables]
    short[2] = np.minimum(short[2], VDD - 0.3)
    over = [wave.copy() for wave in enables]
    over[0] = np.where(over[0] > VDD - 0.01, VDD + 0.07, over[0])
    assert measure.rail_error(time, short, VDD) == pytest.approx(0.3, abs=1e-9)
    assert measure.rail_error(time, over, VDD) == pytest.approx(0.07, abs=1e-9)


def test_rail_error_refuses_a_flat_waveform():
    time, _, enables = _nets("nets_good.dat")
    with pytest.raises(measure.MeasurementError, match="fewer than two"):
        measure.rail_error(time, [enables[0], np.full_like(time, VDD)], VDD)


def _pins(name):
    table = post.read_table(CASES / name, post.PIN_COLUMNS)
    return table["time"], [[table[column] for column in post.PIN_COLUMNS[start:start + 3]] for start in (1, 4)]


@pytest.mark.parametrize("name", ["pins_good.dat", "pins_swapped.dat"])
def test_lo_pins_known_answer_in_either_order(name):
    # 200 and 150 fF behind 50 ohm sources: the larger capacitance, the slower
    # edge of 2.2 RC at 200 fF and the buffer power of both, c v^2 f
    time, pins = _pins(name)
    capacitance, edge, power = measure.lo_pins(time, pins, VDD, FLO)
    assert capacitance == pytest.approx(200e-15, rel=0.04)
    assert edge == pytest.approx(math.log(9) * 50 * 200e-15, rel=0.02)
    assert power == pytest.approx(350e-15 * VDD ** 2 * FLO, rel=0.04)


def test_lo_pins_refuses_a_current_of_the_wrong_sign_or_garbled_input():
    time, pins = _pins("pins_good.dat")
    flipped = [[pins[0][0], pins[0][1], -pins[0][2]], pins[1]]
    with pytest.raises(measure.MeasurementError, match="no charge"):
        measure.lo_pins(time, flipped, VDD, FLO)
    broken = [[pins[0][0], pins[0][1].copy(), pins[0][2]], pins[1]]
    broken[0][1][20] = np.inf
    with pytest.raises(measure.MeasurementError):
        measure.lo_pins(time, broken, VDD, FLO)
    with pytest.raises(measure.MeasurementError, match="fewer than two whole rising source edges"):
        measure.lo_pins(time[:200], [[wave[:200] for wave in pin] for pin in pins], VDD, FLO)
    with pytest.raises(measure.MeasurementError):
        measure.lo_pins(time, [], VDD, FLO)
