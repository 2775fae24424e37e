import numpy as np
import pytest

from keenlift import rawfile, waveform
from keenlift.ngspice import OPTIONS

from conftest import ROOT, batch, bench_deck, models, read_figures, stand_in
from kit_compare import (bench_output, cells, corner, test_energy_against_a_second_simulation,  # noqa: F401
                          test_leakage_against_a_second_simulation, test_leakage_against_the_liberty)

DECK = ROOT / "benches" / "nand2_compare.sp"
CORNER = "typ_0p60V_25C"
CELL = "lift_nand2_1"
KIT_CELL = "sg13g2_nand2_1"
SLEW = 450e-12  # 20-80% of the input ramp
LOAD = 11e-15
PINS = ("a", "b")
STATES = {"00": ("0", "0"), "01": ("0", "held"), "10": ("held", "0"), "11": ("held", "held")}
LIBERTY_STATES = ["!A&!B", "!A&B", "A&!B", "A&B"]


def delay_names(cell):
    return [f"{cell}_{pin}_{edge}_ps" for pin in PINS for edge in ("tphl", "tplh")]


def nand(cell, pins, output, supply):
    """An instance line with the pins in the order of the cell's subcircuit."""
    name = CELL if cell == "lift" else KIT_CELL
    ports = [*pins, output] if cell == "lift" else [output, *pins]
    return f"{' '.join(ports)} {supply} 0 {name}"


# REAL CELLS

def switching_energy(folder, corner, cells):
    """Supply energy per output transition of each cell, in fJ, over both switching inputs."""
    vdd = corner.vdd
    ramp = SLEW / 0.6
    lines = [
        "* lift_nand2_1 and the kit NAND on one input edge, second simulation",
        *models(folder, corner),
        f".option {OPTIONS}",
        cells,
        f"va in 0 pulse(0 {vdd} 1n {ramp} {ramp} {40e-9 - ramp} 80n)",
        f"vheld held 0 {vdd}",
    ]
    instances = [(cell, pin) for cell in ("lift", "kit") for pin in PINS]
    for cell, pin in instances:
        pins = ("in", "held") if pin == "a" else ("held", "in")
        lines += [f"vsupply_{cell}_{pin} supply_{cell}_{pin} 0 {vdd}",
                  f"x{cell}_{pin} " + nand(cell, pins, f"out_{cell}_{pin}", f"supply_{cell}_{pin}"),
                  f"cout_{cell}_{pin} out_{cell}_{pin} 0 {LOAD}"]
    saved = [f"v(out_{cell}_{pin}) i(vsupply_{cell}_{pin})" for cell, pin in instances]
    lines += [".control", "tran 2p 81n 0 2p", f"write switching.raw {' '.join(saved)}", "quit",
              ".endc", ".end"]
    batch(folder, "\n".join(lines) + "\n")
    vectors = rawfile.read(folder / "switching.raw")
    time = rawfile.vector(vectors, "time")

    energy = {"lift": 0.0, "kit": 0.0}
    for cell, pin in instances:
        output = rawfile.vector(vectors, f"v(out_{cell}_{pin})")
        low, high = [float(value) for value in np.interp([40e-9, 80e-9], time, output)]
        assert low < 0.1 * vdd and high > 0.9 * vdd, f"{cell} output did not switch with {pin}"
        power = -vdd * rawfile.vector(vectors, f"i(vsupply_{cell}_{pin})")
        energy[cell] += waveform.integral(time, power, 0.0, 80e-9) / 4 * 1e15
    return energy


def static_power(folder, corner, cells):
    """Mean VDD power of each cell over its four input states, in pW."""
    vdd = corner.vdd
    lines = ["* lift_nand2_1 and the kit NAND held in each input state", *models(folder, corner),
             cells, f"vheld held 0 {vdd}"]
    for cell in ("lift", "kit"):
        for state, pins in STATES.items():
            supply = f"supply_{cell}_{state}"
            lines += [f"v{supply} {supply} 0 {vdd}",
                      f"x{cell}_{state} " + nand(cell, pins, f"out_{cell}_{state}", supply)]
    currents = [f"i(vsupply_{cell}_{state})" for cell in ("lift", "kit") for state in STATES]
    lines += [".control", "op", f"write static.raw {' '.join(currents)}", "quit", ".endc", ".end"]
    batch(folder, "\n".join(lines) + "\n")
    vectors = rawfile.read(folder / "static.raw")

    power = {}
    for cell in ("lift", "kit"):
        states = [float(rawfile.vector(vectors, f"i(vsupply_{cell}_{state})")[0]) for state in STATES]
        power[cell] = -vdd * sum(states) / len(states) * 1e12
    return power


def test_delay_ratio_of_the_real_cells(bench_output):
    figures = read_figures(bench_output, [*delay_names("lift"), *delay_names("kit"), "delay_ratio"])
    worst = {cell: max(figures[name] for name in delay_names(cell)) for cell in ("lift", "kit")}
    assert min(figures.values()) > 0
    assert figures["delay_ratio"] == pytest.approx(worst["lift"] / worst["kit"], rel=1e-4)


# STAND-IN CELLS

def stand_ins(lift, kit):
    """Stand-in NANDs from each cell's pin delays, {pin: (fall, rise)} in ps."""
    return (stand_in(CELL, "a b y vdd vss", lift) + stand_in(KIT_CELL, "y a b vdd vss", kit))


def pin_delays(delays):
    """Four delays in the order of delay_names, as {pin: (fall, rise)}."""
    return {"a": tuple(delays[0:2]), "b": tuple(delays[2:4])}


def with_worst(delays, position, worst):
    delays = list(delays)
    delays[position] = worst
    return delays


# Each cell's worst delay takes every position once, the lift's in order and the kit's in reverse.
@pytest.mark.parametrize("position", range(4))
def test_delay_ratio_takes_the_worst_of_four_delays_of_each_cell(tmp_path, position):
    lift = with_worst([300, 350, 400, 450], position, 600)
    kit = with_worst([200, 250, 300, 350], 3 - position, 480)
    output = batch(tmp_path, bench_deck(DECK, stand_ins(pin_delays(lift), pin_delays(kit)), 0.6), "bench")
    figures = read_figures(output, [*delay_names("lift"), *delay_names("kit"), "delay_ratio"])
    assert [figures[name] for name in delay_names("lift")] == pytest.approx(lift, rel=1e-3)
    assert [figures[name] for name in delay_names("kit")] == pytest.approx(kit, rel=1e-3)
    assert figures["delay_ratio"] == pytest.approx(1.25, rel=1e-3)


@pytest.mark.parametrize("cell, pin", [("lift", "a"), ("lift", "b"), ("kit", "a"), ("kit", "b")])
def test_failed_measure_fails_the_deck(tmp_path, cell, pin):
    # The pin is left out of the stand-in, so Y stays low while that pin switches.
    delays = {"lift": pin_delays([300, 350, 400, 450]), "kit": pin_delays([200, 250, 300, 350])}
    del delays[cell][pin]
    with pytest.raises(pytest.fail.Exception, match="ngspice failed"):
        batch(tmp_path, bench_deck(DECK, stand_ins(delays["lift"], delays["kit"]), 0.6), "bench")

    output = (tmp_path / "bench.log").read_text()
    other = "b" if pin == "a" else "a"
    read_figures(output, [f"{cell}_{other}_tphl_ps", f"{cell}_{other}_tplh_ps", "energy_ratio"])
    for name in (f"{cell}_{pin}_tphl_ps", f"{cell}_{pin}_tplh_ps", f"{cell}_worst", "delay_ratio"):
        with pytest.raises(pytest.fail.Exception, match=name):
            read_figures(output, [name])
