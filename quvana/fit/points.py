"""Operating points at listed biases"""

import numpy as np

from quvana import spice
from quvana.fit import sweeps
from quvana.fit.sweeps import DeviceModel, SweepError

# Points a deck; fixed, so that a point's deck and its cached result do not depend on the worker count
POINTS_PER_DECK = 40

PRINTED = ("vgs", "vds", "ids")


def render_deck(model: DeviceModel, points, temperature: float, parameters=(), title: str = "points") -> str:
    return spice.render(
        "bias.sp",
        **sweeps.device_context(model, f"{model.label} {title}", temperature),
        points=[(float(gate), float(drain)) for gate, drain in points],
        parameters=list(parameters),
    )


def _bias_arrays(vgs, vds) -> tuple[np.ndarray, np.ndarray]:
    vgs = np.atleast_1d(np.asarray(vgs, dtype=float))
    vds = np.atleast_1d(np.asarray(vds, dtype=float))
    if vgs.ndim != 1 or vgs.shape != vds.shape:
        raise SweepError(f"bias lists differ in shape: vgs {vgs.shape}, vds {vds.shape}")
    if len(vgs) == 0:
        raise SweepError("no bias points given")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(vds))):
        raise SweepError("bias points hold a value that is not a finite number")
    return vgs, vds


def _read_points(name: str, values: dict, vgs: np.ndarray, vds: np.ndarray) -> dict[str, np.ndarray]:
    # Check the count and bias of every point
    for quantity in PRINTED:
        count = len(values.get(quantity, []))
        if count != len(vgs):
            raise SweepError(f"deck {name}: {count} values of {quantity}, {len(vgs)} points asked for")
    for quantity, asked in (("vgs", vgs), ("vds", vds)):
        printed = np.array(values[quantity])
        worst = int(np.argmax(np.abs(printed - asked)))
        if abs(printed[worst] - asked[worst]) > sweeps.BIAS_MATCH:
            raise SweepError(
                f"deck {name}: point {worst}: printed {quantity} {printed[worst]:.12g} differs from {asked[worst]:.12g}"
            )
    return {quantity: np.array(values[quantity]) for quantity in PRINTED}


def operating_points(model: DeviceModel, vgs, vds, temperature: float, jobs=None) -> dict[str, np.ndarray]:
    """Channel current ids at each (vgs, vds) pair, bias and current in the device's own terms.

    ids is by terminal, from drain to source, at V_ds < 0 as well.
    """
    vgs, vds = _bias_arrays(vgs, vds)

    # Split the points into decks
    decks = {}
    for start in range(0, len(vgs), POINTS_PER_DECK):
        stop = min(start + POINTS_PER_DECK, len(vgs))
        name = f"{model.label}/{temperature:g}C/points/{start}-{stop - 1}"
        points = zip(vgs[start:stop], vds[start:stop])
        decks[name] = (start, stop, render_deck(model, points, temperature))
    results = spice.run_all({name: text for name, (_, _, text) in decks.items()}, jobs=jobs, expect=PRINTED)

    # Join the decks in request order
    parts = [
        _read_points(name, results[name], vgs[start:stop], vds[start:stop])
        for name, (start, stop, _) in decks.items()
    ]
    data = {quantity: np.concatenate([part[quantity] for part in parts]) for quantity in PRINTED}

    # Undo BSIM-CMG's source and drain exchange, which reports ids as a positive magnitude at V_ds < 0
    if model.exchanged_at_reverse:
        data["ids"] = np.where(data["vds"] < 0, -data["ids"], data["ids"])
    return data


def card_parameters(model: DeviceModel, names, temperature: float = 25.0) -> dict[str, float]:
    """Values of the named card parameters as the device holds them after an operating point at zero bias."""
    names = [name.lower() for name in names]
    deck = render_deck(model, [(0.0, 0.0)], temperature, parameters=names, title="card values")
    keys = {name: f"@{model.model_name.lower()}[{name}]" for name in names}
    name = f"{model.label}/card values"
    values = spice.run(deck, name, expect=list(keys.values()))
    read = {}
    for parameter, key in keys.items():
        if len(values[key]) != 1:
            raise SweepError(f"deck {name}: {len(values[key])} values of {key}, one asked for")
        read[parameter] = values[key][0]
    return read
