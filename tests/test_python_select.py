import pytest

from keenlift import python_select

LOW = (3, 11)
HIGH = (3, 12)


def fake_python(folder, name, version, status=0):
    """A script that answers the probe as an interpreter of the given version would."""
    path = folder / name
    path.write_text(f"#!/bin/sh\necho {folder}/real/{name}\necho {version}\nexit {status}\n")
    path.chmod(0o755)
    return str(path)


def run_main(*options):
    return python_select.main(["--venv", ".venv-hdl", "--low", "3.11", "--high", "3.12",
                               "--variable", "PYTHON_HDL", "--reason", "hdl21 7.0.0", *options])


# RANGE
@pytest.mark.parametrize("version", ["3.10.14", "3.13.0"])
def test_just_outside_is_refused(tmp_path, version):
    assert python_select.choose([fake_python(tmp_path, "python3", version)], LOW, HIGH) is None


@pytest.mark.parametrize("version", ["3.11.0", "3.12.9"])
def test_inside_is_taken(tmp_path, version):
    found = python_select.choose([fake_python(tmp_path, "python3", version)], LOW, HIGH)
    assert found == (f"{tmp_path}/real/python3", python_select.parse_version(version))


# ORDER
def test_first_acceptable_wins_in_both_orders(tmp_path):
    older = fake_python(tmp_path, "python3.11", "3.11.7")
    newer = fake_python(tmp_path, "python3.12", "3.12.1")
    assert python_select.choose([older, newer], LOW, HIGH)[1] == (3, 11, 7)
    assert python_select.choose([newer, older], LOW, HIGH)[1] == (3, 12, 1)


def test_refused_candidate_does_not_stop_the_search(tmp_path):
    too_new = fake_python(tmp_path, "python3", "3.13.5")
    inside = fake_python(tmp_path, "python3.12", "3.12.1")
    assert python_select.choose([too_new, inside], LOW, HIGH)[1] == (3, 12, 1)


# BROKEN CANDIDATES
def test_failing_shim_is_skipped(tmp_path):
    shim = fake_python(tmp_path, "shim", "3.12.1", status=1)
    inside = fake_python(tmp_path, "python3.11", "3.11.7")
    assert python_select.choose([shim, inside], LOW, HIGH)[1] == (3, 11, 7)


def test_garbled_or_missing_candidate_is_skipped(tmp_path):
    garbled = fake_python(tmp_path, "garbled", "three.twelve")
    missing = str(tmp_path / "absent")
    assert python_select.choose([garbled, missing], LOW, HIGH) is None


# COMMAND LINE
def test_none_found_fails_with_the_message(tmp_path, monkeypatch):
    fake_python(tmp_path, "python3", "3.13.5")
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("PYENV_ROOT", str(tmp_path / "pyenv"))
    with pytest.raises(SystemExit) as failure:
        run_main()
    assert str(failure.value) == ("no Python 3.11 to 3.12 for .venv-hdl (hdl21 7.0.0): "
                                  "install python3.12 or set PYTHON_HDL=...")


def test_search_reaches_pyenv_versions(tmp_path, monkeypatch):
    fake_python(tmp_path, "python3", "3.13.5")
    shims = tmp_path / "shims"
    shims.mkdir()
    fake_python(shims, "python3.12", "3.12.1", status=127)
    for version in ["3.12.1", "3.12.10"]:
        folder = tmp_path / "pyenv" / "versions" / version / "bin"
        folder.mkdir(parents=True)
        fake_python(folder, "python3.12", version)
    monkeypatch.setenv("PATH", f"{tmp_path}:{shims}")
    monkeypatch.setenv("PYENV_ROOT", str(tmp_path / "pyenv"))
    stamp = tmp_path / "venv" / ".python"
    assert run_main("--stamp", str(stamp)) == 0
    assert stamp.read_text().splitlines()[1] == "3.12.10"


def test_forced_outside_is_refused(tmp_path):
    forced = fake_python(tmp_path, "python3", "3.13.5")
    with pytest.raises(SystemExit, match="is Python 3.13.5, but .venv-hdl needs Python 3.11 to 3.12"):
        run_main("--force", forced)


def test_forced_failing_is_refused(tmp_path):
    forced = fake_python(tmp_path, "shim", "3.12.1", status=1)
    with pytest.raises(SystemExit, match="does not run"):
        run_main("--force", forced)


# STAMP
def test_stamp_is_rewritten_only_on_change(tmp_path, capsys):
    stamp = tmp_path / ".python"
    first = fake_python(tmp_path, "python3.12", "3.12.1")
    second = fake_python(tmp_path, "python3.11", "3.11.7")
    assert run_main("--force", first, "--stamp", str(stamp)) == 0
    assert stamp.read_text() == f"{tmp_path}/real/python3.12\n3.12.1\n"
    assert ".venv-hdl:" in capsys.readouterr().out

    stamp.touch()
    written = stamp.stat().st_mtime_ns
    run_main("--force", first, "--stamp", str(stamp))
    assert stamp.stat().st_mtime_ns == written
    assert capsys.readouterr().out == ""

    run_main("--force", second, "--stamp", str(stamp))
    assert stamp.read_text() == f"{tmp_path}/real/python3.11\n3.11.7\n"
