import math
import re
from pathlib import Path

import pytest

from cells.shift_mirror import circuit, sizing

Run = sizing.Run
SizingError = sizing.SizingError

CASES = Path(__file__).parent / "cases"
TYP, SLOW = "typ_0p60V_25C", "slow_0p54V_m40C"
VDDH = {TYP: 1.2, SLOW: 1.08}
LOW, HIGH = 0.0, 1.2
GOOD_X = (LOW, HIGH, LOW, HIGH)


def make_run(vddl_mv, x=GOOD_X, idd=(1e-10, 2e-10, 1e-10, 2e-10), rise=2e-9, fall=3e-9):
    zeros = (0.0,) * sizing.HALF_PERIODS
    return Run(vddl_mv, zeros, zeros, tuple(x), tuple(idd), rise, fall)


def result_line(vddl, rise="2e-09", fall="3e-09", skip=None, extra=""):
    fields = [f"vddl={vddl}", f"rise={rise}", f"fall={fall}"]
    for index, level in enumerate(GOOD_X):
        for key, value in (("a", 0.1), ("b", 0.9), ("x", level), ("h", -1e-10), ("l", -1e-12)):
            if f"{key}{index}" != skip:
                fields.append(f"{key}{index}={value}")
    return "RESULT " + " ".join(fields) + extra


# LEVELS
@pytest.mark.parametrize("x, converts", [
    (GOOD_X, True),
    ((0.119, 1.081, 0.119, 1.081), True),
    ((0.121, HIGH, LOW, HIGH), False),
    ((LOW, HIGH, LOW, 1.079), False),
    ((LOW, LOW, LOW, LOW), False),
    ((HIGH, LOW, HIGH, LOW), False),
])
def test_conversion_needs_every_half_period_near_its_rail(x, converts):
    assert make_run(300, x=x).converts(1.2) is converts


@pytest.mark.parametrize("x, converts", [
    ((0.107, 0.973, 0.107, 0.973), True),
    ((0.109, 1.08, LOW, 1.08), False),
    ((LOW, 1.08, LOW, 0.971), False),
])
def test_conversion_rails_follow_the_given_vddh(x, converts):
    assert make_run(300, x=x).converts(1.08) is converts


@pytest.mark.parametrize("corner, converts", [(TYP, False), (SLOW, True)])
def test_sweep_judges_levels_against_its_corner_vddh(corner, converts):
    result = sizing.Sweep(corner, VDDH[corner])
    result.runs[300] = make_run(300, x=(LOW, 1.0, LOW, 1.0))
    assert (result.lowest() == 300) is converts
    assert (" 0.30  yes " in sizing.format_sweep(result)) is converts


@pytest.mark.parametrize("idd", [(0, 0, 3e-9, 1e-9), (0, 0, 1e-9, 3e-9)])
def test_standby_is_the_worse_state(idd):
    assert make_run(300, idd=idd).standby == 3e-9


def test_delay_is_the_slower_edge_in_both_orders():
    assert make_run(300, rise=2e-9, fall=5e-9).delay == 5e-9
    assert make_run(300, rise=5e-9, fall=2e-9).delay == 5e-9
    assert make_run(300, rise=None, fall=2e-9).delay is None


# SWEEP
def sweep_of(levels_mv, failing=()):
    result = sizing.Sweep(SLOW, VDDH[SLOW])
    for vddl in levels_mv:
        x = (LOW, LOW, LOW, LOW) if vddl in failing else GOOD_X
        result.runs[vddl] = make_run(vddl, x=x)
    return result


def test_lowest_needs_every_level_above_to_convert():
    result = sweep_of([200, 250, 300, 350, 400], failing=[200, 300])
    assert result.lowest() == 350
    assert result.bracket() == (300, 350)


def test_bracket_starts_at_the_floor_when_nothing_below_failed():
    assert sweep_of([300, 540]).bracket() == (sizing.FLOOR_MV, 300)


def test_no_lowest_when_the_corner_level_fails():
    result = sweep_of([300, 540], failing=[540])
    assert result.lowest() is None
    assert result.bracket() is None


@pytest.mark.parametrize("threshold_mv", [50, 60, 280, 530, 540])
def test_search_finds_the_threshold_and_runs_just_below(monkeypatch, threshold_mv):
    def fake(folder, library, sizes, corner, vddh, levels_mv, name):
        assert vddh == VDDH[SLOW]
        return {vddl: make_run(vddl, x=GOOD_X if vddl >= threshold_mv else (LOW,) * 4)
                for vddl in levels_mv}

    monkeypatch.setattr(sizing, "simulate", fake)
    result = sizing.sweep(None, None, circuit.SIZES, SLOW, VDDH[SLOW], "fake")
    assert result.lowest() == threshold_mv
    below = threshold_mv - sizing.RESOLUTION_MV
    if below >= sizing.FLOOR_MV:
        assert not result.runs[below].converts(VDDH[SLOW])


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_search_halves_the_bracket(monkeypatch, corner):
    # The corner's VDDL, then one run per halving of the floor-to-corner span down to the
    # resolution. The run just below the result is one of those halvings.
    top = round(sizing.CORNERS[corner][2] * 1000)
    allowed = 1 + math.ceil(math.log2((top - sizing.FLOOR_MV) / sizing.RESOLUTION_MV))
    for threshold_mv in range(sizing.FLOOR_MV, top + 1, sizing.RESOLUTION_MV):
        calls = []

        def fake(folder, library, sizes, corner, vddh, levels_mv, name):
            calls.append(levels_mv)
            return {vddl: make_run(vddl, x=GOOD_X if vddl >= threshold_mv else (LOW,) * 4)
                    for vddl in levels_mv}

        monkeypatch.setattr(sizing, "simulate", fake)
        result = sizing.sweep(None, None, circuit.SIZES, corner, VDDH[corner], "fake")
        assert result.lowest() == threshold_mv
        assert len(calls) <= allowed, f"{len(calls)} runs for a threshold at {threshold_mv} mV"


def test_search_stops_when_the_corner_level_fails(monkeypatch):
    def fake(folder, library, sizes, corner, vddh, levels_mv, name):
        return {vddl: make_run(vddl, x=(LOW,) * 4) for vddl in levels_mv}

    monkeypatch.setattr(sizing, "simulate", fake)
    result = sizing.sweep(None, None, circuit.SIZES, SLOW, VDDH[SLOW], "fake")
    assert result.lowest() is None
    assert list(result.runs) == [540]


# PARSING
def test_parses_a_result_line():
    runs = sizing.parse_runs(result_line(0.3), [300])
    run = runs[300]
    assert run.converts(1.2)
    assert run.rise_delay == 2e-9 and run.fall_delay == 3e-9
    assert run.idd[0] == pytest.approx(1.01e-10)


def test_missed_delay_measure_is_no_delay():
    text = "\n".join([
        "Error: measure  rise  trig(TARG) : out of interval",
        result_line(0.3, rise=sizing.UNMEASURED, fall="6e-06"),
    ])
    run = sizing.parse_runs(text, [300])[300]
    assert run.rise_delay is None
    assert run.fall_delay is None  # past the half period, so another edge's crossing


@pytest.mark.parametrize("text, expected, message", [
    (result_line(0.3) + "\nError: no such vector x9", [300], "ngspice reported"),
    ("Error: measure  a0  find : out of interval\n" + result_line(0.3), [300], "ngspice reported"),
    (result_line(0.3, skip="x2"), [300], "missing x2"),
    (result_line(0.3, extra=" x5"), [300], "unparsed field"),
    (result_line(0.3).replace("x1=1.2", "x1=1.2.3"), [300], "unparsed number"),
    (result_line(0.3).replace("x1=1.2", "x1=nan"), [300], "non-finite"),
    (result_line(0.3, rise="-1e-9"), [300], "not positive"),
    (result_line(0.3) + "\n" + result_line(0.3), [300], "reported twice"),
    ("", [300], "no result"),
    (result_line(0.35), [300, 350], "no result for VDDL 300"),
])
def test_garbled_or_missing_output_fails(text, expected, message):
    with pytest.raises(SizingError, match=message):
        sizing.parse_runs(text, expected)


def test_unexpected_level_fails():
    with pytest.raises(SizingError, match="unexpected result"):
        sizing.parse_runs(result_line(0.3) + "\n" + result_line(0.35), [300])


# CHOICE
def per_corner(value):
    return value if isinstance(value, dict) else {TYP: value, SLOW: value}


def candidate(label, slow_mv=300, typ_mv=140, standby=1e-9, delay=5e-9, sizes=None):
    """standby and delay are one value for both corners or a dict by corner."""
    chosen = sizing.Candidate(label, sizes or dict(circuit.SIZES))
    standby, delay = per_corner(standby), per_corner(delay)
    for corner, lowest in ((TYP, typ_mv), (SLOW, slow_mv)):
        top = round(sizing.CORNERS[corner][2] * 1000)
        result = sizing.Sweep(corner, VDDH[corner])
        result.runs[top] = make_run(top, idd=(0, 0, standby[corner], standby[corner]),
                                    rise=delay[corner], fall=delay[corner])
        if lowest is not None and lowest != top:
            result.runs[lowest] = make_run(lowest)
        chosen.sweeps[corner] = result
    return chosen


@pytest.mark.parametrize("changes, problem", [
    ({"slow_mv": 410}, "slow_0p54V_m40C lowest VDDL 410"),
    ({"typ_mv": 260}, "typ_0p60V_25C lowest VDDL 260"),
    ({"standby": 5.01e-9}, "standby 5.01 nA"),
    ({"delay": None}, "no delay"),
])
def test_a_value_just_past_a_limit_is_a_problem(changes, problem):
    assert any(problem in found for found in candidate("c", **changes).problems())


def test_values_at_the_limits_pass():
    assert candidate("c", slow_mv=400, typ_mv=250, standby=5e-9).problems() == []


@pytest.mark.parametrize("worse", [TYP, SLOW])
def test_standby_and_delay_are_the_worse_corner(worse):
    better = SLOW if worse == TYP else TYP
    chosen = candidate("c", standby={worse: 3e-9, better: 1e-9}, delay={worse: 7e-9, better: 2e-9})
    assert chosen.standby() == 3e-9
    assert chosen.delay() == 7e-9


@pytest.mark.parametrize("missing", [TYP, SLOW])
def test_no_delay_at_either_corner_is_no_delay(missing):
    other = SLOW if missing == TYP else TYP
    chosen = candidate("c", delay={missing: None, other: 2e-9})
    assert chosen.delay() is None
    assert "no delay at a corner VDDL" in chosen.problems()


@pytest.mark.parametrize("worse", [TYP, SLOW])
def test_standby_past_the_limit_at_one_corner_is_a_problem(worse):
    better = SLOW if worse == TYP else TYP
    chosen = candidate("c", standby={worse: 5.01e-9, better: 1e-9})
    assert "standby 5.01 nA" in chosen.problems()


@pytest.mark.parametrize("slow_mv, typ_mv", [(310, 140), (300, 160)])
def test_stretch_needs_both_corners(slow_mv, typ_mv):
    assert not candidate("c", slow_mv=slow_mv, typ_mv=typ_mv).stretch_met()
    assert candidate("c", slow_mv=300, typ_mv=150).stretch_met()


def test_gate_area_past_the_limit_is_a_problem():
    sizes = dict(circuit.SIZES, mn3=(10000, 1000), mn4=(10000, 1000))
    assert any("gate area" in found for found in candidate("c", sizes=sizes).problems())


@pytest.mark.parametrize("mp7_width, area", [(1000, 12.0), (1001, 12.001)])
def test_gate_area_at_the_limit_passes_and_just_past_it_fails(mp7_width, area):
    # eleven devices of 1 um2 and two of 0.5 um2 make exactly the limit
    sizes = {name: (1000, 1000) for name in circuit.SIZES}
    sizes.update(mn5=(500, 1000), mp6=(500, 1000), mp7=(mp7_width, 1000))
    assert sizing.gate_area(sizes) == area
    problems = candidate("c", sizes=sizes).problems()
    assert problems == ([] if area == sizing.GATE_AREA_LIMIT else ["gate area 12.0 um2"])


@pytest.mark.parametrize("order", [1, -1])
def test_best_prefers_the_stretch_vddl_then_the_faster(order):
    low = candidate("low", slow_mv=260, delay=9e-9)
    fast = candidate("fast", slow_mv=300, delay=2e-9)
    faster = candidate("faster but past the stretch", slow_mv=310, delay=1e-9)
    assert sizing.best([low, fast, faster][::order]).label == "fast"


@pytest.mark.parametrize("order", [1, -1])
def test_best_breaks_delay_ties_by_standby_then_area(order):
    lean = candidate("lean", standby=1.0e-9, delay=4.2e-9)
    leaky = candidate("leaky", standby=1.3e-9, delay=3.8e-9)
    assert sizing.best([lean, leaky][::order]).label == "lean"
    small = candidate("small", sizes=dict(circuit.SIZES, mp6=(500, 300)))
    large = candidate("large", sizes=dict(circuit.SIZES, mp6=(2000, 300)))
    assert sizing.best([large, small][::order]).label == "small"


def test_best_fails_when_no_candidate_meets_the_limits():
    with pytest.raises(SizingError, match="no candidate"):
        sizing.best([candidate("c", standby=6e-9)])


def test_apply_keeps_the_unchanged_dimension():
    sizes = sizing.apply(circuit.SIZES, {"mp2": (3000, None)})
    assert sizes["mp2"] == (3000, circuit.SIZES["mp2"][1])
    assert circuit.SIZES["mp2"] != sizes["mp2"]


# VARIANTS
def test_every_variant_passes_its_checks():
    sizing.check_variants(sizing.VARIANTS)


def test_committed_sizes_are_matched_in_pairs():
    for first, second, dimensions in sizing.MATCHED_PAIRS:
        for dimension in dimensions:
            index = "WL".index(dimension)
            assert circuit.SIZES[first][index] == circuit.SIZES[second][index]


@pytest.mark.parametrize("changes, message", [
    ({"mn3": (2000, None), "mn4": (0, None)}, "mn4 W 0 nm is not above zero"),
    ({"mn3": (0, None), "mn4": (0, None)}, "mn3 W 0 nm is not above zero"),
    ({"mp6": (-1000, None)}, "mp6 W -1000 nm is not above zero"),
    ({"mn5": (None, 0)}, "mn5 L 0 nm is not above zero"),
    ({"mp6": (1000.0, None)}, "is not a whole number of nm"),
    ({"mp6": ("1u", None)}, "is not a whole number of nm"),
    ({"mp6": (1000,)}, "is not \\(W, L\\)"),
    ({"mp6": None}, "is not \\(W, L\\)"),
    ({"mn7": (1000, None)}, "no device mn7"),
    ({}, "changes no device"),
])
def test_variant_with_a_bad_size_is_refused(changes, message):
    with pytest.raises(SizingError, match=message):
        sizing.check_variant("second stage W 2u", changes)


def test_smallest_size_is_accepted():
    sizing.check_variant("small", {"mp6": (1, 1)})


PAIRED = [(first, second, dimension) for first, second, dimensions in sizing.MATCHED_PAIRS
          for dimension in dimensions]


def size_change(dimension, value):
    return (value, None) if dimension == "W" else (None, value)


@pytest.mark.parametrize("first, second, dimension", PAIRED)
def test_variant_that_changes_one_side_of_a_pair_is_refused(first, second, dimension):
    wide, narrow = size_change(dimension, 2000), size_change(dimension, 1000)
    for changes in ({first: wide}, {second: wide}, {first: wide, second: narrow},
                    {first: narrow, second: wide}):
        with pytest.raises(SizingError, match=f"changes {dimension} of {first} and {second} unalike"):
            sizing.check_variant("unpaired", changes)
    sizing.check_variant("paired", {first: wide, second: wide})


def test_mirror_ratio_changes_one_width():
    sizing.check_variant("mirror 1:3", {"mp2": (3000, None)})


def test_apply_takes_no_size_as_keep():
    sizes = sizing.apply(circuit.SIZES, {"mn3": (2000, None), "mn4": (2000, None)})
    assert sizes["mn3"] == sizes["mn4"] == (2000, circuit.SIZES["mn3"][1])


def test_run_with_a_bad_variant_fails_before_any_simulation(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sizing, "VARIANTS", (("second stage W 2u", {"mn3": (2000, None), "mn4": (0, None)}),))
    out = tmp_path / "sizing"
    assert sizing.main(["--out", str(out)]) == 1
    assert "mn4 W 0 nm is not above zero" in capsys.readouterr().err
    assert not out.exists()
    monkeypatch.setattr(sizing, "VARIANTS", ())
    assert sizing.main(["--out", str(out)]) == 1
    assert "no variants" in capsys.readouterr().err


# SUPPLIES
def test_locked_corners_give_their_own_vddh():
    assert sizing.supplies(sizing.LIMITS) == VDDH


def test_deck_runs_at_the_given_vddh():
    deck = sizing.write_deck("models.lib", "mos_ss", -40, 1.08, circuit.SIZES, [540], "title")
    assert ".param vddl=0.6 vddh=1.08\n" in deck
    assert "targ v(x) val=0.54 rise=1" in deck
    assert "targ v(x) val=0.54 fall=1" in deck


def test_levels_are_read_just_before_each_edge_of_a():
    # A toggles at 5, 10 and 15 us; X is read 10 ns before each edge and before the stop.
    assert sizing.read_points() == pytest.approx([4.99, 9.99, 14.99, 19.99])
    for index, point in enumerate(sizing.read_points()):
        edge = (index + 1) * sizing.HALF_PERIOD_US
        assert edge - point == pytest.approx(sizing.SETTLE_US)
        assert point - sizing.STANDBY_WINDOW_US > index * sizing.HALF_PERIOD_US


def test_deck_reads_at_the_read_points():
    deck = sizing.write_deck("models.lib", "mos_tt", 25, 1.2, circuit.SIZES, [600], "title")
    reads = {name: float(at) for name, at in re.findall(r"meas tran (\w+) find \S+ at=(\S+)u", deck)}
    windows = {name: (float(start), float(end))
               for name, start, end in re.findall(r"meas tran (\w+) avg \S+ from=(\S+)u to=(\S+)u", deck)}
    stop = float(re.search(r"^  tran 1n (\S+)u$", deck, re.MULTILINE).group(1))
    assert len(reads) == 3 * sizing.HALF_PERIODS
    assert len(windows) == 2 * sizing.HALF_PERIODS
    for index, point in enumerate(sizing.read_points()):
        for key in "abx":
            assert reads[f"{key}{index}"] == pytest.approx(point)
        for key in "hl":
            assert windows[f"{key}{index}"] == pytest.approx((point - sizing.STANDBY_WINDOW_US, point))
        assert point < stop
    assert stop == pytest.approx(sizing.HALF_PERIODS * sizing.HALF_PERIOD_US)

    # A's first edge and its period, which the read points assume
    delay, width, period = re.search(r"pulse\(0 \{vddl\} (\S+)u \S+ \S+ (\S+)u (\S+)u\)", deck).groups()
    assert (float(delay), float(width), float(period)) == pytest.approx(
        (sizing.HALF_PERIOD_US, sizing.HALF_PERIOD_US, 2 * sizing.HALF_PERIOD_US))


@pytest.mark.parametrize("case, message", [
    ("sizing_slow_without_vddh.toml", "corner slow_0p54V_m40C gives no voltage for supply VDDH"),
    ("sizing_vddh_not_a_number.toml", "vddh = 'high' is not a voltage"),
    ("corner_without_vddh.toml", "no \\[\\[corner\\]\\] slow_0p54V_m40C"),
    ("corner_without_temp.toml", "corner without name, process, vdd and temp"),
    ("absent.toml", "absent.toml"),
])
def test_missing_or_garbled_vddh_fails(case, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.supplies(CASES / case)


def test_run_without_vddh_fails_before_any_simulation(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sizing, "LIMITS", CASES / "sizing_slow_without_vddh.toml")
    out = tmp_path / "sizing"
    assert sizing.main(["--out", str(out)]) == 1
    assert "no vddh in its params" in capsys.readouterr().err
    assert not out.exists()


# DEVICE SURVEY
def survey_text(skip=None, garble=None):
    lines = []
    for length in sizing.SURVEY_LENGTHS_NM:
        for gate in sizing.SURVEY_GATES_V:
            if (length, gate) == skip:
                continue
            line = f"SURVEY l={length / 1000:g}u vg={gate:g} n=1e-09 p=2e-10"
            lines.append(garble(line) if garble and (length, gate) == (130, 0.3) else line)
    return "\n".join(lines)


def test_survey_reads_every_point():
    table = sizing.parse_survey(survey_text())
    assert table[(1000, 0.4)] == (1e-9, 2e-10)


@pytest.mark.parametrize("text, message", [
    (survey_text(skip=(500, 0.4)), "incomplete"),
    (survey_text(garble=lambda line: line.replace(" p=", " q=")), "unparsed survey line"),
    (survey_text(garble=lambda line: line.replace("n=1e-09", "n=1e-0x9")), "unparsed"),
    (survey_text() + "\nError: unknown subckt", "ngspice reported"),
])
def test_survey_with_a_gap_or_garble_fails(text, message):
    with pytest.raises(SizingError, match=message):
        sizing.parse_survey(text)
