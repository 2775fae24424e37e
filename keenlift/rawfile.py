from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


def read(path):
    """Vectors of a real ngspice raw file (binary or ASCII) with one plot, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: missing ngspice output")
    data = path.read_bytes()

    # HEADER
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            form = line[:-1]
            break
        if line.startswith("\t") and "Variables" in header:
            fields = line.split()
            if len(fields) < 3:
                raise RawError(f"{path}: unparsed variable line {line!r}")
            names.append(fields[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: unparsed header line {line!r}")
        header[key.strip()] = value.strip()

    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count in the header") from None
    if "complex" in header.get("Flags", ""):
        raise RawError(f"{path}: complex data is not read")
    if count != len(names) or count < 1 or points < 1:
        raise RawError(f"{path}: header lists {len(names)} of {count} variables, {points} points")

    # DATA
    if form == "Binary":
        expected = count * points * 8
        if len(data) - position < expected:
            raise RawError(f"{path}: {len(data) - position} bytes of data, {expected} expected")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
        table = table.reshape(points, count)
    else:
        words = data[position:].decode("ascii", errors="replace").split()
        table = np.empty((points, count))
        try:
            for point in range(points):
                row = words[point * (count + 1):(point + 1) * (count + 1)]
                if len(row) != count + 1 or int(row[0]) != point:
                    raise ValueError
                table[point] = [float(word.split(",")[0]) for word in row[1:]]
        except (ValueError, IndexError):
            raise RawError(f"{path}: garbled value table near point {point}") from None

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: non-finite values")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def vector(vectors, name, path=""):
    key = name.lower()
    if key not in vectors:
        raise RawError(f"{path}: no vector {name}")
    return vectors[key]
