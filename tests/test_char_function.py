"""Cell functions, arcs and truth tables."""

import itertools
import random
import re

import pytest

from quvana import paths
from quvana.char import function, measure
from quvana.char.function import FunctionError
from quvana.kit import asap7


def rows_of(inputs, rule, output="Y"):
    return {state: {output: int(rule(*state))} for state in function.input_states(inputs)}


# Function text

@pytest.mark.parametrize("inputs, rule, expected", [
    (["A"], lambda a: not a, "!A"),
    (["A"], lambda a: a, "A"),
    (["A", "B"], lambda a, b: not (a and b), "(!A) + (!B)"),
    (["A", "B", "C"], lambda a, b, c: not (a or b or c), "(!A * !B * !C)"),
    (["A", "B"], lambda a, b: a != b, "(A * !B) + (!A * B)"),
    (["A1", "A2", "B1", "B2"], lambda a1, a2, b1, b2: not ((a1 and a2) or (b1 and b2)),
     "(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)"),
    (["A", "B"], lambda a, b: 0, "0"),
    (["A", "B"], lambda a, b: 1, "1"),
])
def test_function_text(inputs, rule, expected):
    text = function.function_text(inputs, rows_of(inputs, rule), "Y")
    print(f"{inputs}: {text}")
    assert text == expected


def test_six_inputs_round_trip():
    inputs = ["A", "B", "C", "D", "E", "F"]
    generator = random.Random(7)
    for trial in range(20):
        ones = {state for state in function.input_states(inputs) if generator.random() < 0.5}
        rows = {state: {"Y": int(state in ones)} for state in function.input_states(inputs)}
        text = function.function_text(inputs, rows, "Y")
        print(f"trial {trial}: {len(ones)} minterms, {text.count('+') + 1} products")
        for state in function.input_states(inputs):
            assert function.evaluate(text, dict(zip(inputs, state))) == rows[state]["Y"]


def test_seven_inputs_fail():
    inputs = [f"I{index}" for index in range(7)]
    print("seven inputs")
    with pytest.raises(FunctionError, match="7 inputs"):
        function.input_states(inputs)


def test_missing_row_is_named():
    rows = rows_of(["A", "B"], lambda a, b: a and b)
    del rows[(1, 0)]
    print("truth table without A=1 B=0")
    with pytest.raises(FunctionError, match="no row for input state A=1 B=0"):
        function.function_text(["A", "B"], rows, "Y")


@pytest.mark.parametrize("value", [2, None, "1"])
def test_garbled_level_is_named(value):
    rows = rows_of(["A"], lambda a: not a)
    rows[(1,)]["Y"] = value
    print(f"output level {value!r}")
    with pytest.raises(FunctionError, match=r"output Y at A=1 is"):
        function.function_text(["A"], rows, "Y")


# Conditions

def test_when_and_sdf_text():
    print("conditions of one and three pins")
    assert function.when_text([("B", 0)]) == "!B"
    assert function.when_text([("A2", 1), ("B1", 0), ("B2", 1)]) == "(A2 * !B1 * B2)"
    assert function.sdf_text([("B", 0)]) == "~B"
    assert function.sdf_text([("A2", 1), ("B1", 0), ("B2", 1)]) == "(A2 & ~B1 & B2)"
    assert function.leakage_when(["A"], ["Y"], (1,), {"Y": 0}) == "(A * !Y)"
    with pytest.raises(FunctionError, match="at least one pin"):
        function.when_text([])


# Arcs

def test_xor_splits_by_side_state():
    inputs = ["A", "B"]
    senses = function.arc_senses(inputs, rows_of(inputs, lambda a, b: a != b), "Y", "A")
    print(f"XOR A to Y: {senses}")
    assert senses == [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]
    assert function.pin_sense(senses) == "non_unate"


def test_nand_has_one_side_state():
    inputs = ["A", "B"]
    senses = function.arc_senses(inputs, rows_of(inputs, lambda a, b: not (a and b)), "Y", "B")
    print(f"NAND2 B to Y: {senses}")
    assert senses == [({"A": 1}, "negative_unate")]
    assert function.pin_sense(senses) == "negative_unate"


def test_pin_that_never_toggles_fails():
    inputs = ["A", "B"]
    senses = function.arc_senses(inputs, rows_of(inputs, lambda a, b: a), "Y", "B")
    print(f"Y = A, B to Y: {senses}")
    assert senses == []
    with pytest.raises(FunctionError, match="no side state"):
        function.pin_sense(senses)


def test_unknown_pin_is_named():
    print("arc from pin Q of an inverter")
    with pytest.raises(FunctionError, match="Q is not an input"):
        function.arc_senses(["A"], rows_of(["A"], lambda a: not a), "Y", "Q")


# Kit netlists against the kit's Verilog models

def verilog_rows(cell):
    """Truth table of a kit Verilog module built of not, buf, and and or primitives."""
    text = asap7.verilog_model(cell).read_text(encoding="utf-8")
    body = re.search(rf"module\s+{cell}\s*\((.*?)\);(.*?)endmodule", text, re.S).group(2)
    inputs = [name.strip() for line in re.findall(r"^\s*input\s+(.*?);", body, re.M) for name in line.split(",")]
    outputs = [name.strip() for line in re.findall(r"^\s*output\s+(.*?);", body, re.M) for name in line.split(",")]
    gates = re.findall(r"^\s*(not|buf|and|or)\s*\(([^)]*)\);", body.split("specify")[0], re.M)
    operations = {"not": lambda values: not values[0], "buf": lambda values: values[0],
                  "and": all, "or": any}

    rows = {}
    for state in itertools.product((0, 1), repeat=len(inputs)):
        nets = dict(zip(inputs, state))
        pending = list(gates)

        # Evaluate gates whose inputs are known until none is left
        while pending:
            ready = [gate for gate in pending if all(net.strip() in nets for net in gate[1].split(",")[1:])]
            assert ready, f"{cell}: gates {pending} wait on unknown nets"
            for kind, nets_text in ready:
                names = [net.strip() for net in nets_text.split(",")]
                nets[names[0]] = int(operations[kind]([nets[name] for name in names[1:]]))
                pending.remove((kind, nets_text))
        rows[state] = {output: nets[output] for output in outputs}
    return inputs, outputs, rows


@pytest.fixture(scope="module")
def build_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    original = paths.BUILD
    paths.BUILD = folder
    yield folder
    paths.BUILD = original


@pytest.mark.parametrize("cell", ["INVx8_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R", "NOR3xp33_ASAP7_75t_R",
                                  "XOR2xp5_ASAP7_75t_R", "AOI22xp33_ASAP7_75t_R"])
def test_netlist_truth_table_matches_verilog(build_folder, cell):
    bench = measure.Bench(cell, "tt", "bsimcmg")
    truth = measure.truth_table(bench)
    inputs, outputs, rows = verilog_rows(cell)
    print(f"{cell}: netlist {truth['functions']}, Verilog inputs {inputs} outputs {outputs}")

    # Compare directions, then every row in the Verilog's input order
    assert sorted(truth["inputs"]) == sorted(inputs)
    assert sorted(truth["outputs"]) == sorted(outputs)
    for state, levels in rows.items():
        netlist_state = tuple(dict(zip(inputs, state))[name] for name in truth["inputs"])
        assert truth["rows"][netlist_state] == levels, f"{cell} at {dict(zip(inputs, state))}"
