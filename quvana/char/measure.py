"""Cell measurements in ngspice."""

import math
import time

from quvana import spice
from quvana.char import function
from quvana.char.waveform import PICOSECOND, driver_pwl
from quvana.kit import KitError, asap7
from quvana.liberty.cell import Leakage

SUPPLY_PORTS = ("VDD", "VSS")

FEMTO = 1e-15

# An output counts as settled within a thousandth of VDD of its rail. The load's charge
# is taken from the measured swing, so the residue costs no energy accuracy.
SETTLE_FRACTION = 1e-3

# Linear interpolation between time points misses an output crossing by about
# step^2 / transition, so the step limit is sqrt(CROSSING_ERROR_PS * transition) for a
# miss near 0.05 ps. The input needs no limit: its PWL corners are breakpoints.
CROSSING_ERROR_PS = 0.05

# Window allowance without a neighbour
INITIAL_ALLOWANCE_PS = 200.0

# Deck charge integrator
INTEGRATOR = {"farads": 1.0, "ohms": 1e-3}

# Window margin and reruns
SETTLE_TRANSITIONS = 4.0
RERUNS = 3

# A rerun for a coarse step takes a step below the limit, since its own transition moves a little
RERUN_STEP = 0.8

# Logic and direction levels
LEVEL_FRACTION = 0.1
FOLLOW_FRACTION = 0.01
PORT_RESISTANCE = 1e6


class MeasureError(RuntimeError):
    pass


# Bench

class Bench:
    """Netlist, card, header, supply and temperature of one cell at one corner.

    netlist and card replace the kit's for fixture cells; the header and corner stay the kit's.
    """

    def __init__(self, cell, corner, kind="vs", *, netlist=None, card=None):
        self.corner = asap7.corner_of(corner)
        self.kind = kind
        flavour = asap7.flavour(cell)
        self.card = card or asap7.card(flavour, self.corner, kind)
        self.netlist = netlist or asap7.bind_cards(asap7.cell_netlist(cell), self.card)
        self.header = asap7.library_header(flavour, self.corner, cell)
        self.cell = self.netlist.name
        self.vdd = self.corner.vdd
        self.temperature = self.corner.temp
        self.truth = None

        # Check the card files
        for path in (self.card.path, self.card.osdi):
            if path is not None and not path.is_file():
                raise MeasureError(f"{self.cell} ({kind} at {self.corner.name}): missing card file {path}")

        # Check the fitted VS cards
        if self.card.kind == "vs":
            try:
                asap7.read_cards(self.card, self.corner.process)
            except KitError as error:
                raise MeasureError(f"{self.cell} ({kind} at {self.corner.name}): {error}") from None

        # Check the header's corner
        conditions = self.header.default_conditions()
        if not math.isclose(conditions.voltage, self.vdd) or not math.isclose(conditions.temperature, self.temperature):
            raise MeasureError(
                f"{self.header.source}: operating conditions {conditions.voltage} V, {conditions.temperature} C "
                f"differ from corner {self.corner.name} at {self.vdd} V, {self.temperature} C"
            )

        # Check the supply ports
        missing = [port for port in SUPPLY_PORTS if port not in self.netlist.ports]
        if missing:
            raise MeasureError(f"{self.netlist.source}: {self.cell} has no port {', '.join(missing)}")
        self.signals = [port for port in self.netlist.ports if port not in SUPPLY_PORTS]

    @property
    def nodes(self):
        return [port.lower() if port in SUPPLY_PORTS else port for port in self.netlist.ports]

    def context(self, **extra):
        return dict(cell=self.cell, card=self.card, netlist=self.netlist, nodes=self.nodes,
                    temperature=self.temperature, vdd=self.vdd, integrator=INTEGRATOR, **extra)

    def threshold(self, name):
        return self.header.thresholds[name] / 100 * self.vdd

    def label(self):
        return f"{self.cell} {self.kind} {self.corner.name}"


# Truth table

def dc_states(bench, template, driven, states, prints, name, resistance=None):
    """One DC operating point a state, returning each printed name's values in state order."""
    deck = spice.render(template, **bench.context(driven=driven, states=states, prints=prints, resistance=resistance))
    expect = [print_name for print_name, _ in prints]
    values = spice.run(deck, name, expect=expect)
    for print_name in expect:
        if len(values[print_name]) != len(states):
            raise MeasureError(f"deck {name}: {len(values[print_name])} values of {print_name} for {len(states)} states")
    return values


def port_states(count):
    """Every port low, then each port alone high, as tuples of bits in port order.

    Outputs are ports too, so these states are not input states and take no input limit.
    Every assignment of AOI333xp33's ten ports, 1024 operating points in one BSIM-CMG deck
    at tt, took 700 s.
    """
    return [(0,) * count] + [tuple(int(other == port) for other in range(count)) for port in range(count)]


def port_directions(bench):
    """Input or output for every signal port, from DC runs with every port driven through a resistor.

    A gate follows its source. An output sits at the rail that its inputs set, and raising
    its own source alone leaves those inputs low, so it leaves its source either with every
    port low or with its own source high. Driving ports through PORT_RESISTANCE rather than
    ideal sources keeps outputs out of fights that stall the operating point.
    """
    signals = bench.signals
    bits = port_states(len(signals))
    states = [dict(zip(signals, (bit * bench.vdd for bit in state))) for state in bits]
    prints = [(f"level_{port.lower()}", f"v({port})") for port in signals]
    values = dc_states(bench, "truth.sp", signals, states, prints, f"{bench.label()} ports", PORT_RESISTANCE)

    # Sort ports by source gap
    directions = {}
    for position, (port, (print_name, _)) in enumerate(zip(signals, prints)):
        gap = max(abs(volts - state[position] * bench.vdd) for volts, state in zip(values[print_name], bits))
        if gap > (1 - LEVEL_FRACTION) * bench.vdd:
            directions[port] = "output"
        elif gap < FOLLOW_FRACTION * bench.vdd:
            directions[port] = "input"
        else:
            raise MeasureError(
                f"{bench.label()}: port {port} strays up to {gap:.4g} V from its source, neither a gate "
                f"(below {FOLLOW_FRACTION:.0%} of VDD) nor a driven output (above {1 - LEVEL_FRACTION:.0%})"
            )
    return directions


def truth_table(bench):
    """Port directions, rows and each output's function from DC runs of the cell's own netlist.

    Returns {"inputs", "outputs", "directions", "rows", "functions"}, rows keyed by the
    input bits in input order.
    """
    if bench.truth is not None:
        return bench.truth
    directions = port_directions(bench)

    # Order pins by name as the kit's Liberty and Verilog do, not by netlist port order
    inputs = sorted(port for port in bench.signals if directions[port] == "input")
    outputs = sorted(port for port in bench.signals if directions[port] == "output")
    if not outputs:
        raise MeasureError(f"{bench.label()}: no port leaves its source, so the cell has no output")
    if len(inputs) > function.MAX_INPUTS:
        raise MeasureError(f"{bench.label()}: {len(inputs)} inputs; truth tables are built for up to {function.MAX_INPUTS}")

    # Read every state's outputs
    bits = function.input_states(inputs)
    states = [dict(zip(inputs, (bit * bench.vdd for bit in state))) for state in bits]
    prints = [(f"level_{output.lower()}", f"v({output})") for output in outputs]
    values = dc_states(bench, "truth.sp", inputs, states, prints, f"{bench.label()} truth")

    # Turn levels into bits
    rows = {}
    for index, state in enumerate(bits):
        levels = {}
        for output, (print_name, _) in zip(outputs, prints):
            volts = values[print_name][index]
            if volts >= (1 - LEVEL_FRACTION) * bench.vdd:
                levels[output] = 1
            elif volts <= LEVEL_FRACTION * bench.vdd:
                levels[output] = 0
            else:
                raise MeasureError(
                    f"{bench.label()}: output {output} sits at {volts:.4g} V with "
                    f"{function.state_text(inputs, state)}, not within {LEVEL_FRACTION:.0%} of a rail"
                )
        rows[state] = levels

    # Build and check each function
    functions = {}
    for output in outputs:
        text = function.function_text(inputs, rows, output)
        for state in bits:
            if function.evaluate(text, dict(zip(inputs, state))) != rows[state][output]:
                raise MeasureError(f"{bench.label()}: function {text} of {output} misses {function.state_text(inputs, state)}")
        functions[output] = text

    bench.truth = {"inputs": inputs, "outputs": outputs, "directions": directions, "rows": rows, "functions": functions}
    return bench.truth


# Entry windows

def step_limit(transition_ps):
    return math.sqrt(CROSSING_ERROR_PS * transition_ps)


def edge_duration(bench, slew_ps):
    points = driver_pwl(bench.header, slew_ps, "rise", bench.vdd, 0.0)
    return points[-1][0] / PICOSECOND


def neighbour(entry, done):
    """The measured entry whose figures set this entry's window.

    That is the one at the same slew with the next smaller load, else one at the
    smallest load measured with the nearest slew below.
    """
    slew, load = entry
    same_slew = [other for other in done if other[0] == slew and other[1] < load]
    if same_slew:
        return max(same_slew, key=lambda other: other[1])
    least_load = min(other[1] for other in done)
    candidates = [other for other in done if other[1] == least_load]
    below = [other for other in candidates if other[0] <= slew] or candidates
    return min(below, key=lambda other: abs(math.log(slew / other[0])))


def expected_figures(entry, done, figures):
    """Delay and transition (ps) expected at an entry, the larger of its two edges.

    With two measured loads below it at the same slew the figures are extrapolated
    linearly in load; with one they are scaled by the load ratio, which overstates a
    delay that has a fixed part.
    """
    slew, load = entry
    below = sorted((other for other in done if other[0] == slew and other[1] < load), key=lambda other: other[1])
    names = (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"))
    if len(below) >= 2:
        (_, near_load), (_, far_load) = below[-1], below[-2]
        near, far = figures[below[-1]], figures[below[-2]]
        fraction = (load - near_load) / (near_load - far_load)
        return [max(near[name] + (near[name] - far[name]) * fraction for name in pair) for pair in names]
    other = neighbour(entry, done)
    scale = max(load / other[1], 1.0) if other[1] > 0 else 1.0
    return [max(figures[other][name] for name in pair) * scale for pair in names]


def plan_window(bench, entry, done, figures):
    """Half-window and time step (ps) of an entry from its neighbours' delay and slew."""
    slew = entry[0]
    duration = edge_duration(bench, slew)
    if not done:
        return duration + INITIAL_ALLOWANCE_PS, step_limit(slew)

    # Take the step from the neighbour's faster output edge, which a larger load only slows
    other = neighbour(entry, done)
    least = min(figures[other]["rise_transition"], figures[other]["fall_transition"])
    delay, transition = expected_figures(entry, done, figures)
    return duration + delay + SETTLE_TRANSITIONS * transition, step_limit(least)


# Arc transients

def arc_deck(bench, related_pin, output_pin, side_state, entry, window_ps, step_ps, first_edge, leakages=(0.0, 0.0)):
    """Deck of one entry, the input rising in the first half-window and falling in the second, and its halves."""
    slew, load = entry
    second_edge = "fall" if first_edge == "rise" else "rise"

    # Drive both input edges
    pwl = driver_pwl(bench.header, slew, "rise", bench.vdd, 0.0)
    pwl += driver_pwl(bench.header, slew, "fall", bench.vdd, window_ps)
    halves = []
    for index, (input_edge, output_edge) in enumerate((("rise", first_edge), ("fall", second_edge))):
        halves.append(dict(
            leakage=leakages[index],
            start=index * window_ps * PICOSECOND,
            end=(index + 1) * window_ps * PICOSECOND,
            input_edge=input_edge,
            output_edge=output_edge,
            input_volts=bench.threshold(f"input_threshold_pct_{input_edge}"),
            output_volts=bench.threshold(f"output_threshold_pct_{output_edge}"),
            lower_volts=bench.threshold(f"slew_lower_threshold_pct_{output_edge}"),
            upper_volts=bench.threshold(f"slew_upper_threshold_pct_{output_edge}"),
        ))

    # Run one step past the second half so that values at its end are inside the run
    side = [(pin, bit * bench.vdd) for pin, bit in side_state.items()]
    stop = (2 * window_ps + step_ps) * PICOSECOND
    context = bench.context(related_pin=related_pin, output_pin=output_pin, slew_ps=slew, load_ff=load, pwl=pwl,
                            side=side, halves=halves, stop=stop, step=step_ps * PICOSECOND)
    return spice.render("arc.sp", **context), halves


def integrated_charge(values, index, window):
    """Charge (C) that a deck's integrator took in over half index, with what its shunt carried."""
    begin = values[f"charge_begin{index}"][0]
    end = values[f"charge_end{index}"][0]
    return INTEGRATOR["farads"] * (end - begin) + (begin + end) / 2 * window / INTEGRATOR["ohms"]


def edge_settled(bench, values, index, edge, where):
    """Whether half index of a two-edge transient settled at its rail; raises if it went the wrong way."""
    begin = values[f"begin{index}"][0]
    final = values[f"final{index}"][0]
    if (final > begin) != (edge == "rise"):
        raise MeasureError(f"{where}: output went from {begin:.4g} V to {final:.4g} V in half {index}, expected a {edge}")
    rail = bench.vdd if edge == "rise" else 0.0
    return abs(final - rail) <= SETTLE_FRACTION * bench.vdd


def arc_figures(bench, values, halves, load_ff, where):
    """Delays, transitions (ps) and internal energies (fJ) of both output edges of one transient."""
    figures = {}
    settled = True
    supplied = 0.0
    derate = bench.header.thresholds["slew_derate_from_library"]
    for index, half in enumerate(halves, start=1):
        edge = half["output_edge"]
        begin = values[f"begin{index}"][0]
        final = values[f"final{index}"][0]
        settled = edge_settled(bench, values, index, edge, where) and settled

        # Time the edge
        delay = values[f"output{index}"][0] - values[f"input{index}"][0]
        lower = values[f"lower{index}"][0]
        upper = values[f"upper{index}"][0]
        crossing = upper - lower if edge == "rise" else lower - upper
        if not crossing > 0:
            order = "after" if edge == "rise" else "before"
            raise MeasureError(
                f"{where}: output {edge} in half {index} crosses slew_upper_threshold_pct_{edge} at "
                f"{upper / PICOSECOND:.4g} ps, not {order} slew_lower_threshold_pct_{edge} "
                f"at {lower / PICOSECOND:.4g} ps"
            )
        transition = crossing / derate

        # Take the new state's DC leakage and, on a rising edge, the load's charge out of the
        # supply energy. The load's charge is C times the swing the window saw, C * VDD when
        # settled. The supply current at the window's end is no leakage figure: a settle
        # within SETTLE_FRACTION leaves microamperes into a large load.
        window = half["end"] - half["start"]
        energy = bench.vdd * integrated_charge(values, index, window) - half["leakage"] * window
        supplied += energy
        if edge == "rise":
            energy -= bench.vdd * load_ff * FEMTO * (final - begin)

        figures[f"cell_{edge}"] = delay / PICOSECOND
        figures[f"{edge}_transition"] = transition / PICOSECOND
        figures[f"{edge}_power"] = energy / FEMTO

    # Check the figures before any is written
    # One edge's internal energy may be negative, where Miller charge flows back into VDD on a
    # falling output, but over the two halves VDD delivers energy and never takes it back.
    strange = sorted(name for name, number in figures.items() if not math.isfinite(number))
    if strange:
        raise MeasureError(f"{where}: {', '.join(strange)} not finite: {figures}")
    if not supplied >= 0:
        raise MeasureError(f"{where}: VDD takes back {-supplied / FEMTO:.4g} fJ over the two edges, less leakage")
    return figures, settled


def output_edge(bench, related_pin, output_pin, side_state):
    """The output's edge when related_pin rises with side_state held, from the truth table."""
    table = truth_table(bench)
    inputs = table["inputs"]
    if related_pin not in inputs:
        raise MeasureError(f"{bench.label()}: {related_pin} is not an input; inputs are {inputs}")
    if output_pin not in table["outputs"]:
        raise MeasureError(f"{bench.label()}: {output_pin} is not an output; outputs are {table['outputs']}")
    others = sorted(name for name in inputs if name != related_pin)
    if sorted(side_state) != others or any(bit not in (0, 1) for bit in side_state.values()):
        raise MeasureError(f"{bench.label()}: side state {side_state} must give 0 or 1 to each of {others}")
    low = table["rows"][function.state_of(inputs, related_pin, 0, side_state)][output_pin]
    high = table["rows"][function.state_of(inputs, related_pin, 1, side_state)][output_pin]
    if low == high:
        raise MeasureError(f"{bench.label()}: {related_pin} does not toggle {output_pin} with side state {side_state}")
    return "rise" if high > low else "fall"


def measure_wave(bench, related_pin, output_pin, side_state, plans, first_edge, leakages, jobs, label):
    """Run one wave of entries, rerunning any that did not settle or stepped too coarsely."""
    results = {}
    pending = dict(plans)
    for attempt in range(RERUNS + 1):
        decks = {}
        halves = {}
        for entry, (window, step) in pending.items():
            name = f"{label} slew {entry[0]:g} load {entry[1]:g} window {window:.6g}"
            decks[name], halves[entry] = arc_deck(bench, related_pin, output_pin, side_state, entry, window, step,
                                                  first_edge, leakages)
        names = dict(zip(pending, decks))
        values = spice.run_all(decks, jobs=jobs)

        # Check entries, plan reruns
        rerun = {}
        for entry, (window, step) in pending.items():
            figures, settled = arc_figures(bench, values[names[entry]], halves[entry], entry[1], names[entry])
            least = min(figures["rise_transition"], figures["fall_transition"])
            fine = step <= step_limit(least) * (1 + 1e-9)
            if settled and fine:
                results[entry] = figures
                continue
            rerun[entry] = (window * (1 if settled else 2), step if fine else RERUN_STEP * step_limit(least))
        if not rerun:
            return results, attempt
        if attempt == RERUNS:
            break
        pending = rerun
    raise MeasureError(f"{label}: entries {sorted(rerun)} not settled with a fine enough step after {RERUNS} reruns")


def measure_entries(bench, related_pin, output_pin, side_state, entries, jobs=None):
    """Delay, transition (ps) and internal energy (fJ) of both output edges at each (slew_ps, load_ff).

    Entries run in waves of rising load; each entry's window follows from its
    neighbour in an earlier wave.
    """
    side_state = dict(side_state)
    first_edge = output_edge(bench, related_pin, output_pin, side_state)

    # Find leakage after each edge
    inputs = truth_table(bench)["inputs"]
    powers = state_leakage(bench)
    leakages = [powers[function.state_of(inputs, related_pin, bit, side_state)] for bit in (1, 0)]

    # Check the entries
    entries = sorted({(float(slew), float(load)) for slew, load in entries}, key=lambda entry: (entry[1], entry[0]))
    if not entries:
        raise MeasureError(f"{bench.label()}: no entries to measure for {related_pin}->{output_pin}")
    for slew, load in entries:
        if not (slew > 0 and load >= 0 and math.isfinite(slew) and math.isfinite(load)):
            raise MeasureError(f"{bench.label()}: entry ({slew}, {load}) needs a positive slew and a load of zero or more")

    # Group entries in waves: the first, the rest of the least load, then one load at a time
    loads = sorted({load for _, load in entries})
    waves = [[entries[0]], [entry for entry in entries[1:] if entry[1] == loads[0]]]
    waves += [[entry for entry in entries if entry[1] == load] for load in loads[1:]]
    waves = [wave for wave in waves if wave]

    # Run the waves
    figures = {}
    started = time.monotonic()
    label = f"{bench.label()} {related_pin}->{output_pin}"
    if side_state:
        label += " " + function.when_text(sorted(side_state.items()))
    for number, wave in enumerate(waves, start=1):
        done = list(figures)
        plans = {entry: plan_window(bench, entry, done, figures) for entry in wave}
        results, reruns = measure_wave(bench, related_pin, output_pin, side_state, plans, first_edge, leakages, jobs,
                                       label)
        figures.update(results)
        print(f"{label}: wave {number}/{len(waves)}, {len(figures)}/{len(entries)} entries, "
              f"{reruns} rerun rounds, {time.monotonic() - started:.1f} s", flush=True)
    return figures


# Pin capacitance

def pin_side_state(bench, pin):
    """A side state in which pin toggles an output, so that the swing carries the Miller charge."""
    table = truth_table(bench)
    for output in table["outputs"]:
        senses = function.arc_senses(table["inputs"], table["rows"], output, pin)
        if senses:
            return senses[0][0]
    return function.side_states(table["inputs"], pin)[0]


def pin_capacitance(bench, pin, slew_ps=None):
    """Rise and fall capacitance (fF) of an input as the charge into it over the whole swing, divided by VDD.

    The outputs are unloaded and the window runs until they settle, so the charge
    is the full gate charge with its Miller part and does not depend on a load.
    The slew defaults to the header waveform's first, which keeps the window short.
    """
    table = truth_table(bench)
    if pin not in table["inputs"]:
        raise MeasureError(f"{bench.label()}: {pin} is not an input; inputs are {table['inputs']}")
    slew = slew_ps or bench.header.driver_waveform(None).index_1[0]
    side = [(name, bit * bench.vdd) for name, bit in pin_side_state(bench, pin).items()]
    outputs = table["outputs"]
    duration = edge_duration(bench, slew)
    allowance = INITIAL_ALLOWANCE_PS

    for _ in range(RERUNS + 1):
        # Drive edges, integrate pin current
        window = duration + allowance
        pwl = driver_pwl(bench.header, slew, "rise", bench.vdd, 0.0)
        pwl += driver_pwl(bench.header, slew, "fall", bench.vdd, window)
        halves = [dict(start=index * window * PICOSECOND, end=(index + 1) * window * PICOSECOND) for index in (0, 1)]
        step = step_limit(slew)
        context = bench.context(pin=pin, slew_ps=slew, pwl=pwl, side=side, outputs=outputs, halves=halves,
                                stop=(2 * window + step) * PICOSECOND, step=step * PICOSECOND)
        name = f"{bench.label()} pincap {pin} window {window:.6g}"
        values = spice.run(spice.render("pincap.sp", **context), name, expect=["charge_end1", "charge_end2"])

        # Check outputs settled at rails
        unsettled = []
        for index in (1, 2):
            for output in outputs:
                final = values[f"final{index}_{output.lower()}"][0]
                if min(abs(final), abs(final - bench.vdd)) > SETTLE_FRACTION * bench.vdd:
                    unsettled.append(f"{output} at {final:.4g} V in half {index}")
        if not unsettled:
            break
        allowance *= 2
    else:
        raise MeasureError(f"{name}: {', '.join(unsettled)} after {RERUNS} reruns")

    rise = integrated_charge(values, 1, window * PICOSECOND) / bench.vdd / FEMTO
    fall = -integrated_charge(values, 2, window * PICOSECOND) / bench.vdd / FEMTO
    if not (rise > 0 and fall > 0 and math.isfinite(rise) and math.isfinite(fall)):
        raise MeasureError(f"{name}: pin charge gives {rise:.4g} fF rising and {fall:.4g} fF falling")
    return rise, fall


# Leakage

def state_leakage(bench):
    """Leakage power (W) from VDD at every input state, keyed by the input bits, all ones first as the kit lists them."""
    inputs = truth_table(bench)["inputs"]
    bits = list(reversed(function.input_states(inputs)))
    states = [dict(zip(inputs, (bit * bench.vdd for bit in state))) for state in bits]
    deck = spice.render("leakage.sp", **bench.context(inputs=inputs, states=states))
    name = f"{bench.label()} leakage"
    values = spice.run(deck, name, expect=["supply"])
    if len(values["supply"]) != len(states):
        raise MeasureError(f"deck {name}: {len(values['supply'])} supply currents for {len(states)} states")

    # Check VDD supplies every state
    for state, current in zip(bits, values["supply"]):
        if not (current >= 0 and math.isfinite(current)):
            raise MeasureError(
                f"deck {name}: VDD supplies {current:.4g} A with {function.state_text(inputs, state)}, "
                "where a cell only draws current from it"
            )
    return {state: bench.vdd * current for state, current in zip(bits, values["supply"])}


def leakage(bench):
    """Leakage power (pW) from VDD at every input state, named by a when condition of inputs and outputs."""
    table = truth_table(bench)
    found = []
    for state, power in state_leakage(bench).items():
        when = function.leakage_when(table["inputs"], table["outputs"], state, table["rows"][state])
        found.append(Leakage(power * 1e12, when))
    return found


def mean_leakage(states):
    return sum(state.value for state in states) / len(states)
