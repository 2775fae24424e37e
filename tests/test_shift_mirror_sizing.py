import math
from pathlib import Path

import pytest

from cells.shift_mirror import circuit, sizing

SizingError = sizing.SizingError

CASES = Path(__file__).parent / "cases"
TYP, SLOW = "typ_0p60V_25C", "slow_0p54V_m40C"
VDDH = {TYP: 1.2, SLOW: 1.08}


# EXTRACTED NETLIST
# Written here in the extractor's form: inner nets in lower case, devices in another order,
# channel ends swapped on some, and wiring capacitors between them.

def extracted_line(index, device, width=None, swap=False):
    width_nm, length_nm = circuit.SIZES[device.name]
    nets = [device.drain, device.gate, device.source, device.body]
    nets = [net if net in circuit.PORTS else net.lower() for net in nets]
    if swap:
        nets[0], nets[2] = nets[2], nets[0]
    model = "sg13_lv_nmos" if device.kind == "n" else "sg13_lv_pmos"
    return (f"X{index} {' '.join(nets)} {model} ad=0.1p pd=1u as=0.1p ps=1u "
            f"w={(width or width_nm) / 1000:g}u l={length_nm / 1000:g}u pre_layout=0")


def extracted(lines=None):
    if lines is None:
        lines = [extracted_line(index, device, swap=index % 2 == 1)
                 for index, device in enumerate(reversed(circuit.DEVICES))]
    return "\n".join([f"* {circuit.NAME}, extracted", f".subckt {circuit.NAME} {' '.join(circuit.PORTS)}",
                      *lines, "Cw0 A VDD 2.1e-16", "Cw1 node_a p 3e-17", ".ends"]) + "\n"


def lengths(netlist):
    found = {}
    for line in netlist.splitlines():
        match = sizing.DEVICE_LINE.match(line)
        if match:
            _, drain, gate, source, _, model, parameters = match.groups()
            name = sizing.schematic_device(model[-4], drain, gate, source)
            found.setdefault(name, []).append(dict(sizing.SIZE_FIELD.findall(parameters))["l"])
    return found


def test_resize_sets_every_length_and_keeps_the_wiring():
    sizes = sizing.candidate_sizes(2000, 1000)
    netlist = sizing.resize(extracted(), sizes)
    found = lengths(netlist)
    assert set(found) == set(circuit.SIZES)
    for name, values in found.items():
        assert values == [f"{sizes[name][1] / 1000:g}u"]
    assert "Cw0 A VDD 2.1e-16" in netlist and "Cw1 node_a p 3e-17" in netlist
    assert netlist.count("w=") == len(circuit.DEVICES)


def test_resize_takes_a_device_drawn_in_fingers():
    lines = []
    for index, device in enumerate(circuit.DEVICES):
        if device.name == "mp2":
            half = circuit.SIZES["mp2"][0] // 2
            lines += [extracted_line(90, device, width=half), extracted_line(91, device, width=half)]
        else:
            lines.append(extracted_line(index, device))
    found = lengths(sizing.resize(extracted(lines), sizing.candidate_sizes(3000, 750)))
    assert found["mp2"] == ["3u", "3u"]
    assert found["mp4"] == ["0.75u"]


def drop(name):
    return [extracted_line(index, device) for index, device in enumerate(circuit.DEVICES) if device.name != name]


@pytest.mark.parametrize("lines, message", [
    (drop("mn5"), "no lift_shift_mirror_1 device drawn for mn5"),
    (drop("mp7") + ["X99 X zb VDDH VDDH sg13_lv_pmos w=0.4u l=0.13u"], "mp7 is drawn 400 nm wide, the candidate has 800 nm"),
    (drop("mp7") + [extracted_line(99, circuit.DEVICES[-1], width=1600)], "mp7 is drawn 1600 nm wide"),
    (drop("mp7") + ["X99 X node_a VDDH VDDH sg13_lv_pmos w=0.8u l=0.13u"], "no schematic device"),
    (drop("mp7") + ["X99 X zb VDDH VDDH sg13_lv_pmos w=0.8x l=0.13u"], "size '0.8x' has no SI prefix"),
    (drop("mp7") + ["X99 X zb VDDH VDDH sg13_lv_pmos l=0.13u"], "no w and l"),
    (drop("mp7") + ["X99 X zb VDDH sg13_lv_pmos w=0.8u l=0.13u"], "unparsed device line"),
])
def test_resize_refuses_a_missing_unknown_or_garbled_device(lines, message):
    with pytest.raises(SizingError, match=message):
        sizing.resize(extracted(lines), circuit.SIZES)


def test_candidates_change_only_paired_lengths():
    sizes = sizing.candidate_sizes(1500, 750)
    for name, (width, length) in sizes.items():
        assert width == circuit.SIZES[name][0]
        if name not in ("mp1", "mp2", "mp4", "mp5"):
            assert length == circuit.SIZES[name][1]
    assert sizes["mp1"][1] == sizes["mp2"][1] == 1500
    assert sizes["mp4"][1] == sizes["mp5"][1] == 750
    assert sizes["mp2"][0] == 2 * sizes["mp1"][0]


# BENCH DECKS

def test_bench_deck_puts_the_corner_after_the_title(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* title line\nxdut a x vddl vddh 0 cell\n.end\n")
    deck = sizing.bench_deck(bench, "models.lib", "mos_ss", -40, 0.54, 1.08, ".subckt cell\n.ends\n")
    lines = deck.splitlines()
    assert lines[:7] == ["* title line", ".lib models.lib mos_ss", ".temp -40", ".param vdd=0.54",
                         ".param vddh=1.08", ".subckt cell", ".ends"]
    assert lines[7] == "xdut a x vddl vddh 0 cell"


def test_node_reads_follow_the_steady_reads():
    deck = sizing.with_node_reads(sizing.BENCHES["convert"].read_text())
    lines = deck.splitlines()
    anchor = lines.index(sizing.STEADY_ANCHOR)
    assert lines[anchor + 1:anchor + 5] == list(sizing.NODE_READS)
    assert lines[anchor - 1] == "meas tran steady_x2 find v(x) at=39.99u"


@pytest.mark.parametrize("text", ["* bench\n.end\n", f"* bench\n{sizing.STEADY_ANCHOR}\n{sizing.STEADY_ANCHOR}\n"])
def test_node_reads_need_exactly_one_anchor(text):
    with pytest.raises(SizingError, match="not once"):
        sizing.with_node_reads(text)


def test_benches_print_every_figure_read():
    text = sizing.with_node_reads(sizing.BENCHES["convert"].read_text())
    for name in sizing.SWEEP_FIGURES:
        assert name in text
    for bench, names in sizing.FIGURES.items():
        text = sizing.BENCHES[bench].read_text()
        for name in names:
            assert name in text, f"{sizing.BENCHES[bench]} prints no {name}"


# FIGURES

def test_figures_are_read_and_a_missing_one_is_none():
    text = "mirror_rate_mhz = 10\nx_read              =  1.08e+00 at=  4.9e-07\nx_read = 1e-3\n"
    assert sizing.parse_figures(text, ["mirror_rate_mhz", "mirror_idd_na"]) == {
        "mirror_rate_mhz": 10.0, "mirror_idd_na": None}


@pytest.mark.parametrize("text, message", [
    ("mirror_idd_na = 0.5\nmirror_idd_na = 0.6\n", "printed 2 times"),
    ("mirror_idd_na = 0.5.1\n", "unparsed value"),
    ("mirror_idd_na =\n", "unparsed value"),
    ("mirror_idd_na = nan\n", "non-finite"),
    ("mirror_idd_na = 0.5\nError: no such vector x_after\n", "ngspice reported: Error: no such vector"),
    ("doAnalyses: TRAN:  Timestep too small\nmirror_idd_na = 0.5\n", "ngspice reported"),
])
def test_garbled_or_failed_output_fails(text, message):
    with pytest.raises(SizingError, match=message):
        sizing.parse_figures(text, ["mirror_idd_na"])


# CANDIDATES

GOOD = {
    "mirror_vddl_min_v": 0.2, "mirror_steady_rise_ns": 5.0, "mirror_steady_fall_ns": 6.0,
    "mirror_steady_energy_fj": 40.0, "mirror_rest_rise_ns": 20.0, "mirror_rest_fall_ns": 25.0,
    "mirror_recent_rise_ns": 24.0, "mirror_recent_fall_ns": 25.0, "mirror_rate_mhz": 10.0,
    "mirror_idd_na": 0.5,
}


def candidate(label="c", typ=None, slow=None, sizes=None):
    result = sizing.Candidate(label, dict(sizes or circuit.SIZES))
    result.figures = {TYP: dict(GOOD, **(typ or {})), SLOW: dict(GOOD, **(slow or {}))}
    return result


def test_good_figures_have_no_problem():
    assert candidate().problems() == []


@pytest.mark.parametrize("corner", [TYP, SLOW])
@pytest.mark.parametrize("changes, problem", [
    ({"mirror_idd_na": 5.01}, "standby 5.01 nA"),
    ({"mirror_steady_energy_fj": 50.1}, "steady energy 50.1 fJ"),
    ({"mirror_recent_rise_ns": 30.2}, "recent rise ratio 1.51"),
    ({"mirror_rate_mhz": 3.0}, "rate 3 MHz"),
    ({"mirror_idd_na": None}, "no standby"),
    ({"mirror_steady_fall_ns": None}, "no steady delay"),
    ({"mirror_recent_fall_ns": None}, "no recent fall ratio"),
    ({"mirror_rest_rise_ns": None}, "no recent rise ratio"),
    ({"mirror_vddl_min_v": None}, "no lowest VDDL"),
])
def test_a_value_just_past_a_limit_is_a_problem(corner, changes, problem):
    found = candidate(**{("typ" if corner == TYP else "slow"): changes}).problems()
    assert found == [f"{corner.split('_')[0]} {problem}"]


@pytest.mark.parametrize("corner, limit", [(TYP, 0.25), (SLOW, 0.40)])
def test_lowest_vddl_at_its_corner_limit_passes_and_just_past_fails(corner, limit):
    key = "typ" if corner == TYP else "slow"
    assert candidate(**{key: {"mirror_vddl_min_v": limit}}).problems() == []
    assert candidate(**{key: {"mirror_vddl_min_v": limit + 0.01}}).problems() != []


def test_values_at_the_limits_pass():
    at_limits = {"mirror_idd_na": 5.0, "mirror_steady_energy_fj": 50.0, "mirror_recent_rise_ns": 30.0,
                 "mirror_rate_mhz": 10.0}
    assert candidate(typ=at_limits, slow=at_limits).problems() == []


def test_a_slow_recent_fall_is_ranked_but_not_a_missed_row():
    assert candidate(slow={"mirror_recent_fall_ns": 80.0}).problems() == []


@pytest.mark.parametrize("rise, fall", [(5.0, 7.0), (7.0, 5.0)])
def test_steady_delay_is_the_slower_edge_in_both_orders(rise, fall):
    result = candidate(slow={"mirror_steady_rise_ns": rise, "mirror_steady_fall_ns": fall})
    assert result.steady_delay(SLOW) == 7.0


@pytest.mark.parametrize("order", [1, -1])
def test_fewer_missed_rows_rank_first(order):
    faster_but_missing = candidate("fast", slow={"mirror_steady_rise_ns": 1.0, "mirror_rate_mhz": 3.0})
    slower = candidate("slow", slow={"mirror_steady_rise_ns": 9.0, "mirror_steady_fall_ns": 9.0})
    assert sizing.ranked([faster_but_missing, slower][::order])[0].label == "slow"


@pytest.mark.parametrize("order", [1, -1])
def test_slow_rate_ranks_before_the_recent_ratio(order):
    quicker = candidate("quicker", slow={"mirror_rate_mhz": 20.0, "mirror_recent_fall_ns": 40.0})
    steadier = candidate("steadier")
    assert sizing.ranked([quicker, steadier][::order])[0].label == "quicker"
    typ_quicker = candidate("typ quicker", typ={"mirror_rate_mhz": 20.0, "mirror_recent_fall_ns": 40.0})
    assert sizing.ranked([typ_quicker, steadier][::order])[0].label == "steadier"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_recent_ratio_ranks_before_slow_delay(order):
    faster = candidate("faster", slow={"mirror_steady_fall_ns": 4.0, "mirror_recent_fall_ns": 40.0})
    steadier = candidate("steadier", slow={"mirror_steady_fall_ns": 9.0})
    assert faster.worst_ratio() == pytest.approx(1.6) and steadier.worst_ratio() == pytest.approx(1.2)
    assert sizing.ranked([faster, steadier][::order])[0].label == "steadier"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ratio_is_taken_over_corners_and_senses(order):
    typ_fall = candidate("typ fall", typ={"mirror_recent_fall_ns": 35.0})
    slow_rise = candidate("slow rise", slow={"mirror_recent_rise_ns": 26.0})
    assert typ_fall.worst_ratio() == pytest.approx(1.4) and slow_rise.worst_ratio() == pytest.approx(1.3)
    assert sizing.ranked([typ_fall, slow_rise][::order])[0].label == "slow rise"


@pytest.mark.parametrize("order", [1, -1])
def test_slow_steady_delay_ranks_before_energy(order):
    faster = candidate("faster", slow={"mirror_steady_fall_ns": 5.0, "mirror_steady_energy_fj": 45.0})
    leaner = candidate("leaner", slow={"mirror_steady_fall_ns": 6.0, "mirror_steady_energy_fj": 30.0})
    assert sizing.ranked([faster, leaner][::order])[0].label == "faster"


@pytest.mark.parametrize("order", [1, -1])
def test_slow_energy_breaks_a_delay_tie(order):
    lean = candidate("lean", slow={"mirror_steady_energy_fj": 35.0})
    costly = candidate("costly", slow={"mirror_steady_energy_fj": 37.0})
    assert sizing.ranked([lean, costly][::order])[0].label == "lean"


@pytest.mark.parametrize("order", [1, -1])
def test_typ_figures_then_stretch_then_area_break_later_ties(order):
    typ_fast = candidate("typ fast", typ={"mirror_steady_fall_ns": 5.0})
    assert sizing.ranked([typ_fast, candidate("typ slow")][::order])[0].label == "typ fast"

    stretch = candidate("stretch", typ={"mirror_vddl_min_v": 0.15}, slow={"mirror_vddl_min_v": 0.30})
    short = candidate("short", typ={"mirror_vddl_min_v": 0.15}, slow={"mirror_vddl_min_v": 0.31})
    assert sizing.ranked([stretch, short][::order])[0].label == "stretch"

    small = candidate("small", sizes=sizing.candidate_sizes(1000, 500))
    large = candidate("large", sizes=sizing.candidate_sizes(2000, 500))
    assert sizing.ranked([small, large][::order])[0].label == "small"


# RUNS

def test_run_without_an_extracted_netlist_fails_before_any_simulation(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sizing, "EXTRACTED", tmp_path / "extracted")
    out = tmp_path / "sizing"
    assert sizing.main(["--out", str(out)]) == 1
    assert "missing extracted netlist" in capsys.readouterr().err
    assert not out.exists()


def test_run_with_a_garbled_netlist_fails_before_any_simulation(monkeypatch, tmp_path, capsys):
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / f"{circuit.NAME}.spice").write_text(extracted(drop("mn5")))
    (folder / f"{sizing.DRIVER}.spice").write_text(".subckt lift_inv_1 A Y VDD VSS\n.ends\n")
    monkeypatch.setattr(sizing, "EXTRACTED", folder)
    out = tmp_path / "sizing"
    assert sizing.main(["--out", str(out)]) == 1
    assert "no lift_shift_mirror_1 device drawn for mn5" in capsys.readouterr().err
    assert not out.exists()


# SUPPLIES

def test_locked_corners_give_their_own_vddh():
    assert sizing.supplies(sizing.LIMITS) == VDDH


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
    assert math.isclose(table[(130, 0.3)][0], 1e-9)


@pytest.mark.parametrize("text, message", [
    (survey_text(skip=(500, 0.4)), "incomplete"),
    (survey_text(garble=lambda line: line.replace(" p=", " q=")), "unparsed survey line"),
    (survey_text(garble=lambda line: line.replace("n=1e-09", "n=1e-0x9")), "unparsed"),
    (survey_text() + "\nError: unknown subckt", "ngspice reported"),
])
def test_survey_with_a_gap_or_garble_fails(text, message):
    with pytest.raises(SizingError, match=message):
        sizing.parse_survey(text)
