import itertools
import stat

import numpy as np
import pytest

from keenlift import characterise, logic
from keenlift.library import Cell
from keenlift.characterise import (CharacteriseError, Job, PointResult, largest_leakage, read_corners,
                                   run_job, slowest)


def point(delay, transition=1e-10, energy=1e-15):
    return PointResult(delay, transition, energy, 1e-15)


# WORST CHOICES

def test_slowest_side_state_wins_in_either_order():
    fast = [[point(1e-10, 5e-11, 1e-15), point(3e-10)]]
    slow = [[point(2e-10, 9e-11, 2e-15), point(1e-10)]]
    for tables in ([fast, slow], [slow, fast]):
        chosen = slowest(tables)
        assert chosen[0][0].delay == 2e-10
        assert chosen[0][0].transition == 9e-11  # slew and energy go with the slower state
        assert chosen[0][0].energy == 2e-15
        assert chosen[0][1].delay == 3e-10


def test_slowest_of_nothing_or_of_mismatched_tables_fails():
    with pytest.raises(CharacteriseError):
        slowest([])
    with pytest.raises(CharacteriseError):
        slowest([[[point(1e-10)]], [[point(1e-10), point(2e-10)]]])


def test_largest_leakage_state_in_either_order():
    states = [((0,), {"VDD": 5.9e-12}), ((1,), {"VDD": 13.6e-12})]
    assert largest_leakage(states) == states[1]
    assert largest_leakage(states[::-1]) == states[1]
    with pytest.raises(CharacteriseError):
        largest_leakage([])


def test_largest_leakage_state_sums_the_supplies_in_either_order():
    # the first state is larger on VDDH alone, the second in the sum
    states = [((0,), {"VDD": 1e-12, "VDDH": 10e-12}), ((1,), {"VDD": 9e-12, "VDDH": 3e-12})]
    assert largest_leakage(states) == states[1]
    assert largest_leakage(states[::-1]) == states[1]


# CORNERS

def test_locked_corners_read(root):
    corners = read_corners(root / "signoff" / "lift.limits.toml")
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in corners] == [
        ("typ_0p60V_25C", "tt", 0.60, 25.0), ("slow_0p54V_m40C", "ss", 0.54, -40.0)]
    assert corners[0].supply("VDDH") == 1.2


def test_missing_garbled_and_incomplete_corner_files_fail(tmp_path, cases):
    with pytest.raises(CharacteriseError):
        read_corners(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(CharacteriseError):
        read_corners(garbled)
    with pytest.raises(CharacteriseError, match="without"):
        read_corners(cases / "corner_without_temp.toml")


def test_supply_without_a_corner_voltage_fails():
    corner = characterise.Corner("typ_0p60V_25C", "tt", 0.6, 25.0, {})
    with pytest.raises(CharacteriseError, match="VDDH"):
        corner.supply("VDDH")


# PROBE WINDOW

def probe_run():
    arc = logic.arcs("!A", "Y", ["A"])[0]
    corner = characterise.Corner("typ_0p60V_25C", "tt", 0.6, 25.0, {})
    return characterise.ArcRun("lift_inv_1", arc, True, (), corner)


def probe_vectors(final_level):
    time = np.linspace(0.0, 1e-6, 1001)
    falling = np.clip(0.6 - (time - 2e-7) * 6e6, final_level, 0.6)
    return {name: {"time": time, "v(y)": falling, "i(vsup_vdd)": np.zeros_like(time)}
            for name in ("probe_fast", "probe_slow")}


def test_probe_tail_reaches_the_settling_point():
    settling = characterise.settle_tail(probe_run(), probe_vectors(0.0))
    ramp_end = characterise.RAMP_START + characterise.full_ramp(characterise.SLEW_INDEX_NS[0] * 1e-9)
    assert settling.tail == pytest.approx(3e-7 - 0.006 / 6e6 - ramp_end, rel=0.01)
    assert settling.output_tail == settling.tail


def falling_probe(start):
    """Y falls at 6 V/us from `start` and is within 1% of 0 V 99 ns later."""
    time = np.linspace(0.0, 1e-6, 1001)
    falling = np.clip(0.6 - (time - start) * 6e6, 0.0, 0.6)
    return {"time": time, "v(y)": falling, "i(vsup_vdd)": np.zeros_like(time)}


@pytest.mark.parametrize("late", ["probe_fast", "probe_slow"])
def test_probe_tail_is_the_later_of_the_two_probes(late):
    vectors = {name: falling_probe(5e-7 if name == late else 1e-7) for name in ("probe_fast", "probe_slow")}
    settling = characterise.settle_tail(probe_run(), vectors)
    slew = characterise.SLEW_INDEX_NS[0 if late == "probe_fast" else -1]
    ramp_end = characterise.RAMP_START + characterise.full_ramp(slew * 1e-9)
    assert settling.tail == pytest.approx(5e-7 + 0.594 / 6e6 - ramp_end, abs=2e-9)
    assert settling.output_tail == settling.tail


def test_probe_that_never_settles_fails():
    with pytest.raises(CharacteriseError, match="does not settle"):
        characterise.settle_tail(probe_run(), probe_vectors(0.0061))


# NGSPICE RUNS

def fake_simulator(tmp_path, script):
    path = tmp_path / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return (str(path),)


def job(tmp_path, runs=(("point_0_0", "op", {}, None),)):
    return Job(tmp_path / "run", "test job", ["vsup_vdd vdd 0 0.6", "r1 vdd 0 1k"], list(runs),
               "i(vsup_vdd)")


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="missing ngspice output"):
        run_job(job(tmp_path), [], simulator=fake_simulator(tmp_path, "exit 0\n"))


def test_garbled_output_file_fails(tmp_path):
    simulator = fake_simulator(tmp_path, "printf 'Title: x\\nNo. Points: 1\\nBinary:\\n' > point_0_0.raw\n")
    with pytest.raises(CharacteriseError, match="point_0_0.raw"):
        run_job(job(tmp_path), [], simulator=simulator)


def test_simulator_exit_code_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="exit 3"):
        run_job(job(tmp_path), [], simulator=fake_simulator(tmp_path, "exit 3\n"))


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="not found"):
        run_job(job(tmp_path), [], simulator=(str(tmp_path / "no_ngspice"),))


def test_simulation_that_stops_with_an_error_fails(tmp_path):
    broken = job(tmp_path)
    broken.body.append("x1 vdd 0 nosuchcell")
    with pytest.raises(CharacteriseError, match="ngspice: Error: unknown subckt"):
        run_job(broken, [])


def test_aborted_analysis_fails_even_with_exit_zero(tmp_path):
    simulator = fake_simulator(tmp_path, "echo 'doAnalyses: TRAN:  Timestep too small'\n"
                                         "echo 'tran simulation(s) aborted'\nexit 0\n")
    with pytest.raises(CharacteriseError, match="Timestep too small"):
        run_job(job(tmp_path), [], simulator=simulator)


def test_clean_operating_point_reads(tmp_path):
    vectors = run_job(job(tmp_path), [])
    assert vectors["point_0_0"]["i(vsup_vdd)"][0] == pytest.approx(-0.6e-3)


def test_run_that_stops_early_fails(tmp_path):
    # the raw file says 1 ns while the plan says 2 ns, as after a silently shortened run
    early = job(tmp_path, [("point_0_0", "tran 1e-11 1e-9", {}, 2e-9)])
    with pytest.raises(CharacteriseError, match="stopped at"):
        run_job(early, [])


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "lift_inv_1.spice"
    with pytest.raises(CharacteriseError, match="missing"):
        characterise.subcircuit_ports(netlist, "lift_inv_1")
    netlist.write_text(".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="no .subckt"):
        characterise.subcircuit_ports(netlist, "lift_inv_1")


# LEVEL SHIFTER SUPPLIES
# A swings to VDD (0.6 V) and X to VDDH (1.2 V), so a swapped supply moves every figure.

TYP = characterise.Corner("typ_0p60V_25C", "tt", 0.6, 25.0, {"vddh": 1.2})
SHIFTER = "lift_shift_mirror_1"


def shifter_run(input_rises=True, corner=TYP):
    arc = logic.arcs("A", "X", ["A"])[0]
    return characterise.ArcRun(SHIFTER, arc, input_rises, (), corner)


def shifter_point(input_rises, load=4e-15, leakage_power=1e-9):
    """A 1 ns input ramp from 0.1 ns and a 2 ns output ramp from 3 ns, with known energies."""
    time = np.linspace(0.0, 20e-9, 20001)
    ramp_in = np.clip((time - 1e-10) / 1e-9, 0.0, 1.0)
    ramp_out = np.clip((time - 3e-9) / 2e-9, 0.0, 1.0)
    if not input_rises:
        ramp_in, ramp_out = 1.0 - ramp_in, 1.0 - ramp_out
    charging = np.where((time > 3e-9) & (time < 5e-9), load * 1.2 / 2e-9, 0.0) if input_rises else 0.0
    internal_vdd = np.where((time > 1e-9) & (time < 3e-9), 1e-6, 0.0)  # 1.2 fJ at 0.6 V
    internal_vddh = np.where((time > 1e-9) & (time < 2e-9), 0.5e-6, 0.0)  # 0.6 fJ at 1.2 V
    input_current = np.where((time > 1e-10) & (time < 1.1e-9), 7e-15 * 0.6 / 1e-9, 0.0)
    return {"time": time, "v(a)": 0.6 * ramp_in, "v(x)": 1.2 * ramp_out,
            "i(vsup_vdd)": -internal_vdd,
            "i(vsup_vddh)": -(charging + internal_vddh + leakage_power / 1.2),
            "i(vin_a)": -input_current if input_rises else input_current}


@pytest.mark.parametrize("input_rises", [True, False])
def test_shifter_edge_thresholds_follow_each_pin_supply(input_rises):
    # A crosses 0.3 V at 0.6 ns, X crosses 0.6 V at 4 ns and 0.24 and 0.96 V 1.2 ns apart.
    # Measured against one supply, the delay would be 2.9 ns or the output would not settle.
    result = characterise.measure_point(shifter_run(input_rises), shifter_point(input_rises), 4e-15, {"VDD": 0.0, "VDDH": 1e-9})
    assert result.delay * 1e9 == pytest.approx(3.4, rel=1e-3)
    assert result.transition * 1e9 == pytest.approx(1.2, rel=1e-3)


def test_shifter_energy_takes_the_load_cv2_at_vddh():
    result = characterise.measure_point(shifter_run(True), shifter_point(True), 4e-15, {"VDD": 0.0, "VDDH": 1e-9})
    # 1.2 fJ from VDD and 0.6 fJ from VDDH, after 5.76 fJ of load at VDDH (1.44 fJ at VDD)
    assert result.energy * 1e15 == pytest.approx(1.8, rel=0.005)
    assert result.input_charge * 1e15 == pytest.approx(7 * 0.6, rel=0.005)


@pytest.mark.parametrize("input_rises", [True, False])
def test_shifter_energy_by_supply(input_rises):
    result = characterise.measure_point(shifter_run(input_rises), shifter_point(input_rises), 4e-15,
                                        {"VDD": 0.0, "VDDH": 1e-9})
    # the load's CV^2 and the leakage come off VDDH alone
    assert result.supply_energy["VDD"] * 1e15 == pytest.approx(1.2, abs=0.005)
    assert result.supply_energy["VDDH"] * 1e15 == pytest.approx(0.6, abs=0.005)


def test_shifter_leakage_booked_to_the_wrong_supply_shows():
    # 1 nW over the 19.9 ns after the ramp starts is 0.0199 fJ, moved from VDDH to VDD
    result = characterise.measure_point(shifter_run(True), shifter_point(True), 4e-15,
                                        {"VDD": 1e-9, "VDDH": 0.0})
    assert result.energy * 1e15 == pytest.approx(1.8, rel=0.005)
    assert result.supply_energy["VDD"] * 1e15 == pytest.approx(1.2 - 0.0199, abs=0.002)
    assert result.supply_energy["VDDH"] * 1e15 == pytest.approx(0.6 + 0.0199, abs=0.005)
    with pytest.raises(CharacteriseError, match="leakage is given for VDD, the supplies are VDD VDDH"):
        characterise.measure_point(shifter_run(True), shifter_point(True), 4e-15, {"VDD": 1e-9})


def test_shifter_bench_biases_vddh_and_drives_a_from_vdd(root):
    run = shifter_run(True)
    body = characterise.bench_body(SHIFTER, TYP, root / "views" / "spice" / f"{SHIFTER}.spice",
                                   "models.lib", run.drives(TYP), {"X": "{load}"})
    assert "vsup_vdd vdd 0 0.6" in body
    assert "vsup_vddh vddh 0 1.2" in body
    assert any(line.startswith("vin_a a 0 pwl(") and line.endswith(" 0.6)") for line in body)


def test_shifter_leakage_states_drive_a_at_vdd(tmp_path, root):
    job, states = characterise.leakage_job(SHIFTER, TYP, root / "views" / "spice" / f"{SHIFTER}.spice",
                                           "models.lib", tmp_path)
    assert states == [(0,), (1,)]
    assert "alterparam level_a=6.000000e-01" in job.deck()
    data = {"i(vsup_vdd)": np.array([-1e-12]), "i(vsup_vddh)": np.array([-2e-10]), "i(vin_a)": np.array([-3e-12])}
    power = characterise.static_power(data, SHIFTER, TYP, (1,))
    # the gate leakage of A is booked to VDD, the supply that A swings to
    assert power["VDD"] * 1e12 == pytest.approx(0.6 * 1 + 0.6 * 3)
    assert power["VDDH"] * 1e12 == pytest.approx(1.2 * 200)


def test_leakage_deck_of_a_cell_without_inputs_has_no_bare_param_line(tmp_path, root):
    job, states = characterise.leakage_job("lift_tie", TYP, root / "views" / "spice" / "lift_tie.spice",
                                           "models.lib", tmp_path)
    assert states == [()]
    assert not [line for line in job.deck().splitlines() if line.strip() == ".param"]


# MISSING VDDH

def test_corner_without_vddh_fails_before_any_simulation(tmp_path, cases, capsys):
    corners = read_corners(cases / "corner_without_vddh.toml")
    characterise.check_supplies(["lift_inv_1", "lift_tap"], corners)
    with pytest.raises(CharacteriseError, match="no voltage for supply VDDH"):
        characterise.check_supplies([SHIFTER], corners)

    work = tmp_path / "work"
    code = characterise.main(["--limits", str(cases / "corner_without_vddh.toml"), "--extracted", str(tmp_path),
                              "--lef", str(cases / "lef"), "--work", str(work), "--out", str(tmp_path / "lib"),
                              SHIFTER])
    assert code == 1
    assert "no vddh in its params" in capsys.readouterr().err
    assert not work.exists()


def test_vddh_that_is_not_a_number_fails():
    corner = characterise.Corner("typ_0p60V_25C", "tt", 0.6, 25.0, {"vddh": "high"})
    with pytest.raises(CharacteriseError, match="not a voltage"):
        corner.supply("VDDH")


# SETTLING OF THE SHIFTER

def shifter_probe(final_level=1.2, excess=0.0, decay=1e-6, stop=20e-6):
    """X rises to final_level by 3 ns; VDDH then draws `excess` amperes decaying with `decay` s."""
    time = np.concatenate((np.linspace(0.0, 10e-9, 1001), np.linspace(10.01e-9, stop, 2000)))
    output = np.clip((time - 1e-9) / 2e-9, 0.0, 1.0) * final_level
    tail = np.where(time > 2e-7, excess * np.exp(-(time - 2e-7) / decay), 0.0) if decay else excess
    vectors = {"time": time, "v(x)": output, "i(vsup_vdd)": np.zeros_like(time),
               "i(vsup_vddh)": -tail * np.ones_like(time)}
    return {"probe_fast": vectors, "probe_slow": vectors}


def test_shifter_output_settles_against_vddh():
    settling = characterise.settle_tail(shifter_run(), shifter_probe())
    assert settling.tail == settling.output_tail
    assert settling.tail < 10e-9
    with pytest.raises(characterise.Unsettled, match="output does not settle"):
        characterise.settle_tail(shifter_run(), shifter_probe(final_level=0.6))


def test_inner_node_energy_extends_the_tail():
    # 120 fJ decaying over 1 us from 0.2 us: within 2% of 32 fF * 1.44 V^2 (0.92 fJ) after
    # ln(120 / 0.9216) = 4.87 us more.
    settling = characterise.settle_tail(shifter_run(), shifter_probe(excess=100e-9))
    ramp_end = characterise.RAMP_START + characterise.full_ramp(characterise.SLEW_INDEX_NS[0] * 1e-9)
    assert settling.tail == pytest.approx(0.2e-6 + 4.869e-6 - ramp_end, rel=0.01)
    assert settling.output_tail < 10e-9


def test_energy_still_drifting_at_the_window_end_is_unsettled():
    with pytest.raises(characterise.Unsettled, match="drifts"):
        characterise.settle_tail(shifter_run(), shifter_probe(excess=100e-9, stop=4.5e-6))
    with pytest.raises(characterise.Unsettled, match="drifts"):
        characterise.settle_tail(shifter_run(), shifter_probe(excess=1e-9, decay=None))


def fake_probes(excess, decay):
    def run(job, osdi):
        assert all(stop == job.runs[0][3] for _, _, _, stop in job.runs)
        return shifter_probe(excess=excess, decay=decay, stop=job.runs[0][3])
    return run


@pytest.mark.parametrize("drifting", ["probe_fast", "probe_slow"])
def test_energy_tail_is_the_longer_of_the_two_probes(drifting):
    quiet = shifter_probe()["probe_fast"]
    loud = shifter_probe(excess=100e-9)["probe_fast"]
    vectors = {"probe_fast": loud if drifting == "probe_fast" else quiet,
               "probe_slow": loud if drifting == "probe_slow" else quiet}
    settling = characterise.settle_tail(shifter_run(), vectors)
    slew = characterise.SLEW_INDEX_NS[0 if drifting == "probe_fast" else -1]
    ramp_end = characterise.RAMP_START + characterise.full_ramp(slew * 1e-9)
    assert settling.tail == pytest.approx(0.2e-6 + 4.869e-6 - ramp_end, abs=15e-9)
    assert settling.output_tail < 10e-9


def test_probe_window_doubles_until_the_energy_settles(monkeypatch, tmp_path, root):
    # The drift over a window's second half falls below 0.46 fJ once the window passes 11.5 us.
    monkeypatch.setattr(characterise, "run_job", fake_probes(100e-9, 1e-6))
    netlist = root / "views" / "spice" / f"{SHIFTER}.spice"
    settling = characterise.probe(shifter_run(), netlist, "models.lib", tmp_path, [], 0.0)
    assert settling.window == pytest.approx(4 * characterise.first_probe_window())

    monkeypatch.setattr(characterise, "run_job", fake_probes(1e-9, None))
    with pytest.raises(characterise.Unsettled, match="drifts"):
        characterise.probe(shifter_run(), netlist, "models.lib", tmp_path, [], 0.0)


@pytest.mark.parametrize("cell", ["lift_inv_1", "lift_shift_mirror_1"])
def test_probes_take_the_ends_of_the_slew_index_at_the_largest_load(tmp_path, root, cell):
    arc = probe_run().arc if cell == "lift_inv_1" else shifter_run().arc
    run = characterise.ArcRun(cell, arc, True, (), TYP)
    job = characterise.probe_job(run, root / "views" / "spice" / f"{cell}.spice", "models.lib", tmp_path, 1e-6)
    slews = characterise.SLEW_INDEX_NS
    loads = characterise.load_index(characterise.CELLS[cell])
    parameters = {name: values for name, _, values, _ in job.runs}
    assert list(parameters) == ["probe_fast", "probe_slow"]
    assert parameters["probe_fast"]["ramp"] == pytest.approx(characterise.full_ramp(min(slews) * 1e-9))
    assert parameters["probe_slow"]["ramp"] == pytest.approx(characterise.full_ramp(max(slews) * 1e-9))
    assert parameters["probe_fast"]["load"] == parameters["probe_slow"]["load"] == pytest.approx(max(loads) * 1e-15)


# PIN CAPACITANCE OVER SIDE STATES
# X = A&B | A&C has three side states for A. The slowest state sets the tables, and the
# pin capacitance is the largest charge over all three, whichever state draws it.

AO = "lift_test_ao"
SIDE_STATES = (("B", 0), ("C", 1)), (("B", 1), ("C", 0)), (("B", 1), ("C", 1))


@pytest.mark.parametrize("heavy", SIDE_STATES)
def test_input_capacitance_is_the_largest_over_side_states(monkeypatch, tmp_path, heavy):
    monkeypatch.setitem(characterise.CELLS, AO, Cell("test", {"A": "INPUT", "B": "INPUT", "C": "INPUT", "X": "OUTPUT"},
                                                     {"X": "A&B | A&C"}))
    (tmp_path / f"{AO}.lef").write_text("  SIZE 2.4 BY 3.78 ;\n")
    runs = characterise.plan([AO], [TYP])
    slow_state = SIDE_STATES[1]

    def table(run):
        delay = 2e-9 if run.side_state == slow_state else 1e-9
        farads = 4e-15 if run.side_state == heavy else 2e-15
        if run.arc.related != "A":
            farads = 1e-15
        return [[PointResult(delay, 1e-10, 1e-15, farads * 0.6, {"VDD": 1e-15}) for _ in range(7)]
                for _ in range(7)]

    measured = {run: table(run) for run in runs}
    states = [(state, {"VDD": 1e-11}) for state in itertools.product((0, 1), repeat=3)]
    library = characterise.assemble(TYP, [TYP], [AO], runs, measured, {(AO, TYP.name): states}, tmp_path)
    pins = {pin.name: pin for pin in library.cells[0].pins}
    assert pins["A"].rise_capacitance * 1e3 == pytest.approx(4.0)
    assert pins["A"].fall_capacitance * 1e3 == pytest.approx(4.0)
    assert pins["B"].rise_capacitance * 1e3 == pytest.approx(1.0)
    delays = pins["X"].timing[0].tables["cell_rise"]
    assert pins["X"].timing[0].related == "A"
    assert delays[3][3] == pytest.approx(2.0)
