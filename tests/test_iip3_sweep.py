import math
import shutil
import subprocess
from pathlib import Path

import pytest

from dunlin import iip3_sweep, measure

CASES = Path(__file__).parent / "cases"
RUN = CASES / "iip3_sweep" / "tt_tone_0.02"
REFUSED = CASES / "iip3_sweep" / "tt_tone_0.02_refused"
VDD = 1.8
NETLISTS = "Not a sign-off. lo_core from its extracted layout; runs in build/iip3_sweep\n"


def level_from(level_dbm, iip3_dbm, gain=50.0, floor_dbm=-160.0, compression_db=0.0, slope=3.0):
    """A measured level whose product meets the tones' line at iip3_dbm, slope 3 by
    default; the two tones, of gains 1 and 0.25 small-signal, move by compression_db."""
    product_dbm = slope * level_dbm - (slope - 1) * iip3_dbm
    moved = 10 ** (compression_db / 20)
    return iip3_sweep.Level(
        level_dbm, "measured",
        pilot_gain=gain,
        tone_gains=(1.0 * moved, 0.25 * moved),
        product_v=iip3_sweep.tone_volts(product_dbm) * gain,
        image_v=iip3_sweep.tone_volts(floor_dbm) * gain,
    )


def test_tone_volts_against_the_deck():
    # the deck's tone of 20 mV available is -24 dBm, and 10 mV is -30 dBm
    assert iip3_sweep.tone_volts(-30) == pytest.approx(0.010, rel=1e-9)
    assert measure.available_dbm(0.02) == pytest.approx(-23.98, abs=0.005)


def test_one_level_intercept():
    assert measure.intercept_dbm(-30, -70) == pytest.approx(-10)
    assert measure.intercept_dbm(-24, -52) == pytest.approx(-10)


def test_fit_known_answer_free_and_fixed_slopes():
    levels = [-40.0, -36.0, -32.0, -28.0]
    fundamental = [1.02 * x + 0.5 for x in levels]
    product = [2.9 * x + 22.0 for x in levels]
    free_f = iip3_sweep.fit_line(levels, fundamental)
    free_p = iip3_sweep.fit_line(levels, product)
    assert (free_f.slope, free_f.offset) == pytest.approx((1.02, 0.5), abs=1e-9)
    assert (free_p.slope, free_p.offset) == pytest.approx((2.9, 22.0), abs=1e-9)
    assert iip3_sweep.meet(free_f, free_p) == pytest.approx(21.5 / -1.88, abs=1e-6)
    # slopes 1 and 3: offsets are the mean of 0.02 x + 0.5 and of -0.1 x + 22 at x = -34
    fixed_f = iip3_sweep.fit_line(levels, fundamental, 1.0)
    fixed_p = iip3_sweep.fit_line(levels, product, 3.0)
    assert fixed_f.offset == pytest.approx(-0.18, abs=1e-9)
    assert fixed_p.offset == pytest.approx(25.4, abs=1e-9)
    assert iip3_sweep.meet(fixed_f, fixed_p) == pytest.approx(-12.79, abs=1e-6)


@pytest.mark.parametrize("iip3_dbm", [-10.0, -13.0, 4.0])
def test_sweep_known_intercept(iip3_dbm):
    levels = iip3_sweep.classify([level_from(x, iip3_dbm) for x in (-40, -36, -32, -28)])
    fitted = iip3_sweep.fit(levels)
    assert fitted["fundamental"].slope == pytest.approx(1.0, abs=1e-6)
    assert fitted["product"].slope == pytest.approx(3.0, abs=1e-6)
    assert fitted["iip3_fitted_dbm"] == pytest.approx(iip3_dbm, abs=0.01)
    assert fitted["iip3_fixed_dbm"] == pytest.approx(iip3_dbm, abs=0.01)
    assert [level.fundamental_dbm for level in levels] == pytest.approx([-40, -36, -32, -28], abs=1e-9)


def test_fitted_and_fixed_intercepts_differ_when_the_slope_is_not_three():
    levels = iip3_sweep.classify([level_from(x, -10.0, slope=2.5) for x in (-40, -35, -30, -25)])
    fitted = iip3_sweep.fit(levels)
    assert fitted["product"].slope == pytest.approx(2.5, abs=1e-6)
    assert fitted["iip3_fitted_dbm"] == pytest.approx(-10.0, abs=0.01)
    # slope 3 through the same points at their mean level of -32.5 dBm
    assert fitted["iip3_fixed_dbm"] == pytest.approx(-32.5 + (-10 + 32.5) * 1.5 / 2, abs=0.01)


def region_levels():
    """Levels from -44 to -16 dBm: the lowest under the clearance to its image and the
    two highest with their tones 0.8 and 2 dB down."""
    levels = []
    for x in (-44, -40, -36, -32, -28, -24, -20, -16):
        compression = {-20: -0.8, -16: -2.0}.get(x, 0.0)
        levels.append(level_from(x, -10.0, floor_dbm=-125.0, compression_db=compression))
    return levels


@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_linear_region_in_any_order(order):
    levels = region_levels()
    if order == "descending":
        levels = levels[::-1]
    elif order == "shuffled":
        levels = [levels[index] for index in (3, 7, 0, 5, 1, 6, 2, 4)]
    levels = iip3_sweep.classify(levels)
    status = {level.level_dbm: level.status for level in levels}
    # products at -44 and -40 dBm: -112 and -100 dBm, 13 and 25 dB over the floor
    assert status == {-44: "floor", -40: "fitted", -36: "fitted", -32: "fitted", -28: "fitted",
                      -24: "fitted", -20: "compressed", -16: "compressed"}
    fitted = iip3_sweep.fit(levels)
    assert fitted["levels"] == [-40, -36, -32, -28, -24]
    assert fitted["iip3_fitted_dbm"] == pytest.approx(-10.0, abs=0.01)
    by_level = {level.level_dbm: level for level in levels}
    assert by_level[-44].fundamental_dbm == pytest.approx(-44.0, abs=1e-9)
    assert by_level[-16].fundamental_dbm == pytest.approx(-18.0, abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_reference_is_the_lowest_level_whatever_its_gains(reverse):
    # the lowest level has the smaller gains here, so a pick of the largest would differ
    levels = [level_from(-40, -10.0, gain=40.0, compression_db=-0.3), level_from(-30, -10.0), level_from(-20, -10.0)]
    levels = iip3_sweep.classify(levels[::-1] if reverse else levels)
    assert [level.fundamental_dbm for level in levels] == pytest.approx([-40.0, -29.7, -19.7], abs=1e-9)
    # products referred by the pilot gain of 40 at -40 dBm read 20 log(50 / 40) high above it
    assert levels[1].product_dbm == pytest.approx(-70.0 + 20 * math.log10(50 / 40), abs=1e-9)
    assert [level.status for level in levels] == ["fitted", "fitted", "fitted"]


def test_refused_level_is_the_reference_and_is_not_fitted():
    levels = [level_from(x, -10.0) for x in (-40, -36, -32, -28)]
    levels[0].tone_gains = (1.1, 0.275)
    levels[0].product_v = float("nan")
    levels[0].refusal = "Q leads I by 175.6 deg, not 90 deg: wrong quadrature sense"
    levels = iip3_sweep.classify(levels)
    assert levels[0].status == "refused"
    assert "175.6 deg" in levels[0].reason
    # the others' tones are 20 log 1.1 = 0.83 dB down on the refused level's
    assert levels[1].fundamental_dbm == pytest.approx(-36 - 20 * math.log10(1.1), abs=1e-9)
    assert [level.status for level in levels[1:]] == ["compressed"] * 3


def test_failed_level_is_kept_and_the_fit_goes_on(tmp_path):
    levels = [level_from(x, -10.0) for x in (-40, -36, -32, -28)]
    levels.append(iip3_sweep.Level(-24.0, reason="signoff sim exited 2: time-out"))
    assert iip3_sweep.conclude(levels, tmp_path, 1.0) == 0
    text = (tmp_path / "results.txt").read_text()
    assert "failed (signoff sim exited 2: time-out)" in text
    assert "1 of 5 levels failed" in text
    assert "iip3 from the fitted slopes -10.00 dBm" in text


def test_too_few_levels_fail(tmp_path):
    levels = [level_from(-40, -10.0), level_from(-36, -10.0), iip3_sweep.Level(-32.0, reason="no post.log")]
    assert iip3_sweep.conclude(levels, tmp_path, 1.0) == 1
    text = (tmp_path / "results.txt").read_text()
    assert "no fit in the linear region: 2 levels to fit, at least 3 are needed" in text
    assert "-32" in text and "failed (no post.log)" in text
    with pytest.raises(measure.MeasurementError):
        iip3_sweep.fit_line([-40, -36], [-40, -36])


def test_every_level_failed(tmp_path):
    levels = [iip3_sweep.Level(x, reason="no post.log") for x in (-40, -36, -32)]
    assert iip3_sweep.conclude(levels, tmp_path, 1.0) == 1


@pytest.mark.parametrize("values", [[-40, float("nan"), -32], [-40, float("inf"), -32]])
def test_fit_refuses_values_that_are_not_finite(values):
    with pytest.raises(measure.MeasurementError):
        iip3_sweep.fit_line([-40, -36, -32], values)


def test_fit_refuses_equal_levels_and_parallel_lines():
    with pytest.raises(measure.MeasurementError):
        iip3_sweep.fit_line([-30, -30, -30], [1, 2, 3])
    line = iip3_sweep.Line(1.0, 0.0)
    with pytest.raises(measure.MeasurementError):
        iip3_sweep.meet(line, iip3_sweep.Line(1.0, 5.0))


def test_measure_run_known_answer():
    values = iip3_sweep.measure_run(RUN, measure.available_dbm(0.02), VDD)
    assert values["pilot_gain"] == pytest.approx(50.0, rel=1e-3)
    assert values["tone_gains"] == pytest.approx((1.0, 0.25), rel=1e-3)
    assert values["product_v"] == pytest.approx(50 * 0.8e-3, rel=1e-3)
    assert values["image_v"] == pytest.approx(1e-3, rel=0.01)
    assert values["one_level_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert "refusal" not in values


def test_measure_run_keeps_a_refused_product_as_its_reason():
    values = iip3_sweep.measure_run(REFUSED, measure.available_dbm(0.02), VDD)
    assert "wrong quadrature sense" in values["refusal"]
    assert values["image_v"] == pytest.approx(50 * 0.8e-3, rel=0.01)
    assert values["pilot_gain"] == pytest.approx(50.0, rel=1e-3)
    assert "product_v" not in values


def test_measure_run_refuses_another_level():
    with pytest.raises(measure.MeasurementError, match="not -30 dBm"):
        iip3_sweep.measure_run(RUN, -30.0, VDD)


def copied_run(tmp_path):
    run = tmp_path / "spec" / "iip3" / "tt_tone_0.02"
    shutil.copytree(RUN, run)
    return run


@pytest.mark.parametrize(
    "change, says",
    [
        (lambda run: (run / "baseband.dat").unlink(), "baseband.dat is missing"),
        (lambda run: (run / "post.log").unlink(), "no post.log"),
        (lambda run: shutil.copy(CASES / "stimulus_garbled.txt", run / "stimulus.txt"), "not a number"),
        (lambda run: shutil.copy(CASES / "phases_garbled.dat", run / "phases.dat"), "not numeric"),
        (lambda run: shutil.copy(CASES / "iip3_sweep" / "post_garbled.log", run / "post.log"), "iip3_dbm = -10 dBm"),
        (lambda run: shutil.copy(CASES / "iip3_sweep" / "post_letters.log", run / "post.log"), "not a number"),
        (lambda run: shutil.copy(REFUSED / "post.log", run / "post.log"), "iip3: measurement refused"),
        (lambda run: shutil.copy(REFUSED / "baseband.dat", run / "baseband.dat"), "post.log does not"),
        (lambda run: shutil.copy(CASES / "baseband_mirrored.dat", run / "baseband.dat"), "quadrature sense"),
    ],
)
def test_faulty_run_is_failed_with_its_reason(tmp_path, change, says):
    change(copied_run(tmp_path))
    result = subprocess.CompletedProcess([], 0, NETLISTS, "")
    level = iip3_sweep.judge(iip3_sweep.Level(measure.available_dbm(0.02)), tmp_path, result, VDD)
    assert level.status == "failed"
    assert says in level.reason


def test_good_run_is_measured(tmp_path):
    copied_run(tmp_path)
    result = subprocess.CompletedProcess([], 1, NETLISTS, "")
    level = iip3_sweep.judge(iip3_sweep.Level(measure.available_dbm(0.02)), tmp_path, result, VDD)
    assert level.status == "measured"
    assert level.netlists == "lo_core from its extracted layout"
    assert level.one_level_dbm == pytest.approx(-10.0, abs=0.01)


@pytest.mark.parametrize(
    "returncode, stdout, folders, says",
    [
        (2, NETLISTS, 1, "exited 2"),
        (0, "no such line\n", 1, "no netlist line"),
        (0, NETLISTS, 0, "0 run folders"),
        (0, NETLISTS, 2, "2 run folders"),
    ],
)
def test_failed_signoff_run(tmp_path, returncode, stdout, folders, says):
    for index in range(folders):
        shutil.copytree(RUN, tmp_path / "spec" / "iip3" / f"tt_tone_{index}")
    result = subprocess.CompletedProcess([], returncode, stdout, "")
    level = iip3_sweep.judge(iip3_sweep.Level(-24.0), tmp_path, result, VDD)
    assert level.status == "failed"
    assert says in level.reason


@pytest.mark.parametrize("field, value", [("pilot_gain", 0.0), ("tone_gains", (1.0,)), ("image_v", float("nan"))])
def test_classify_fails_a_level_with_no_gain(field, value):
    levels = [level_from(x, -10.0) for x in (-40, -36, -32)]
    setattr(levels[0], field, value)
    levels = iip3_sweep.classify(levels)
    assert levels[0].status == "failed"
    # the reference moves to the lowest level with a gain
    assert levels[1].fundamental_dbm == pytest.approx(-36.0, abs=1e-9)
    with pytest.raises(measure.MeasurementError):
        iip3_sweep.fit(levels)


def test_folder_names_hold_whole_words():
    assert iip3_sweep.folder_name(-40) == "level_minus_40_dbm"
    assert iip3_sweep.folder_name(-22.5) == "level_minus_22.5_dbm"
    assert not math.isnan(iip3_sweep.tone_volts(-20))


def test_lines_outside_the_region_are_no_intercept(tmp_path):
    levels = [level_from(x, -10.0, compression_db=-1.0 if x > -40 else 0.0) for x in (-40, -36, -32, -28)]
    assert iip3_sweep.conclude(levels, tmp_path, 1.0) == 1
    text = (tmp_path / "results.txt").read_text()
    assert "no fit in the linear region: 1 levels to fit" in text
    assert "outside the linear region, not an intercept, all 4 levels: -40, -36, -32, -28 dBm" in text
