import numpy as np
import pytest

from keenlift.characterise import pdk_files, read_corners
from keenlift.liberty_reader import read_liberty, read_table

from conftest import batch, built_views

# The Liberty's energy and leakage of the shifter, per power pin, against a second
# simulation written here with the stimulus of benches/convert.sp at the corner's VDDL:
# a 100 kHz square wave with 1 ns edges on A and 5 fF on X.

CELL = "lift_shift_mirror_1"
HALF_S = 5e-6
EDGE_NS = 1.0
LOAD_FF = 5.0


@pytest.fixture
def built(root):
    return built_views(root, CELL)


def interpolate(table, slew_ns, load_pf):
    """Bilinear value of a 7 by 7 table inside its index range."""
    slews, loads = np.array(table.index_1), np.array(table.index_2)
    if not (slews[0] <= slew_ns <= slews[-1] and loads[0] <= load_pf <= loads[-1]):
        raise ValueError(f"point {slew_ns} ns, {load_pf} pF lies outside the table")
    values = np.array([[table.entry(row, column) for column in range(len(loads))] for row in range(len(slews))])
    along_loads = np.array([np.interp(load_pf, loads, line) for line in values])
    return float(np.interp(slew_ns, slews, along_loads))


def liberty_period_energy(cell, corner_vddh):
    """Energy of one period by power pin in fJ: both edges, the load's CV^2 and leakage."""
    slew_ns = EDGE_NS * 0.6  # 20 to 80% of a straight 1 ns edge
    load_pf = LOAD_FF * 1e-3
    energy = {}
    for group in cell.group("pin", "X").groups("internal_power"):
        supply = group.attribute("related_pg_pin")
        energy[supply] = sum(interpolate(read_table(group, kind), slew_ns, load_pf) * 1e3
                             for kind in ("rise_power", "fall_power"))
    energy["VDDH"] += LOAD_FF * corner_vddh ** 2
    for group in cell.groups("leakage_power"):
        energy[group.attribute("related_pg_pin")] += float(group.attribute("value")) * 1e-12 * HALF_S * 1e15
    return energy


def bench_period_energy(root, tmp_path, corner, netlist):
    library, osdi = pdk_files()
    vddh = float(corner.params["vddh"])
    deck = f"""* {CELL} energy of one period
.lib {library} mos_{corner.process}
.temp {corner.temp}
.option trtol=1 reltol=1e-4 chgtol=1e-16
.include {netlist}
vh vddh 0 {vddh}
vl vddl 0 {corner.vdd}
va a 0 pulse(0 {corner.vdd} {HALF_S} {EDGE_NS}n {EDGE_NS}n {HALF_S} {2 * HALF_S})
xdut a x vddl vddh 0 {CELL}
cx x 0 {LOAD_FF}f
.control
set num_threads=1
tran 2n 20u
meas tran charge_h integ i(vh) from=4.9u to=14.9u
meas tran charge_l integ i(vl) from=4.9u to=14.9u
meas tran x_high find v(x) at=9.99u
meas tran x_low find v(x) at=14.99u
echo "PERIOD $&charge_h $&charge_l $&x_high $&x_low"
.endc
.end
"""
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    line = next(line for line in batch(tmp_path, deck).splitlines() if line.startswith("PERIOD"))
    charge_h, charge_l, x_high, x_low = map(float, line.split()[1:])
    assert x_high > 0.9 * vddh and x_low < 0.1 * vddh, "the shifter did not convert in the check deck"
    return {"VDDH": -charge_h * vddh * 1e15, "VDD": -charge_l * corner.vdd * 1e15}


# Listed miss: at slow_0p54V_m40C the simulated period takes about 16% more from VDDH than
# the Liberty gives (80.8 against 69.8 fJ with MP1 and MP2 at L = 2 um), because its fall
# comes 5 us after the rise and the Liberty's runs start from rest (doc/shifter.rst, Open points).
SLOW_MISS = pytest.mark.xfail(strict=True, reason="listed miss: slow-corner period energy above the Liberty's")


@pytest.mark.parametrize("corner_index", [0, pytest.param(1, marks=SLOW_MISS)])
def test_energy_by_power_pin_against_a_period_of_the_convert_stimulus(root, built, tmp_path, corner_index):
    netlist, libraries = built
    corner = read_corners(root / "signoff" / "lift.limits.toml")[corner_index]
    cell = read_liberty(libraries / f"lift_{corner.name}.lib").group("cell", CELL)
    liberty = liberty_period_energy(cell, float(corner.params["vddh"]))
    bench = bench_period_energy(root, tmp_path, corner, netlist)
    print(f"period energy, fJ: Liberty {liberty}, simulation {bench}")

    # per conversion, as the convert bench reports it: half the period's energy
    assert sum(liberty.values()) / 2 == pytest.approx(sum(bench.values()) / 2, rel=0.05)
    for supply in ("VDD", "VDDH"):
        assert liberty[supply] == pytest.approx(bench[supply], rel=0.10), supply


def test_interpolation_outside_the_table_fails(root, built):
    _, libraries = built
    cell = read_liberty(libraries / "lift_typ_0p60V_25C.lib").group("cell", CELL)
    table = read_table(cell.group("pin", "X").groups("internal_power")[0], "rise_power")
    with pytest.raises(ValueError, match="outside the table"):
        interpolate(table, 0.01, 0.005)
    assert interpolate(table, table.index_1[2], table.index_2[4]) == table.entry(2, 4)
