import pytest

from keenlift.celltable import number, power_scale
from keenlift.characterise import pdk_files, read_corners
from keenlift.liberty_reader import read_liberty, read_table

from conftest import batch, built_views

# Second simulations of the figures that signoff checks only to a factor of 1.35 or as a
# sum of both edges. Each deck is written here by hand, apart from the characteriser.

CELL = "lift_inv_1"


@pytest.fixture
def built(root):
    return built_views(root, CELL)


def run_ngspice(folder, deck):
    _, osdi = pdk_files()
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    return batch(folder, deck)


def header(corner, netlist):
    library, _ = pdk_files()
    return (f"* {CELL} second simulation\n.lib {library} mos_{corner.process}\n.temp {corner.temp}\n"
            f".option trtol=1 reltol=1e-4 chgtol=1e-16\n.include {netlist}\n"
            f"x0 a y vdd 0 {CELL}\nvdd vdd 0 {corner.vdd}\n")


@pytest.mark.parametrize("corner_index", [0, 1])
def test_input_capacitance_against_a_small_signal_sweep(root, built, tmp_path, corner_index):
    netlist, libraries = built
    corner = read_corners(root / "signoff" / "lift.limits.toml")[corner_index]
    cell = read_liberty(libraries / f"lift_{corner.name}.lib").group("cell", CELL)
    liberty_ff = float(cell.group("pin", "A").attribute("capacitance")) * 1e3

    # The charge that the input takes over its swing is the integral of C(V) along the
    # static transfer curve. The sweep runs at 1 kHz because at 1 MHz the output of the
    # slow corner cannot follow, and the Miller share of the capacitance goes missing.
    steps = 60
    deck = header(corner, netlist) + f"""vin a 0 dc 0 ac 1
cload y 0 4f
.control
let bias = 0
let count = 0
while count < {steps + 1}
  let bias = count * {corner.vdd / steps}
  alter vin dc = bias
  ac lin 1 1k 1k
  let c = -imag(i(vin)) / (2 * pi * 1e3)
  echo "POINT $&bias $&c"
  let count = count + 1
end
.endc
.end
"""
    points = [tuple(map(float, line.split()[1:])) for line in run_ngspice(tmp_path, deck).splitlines()
              if line.startswith("POINT")]
    assert len(points) == steps + 1
    charge = sum((high[0] - low[0]) * (high[1] + low[1]) / 2 for low, high in zip(points, points[1:]))
    sweep_ff = charge / corner.vdd * 1e15
    assert liberty_ff == pytest.approx(sweep_ff, rel=0.10)


def test_energy_per_edge_against_the_supply_integral(root, built, tmp_path):
    netlist, libraries = built
    corner = read_corners(root / "signoff" / "lift.limits.toml")[0]
    pin = read_liberty(libraries / f"lift_{corner.name}.lib").group("cell", CELL).group("pin", "Y")
    power = pin.group("internal_power")
    rise, fall = read_table(power, "rise_power"), read_table(power, "fall_power")
    slew_ns, load_pf = rise.index_1[3], rise.index_2[3]
    full = slew_ns / 0.6

    # input rises at 1 ns (Y falls), falls at 40 ns (Y rises)
    deck = header(corner, netlist) + f"""vin a 0 pwl(0 0 1n 0 {1 + full}n {corner.vdd} 40n {corner.vdd} {40 + full}n 0)
cload y 0 {load_pf}p
.control
tran 10p 80n 0 10p
meas tran fall_charge integ i(vdd) from=1n to=40n
meas tran rise_charge integ i(vdd) from=40n to=80n
echo "CHARGE $&fall_charge $&rise_charge"
.endc
.end
"""
    line = next(line for line in run_ngspice(tmp_path, deck).splitlines() if line.startswith("CHARGE"))
    fall_charge, rise_charge = map(float, line.split()[1:])
    rise_fj = -rise_charge * corner.vdd * 1e15
    fall_fj = -fall_charge * corner.vdd * 1e15
    load_fj = load_pf * 1e3 * corner.vdd ** 2

    # The rising edge charges the load, so its supply energy carries CV^2 on top. Each edge
    # is held to its own size, because the falling edge's internal energy is small and
    # negative here, and a tolerance taken from the rising edge would let it double or
    # change sign.
    assert rise.entry(3, 3) * 1e3 == pytest.approx(rise_fj - load_fj, rel=0.05)
    assert fall.entry(3, 3) * 1e3 == pytest.approx(fall_fj, rel=0.05)


# TIE CELL
# signoff simulates no arc of lift_tie, so its leakage is compared here with an operating point.

@pytest.mark.parametrize("corner_index", [0, 1])
def test_tie_leakage_and_levels_against_an_operating_point(root, tmp_path, corner_index):
    netlist, libraries = built_views(root, "lift_tie")
    corner = read_corners(root / "signoff" / "lift.limits.toml")[corner_index]
    liberty = read_liberty(libraries / f"lift_{corner.name}.lib")
    [group] = liberty.group("cell", "lift_tie").groups("leakage_power")
    assert group.attribute("when", None) is None
    liberty_pw = number(group, "value") * power_scale(liberty)

    library, _ = pdk_files()
    deck = f"""* lift_tie operating point, second simulation
.lib {library} mos_{corner.process}
.temp {corner.temp}
.include {netlist}
x0 hi lo vdd 0 lift_tie
vdd vdd 0 {corner.vdd}
.control
op
echo "LEVELS $&v(hi) $&v(lo) $&i(vdd)"
.endc
.end
"""
    line = next(line for line in run_ngspice(tmp_path, deck).splitlines() if line.startswith("LEVELS"))
    high, low, current = map(float, line.split()[1:])
    assert high == pytest.approx(corner.vdd, abs=0.001 * corner.vdd)
    assert low == pytest.approx(0.0, abs=0.001 * corner.vdd)
    assert liberty_pw == pytest.approx(-current * corner.vdd * 1e12, rel=0.02)
