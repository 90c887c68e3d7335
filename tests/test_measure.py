"""Cell measurements against hand calculations on fixture cells."""

import math
import re
from pathlib import Path

import pytest
from scipy.optimize import brentq

from quvana import paths, spice
from quvana.char import measure
from quvana.char.waveform import driver_pwl
from quvana.kit.asap7 import Card, CellNetlist

CASES = Path(__file__).parent / "cases"
KIT_CELL = "INVx8_ASAP7_75t_R"
VDD = 0.7

# Values in tests/cases/switch_inverter.sp
PULL_UP = 2e3
PULL_DOWN = 1e3
OFF = 1e15
LEAK = 1e9
INTERNAL = 2e-15
INPUT = 1e-15

# Values in tests/cases/rc_follower.sp
FOLLOWER_R = 1e3
FOLLOWER_C = 2e-15


@pytest.fixture(scope="module", autouse=True)
def build_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    original = paths.BUILD
    paths.BUILD = folder
    yield folder
    paths.BUILD = original


def fixture_bench(name, file_name):
    """A bench on a fixture cell, with the kit header and tt corner of INVx8_R and no model card."""
    path = CASES / file_name
    netlist = CellNetlist(name, ["VSS", "VDD", "A", "Y"], path.read_text(), path)
    card = Card(None, None, "none", "none", "fixture")
    return measure.Bench(KIT_CELL, "tt", "bsimcmg", netlist=netlist, card=card)


@pytest.fixture(scope="module")
def inverter():
    return fixture_bench("SWINV", "switch_inverter.sp")


@pytest.fixture(scope="module")
def follower():
    return fixture_bench("RCBUF", "rc_follower.sp")


# Truth table and leakage

def test_switch_inverter_function(inverter):
    truth = measure.truth_table(inverter)
    print(f"switch inverter: {truth['directions']}, {truth['functions']}")
    assert truth["directions"] == {"A": "input", "Y": "output"}
    assert truth["functions"] == {"Y": "!A"}


def test_leakage_of_resistor_paths(inverter):
    states = {state.when: state.value for state in measure.leakage(inverter)}
    print(f"leakage: {states}")

    # Sum VDD^2 / R over the paths from VDD to VSS in each state
    input_low = VDD ** 2 * (1 / LEAK + 1 / (LEAK + OFF) + 1 / (PULL_UP + OFF)) * 1e12
    input_high = VDD ** 2 * (1 / LEAK + 1 / (LEAK + PULL_DOWN) + 1 / (OFF + PULL_DOWN)) * 1e12
    print(f"hand: (!A * Y) {input_low:.4f} pW, (A * !Y) {input_high:.4f} pW")
    assert list(states) == ["(A * !Y)", "(!A * Y)"]
    assert states["(!A * Y)"] == pytest.approx(input_low, abs=0.1)
    assert states["(A * !Y)"] == pytest.approx(input_high, abs=0.1)


def test_supply_fed_back_fails():
    bench = fixture_bench("BACKFEED", "backfeeding_inverter.sp")
    print("leakage of a cell that pushes 1 uA into VDD")
    with pytest.raises(measure.MeasureError, match="VDD supplies -9.993e-07 A with A=1, where a cell only draws"):
        measure.leakage(bench)


# Port directions of kit cells with many ports

def test_port_states_hold_every_port_low_then_raise_each_alone():
    print("port states of three ports and of none")
    assert measure.port_states(3) == [(0, 0, 0), (1, 0, 0), (0, 1, 0), (0, 0, 1)]
    assert measure.port_states(0) == [()]


def test_aoi222_inputs_are_its_six_input_pins():
    bench = measure.Bench("AOI222xp33_ASAP7_75t_R", "tt", "bsimcmg")
    print(f"AOI222xp33 ports {bench.signals}")
    directions = measure.port_directions(bench)
    print(f"AOI222xp33 directions {directions}")
    assert directions == {**dict.fromkeys(["A1", "A2", "B2", "B1", "C1", "C2"], "input"), "Y": "output"}


def test_seven_inputs_are_one_past_the_limit():
    bench = measure.Bench("AOI322xp5_ASAP7_75t_R", "tt", "bsimcmg")
    print(f"AOI322xp5 ports {bench.signals}")
    with pytest.raises(measure.MeasureError, match="AOI322xp5_ASAP7_75t_R bsimcmg tt: 7 inputs; truth tables are built"
                                                   " for up to 6"):
        measure.truth_table(bench)


# Pin capacitance

def test_pin_capacitance_of_a_capacitor(inverter):
    rise, fall = measure.pin_capacitance(inverter, "A")
    print(f"pin A: {rise:.6f} fF rising, {fall:.6f} fF falling, against {INPUT / 1e-15} fF")
    assert rise == pytest.approx(INPUT / 1e-15, rel=1e-4)
    assert fall == pytest.approx(INPUT / 1e-15, rel=1e-4)


def test_pin_capacitance_of_an_output_fails(inverter):
    print("capacitance of output Y")
    with pytest.raises(measure.MeasureError, match="Y is not an input"):
        measure.pin_capacitance(inverter, "Y")


# Arcs

@pytest.fixture(scope="module")
def inverter_entries(inverter):
    return measure.measure_entries(inverter, "A", "Y", {}, [(10, 4.0), (40, 4.0), (40, 16.0)])


@pytest.mark.parametrize("entry", [(10.0, 4.0), (40.0, 4.0), (40.0, 16.0)])
def test_switch_inverter_edges(inverter_entries, entry):
    figures = inverter_entries[entry]
    capacitance = INTERNAL + entry[1] * 1e-15
    fall_tau = PULL_DOWN * capacitance / 1e-12
    rise_tau = PULL_UP * capacitance / 1e-12
    print(f"entry {entry}: {figures}")
    print(f"hand: fall tau {fall_tau} ps, rise tau {rise_tau} ps")

    # Time each exponential edge from the switching instant at the input's 50%.
    # ngspice's switch flips at the first time point past its threshold, up to a step
    # late, so delays get 0.3 ps; the follower test holds delays to 0.1 ps.
    assert figures["cell_fall"] == pytest.approx(fall_tau * math.log(2), abs=0.3)
    assert figures["cell_rise"] == pytest.approx(rise_tau * math.log(2), abs=0.3)
    assert figures["fall_transition"] == pytest.approx(fall_tau * math.log(9), abs=0.1)
    assert figures["rise_transition"] == pytest.approx(rise_tau * math.log(9), abs=0.1)


@pytest.mark.parametrize("entry", [(10.0, 4.0), (40.0, 4.0), (40.0, 16.0)])
def test_switch_inverter_energy(inverter_entries, entry):
    figures = inverter_entries[entry]
    internal = INTERNAL * VDD ** 2 / 1e-15
    print(f"entry {entry}: rise {figures['rise_power']:.6f} fJ, fall {figures['fall_power']:.6f} fJ, "
          f"hand {internal:.6f} fJ and 0")

    # Charge CINT on the rising edge only; the load's C * VDD^2 is not internal
    assert figures["rise_power"] == pytest.approx(internal, rel=1e-3)
    assert figures["fall_power"] == pytest.approx(0.0, abs=1e-3)


def rc_response(points, tau):
    """Exact output of an RC low-pass driven by PWL points (seconds, volts), starting at rest at the first level."""
    segments = []
    level = points[0][1]
    for (start, first), (end, last) in zip(points, points[1:]):
        slope = (last - first) / (end - start)
        segments.append((start, end, first, slope, level))
        span = end - start
        level = first + slope * (span - tau) + (level - first + slope * tau) * math.exp(-span / tau)
    segments.append((points[-1][0], math.inf, points[-1][1], 0.0, level))

    def value(time):
        for start, end, first, slope, initial in segments:
            if start <= time <= end:
                span = time - start
                return first + slope * (span - tau) + (initial - first + slope * tau) * math.exp(-span / tau)
        return points[0][1]

    return value


def pwl_value(points, time):
    for (start, first), (end, last) in zip(points, points[1:]):
        if start <= time <= end:
            return first + (last - first) * (time - start) / (end - start)
    return points[-1][1]


@pytest.mark.parametrize("entry", [(10.0, 4.0), (80.0, 30.0)])
def test_follower_crossings(follower, entry):
    figures = measure.measure_entries(follower, "A", "Y", {}, [entry])[entry]
    tau = FOLLOWER_R * (FOLLOWER_C + entry[1] * 1e-15)
    points = driver_pwl(follower.header, entry[0], "rise", VDD, 0.0)
    output = rc_response(points, tau)

    # Find the exact crossings of the rising edge
    end = points[-1][0] + 40 * tau
    input_half = brentq(lambda time: pwl_value(points, time) - VDD / 2, 0, points[-1][0], xtol=1e-20)
    output_half = brentq(lambda time: output(time) - VDD / 2, 0, end, xtol=1e-20)
    lower = brentq(lambda time: output(time) - 0.1 * VDD, 0, end, xtol=1e-20)
    upper = brentq(lambda time: output(time) - 0.9 * VDD, 0, end, xtol=1e-20)
    delay = (output_half - input_half) / 1e-12
    transition = (upper - lower) / 1e-12
    print(f"entry {entry}: measured {figures['cell_rise']:.4f} ps and {figures['rise_transition']:.4f} ps, "
          f"exact {delay:.4f} ps and {transition:.4f} ps")

    # Both edges of a linear follower are the same curve
    assert figures["cell_rise"] == pytest.approx(delay, abs=0.1)
    assert figures["rise_transition"] == pytest.approx(transition, abs=0.1)
    assert figures["cell_fall"] == pytest.approx(delay, abs=0.1)
    assert figures["fall_transition"] == pytest.approx(transition, abs=0.1)


# Edge assignment and settling

def half(index, edge):
    return {"start": index * 1e-10, "end": (index + 1) * 1e-10, "output_edge": edge, "leakage": 0.0}


def crossings(index, begin, final, early, late):
    """Slew crossing times of half index, the lower one first when the output rises."""
    lower, upper = (early, late) if final > begin else (late, early)
    return {f"lower{index}": [lower], f"upper{index}": [upper]}


def arc_values(first_begin, first_final, second_final):
    values = {
        "input1": [1e-11], "output1": [2e-11], "input2": [1.1e-10], "output2": [1.3e-10],
        "charge_begin1": [0.0], "charge_end1": [1e-16], "charge_begin2": [1e-16], "charge_end2": [2e-16],
        "begin1": [first_begin], "final1": [first_final], "begin2": [first_final], "final2": [second_final],
    }
    values.update(crossings(1, first_begin, first_final, 1.5e-11, 2.5e-11))
    values.update(crossings(2, first_final, second_final, 1.2e-10, 1.4e-10))
    return values


def test_swapped_edge_is_caught(inverter):
    values = arc_values(VDD, 0.0, VDD)
    print("output falls in half 1 where a rise is expected")
    with pytest.raises(measure.MeasureError, match="in half 1, expected a rise"):
        measure.arc_figures(inverter, values, [half(0, "rise"), half(1, "fall")], 1.0, "swapped")


def test_edges_follow_the_output(inverter):
    values = arc_values(VDD, 0.0, VDD)
    figures, settled = measure.arc_figures(inverter, values, [half(0, "fall"), half(1, "rise")], 1.0, "inverter")
    print(f"figures {figures}")
    assert settled
    assert figures["cell_fall"] == pytest.approx(10.0)
    assert figures["cell_rise"] == pytest.approx(20.0)
    assert figures["fall_transition"] == pytest.approx(10.0)
    assert figures["rise_transition"] == pytest.approx(20.0)


@pytest.mark.parametrize("index, edge", [(1, "fall"), (2, "rise")])
def test_swapped_crossings_are_caught(inverter, index, edge):
    values = arc_values(VDD, 0.0, VDD)
    values[f"lower{index}"], values[f"upper{index}"] = values[f"upper{index}"], values[f"lower{index}"]
    print(f"slew crossings swapped on the {edge} in half {index}")
    with pytest.raises(measure.MeasureError, match=f"swapped: output {edge} in half {index} crosses slew_upper"):
        measure.arc_figures(inverter, values, [half(0, "fall"), half(1, "rise")], 1.0, "swapped")


@pytest.mark.parametrize("index, edge", [(1, "fall"), (2, "rise")])
def test_equal_crossings_are_caught(inverter, index, edge):
    values = arc_values(VDD, 0.0, VDD)
    values[f"upper{index}"] = values[f"lower{index}"]
    print(f"slew crossings at one time on the {edge} in half {index}")
    with pytest.raises(measure.MeasureError, match=f"equal: output {edge} in half {index} crosses slew_upper"):
        measure.arc_figures(inverter, values, [half(0, "fall"), half(1, "rise")], 1.0, "equal")


def test_supply_must_not_take_energy_back(inverter):
    halves = [half(0, "fall"), half(1, "rise")]
    values = arc_values(VDD, 0.0, VDD)
    charge = sum(measure.integrated_charge(values, index, 1e-10) for index in (1, 2))
    print(f"VDD delivers {charge * 1e15:.5f} fC over the two halves")

    # Take just under and just over that charge back in the falling half
    for scale, fails in ((0.99, False), (1.01, True)):
        changed = dict(values, charge_end1=[values["charge_end1"][0] - scale * charge])
        print(f"falling half less {scale} of it")
        if fails:
            with pytest.raises(measure.MeasureError, match="supply: VDD takes back"):
                measure.arc_figures(inverter, changed, halves, 1.0, "supply")
        else:
            measure.arc_figures(inverter, changed, halves, 1.0, "supply")


def test_non_finite_figure_fails(inverter):
    values = dict(arc_values(VDD, 0.0, VDD), charge_end2=[math.inf])
    print("integrator reads infinity in half 2")
    with pytest.raises(measure.MeasureError, match="infinite: rise_power not finite"):
        measure.arc_figures(inverter, values, [half(0, "fall"), half(1, "rise")], 1.0, "infinite")


@pytest.mark.parametrize("residue, settled", [(0.99e-3, True), (1.01e-3, False)])
def test_settle_limit(inverter, residue, settled):
    values = arc_values(VDD, residue * VDD, VDD)
    _, found = measure.arc_figures(inverter, values, [half(0, "fall"), half(1, "rise")], 1.0, "settle")
    print(f"residue {residue} of VDD: settled {found}")
    assert found is settled


# Neighbour windows

def test_neighbour_takes_the_next_smaller_load():
    done = [(10.0, 1.0), (10.0, 2.0), (20.0, 1.0), (10.0, 8.0)]
    print(f"neighbour of (10, 4) among {done}")
    assert measure.neighbour((10.0, 4.0), done) == (10.0, 2.0)
    assert measure.neighbour((20.0, 4.0), done) == (20.0, 1.0)
    assert measure.neighbour((40.0, 1.0), [(10.0, 1.0), (20.0, 1.0)]) == (20.0, 1.0)


def test_expected_figures_extrapolate_in_load():
    figures = {
        (10.0, 1.0): {"cell_rise": 5.0, "cell_fall": 4.0, "rise_transition": 6.0, "fall_transition": 7.0},
        (10.0, 2.0): {"cell_rise": 7.0, "cell_fall": 8.0, "rise_transition": 10.0, "fall_transition": 9.0},
    }
    delay, transition = measure.expected_figures((10.0, 4.0), list(figures), figures)
    print(f"expected at (10, 4): delay {delay}, transition {transition}")
    assert delay == pytest.approx(16.0)
    assert transition == pytest.approx(18.0)


# Missing and garbled input

def test_unknown_related_pin_is_named(inverter):
    print("arc from pin Q")
    with pytest.raises(measure.MeasureError, match="Q is not an input"):
        measure.measure_entries(inverter, "Q", "Y", {}, [(10, 4.0)])


def test_wrong_side_state_is_named(inverter):
    print("side state naming pin B on a one-input cell")
    with pytest.raises(measure.MeasureError, match=r"side state \{'B': 1\}"):
        measure.measure_entries(inverter, "A", "Y", {"B": 1}, [(10, 4.0)])


@pytest.mark.parametrize("entry", [(0.0, 4.0), (10.0, -1.0), (float("nan"), 4.0)])
def test_bad_entry_is_named(inverter, entry):
    print(f"entry {entry}")
    with pytest.raises(measure.MeasureError, match=re.escape(f"entry ({entry[0]}, {entry[1]})")):
        measure.measure_entries(inverter, "A", "Y", {}, [entry])


def test_garbled_netlist_names_the_deck():
    bench = fixture_bench("GARBLED", "garbled_cell.sp")
    print("switch line without a model")
    with pytest.raises(spice.SpiceError, match="GARBLED"):
        measure.truth_table(bench)


def test_missing_card_file_is_named(tmp_path):
    missing = tmp_path / "absent.pm"
    card = Card(missing, None, "nmos_rvt", "pmos_rvt", "vs")
    print(f"card {missing}")
    with pytest.raises(measure.MeasureError, match=re.escape(str(missing))):
        measure.Bench(KIT_CELL, "tt", "vs", card=card)


# Kit cell against a finer second run

def test_inverter_entry_against_finer_run():
    bench = measure.Bench(KIT_CELL, "tt", "bsimcmg")
    entry = (10.0, 5.76)
    figures = measure.measure_entries(bench, "A", "Y", {}, [entry])[entry]

    # Rerun the same window with a fifth of the step and a tenth of reltol
    window, step = measure.plan_window(bench, entry, [], {})
    powers = measure.state_leakage(bench)
    deck, halves = measure.arc_deck(bench, "A", "Y", {}, entry, window, step / 5, "fall", [powers[(1,)], powers[(0,)]])
    deck = deck.replace("reltol=1e-5", "reltol=1e-6")
    values = spice.run(deck, "finer run")
    finer, settled = measure.arc_figures(bench, values, halves, entry[1], "finer run")
    print(f"INVx8 at {entry}: {figures}")
    print(f"finer run: {finer}")
    assert settled
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert figures[name] == pytest.approx(finer[name], abs=0.1)
    for name in ("rise_power", "fall_power"):
        assert figures[name] == pytest.approx(finer[name], abs=0.01)
