import numpy as np
import pytest

from keenlift import rawfile, waveform
from keenlift.ngspice import OPTIONS, run_deck

from conftest import ROOT, batch, bench_deck, models, read_figures, stand_in
from kit_compare import (bench_output, cells, corner, test_energy_against_a_second_simulation,  # noqa: F401
                          test_leakage_against_a_second_simulation, test_leakage_against_the_liberty)

DECK = ROOT / "benches" / "inv_compare.sp"
CORNER = "typ_0p60V_25C"
CELL = "lift_inv_1"
KIT_CELL = "sg13g2_inv_1"
SLEW = 450e-12  # 20-80% of the input ramp
LOAD = 11e-15
LIBERTY_STATES = ["!A", "A"]
DELAYS = ["lift_tphl_ps", "lift_tplh_ps", "kit_tphl_ps", "kit_tplh_ps", "delay_ratio"]


# REAL CELLS

def switching_energy(folder, corner, cells):
    """Supply energy per output transition of each cell, in fJ."""
    vdd = corner.vdd
    ramp = SLEW / 0.6
    deck = "\n".join([
        "* lift_inv_1 and the kit inverter on one input edge, second simulation",
        *models(folder, corner),
        f".option {OPTIONS}",
        cells,
        f"va in 0 pulse(0 {vdd} 1n {ramp} {ramp} {40e-9 - ramp} 80n)",
        f"vsupply_lift supply_lift 0 {vdd}",
        f"xlift in out_lift supply_lift 0 {CELL}",
        f"cout_lift out_lift 0 {LOAD}",
        f"vsupply_kit supply_kit 0 {vdd}",
        f"xkit out_kit in supply_kit 0 {KIT_CELL}",
        f"cout_kit out_kit 0 {LOAD}",
        ".control",
        "tran 2p 81n 0 2p",
        "write switching.raw v(out_lift) v(out_kit) i(vsupply_lift) i(vsupply_kit)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    batch(folder, deck)
    vectors = rawfile.read(folder / "switching.raw")
    time = rawfile.vector(vectors, "time")

    energy = {}
    for cell in ("lift", "kit"):
        output = rawfile.vector(vectors, f"v(out_{cell})")
        low, high = [float(value) for value in np.interp([40e-9, 80e-9], time, output)]
        assert low < 0.1 * vdd and high > 0.9 * vdd, f"{cell} output did not switch"
        power = -vdd * rawfile.vector(vectors, f"i(vsupply_{cell})")
        energy[cell] = waveform.integral(time, power, 0.0, 80e-9) / 2 * 1e15
    return energy


def static_power(folder, corner, cells):
    """Mean VDD power of each cell over its two input states, in pW."""
    vdd = corner.vdd
    lines = ["* lift_inv_1 and the kit inverter held in both input states", *models(folder, corner),
             cells, f"vhigh high 0 {vdd}"]
    for state, level in (("low", "0"), ("high", "high")):
        lines += [f"vsupply_lift_{state} supply_lift_{state} 0 {vdd}",
                  f"xlift_{state} {level} out_lift_{state} supply_lift_{state} 0 {CELL}",
                  f"vsupply_kit_{state} supply_kit_{state} 0 {vdd}",
                  f"xkit_{state} out_kit_{state} {level} supply_kit_{state} 0 {KIT_CELL}"]
    currents = [f"i(vsupply_{cell}_{state})" for cell in ("lift", "kit") for state in ("low", "high")]
    lines += [".control", "op", f"write static.raw {' '.join(currents)}", "quit", ".endc", ".end"]
    batch(folder, "\n".join(lines) + "\n")
    vectors = rawfile.read(folder / "static.raw")

    power = {}
    for cell in ("lift", "kit"):
        states = [float(rawfile.vector(vectors, f"i(vsupply_{cell}_{state})")[0]) for state in ("low", "high")]
        power[cell] = -vdd * sum(states) / len(states) * 1e12
    return power


# STAND-IN CELLS

def stand_ins(lift, kit, lift_low="0", kit_low="0"):
    return (stand_in(CELL, "a y vdd vss", {"a": lift}, low=lift_low)
            + stand_in(KIT_CELL, "y a vdd vss", {"a": kit}, low=kit_low))


@pytest.mark.parametrize("lift, kit", [
    ((300, 500), (400, 200)),
    ((500, 300), (400, 200)),
    ((300, 500), (200, 400)),
    ((500, 300), (200, 400)),
])
def test_delay_ratio_takes_the_slower_edge_of_each_cell(tmp_path, lift, kit):
    output = batch(tmp_path, bench_deck(DECK, stand_ins(lift, kit), 0.6), "bench")
    figures = read_figures(output, DELAYS)
    assert figures["lift_tphl_ps"] == pytest.approx(lift[0], rel=1e-3)
    assert figures["lift_tplh_ps"] == pytest.approx(lift[1], rel=1e-3)
    assert figures["kit_tphl_ps"] == pytest.approx(kit[0], rel=1e-3)
    assert figures["kit_tplh_ps"] == pytest.approx(kit[1], rel=1e-3)
    assert figures["delay_ratio"] == pytest.approx(1.25, rel=1e-3)


@pytest.mark.parametrize("cells, missing, present", [
    (stand_ins((300, 500), (400, 200), lift_low="v(vdd)"), "lift_tphl_ps", "kit_tphl_ps"),
    (stand_ins((400, 200), (300, 500), kit_low="v(vdd)"), "kit_tplh_ps", "lift_tplh_ps"),
    (stand_ins((300, 500), (400, 200), lift_low="0.501*v(vdd)"), "lift_tplh_ps", "kit_tplh_ps"),
])
def test_uncrossed_output_leaves_figures_missing(tmp_path, cells, missing, present):
    output = run_deck(tmp_path, "bench", bench_deck(DECK, cells, 0.6))
    read_figures(output, [present])
    for name in (missing, "delay_ratio"):
        with pytest.raises(pytest.fail.Exception, match=name):
            read_figures(output, [name])


def test_output_just_past_half_gives_delays(tmp_path):
    cells = stand_ins((300, 500), (400, 200), lift_low="0.499*v(vdd)")
    figures = read_figures(batch(tmp_path, bench_deck(DECK, cells, 0.6), "bench"), DELAYS)
    assert figures["lift_tphl_ps"] > 300 and figures["lift_tplh_ps"] > 0


# READER

@pytest.mark.parametrize("output", [
    "delay_ratio         =   failed\n",
    "delay_ratio = 1.2.3\n",
    "delay_ratio = nan\n",
    "delay_ratio = 1.25\ndelay_ratio = 1.25\n",
    "kit_ratio = 1.25\n",
    "delay_ratio =\nkit_ratio = 1.25\n",
    "",
])
def test_reader_refuses_a_missing_or_garbled_figure(output):
    with pytest.raises(pytest.fail.Exception, match="delay_ratio"):
        read_figures(output, ["delay_ratio"])


def test_reader_takes_ngspice_measure_lines():
    output = ("lift_fall           =  3.000000e-10 targ=  1.675000e-09 trig=  1.375000e-09\n"
              "lift_charge_fall    =   -4.00000e-17 from=  0.00000e+00 to=  4.00000e-08\n")
    assert read_figures(output, ["lift_fall", "lift_charge_fall"]) == {
        "lift_fall": 3e-10, "lift_charge_fall": -4e-17}
