# ==========================================================================
# logic.py    Cell functions, legal states and side states
# ==========================================================================

import itertools
import re

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z_0-9]*|[!&|()])")


class LogicError(ValueError):
    pass


def evaluate(expression, values):
    """Value of a Liberty expression (! & | and parentheses) under a pin assignment."""
    words = []
    position = 0
    text = expression.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read '{expression}' at '{text[position:]}'")
        token = match.group(1)
        if token in "!&|()":
            words.append({"!": " not ", "&": " and ", "|": " or "}.get(token, token))
        elif token in values:
            words.append(str(bool(values[token])))
        else:
            raise LogicError(f"'{expression}' names {token}, which has no value")
        position = match.end()
    try:
        return bool(eval("".join(words), {"__builtins__": {}}))
    except SyntaxError as error:
        raise LogicError(f"cannot read '{expression}'") from error


def states(pins):
    """Every assignment of the pins, counting up with the first pin as the high bit."""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def static_level(cell):
    """CLK level that holds the precharge device off."""
    return 1 if cell.kind == "A" else 0


def is_legal(cell, state):
    return evaluate(cell.legal, state)


def side_states(cell, pin):
    """States of the other data inputs under which pin alone moves Y, CLK static."""
    others = [name for name in cell.inputs if name != pin]
    found = []
    for state in states(others):
        state = dict(state, CLK=static_level(cell))
        low = evaluate(cell.function, dict(state, **{pin: 0}))
        high = evaluate(cell.function, dict(state, **{pin: 1}))
        if low != high:
            found.append(state)
    if not found:
        raise LogicError(f"{cell.name}: {pin} never moves Y")
    return found


def leakage_states(cell):
    """Legal states of every input pin, CLK included."""
    pins = cell.inputs + ("CLK",)
    return [state for state in states(pins) if is_legal(cell, state)]


def check_legal(cell, state):
    if not is_legal(cell, state):
        raise LogicError(f"{cell.name}: state {condition(state)} breaks legal ({cell.legal})")


def clock_state(cell):
    """First data state that holds Y at the precharge level, so CLK may toggle legally."""
    level = 1 if cell.kind == "A" else 0
    for state in states(cell.inputs):
        if evaluate(cell.function, state) == level:
            return state
    raise LogicError(f"{cell.name}: no data state holds Y at {level}")


def condition(state):
    """Liberty when-string of a state."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def unateness(cell, pin):
    """negative_unate or positive_unate of Y on pin, from the function."""
    senses = set()
    for state in side_states(cell, pin):
        senses.add(evaluate(cell.function, dict(state, **{pin: 1})))
    if senses == {False}:
        return "negative_unate"
    if senses == {True}:
        return "positive_unate"
    return "non_unate"
