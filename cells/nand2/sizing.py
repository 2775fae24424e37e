#!/usr/bin/env python3
import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cells.inv.sizing import (LENGTH_NM, SizingError, check_grid, check_width, coarse_grid, fine_grid,
                              microns, result_matches)
from keenlift.ngspice import (OPTIONS, SimulationError, kit_models, run_deck, run_folder,
                              sizing_arguments)

CELL = "lift_nand2_1"
PORTS = ("A", "B", "Y", "VDD", "VSS")

# CORNERS
# name: (process section, temperature C, VDD V, time scale)
# The slow corner is about fifteen times slower than typ, so its window and step are stretched.
CORNERS = {
    "typ_0p60V_25C": ("mos_tt", 25, 0.60, 1),
    "slow_0p54V_m40C": ("mos_ss", -40, 0.54, 5),
}
CHOICE_CORNER = "typ_0p60V_25C"
REPORT_CORNER = "slow_0p54V_m40C"

# DEVICES (nm)
WN_NM = 780  # series NMOS, fixed by the drawn stack
WP_LIMITS_NM = (150, 1160)  # contacted PMOS
DRIVER_WN_NM = 700
DRIVER_WP_NM = 930

# SWEEP
SWEEP_NM = (400, 1160)
COARSE_STEP_NM = 100

# STIMULUS (at time scale 1)
DELAY_NS = 1
EDGE_PS = 100
HIGH_NS = 7
PERIOD_NS = 20
STOP_NS = 16
STEP_PS = 1
LOAD_COUNT = 4

EDGES = ("A fall", "A rise", "B fall", "B rise")  # named by the edge of Y
RESULT_LINE = re.compile(
    r"^RESULT wp=(\S+) afall=(\S+) arise=(\S+) bfall=(\S+) brise=(\S+)$")
NETLIST_LABEL = "netlist"


@dataclass(frozen=True)
class Point:
    wp_nm: int  # None for an extracted netlist
    delays: tuple  # s, in the order of EDGES

    @property
    def worse(self):
        return max(self.delays)

    @property
    def worse_edge(self):
        return EDGES[self.delays.index(self.worse)]


# SELECTION

def pick_fastest(points, limits=WP_LIMITS_NM):
    """The Wp whose worse delay is least; a tie goes to the narrower PMOS."""
    if not points:
        raise SizingError("no points to choose from")
    for point in points:
        check_width(point.wp_nm, limits, "Wp")
    widths = [point.wp_nm for point in points]
    if len(set(widths)) != len(widths):
        raise SizingError("repeated Wp in the table")
    return min(points, key=lambda point: (point.worse, point.wp_nm))


def refine_grid(best_nm, coarse_nm):
    """The 10 nm points between the coarse neighbours of the best coarse point."""
    ordered = sorted(coarse_nm)
    index = ordered.index(best_nm)
    low = ordered[max(index - 1, 0)]
    high = ordered[min(index + 1, len(ordered) - 1)]
    return [width for width in fine_grid(low, high) if width not in ordered]


# PARSING

def parse_results(text, expected_labels):
    """The four delays of every RESULT line, by its wp label."""
    found = {}
    for line, match in result_matches(text, RESULT_LINE):
        label = match.group(1)
        delays = []
        for text_value in match.groups()[1:]:
            try:
                delay = float(text_value)
            except ValueError:
                raise SizingError(f"unparsed delay in line: {line!r}") from None
            if not math.isfinite(delay) or delay <= 0.0:
                raise SizingError(f"delay out of range in line: {line!r}")
            delays.append(delay)
        if label in found:
            raise SizingError(f"Wp {label} reported twice")
        found[label] = tuple(delays)

    missing = [label for label in expected_labels if label not in found]
    if missing:
        raise SizingError("missing measures for Wp " + ", ".join(missing))
    unexpected = sorted(set(found) - set(expected_labels))
    if unexpected:
        raise SizingError("unexpected measures for Wp " + ", ".join(unexpected))
    return found


# NETLIST

def read_subcircuit(path, cell=CELL):
    """The ports and the text of the cell's subcircuit in an extracted netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"{path}: {error.strerror}") from None
    joined = re.sub(r"\n[ \t]*\+", " ", text)

    blocks = re.findall(
        rf"^[ \t]*\.subckt[ \t]+{re.escape(cell)}(?:[ \t]+([^\n]*))?\n(.*?)^[ \t]*\.ends\b",
        joined, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not blocks:
        raise SizingError(f"{path}: no .subckt {cell} with its .ends")
    if len(blocks) > 1:
        raise SizingError(f"{path}: .subckt {cell} is defined {len(blocks)} times")

    header, body = blocks[0]
    ports = [word for word in header.split() if "=" not in word]
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise SizingError(
            f"{path}: {cell} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    subcircuit = f".subckt {cell} {header.strip()}\n{body}.ends {cell}"
    return ports, subcircuit


def schematic_subcircuit():
    length = microns(LENGTH_NM)
    wn = microns(WN_NM)
    return f""".subckt {CELL} A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w={{wp}} l={length} ng=1
XMPB Y B VDD VDD sg13_lv_pmos w={{wp}} l={length} ng=1
XMNA Y A stack VSS sg13_lv_nmos w={wn} l={length} ng=1
XMNB stack B VSS VSS sg13_lv_nmos w={wn} l={length} ng=1
.ends {CELL}"""


def instance(name, ports, nets):
    """A nand2 instance with its nets given by port name, in the declared port order."""
    return f"{name} " + " ".join(nets[port.upper()] for port in ports) + f" {CELL}"


# BENCH

def bench(ports, switched):
    """Driver, DUT and FO4 loads for the input that switches; the other input is held high."""
    side = switched.lower()
    driven, output = side, f"y{side}"
    held = "B" if switched == "A" else "A"
    lines = [f"* {switched} SWITCHES, {held} HIGH",
             f"XDRIVE{switched} in {driven} vdd 0 lift_inv_1",
             instance(f"XDUT{switched}", ports,
                      {switched: driven, held: "vdd", "Y": output, "VDD": "vdd", "VSS": "0"})]
    for index in range(1, LOAD_COUNT + 1):
        lines.append(instance(
            f"XLOAD{switched}{index}", ports,
            {"A": output, "B": "vdd", "Y": f"load{side}{index}", "VDD": "vdd", "VSS": "0"}))
    return "\n".join(lines)


def write_deck(library, corner, subcircuit, ports, labels, title, sweep=True):
    section, temperature, supply, scale = CORNERS[corner]
    half = f"{supply / 2:.3f}"
    ramp = f"{DELAY_NS}n {EDGE_PS}p {EDGE_PS}p {HIGH_NS * scale}n {PERIOD_NS * scale}n"
    parameter = f".param wp={labels[0]}\n" if sweep else ""
    alter = "  alterparam wp = $width\n  reset\n" if sweep else ""
    measures = []
    for switched in "ab":
        measures += [
            f"  meas tran {switched}fall trig v({switched}) val={half} rise=1 "
            f"targ v(y{switched}) val={half} fall=1",
            f"  meas tran {switched}rise trig v({switched}) val={half} fall=1 "
            f"targ v(y{switched}) val={half} rise=1",
        ]
    measures_text = "\n".join(measures)
    return f"""* {title}
.lib {library} {section}
{parameter}.temp {temperature}
.option {OPTIONS}

.subckt lift_inv_1 A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w={microns(DRIVER_WP_NM)} l={microns(LENGTH_NM)} ng=1
XMN Y A VSS VSS sg13_lv_nmos w={microns(DRIVER_WN_NM)} l={microns(LENGTH_NM)} ng=1
.ends lift_inv_1

{subcircuit}

VDD vdd 0 {supply:.2f}
VIN in 0 pulse(0 {supply:.2f} {ramp})

{bench(ports, "A")}

{bench(ports, "B")}

.control
set num_threads=1
foreach width {" ".join(labels)}
{alter}  tran {STEP_PS * scale}p {STOP_NS * scale}n
{measures_text}
  echo "RESULT wp=$width afall=$&afall arise=$&arise bfall=$&bfall brise=$&brise"
end
quit
.endc
.end
"""


# RUNS

def simulate(folder, library, corner, widths_nm, stage):
    labels = [microns(width) for width in widths_nm]
    name = f"nand2_{corner}_{stage}"
    title = f"{CELL} FO4 sizing bench, {corner}, Wn {microns(WN_NM)}, {stage} sweep"
    deck = write_deck(library, corner, schematic_subcircuit(), PORTS, labels, title)
    output = run_deck(folder, name, deck)
    try:
        found = parse_results(output, labels)
    except SizingError as error:
        raise SizingError(f"{name}: {error}, see {folder / (name + '.log')}") from None
    return [Point(width, found[label]) for width, label in zip(widths_nm, labels)]


def simulate_netlist(folder, library, corner, netlist, ports, subcircuit):
    name = f"nand2_{corner}_netlist"
    title = f"{CELL} FO4 bench, {corner}, extracted netlist {netlist}"
    deck = write_deck(library, corner, subcircuit, ports, [NETLIST_LABEL], title, sweep=False)
    output = run_deck(folder, name, deck)
    try:
        found = parse_results(output, [NETLIST_LABEL])
    except SizingError as error:
        raise SizingError(f"{name}: {error}, see {folder / (name + '.log')}") from None
    return Point(None, found[NETLIST_LABEL])


def size(folder, library):
    """Coarse and fine sweep at the choice corner."""
    coarse = coarse_grid(SWEEP_NM, COARSE_STEP_NM)
    points = simulate(folder, library, CHOICE_CORNER, coarse, "coarse")
    fine = refine_grid(pick_fastest(points).wp_nm, coarse)
    if fine:
        points += simulate(folder, library, CHOICE_CORNER, fine, "fine")
    return points, pick_fastest(points)


# REPORT

def format_table(corner, points, chosen_nm=None):
    header = " ".join(f"{edge + ' ps':>9}" for edge in EDGES)
    lines = [corner, f"{'Wp':>7} {header} {'worse ps':>9}  worse edge"]
    for point in sorted(points, key=lambda item: item.wp_nm or 0):
        width = NETLIST_LABEL if point.wp_nm is None else microns(point.wp_nm)
        delays = " ".join(f"{delay * 1e12:9.1f}" for delay in point.delays)
        mark = "  chosen" if point.wp_nm is not None and point.wp_nm == chosen_nm else ""
        lines.append(f"{width:>7} {delays} {point.worse * 1e12:9.1f}  {point.worse_edge}{mark}")
    return "\n".join(lines)


def parse_arguments(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--netlist", type=Path)
    known, rest = parser.parse_known_args(argv)
    arguments = sizing_arguments(
        f"Size the PMOS of {CELL} at {CHOICE_CORNER}, or run an extracted {CELL} "
        f"(--netlist FILE) at both corners.", "build/sizing/nand2", rest)
    arguments.netlist = known.netlist
    return arguments


def run_sweep(folder, library, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        coarse = coarse_grid(SWEEP_NM, COARSE_STEP_NM)
        slow_job = pool.submit(simulate, folder, library, REPORT_CORNER, coarse, "coarse")
        typical_job = pool.submit(size, folder, library)
        typical, chosen = typical_job.result()
        slow = slow_job.result()
    if chosen.wp_nm not in coarse:
        slow += simulate(folder, library, REPORT_CORNER, [chosen.wp_nm], "chosen")
    slow_chosen = next(point for point in slow if point.wp_nm == chosen.wp_nm)

    summary = (
        f"chosen: Wp {microns(chosen.wp_nm)} with Wn {microns(WN_NM)}, worse delay "
        f"{chosen.worse * 1e12:.1f} ps ({chosen.worse_edge}) at {CHOICE_CORNER}, "
        f"{slow_chosen.worse * 1e12:.1f} ps ({slow_chosen.worse_edge}) at {REPORT_CORNER}")
    tables = [format_table(CHOICE_CORNER, typical, chosen.wp_nm),
              format_table(f"{REPORT_CORNER}, not used for the choice", slow, chosen.wp_nm)]
    return tables, summary, len(typical) + len(slow)


def run_netlist(folder, library, jobs, netlist):
    ports, subcircuit = read_subcircuit(netlist)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        points = list(pool.map(
            lambda corner: simulate_netlist(folder, library, corner, netlist, ports, subcircuit),
            CORNERS))
    tables = [format_table(corner, [point]) for corner, point in zip(CORNERS, points)]
    return tables, f"netlist: {netlist}", len(points)


def main(argv=None):
    arguments = parse_arguments(argv)
    start = time.monotonic()
    try:
        check_grid(coarse_grid(SWEEP_NM, COARSE_STEP_NM), WP_LIMITS_NM, "Wp")
        library, spiceinit = kit_models([section for section, *_ in CORNERS.values()])
        folder = run_folder(arguments.out, spiceinit)
        if arguments.netlist:
            tables, summary, runs = run_netlist(folder, library, arguments.jobs,
                                                arguments.netlist.resolve())
        else:
            tables, summary, runs = run_sweep(folder, library, arguments.jobs)
    except SimulationError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    report = "\n\n".join([
        f"{CELL} FO4, Wn {microns(WN_NM)}, L {microns(LENGTH_NM)}, "
        f"delays from the driver output at VDD/2 to Y at VDD/2",
        *tables,
        f"{summary}\n{runs} transient runs, {time.monotonic() - start:.1f} s",
    ]) + "\n"
    (folder / "sizing.txt").write_text(report)
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
