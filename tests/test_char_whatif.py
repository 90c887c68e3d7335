"""Threshold what-if of a cell"""

import re

import pytest

from quvana import paths, spice
from quvana.char import characterise, whatif
from quvana.kit import asap7
from quvana.liberty.cell import Cell, Pin, Table, TimingArc
from quvana.liberty.writer import write_cell
from quvana.model import cards
from tests.test_kit import garbled_run

NOMINAL = {"cell_rise": 50.0, "cell_fall": 40.0}


def table(base: float) -> Table:
    """A table whose corners all differ: base + slew/10 + load/100, on a grid around both check points."""
    index_1 = [20.0, 40.0, 80.0]
    index_2 = [92.16, 184.32, 276.48]
    return Table(index_1, index_2, [[base + slew / 10 + load / 100 for load in index_2] for slew in index_1])


def write_inverter(path, rise: float, fall: float):
    arc = TimingArc("A", "negative_unate", table(rise), table(fall), table(10.0), table(10.0))
    pins = [Pin("Y", "output", function="!A", max_capacitance=276.48, timing=[arc]),
            Pin("A", "input", capacitance=1.0, rise_capacitance=1.0, fall_capacitance=1.0, max_transition=80.0)]
    card = asap7.Card(paths.BUILD / "cards.pm", paths.BUILD / "module.osdi", "nmos_rvt", "pmos_rvt", "vs")
    return write_cell(Cell("INVx8_ASAP7_75t_R", 1.0, pins, [], 1.0), path, card)


# Shifts
def test_shift_names_and_offsets():
    print("what-if: names of shifts and each card's offset")
    shift = whatif.Shift(0.03, -0.02)
    assert shift.name() == "dvtn+30mV_dvtp-20mV"
    assert whatif.Shift(vth_scale=0.9).name() == "vth0.9"
    assert whatif.Shift().nominal and not shift.nominal
    assert shift.offset("nmos_rvt") == 0.03 and shift.offset("pmos_lvt") == -0.02
    with pytest.raises(cards.CardError, match="nokit_rvt"):
        shift.offset("nokit_rvt")

    print("what-if: a scale of 0 and a NaN offset fail")
    with pytest.raises(whatif.WhatIfError, match="vth_scale is 0"):
        whatif.Shift(vth_scale=0.0)
    with pytest.raises(whatif.WhatIfError, match="dvt_n is nan"):
        whatif.Shift(float("nan"))


def test_shifted_values_move_vt0_by_polarity_and_scale_vth():
    print("what-if: vt0 of an n and a p card, and vth of both")
    values = {"vt0": 0.3, "vth": 1.2e5, "rs": 2000.0}
    shift = whatif.Shift(0.03, 0.01, 0.9)
    n = whatif.shifted_values(values, "nmos_rvt", shift)
    p = whatif.shifted_values(values, "pmos_rvt", shift)
    assert n["vt0"] == pytest.approx(0.33) and p["vt0"] == pytest.approx(0.31)
    assert n["vth"] == pytest.approx(1.08e5) and p["vth"] == pytest.approx(1.08e5)
    assert n["rs"] == p["rs"] == 2000.0


def test_shifted_vs_cards_are_written_apart_from_the_nominal_ones(build_folder):
    print("what-if: VS cards shifted by +30 mV on both devices")
    shift = whatif.Shift(0.03, 0.03)
    path = whatif.vs_cards(shift, "TT")
    assert path == build_folder / "models" / "asap7" / "whatif" / "dvtn+30mV_dvtp+30mV" / "7nm_TT_vs.pm"
    text = path.read_text()
    committed = cards.read_fitted(paths.MODELS / "asap7" / "TT" / "nmos_rvt.json")
    assert f"vt0={committed['vt0'] + 0.03!r}" in text

    print("what-if: the Liberty of a shift goes under its own folder")
    nominal = characterise.library_path("INVx8_ASAP7_75t_R", "tt")
    shifted = characterise.library_path("INVx8_ASAP7_75t_R", "tt", "vs", shift.name())
    kit = characterise.library_path("INVx8_ASAP7_75t_R", "tt", "bsimcmg", shift.name())
    assert shifted == build_folder / "lib" / "whatif" / "dvtn+30mV_dvtp+30mV" / "tt" / "INVx8_ASAP7_75t_R.lib"
    assert kit.parent.parent.name == "bsimcmg" and len({nominal, shifted, kit}) == 3


def test_missing_fitted_cards_fail(tmp_path):
    print("what-if: a models folder without the process")
    with pytest.raises(whatif.WhatIfError, match="no fitted card files"):
        whatif.vs_cards(whatif.Shift(0.03), "TT", tmp_path)


# Judging
@pytest.mark.parametrize(
    "model, reference, passed",
    [
        (-6.0, -5.0, True),       # a fifth of 5 ps is 1 ps, just inside
        (-6.01, -5.0, False),     # just past
        (-4.0, -5.0, True),
        (-3.99, -5.0, False),
        (5.99, 5.0, True),
        (6.01, 5.0, False),
        (0.49, -0.01, True),      # the 0.5 ps floor, just inside
        (0.51, 0.0, False),       # just past
        (-0.51, 0.0, False),
    ],
)
def test_a_change_within_a_fifth_or_half_a_picosecond(model, reference, passed):
    print(f"what-if: VS {model} ps against BSIM-CMG {reference} ps")
    change = whatif.Change("A->Y", "cell_rise", (40.0, 92.16), model, reference)
    assert change.passed is passed
    assert ("pass" if passed else "MISS") in change.line()


def test_changes_interpolate_both_libraries_and_subtract_bsim_cmg(monkeypatch, build_folder):
    print("what-if: VS Liberty 2 ps slower on rise and 1 ps on fall, BSIM-CMG 2.2 ps and 3 ps")
    cell, corner = "INVx8_ASAP7_75t_R", "tt"
    shift = whatif.Shift(0.03, 0.03)
    write_inverter(characterise.library_path(cell, corner), 50.0, 40.0)
    write_inverter(characterise.library_path(cell, corner, "vs", shift.name()), 52.0, 41.0)

    def reference_delays(cell, corner, card, points, jobs=None):
        moved = card.path != asap7.card("R", corner, "bsimcmg").path
        return {("A", "Y", None): {point: {"cell_rise": 100.0 + (2.2 if moved else 0.0) + point[0],
                                           "cell_fall": 90.0 + (3.0 if moved else 0.0) + point[1]}
                                   for point in points}}

    monkeypatch.setattr(whatif, "reference_delays", reference_delays)
    monkeypatch.setattr(whatif, "kit_cards", lambda shift, process, names, jobs=None: build_folder / "moved.pm")
    found = whatif.changes(cell, corner, shift, jobs=1)
    assert len(found) == 4
    for change in found:
        expected = (2.0, 2.2) if change.table == "cell_rise" else (1.0, 3.0)
        assert change.model_ps == pytest.approx(expected[0], abs=1e-9)
        assert change.reference_ps == pytest.approx(expected[1], abs=1e-9)
    assert [change.passed for change in found] == [True, False, True, False]


# Written tables against a direct run
@pytest.mark.parametrize("table_name", whatif.DELAYS)
@pytest.mark.parametrize("factor, missed", [(1 + 0.9e-4, False), (1 + 1.1e-4, True), (1 - 0.9e-4, False),
                                            (1 - 1.1e-4, True)])
def test_written_entry_within_a_ten_thousandth_of_a_direct_run(monkeypatch, build_folder, table_name, factor, missed):
    print(f"what-if: a direct run giving {table_name} {factor:.5f} times the written entry at the grid point")
    cell, corner = "INVx8_ASAP7_75t_R", "tt"
    shift = whatif.Shift(0.03, 0.03)
    write_inverter(characterise.library_path(cell, corner, "vs", shift.name()), 52.0, 41.0)

    # Entries at 40 ps, 92.16 fF are base + 4 + 0.9216
    written = {"cell_rise": 56.9216, "cell_fall": 45.9216}
    direct = dict(written, **{table_name: written[table_name] * factor})

    def reference_delays(cell, corner, card, points, jobs=None):
        return {("A", "Y", None): {point: dict(direct) for point in points}}

    monkeypatch.setattr(whatif, "reference_delays", reference_delays)
    misses = whatif.written_against_direct(cell, corner, shift, jobs=1)
    print("\n".join(misses) or "no misses")
    assert len(misses) == int(missed)
    if missed:
        assert f"A->Y {table_name} at 40 ps, 92.16 fF is {written[table_name]:.4f} ps" in misses[0]


def test_a_direct_arc_missing_from_the_written_tables_fails(monkeypatch, build_folder):
    print("what-if: a direct run with an arc from B that the written Liberty lacks")
    cell, corner = "INVx8_ASAP7_75t_R", "tt"
    shift = whatif.Shift(0.03, 0.03)
    write_inverter(characterise.library_path(cell, corner, "vs", shift.name()), 52.0, 41.0)
    figures = {"cell_rise": 56.9216, "cell_fall": 45.9216}
    monkeypatch.setattr(whatif, "reference_delays", lambda cell, corner, card, points, jobs=None: {
        key: {point: dict(figures) for point in points} for key in (("A", "Y", None), ("B", "Y", None))})
    with pytest.raises(whatif.WhatIfError, match="no timing group for B to Y"):
        whatif.written_against_direct(cell, corner, shift, jobs=1)


# BSIM-CMG changes against the test's own deck
# Both time the same edges of the same waveform at one entry, so they differ by the what-if's crossing
# error, under 0.05 ps an edge. INVx8's rise and fall changes differ by 0.9 ps at that entry.
OWN_DECK_MATCH_PS = 0.1


def own_delays(card, cell, corner, slew_ps, load_ff):
    """cell_rise and cell_fall (ps) of a one-input inverting cell, by a plain transient of its netlist on card."""
    netlist = asap7.cell_netlist(cell)
    assert netlist.ports == ["VSS", "VDD", "A", "Y"]
    conditions = asap7.corner_of(corner)
    half = conditions.vdd / 2

    # Drive the kit's normalized driver waveform at the slew, which the Liberty tables are timed with
    # A linear ramp of the same 10-90% time moves INVx8's delay changes by 0.26 ps.
    waveform = asap7.library_header(asap7.flavour(cell), corner, cell).driver_waveform(None)
    times = waveform.values[waveform.index_1.index(slew_ps)]
    points = [(0.0, 0.0)] + [(100.0 + time, conditions.vdd * level) for time, level in zip(times, waveform.index_2)]
    points += [(600.0 + time, conditions.vdd * (1 - level)) for time, level in zip(times, waveform.index_2)]
    pwl = " ".join(f"{time:.9g}p {volts:.9g}" for time, volts in points)

    deck = f"""* {cell} 50% delays at {slew_ps:g} ps and {load_ff:g} fF
.include {card.path}
{netlist.text}
.temp {conditions.temp:g}
.options reltol=1e-5 noacct
VDD vdd 0 {conditions.vdd:g}
VSS vss 0 0
VIN a 0 PWL({pwl})
CLOAD y 0 {load_ff:g}f
X1 vss vdd a y {cell}
.control
pre_osdi {card.osdi}
tran 0.2p 1100p 0 0.2p
meas tran input_rise when v(a)={half:g} rise=1
meas tran output_fall when v(y)={half:g} fall=1
meas tran input_fall when v(a)={half:g} fall=1
meas tran output_rise when v(y)={half:g} rise=1
.endc
.end
"""
    names = ["input_rise", "output_fall", "input_fall", "output_rise"]
    values = spice.run(deck, f"{cell} own delays with {card.path}", expect=names, cache=False)
    return {"cell_fall": (values["output_fall"][0] - values["input_rise"][0]) * 1e12,
            "cell_rise": (values["output_rise"][0] - values["input_fall"][0]) * 1e12}


def test_bsim_cmg_delay_change_against_a_separate_deck(monkeypatch, build_folder):
    cell, corner = "INVx8_ASAP7_75t_R", "tt"
    shift = whatif.Shift(0.03, 0.03)
    slew, load = whatif.GRID_POINT
    print(f"what-if: BSIM-CMG delay changes of {cell} at {slew:g} ps, {load:g} fF under {shift.name()}")
    write_inverter(characterise.library_path(cell, corner), 50.0, 40.0)
    write_inverter(characterise.library_path(cell, corner, "vs", shift.name()), 52.0, 41.0)
    monkeypatch.setattr(whatif, "POINTS", (whatif.GRID_POINT,))
    reported = {change.table: change.reference_ps for change in whatif.changes(cell, corner, shift, jobs=2)}
    assert sorted(reported) == sorted(whatif.DELAYS)

    print("what-if: the same changes by the test's own deck of the kit card and of its shifted copy")
    flavour = asap7.flavour(cell)
    shifted_card = whatif.card(flavour, corner, "bsimcmg", shift, jobs=2)
    assert shifted_card.path != asap7.card(flavour, corner, "bsimcmg").path
    nominal = own_delays(asap7.card(flavour, corner, "bsimcmg"), cell, corner, slew, load)
    moved = own_delays(shifted_card, cell, corner, slew, load)
    own = {name: moved[name] - nominal[name] for name in whatif.DELAYS}
    for name in whatif.DELAYS:
        print(f"  {name}: what-if {reported[name]:+.4f} ps, own deck {nominal[name]:.4f} to {moved[name]:.4f} ps,"
              f" {own[name]:+.4f} ps")
    assert abs(own["cell_rise"] - own["cell_fall"]) > 2 * OWN_DECK_MATCH_PS
    for name in whatif.DELAYS:
        assert reported[name] == pytest.approx(own[name], abs=OWN_DECK_MATCH_PS), name


def test_a_missing_shifted_library_fails_in_one_line(capsys, build_folder):
    print("what-if: no shifted Liberty to judge")
    write_inverter(characterise.library_path("INVx8_ASAP7_75t_R", "tt"), 50.0, 40.0)
    assert whatif.main(["INVx8_ASAP7_75t_R", "--corner", "tt", "--dvt", "0.5", "-j", "1"]) == 1
    captured = capsys.readouterr()
    assert "cannot run" in captured.err and "no such Liberty file" in captured.err
    assert captured.out.strip().endswith("whatif: FAIL")


def test_an_unknown_kit_fails(capsys):
    print("what-if: kit nokit")
    assert whatif.main(["INVx8_ASAP7_75t_R", "--kit", "nokit", "--corner", "tt", "--dvt", "0.03"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_a_garbled_kit_card_stops_the_reference(capsys, build_folder, tmp_path, monkeypatch):
    fault = garbled_run(tmp_path, monkeypatch, "nmos_rvt")
    shift = whatif.Shift(0.03, 0.03)
    print(f"what-if: INVx8 at tt, {shift.name()}, both Liberty files written and the kit card garbled")
    write_inverter(characterise.library_path("INVx8_ASAP7_75t_R", "tt"), 50.0, 40.0)
    write_inverter(characterise.library_path("INVx8_ASAP7_75t_R", "tt", "vs", shift.name()), 52.0, 41.0)
    assert whatif.main(["INVx8_ASAP7_75t_R", "--corner", "tt", "--dvt", "0.03", "-j", "1"]) == 1
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert re.fullmatch(f"what-if INVx8_ASAP7_75t_R tt: cannot run: {fault}\n", captured.err)
    assert captured.out.strip().endswith("whatif: FAIL")
