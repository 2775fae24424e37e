import importlib.util
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "cells" / "inv" / "sizing.py"
spec = importlib.util.spec_from_file_location("inv_sizing", SCRIPT)
sizing = importlib.util.module_from_spec(spec)
sys.modules["inv_sizing"] = sizing
spec.loader.exec_module(sizing)

Point = sizing.Point
Choice = sizing.Choice
SizingError = sizing.SizingError

# TABLES
TABLE = [
    Point(700, 400e-12, 520e-12),  # ratio 1.300
    Point(850, 420e-12, 441e-12),  # ratio 1.050
    Point(900, 430e-12, 417e-12),  # ratio 0.970
    Point(950, 440e-12, 396e-12),  # ratio 0.900
]
SLOW_PMOS = [
    Point(1000, 400e-12, 520e-12),
    Point(1120, 410e-12, 451e-12),
    Point(1100, 405e-12, 460e-12),
]


def result_text(rows):
    return "\n".join(
        ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
        + [f"RESULT wp={wp} tphl={tphl} tplh={tplh}" for wp, tphl, tplh in rows]
        + ["ngspice-45 done"])


# SELECTION
@pytest.mark.parametrize("table", [TABLE, TABLE[::-1]])
def test_picks_point_nearest_balance(table):
    choice = sizing.pick_balanced(500, table)
    assert choice.point.wp_nm == 900
    assert choice.reached


@pytest.mark.parametrize("table", [TABLE, TABLE[::-1]])
def test_bracket_straddles_one(table):
    narrow, wide = sizing.bracket(table)
    assert (narrow.wp_nm, wide.wp_nm) == (850, 900)


@pytest.mark.parametrize("table", [SLOW_PMOS, SLOW_PMOS[::-1]])
def test_unreached_balance_is_flagged(table):
    choice = sizing.pick_balanced(700, table)
    assert choice.point.wp_nm == 1120
    assert not choice.reached
    assert sizing.bracket(table) is None


def test_tie_goes_to_narrower_pmos():
    table = [Point(600, 400e-12, 420e-12), Point(610, 400e-12, 380e-12)]
    for order in (table, table[::-1]):
        assert sizing.pick_balanced(400, order).point.wp_nm == 600


def test_largest_fitting_wn_is_chosen():
    point = TABLE[2]
    choices = [
        Choice(400, point, True),
        Choice(600, point, True),
        Choice(700, SLOW_PMOS[1], False),
        Choice(500, point, True),
    ]
    for order in (choices, choices[::-1]):
        assert sizing.choose_pair(order).wn_nm == 600

    with pytest.raises(SizingError):
        sizing.choose_pair([Choice(700, SLOW_PMOS[1], False)])


# LIMITS
def test_wp_past_limit_is_refused():
    assert sizing.check_width(1120, sizing.WP_LIMITS_NM, "Wp") == 1120
    with pytest.raises(SizingError):
        sizing.check_width(1130, sizing.WP_LIMITS_NM, "Wp")
    with pytest.raises(SizingError):
        sizing.check_width(1125, sizing.WP_LIMITS_NM, "Wp")
    with pytest.raises(SizingError):
        sizing.pick_balanced(700, SLOW_PMOS + [Point(1130, 415e-12, 440e-12)])


def test_sweep_grids_stay_inside_limit():
    coarse = sizing.coarse_grid()
    assert coarse[0] == 150 and coarse[-1] == 1120
    assert sizing.fine_grid(1050, 1120) == [1060, 1070, 1080, 1090, 1100, 1110]


def test_sweep_grids_pass_their_checks():
    assert sizing.check_grid(sizing.WN_POINTS_NM, sizing.WN_LIMITS_NM, "Wn") == sizing.WN_POINTS_NM
    sizing.check_grid(sizing.coarse_grid(), sizing.WP_LIMITS_NM, "Wp")
    sizing.check_grid((150, 700), sizing.WN_LIMITS_NM, "Wn")


@pytest.mark.parametrize("widths, message", [
    ((400, 500, 600, 710), "outside"),
    ((140, 500, 600, 700), "outside"),
    ((400, 500, 600, 705), "off the 10 nm grid"),
    ((400, 500, 500, 700), "repeated Wn"),
    ((), "no Wn"),
    ((400, "500", 600), "not a whole number"),
    ((400, 500.0, 600), "not a whole number"),
    ((400, None, 600), "not a whole number"),
])
def test_wn_grid_outside_the_limits_or_garbled_is_refused(widths, message):
    with pytest.raises(SizingError, match=message):
        sizing.check_grid(widths, sizing.WN_LIMITS_NM, "Wn")


@pytest.mark.parametrize("limits", [(140, 1120), (150, 1130)])
def test_wp_grid_past_a_limit_is_refused(limits):
    with pytest.raises(SizingError, match="outside"):
        sizing.check_grid(sizing.coarse_grid(limits), sizing.WP_LIMITS_NM, "Wp")


def test_run_with_a_wn_past_the_limit_fails_before_any_simulation(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sizing, "WN_POINTS_NM", (400, 500, 600, 710))
    out = tmp_path / "sizing"
    assert sizing.main(["--out", str(out)]) == 1
    assert "Wn 0.710u is outside 0.15u to 0.70u" in capsys.readouterr().err
    assert not out.exists()


# PARSING
def test_results_parse():
    text = result_text([("0.90u", "4.3E-10", "4.2E-10"), ("0.85u", "4.2E-10", "4.4E-10")])
    points = sizing.parse_results(text, [850, 900])
    assert [point.wp_nm for point in points] == [850, 900]
    assert points[1].tplh == pytest.approx(420e-12)


@pytest.mark.parametrize("line", [
    "RESULT wp=0.90u tphl= tplh=4.2E-10",
    "RESULT wp=0.90u tphl=4.3E-10 tplh=abc",
    "RESULT wp=0.90 tphl=4.3E-10 tplh=4.2E-10",
    "RESULT wp=0.90u tphl=-4.3E-10 tplh=4.2E-10",
    "RESULT 0.90u 4.3E-10 4.2E-10",
])
def test_garbled_result_line_fails(line):
    with pytest.raises(SizingError):
        sizing.parse_results(line, [900])


def test_missing_measure_fails():
    text = result_text([("0.85u", "4.2E-10", "4.4E-10")])
    with pytest.raises(SizingError, match="missing"):
        sizing.parse_results(text, [850, 900])


def test_failed_measure_message_fails():
    text = result_text([("0.90u", "4.3E-10", "4.2E-10")]) + (
        "\nError: measure  tplh  trig(TARG) : out of interval"
        "\n meas tran tplh trig v(a) val=0.30 fall=1 targ v(y) val=0.30 rise=1 failed!")
    with pytest.raises(SizingError):
        sizing.parse_results(text, [900])


# BENCH
def test_deck_widths_carry_prefix():
    deck = sizing.write_deck("/pdk/cornerMOSlv.lib", 520, [600, 610], "title")
    assert ".param wn=0.52u wp=0.60u" in deck
    assert "foreach width 0.60u 0.61u" in deck
    assert "l=0.13u" in deck
    assert "set num_threads=1" in deck
