"""Boolean functions of library.toml, and the side states that each arc is simulated in."""

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|()]))")


class LogicError(Exception):
    pass


def tokens(expression):
    found = []
    position = 0
    expression = expression.rstrip()
    while position < len(expression):
        match = TOKEN.match(expression, position)
        if not match:
            raise LogicError(f"cannot read {expression!r} at {expression[position:]!r}")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    return found


def evaluate(expression, values):
    """The value (0 or 1) of a Liberty function such as "(A0&!S) | (A1&S)", with ! above &
    above |."""
    stream = tokens(expression)
    position = 0

    def peek():
        return stream[position] if position < len(stream) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            raise LogicError(f"cannot read {expression!r}: expected {expected or 'more'}")
        position += 1
        return token

    def either():
        value = both()
        while peek() == "|":
            take("|")
            value = both() | value
        return value

    def both():
        value = factor()
        while peek() == "&":
            take("&")
            value = factor() & value
        return value

    def factor():
        token = take()
        if token == "!":
            return 1 - factor()
        if token == "(":
            value = either()
            take(")")
            return value
        if token in "&|)":
            raise LogicError(f"cannot read {expression!r} at {token!r}")
        if token not in values:
            raise LogicError(f"{expression!r} names {token}, which is no input")
        return int(bool(values[token]))

    value = either()
    if peek() is not None:
        raise LogicError(f"cannot read {expression!r} at {peek()!r}")
    return value


def when(state):
    """A side state as a Liberty `when` string, for example "A0&!S"."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def states(names):
    """Every assignment of 0 and 1 to names, in binary order."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


@dataclass(frozen=True)
class Arc:
    """One simulated arc: the input pin that moves, the output, and the other inputs."""
    kind: str        # delay, enable, disable, quiet or floating
    pin: str
    output: str
    side: tuple      # ((name, value), ...)
    sense: str       # positive_unate, negative_unate, or "" for a quiet input

    @property
    def state(self):
        return dict(self.side)

    @property
    def group(self):
        side = "_".join(f"{name}-{value}" for name, value in self.side)
        return f"{self.kind}_{self.pin}" + (f"_{side}" if side else "")


class Cell:
    """A cell of library.toml as the characteriser sees it."""

    def __init__(self, entry):
        self.name = entry["name"]
        self.inputs = list(entry["inputs"])
        self.outputs = list(entry["outputs"])
        self.functions = dict(entry.get("liberty_function", {}))
        self.three_state = dict(entry.get("three_state", {}))
        self.nearest = entry["nearest"]
        self.sites = entry["sites"]
        if "sequential" in entry:
            raise LogicError(f"{self.name}: sequential cells are not characterised by this module")
        for output in self.outputs:
            if output not in self.functions:
                raise LogicError(f"{self.name}: output {output} has no liberty_function")

    def value(self, output, state):
        return evaluate(self.functions[output], state)

    def disabled(self, output, state):
        expression = self.three_state.get(output)
        return bool(expression) and bool(evaluate(expression, state))

    def enable_pins(self, output):
        expression = self.three_state.get(output)
        if not expression:
            return []
        return [name for name in self.inputs
                if any(evaluate(expression, {**state, name: 0}) != evaluate(expression, {**state, name: 1})
                       for state in states(self.inputs))]

    def ports(self):
        """Subcircuit ports in the order of cdl/ and of the extracted netlist."""
        return self.inputs + ["VGND", "VNB", "VPB", "VPWR"] + self.outputs

    def arcs(self):
        """Every simulated arc: each data pin in each side state that passes it to an enabled
        output, each enable pin in each state of the other inputs, each input in each state
        that leaves every output still (quiet, for its own energy and capacitance), and each
        three-state output driven from outside in each state that turns its driver off."""
        found = []
        for output in self.outputs:
            enables = self.enable_pins(output)
            for pin in self.inputs:
                others = [name for name in self.inputs if name != pin]
                for side in states(others):
                    low, high = {**side, pin: 0}, {**side, pin: 1}
                    key = tuple(sorted(side.items()))
                    if pin in enables:
                        on = low if not self.disabled(output, low) else high
                        if self.disabled(output, on):
                            continue
                        rising = on is high
                        found.append(Arc("enable", pin, output, key,
                                         "positive_unate" if rising else "negative_unate"))
                        found.append(Arc("disable", pin, output, key,
                                         "negative_unate" if rising else "positive_unate"))
                        continue
                    if self.disabled(output, low) or self.disabled(output, high):
                        continue
                    before, after = self.value(output, low), self.value(output, high)
                    if before != after:
                        found.append(Arc("delay", pin, output, key,
                                         "positive_unate" if after else "negative_unate"))
        for pin in self.inputs:
            others = [name for name in self.inputs if name != pin]
            for side in states(others):
                low, high = {**side, pin: 0}, {**side, pin: 1}
                if all(self.still(output, low, high) for output in self.outputs):
                    found.append(Arc("quiet", pin, "", tuple(sorted(side.items())), ""))
        for output in self.three_state:
            for state in states(self.inputs):
                if self.disabled(output, state):
                    found.append(Arc("floating", output, output, tuple(sorted(state.items())), ""))
        return found

    def still(self, output, low, high):
        """True when the output neither moves nor changes its drive between the two states."""
        if self.disabled(output, low) != self.disabled(output, high):
            return False
        if self.disabled(output, low):
            return True
        return self.value(output, low) == self.value(output, high)
