"""BSIM-CMG card copy tests"""

import dataclasses
import os
import re

import numpy as np
import pytest

from quvana.fit import points, sweeps, variants
from quvana.kit import asap7
from quvana.model import parameters

JOBS = 2
TEMPERATURE = 25.0

# On-current and linear-region points, (V_gs, V_ds)
BIASES = ((0.7, 0.7), (0.7, 0.05))

# Source and drain resistance terms of BSIM-CMG 107 besides rdsw, rdswmin and lrdsw, all of which the
# kit's OSDI build takes. rsw, rdw, rswmin, rdwmin, their L, P and length-exponential terms, rsdr,
# rddr and prwgd act under rdsmod = 1 only; rshs and rshd set the geometric resistances; prwgs, wr
# and prt scale rdsw. brdsw is left out: it divides Leff in the length term, so zero is not a value.
FURTHER_TERMS = (
    "rsw", "rdw", "rswmin", "rdwmin", "lrsw", "lrdw", "prsw", "prdw", "arsw", "ardw",
    "ardsw", "prdsw", "rsdr", "rddr", "rshs", "rshd", "prwgs", "prwgd", "wr", "prt",
)
FURTHER_MATCH = 1e-3


def currents(model):
    vgs, vds = zip(*BIASES)
    return points.operating_points(model, vgs, vds, TEMPERATURE, jobs=JOBS)["ids"]


def garbled_kit(tmp_path, old, new):
    """A kit folder whose TT model file has one nmos_rvt line changed."""
    source = sweeps.kit_model("TT", "nmos_rvt")
    folder = tmp_path / "kit" / "asap7" / "models"
    (folder / "ngspice").mkdir(parents=True)
    (folder / "osdi").mkdir()
    os.symlink(source.osdi_file, folder / "osdi" / "bsimcmg.osdi")
    text = source.model_file.read_text(encoding="latin-1")
    card = text.index(".model nmos_rvt")
    position = text.index(old, card)
    path = folder / "ngspice" / "7nm_TT.pm"
    path.write_text(text[:position] + new + text[position + len(old):], encoding="latin-1")
    return tmp_path / "kit", path


# Card text
def test_card_value_reads_the_card():
    print("reading rdsw and lrdsw of TT nmos_rvt and pmos_rvt")
    assert variants.card_value("TT", "nmos_rvt", "rdsw") == 200.0
    assert variants.card_value("TT", "nmos_rvt", "lrdsw") == 0.2
    assert variants.card_value("TT", "pmos_rvt", "LRDSW") == 1.3


def test_copy_replaces_in_place_and_adds(build_folder):
    print("writing a copy of TT nmos_rvt with rdsw = 150 and rsw = 3")
    kit = sweeps.kit_model("TT", "nmos_rvt")
    model = variants.variant_model("TT", "nmos_rvt", "probe", {"rdsw": 150.0, "rsw": 3.0})
    assert model.label == "TT/nmos_rvt/probe"
    assert model.model_name == "nmos_rvt"
    assert model.model_file == build_folder / "cards" / "TT" / "nmos_rvt" / "probe" / "7nm_TT.pm"

    print("checking that only the rdsw line changed and that rsw closes the nmos_rvt card")
    before = kit.model_file.read_text(encoding="latin-1").splitlines()
    after = model.model_file.read_text().splitlines()
    added = after.index("+rsw = 3")
    card = after.index(".model nmos_rvt bsimcmg_va type = 1 ")
    assert card < added < after.index(".model nmos_slvt bsimcmg_va type = 1 ")
    assert after[added - 1].startswith("+prt") and after[added + 1].startswith("*")
    expected = list(before)
    expected[122] = expected[122].replace("rdsw    = 200", "rdsw    = 150")
    expected.insert(added, "+rsw = 3")
    assert after == expected


def test_missing_card_fails(build_folder):
    print("asking for the card nokit")
    with pytest.raises(sweeps.SweepError, match=r"card 'nokit' not found in .*7nm_TT\.pm"):
        variants.variant_model("TT", "nokit", "probe", {"rdsw": 0.0})
    with pytest.raises(sweeps.SweepError, match=r"card 'nokit' not found in .*7nm_TT\.pm"):
        variants.card_value("TT", "nokit", "rdsw")

    print("asking for a parameter that the card does not list")
    with pytest.raises(variants.VariantError, match=r"7nm_TT\.pm does not list rsw"):
        variants.card_value("TT", "nmos_rvt", "rsw")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("rdsw    = 200", "rdsw    = 2OO", r"line 123: value '2OO' of rdsw in card nmos_rvt is not a number"),
        ("rdsw    = 200", "rdsw      200", r"line 123: unreadable text 'rdsw      200' in card nmos_rvt"),
        ("lrdsw   = 0.2", "lrdsw   = 0.2 rdsw = 1", r"line 129: rdsw is given twice in card nmos_rvt"),
    ],
)
def test_garbled_card_fails(build_folder, tmp_path, monkeypatch, old, new, message):
    print(f"reading a kit file with {old!r} written as {new!r}")
    root, path = garbled_kit(tmp_path, old, new)
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(variants.VariantError, match=re.escape(str(path)) + ".*" + message):
        variants.card_value("TT", "nmos_rvt", "rdswmin")
    with pytest.raises(variants.VariantError, match=message):
        variants.variant_model("TT", "nmos_rvt", "probe", {"rdswmin": 0.0})


def test_name_that_bsim_cmg_lacks_fails(build_folder):
    print("setting rdsx, which BSIM-CMG does not have")
    with pytest.raises(variants.VariantError, match=r"7nm_TT\.pm: reading the set values back.*no such parameter rdsx"):
        variants.variant_model("TT", "nmos_rvt", "probe", {"rdsx": 0.0})


def test_bad_values_fail(build_folder):
    print("setting a value that is not a number, and a variant name that leaves its folder")
    with pytest.raises(variants.VariantError, match="rdsw = nan is not a finite number"):
        variants.variant_model("TT", "nmos_rvt", "probe", {"rdsw": float("nan")})
    with pytest.raises(variants.VariantError, match="is not one word"):
        variants.variant_model("TT", "nmos_rvt", "../probe", {"rdsw": 0.0})
    with pytest.raises(variants.VariantError, match="sets no parameter"):
        variants.variant_model("TT", "nmos_rvt", "probe", {})


# Currents of the copies
@pytest.mark.parametrize("card", ["nmos_rvt", "pmos_rvt"])
def test_intrinsic_copy_carries_more_current(build_folder, card):
    print(f"running TT {card}, its copy with rdsw and rdswmin at zero, and its intrinsic copy")
    kit = currents(sweeps.kit_model("TT", card))
    rdsw_only = currents(variants.variant_model("TT", card, "rdsw_only", {"rdsw": 0.0, "rdswmin": 0.0}))
    intrinsic = currents(variants.intrinsic_model("TT", card))
    for index, (vgs, vds) in enumerate(BIASES):
        print(
            f"  vgs {vgs}, vds {vds}: kit {kit[index]:.5e} A, rdsw only {rdsw_only[index]:.5e} A"
            f" (+{100 * (rdsw_only[index] / kit[index] - 1):.1f}%), intrinsic {intrinsic[index]:.5e} A"
            f" (+{100 * (intrinsic[index] / kit[index] - 1):.1f}%), intrinsic over rdsw only"
            f" +{100 * (intrinsic[index] / rdsw_only[index] - 1):.1f}%"
        )
    assert np.all(intrinsic > rdsw_only)
    assert np.all(rdsw_only > kit)


@pytest.mark.parametrize("card", ["nmos_rvt", "pmos_rvt"])
def test_further_terms_of_intrinsic_copy_do_not_count(build_folder, card):
    print(f"reading the further resistance terms that the intrinsic TT {card} holds")
    intrinsic = variants.intrinsic_model("TT", card)
    held = points.card_parameters(intrinsic, FURTHER_TERMS)
    print("  " + ", ".join(f"{term} {value:g}" for term, value in held.items()))
    reference = currents(intrinsic)

    # Zero each term in turn, then all of them
    cases = {term: (term,) for term in FURTHER_TERMS} | {"all": FURTHER_TERMS}
    for label, names in cases.items():
        values = dict.fromkeys(variants.SERIES_RESISTANCE + names, 0.0)
        changed = currents(variants.variant_model("TT", card, f"intrinsic_{label}", values))
        change = np.abs(changed / reference - 1)
        print(f"  {label} at zero: current changes by {np.max(change):.2e}")
        assert np.all(change < FURTHER_MATCH), label


# Copies with several cards set
def test_cards_model_sets_each_card(build_folder):
    print("writing one copy of TT with rdsw = 150 on nmos_rvt, rdsw = 100 and rsw = 3 on pmos_rvt")
    kit = sweeps.kit_model("TT", "nmos_rvt")
    copy = variants.cards_model("TT", {"nmos_rvt": {"rdsw": 150.0}, "pmos_rvt": {"rdsw": 100.0, "rsw": 3.0}},
                                "rdsw+probe")
    assert copy.model_file == build_folder / "cards" / "TT" / "kit" / "rdsw+probe" / "7nm_TT.pm"
    assert sorted(copy.models) == ["nmos_rvt", "pmos_rvt"]
    assert copy.models["pmos_rvt"].polarity == -1
    assert copy.models["pmos_rvt"].label == "TT/rdsw+probe/pmos_rvt"
    assert {model.model_file for model in copy.models.values()} == {copy.model_file}

    print("checking that only the two rdsw lines changed and that rsw closes the pmos_rvt card")
    before = kit.model_file.read_text(encoding="latin-1").splitlines()
    after = copy.model_file.read_text().splitlines()
    added = after.index("+rsw = 3")
    card = after.index(".model pmos_rvt bsimcmg_va type = -1 ")
    assert card < added < after.index(".model pmos_slvt bsimcmg_va type = -1 ")
    expected = list(before)
    expected[122] = expected[122].replace("rdsw    = 200", "rdsw    = 150")
    expected[378] = expected[378].replace("rdsw    = 200", "rdsw    = 100")
    expected.insert(added, "+rsw = 3")
    assert after == expected

    print("running each card of the copy against its one-card copy")
    for card, values in (("nmos_rvt", {"rdsw": 150.0}), ("pmos_rvt", {"rdsw": 100.0, "rsw": 3.0})):
        shared = currents(copy.models[card])
        alone = currents(variants.variant_model("TT", card, "rdsw-alone", values))
        kit_currents = currents(sweeps.kit_model("TT", card))
        print(f"  {card}: shared copy {shared[0]:.6e} A, one-card copy {alone[0]:.6e} A, kit {kit_currents[0]:.6e} A")
        assert shared == pytest.approx(alone, rel=1e-9)
        assert np.all(shared > kit_currents)


def test_cards_model_faults_fail(build_folder):
    print("asking for no card, a card twice, the card nokit and a card with no parameter")
    with pytest.raises(variants.VariantError, match="sets no card"):
        variants.cards_model("TT", {}, "probe")
    with pytest.raises(variants.VariantError, match="names a card twice"):
        variants.cards_model("TT", {"nmos_rvt": {"rdsw": 1.0}, "NMOS_RVT": {"rdsw": 2.0}}, "probe")
    with pytest.raises(sweeps.SweepError, match=r"card 'nokit' not found in .*7nm_TT\.pm"):
        variants.cards_model("TT", {"nmos_rvt": {"rdsw": 1.0}, "nokit": {"rdsw": 2.0}}, "probe")
    with pytest.raises(variants.VariantError, match="variant probe of TT/pmos_rvt sets no parameter"):
        variants.cards_model("TT", {"nmos_rvt": {"rdsw": 1.0}, "pmos_rvt": {}}, "probe")

    print("setting rdsx on pmos_rvt, which BSIM-CMG does not have, and a name that leaves its folder")
    with pytest.raises(variants.VariantError, match=r"reading the set values back.*no such parameter rdsx"):
        variants.cards_model("TT", {"nmos_rvt": {"rdsw": 1.0}, "pmos_rvt": {"rdsx": 0.0}}, "probe")
    with pytest.raises(variants.VariantError, match="is not one word"):
        variants.cards_model("TT", {"nmos_rvt": {"rdsw": 1.0}}, "../probe")


def test_every_kit_card_geometry_passes_the_table():
    print("variants: fin, oxide and length offsets of the 18 kit cards through the table's check")
    seen = set()
    for process in asap7.PROCESSES:
        for card in asap7.model_names():
            geometry = variants.card_geometry(process, card)
            checked = parameters.check(geometry, f"{process}/{card}")
            seen.add((process, geometry["eot"], geometry["hfin"]))
            assert set(geometry) == set(parameters.GEOMETRY)
            assert checked["eot"] == geometry["eot"]
    assert seen == {("TT", 1e-9, 32e-9), ("FF", 0.75e-9, 34e-9), ("SS", 1.25e-9, 30e-9)}


@pytest.mark.parametrize(
    "pattern, replacement, message",
    [
        (r"\bhfin\s*=\s*\S+", "", r"nmos_rvt in .*7nm_TT\.pm does not list hfin"),
        (r"\beot\s*=\s*\S+", "", r"nmos_rvt in .*7nm_TT\.pm does not list eot"),
        (r"\beot\s*=\s*\S+", "eot     = 1e-0O9", r"value '1e-0O9' of eot in card nmos_rvt is not a number"),
    ],
)
def test_a_card_without_its_geometry_fails_naming_it(tmp_path, monkeypatch, pattern, replacement, message):
    print(f"variants: a kit file whose nmos_rvt has {pattern!r} written as {replacement!r}")
    kit = sweeps.kit_model("TT", "nmos_rvt")
    text = kit.model_file.read_text(encoding="latin-1")
    first = text.lower().index(".model nmos_rvt")
    card_end = text.lower().index(".model", first + 1)
    card, count = re.subn(pattern, replacement, text[first:card_end], count=1)
    assert count == 1
    garbled = text[:first] + card + text[card_end:]
    path = tmp_path / "7nm_TT.pm"
    path.write_text(garbled, encoding="latin-1")
    monkeypatch.setattr(sweeps, "kit_model", lambda process, card: dataclasses.replace(kit, model_file=path))
    with pytest.raises(variants.VariantError, match=message):
        variants.card_geometry("TT", "nmos_rvt")


def test_card_resistance_of_tt_nmos_rvt_by_hand():
    print("variants: (0 + 200 + 0.2e-6/25 nm) ohm um * 1.0025 / 0.0705 um, halved, for TT nmos_rvt")
    expected = 0.5 * (200.0 + 0.2e-6 / 25e-9) * 0.5 * (1.0 + 1.01 ** 0.5) / 0.0705
    found = variants.card_resistance("TT", "nmos_rvt")
    print(f"variants: {found:.2f} ohm against {expected:.2f} ohm by hand")
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(1478.9, abs=0.1)
    assert variants.card_resistance("TT", "pmos_rvt") > found


def test_a_card_with_a_gate_voltage_resistance_term_fails(tmp_path, monkeypatch):
    print("variants: a kit file whose nmos_rvt sets prwgs, which the resistance a side takes as zero")
    kit = sweeps.kit_model("TT", "nmos_rvt")
    text = kit.model_file.read_text(encoding="latin-1")
    first = text.lower().index(".model nmos_rvt")
    line_end = text.index("\n", first)
    garbled = text[:line_end] + "\n+prwgs = 0.5" + text[line_end:]
    path = tmp_path / "7nm_TT.pm"
    path.write_text(garbled, encoding="latin-1")
    monkeypatch.setattr(sweeps, "kit_model", lambda process, card: dataclasses.replace(kit, model_file=path))
    with pytest.raises(variants.VariantError, match="sets prwgs = 0.5"):
        variants.card_resistance("TT", "nmos_rvt")
