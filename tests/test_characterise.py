import stat

import numpy as np
import pytest

from keenlift import characterise, logic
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
    states = [((0,), 5.9e-12), ((1,), 13.6e-12)]
    assert largest_leakage(states) == ((1,), 13.6e-12)
    assert largest_leakage(states[::-1]) == ((1,), 13.6e-12)
    with pytest.raises(CharacteriseError):
        largest_leakage([])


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
    return {name: {"time": time, "v(y)": falling} for name in ("probe_fast", "probe_slow")}


def test_probe_tail_reaches_the_settling_point():
    tail = characterise.settle_tail(probe_run(), probe_vectors(0.0))
    ramp_end = characterise.RAMP_START + characterise.full_ramp(characterise.SLEW_INDEX_NS[0] * 1e-9)
    assert tail == pytest.approx(3e-7 - 0.006 / 6e6 - ramp_end, rel=0.01)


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
