from pathlib import Path

import pytest

from dunlin import envelope

RUNS = Path(__file__).parent / "cases" / "envelope"
FOLDER = "flo_4880000000.0"


def test_dividing_run():
    run = envelope.judge(RUNS / f"tt_{FOLDER}", "tt")
    assert run.divides
    assert (run.vdd, run.flo, run.temp) == (1.8, 4.88e9, 27)
    assert run.duty_pct == pytest.approx((22.0, 23.0, 24.0, 21.5))
    assert run.gap_ps == pytest.approx(4.09836)


def test_refused_run_is_no_division():
    run = envelope.judge(RUNS / f"ss_hot_{FOLDER}", "ss_hot")
    assert not run.divides
    assert run.reason.startswith("phase order is not")


@pytest.mark.parametrize(
    "name, corner, says",
    [
        (f"ss_cold_{FOLDER}", "ss_cold", "held phase"),
        (f"ff_cold_{FOLDER}", "ff_cold", "refused phases that divide"),
        (f"tt_{FOLDER}_short", "tt", "record ends"),
        (f"tt_{FOLDER}_error", "tt", "ngspice error"),
        (f"tt_{FOLDER}", "ss_hot", "not a run at ss_hot"),
    ],
)
def test_failed_run_raises(name, corner, says):
    with pytest.raises(envelope.RunFailed, match=says):
        envelope.judge(RUNS / name, corner)


def runs(pairs):
    return [envelope.Run("tt", 27, 1.8, flo, divides) for flo, divides in pairs]


@pytest.mark.parametrize("reverse", [False, True])
def test_highest_dividing_lo(reverse):
    pairs = [(3.5e9, True), (4.0e9, True), (4.25e9, False), (4.5e9, True), (4.75e9, False), (5.0e9, False)]
    top, refused = envelope.highest_dividing(runs(pairs[::-1] if reverse else pairs))
    assert top == 4.5e9
    assert refused == [4.25e9]


def test_nothing_divides():
    assert envelope.highest_dividing(runs([(3.5e9, False), (4.0e9, False)])) == (None, [])


def test_tables_say_where_they_come_from(tmp_path):
    found = [
        envelope.Run("tt", 27, 1.8, flo, divides, (22.0, 22.5, 22.0, 22.5) if divides else (), 5.0 if divides else float("nan"))
        for flo, divides in [(4.5e9, True), (4.8e9, True), (4.97e9, False)]
    ]
    rows = envelope.table(found)
    assert rows == [{
        "corner": "tt", "temp_c": "27", "vdd_v": "1.80", "highest_dividing_lo_ghz": "4.80", "refused_below_ghz": "",
        "duty_min_pct_4g80": "22.00", "duty_max_pct_4g80": "22.50", "gap_ps_4g80": "5.00",
        "duty_min_pct_4g97": "no division", "duty_max_pct_4g97": "no division", "gap_ps_4g97": "no division",
    }]
    envelope.write_csv(tmp_path / "envelope.csv", rows, "Schematic of divider")
    envelope.write_rst(tmp_path / "envelope.rst", rows, "Schematic of divider")
    for name in ("envelope.csv", "envelope.rst"):
        first = (tmp_path / name).read_text().splitlines()[0]
        assert "make envelope" in first and "dunlin/envelope.py" in first and "Schematic of divider" in first


def grid(temp, skip=0):
    points = [(vdd, flo) for vdd in envelope.SUPPLIES for flo in envelope.FREQUENCIES]
    return [envelope.Run("tt", temp, vdd, flo, True, (22.0,) * 4, 5.0) for vdd, flo in points[skip:]]


def test_whole_grid():
    assert envelope.grid_gaps(grid(27), 0, "tt") == []
    assert envelope.grid_gaps(grid(27, skip=1), 1, "tt") == []


@pytest.mark.parametrize(
    "runs, failed",
    [
        (grid(27, skip=1), 0),
        (grid(27, skip=2), 1),
        (grid(27) + grid(27)[:1], 0),
        (grid(27, skip=1) + grid(27)[1:2], 1),
        ([], 3),
    ],
)
def test_grid_gaps(runs, failed):
    assert envelope.grid_gaps(runs, failed, "tt") == ["runs at tt do not cover the grid of supply and LO once each"]


def test_table_rows_by_temperature():
    found = [
        envelope.Run("tt", temp, 1.8, flo, divides, duty if divides else (), 5.0 if divides else float("nan"))
        for temp, duty, top in [(85, (20.5, 21.0, 20.8, 21.2), 4.8e9), (27, (22.0, 22.5, 22.0, 22.5), 4.97e9)]
        for flo, divides in [(4.8e9, True), (4.97e9, top >= 4.97e9)]
    ]
    for order in (found, found[::-1]):
        rows = envelope.table(order)
        assert [(row["temp_c"], row["highest_dividing_lo_ghz"], row["duty_min_pct_4g80"]) for row in rows] == [
            ("27", "4.97", "22.00"), ("85", "4.80", "20.50")]
        assert rows[1]["duty_min_pct_4g97"] == "no division"


def test_off_temperature():
    runs = grid(27)[:2] + grid(85)[:1]
    assert envelope.off_temperature(runs, 27) == ["tt at 85 C, 1.62 V, 3.50 GHz is off the grid's 27 C"]
    assert len(envelope.off_temperature(runs, 85)) == 2
    assert envelope.off_temperature(grid(27), 27) == []
