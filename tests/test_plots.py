import math
from pathlib import Path

import numpy as np
import pytest

from dunlin import datasheet, measure

CASES = Path(__file__).parent / "cases" / "plots"
DUTY = CASES / "duty" / "tt_flo_5000000000.0"


def test_gain_curve_known_answer():
    frequency, gain = datasheet.read_curve(CASES / "gain_curve_good.txt")
    assert frequency == pytest.approx([1e3, 1e5, 1e6, 2e7])
    assert gain == pytest.approx([39.0, 38.9, 38.5, 31.0])


def test_single_transistor_point():
    frequency, gain = datasheet.read_curve(CASES / "transistor_points_good.txt", least=1)
    assert (frequency.tolist(), gain.tolist()) == ([1e6], [38.7])


@pytest.mark.parametrize(
    "name, says",
    [
        ("gain_curve_absent.txt", "missing"),
        ("gain_curve_swapped.txt", "first line"),
        ("gain_curve_three_fields.txt", "line 3 has 3 fields"),
        ("gain_curve_text.txt", "line 3 is not numeric"),
        ("gain_curve_falling.txt", "not positive and rising"),
        ("gain_curve_header_only.txt", "0 rows"),
    ],
)
def test_gain_curve_refused(name, says):
    with pytest.raises(measure.MeasurementError, match=says):
        datasheet.read_curve(CASES / name)


def test_s11_known_answer():
    frequency, s11_db = datasheet.read_s11(CASES / "s11" / "tt", "tt")
    assert frequency == pytest.approx([2.4e9, 2.420875e9, 2.44175e9, 2.462625e9, 2.4835e9])
    assert s11_db == pytest.approx([-14.0, -14.5, -15.0, -15.6, -16.2])
    assert datasheet.conditions(CASES / "s11" / "tt") == (1.8, 27)


@pytest.mark.parametrize(
    "folder, corner, says",
    [
        ("tt", "ss_cold", "not a run at ss_cold"),
        ("ss_hot", "ss_hot", "deck printed -7"),
        ("ff_cold", "ff_cold", "not the band"),
        ("absent/tt", "tt", "s11.dat is missing"),
    ],
)
def test_s11_refused(folder, corner, says):
    with pytest.raises(measure.MeasurementError, match=says):
        datasheet.read_s11(CASES / "s11" / folder, corner)


def test_phases_known_answer():
    time, waves, vdd, period = datasheet.read_phases(DUTY)
    steps = np.arange(11)
    assert time == pytest.approx(steps * 100e-12)
    assert list(waves) == ["p0", "p90", "p180", "p270"]
    for offset, wave in zip((0.0, 0.2, 0.4, 0.6), waves.values()):
        assert wave == pytest.approx(offset + 0.01 * steps)
    assert (vdd, period) == (1.8, pytest.approx(400e-12))


def test_last_two_output_periods():
    time, waves, _, period = datasheet.read_phases(DUTY)
    kept, kept_waves = datasheet.last_periods(time, waves, period)
    assert kept == pytest.approx(np.arange(2, 11) * 100e-12)
    assert kept_waves["p90"] == pytest.approx(0.2 + 0.01 * np.arange(2, 11))
    with pytest.raises(measure.MeasurementError, match="fewer than 3"):
        datasheet.last_periods(time, waves, period, count=3)


@pytest.mark.parametrize(
    "folder, corner, says",
    [
        (DUTY, "ss_hot", "not a run at ss_hot"),
        (CASES / "s11" / "tt", "tt", "stimulus.txt is missing"),
        (CASES / "duty" / "tt_absent", "tt", "run.sp is missing"),
    ],
)
def test_phases_refused(folder, corner, says):
    with pytest.raises(measure.MeasurementError, match=says):
        datasheet.read_phases(folder, corner)


def test_envelope_known_answer():
    curves = datasheet.read_envelope(CASES / "envelope_good.csv")
    assert list(curves) == [("tt", 27), ("tt", 85), ("ss_cold", -20), ("ss_hot", 85), ("ff_cold", -20)]
    hot = curves[("tt", 85)]
    assert hot["vdd_v"] == pytest.approx([1.62, 1.80])
    assert hot["highest_lo_ghz"] == pytest.approx([4.75, 5.00])
    assert (hot[4.97e9][0][1], hot[4.97e9][1][1]) == (21.41, 23.18)
    tt = curves[("tt", 27)]
    assert tt["vdd_v"] == pytest.approx([1.62, 1.80])
    assert tt["highest_lo_ghz"] == pytest.approx([4.25, 5.00])
    low, high = tt[4.80e9]
    assert math.isnan(low[0]) and math.isnan(high[0])
    assert (low[1], high[1]) == (22.87, 22.97)
    assert tt[4.97e9][0][1] == 22.65 and tt[4.97e9][1][1] == 22.93
    ss_cold = curves[("ss_cold", -20)]
    assert math.isnan(ss_cold["highest_lo_ghz"][0]) and ss_cold["highest_lo_ghz"][1] == 4.80
    assert ss_cold[4.80e9][0][1] == 22.79 and math.isnan(ss_cold[4.97e9][0][1])


@pytest.mark.parametrize(
    "name, says",
    [
        ("envelope_absent.csv", "missing"),
        ("envelope_garbled.csv", "'21.9x' is not a number"),
        ("envelope_short_row.csv", "wrong number of fields"),
        ("envelope_no_ff_cold.csv", "no row at ff_cold"),
        ("envelope_renamed_column.csv", "no column duty_max_pct_4g97"),
        ("envelope_reversed_duty.csv", "duty range"),
        ("envelope_repeated_supply.csv", "repeats a supply at tt, 27 C"),
        ("envelope_no_temperature.csv", "no column temp_c"),
    ],
)
def test_envelope_refused(name, says):
    with pytest.raises(measure.MeasurementError, match=says):
        datasheet.read_envelope(CASES / name)
