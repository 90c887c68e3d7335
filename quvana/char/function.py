"""Cell functions from a truth table."""

import itertools

import sympy
from sympy.logic import SOPform

MAX_INPUTS = 6


class FunctionError(ValueError):
    pass


# Truth table rows

def input_states(inputs):
    """Every assignment of the inputs as a tuple of bits, in input order, counting up."""
    if len(inputs) > MAX_INPUTS:
        raise FunctionError(f"{len(inputs)} inputs {inputs}; functions are built for up to {MAX_INPUTS}")
    return list(itertools.product((0, 1), repeat=len(inputs)))


def check_rows(inputs, outputs, rows, where="truth table"):
    """Every input state present once, with a 0 or 1 for every output."""
    expected = set(input_states(inputs))
    missing = sorted(expected - set(rows))
    if missing:
        named = ", ".join(state_text(inputs, state) for state in missing[:4])
        raise FunctionError(f"{where}: no row for input state {named}")
    extra = sorted(set(rows) - expected)
    if extra:
        raise FunctionError(f"{where}: rows {extra[:4]} do not fit inputs {inputs}")
    for state, levels in rows.items():
        for output in outputs:
            if levels.get(output) not in (0, 1):
                raise FunctionError(
                    f"{where}: output {output} at {state_text(inputs, state)} is {levels.get(output)!r}, not 0 or 1"
                )


def state_text(inputs, state):
    return " ".join(f"{name}={bit}" for name, bit in zip(inputs, state))


# Liberty expressions

def literal(name, bit):
    return name if bit else f"!{name}"


def when_text(assignment):
    """Liberty condition of an assignment [(name, bit)], e.g. "!B" or "(A * !Y)"."""
    literals = [literal(name, bit) for name, bit in assignment]
    if not literals:
        raise FunctionError("a when condition needs at least one pin")
    if len(literals) == 1:
        return literals[0]
    return "(" + " * ".join(literals) + ")"


def sdf_text(assignment):
    """SDF condition of an assignment [(name, bit)] in Verilog syntax, e.g. "~B" or "(A2 & ~B1)"."""
    literals = [name if bit else f"~{name}" for name, bit in assignment]
    if not literals:
        raise FunctionError("an SDF condition needs at least one pin")
    if len(literals) == 1:
        return literals[0]
    return "(" + " & ".join(literals) + ")"


def product_key(product, inputs):
    # Order products as the kit does: by input, a plain literal before a negated one before none
    polarity = dict(product)
    return [0 if polarity.get(name) == 1 else 1 if polarity.get(name) == 0 else 2 for name in inputs]


def function_text(inputs, rows, output):
    """Minimal sum of products of one output in Liberty syntax, e.g. "!A" or "(A * !B) + (!A * B)"."""
    states = input_states(inputs)
    check_rows(inputs, [output], rows)
    symbols = sympy.symbols(f"x0:{len(inputs)}") if inputs else ()
    names = {symbol: name for symbol, name in zip(symbols, inputs)}
    minterms = [list(state) for state in states if rows[state][output] == 1]

    # Write constants
    if not minterms:
        return "0"
    if len(minterms) == len(states):
        return "1"

    # Cover the minterms
    expression = SOPform(list(symbols), minterms)
    terms = expression.args if isinstance(expression, sympy.Or) else (expression,)
    products = []
    for term in terms:
        factors = term.args if isinstance(term, sympy.And) else (term,)
        product = []
        for factor in factors:
            if isinstance(factor, sympy.Not):
                product.append((names[factor.args[0]], 0))
            else:
                product.append((names[factor], 1))
        products.append(sorted(product, key=lambda pair: inputs.index(pair[0])))
    products.sort(key=lambda product: product_key(product, inputs))

    # Format the products
    texts = [" * ".join(literal(name, bit) for name, bit in product) for product in products]
    if len(texts) == 1:
        return texts[0] if len(products[0]) == 1 else f"({texts[0]})"
    return " + ".join(f"({text})" for text in texts)


def evaluate(function, assignment):
    """Value of a function text written by function_text at an assignment {name: bit}."""
    if function in ("0", "1"):
        return int(function)
    for product in function.split(" + "):
        literals = product.strip().strip("()").split(" * ")
        if all(assignment[name.lstrip("!")] == (0 if name.startswith("!") else 1) for name in literals):
            return 1
    return 0


# Arcs

def side_states(inputs, pin):
    """Every assignment of the inputs other than pin, as a dict, counting up."""
    others = [name for name in inputs if name != pin]
    return [dict(zip(others, bits)) for bits in itertools.product((0, 1), repeat=len(others))]


def state_of(inputs, pin, bit, side):
    return tuple(bit if name == pin else side[name] for name in inputs)


def arc_senses(inputs, rows, output, pin):
    """Side states in which pin toggles output, each with its sense."""
    if pin not in inputs:
        raise FunctionError(f"{pin} is not an input; inputs are {inputs}")
    found = []
    for side in side_states(inputs, pin):
        low = rows[state_of(inputs, pin, 0, side)][output]
        high = rows[state_of(inputs, pin, 1, side)][output]
        if low == high:
            continue
        found.append((side, "positive_unate" if high > low else "negative_unate"))
    return found


def pin_sense(senses):
    """Liberty timing_sense of a pin pair from the senses of its side states."""
    kinds = {sense for _, sense in senses}
    if not kinds:
        raise FunctionError("the pin toggles the output in no side state")
    return kinds.pop() if len(kinds) == 1 else "non_unate"


def leakage_when(inputs, outputs, state, levels):
    """Liberty condition of a leakage state, inputs then outputs, e.g. "(A * !Y)"."""
    assignment = list(zip(inputs, state)) + [(output, levels[output]) for output in outputs]
    return when_text(assignment)
