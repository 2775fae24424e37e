import pytest

from cells.nand2 import sizing
from keenlift.ngspice import kit_models, run_folder

Point = sizing.Point
SizingError = sizing.SizingError
TYP = "typ_0p60V_25C"

# TABLES
TABLE = [
    Point(500, (600e-12, 640e-12, 630e-12, 700e-12)),  # worse 700
    Point(700, (650e-12, 560e-12, 690e-12, 590e-12)),  # worse 690
    Point(600, (620e-12, 600e-12, 660e-12, 650e-12)),  # worse 660
    Point(800, (700e-12, 530e-12, 740e-12, 550e-12)),  # worse 740
]


def result_text(rows):
    return "\n".join(
        ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
        + [f"RESULT wp={wp} afall={a_fall} arise={a_rise} bfall={b_fall} brise={b_rise}"
           for wp, a_fall, a_rise, b_fall, b_rise in rows]
        + ["ngspice-45 done"])


GOOD_ROW = ("0.60u", "6.2E-10", "6.0E-10", "6.6E-10", "6.5E-10")


# WORSE EDGE
@pytest.mark.parametrize("position", range(4))
def test_worse_is_taken_from_every_position(position):
    delays = [500e-12, 510e-12, 520e-12, 530e-12]
    delays[position] = 900e-12
    point = Point(600, tuple(delays))
    assert point.worse == 900e-12
    assert point.worse_edge == sizing.EDGES[position]


# SELECTION
@pytest.mark.parametrize("table", [TABLE, TABLE[::-1]])
def test_least_worse_delay_is_chosen(table):
    assert sizing.pick_fastest(table).wp_nm == 600


def test_tie_goes_to_narrower_pmos():
    table = [Point(620, (600e-12, 650e-12, 640e-12, 630e-12)),
             Point(610, (650e-12, 600e-12, 630e-12, 640e-12))]
    for order in (table, table[::-1]):
        assert sizing.pick_fastest(order).wp_nm == 610


def test_wp_past_limit_is_refused():
    delays = (600e-12,) * 4
    assert sizing.pick_fastest([Point(1160, delays)]).wp_nm == 1160
    with pytest.raises(SizingError):
        sizing.pick_fastest([Point(1170, delays)])
    with pytest.raises(SizingError):
        sizing.pick_fastest([Point(600, delays), Point(600, delays)])
    with pytest.raises(SizingError):
        sizing.pick_fastest([])


def test_fine_grid_lies_between_coarse_neighbours():
    coarse = sizing.coarse_grid(sizing.SWEEP_NM, sizing.COARSE_STEP_NM)
    assert coarse == [400, 500, 600, 700, 800, 900, 1000, 1100, 1160]
    fine = sizing.refine_grid(700, coarse)
    assert fine == [*range(610, 700, 10), *range(710, 800, 10)]
    assert sizing.refine_grid(1160, coarse) == [1110, 1120, 1130, 1140, 1150]
    assert sizing.refine_grid(400, coarse) == list(range(410, 500, 10))


# PARSING
def test_results_parse():
    text = result_text([GOOD_ROW, ("0.70u", "6.5E-10", "5.6E-10", "6.9E-10", "5.9E-10")])
    found = sizing.parse_results(text, ["0.60u", "0.70u"])
    assert found["0.70u"] == pytest.approx((650e-12, 560e-12, 690e-12, 590e-12))


def test_missing_result_fails():
    with pytest.raises(SizingError, match="missing"):
        sizing.parse_results(result_text([GOOD_ROW]), ["0.60u", "0.70u"])


def test_repeated_result_fails():
    with pytest.raises(SizingError, match="twice"):
        sizing.parse_results(result_text([GOOD_ROW, GOOD_ROW]), ["0.60u"])


def test_unexpected_result_fails():
    text = result_text([GOOD_ROW, ("0.70u", "6.5E-10", "5.6E-10", "6.9E-10", "5.9E-10")])
    with pytest.raises(SizingError, match="unexpected"):
        sizing.parse_results(text, ["0.60u"])


@pytest.mark.parametrize("line", [
    "RESULT wp=0.60u afall=6.2E-10 arise=6.0E-10 bfall=6.6E-10",
    "RESULT wp=0.60u afall= arise=6.0E-10 bfall=6.6E-10 brise=6.5E-10",
    "RESULT wp=0.60u afall=6.2E-10 arise=abc bfall=6.6E-10 brise=6.5E-10",
    "RESULT 0.60u 6.2E-10 6.0E-10 6.6E-10 6.5E-10",
])
def test_garbled_result_line_fails(line):
    with pytest.raises(SizingError, match="unparsed"):
        sizing.parse_results(line, ["0.60u"])


@pytest.mark.parametrize("value", ["0", "-1", "nan", "inf"])
@pytest.mark.parametrize("position", range(1, 5))
def test_delay_out_of_range_fails(value, position):
    row = list(GOOD_ROW)
    row[position] = value
    with pytest.raises(SizingError, match="out of range"):
        sizing.parse_results(result_text([row]), ["0.60u"])


@pytest.mark.parametrize("line", [
    "Error: measure  bfall  trig(TARG) : out of interval",
    " meas tran bfall trig v(b) val=0.300 rise=1 targ v(yb) val=0.300 fall=1 failed!",
])
def test_failure_word_in_log_fails(line):
    with pytest.raises(SizingError, match="ngspice reported"):
        sizing.parse_results(result_text([GOOD_ROW]) + "\n" + line, ["0.60u"])


# NETLIST
def dut_lines(deck):
    return {line.split()[0]: line.split()[1:-1] for line in deck.splitlines()
            if line.startswith(("XDUT", "XLOADA1"))}


def test_extracted_ports_connect_by_name(cases):
    ports, subcircuit = sizing.read_subcircuit(cases / "nand2_extracted.spice")
    assert ports == ["A", "B", "Y", "VDD", "VSS"]
    assert subcircuit.startswith(".subckt lift_nand2_1 A B Y VDD VSS\n")
    assert "+ w=0.5u" not in subcircuit and subcircuit.endswith(".ends lift_nand2_1")

    deck = sizing.write_deck("/pdk/cornerMOSlv.lib", TYP, subcircuit, ports, ["netlist"],
                             "title", sweep=False)
    assert dut_lines(deck) == {
        "XDUTA": ["a", "vdd", "ya", "vdd", "0"],
        "XDUTB": ["vdd", "b", "yb", "vdd", "0"],
        "XLOADA1": ["ya", "vdd", "loada1", "vdd", "0"],
    }
    assert "alterparam" not in deck and ".param wp" not in deck


def test_reordered_ports_connect_by_name(cases):
    ports, subcircuit = sizing.read_subcircuit(cases / "nand2_ports_reordered.spice")
    assert ports == ["VSS", "Y", "B", "A", "VDD"]
    deck = sizing.write_deck("/pdk/cornerMOSlv.lib", TYP, subcircuit, ports, ["netlist"],
                             "title", sweep=False)
    assert dut_lines(deck) == {
        "XDUTA": ["0", "ya", "vdd", "a", "vdd"],
        "XDUTB": ["0", "yb", "b", "vdd", "vdd"],
        "XLOADA1": ["0", "loada1", "vdd", "ya", "vdd"],
    }


@pytest.mark.parametrize("name, message", [
    ("nand2_without_cell.spice", "no .subckt lift_nand2_1"),
    ("nand2_extra_port.spice", "expected A B Y VDD VSS"),
    ("nand2_missing.spice", "No such file"),
])
def test_bad_netlist_fails(cases, name, message):
    with pytest.raises(SizingError, match=message):
        sizing.read_subcircuit(cases / name)


# BENCH
def test_sweep_deck():
    deck = sizing.write_deck("/pdk/cornerMOSlv.lib", TYP, sizing.schematic_subcircuit(),
                             sizing.PORTS, ["0.60u", "0.61u"], "title")
    assert ".param wp=0.60u" in deck
    assert "foreach width 0.60u 0.61u" in deck
    assert "set num_threads=1" in deck
    instances = [line for line in deck.splitlines()
                 if line.startswith("X") and line.endswith(" lift_nand2_1")]
    assert len(instances) == 2 * (1 + sizing.LOAD_COUNT)
    assert "XMNA Y A stack VSS sg13_lv_nmos w=0.78u l=0.13u" in deck
    assert "w=0.93u l=0.13u" in deck and "w=0.70u l=0.13u" in deck


def test_one_point_at_typ(tmp_path):
    library, spiceinit = kit_models(["mos_tt"])
    folder = run_folder(tmp_path, spiceinit)
    point, = sizing.simulate(folder, library, TYP, [600], "test")
    for delay in point.delays:
        assert 0.3e-9 < delay < 1.5e-9


# SWEEP AGAINST THE LIMITS

def test_sweep_lies_inside_the_pmos_limits():
    grid = sizing.coarse_grid(sizing.SWEEP_NM, sizing.COARSE_STEP_NM)
    assert sizing.check_grid(grid, sizing.WP_LIMITS_NM, "Wp") == grid
    assert (grid[0], grid[-1]) == sizing.SWEEP_NM


@pytest.mark.parametrize("sweep", [(140, 1160), (400, 1170)])
def test_sweep_just_past_a_limit_is_refused(sweep):
    with pytest.raises(sizing.SizingError, match="outside"):
        sizing.check_grid(sizing.coarse_grid(sweep, sizing.COARSE_STEP_NM), sizing.WP_LIMITS_NM, "Wp")


def test_run_with_a_sweep_past_the_limit_fails_before_any_simulation(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sizing, "SWEEP_NM", (400, 1170))
    out = tmp_path / "sizing"
    assert sizing.main(["--out", str(out)]) == 1
    assert "outside" in capsys.readouterr().err
    assert not out.exists()
