import pytest

from keenlift import characterise, liberty
from keenlift.characterise import pdk_files, read_corners
from keenlift.liberty_reader import parse_liberty, read_table

from conftest import batch, figure, printed_figures

# One delay of lift_shift_mirror_1 from the characteriser, on a two by two grid, against a
# deck written apart from it. Both simulate the schematic netlist at typ_0p60V_25C.

CELL = "lift_shift_mirror_1"
SLEW_NS, LOAD_FF = 1.0, 4.0


def hand_deck(corner, netlist, vddh):
    full = SLEW_NS / 0.6
    library, _ = pdk_files()
    return f"""* {CELL} delay from a separate deck, {SLEW_NS} ns input slew (20 to 80%), {LOAD_FF} fF
.lib {library} mos_{corner.process}
.temp {corner.temp}
.include {netlist}
vlow vl 0 {corner.vdd}
vhigh vh 0 {vddh}
vup a_up 0 pwl(0 0 5n 0 {5 + full}n {corner.vdd})
vdown a_down 0 pwl(0 {corner.vdd} 5n {corner.vdd} {5 + full}n 0)
xup a_up x_up vl vh 0 {CELL}
xdown a_down x_down vl vh 0 {CELL}
cup x_up 0 {LOAD_FF}f
cdown x_down 0 {LOAD_FF}f
.control
tran 2p 12n 0 2p
meas tran rise_delay trig v(a_up) val={corner.vdd / 2} rise=1 targ v(x_up) val={vddh / 2} rise=1
meas tran fall_delay trig v(a_down) val={corner.vdd / 2} fall=1 targ v(x_down) val={vddh / 2} fall=1
meas tran rise_slew trig v(x_up) val={0.2 * vddh} rise=1 targ v(x_up) val={0.8 * vddh} rise=1
meas tran fall_slew trig v(x_down) val={0.8 * vddh} fall=1 targ v(x_down) val={0.2 * vddh} fall=1
.endc
.end
"""


def run_hand_deck(folder, deck):
    _, osdi = pdk_files()
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    printed = printed_figures(batch(folder, deck, "hand"))
    return {name: figure(printed, name) * 1e9 for name in ("rise_delay", "fall_delay", "rise_slew", "fall_slew")}


def test_shifter_delay_against_a_hand_deck(root, cases, tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "SLEW_INDEX_NS", (0.35, SLEW_NS))
    monkeypatch.setattr(characterise, "LOAD_INDEX_FF", (LOAD_FF, 8.0))
    # The short index starts the probe at 0.17 us instead of 4.5 us. More doublings let it
    # reach the span of the full index, because the energy after a fall settles over microseconds.
    monkeypatch.setattr(characterise, "PROBE_WIDENINGS", characterise.PROBE_WIDENINGS + 5)
    corner = read_corners(root / "signoff" / "lift.limits.toml")[0]
    assert corner.name == "typ_0p60V_25C"
    netlists = root / "views" / "spice"

    libraries, _, _ = characterise.characterise([CELL], [corner], netlists, cases / "lef", tmp_path / "work", 2)
    text = liberty.write(libraries[corner.name], (0.35, SLEW_NS), (LOAD_FF * 1e-3, 8e-3), (0.12, 1.0, 9.0))
    timing = parse_liberty(text).group("cell", CELL).group("pin", "X").group("timing")
    table = {name: read_table(timing, name).entry(1, 0)
             for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}

    hand = run_hand_deck(tmp_path, hand_deck(corner, netlists / f"{CELL}.spice", corner.supply("VDDH")))

    # Rise and fall differ by about 5% and the slews by about 15%, so a swapped edge fails.
    assert table["cell_rise"] == pytest.approx(hand["rise_delay"], rel=0.01)
    assert table["cell_fall"] == pytest.approx(hand["fall_delay"], rel=0.01)
    assert table["rise_transition"] == pytest.approx(hand["rise_slew"], rel=0.03)
    assert table["fall_transition"] == pytest.approx(hand["fall_slew"], rel=0.03)
