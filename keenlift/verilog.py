import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from keenlift.liberty_reader import LibertyError, read_liberty, read_table
from keenlift.logic import FunctionParser, evaluate, pins_of, verilog_expression

SEQUENTIAL = ("ff", "latch", "statetable", "ff_bank", "latch_bank")
SUPPLY_KINDS = ("primary_power", "primary_ground")
TIME_UNITS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}  # in ns


# FUNCTIONS
def function_tree(text, names=None, line=None, source="liberty", attribute="function", role="an input pin"):
    def fail(problem):
        return LibertyError(f"{attribute} {text!r}: {problem}", line, source)

    tree = FunctionParser(text, fail).parse()
    unknown = sorted(pins_of(tree) - set(names)) if names is not None else []
    if unknown:
        raise fail(f"{', '.join(unknown)} is not {role} of the cell")
    return tree


def verilog_function(text, inputs=None, line=None, source="liberty"):
    return verilog_expression(function_tree(text, inputs, line, source))


def power_down_condition(cell, pin, group, supplies):
    found = group.attributes_named("power_down_function")
    if not found:
        raise group.error(f"output {pin} of {cell.args[0]} has no power_down_function, "
                          f"which a cell with pg_pin groups needs")
    if len(found) > 1:
        raise group.error(f"output {pin} of {cell.args[0]} gives power_down_function {len(found)} times",
                          found[1].line)
    attribute = found[0]
    tree = function_tree(attribute.value, [name for name, _ in supplies], attribute.line, cell.source,
                         "power_down_function", "a pg_pin")
    if evaluate(tree, {name: kind == "primary_power" for name, kind in supplies}):
        raise group.error(f"power_down_function of {pin} in {cell.args[0]} holds with every supply on",
                          attribute.line)
    return verilog_expression(tree)


# PINS
def signal_pins(cell):
    outputs, inputs = [], []
    for group in cell.subgroups:
        if group.name in ("bus", "bundle"):
            raise cell.error(f"{cell} has a {group.name} group, which is not converted", group.line)
        if group.name != "pin" or group.attribute("pg_type", None) is not None:
            continue
        direction = group.attribute("direction").lower()
        if direction not in ("input", "output"):
            raise cell.error(f"{group} of {cell} has direction {direction}, which is not converted", group.line)
        for name in group.args:
            (outputs if direction == "output" else inputs).append((name, group))
    return outputs, inputs


def supply_pins(cell):
    supplies = []
    for group in cell.subgroups:
        written_as_pin = group.name == "pin" and group.attribute("pg_type", None) is not None
        if group.name != "pg_pin" and not written_as_pin:
            continue
        kind = group.attribute("pg_type")
        if kind not in SUPPLY_KINDS:
            raise group.error(f"{group} of {cell} has pg_type {kind}, which is not converted")
        supplies += [(name, kind) for name in group.args]
    return supplies


def check_combinational(cell):
    for name in SEQUENTIAL:
        if cell.groups(name):
            raise cell.error(f"{cell} has a {name} group; sequential models are not written yet",
                             cell.groups(name)[0].line)
    outputs, inputs = signal_pins(cell)
    for _, pin in outputs + inputs:
        for timing in pin.groups("timing"):
            kind = timing.attribute("timing_type", "combinational")
            if kind != "combinational":
                raise timing.error(f"{cell} has a {kind} arc; only combinational arcs are written")
            if timing.attribute("when", None) is not None:
                raise timing.error(f"{cell} has a conditional arc (when), which is not written yet")


# DELAYS
@dataclass
class Entry:
    table: str  # cell_rise or cell_fall
    row: int  # along index_1
    column: int  # along index_2
    value: float  # ns
    low: float  # ns, least entry of the table
    high: float  # ns, largest entry of the table


@dataclass
class SpecifyPath:
    input: str
    output: str
    rise: Entry
    fall: Entry


def time_unit_ns(library):
    unit = library.attribute("time_unit", "1ns").replace(" ", "")
    if unit not in TIME_UNITS:
        raise library.error(f"time_unit {unit} is not one of {', '.join(TIME_UNITS)}")
    return TIME_UNITS[unit]


def middle_entry(timing, name, scale):
    table = read_table(timing, name)
    row, column = len(table.index_1) // 2, len(table.index_2) // 2
    return Entry(name, row, column, table.entry(row, column) * scale, table.low() * scale, table.high() * scale)


def specify_paths(cell):
    check_combinational(cell)
    scale = time_unit_ns(cell.root())
    outputs, inputs = signal_pins(cell)
    input_names = [name for name, _ in inputs]
    paths = []
    for output, pin in outputs:
        for timing in pin.groups("timing"):
            related = timing.attribute("related_pin").split()
            for name in related:
                if name not in input_names:
                    raise timing.error(f"related_pin {name} of {cell} is not an input pin")
                if any(path.input == name and path.output == output for path in paths):
                    raise timing.error(f"{cell} has two arcs from {name} to {output}")
            rise, fall = middle_entry(timing, "cell_rise", scale), middle_entry(timing, "cell_fall", scale)
            paths += [SpecifyPath(name, output, rise, fall) for name in related]
    return paths


def delay_text(entry):
    # The written value must stay within the table's range, which rounding to
    # 1 ps can break when the middle entry is also an end of the range.
    for digits in range(3, 10):
        text = f"{entry.value:.{digits}f}"
        if entry.low <= float(text) <= entry.high:
            return text
    return repr(entry.value)


# MODELS
def model(cell):
    name = cell.args[0]
    library = cell.root()
    paths = specify_paths(cell)
    outputs, inputs = signal_pins(cell)
    supplies = supply_pins(cell)
    input_names = [pin for pin, _ in inputs]
    signals = ", ".join(pin for pin, _ in outputs + inputs)

    # Supply ports come first, so that the port list needs no comma inside the ifdef.
    lines = [f"// {name}: generated by keenlift/verilog.py from Liberty {library.args[0]}",
             "`timescale 1ns/1ps",
             "`celldefine"]
    if supplies:
        names = ", ".join(supply for supply, _ in supplies)
        lines += [f"module {name} (", "`ifdef USE_POWER_PINS", f"  {names}{',' if signals else ''}", "`endif",
                  f"  {signals});"]
    else:
        lines.append(f"module {name} ({signals});")
    lines += [f"  output {pin};" for pin, _ in outputs] + [f"  input {pin};" for pin in input_names]

    functions, conditions = [], []
    for pin, group in outputs:
        if group.attribute("function", None) is None:
            raise group.error(f"output {pin} of {name} has no function")
        function = group.attributes_named("function")[0]
        functions.append((pin, verilog_function(function.value, input_names, function.line, cell.source)))
        if supplies or group.attributes_named("power_down_function"):
            conditions.append(power_down_condition(cell, pin, group, supplies))

    # The function is passed only while the power-down condition is exactly 0, so that
    # a supply at x or z gives x as well.
    if supplies:
        lines.append("`ifdef USE_POWER_PINS")
        lines += [f"  inout {supply};" for supply, _ in supplies]
        lines += [f"  assign {pin} = ({condition}) === 1'b0 ? {text} : 1'bx;"
                  for (pin, text), condition in zip(functions, conditions)]
        if functions:
            lines.append("`else")
    lines += [f"  assign {pin} = {text};" for pin, text in functions]
    if supplies:
        lines.append("`endif")

    if paths:
        lines.append("  specify")
        lines += [f"    ({path.input} => {path.output}) = ({delay_text(path.rise)}, {delay_text(path.fall)});"
                  for path in paths]
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def models(library):
    cells = library.groups("cell")
    if library.name != "library" or len(library.args) != 1:
        raise library.error("the file must hold one library (NAME) group")
    if not cells:
        raise library.error(f"{library} holds no cell")
    for cell in cells:
        if len(cell.args) != 1:
            raise cell.error("a cell group must have exactly one name")
    return {cell.args[0]: model(cell) for cell in cells}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Verilog models of the cells from the typical Liberty file.")
    parser.add_argument("--lib", required=True, help="typical Liberty file")
    parser.add_argument("--out", default="views/verilog")
    args = parser.parse_args(argv)
    try:
        texts = models(read_liberty(args.lib))
    except LibertyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        target = out / f"{name}.v"
        target.write_text(text)
        print(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
