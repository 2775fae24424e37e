import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(Exception):
    pass


# PARSER
# Liberty precedence, highest first: !, ^, &, |. A space between two operands (the
# implicit AND) and the postfix ' are refused rather than guessed.

def tokens(text):
    found = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        name, constant, symbol = match.groups()
        if symbol is not None and symbol not in "!&|^()":
            raise LogicError(f"function {text!r}: unsupported symbol {symbol!r}")
        found.append(name or constant or symbol)
        position = match.end()
    return found


class Parser:
    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self):
        item = self.peek()
        self.position += 1
        return item

    def parse(self):
        if not self.items:
            raise LogicError("empty function")
        tree = self.disjunction()
        if self.peek() is not None:
            raise LogicError(f"function {self.text!r}: unexpected {self.peek()!r}")
        return tree

    def binary(self, symbol, operand):
        tree = operand()
        while self.peek() == symbol:
            self.take()
            tree = (symbol, tree, operand())
        return tree

    def disjunction(self):
        return self.binary("|", self.conjunction)

    def conjunction(self):
        return self.binary("&", self.exclusive)

    def exclusive(self):
        return self.binary("^", self.negation)

    def negation(self):
        if self.peek() == "!":
            self.take()
            return ("!", self.negation())
        return self.atom()

    def atom(self):
        item = self.take()
        if item == "(":
            tree = self.disjunction()
            if self.take() != ")":
                raise LogicError(f"function {self.text!r}: missing ')'")
            return tree
        if item is None or item in "!&|^)":
            raise LogicError(f"function {self.text!r}: operand expected")
        return item


def parse(text):
    return Parser(text).parse()


def evaluate(tree, values):
    if isinstance(tree, str):
        if tree in ("0", "1"):
            return tree == "1"
        if tree not in values:
            raise LogicError(f"no value for pin {tree}")
        return bool(values[tree])
    if tree[0] == "!":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"&": left and right, "|": left or right, "^": left != right}[tree[0]]


def support(tree):
    if isinstance(tree, str):
        return set() if tree in ("0", "1") else {tree}
    return set().union(*(support(branch) for branch in tree[1:]))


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
    unknown = support(tree) - set(inputs)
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
