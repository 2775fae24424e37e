import itertools
import re
from dataclasses import dataclass


class LogicError(Exception):
    pass


# PARSER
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


def verilog_expression(tree):
    kind, content = tree
    if kind == "pin":
        return content
    if kind == "const":
        return f"1'b{content}"
    if kind == "~":
        inner = verilog_expression(content)
        return f"~{inner}" if content[0] in ("pin", "const", "~") else f"~({inner})"
    parts = [verilog_expression(operand) if operand[0] in ("pin", "const", "~")
             else f"({verilog_expression(operand)})" for operand in content]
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


def parse(text):
    def fail(problem):
        return LogicError(f"function {text!r}: {problem}")

    return FunctionParser(text, fail).parse()


def evaluate(tree, values):
    kind, content = tree
    if kind == "const":
        return content == "1"
    if kind == "pin":
        if content not in values:
            raise LogicError(f"no value for pin {content}")
        return bool(values[content])
    if kind == "~":
        return not evaluate(content, values)
    levels = [evaluate(operand, values) for operand in content]
    if kind == "&":
        return all(levels)
    if kind == "|":
        return any(levels)
    return sum(levels) % 2 == 1


# ARCS

@dataclass(frozen=True)
class Arc:
    related: str  # input pin
    output: str
    sense: str  # positive_unate or negative_unate
    side_states: tuple  # tuples of (pin, level) for the other inputs

    def output_edge(self, input_rises):
        rises = input_rises if self.sense == "positive_unate" else not input_rises
        return "rise" if rises else "fall"


def arcs(function_text, output, inputs):
    """Unate arcs of one output: each input with the side states that let it through."""
    tree = parse(function_text)
    unknown = pins_of(tree) - set(inputs)
    if unknown:
        raise LogicError(f"{output} = {function_text}: not an input: {', '.join(sorted(unknown))}")

    found = []
    for related in inputs:
        others = [pin for pin in inputs if pin != related]
        states, senses = [], set()
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low = evaluate(tree, {**side, related: 0})
            high = evaluate(tree, {**side, related: 1})
            if low != high:
                states.append(tuple(sorted(side.items())))
                senses.add("positive_unate" if high else "negative_unate")
        if not states:
            continue
        if len(senses) > 1:
            raise LogicError(f"{output} = {function_text}: {related} is not unate")
        found.append(Arc(related, output, senses.pop(), tuple(states)))
    return found
