"""Threshold shifts of the kit and VS cards"""

import dataclasses
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from quvana import paths, spice
from quvana.fit import sweeps, threshold, variants
from quvana.fit.sweeps import Grid, Sweep
from quvana.model import cards, vs

JOBS = 2
VDD = 0.7
CARDS = ("nmos_rvt", "pmos_rvt")

# 100 nA per square of W/L: W = 2 hfin + tfin = 70.5 nm, L = 20 nm
LEVEL = 100e-9 * 70.5e-9 / 20e-9

# Fine gate grid of the second extraction, 1 mV steps around V_T
FINE = Grid(0.15, 0.45, 0.001)


def fitted(card):
    return cards.read_fitted(paths.MODELS / "asap7" / "TT" / f"{card}.json")


def by_hand(vgs, ids):
    """V_gs at LEVEL, interpolated in log current between the two points around it."""
    upper = int(np.nonzero(ids >= LEVEL)[0][0])
    assert upper > 0
    lower = upper - 1
    fraction = (math.log(LEVEL) - math.log(ids[lower])) / (math.log(ids[upper]) - math.log(ids[lower]))
    return vgs[lower] + fraction * (vgs[upper] - vgs[lower])


def fine_kit_threshold(model, vds):
    sweep = Sweep("fine", "idvg.sp", (vds,), FINE)
    name = f"{model.label} fine Id-Vg at V_ds = {vds:g} V"
    values = spice.run_all({name: sweeps.render_deck(model, 25.0, sweep, vds)}, jobs=JOBS)[name]
    curve = sweeps.read_curve(name, values, sweep, vds, model.quantities)
    return by_hand(curve["vgs"], curve["ids"])


def fine_model_threshold(values, polarity, vds):
    vgs = FINE.values()
    ids = polarity * vs.evaluate(values, polarity * vds, polarity * vgs, 0.0, 0.0, 25.0, 1, 20e-9, polarity)["ich"]
    return by_hand(vgs, ids)


# Constant-current V_T
@pytest.mark.parametrize("card", CARDS)
def test_kit_threshold_against_a_fine_sweep(build_folder, card):
    model = sweeps.kit_model("TT", card)
    for vds in (threshold.LINEAR_DRAIN, VDD):
        print(f"extracting V_T of TT {card} at V_ds = {vds:g} V on 5 mV and, through idvg.sp, on 1 mV steps")
        extracted = threshold.extracted_threshold(model, vds, jobs=JOBS)
        fine = fine_kit_threshold(model, vds)
        print(f"  5 mV run {extracted:.6f} V, 1 mV run by hand {fine:.6f} V")
        assert extracted == pytest.approx(fine, abs=0.5e-3)
        assert 0.2 < extracted < 0.4


@pytest.mark.parametrize("card", CARDS)
def test_model_threshold_against_a_fine_evaluation(card):
    values = fitted(card)
    polarity = cards.polarity(card)
    for vds in (threshold.LINEAR_DRAIN, VDD):
        print(f"extracting V_T of the VS {card} card at V_ds = {vds:g} V, and by hand from vs.evaluate on 1 mV steps")
        extracted = threshold.model_threshold(values, polarity, vds)
        fine = fine_model_threshold(values, polarity, vds)
        print(f"  5 mV run {extracted:.6f} V, 1 mV evaluation by hand {fine:.6f} V")
        assert extracted == pytest.approx(fine, abs=0.5e-3)


def test_threshold_outside_the_run_fails(build_folder):
    print("extracting V_T of TT nmos_rvt with phig 1 V lower, which conducts past the level at V_gs = 0")
    copy = threshold.phig_copy("TT", "nmos_rvt", variants.card_value("TT", "nmos_rvt", "phig") - 1.0)
    with pytest.raises(sweeps.FigureError, match="does not cross"):
        threshold.extracted_threshold(copy, threshold.LINEAR_DRAIN, jobs=JOBS)


# Matched phig
@pytest.mark.parametrize("card", CARDS)
@pytest.mark.parametrize("shift", [0.03, -0.03])
def test_matched_phig_moves_threshold(build_folder, card, shift):
    print(f"matching phig of TT {card} to a {1e3 * shift:+g} mV threshold shift")
    match = threshold.matched_phig("TT", card, shift, JOBS)
    change = match.phig - match.kit_phig
    print(f"  phig {match.kit_phig:g} -> {match.phig:.9g} ({1e3 * change:+.3f} mV), V_T {1e3 * match.linear:+.3f} mV"
          f" at V_ds = 0.05 V, {1e3 * match.supply:+.3f} mV at {match.vdd:g} V")
    assert match.linear == pytest.approx(shift, abs=1e-3)

    print("  measuring the shift again on the copy and on the kit card")
    model = sweeps.kit_model("TT", card)
    again = (threshold.extracted_threshold(threshold.phig_copy("TT", card, match.phig), 0.05, jobs=JOBS)
             - threshold.extracted_threshold(model, 0.05, jobs=JOBS))
    assert again == pytest.approx(shift, abs=1e-3)

    # Raising phig raises V_T of the n card and lowers that of the p card
    assert math.copysign(1.0, change) == math.copysign(1.0, shift) * model.polarity
    assert 0.5 * abs(shift) < abs(change) < 2.0 * abs(shift)


def test_shifted_kit_model_moves_both_cards(build_folder):
    print("writing one TT copy with nmos_rvt and pmos_rvt shifted by +30 mV")
    matches = [threshold.matched_phig("TT", card, 0.03, JOBS) for card in CARDS]
    copy = threshold.shifted_kit_model("TT", matches, "threshold+30mV")
    for card in CARDS:
        kit = sweeps.kit_model("TT", card)
        shifted = dataclasses.replace(kit, label=f"TT/shared/{card}", model_file=copy.model_file)
        moved = (threshold.extracted_threshold(shifted, 0.05, jobs=JOBS)
                 - threshold.extracted_threshold(kit, 0.05, jobs=JOBS))
        print(f"  {card}: V_T {1e3 * moved:+.3f} mV")
        assert moved == pytest.approx(0.03, abs=1e-3)


def test_secant_on_plain_functions():
    print("secant rounds on a line, from starts on either side and on one side")
    assert threshold.secant(lambda x: 2.0 * x - 1.0, 0.0, 3.0)[0] == pytest.approx(0.5, abs=1e-12)
    assert threshold.secant(lambda x: 2.0 * x - 1.0, 3.0, 2.0)[0] == pytest.approx(0.5, abs=1e-12)

    print("no rounds, a last miss just inside and just past 1 mV, either sign")
    for miss in (0.999e-3, -0.999e-3):
        assert threshold.secant(lambda x: x, 0.5, miss, rounds=0) == (miss, miss)
    for miss in (1.001e-3, -1.001e-3):
        with pytest.raises(threshold.ThresholdError, match="0 secant rounds end .* more than 1 mV"):
            threshold.secant(lambda x: x, 0.5, miss, rounds=0)

    print("a flat function, one that still misses after the rounds, and one that gives nan")
    with pytest.raises(threshold.ThresholdError, match="the miss is 0.2 V at both"):
        threshold.secant(lambda x: 0.2, 0.0, 1.0)
    with pytest.raises(threshold.ThresholdError, match="4 secant rounds end"):
        threshold.secant(lambda x: math.atan(x) - 1.5, 0.0, 0.1)
    with pytest.raises(threshold.ThresholdError, match="end \\+nan mV off"):
        threshold.secant(lambda x: float("nan"), 0.0, 1.0, rounds=0)


def test_zero_shift_fails(build_folder):
    print("matching phig of TT nmos_rvt to a shift of 0 V and of nan")
    for shift in (0.0, float("nan")):
        with pytest.raises(threshold.ThresholdError, match="is not a nonzero number"):
            threshold.matched_phig("TT", "nmos_rvt", shift, JOBS)


# VS side
@pytest.mark.parametrize("card", CARDS)
def test_vt0_moves_model_threshold(card):
    values = fitted(card)
    polarity = cards.polarity(card)
    for vds in (threshold.LINEAR_DRAIN, VDD):
        print(f"moving vt0 of the VS {card} card by +30 mV, V_T at V_ds = {vds:g} V")
        moved = threshold.model_shift(values, polarity, 0.03, vds)
        print(f"  V_T {1e3 * moved:+.3f} mV")
        assert moved == pytest.approx(0.03, abs=1e-3)


# Device figures
def test_device_changes_against_second_runs(build_folder):
    print("forming the TT nmos_rvt figures at +30 mV")
    values = fitted("nmos_rvt")
    figures = threshold.device_changes("TT", values, threshold.matched_phig("TT", "nmos_rvt", 0.03, JOBS), VDD, JOBS)
    assert [(figure.title, figure.vgs, figure.vds) for figure in figures] == [
        ("I_on", 0.7, 0.7), ("I at half gate", 0.35, 0.7)]

    print("running the kit card and its matched copy through idvg.sp, and the VS card through vs.evaluate")
    kit = sweeps.kit_model("TT", "nmos_rvt")
    copy = threshold.phig_copy("TT", "nmos_rvt", threshold.matched_phig("TT", "nmos_rvt", 0.03, JOBS).phig)
    sweep = Sweep("figures", "idvg.sp", (VDD,), Grid(0.35, 0.7, 0.35))
    decks = {f"{model.label} figures": sweeps.render_deck(model, 25.0, sweep, VDD) for model in (kit, copy)}
    results = spice.run_all(decks, jobs=JOBS)
    kit_ids, copy_ids = (sweeps.read_curve(name, results[name], sweep, VDD, kit.quantities)["ids"] for name in decks)
    shifted = dict(values, vt0=values["vt0"] + 0.03)
    gates = np.array([0.35, 0.7])
    base = vs.evaluate(values, VDD, gates, 0.0, 0.0, 25.0, 1, 20e-9, 1)["ich"]
    moved = vs.evaluate(shifted, VDD, gates, 0.0, 0.0, 25.0, 1, 20e-9, 1)["ich"]
    for index, figure in zip((1, 0), figures):
        kit_change = copy_ids[index] / kit_ids[index] - 1.0
        model_change = moved[index] / base[index] - 1.0
        print(f"  {figure.title}: VS {100 * figure.model:+.3f}% against {100 * model_change:+.3f}%,"
              f" BSIM-CMG {100 * figure.kit:+.3f}% against {100 * kit_change:+.3f}%")
        assert figure.model == pytest.approx(model_change, rel=1e-6)
        assert figure.kit == pytest.approx(kit_change, rel=1e-6)
        assert figure.kit < 0 and figure.model < 0


def test_one_fifth_rule_on_plain_numbers():
    print("a VS change just inside and just past a fifth of BSIM-CMG's, above and below, for a fall and a rise")
    for kit in (-0.1, 0.1):
        for side in (1.0, -1.0):
            assert threshold.within_share(kit + side * 0.0199, kit)
            assert not threshold.within_share(kit + side * 0.0201, kit)
            figure = threshold.Figure("nokit_rvt", "I_on", 0.7, 0.7, kit + side * 0.0201, kit)
            assert not figure.passed

    print("a swapped sign, and changes that are not numbers")
    assert not threshold.within_share(0.1, -0.1)
    for model, kit in ((float("nan"), -0.1), (-0.1, float("nan")), (-0.1, float("inf")), (float("inf"), float("inf"))):
        assert not threshold.within_share(model, kit)


# Command line
def run_command(build_folder, *words):
    environment = dict(os.environ, QUVANA_BUILD=str(build_folder), QUVANA_JOBS="1")
    return subprocess.run([sys.executable, "-m", "quvana.fit.threshold", "--process", "TT", *words, "-j", "1"],
                          cwd=paths.ROOT, capture_output=True, text=True, env=environment)


@pytest.mark.parametrize(
    "words, message",
    [
        (["--card", "nokit_rvt", "--models", "models/asap7"], "card 'nokit_rvt' not found in "),
        (["--card", "nmos_rvt", "--models", "{tmp}/nothing"], "models folder {tmp}/nothing/TT not found"),
    ],
)
def test_command_line_fails_in_one_line(build_folder, tmp_path, words, message):
    words = [word.format(tmp=tmp_path) for word in words]
    print("running the command line with", " ".join(words))
    result = run_command(build_folder, *words, "--shift", "0.03")
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    print(" ", lines)
    assert result.returncode == 1
    assert len(lines) == 1 and "Traceback" not in result.stderr
    assert lines[0].startswith(f"threshold: failed: {message.format(tmp=tmp_path)}")
