import argparse
import itertools
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from keenlift import liberty, logic, rawfile, waveform
from keenlift.library import CELLS
from keenlift.ngspice import KIT, MODEL_LIBRARY, OPTIONS

# TABLE INDICES
# One grid serves both corners, as in the kit's own files. The slews run from a fast
# edge at typ_0p60V_25C to a one-times cell at its largest load at slow_0p54V_m40C.
# Loads are for drive 1 and scale with the drive.
SLEW_INDEX_NS = (0.04, 0.12, 0.35, 1.0, 3.0, 9.0, 27.0)
LOAD_INDEX_FF = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0)
CONSTRAINT_INDEX_NS = (0.12, 1.0, 9.0)

SLEW_LOW, SLEW_HIGH = 0.2, 0.8
DELAY_LEVEL = 0.5
RAMP_START = 100e-12  # s, input held at its first level before the ramp

# SIMULATION
STEPS_PER_WINDOW = 1000
FINE_STEPS = 8  # more steps for a point whose output edge was sampled too coarsely
PROBE_WINDOW_RAMPS = 100  # first probe window in full-swing ramps of the slowest slew
PROBE_WIDENINGS = 6  # times the probe window may double
OUTPUT_SETTLE = 0.01  # of the output's supply
ENERGY_SETTLE = 0.02  # of the probe load's CV^2 at the output's supply
SIMULATOR = ("ngspice", "-b")
FAILURE = re.compile(r"error|aborted|timestep too small|singular matrix|could not find", re.IGNORECASE)


class CharacteriseError(Exception):
    pass


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict, hash=False, compare=False)

    def supply(self, pin):
        if pin == "VSS":
            return 0.0
        if pin == "VDD":
            return self.vdd
        key = pin.lower()
        if key not in self.params:
            raise CharacteriseError(f"corner {self.name} gives no voltage for supply {pin} "
                                    f"(no {key} in its params)")
        try:
            return float(self.params[key])
        except (TypeError, ValueError):
            raise CharacteriseError(f"corner {self.name}: {key} = {self.params[key]!r} is not a voltage") from None


def read_corners(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), dict(entry.get("params", {}))))
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{path}: corner without name, process, vdd and temp") from None
    if not corners:
        raise CharacteriseError(f"{path}: no [[corner]]")
    return corners


def pdk_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    ngspice = Path(root) / KIT / "libs.tech" / "ngspice"
    library = ngspice / "models" / MODEL_LIBRARY
    osdi = sorted((ngspice / "osdi").glob("*.osdi"))
    if not library.is_file() or not osdi:
        raise CharacteriseError(f"device models missing under {ngspice}")
    return library, osdi


# NETLIST

def subcircuit_ports(netlist, cell):
    text = Path(netlist).read_text() if Path(netlist).is_file() else None
    if text is None:
        raise CharacteriseError(f"{netlist}: missing; run signoff extract first")
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CharacteriseError(f"{netlist}: no .subckt {cell}")
    return [port for port in match.group(1).split() if "=" not in port]


def node(pin):
    return "0" if pin == "VSS" else pin.lower()


def sources(spec):
    """Supplies that get a voltage source; VSS is the ground node itself."""
    return [supply for supply in spec.supplies if supply != "VSS"]


def pin_voltage(spec, corner, pin):
    """Voltage of the supply that a signal pin swings to."""
    return corner.supply(spec.supply_of(pin))


def check_supplies(cells, corners):
    """Fail before any simulation if a corner leaves a supply of a cell without a voltage."""
    for corner, cell in itertools.product(corners, cells):
        for supply in sources(CELLS[cell]):
            corner.supply(supply)


# JOBS

@dataclass
class Job:
    folder: Path
    title: str
    body: list  # deck lines above .control
    runs: list = field(default_factory=list)  # (name, analysis line, parameters, stop time)
    vectors: str = ""

    def deck(self):
        control = ["set num_threads=1"]
        for name, analysis, parameters, _ in self.runs:
            control += [f"alterparam {key}={value:.6e}" for key, value in parameters.items()]
            if parameters:
                control.append("reset")
            control += [analysis, f"write {name}.raw {self.vectors}", "destroy all"]
        control.append("quit")
        return "\n".join([f"* {self.title}", *self.body, ".control", *control, ".endc", ".end", ""])


def spiceinit(osdi):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"


def run_job(job, osdi, simulator=SIMULATOR):
    """Run one ngspice process and return the vectors of each of its runs."""
    job.folder.mkdir(parents=True, exist_ok=True)
    for stale in job.folder.glob("*.raw"):
        stale.unlink()
    (job.folder / ".spiceinit").write_text(spiceinit(osdi))
    (job.folder / "deck.sp").write_text(job.deck())
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([*simulator, "deck.sp"], cwd=job.folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise CharacteriseError(f"{simulator[0]} not found") from None
    log = job.folder / "deck.log"
    log.write_text(result.stdout)

    # ngspice may exit 0 after a failed analysis, so its log and files are read too
    failures = [line.strip() for line in result.stdout.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit {result.returncode}"
        raise CharacteriseError(f"{job.title}: ngspice: {reason} (see {log})")

    vectors = {}
    for name, _, _, stop in job.runs:
        try:
            data = rawfile.read(job.folder / f"{name}.raw")
        except rawfile.RawError as error:
            raise CharacteriseError(f"{job.title}: {error}") from None
        if stop is not None:
            end = data.get("time", [0.0])[-1]
            if abs(end - stop) > 1e-6 * stop:
                raise CharacteriseError(f"{job.title}: run {name} stopped at {end:.4g} s, "
                                        f"not at {stop:.4g} s (see {log})")
        vectors[name] = data
    return vectors


# BENCH TEXT

def bench_body(cell, corner, netlist, library, drives, loads):
    """Lines that place the cell with its supplies, input sources and load capacitors."""
    ports = subcircuit_ports(netlist, cell)
    spec = CELLS[cell]
    if set(ports) != set(spec.directions()):
        raise CharacteriseError(f"{netlist}: ports {' '.join(ports)} differ from the library's")
    lines = [f".lib {library} mos_{corner.process}",
             f".temp {corner.temp:g}",
             f".option {OPTIONS}",
             f".include {Path(netlist).resolve()}",
             ".param ramp=1e-10 load=1e-15",
             f"x0 {' '.join(node(port) for port in ports)} {cell}"]
    for supply in sources(spec):
        lines.append(f"vsup_{node(supply)} {node(supply)} 0 {corner.supply(supply):g}")
    for pin, source in drives.items():
        lines.append(f"vin_{node(pin)} {node(pin)} 0 {source}")
    for pin, value in loads.items():
        lines.append(f"cload_{node(pin)} {node(pin)} 0 {value}")
    return lines


def ramp_source(low, high, rising):
    first, last = (low, high) if rising else (high, low)
    return f"pwl(0 {first:g} {RAMP_START:.3e} {first:g} '{RAMP_START:.3e}+ramp' {last:g})"


def transient(window, steps=STEPS_PER_WINDOW):
    """The tran line for a window, and the stop time exactly as ngspice reads it."""
    stop = float(f"{window:.4e}")
    step = float(f"{stop / steps:.4e}")
    return f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", stop


def full_ramp(slew):
    """Full-swing time of a straight ramp whose 20-80 time is `slew`."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def probe_vectors(spec, arc):
    names = ["v(" + node(arc.related) + ")", "v(" + node(arc.output) + ")"]
    names += [f"i(vsup_{node(supply)})" for supply in sources(spec)]
    names.append(f"i(vin_{node(arc.related)})")
    return " ".join(names)


# RUN PLAN

@dataclass(frozen=True)
class ArcRun:
    cell: str
    arc: logic.Arc
    input_rises: bool
    side_state: tuple
    corner: Corner

    @property
    def key(self):
        side = "_".join(f"{pin}{level}" for pin, level in self.side_state) or "alone"
        edge = "rise" if self.input_rises else "fall"
        return f"{self.arc.related}_{edge}_{self.arc.output}_{side}"

    def folder(self, work):
        return Path(work) / self.corner.name / self.cell / self.key

    def drives(self, corner):
        spec = CELLS[self.cell]
        drives = {pin: f"{pin_voltage(spec, corner, pin) if level else 0.0:g}"
                  for pin, level in self.side_state}
        drives[self.arc.related] = ramp_source(0.0, pin_voltage(spec, corner, self.arc.related),
                                               self.input_rises)
        return drives


def load_index(spec):
    return tuple(value * spec.drive for value in LOAD_INDEX_FF)


def first_probe_window():
    return RAMP_START + PROBE_WINDOW_RAMPS * full_ramp(SLEW_INDEX_NS[-1] * 1e-9)


def probe_job(run, netlist, library, work, window):
    spec = CELLS[run.cell]
    loads = {pin: "{load}" for pin in spec.outputs()}
    body = bench_body(run.cell, run.corner, netlist, library, run.drives(run.corner), loads)
    analysis, stop = transient(window)
    runs = []
    for name, slew in (("probe_fast", SLEW_INDEX_NS[0]), ("probe_slow", SLEW_INDEX_NS[-1])):
        parameters = {"ramp": full_ramp(slew * 1e-9), "load": load_index(spec)[-1] * 1e-15}
        runs.append((name, analysis, parameters, stop))
    return Job(run.folder(work) / "probe", f"{run.cell} {run.key} {run.corner.name} probe",
               body, runs, probe_vectors(spec, run.arc))


class Unsettled(CharacteriseError):
    pass


@dataclass(frozen=True)
class Settling:
    tail: float  # s after the ramp until output and energy have settled
    output_tail: float  # s after the ramp until the output alone has settled
    window: float = None  # s, the probe window that settled


def internal_energy(data, spec, corner, leakage_power):
    """Energy from the supplies since time zero, less leakage, at each simulator point."""
    time_points = rawfile.vector(data, "time")
    power = -leakage_power * np.ones_like(time_points)
    for supply in sources(spec):
        power -= corner.supply(supply) * rawfile.vector(data, f"i(vsup_{node(supply)})")
    steps = np.diff(time_points) * (power[1:] + power[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def settle_tail(run, vectors, leakage_power=0.0):
    """Times after the end of the ramp that the slower probe needs to settle.

    The output must come within 1% of its rail, and the energy from the supplies, less
    leakage, within 2% of the load's CV^2 of its value at the end of the window. The
    energy catches inner nodes that are still moving after the output has settled. A
    window whose energy still drifts by half that over its second half is too short.
    """
    spec = CELLS[run.cell]
    output = node(run.arc.output)
    rises = run.arc.output_edge(run.input_rises) == "rise"
    swing = pin_voltage(spec, run.corner, run.arc.output)
    energy_tolerance = ENERGY_SETTLE * load_index(spec)[-1] * 1e-15 * swing ** 2
    where = f"{run.cell} {run.key} {run.corner.name}"
    tail = output_tail = 0.0
    for name, slew in (("probe_fast", SLEW_INDEX_NS[0]), ("probe_slow", SLEW_INDEX_NS[-1])):
        data = vectors[name]
        time_points, values = data["time"], data[f"v({output})"]
        target = swing if rises else 0.0
        away = abs(values - target) > OUTPUT_SETTLE * swing
        if away[-1]:
            raise Unsettled(f"{where}: output does not settle in the probe window "
                            f"of {time_points[-1] * 1e6:.3g} us")
        energy = internal_energy(data, spec, run.corner, leakage_power)
        half = int(np.searchsorted(time_points, time_points[-1] / 2))
        if abs(energy[-1] - energy[half]) > energy_tolerance / 2:
            raise Unsettled(f"{where}: supply energy still drifts at the end of the probe window "
                            f"of {time_points[-1] * 1e6:.3g} us")
        energy_away = abs(energy - energy[-1]) > energy_tolerance
        ramp_end = RAMP_START + full_ramp(slew * 1e-9)
        output_last = int(away.nonzero()[0][-1]) + 1 if away.any() else 0
        energy_last = int(energy_away.nonzero()[0][-1]) + 1 if energy_away.any() else 0
        output_tail = max(output_tail, time_points[output_last] - ramp_end)
        tail = max(tail, time_points[max(output_last, energy_last)] - ramp_end)
    least = full_ramp(SLEW_INDEX_NS[0] * 1e-9)
    return Settling(max(tail, least), max(output_tail, least))


def probe(run, netlist, library, work, osdi, leakage_power):
    """Settling of one run, with the probe window doubled until the probes settle."""
    window = first_probe_window()
    for widening in range(PROBE_WIDENINGS + 1):
        vectors = run_job(probe_job(run, netlist, library, work, window), osdi)
        try:
            return replace(settle_tail(run, vectors, leakage_power), window=window)
        except Unsettled:
            if widening == PROBE_WIDENINGS:
                raise
        window *= 2


def table_points():
    return list(itertools.product(range(len(SLEW_INDEX_NS)), range(len(LOAD_INDEX_FF))))


def table_job(run, netlist, library, work, tail, points=None, fine=False):
    spec = CELLS[run.cell]
    loads = {pin: "{load}" for pin in spec.outputs()}
    body = bench_body(run.cell, run.corner, netlist, library, run.drives(run.corner), loads)
    steps = STEPS_PER_WINDOW * (FINE_STEPS if fine else 1)
    runs = []
    for row, column in points or table_points():
        ramp = full_ramp(SLEW_INDEX_NS[row] * 1e-9)
        load = load_index(spec)[column]
        analysis, stop = transient(RAMP_START + ramp + 2 * tail, steps)
        runs.append((f"point_{row}_{column}", analysis, {"ramp": ramp, "load": load * 1e-15}, stop))
    return Job(run.folder(work) / ("table_fine" if fine else "table"),
               f"{run.cell} {run.key} {run.corner.name}", body, runs, probe_vectors(spec, run.arc))


def leakage_job(cell, corner, netlist, library, work):
    spec = CELLS[cell]
    inputs = spec.inputs()
    states = list(itertools.product((0, 1), repeat=len(inputs)))
    drives = {pin: "{level_" + pin.lower() + "}" for pin in inputs}
    body = bench_body(cell, corner, netlist, library, drives, {})
    # ngspice 45 reads past the end of a bare .param line and fails now and then
    if inputs:
        body.insert(4, ".param " + " ".join(f"level_{pin.lower()}=0" for pin in inputs))
    runs = []
    for index, state in enumerate(states):
        parameters = {f"level_{pin.lower()}": pin_voltage(spec, corner, pin) * level
                      for pin, level in zip(inputs, state)}
        runs.append((f"state_{index}", "op", parameters, None))
    vectors = [f"i(vsup_{node(supply)})" for supply in sources(spec)]
    vectors += [f"i(vin_{node(pin)})" for pin in inputs]
    return Job(Path(work) / corner.name / cell / "leakage", f"{cell} {corner.name} leakage",
               body, runs, " ".join(vectors)), states


def static_power(data, cell, corner, state):
    """Power that every source gives in one settled state, by power pin.

    The gate leakage of an input that is held high is booked to the supply that the pin
    swings to, because that supply drives it in a circuit.
    """
    spec = CELLS[cell]
    power = {}
    for supply in sources(spec):
        power[supply] = -corner.supply(supply) * float(rawfile.vector(data, f"i(vsup_{node(supply)})")[0])
    for pin, level in zip(spec.inputs(), state):
        supply = spec.supply_of(pin)
        power[supply] -= (pin_voltage(spec, corner, pin) * level
                          * float(rawfile.vector(data, f"i(vin_{node(pin)})")[0]))
    return power


# MEASURES

@dataclass
class PointResult:
    delay: float  # s
    transition: float  # s
    energy: float  # J, internal: supplies less leakage and the load's CV^2
    input_charge: float  # C, drawn from the input source, signed
    supply_energy: dict = field(default_factory=dict)  # power pin -> J, the same split by supply


def supply_energy(data, spec, corner, start, stop):
    """Energy drawn from each power pin between two times."""
    energy = {}
    for supply in sources(spec):
        current = rawfile.vector(data, f"i(vsup_{node(supply)})")
        energy[supply] = -corner.supply(supply) * waveform.integral(data["time"], current, start, stop)
    return energy


def measure_point(run, data, load, leakage_power, edge_data=None):
    """Figures of one table point; delay and slew come from edge_data where it is given.

    leakage_power holds the settled power of the final state by power pin. Each supply's
    energy loses its own leakage, and the supply of the output loses the load's CV^2 on a
    rising output.
    """
    spec = CELLS[run.cell]
    output_rises = run.arc.output_edge(run.input_rises) == "rise"
    input_swing = pin_voltage(spec, run.corner, run.arc.related)
    output_swing = pin_voltage(spec, run.corner, run.arc.output)
    edge_data = data if edge_data is None else edge_data
    delay, transition = waveform.edge(rawfile.vector(edge_data, "time"),
                                      rawfile.vector(edge_data, f"v({node(run.arc.related)})"),
                                      rawfile.vector(edge_data, f"v({node(run.arc.output)})"),
                                      input_swing, output_swing, run.input_rises, output_rises,
                                      RAMP_START, SLEW_LOW, SLEW_HIGH, DELAY_LEVEL)

    time_points = rawfile.vector(data, "time")
    stop = float(time_points[-1])
    energy = supply_energy(data, spec, run.corner, RAMP_START, stop)
    if set(leakage_power) != set(energy):
        raise CharacteriseError(f"{run.cell}: leakage is given for {' '.join(sorted(leakage_power))}, "
                                f"the supplies are {' '.join(sorted(energy))}")
    for supply in energy:
        energy[supply] -= leakage_power[supply] * (stop - RAMP_START)
    if output_rises:
        energy[spec.supply_of(run.arc.output)] -= load * output_swing ** 2
    current = rawfile.vector(data, f"i(vin_{node(run.arc.related)})")
    charge = -waveform.integral(time_points, current, 0.0, stop)
    return PointResult(delay, transition, sum(energy.values()), charge, energy)


def slowest(tables):
    """Per table point, the side state whose delay is largest; its slew and energy go with it."""
    if not tables:
        raise CharacteriseError("no side state to choose from")
    shape = {(len(table), len(table[0])) for table in tables}
    if len(shape) != 1:
        raise CharacteriseError("side-state tables differ in size")
    rows, columns = shape.pop()
    return [[max((table[row][column] for table in tables), key=lambda point: point.delay)
             for column in range(columns)] for row in range(rows)]


def boundary(passes, fails_at, passes_at, resolution, steps=40):
    """Bisect between a value that fails and one that passes down to `resolution`.

    For a setup or hold time, `passes(value)` runs the cell with that separation and says
    whether it stored the data. Both ends are tried first, and a search that runs out of
    steps fails rather than returning its last guess.
    """
    if passes(fails_at):
        raise CharacteriseError(f"the cell already works at {fails_at:g}, so there is no boundary")
    if not passes(passes_at):
        raise CharacteriseError(f"the cell does not work at {passes_at:g}")
    low, high = fails_at, passes_at
    for _ in range(steps):
        if abs(high - low) <= resolution:
            return high
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    raise CharacteriseError(f"no boundary to {resolution:g} after {steps} steps")


def largest_leakage(states):
    """The state whose power, summed over the supplies, is largest."""
    if not states:
        raise CharacteriseError("no leakage state")
    return max(states, key=lambda item: sum(item[1].values()))


# CHARACTERISATION

def plan(cells, corners):
    runs = []
    for corner in corners:
        for cell in cells:
            spec = CELLS[cell]
            for output in spec.outputs():
                for arc in logic.arcs(spec.functions[output], output, spec.inputs()):
                    for input_rises, side in itertools.product((True, False), arc.side_states):
                        runs.append(ArcRun(cell, arc, input_rises, side, corner))
    return runs


def measure_points(run, vectors, leakage_power, points, edges=None):
    """Results by (row, column), and the points whose output edge was too coarsely sampled."""
    results, coarse = {}, []
    for row, column in points:
        name = f"point_{row}_{column}"
        load = load_index(CELLS[run.cell])[column]
        try:
            results[(row, column)] = measure_point(run, vectors[name], load * 1e-15, leakage_power,
                                                   None if edges is None else edges[name])
        except waveform.CoarseEdge as error:
            if edges is not None:
                raise CharacteriseError(f"{run.cell} {run.key} {run.corner.name} {name}: {error}, "
                                        f"also at the finer step") from None
            coarse.append((row, column))
        except (waveform.MeasureError, rawfile.RawError) as error:
            raise CharacteriseError(f"{run.cell} {run.key} {run.corner.name} {name}: {error}") from None
    return results, coarse


def grid(results):
    return [[results[(row, column)] for column in range(len(LOAD_INDEX_FF))]
            for row in range(len(SLEW_INDEX_NS))]


def characterise(cells, corners, extracted, lef, work, jobs):
    """Liberty views of the cells at each corner, the number of arc runs and notes on the runs."""
    check_supplies(cells, corners)
    library, osdi = pdk_files()
    netlist = {cell: Path(extracted) / f"{cell}.spice" for cell in cells}
    timed = [cell for cell in cells if CELLS[cell].outputs()]
    runs = plan(timed, corners)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # leakage
        leakage_futures = {}
        for corner, cell in itertools.product(corners, timed):
            job, states = leakage_job(cell, corner, netlist[cell], library, work)
            leakage_futures[(cell, corner.name)] = (corner, states, pool.submit(run_job, job, osdi))
        leakage = {}
        for (cell, name), (corner, states, future) in leakage_futures.items():
            results = future.result()
            leakage[(cell, name)] = [(state, static_power(results[f"state_{index}"], cell, corner, state))
                                     for index, state in enumerate(states)]

        # probes
        final_power = {run: dict(leakage[(run.cell, run.corner.name)])[final_state(run)] for run in runs}
        probe_futures = [pool.submit(probe, run, netlist[run.cell], library, work, osdi,
                                     sum(final_power[run].values()))
                         for run in runs]
        probes = {run: future.result() for run, future in zip(runs, probe_futures)}

        # tables
        table_futures = [pool.submit(run_job, table_job(run, netlist[run.cell], library, work, probes[run].tail),
                                     osdi) for run in runs]
        vectors, results, coarse = {}, {}, {}
        for run, future in zip(runs, table_futures):
            vectors[run] = future.result()
            results[run], coarse[run] = measure_points(run, vectors[run], final_power[run], table_points())

        # coarse edges again
        # ngspice's own steps on such an edge are shorter than the window's largest step, so a
        # finer step helps only in a window that ends once the output has settled. Energy and
        # input charge still come from the whole window.
        fine_futures = {run: pool.submit(run_job, table_job(run, netlist[run.cell], library, work,
                                                            probes[run].output_tail, coarse[run], fine=True),
                                         osdi)
                        for run in runs if coarse[run]}
        for run, future in fine_futures.items():
            fine, _ = measure_points(run, vectors[run], final_power[run], coarse[run], edges=future.result())
            results[run].update(fine)
        measured = {run: grid(results[run]) for run in runs}

    libraries = {corner.name: assemble(corner, corners, cells, runs, measured, leakage, lef)
                 for corner in corners}
    notes = []
    first = first_probe_window()
    for run in runs:
        settling = probes[run]
        where = f"{run.cell} {run.key} {run.corner.name}"
        if settling.window > first:
            notes.append(f"{where}: probe window widened to {settling.window * 1e6:.3g} us, "
                         f"tail {settling.tail * 1e6:.3g} us")
        if coarse[run]:
            names = " ".join(f"point_{row}_{column}" for row, column in coarse[run])
            notes.append(f"{where}: {names} again with {FINE_STEPS} times the steps")
    return libraries, len(runs), notes


def final_state(run):
    spec = CELLS[run.cell]
    levels = dict(run.side_state)
    levels[run.arc.related] = 1 if run.input_rises else 0
    return tuple(levels[pin] for pin in spec.inputs())


def cell_area(lef, cell):
    path = Path(lef) / f"{cell}.lef"
    try:
        match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.MULTILINE)
    except OSError:
        raise CharacteriseError(f"{path}: missing LEF") from None
    if not match:
        raise CharacteriseError(f"{path}: no SIZE")
    return float(match.group(1)) * float(match.group(2))


def when(pins, state):
    return "&".join(pin if level else f"!{pin}" for pin, level in zip(pins, state))


def voltage_range(spec, corners, pin):
    values = [pin_voltage(spec, corner, pin) for corner in corners]
    return min(values), max(values)


def assemble(corner, corners, cells, runs, measured, leakage, lef):
    """One corner's library. A level shifter's voltage ranges span all the corners."""
    cell_views = []
    voltages = {}
    for cell in cells:
        spec = CELLS[cell]
        voltages.update({supply: corner.supply(supply) for supply in sources(spec) if supply != "VDD"})
        view = liberty.CellView(cell, cell_area(lef, cell), dict(spec.supplies), dict(spec.liberty),
                                level_shifter=spec.level_shifter)
        if not spec.outputs():
            cell_views.append(view)
            continue

        states = leakage[(cell, corner.name)]
        split = len(spec.power_pins()) > 1
        view.leakage = [(when(spec.inputs(), state), sum(power.values()) * 1e12) for state, power in states]
        if split:
            view.supply_leakage = [(when(spec.inputs(), state), supply, power[supply] * 1e12)
                                   for state, power in states for supply in spec.power_pins()]
        view.cell_leakage = sum(largest_leakage(states)[1].values()) * 1e12
        loads = load_index(spec)

        charges = {pin: {"rise": [], "fall": []} for pin in spec.inputs()}
        for output in spec.outputs():
            pin_view = liberty.PinView(output, "output", function=spec.functions[output],
                                       power=spec.supply_of(output), ground=spec.ground_pin())
            pin_view.max_capacitance = loads[-1] * 1e-3
            if spec.level_shifter:
                pin_view.voltage_range = voltage_range(spec, corners, output)
            for arc in logic.arcs(spec.functions[output], output, spec.inputs()):
                timing = liberty.TimingView(arc.related, arc.sense, SLEW_INDEX_NS,
                                            tuple(load * 1e-3 for load in loads))
                for input_rises in (True, False):
                    tables = [measured[run] for run in runs
                              if run.cell == cell and run.corner == corner
                              and run.arc == arc and run.input_rises == input_rises]
                    chosen = slowest(tables)
                    edge = arc.output_edge(input_rises)
                    timing.tables[f"cell_{edge}"] = [[point.delay * 1e9 for point in row] for row in chosen]
                    timing.tables[f"{edge}_transition"] = [[point.transition * 1e9 for point in row]
                                                           for row in chosen]
                    timing.energy[f"{edge}_power"] = [[point.energy * 1e12 for point in row]
                                                      for row in chosen]
                    for supply in spec.power_pins() if split else ():
                        timing.supply_energy.setdefault(supply, {})[f"{edge}_power"] = [
                            [point.supply_energy[supply] * 1e12 for point in row] for row in chosen]

                    # The pin charge is the largest over side states, not that of the slowest
                    # state, because another state can load the input more.
                    row, column = len(chosen) // 2, len(chosen[0]) // 2
                    charges[arc.related]["rise" if input_rises else "fall"].extend(
                        abs(table[row][column].input_charge) for table in tables)
                pin_view.timing.append(timing)
            view.pins.append(pin_view)

        input_views = []
        for pin in spec.inputs():
            pin_view = liberty.PinView(pin, "input", power=spec.supply_of(pin), ground=spec.ground_pin())
            if not charges[pin]["rise"] or not charges[pin]["fall"]:
                raise CharacteriseError(f"{cell}: input {pin} has no arc to measure its capacitance")
            swing = pin_voltage(spec, corner, pin)
            pin_view.rise_capacitance = max(charges[pin]["rise"]) / swing * 1e12
            pin_view.fall_capacitance = max(charges[pin]["fall"]) / swing * 1e12
            pin_view.max_transition = SLEW_INDEX_NS[-1]
            if spec.level_shifter:
                pin_view.voltage_range = voltage_range(spec, corners, pin)
            input_views.append(pin_view)
        view.pins[:0] = input_views
        cell_views.append(view)

    return liberty.LibraryView(f"lift_{corner.name}", corner.name, corner.process, corner.vdd,
                               corner.temp, cell_views, voltages)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the extracted cells into NLDM Liberty.")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--limits", default="signoff/lift.limits.toml", help="corners")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="views/lef")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--out", default="build/views/lib")
    parser.add_argument("cells", nargs="*", help="default: every cell of the library")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    cells = args.cells or list(CELLS)
    unknown = [cell for cell in cells if cell not in CELLS]
    if unknown:
        parser.error(f"not in the library: {' '.join(unknown)}")

    start = time.monotonic()
    try:
        corners = read_corners(args.limits)
        libraries, count, notes = characterise(cells, corners, args.extracted, args.lef, args.work, args.jobs)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for view in libraries.values():
            target = out / f"{view.name}.lib"
            target.write_text(liberty.write(view, SLEW_INDEX_NS, tuple(load * 1e-3 for load in LOAD_INDEX_FF),
                                            CONSTRAINT_INDEX_NS))
            print(target)
        for note in notes:
            print(note)
    except (CharacteriseError, logic.LogicError, liberty.LibertyWriteError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterised {len(cells)} cells at {len(corners)} corners, {count} arc runs, "
          f"-j {args.jobs}, {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
