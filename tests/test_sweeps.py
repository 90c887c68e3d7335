"""Device sweep tests"""

import os
import re
import subprocess
import sys
import time

import jinja2
import numpy as np
import pytest

from quvana import paths, spice
from quvana.fit import errors, sweeps
from quvana.kit import asap7
from quvana.model import agreement, parameters
from tests.made_up_kit import made_up_kit

SWEEP_SIZES = {"idvg_low": 146, "idvg_high": 438, "idvd": 891, "idvg_half": 146, "idvd_half": 81, "reversed": 34}

# C_gd and C_dg of BSIM-CMG nmos_rvt at TT, V_gs = 0.7 V, V_ds = 0, 0.35 and 0.7 V, in aF
# The charge partition moves with V_ds, which C-V at V_ds = 0 alone does not show.
PARTITION_CGD = (32.8, 13.2, 11.8)
PARTITION_CDG = (32.8, 26.9, 25.9)


@pytest.fixture(scope="module")
def swept(build_folder):
    data = {}
    for card in ("nmos_rvt", "pmos_rvt"):
        print(f"sweeping TT {card} at 25 C")
        start = time.perf_counter()
        path = sweeps.sweep_card("TT", card, temperatures=(25.0,))
        print(f"  {path} in {time.perf_counter() - start:.2f} s")
        data[card] = sweeps.load_sweep(path)
    return data


def point(data, sweep, vgs, vds, key="ids"):
    mask = (data["sweep"] == sweep) & np.isclose(data["vgs"], vgs) & np.isclose(data["vds"], vds)
    assert mask.sum() == 1, f"{sweep} vgs={vgs} vds={vds} matched {mask.sum()} points"
    return float(data[key][mask][0])


def capacitance(data, key, vgs, vds):
    mask = np.isclose(data["cv_vgs"], vgs) & np.isclose(data["cv_vds"], vds)
    assert mask.sum() == 1
    return float(data[key][mask][0])


# Whole-card sweeps
@pytest.mark.parametrize("card", ["nmos_rvt", "pmos_rvt"])
def test_sweep_sizes_and_indices(swept, card):
    print(f"checking point counts and grid indices of {card}")
    data = swept[card]
    for sweep, size in SWEEP_SIZES.items():
        assert (data["sweep"] == sweep).sum() == size, sweep
    assert len(data["cgg"]) == 153

    print("checking that every curve starts at index 0 on the grid start")
    assert np.array_equal(data["index"][data["sweep"] == "idvg_low"], np.arange(146))
    assert point(data, "idvg_low", -0.3, 0.05, "index") == 0
    assert point(data, "idvd", 0.5, 0.8, "index") == 80
    assert point(data, "reversed", 0.8, -0.35, "index") == 16
    assert set(np.unique(data["cv_index"])) == set(range(51))


@pytest.mark.parametrize("card", ["nmos_rvt", "pmos_rvt"])
def test_sweep_record(swept, card):
    print(f"checking the metadata of {card}")
    data = swept[card]
    assert str(data["model_name"]) == card
    assert int(data["polarity"]) == (1 if card.startswith("n") else -1)
    assert "device's own terms" in str(data["convention"])
    assert np.all(data["temperature"] == 25.0)


@pytest.mark.parametrize("card", ["nmos_rvt", "pmos_rvt"])
def test_mirrored_currents(swept, card):
    print(f"checking current signs of {card} in its own terms")
    data = swept[card]
    on = point(data, "idvg_high", 0.7, 0.7)
    off = point(data, "idvg_high", 0.0, 0.7)
    print(f"  on {on:.4e} A, off {off:.4e} A")
    assert 1e-5 < on < 1e-4
    assert 0 < off < on * 1e-4

    print("checking that reversed points carry negative drain current")
    assert point(data, "reversed", 0.7, -0.35) < 0
    assert point(data, "reversed", 0.7, -0.05) < 0


def test_reversed_gate_current_goes_to_lower_terminal(swept):
    print("checking the gate channel current at V_gs = 0.4 V, V_ds = -0.35 V")
    # The gate sits 0.75 V above the drain and 0.4 V above the source, so by terminal igcd leads
    data = swept["nmos_rvt"]
    drain_part = point(data, "reversed", 0.4, -0.35, "igcd")
    source_part = point(data, "reversed", 0.4, -0.35, "igcs")
    print(f"  igcd {drain_part:.4e} A, igcs {source_part:.4e} A")
    assert drain_part > source_part


def test_charge_partition_moves_with_drain_bias(swept):
    print("checking C_gd and C_dg of nmos_rvt at V_gs = 0.7 V")
    data = swept["nmos_rvt"]
    for vds, cgd, cdg in zip((0.0, 0.35, 0.7), PARTITION_CGD, PARTITION_CDG):
        measured_cgd = capacitance(data, "cgd", 0.7, vds) * 1e18
        measured_cdg = capacitance(data, "cdg", 0.7, vds) * 1e18
        print(f"  vds {vds}: cgd {measured_cgd:.2f} aF (expected {cgd}), cdg {measured_cdg:.2f} aF (expected {cdg})")
        assert measured_cgd == pytest.approx(cgd, abs=0.05)
        assert measured_cdg == pytest.approx(cdg, abs=0.05)


@pytest.mark.parametrize("card", ["nmos_rvt", "pmos_rvt"])
def test_capacitance_sign_and_scale(swept, card):
    print(f"checking C-V signs and scale of {card}")
    data = swept[card]
    for key in sweeps.CAPACITANCES:
        assert np.all(data[key] > 0), key

    print("checking one fin in strong inversion holds a few tens of aF")
    cgg = capacitance(data, "cgg", 0.8, 0.0) * 1e18
    print(f"  cgg {cgg:.1f} aF")
    assert 20 < cgg < 100

    print("checking the symmetric split at V_ds = 0")
    assert capacitance(data, "cgd", 0.7, 0.0) == pytest.approx(capacitance(data, "cdg", 0.7, 0.0), rel=1e-6)


# Solver tolerances
def test_subthreshold_point_against_tight_deck(build_folder):
    print("sweeping nmos_rvt Id-Vg low at -40 C")
    model = sweeps.kit_model("TT", "nmos_rvt")
    sweep = sweeps.bias_table(0.7)[0]
    assert sweep.name == "idvg_low"
    deck = sweeps.render_deck(model, -40.0, sweep, 0.05)
    values = spice.run(deck, "subthreshold/sweep", expect=["ids"])
    index = int(np.argmin(np.abs(np.array(values["vgs"]) - 0.05)))
    swept_current = values["ids"][index]

    print("solving the same point alone at abstol 1e-20, reltol 1e-10, vntol 1e-14")
    tight = f"""* Subthreshold point at tight tolerances
.options noacct abstol=1e-20 reltol=1e-10 vntol=1e-14
.temp -40
.include {model.model_file}
N1 d g 0 0 nmos_rvt {model.instance}
vd d 0 dc 0.05
vg g 0 dc 0.05
.control
pre_osdi {model.osdi_file}
set numdgt=10
op
let ids = @n1[ids]
print ids
.endc
.end
"""
    tight_current = spice.run(tight, "subthreshold/tight", expect=["ids"])["ids"][0]
    print(f"  sweep {swept_current:.5e} A, tight deck {tight_current:.5e} A")
    assert swept_current == pytest.approx(tight_current, rel=0.01)


def test_every_deck_sets_tolerances():
    print("reading .options from every deck of one card at six temperatures")
    model = sweeps.kit_model("TT", "pmos_rvt")
    decks = sweeps.sweep_decks(model, sweeps.TEMPERATURES, 0.7)
    assert len(decks) == 6 * 22
    for name, deck in decks.items():
        options = dict(re.findall(r"(\w+)=(\S+)", deck.text.split(".options", 1)[1].splitlines()[0]))
        assert float(options["abstol"]) <= 1e-18, name
        assert float(options["reltol"]) <= 1e-8, name
        assert float(options["vntol"]) <= 1e-12, name


# Shared constants
def test_agreement_and_errors_share_the_sweep_constants():
    print("checking that agreement and errors hold the sweep module's quantities and drive")
    assert agreement.CURRENTS is sweeps.CURRENTS
    assert agreement.DRIVE_RESISTANCE is sweeps.DRIVE_RESISTANCE
    assert errors.CAPACITANCES is sweeps.CAPACITANCES
    assert errors.CURRENT_NAMES == sweeps.CURRENTS[1:]

    print("reading .options from an agreement deck")
    deck = agreement.agreement_deck("shared", 1, parameters.defaults(), 25.0, agreement.grid_points(1))
    options = dict(re.findall(r"(\w+)=(\S+)", deck.split(".options", 1)[1].splitlines()[0]))
    assert {name: float(value) for name, value in options.items()} == sweeps.TOLERANCES


# Terminal frame and balance
def test_terminal_frame_swaps_only_reverse_points():
    print("mapping one forward and one reverse point")
    curve = {
        "vds": np.array([0.35, -0.35]),
        "ids": np.array([2.0, 3.0]),
        "igcs": np.array([5.0, 7.0]),
        "igcd": np.array([11.0, 13.0]),
        "igs": np.array([17.0, 19.0]),
        "igd": np.array([23.0, 29.0]),
        "igidl": np.array([31.0, 37.0]),
    }
    mapped = sweeps.to_terminal_frame(curve)
    assert mapped["ids"].tolist() == [2.0, -3.0]
    assert mapped["igcs"].tolist() == [5.0, 13.0]
    assert mapped["igcd"].tolist() == [11.0, 7.0]
    assert mapped["igs"].tolist() == [17.0, 29.0]
    assert mapped["igd"].tolist() == [23.0, 19.0]
    assert mapped["igidl"].tolist() == [31.0, 37.0]


def balanced_curve():
    curve = {
        "vgs": np.array([0.2, 0.7]),
        "vds": np.array([0.7, 0.05]),
        "ids": np.array([1e-9, 5e-6]),
        "igidl": np.array([3e-12, 0.0]),
        "igisl": np.array([0.0, 1e-14]),
        "igcs": np.array([1e-15, 2e-13]),
        "igcd": np.array([4e-16, 3e-13]),
        "igs": np.array([2e-15, 5e-14]),
        "igd": np.array([-3e-13, 4e-14]),
    }
    curve["ideff"] = curve["ids"] + curve["igidl"] - curve["igcd"] - curve["igd"]
    curve["iseff"] = -curve["ids"] + curve["igisl"] - curve["igcs"] - curve["igs"]
    return curve


def test_balance_holds():
    print("checking a balanced curve")
    assert sweeps.check_balance("balanced", balanced_curve()) is None

    # Move one terminal at one point by a part in 1e8, ten times the bound, at each terminal and point
    for terminal, label in (("ideff", "drain"), ("iseff", "source")):
        for point in (0, 1):
            curve = balanced_curve()
            curve[terminal][point] *= 1 + 1e-8
            where = f"vgs={curve['vgs'][point]:g}"
            print(f"moving the {label} current at {where} by a part in 1e8")
            with pytest.raises(sweeps.SweepError, match=rf"deck moved: {label} current .* at {where},"):
                sweeps.check_balance("moved", curve)


@pytest.mark.parametrize("first, second", [("igcs", "igcd"), ("igcd", "igcs"), ("igs", "igd"), ("igd", "igs")])
def test_balance_catches_exchanged_terms(first, second):
    print(f"exchanging {first} and {second}")
    curve = balanced_curve()
    curve[first], curve[second] = curve[second].copy(), curve[first].copy()
    with pytest.raises(sweeps.SweepError, match="deck exchanged: .* current .* differs from its parts"):
        sweeps.check_balance("exchanged", curve)


def test_balance_just_past_bound():
    print("offsetting the drain current by just over and just under the bound")
    curve = balanced_curve()
    bound = sweeps.BALANCE_MATCH * abs(curve["ideff"][1]) + sweeps.BALANCE_FLOOR
    curve["ideff"][1] += 0.9 * bound
    sweeps.check_balance("inside", curve)
    curve["ideff"][1] += 0.2 * bound
    with pytest.raises(sweeps.SweepError, match="outside.*drain"):
        sweeps.check_balance("outside", curve)


# Curve reading
def curve_values(grid_values, fixed, count=None):
    count = len(grid_values) if count is None else count
    values = {"vgs": list(grid_values[:count]), "vds": [fixed] * count}
    for quantity in sweeps.CAPACITANCES:
        values[quantity] = [1e-17] * count
    return values


def test_read_curve_short():
    print("reading a curve one point short")
    sweep = {entry.name: entry for entry in sweeps.bias_table(0.7)}["cv"]
    values = curve_values(sweep.grid.values(), 0.35, count=50)
    with pytest.raises(sweeps.SweepError, match="short_deck: 50 values of vgs, grid has 51"):
        sweeps.read_curve("short_deck", values, sweep, 0.35, sweeps.CAPACITANCES)


def test_read_curve_bias_off_grid():
    print("reading a curve whose gate bias is off the grid by 1 mV")
    sweep = {entry.name: entry for entry in sweeps.bias_table(0.7)}["cv"]
    values = curve_values(sweep.grid.values() + 1e-3, 0.35)
    with pytest.raises(sweeps.SweepError, match="shifted_deck: printed vgs"):
        sweeps.read_curve("shifted_deck", values, sweep, 0.35, sweeps.CAPACITANCES)


def test_read_curve_wrong_fixed_bias():
    print("reading a curve at the wrong drain bias")
    sweep = {entry.name: entry for entry in sweeps.bias_table(0.7)}["cv"]
    values = curve_values(sweep.grid.values(), 0.7)
    with pytest.raises(sweeps.SweepError, match="drain_deck: printed vds differs from 0.35"):
        sweeps.read_curve("drain_deck", values, sweep, 0.35, sweeps.CAPACITANCES)


# Bias table
@pytest.mark.parametrize("vdd", [0.63, 0.7, 0.77])
def test_half_supply_curves_pass_through_the_effective_current_points(vdd):
    print(f"checking the half-supply curves and the reach at VDD = {vdd} V")
    table = {sweep.name: sweep for sweep in sweeps.bias_table(vdd)}
    assert table["idvg_half"].fixed == (round(vdd / 2, 9),) and table["idvd_half"].fixed == (round(vdd / 2, 9),)
    assert np.isclose(table["idvg_half"].grid.values(), vdd).sum() == 1
    assert np.isclose(table["idvd_half"].grid.values(), vdd).sum() == 1

    print("checking that Id-Vg and Id-Vd reach VDD + 0.45 V on the gate and VDD + 0.1 V on the drain")
    top = round(vdd + 0.45, 2)
    assert table["idvg_low"].grid.values()[-1] == pytest.approx(top)
    assert table["idvd"].fixed[-1] == pytest.approx(top)
    assert table["idvd"].fixed[:7] == (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8)
    assert table["idvd"].grid.values()[-1] == pytest.approx(max(0.8, round(vdd + 0.1, 2)))
    assert table["idvd"].axis == "vds" and table["idvg_half"].axis == "vgs"


def test_gate_values_end_on_the_reach_without_a_near_repeat():
    print("checking the Id-Vd gate biases at VDD = 0.7 and 0.75 V")
    assert sweeps.gate_values(0.7)[-3:] == (1.0, 1.1, 1.15)
    assert sweeps.gate_values(0.75)[-2:] == (1.1, 1.2)


# Kit cards and files
def test_kit_model_polarity():
    print("reading card types from the TT file")
    assert sweeps.kit_model("TT", "nmos_slvt").polarity == 1
    assert sweeps.kit_model("SS", "pmos_lvt").polarity == -1


def test_unknown_process():
    print("asking for process nokit")
    with pytest.raises(sweeps.SweepError, match="nokit"):
        sweeps.kit_model("nokit", "nmos_rvt")


def test_unknown_card():
    print("asking for card nokit_rvt")
    with pytest.raises(sweeps.SweepError, match=r"nokit_rvt.*7nm_TT\.pm"):
        sweeps.kit_model("TT", "nokit_rvt")


def test_every_kit_card_reads_with_its_polarity():
    print("reading the 18 logic cards of the kit")
    for name in asap7.kit_cards():
        process, card = name.split("/")
        model = sweeps.kit_model(process, card)
        assert (model.model_file, model.osdi_file) == asap7.card_file(process, "bsimcmg")
        assert (model.model_name, model.polarity) == (card, 1 if card.startswith("nmos") else -1)


def test_a_card_of_the_file_that_is_no_logic_card_fails():
    print("asking for nmos_sram, which 7nm_TT.pm holds")
    with pytest.raises(sweeps.SweepError, match=r"7nm_TT\.pm: card 'nmos_sram' is not a logic card of the kit"):
        sweeps.kit_model("TT", "nmos_sram")


def test_the_fit_finds_its_card_without_the_flavour_map(monkeypatch):
    print("card() answering rvt for SL, as the wrong-flavour fault does")
    original = asap7.card
    monkeypatch.setattr(asap7, "card", lambda flavour, corner, kind="vs": original("R" if flavour == "SL" else flavour,
                                                                                   corner, kind))
    assert asap7.card("SL", "tt", "bsimcmg").nmos == "nmos_rvt"
    model = sweeps.kit_model("TT", "nmos_slvt")
    assert model.model_name == "nmos_slvt" and model.model_file == original("SL", "tt", "bsimcmg").path


def test_missing_pdk_root(monkeypatch):
    print("unsetting PDK_ROOT")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sweeps.SweepError, match="PDK_ROOT"):
        sweeps.kit_model("TT", "nmos_rvt")


def test_missing_kit_file(monkeypatch, tmp_path):
    print("pointing PDK_ROOT at an empty folder")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sweeps.SweepError, match=r"7nm_TT\.pm not found"):
        sweeps.kit_model("TT", "nmos_rvt")


def test_load_missing_file(tmp_path):
    print("loading a sweep file that does not exist")
    with pytest.raises(sweeps.SweepError, match=r"nokit\.npz not found"):
        sweeps.load_sweep(tmp_path / "nokit.npz")


def test_load_garbled_file(tmp_path):
    print("loading a text file named .npz")
    path = tmp_path / "garbled.npz"
    path.write_text("not an archive\n")
    with pytest.raises(sweeps.SweepError, match=r"garbled\.npz is unreadable"):
        sweeps.load_sweep(path)


def test_load_missing_array(tmp_path):
    print("loading an archive without cgg")
    path = tmp_path / "partial.npz"
    np.savez(path, **{key: np.zeros(1) for key in sweeps.REQUIRED if key != "cgg"})
    with pytest.raises(sweeps.SweepError, match=r"partial\.npz lacks cgg"):
        sweeps.load_sweep(path)


def test_template_needs_every_variable():
    print("rendering idvg.sp without a model file")
    context = dict(
        title="nokit", temperature=25.0, abstol=1e-18, reltol=1e-8, vntol=1e-12, osdi_file="/nokit.osdi",
        model_name="nokit", instance="", polarity=1, drive_resistance=1e-6, quantities=["ids"],
        drain_values=[0.05], gate_values=[0.0],
    )
    assert "nokit" in spice.render("idvg.sp", model_file="/nokit.pm", **context)
    with pytest.raises(jinja2.UndefinedError, match="model_file"):
        spice.render("idvg.sp", **context)


def test_command_line(build_folder, capsys):
    print("running the command line for TT pmos_rvt at 25 C")
    assert sweeps.main(["--process", "TT", "--card", "pmos_rvt", "--temperature", "25"]) == 0
    output = capsys.readouterr().out
    assert "wrote" in output and "1736 current points, 153 C-V points" in output


def test_the_intrinsic_copy_is_swept_to_its_own_file(build_folder, capsys):
    print("running the command line for the intrinsic copy of TT nmos_rvt at 25 C")
    assert sweeps.main(["--process", "TT", "--card", "nmos_rvt", "--variant", "intrinsic"]) == 0
    data = sweeps.load_sweep(sweeps.sweep_path("TT", "nmos_rvt", "intrinsic"))
    assert str(data["variant"]) == "intrinsic" and str(data["model_name"]) == "nmos_rvt"
    kit = sweeps.load_sweep(sweeps.sweep_path("TT", "nmos_rvt"))
    on = (data["sweep"] == "idvg_high") & np.isclose(data["vgs"], 0.7) & np.isclose(data["vds"], 0.7)
    print(f"  I_on intrinsic {data['ids'][on][0]:.4e} A, kit {kit['ids'][on][0]:.4e} A")
    assert data["ids"][on][0] > 1.3 * kit["ids"][on][0]

    print("sweeping an unknown variant")
    with pytest.raises(sweeps.SweepError, match="unknown sweep variant 'nokit'"):
        sweeps.sweep_card("TT", "nmos_rvt", variant="nokit")


def test_command_line_unknown_card(build_folder, capsys):
    print("running the command line for card nokit_rvt")
    assert sweeps.main(["--process", "TT", "--card", "nokit_rvt"]) == 1
    assert "nokit_rvt" in capsys.readouterr().err


def test_command_line_unknown_card_of_the_intrinsic_copy_fails_in_one_line(tmp_path):
    print("running python -m quvana.fit.sweeps for the intrinsic copy of nokit_rvt")
    environment = dict(os.environ, QUVANA_BUILD=str(tmp_path / "build"))
    completed = subprocess.run(
        [sys.executable, "-m", "quvana.fit.sweeps", "--process", "TT", "--card", "nokit_rvt", "--variant", "intrinsic"],
        capture_output=True, text=True, cwd=paths.ROOT, env=environment, check=False,
    )
    print(f"  exit {completed.returncode}: {completed.stderr.strip()}")
    assert completed.returncode == 1
    assert "sweep failed: card 'nokit_rvt' not found" in completed.stderr
    assert "Traceback" not in completed.stderr


# Input errors of the command
# Garbled copies of the TT card nmos_rvt: its .model line cut short, the file ended inside the card, a value
# that ngspice rejects, and one that ngspice reads as 4.3 without a word
GARBLED = {
    "model line cut short": (".model nmos_rvt bsimcmg_va type = 1 ", ".model nmos_rvt bsimcmg_va type =",
                             r"line 99: unreadable text 'type =' in card nmos_rvt"),
    "file ended in the card": ("phig    = 4.372", None, r"line 108: unreadable text 'phig    =' in card nmos_rvt"),
    "word for a value": ("phig    = 4.372", "phig    = four", r"line 108: value 'four' of phig in card nmos_rvt is not a number"),
    "number with a tail": ("phig    = 4.372", "phig    = 4.3x72",
                           r"line 108: value '4\.3x72' of phig in card nmos_rvt is not a number"),
}


def command_fails(monkeypatch, capsys, tmp_path, kit, process, card) -> str:
    """Run the sweep command on a made-up kit; it must fail in one line and leave no sweep file."""
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    assert sweeps.main(["--process", process, "--card", card, "-j", "1"]) == 1
    message = capsys.readouterr().err.strip()
    print(f"  {message}")
    assert "\n" not in message and message.startswith("sweep failed: ")
    assert not (tmp_path / "build" / "sweeps").exists()
    return message


@pytest.mark.parametrize("fault", GARBLED)
def test_the_command_stops_on_a_garbled_card(monkeypatch, capsys, tmp_path, fault):
    print(f"sweeping TT nmos_rvt from a kit with its card garbled: {fault}")
    old, new, expected = GARBLED[fault]
    model_file = made_up_kit(tmp_path / "kit", old, new)
    message = command_fails(monkeypatch, capsys, tmp_path, tmp_path / "kit", "TT", "nmos_rvt")
    assert re.fullmatch(rf"sweep failed: {re.escape(str(model_file))} {expected}", message)


def test_the_command_stops_on_a_missing_corner_file(monkeypatch, capsys, tmp_path):
    print("sweeping FF nmos_rvt from a kit with the TT model file only")
    model_file = made_up_kit(tmp_path / "kit")
    message = command_fails(monkeypatch, capsys, tmp_path, tmp_path / "kit", "FF", "nmos_rvt")
    assert message == f"sweep failed: kit file {model_file.with_name('7nm_FF.pm')} not found"


def test_the_command_stops_on_a_card_that_the_kit_lacks(monkeypatch, capsys, tmp_path):
    print("sweeping TT nmos_nokit")
    model_file = made_up_kit(tmp_path / "kit")
    message = command_fails(monkeypatch, capsys, tmp_path, tmp_path / "kit", "TT", "nmos_nokit")
    assert message == f"sweep failed: card 'nmos_nokit' not found in {model_file}"
