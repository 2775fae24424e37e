import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from keenlift.liberty_reader import LibertyError, read_liberty, read_table

SEQUENTIAL = ("ff", "latch", "statetable", "ff_bank", "latch_bank")
TIME_UNITS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}  # in ns


# FUNCTIONS
FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(\d+)|([!&*|+^()'])|(\S))")
OPERATORS = {"|": "|", "+": "|", "&": "&", "*": "&", "^": "^"}


class FunctionParser:
    # Liberty binds ^ tighter than & and Verilog the other way round, so the
    # expression is parsed into a tree and written with explicit parentheses.
    LEVELS = ("|", "&", "^")

    def __init__(self, text, fail):
        self.fail = fail
        self.tokens = []
        for word, number, operator, other in FUNCTION_TOKEN.findall(text):
            if other:
                raise fail(f"{other!r} is not converted")
            if number and number not in ("0", "1"):
                raise fail(f"the constant {number} is not converted")
            self.tokens.append(word or number or operator)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def parse(self):
        if not self.tokens:
            raise self.fail("the function is empty")
        tree = self.binary(0)
        if self.peek() is not None:
            raise self.fail(self.leftover(self.peek()))
        return tree

    def leftover(self, token):
        if token == "'":
            return "the postfix ' is not converted (write !A for A')"
        if token == ")":
            return "unbalanced )"
        return "operands joined by a space (AND) are not converted (write A & B)"

    def binary(self, level):
        if level == len(self.LEVELS):
            return self.unary()
        operator = self.LEVELS[level]
        operands = [self.binary(level + 1)]
        while self.peek() is not None and OPERATORS.get(self.peek()) == operator:
            self.position += 1
            operands.append(self.binary(level + 1))
        if len(operands) == 1:
            return operands[0]
        flat = []
        for operand in operands:
            flat += operand[1] if operand[0] == operator else [operand]
        return (operator, flat)

    def unary(self):
        token = self.peek()
        self.position += 1
        if token == "!":
            return ("~", self.unary())
        if token == "(":
            tree = self.binary(0)
            if self.peek() != ")":
                raise self.fail("missing )" if self.peek() is None else self.leftover(self.peek()))
            self.position += 1
            return tree
        if token in ("0", "1"):
            return ("const", token)
        if token is None or not re.fullmatch(r"[A-Za-z_]\w*", token):
            raise self.fail("an operand is missing" + ("" if token is None else f" before {token!r}"))
        return ("pin", token)


def emit(tree):
    kind, content = tree
    if kind == "pin":
        return content
    if kind == "const":
        return f"1'b{content}"
    if kind == "~":
        inner = emit(content)
        return f"~{inner}" if content[0] in ("pin", "const", "~") else f"~({inner})"
    parts = [emit(operand) if operand[0] in ("pin", "const", "~") else f"({emit(operand)})"
             for operand in content]
    return f" {kind} ".join(parts)


def pins_of(tree):
    kind, content = tree
    if kind == "pin":
        return {content}
    if kind == "const":
        return set()
    if kind == "~":
        return pins_of(content)
    return set().union(*(pins_of(operand) for operand in content))


def verilog_function(text, inputs=None, line=None, source="liberty"):
    def fail(problem):
        return LibertyError(f"function {text!r}: {problem}", line, source)

    tree = FunctionParser(text, fail).parse()
    unknown = sorted(pins_of(tree) - set(inputs)) if inputs is not None else []
    if unknown:
        raise fail(f"{', '.join(unknown)} is not an input pin of the cell")
    return emit(tree)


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
    input_names = [pin for pin, _ in inputs]

    lines = [f"// {name}: generated by keenlift/verilog.py from Liberty {library.args[0]}",
             "`timescale 1ns/1ps",
             "`celldefine",
             f"module {name} ({', '.join(pin for pin, _ in outputs + inputs)});"]
    lines += [f"  output {pin};" for pin, _ in outputs] + [f"  input {pin};" for pin in input_names]
    for pin, group in outputs:
        if group.attribute("function", None) is None:
            raise group.error(f"output {pin} of {name} has no function")
        function = group.attributes_named("function")[0]
        text = verilog_function(function.value, input_names, function.line, cell.source)
        lines.append(f"  assign {pin} = {text};")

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
