"""Read the parts of a Liberty file that the controller views need: pins, loads and edges."""

import bisect
import re
from dataclasses import dataclass, field

TOKEN = re.compile(r'"(?:\\.|[^"\\])*"|[{}();:,]|[^\s{}();:,"]+')
UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)
    lists: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def each(self, kind):
        return [group for group in self.groups if group.kind == kind]


def _unquote(word):
    return word[1:-1] if len(word) > 1 and word[0] == word[-1] == '"' else word


def parse(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\s*\n", " ", text)
    tokens = TOKEN.findall(text)
    root = Group("", [])
    stack = [root]
    index = 0
    while index < len(tokens):
        word = tokens[index]
        if word == "}":
            if len(stack) == 1:
                raise ValueError("unbalanced '}'")
            stack.pop()
            index += 1
            continue
        if word == ";":
            index += 1
            continue
        after = tokens[index + 1] if index + 1 < len(tokens) else None
        if after == ":":
            end = index + 2
            while end < len(tokens) and tokens[end] not in (";", "}"):
                end += 1
            if end == len(tokens):
                raise ValueError(f"attribute {word} has no end")
            stack[-1].attrs[word] = _unquote(" ".join(tokens[index + 2:end]))
            index = end
        elif after == "(":
            try:
                end = tokens.index(")", index + 2)
            except ValueError:
                raise ValueError(f"group {word} has no ')'") from None
            args = [_unquote(one) for one in tokens[index + 2:end] if one != ","]
            if end + 1 < len(tokens) and tokens[end + 1] == "{":
                group = Group(word, args)
                stack[-1].groups.append(group)
                stack.append(group)
                index = end + 2
            else:
                stack[-1].lists[word] = args
                index = end + 1
        else:
            raise ValueError(f"unexpected {word!r} in the Liberty text")
    if len(stack) != 1:
        raise ValueError("the Liberty text ends inside a group")
    libraries = root.each("library")
    if len(libraries) != 1:
        raise ValueError("no library group in the Liberty text")
    return libraries[0]


def _unit(text, what):
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*", text)
    if not match or match[2].lower() not in UNITS:
        raise ValueError(f"unknown {what} unit {text!r}")
    return float(match[1]) * UNITS[match[2].lower()]


class Library:
    def __init__(self, path):
        with open(path) as handle:
            self.top = parse(handle.read())
        self.path = path
        unit = self.top.lists.get("capacitive_load_unit")
        if not unit or len(unit) != 2:
            raise ValueError(f"{path} has no capacitive_load_unit")
        self.farad = _unit(unit[0] + unit[1], "capacitance")
        self.second = _unit(self.top.attrs.get("time_unit", ""), "time")
        self.cells = {group.args[0]: group for group in self.top.each("cell") if group.args}
        if not self.cells:
            raise ValueError(f"{path} has no cells")

    def cell(self, name):
        if name not in self.cells:
            raise ValueError(f"cell {name} is not in {self.path}")
        return self.cells[name]

    def pins(self, name):
        found = {}
        for group in self.cell(name).each("pin"):
            for pin in group.args:
                found[pin] = group
        return found

    def pin(self, cell, name):
        pins = self.pins(cell)
        if name not in pins:
            raise ValueError(f"cell {cell} has no pin {name} in {self.path}")
        return pins[name]

    def direction(self, cell, pin):
        return self.pin(cell, pin).attrs.get("direction", "")

    def capacitance(self, cell, pin):
        text = self.pin(cell, pin).attrs.get("capacitance")
        if text is None:
            raise ValueError(f"pin {pin} of {cell} has no capacitance")
        value = float(text) * self.farad
        if not value > 0:
            raise ValueError(f"pin {pin} of {cell} has capacitance {text}")
        return value

    def functional(self, cell):
        """Whether every output of the cell has a function, so that Yosys can model it."""
        return all("function" in group.attrs for group in self.pins(cell).values()
                   if group.attrs.get("direction") == "output")

    def slew_span(self, edge):
        lower = float(self.top.attrs[f"slew_lower_threshold_pct_{edge}"])
        upper = float(self.top.attrs[f"slew_upper_threshold_pct_{edge}"])
        derate = float(self.top.attrs.get("slew_derate_from_library", 1))
        return (upper - lower) / 100 / derate

    def transition(self, cell, output, related, edge, slew, load):
        """Output transition (s) of a timing arc at input transition slew (s) and load (F)."""
        for timing in self.pin(cell, output).each("timing"):
            if timing.attrs.get("related_pin") != related:
                continue
            for table in timing.each(f"{edge}_transition"):
                return _lookup(table, slew / self.second, load / self.farad) * self.second
        raise ValueError(f"{cell} has no {edge}_transition from {related} to {output}")


def _numbers(words):
    return [float(one) for word in words for one in word.split(",") if one.strip()]


def _between(axis, value):
    if len(axis) == 1:
        return 0, 0, 0.0
    place = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return place, place + 1, (value - axis[place]) / (axis[place + 1] - axis[place])


def _lookup(table, first, second):
    rows = _numbers(table.lists.get("index_1", []))
    cols = _numbers(table.lists.get("index_2", []))
    values = _numbers(table.lists.get("values", []))
    if not rows or not cols or len(values) != len(rows) * len(cols):
        raise ValueError(f"table {table.kind} is not a full two-index table")
    i0, i1, u = _between(rows, first)
    j0, j1, v = _between(cols, second)
    at = lambda i, j: values[i * len(cols) + j]  # noqa: E731
    return (at(i0, j0) * (1 - u) * (1 - v) + at(i1, j0) * u * (1 - v)
            + at(i0, j1) * (1 - u) * v + at(i1, j1) * u * v)
