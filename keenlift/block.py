import re
from dataclasses import dataclass

from keenlift.library import CELLS


class BlockError(Exception):
    pass


@dataclass
class Row:
    name: str
    y: int
    orient: str


@dataclass
class Component:
    name: str
    master: str
    x: int
    y: int
    orient: str


def shifters():
    return {name for name, cell in CELLS.items() if cell.level_shifter}


# DEF

def read_def(text, source="DEF"):
    """Rows and placed components of a DEF file, in database units."""
    if not re.search(r"^\s*END DESIGN\b", text, re.M):
        raise BlockError(f"{source}: no END DESIGN, the file is cut off or is not DEF")

    rows = []
    for match in re.finditer(r"^\s*ROW\s+(\S+)\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(\S+)", text, re.M):
        rows.append(Row(match[1], int(match[3]), match[4]))
    if not rows:
        raise BlockError(f"{source}: no ROW statement")

    body = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END COMPONENTS", text, re.M | re.S)
    if not body:
        raise BlockError(f"{source}: no COMPONENTS section")
    components = []
    for entry in body[2].split(";"):
        if not entry.strip():
            continue
        head = re.match(r"\s*-\s+(\S+)\s+(\S+)", entry)
        place = re.search(r"\+\s+(?:PLACED|FIXED|FIRM|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", entry)
        if not head:
            raise BlockError(f"{source}: cannot read component entry '{' '.join(entry.split())}'")
        if not place:
            raise BlockError(f"{source}: component {head[1]} is not placed")
        components.append(Component(head[1], head[2], int(place[1]), int(place[2]), place[3]))
    if len(components) != int(body[1]):
        raise BlockError(f"{source}: COMPONENTS says {body[1]}, but {len(components)} entries were read")
    return rows, components


def check_shifter_rows(text, source="DEF"):
    """Every shifter starts on an even row (counted from the lowest) in orientation N or FN.

    Returns the names of the shifters that were checked. An even row has its VSS rail at the
    bottom edge, so a shifter there keeps VSS on both of its outer rails.
    """
    rows, components = read_def(text, source)
    ordered = sorted(rows, key=lambda row: row.y)
    index = {row.y: number for number, row in enumerate(ordered)}
    masters = shifters()
    checked, faults = [], []
    for component in components:
        if component.master not in masters:
            continue
        checked.append(component.name)
        number = index.get(component.y)
        if number is None:
            faults.append(f"{component.name} starts at y {component.y}, on no row")
        elif number % 2:
            faults.append(f"{component.name} starts on row {ordered[number].name}, an odd row")
        if component.orient not in ("N", "FN"):
            faults.append(f"{component.name} is placed {component.orient}, not N or FN")
    if not checked:
        raise BlockError(f"{source}: no shifter in the block")
    if faults:
        raise BlockError(f"{source}: " + "; ".join(faults))
    return checked


# NETLIST

def read_netlist(text, top, source="netlist"):
    """Ports, aliases and instances of one module of a flat structural netlist."""
    body = re.search(rf"^\s*module\s+{re.escape(top)}\b(.*?)^\s*endmodule", text, re.M | re.S)
    if not body:
        raise BlockError(f"{source}: no module {top}")
    code = re.sub(r"//[^\n]*|/\*.*?\*/", "", body[1], flags=re.S)
    header = re.match(r"\s*\((.*?)\)\s*;", code, re.S)
    if not header:
        raise BlockError(f"{source}: cannot read the port list of module {top}")
    code = code[header.end():]

    ports = {}
    for direction, names in re.findall(r"\b(input|output|inout)\b([^;]*);", code):
        if "[" in names:
            raise BlockError(f"{source}: bus port '{names.strip()}' is not read")
        for name in names.replace(",", " ").split():
            ports[_name(name)] = direction

    aliases = {}
    for left, right in re.findall(r"\bassign\s+(\S+)\s*=\s*(\S+)\s*;", code):
        aliases[_name(left)] = _name(right)

    instances = []
    statements = re.sub(r"\b(input|output|inout|wire|assign)\b[^;]*;", "", code)
    for statement in statements.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        match = re.fullmatch(r"(\S+)\s+(\\\S+|\w+)\s*\((.*)\)", statement, re.S)
        if not match:
            raise BlockError(f"{source}: cannot read '{' '.join(statement.split())}'")
        pins = {pin: _name(net) for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^)\s]+)\s*\)", match[3])}
        instances.append((_name(match[2]), match[1], pins))
    if not ports:
        raise BlockError(f"{source}: module {top} has no ports")
    return ports, aliases, instances


def _name(text):
    text = text.strip()
    return text[1:] if text.startswith("\\") else text


def check_lifted_outputs(text, top, source="netlist"):
    """Every output port is driven by the X of a shifter and by nothing else.

    Returns {port: shifter instance}. A cell that the library does not know fails, because its
    pin directions are unknown.
    """
    ports, aliases, instances = read_netlist(text, top, source)
    masters = shifters()
    drivers = {}
    for name, master, pins in instances:
        cell = CELLS.get(master)
        if cell is None:
            raise BlockError(f"{source}: instance {name} is a {master}, which the library does not hold")
        for pin, net in pins.items():
            if pin not in cell.directions():
                raise BlockError(f"{source}: {master} has no pin {pin} (instance {name})")
            if cell.directions()[pin] == "OUTPUT":
                drivers.setdefault(net, []).append((name, master, pin))

    outputs = [port for port, direction in ports.items() if direction == "output"]
    if not outputs:
        raise BlockError(f"{source}: module {top} has no output port")
    lifted, faults = {}, []
    for port in outputs:
        net = aliases.get(port, port)
        found = drivers.get(net, [])
        if len(found) != 1:
            faults.append(f"{port} has {len(found)} drivers")
            continue
        name, master, pin = found[0]
        if master not in masters or pin != "X":
            faults.append(f"{port} is driven by {name}/{pin} ({master}), not by a shifter's X")
            continue
        lifted[port] = name
    if faults:
        raise BlockError(f"{source}: " + "; ".join(faults))
    return lifted
