"""Fit and unseen split"""

import numpy as np
import pytest

from quvana.fit import split


def grid():
    """Two sweeps of four points at three temperatures, plus reversed points at 25 C."""
    names, index, temperature = [], [], []
    for celsius in (25.0, 75.0, 125.0):
        for sweep in ("idvg_high", "idvd"):
            for number in range(4):
                names.append(sweep)
                index.append(number)
                temperature.append(celsius)
    for number in range(3):
        names.append("reversed")
        index.append(number)
        temperature.append(25.0)
    return np.array(names), np.array(index), np.array(temperature)


def test_even_indices_at_fit_temperatures_are_fit():
    print("split: even and odd indices at 25 and 125 C")
    names, index, temperature = grid()
    fit = split.fit_mask(names, index, temperature)
    forward = names != "reversed"
    for celsius in (25.0, 125.0):
        chosen = forward & (temperature == celsius)
        assert fit[chosen & (index % 2 == 0)].all()
        assert not fit[chosen & (index % 2 == 1)].any()


def test_every_point_at_75_is_unseen():
    print("split: 75 C")
    names, index, temperature = grid()
    unseen = split.unseen_mask(names, index, temperature)
    assert unseen[temperature == 75.0].all()
    assert (temperature == 75.0).sum() == 8


def test_reversed_points_are_unseen_on_even_indices_too():
    print("split: reversed V_ds")
    names, index, temperature = grid()
    unseen = split.unseen_mask(names, index, temperature)
    reversed_points = names == "reversed"
    assert unseen[reversed_points].all()
    assert (reversed_points & (index % 2 == 0)).sum() == 2


def test_half_supply_curves_are_unseen_on_even_indices_too():
    print("split: Id-Vg at V_ds = VDD/2 and Id-Vd at V_gs = VDD/2")
    names = np.array(["idvg_half", "idvg_half", "idvd_half", "idvd_half", "idvg_low"])
    index = np.array([0, 1, 0, 1, 0])
    temperature = np.full(5, 25.0)
    fit = split.fit_mask(names, index, temperature)
    assert fit.tolist() == [False, False, False, False, True]


def test_the_two_sets_cover_every_point_once():
    print("split: fit and unseen partition the grid")
    names, index, temperature = grid()
    fit = split.fit_mask(names, index, temperature)
    unseen = split.unseen_mask(names, index, temperature)
    assert not (fit & unseen).any()
    assert (fit | unseen).all()
    assert fit.sum() == 8


def test_a_temperature_outside_both_sets_fails_naming_it():
    print("split: stray temperature")
    names, index, temperature = grid()
    temperature[0] = 50.0
    with pytest.raises(split.SplitError, match=r"nokit\.npz.*50\.0"):
        split.fit_mask(names, index, temperature, "nokit.npz")


def test_floor_keeps_leakage_at_and_above_1e_15():
    print("split: leakage floor, just past each side")
    kept = split.above_floor(np.array([0.0, 0.99e-15, 1e-15, 1.01e-15, -2e-15]), "igidl")
    assert kept.tolist() == [False, False, True, True, True]


def test_floor_keeps_channel_current_at_and_above_1e_14():
    print("split: channel floor, just past each side")
    kept = split.above_floor(np.array([0.0, 0.99e-14, 1e-14, 1.01e-14, -2e-14]), "ids")
    assert kept.tolist() == [False, False, True, True, True]
