import itertools
from dataclasses import dataclass

from ugvale.views.verilog import verilog_expression


class ArcError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str            # related input
    output: str
    sense: str          # Liberty timing_sense
    states: tuple       # side states that let the pin switch the output, each a tuple of (pin, level)


def inputs_of(cell):
    return [pin.name for pin in cell.pins if pin.use == "signal" and pin.direction == "input"]


def evaluate(function, levels):
    """Value of a Liberty function for input levels of 0 and 1."""
    expression = verilog_expression(function)
    try:
        value = eval(expression, {"__builtins__": {}}, dict(levels))
    except (NameError, SyntaxError) as error:
        raise ArcError(f"function '{function}' cannot be evaluated ({error})") from None
    return value & 1


def input_states(cell):
    """Every combination of input levels, the first input as the most significant bit."""
    names = inputs_of(cell)
    return [tuple(zip(names, levels)) for levels in itertools.product((0, 1), repeat=len(names))]


def arcs(cell):
    result = []
    names = inputs_of(cell)
    for output, function in cell.function.items():
        for pin in names:
            others = [name for name in names if name != pin]
            states = []
            senses = set()
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, levels))
                low = evaluate(function, {**dict(side), pin: 0})
                high = evaluate(function, {**dict(side), pin: 1})
                if low != high:
                    states.append(side)
                    senses.add("positive_unate" if high else "negative_unate")
            if states:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                result.append(Arc(pin, output, sense, tuple(states)))
    if not result:
        raise ArcError(f"{cell.name}: no input switches any output")
    return result


def when(state):
    """Liberty condition for a tuple of (pin, level)."""
    return " & ".join(name if level else f"!{name}" for name, level in state)


def worst(values):
    """Key and value of the largest figure, the first key on a tie."""
    if not values:
        raise ArcError("no figure to choose from")
    key = max(values, key=lambda name: values[name])
    return key, values[key]
