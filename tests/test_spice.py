import subprocess
import sys

import pytest

from keenlift.spice import SpiceError, check_netlist, size_metres, subcircuits


def test_scaled_sizes_pass():
    assert size_metres("0.74u", "w") == pytest.approx(0.74e-6)
    assert size_metres("'520n'", "w") == pytest.approx(0.52e-6)


@pytest.mark.parametrize("value", ["0.74", "7.4e-07", "520", "0.74meg", "740nm"])
def test_bare_or_odd_sizes_fail(value):
    with pytest.raises(SpiceError):
        size_metres(value, "w")


def test_size_just_past_range_fails():
    size_metres("100u", "w")
    with pytest.raises(SpiceError):
        size_metres("100.1u", "w")
    with pytest.raises(SpiceError):
        size_metres("99n", "l")


def test_bare_number_case_fails(cases):
    with pytest.raises(SpiceError, match="no SI prefix"):
        check_netlist((cases / "bare_size.spice").read_text())


def test_inner_net_with_pin_name_fails(cases):
    with pytest.raises(SpiceError, match="name of a pin"):
        check_netlist((cases / "pin_named_net.spice").read_text())


def test_garbled_and_empty_netlists_fail(cases):
    with pytest.raises(SpiceError, match="unparsed"):
        check_netlist((cases / "garbled.spice").read_text())
    with pytest.raises(SpiceError):
        check_netlist("")


def test_committed_schematics_pass(root):
    files = sorted((root / "views" / "spice").glob("*.spice"))
    assert files
    for path in files:
        check_netlist(path.read_text())
        assert path.stem in subcircuits(path.read_text())


def test_writer_refuses_bare_number(root, tmp_path):
    python = root / ".venv-hdl" / "bin" / "python"
    if not python.exists():
        pytest.fail("the Hdl21 venv .venv-hdl is missing; run make first")
    schematic = tmp_path / "schematic.py"
    schematic.write_text(
        "import hdl21 as h\n"
        "from hdl21.primitives import Mos, MosFamily, MosType\n"
        "@h.module\n"
        "class bare_inv:\n"
        "    A, Y, VDD, VSS = h.Input(), h.Output(), h.Inout(), h.Inout()\n"
        "    mn = Mos(tp=MosType.NMOS, family=MosFamily.CORE, w=0.52, l=0.13)(d=Y, g=A, s=VSS, b=VSS)\n"
        "CELLS = [bare_inv]\n")
    result = subprocess.run([str(python), "-m", "keenlift.netlist", str(schematic), "--out", str(tmp_path / "out")],
                            cwd=root, capture_output=True, text=True, env={"PYTHONPATH": str(root)})
    assert result.returncode != 0
    assert "no SI prefix" in result.stderr
    assert not list((tmp_path / "out").glob("*.spice"))
