import sys

import pytest

from keenlift.ngspice import SimulationError, kit_models, run_deck, run_folder, sizing_arguments


def test_exit_status_fails(tmp_path):
    failing = (sys.executable, "-c", "import sys; sys.exit(3)")
    with pytest.raises(SimulationError, match="exit 3"):
        run_deck(tmp_path, "bench", "* title\n.end\n", simulator=failing)
    assert (tmp_path / "bench.cir").is_file() and (tmp_path / "bench.log").is_file()


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(SimulationError, match="not found"):
        run_deck(tmp_path, "bench", "* title\n.end\n", simulator=("no-such-ngspice", "-b"))


def test_output_is_returned(tmp_path):
    echo = (sys.executable, "-c", "print('RESULT x=1')")
    assert run_deck(tmp_path, "bench", "* title\n.end\n", simulator=echo).strip() == "RESULT x=1"


def test_kit_sections_are_found():
    library, spiceinit = kit_models(["mos_tt", "mos_ss"])
    assert library.name == "cornerMOSlv.lib" and spiceinit.is_file()


def test_missing_section_fails():
    with pytest.raises(SimulationError, match="mos_nokit"):
        kit_models(["mos_tt", "mos_nokit"])


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        kit_models()


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="missing PDK file"):
        kit_models()


def test_job_count_below_one_is_refused():
    with pytest.raises(SystemExit):
        sizing_arguments("size", "build/sizing/x", ["--jobs", "0"])
    assert sizing_arguments("size", "build/sizing/x", ["--jobs", "3"]).jobs == 3


@pytest.mark.parametrize("fresh", [True, False])
def test_run_folder_gets_the_spiceinit(tmp_path, fresh):
    spiceinit = tmp_path / "kit.spiceinit"
    spiceinit.write_text("osdi psp103.osdi\n")
    old = tmp_path / "run" / "old.log"
    old.parent.mkdir()
    old.write_text("")
    folder = run_folder(tmp_path / "run", spiceinit, fresh=fresh)
    assert (folder / ".spiceinit").read_text() == "osdi psp103.osdi\n"
    assert old.exists() is not fresh
