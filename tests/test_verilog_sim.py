import re
import shutil
import subprocess

import pytest

from keenlift.verilog import main

CELLS = ("lift_shift_mirror_1", "lift_inv_1", "lift_nand2_1", "lift_tie", "lift_tap", "lift_fill_1", "lift_fill_2",
         "lift_fill_4")
PORTS = {  # signal ports, supply ports
    "lift_shift_mirror_1": (["X", "A"], ["VDD", "VDDH", "VSS"]),
    "lift_inv_1": (["Y", "A"], ["VDD", "VSS"]),
    "lift_nand2_1": (["Y", "A", "B"], ["VDD", "VSS"]),
    "lift_tie": (["HI", "LO"], ["VDD", "VSS"]),
    "lift_tap": ([], ["VDD", "VSS"]),
    "lift_fill_1": ([], ["VDD", "VSS"]),
    "lift_fill_2": ([], ["VDD", "VSS"]),
    "lift_fill_4": ([], ["VDD", "VSS"]),
}
INVERT = {"0": "1", "1": "0"}
STATE = re.compile(r"^state (.*)$", re.M)
MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;", re.S)
POWER = ["-DUSE_POWER_PINS"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(command)} did not finish in 120 s")
    if result.returncode != 0:
        pytest.fail(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def simulate(testbench, models, folder, defines=()):
    image = folder / "bench.vvp"
    run([tool("iverilog"), "-g2005", "-gspecify", *defines, "-o", str(image), str(testbench), *map(str, models)],
        folder)
    output = run([tool("vvp"), "-n", str(image)], folder)
    return [dict(item.split("=") for item in line.split()) for line in STATE.findall(output)]


def ports(path, defines, folder):
    target = folder / f"{path.stem}.pre.v"
    run([tool("iverilog"), "-E", *defines, "-o", str(target), str(path)], folder)
    found = MODULE.findall(target.read_text())
    if len(found) != 1:
        pytest.fail(f"{path} holds {len(found)} modules")
    name, text = found[0]
    return name, [port.strip() for port in text.split(",") if port.strip()]


# The committed views are read as well, so a stale view fails here until it is regenerated.
@pytest.fixture(params=["case", "views"])
def models(request, cases, root, tmp_path):
    if request.param == "views":
        folder = root / "views" / "verilog"
    else:
        folder = tmp_path / "models"
        assert main(["--lib", str(cases / "power_down_typ.lib"), "--out", str(folder)]) == 0
    paths = [folder / f"{name}.v" for name in CELLS]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        pytest.fail(f"missing models: {', '.join(missing)}")
    return paths


# PORTS
def test_ports_without_power_pins(models, tmp_path):
    for path in models:
        name, found = ports(path, [], tmp_path)
        assert found == PORTS[name][0], name


def test_ports_with_power_pins(models, tmp_path):
    for path in models:
        name, found = ports(path, POWER, tmp_path)
        signals, supplies = PORTS[name]
        assert found == supplies + signals, name


# SIMULATION
def test_signal_pins_only(models, cases, tmp_path):
    states = simulate(cases / "signal_pins_tb.v", models, tmp_path)
    assert [(state["A"], state["B"]) for state in states] == [("0", "0"), ("1", "0"), ("0", "1"), ("1", "1")]
    assert [(state["A"], state["X"], state["Y"]) for state in states] == [("0", "0", "1"), ("1", "1", "0")] * 2
    assert [state["NAND"] for state in states] == ["1", "1", "1", "0"]
    assert all((state["HI"], state["LO"]) == ("1", "0") for state in states)


def test_outputs_are_x_unless_powered(models, cases, tmp_path):
    states = simulate(cases / "power_pins_tb.v", models, tmp_path, POWER)
    seen = {tuple(state[name] for name in ("VDD", "VDDH", "VSS", "A", "B")) for state in states}
    assert len(states) == len(seen) == 256
    for state in states:
        row_on = state["VDD"] == "1" and state["VSS"] == "0"
        shifter_on = row_on and state["VDDH"] == "1"
        both_high = state["A"] == state["B"] == "1"
        assert state["X"] == (state["A"] if shifter_on else "x"), state
        assert state["Y"] == (INVERT[state["A"]] if row_on else "x"), state
        assert state["NAND"] == (("0" if both_high else "1") if row_on else "x"), state
        assert (state["HI"], state["LO"]) == (("1", "0") if row_on else ("x", "x")), state

    # named cases among the 256
    def output(pin, vdd, vddh, vss, level, other="0"):
        [state] = [state for state in states if (state["VDD"], state["VDDH"], state["VSS"], state["A"], state["B"])
                   == (vdd, vddh, vss, level, other)]
        return state[pin]

    assert [output("X", "1", "1", "0", level) for level in "01"] == ["0", "1"]
    assert [output("Y", "1", "1", "0", level) for level in "01"] == ["1", "0"]
    assert output("X", "0", "1", "0", "1") == output("Y", "0", "1", "0", "1") == "x"
    assert output("X", "1", "0", "0", "1") == "x" and output("Y", "1", "0", "0", "1") == "0"
    assert output("X", "1", "1", "1", "0") == output("Y", "1", "1", "1", "0") == "x"
    assert output("X", "z", "1", "0", "0") == output("Y", "z", "1", "0", "0") == "x"
    assert output("X", "1", "z", "0", "1") == "x"
    assert output("X", "1", "1", "z", "1") == output("Y", "1", "1", "z", "1") == "x"

    # NAND over its four input states, then with each supply fault
    assert [output("NAND", "1", "1", "0", a, b) for a, b in ("00", "10", "01", "11")] == ["1", "1", "1", "0"]
    for vdd, vss in (("0", "0"), ("1", "1"), ("z", "0"), ("1", "z")):
        assert [output("NAND", vdd, "1", vss, a, b) for a, b in ("00", "11")] == ["x", "x"], (vdd, vss)

    # tie outputs
    assert (output("HI", "1", "0", "0", "0"), output("LO", "1", "0", "0", "0")) == ("1", "0")
    for vdd, vss in (("0", "0"), ("1", "1"), ("z", "0"), ("1", "z"), ("x", "0"), ("1", "x")):
        assert (output("HI", vdd, "1", vss, "1"), output("LO", vdd, "1", vss, "1")) == ("x", "x"), (vdd, vss)


# FAILURES
@pytest.mark.parametrize("absent", CELLS)
def test_missing_model_fails(cases, tmp_path, absent):
    assert main(["--lib", str(cases / "power_down_typ.lib"), "--out", str(tmp_path / "models")]) == 0
    models = [tmp_path / "models" / f"{name}.v" for name in CELLS if name != absent]
    with pytest.raises(pytest.fail.Exception, match="failed"):
        simulate(cases / "power_pins_tb.v", models, tmp_path, POWER)


def test_garbled_model_fails(cases, tmp_path):
    assert main(["--lib", str(cases / "power_down_typ.lib"), "--out", str(tmp_path / "models")]) == 0
    models = [tmp_path / "models" / f"{name}.v" for name in CELLS]
    tap = models[CELLS.index("lift_tap")]
    tap.write_text("module lift_tap (\nendmodule\n")
    with pytest.raises(pytest.fail.Exception, match="holds 0 modules"):
        ports(tap, [], tmp_path)
    with pytest.raises(pytest.fail.Exception, match="lift_tap.v:2: syntax error"):
        simulate(cases / "signal_pins_tb.v", models, tmp_path)


def test_missing_tool_fails():
    with pytest.raises(pytest.fail.Exception, match="nokit-iverilog is not on PATH"):
        tool("nokit-iverilog")
