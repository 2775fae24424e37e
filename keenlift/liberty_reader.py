import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    def __init__(self, message, line=None, source="liberty"):
        self.line = line
        where = f"{source}:{line}" if line else str(source)
        super().__init__(f"{where}: {message}")


# TOKENS
TOKEN = re.compile(r'''
    (?P<space>[ \t\r\f\v]+)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\[^\n])*")
  | (?P<mark>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?![*/]))+)
''', re.S | re.X)
CONTINUATION = re.compile(r"\\[ \t\r]*\n")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


@dataclass
class Token:
    kind: str  # word, string, or the mark itself
    text: str
    line: int


def tokens(text, source="liberty"):
    found = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text.startswith("/*", position):
                raise LibertyError("comment is not closed", line, source)
            if text[position] == '"':
                raise LibertyError("string is not closed on its line (a \\ continues it)", line, source)
            if text[position] == "\\":
                raise LibertyError("a \\ must end its line", line, source)
            raise LibertyError(f"unexpected character {text[position]!r}", line, source)
        kind, value = match.lastgroup, match.group()
        if kind == "string":
            found.append(Token("string", CONTINUATION.sub("", value[1:-1]), line))
        elif kind == "mark":
            found.append(Token(value, value, line))
        elif kind == "word":
            found.append(Token("word", value, line))
        line += value.count("\n")
        position = match.end()
    return found


# TREE
@dataclass
class Attribute:
    name: str
    values: list  # one for a simple attribute, the arguments of a complex one
    lines: list  # line of each value
    line: int
    complex: bool = False

    @property
    def value(self):
        return self.values if self.complex else self.values[0]


REQUIRED = object()


@dataclass(eq=False)
class Group:
    name: str
    args: list
    line: int
    source: str = "liberty"
    parent: "Group" = field(default=None, repr=False)
    attributes: list = field(default_factory=list)
    subgroups: list = field(default_factory=list)

    def __str__(self):
        return f"{self.name} ({', '.join(self.args)})"

    def error(self, message, line=None):
        return LibertyError(message, line or self.line, self.source)

    def root(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group

    def groups(self, name):
        return [group for group in self.subgroups if group.name == name]

    def group(self, name, arg=None):
        found = [group for group in self.groups(name) if arg is None or arg in group.args]
        wanted = name if arg is None else f"{name} ({arg})"
        if len(found) != 1:
            problem = "no" if not found else f"{len(found)} groups"
            raise self.error(f"{self} holds {problem} {wanted}")
        return found[0]

    def attributes_named(self, name):
        return [attribute for attribute in self.attributes if attribute.name == name]

    def attribute(self, name, default=REQUIRED):
        found = self.attributes_named(name)
        if len(found) > 1:
            raise self.error(f"{self} gives {name} {len(found)} times", found[1].line)
        if found:
            return found[0].value
        if default is REQUIRED:
            raise self.error(f"{self} has no {name}")
        return default


# PARSER
class Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens = tokens(text, source)
        self.position = 0
        self.last_line = text.count("\n") + 1

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, message, line):
        return LibertyError(message, line, self.source)

    def library(self):
        if not self.tokens:
            raise self.fail("no library in the file", 1)
        root = self.statement(None)
        if not isinstance(root, Group):
            raise self.fail(f"the file must begin with a library group, not {root.name}", root.line)
        extra = self.peek()
        if extra is not None:
            raise self.fail(f"{extra.text!r} after the end of {root} (an extra }}?)", extra.line)
        return root

    def value(self, after):
        token = self.take()
        if token is None or token.kind not in ("word", "string"):
            line = token.line if token else self.last_line
            raise self.fail(f"a value must follow {after}", line)
        return token

    def arguments(self, name):
        self.take()
        values = []
        if self.peek() is not None and self.peek().kind == ")":
            self.take()
            return values
        while True:
            values.append(self.value(f"{name.text} ("))
            token = self.take()
            if token is None or token.kind not in (",", ")"):
                line = token.line if token else self.last_line
                raise self.fail(f"missing , or ) in the arguments of {name.text}", line)
            if token.kind == ")":
                return values

    def statement(self, parent):
        name = self.take()
        if name.kind != "word":
            raise self.fail(f"unexpected {name.text!r} where a name was expected", name.line)
        mark = self.peek()
        if mark is not None and mark.kind == ":":
            self.take()
            value = self.value(f"{name.text} :")
            end = self.peek()
            if end is None or end.kind != ";":
                raise self.fail(f"missing ; after {name.text} : {value.text}", value.line)
            self.take()
            return Attribute(name.text, [value.text], [value.line], name.line)
        if mark is None or mark.kind != "(":
            raise self.fail(f"missing : or ( after {name.text}", name.line)

        values = self.arguments(name)
        end = self.peek()
        if end is not None and end.kind == ";":
            self.take()
            return Attribute(name.text, [value.text for value in values], [value.line for value in values],
                             name.line, complex=True)
        if end is None or end.kind != "{":
            line = end.line if end else self.last_line
            raise self.fail(f"missing ; after {name.text} (...)", line)
        self.take()

        group = Group(name.text, [value.text for value in values], name.line, self.source, parent)
        if group.name == "cell" and parent is not None and parent.parent is not None:
            raise self.fail(f"{group} is inside {parent}, so a }} is missing above it", group.line)
        while True:
            token = self.peek()
            if token is None:
                raise self.fail(f"{group} opened on line {group.line} is not closed", self.last_line)
            if token.kind == "}":
                self.take()
                return group
            item = self.statement(group)
            (group.subgroups if isinstance(item, Group) else group.attributes).append(item)


def parse_liberty(text, source="liberty"):
    return Parser(text, source).library()


def read_liberty(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read the file ({error})", source=path) from None
    return parse_liberty(text, str(path))


# TABLES
@dataclass
class Table:
    name: str
    index_1: list
    index_2: list
    values: list  # one row for each index_1 point
    line: int

    def entry(self, row, column):
        return self.values[row][column]

    def low(self):
        return min(min(row) for row in self.values)

    def high(self):
        return max(max(row) for row in self.values)


def numbers(text, line, source):
    found = []
    for item in text.split(","):
        item = item.strip()
        if not NUMBER.fullmatch(item):
            raise LibertyError(f"{item!r} is not a number", line, source)
        found.append(float(item))
    return found


def template(group):
    for candidate in group.root().subgroups:
        if candidate.name.endswith("template") and candidate.args == group.args:
            return candidate
    return None


def index(group, name):
    owner = group
    if not group.attributes_named(name):
        owner = template(group)
        if owner is None or not owner.attributes_named(name):
            raise group.error(f"{group} has no {name}, nor has its template")
    attribute = owner.attributes_named(name)[-1]
    points = []
    for text, line in zip(attribute.values, attribute.lines):
        points += numbers(text, line, group.source)
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise group.error(f"{name} of {group} does not rise strictly", attribute.line)
    return points


def read_table(timing, name):
    group = timing.group(name)
    index_1, index_2 = index(group, "index_1"), index(group, "index_2")
    values = group.attributes_named("values")
    if len(values) != 1 or not values[0].complex:
        raise group.error(f"{group} must hold one values (...) attribute")
    values = values[0]

    rows = [numbers(text, line, group.source) for text, line in zip(values.values, values.lines)]
    if len(rows) != len(index_1):
        raise group.error(f"{group} has {len(rows)} rows for {len(index_1)} points of index_1", values.line)
    for row, line in zip(rows, values.lines):
        if len(row) != len(index_2):
            raise group.error(f"a row of {group} has {len(row)} values for {len(index_2)} points of index_2", line)
    return Table(name, index_1, index_2, rows, group.line)
