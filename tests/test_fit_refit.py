"""Refit of the CI cards from currents moved at rounding level"""

import numpy as np
import pytest

from quvana import paths
from quvana.fit import split, stages, variants
from quvana.fit import __main__ as fit_command
from quvana.fit.sweeps import CAPACITANCES, CURRENTS, INTRINSIC, KIT, TEMPERATURES, sweep_card
from quvana.kit import asap7
from quvana.model import cards, parameters

# Every fitted current and capacitance of both sweeps is scaled by 1 + SCALE before the refit
SCALE = 1e-12
JOBS = 2


@pytest.mark.parametrize("card", ["nmos_rvt", "pmos_rvt"])
def test_a_refit_from_scaled_currents_matches_the_committed_card(card):
    print(f"refit: TT {card} with every current and capacitance scaled by 1 + {SCALE:g}")
    committed = cards.read_fitted(paths.ROOT / "models" / "asap7" / "TT" / f"{card}.json")
    vdd = asap7.supply("TT")
    sweeps = {}
    for variant in (KIT, INTRINSIC):
        sweep = fit_command.read_sweep(sweep_card("TT", card, TEMPERATURES, vdd, JOBS, variant), card, variant)
        fit, _ = split.current_masks(sweep, variant)
        scaled = dict(sweep)
        for name in CURRENTS:
            scaled[name] = np.where(fit, sweep[name] * (1.0 + SCALE), sweep[name])
        for name in CAPACITANCES:
            scaled[name] = sweep[name] * (1.0 + SCALE)
        sweeps[variant] = scaled
    result = stages.fit_card(sweeps, card, variants.card_resistance("TT", card), variants.card_geometry("TT", card))
    refit = fit_command.snap_to_bounds(result.values)
    differing = fit_command.compare(refit, committed)
    for line in differing:
        print(f"refit: {card}: {line}")
    print(f"refit: {len(differing)} of {len(parameters.fitted_names())} fitted parameters differ by more than"
          f" {fit_command.COMPARE_TOLERANCE:.0%}")
    assert differing == []
