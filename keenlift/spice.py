import re

PIN_NAMES = {"A", "B", "Y", "X", "D", "GATE", "Q", "HI", "LO", "VDD", "VSS", "VDDH"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SIZE = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnum])$", re.IGNORECASE)


class SpiceError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SpiceError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def size_metres(value, where):
    """A device size such as 0.52u or '520n', in metres. A bare number is refused."""
    match = SIZE.match(value.strip("'\""))
    if not match or match.group(2).lower() == "meg":
        raise SpiceError(f"{where}: size {value!r} has no SI prefix, so ngspice would read metres")
    metres = float(match.group(1)) * SCALE[match.group(2).lower()]
    if not 0.1e-6 <= metres <= 100e-6:
        raise SpiceError(f"{where}: size {value!r} is outside 0.1u to 100u")
    return metres


def subcircuits(text):
    """Map each subcircuit name to (ports, devices); a device is (name, nets, model, params)."""
    circuits, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise SpiceError(f"unexpected .subckt line: {line!r}")
            current = words[1]
            circuits[current] = ([w for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            if current is None:
                raise SpiceError(".ends without .subckt")
            current = None
        elif keyword[0] in "xm":
            if current is None:
                raise SpiceError(f"device outside a subcircuit: {line!r}")
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            if len(plain) < 2:
                raise SpiceError(f"device line without nets and model: {line!r}")
            circuits[current][1].append((words[0], plain[:-1], plain[-1], params))
        elif keyword.startswith("."):
            continue
        else:
            raise SpiceError(f"unparsed line: {line!r}")
    if current is not None:
        raise SpiceError(f"subcircuit {current} has no .ends")
    if not circuits:
        raise SpiceError("no subcircuit found")
    return circuits


def check_netlist(text):
    """Every MOS size carries its unit, and no inner net takes the name of a pin."""
    for name, (ports, devices) in subcircuits(text).items():
        taken = {p.upper() for p in ports} | PIN_NAMES
        for device, nets, model, params in devices:
            if "mos" in model.lower():
                for key in ("w", "l"):
                    if key not in params:
                        raise SpiceError(f"{name}.{device}: no {key}")
                    size_metres(params[key], f"{name}.{device}.{key}")
            for net in nets:
                if net not in ports and net.upper() in taken:
                    raise SpiceError(f"{name}: inner net {net} has the name of a pin")
