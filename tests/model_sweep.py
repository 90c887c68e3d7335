"""VS model sweeps laid out as sweep files"""

import numpy as np

from quvana.fit import errors, stages
from quvana.fit.sweeps import CONVENTION, CV_FREQUENCY, INTRINSIC, KIT, bias_table

# Threshold of the card that the model sweeps are made with
TRUE_THRESHOLD = 0.3


def model_sweep(values: dict, temperatures=(25.0,), vdd: float = 0.7, variant: str = KIT) -> dict:
    """The bias table filled with VS model values, with every array of a sweep file; rs = rd = 0 on the intrinsic copy."""
    values = stages.model_values_of(values, variant)
    current = {key: [] for key in ("sweep", "index", "temperature", "vgs", "vds")}
    capacitance = {key: [] for key in ("cv_index", "cv_temperature", "cv_vgs", "cv_vds")}
    for temperature in temperatures:
        for sweep in bias_table(vdd):
            grid = sweep.grid.values()
            for fixed in sweep.fixed:
                if sweep.name == "cv":
                    capacitance["cv_index"] += list(range(len(grid)))
                    capacitance["cv_temperature"] += [temperature] * len(grid)
                    capacitance["cv_vgs"] += list(grid)
                    capacitance["cv_vds"] += [fixed] * len(grid)
                    continue
                vgs, vds = (np.full(len(grid), fixed), grid) if sweep.axis == "vds" else (grid, np.full(len(grid), fixed))
                current["sweep"] += [sweep.name] * len(grid)
                current["index"] += list(range(len(grid)))
                current["temperature"] += [temperature] * len(grid)
                current["vgs"] += list(vgs)
                current["vds"] += list(vds)
    data = {key: np.array(value) for key, value in current.items()}
    data.update({key: np.array(value, dtype=float) for key, value in capacitance.items()})
    data["cv_index"] = data["cv_index"].astype(int)

    # Fill in the model's own values
    model, capacitances = errors.model_values(
        values, (data["vgs"], data["vds"], data["temperature"]),
        (data["cv_vgs"], data["cv_vds"], data["cv_temperature"]), 1,
    )
    data.update(model)
    data.update(capacitances)
    data.update(model_name=np.array("nmos_rvt"), polarity=np.array(1), vdd=np.array(vdd), process=np.array("TT"),
                frequency=np.array(CV_FREQUENCY), convention=np.array(CONVENTION), variant=np.array(variant))
    return data


def card_sweeps(values: dict, temperatures=(25.0,), vdd: float = 0.7) -> dict[str, dict]:
    """Model sweeps of the kit card and of its intrinsic copy."""
    return {variant: model_sweep(values, temperatures, vdd, variant) for variant in (KIT, INTRINSIC)}
