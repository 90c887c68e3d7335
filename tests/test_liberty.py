"""Liberty header, writer and merge tests"""

import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from quvana import paths
from quvana.kit import asap7
from quvana.liberty import merge as merging
from quvana.liberty.cell import Cell, InternalPower, Leakage, Pin, Table, TimingArc
from quvana.liberty.header import LibertyError, format_header, read_header, unit_scale
from quvana.liberty.writer import format_cell, model_comment, template_name, waveform_names, write_cell
from quvana.paths import shown

CASES = Path(__file__).parent / "cases"
CASE_HEADER = CASES / "kit_flow" / "platforms" / "asap7" / "lib" / "NLDM" / "asap7sc7p5t_INVBUF_RVT_TT_nldm_case.lib"
GARBLED = {
    "liberty_header_missing_threshold.lib": "slew_upper_threshold_pct_fall",
    "liberty_header_bad_number.lib": "nom_voltage is not a number",
    "liberty_header_unclosed.lib": "unclosed group",
}


# Synthetic cells with made-up numbers

def ramp(rows, columns, start):
    index_1 = [5.0 * 2**row for row in range(rows)]
    index_2 = [1.44 * 2**column for column in range(columns)]
    values = [[start + 0.5 * row + 1.25 * column for column in range(columns)] for row in range(rows)]
    return Table(index_1, index_2, values)


def synthetic_cell(name, inputs=("A",), function="!A", related=None, grid=(7, 7)):
    rows, columns = grid
    output = Pin("Y", "output", function=function, max_capacitance=92.16)
    for pin in inputs:
        output.timing.append(
            TimingArc(
                related_pin=related or pin,
                timing_sense="negative_unate",
                cell_rise=ramp(rows, columns, 10.0),
                cell_fall=ramp(rows, columns, 9.0),
                rise_transition=ramp(9, 8, 12.0),
                fall_transition=ramp(rows, columns, 11.0),
            )
        )
        output.internal_power.append(InternalPower(pin, ramp(rows, columns, 0.5), ramp(rows, columns, 0.25)))
    pins = [output] + [
        Pin(pin, "input", capacitance=0.61, rise_capacitance=0.6, fall_capacitance=0.61, max_transition=320.0)
        for pin in inputs
    ]
    leakage = [Leakage(21.5, f"!{inputs[0]}"), Leakage(18.25, inputs[0])]
    return Cell(name, 0.08748, pins, leakage, cell_leakage_power=19.875)


def vs_card(corner="tt"):
    return asap7.card("R", corner, "vs")


# Header reader

@pytest.mark.parametrize("name, message", sorted(GARBLED.items()))
def test_garbled_header_names_the_file(name, message):
    path = CASES / name
    print("header:", path)
    with pytest.raises(LibertyError, match=re.escape(str(path)) + ".*" + message):
        read_header(path)


def test_missing_header_file_is_named(tmp_path):
    missing = tmp_path / "absent.lib.gz"
    print("header:", missing)
    with pytest.raises(LibertyError, match=re.escape(str(missing))):
        read_header(missing)


def test_case_header_values():
    header = read_header(CASE_HEADER)
    print("header:", header.thresholds, header.default_conditions())
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 10
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 90
    assert header.default_conditions().voltage == 0.7
    assert header.template("load_first_template_2x3").variables[0] == "total_output_net_capacitance"
    assert [waveform.name for waveform in header.driver_waveforms] == ["case:rise", None]
    assert header.driver_waveform(None).values == [[0, 4, 10], [0, 8, 20]]
    assert header.scale("time_unit") == 1e-12 and header.scale("capacitive_load_unit") == 1e-15
    with pytest.raises(LibertyError, match="case:fall"):
        header.driver_waveform("case:fall")
    with pytest.raises(LibertyError, match="slew_middle_threshold_pct_rise"):
        header.threshold("slew_middle_threshold_pct_rise")


def test_unit_scale():
    print("units: 1ps 1kohm 1mA 1V 1pW")
    assert unit_scale("1ps") == 1e-12
    assert unit_scale("1kohm") == 1e3
    assert unit_scale("1mA") == 1e-3
    assert unit_scale("1V") == 1.0
    assert unit_scale("1pW") == 1e-12
    with pytest.raises(LibertyError, match="furlong"):
        unit_scale("one furlong")


@pytest.mark.parametrize("flavour, corner", [("R", "tt"), ("SL", "ss"), ("L", "ff")])
def test_written_header_matches_the_read_values(tmp_path, flavour, corner):
    header = asap7.library_header(flavour, corner)
    written = tmp_path / "header.lib"
    written.write_text(format_header(header, "written") + "}\n")
    again = read_header(written)
    print(f"header: {header.source.name} written and read back")
    assert again.library == "written"
    assert replace(again, source=header.source, library=header.library) == header


# Writer

def test_template_names_follow_the_table_size():
    print("templates: 9x8 delay, 7x7 power")
    assert template_name("cell_rise", ramp(9, 8, 0)) == "delay_template_9x8"
    assert template_name("rise_power", ramp(7, 7, 0)) == "power_template_7x7"


def test_cell_text_has_liberty_names_and_six_digits():
    cell = synthetic_cell("INVx8_ASAP7_75t_R")
    cell.pins[0].timing[0].cell_rise.values[0][0] = 1.23456789
    text = format_cell(cell, read_header(CASE_HEADER))
    print(text[:400])
    for name in (
        "pg_pin (VDD)",
        "pg_type : primary_ground;",
        'voltage_name : "VSS";',
        "related_power_pin : VDD;",
        "related_ground_pin : VSS;",
        'function : "!A";',
        "max_capacitance : 92.16;",
        "max_transition : 320;",
        "rise_capacitance : 0.6;",
        'when : "!A";',
        "cell_leakage_power : 19.875;",
        "timing_type : combinational;",
        "cell_rise (delay_template_7x7)",
        "rise_transition (delay_template_9x8)",
        "rise_power (power_template_7x7)",
        'driver_waveform_rise : "case:rise";',
    ):
        assert name in text, name
    assert "1.23457, " in text
    assert "driver_waveform_fall" not in text


def test_table_shape_mismatch_names_cell_and_pin():
    cell = synthetic_cell("INVx8_ASAP7_75t_R")
    cell.pins[0].timing[0].cell_fall.values.pop()
    print("writer: a 6x7 cell_fall under 7x7 indices")
    with pytest.raises(LibertyError, match=r"INVx8_ASAP7_75t_R pin Y .*cell_fall"):
        format_cell(cell)


@pytest.mark.parametrize("number", [math.nan, math.inf])
def test_non_finite_value_is_refused(tmp_path, number):
    cell = synthetic_cell("INVx8_ASAP7_75t_R")
    cell.leakage[1].value = number
    path = tmp_path / "INVx8_ASAP7_75t_R.lib"
    print("writer: leakage", number)
    with pytest.raises(LibertyError, match="leakage_power"):
        write_cell(cell, path, vs_card())
    assert not path.exists() and not list(tmp_path.iterdir())


def test_named_waveform_must_equal_the_unnamed_one():
    header = read_header(CASE_HEADER)
    print("writer: names", waveform_names(header))
    assert waveform_names(header) == ("case:rise", None)
    changed = replace(header.driver_waveforms[0], values=[[0, 5, 10], [0, 8, 20]])
    with pytest.raises(LibertyError, match="case:rise"):
        waveform_names(replace(header, driver_waveforms=[changed, header.driver_waveforms[1]]))


# Merge

def test_merged_library_reads_in_opensta_and_yosys(tmp_path):
    header = asap7.library_header("R", "tt")
    card = vs_card()
    cell_path = write_cell(synthetic_cell("INVx8_ASAP7_75t_R"), tmp_path / "tt" / "INVx8_ASAP7_75t_R.lib", card, header)
    out_path = tmp_path / "quvana_asap7_R_tt.lib"
    merging.merge("R", "tt", [cell_path], out_path)
    text = out_path.read_text()
    print(text.splitlines()[0])
    assert text.splitlines()[0] == (
        f"/* generated by quvana.liberty.merge from cells characterised with the VS cards {shown(card.path)}, "
        f"module {shown(card.osdi)}; do not edit */"
    )
    assert "library (quvana_asap7_R_tt) {" in text
    assert "lu_table_template (delay_template_9x8) {" in text

    # Read the header back against the kit's values
    again = read_header(out_path)
    templates = [template.name for template in again.templates]
    assert replace(again, source=header.source, library=header.library, templates=header.templates) == header
    assert {"delay_template_7x7", "delay_template_9x8", "power_template_7x7"} <= set(templates)
    kit_names = [template.name for template in header.templates]
    assert [template for template in again.templates if template.name in kit_names] == header.templates


def test_merge_across_cell_groups(tmp_path):
    files = [
        write_cell(synthetic_cell(name, inputs), tmp_path / "ff" / f"{name}.lib", vs_card("ff"))
        for name, inputs in (("INVx8_ASAP7_75t_R", ("A",)), ("NAND2xp33_ASAP7_75t_R", ("A", "B")))
    ]
    out_path = tmp_path / "quvana_asap7_R_ff.lib"
    merging.merge("R", "ff", files, out_path)
    again = read_header(out_path)
    print("merge: header", again.default_operating_conditions, [template.name for template in again.templates])
    assert again.nom_voltage == asap7.corners()["ff"].vdd
    assert again.default_operating_conditions == asap7.library_header("R", "ff").default_operating_conditions


def test_opensta_warning_fails_the_merge_and_leaves_no_file(tmp_path):
    cell_path = write_cell(
        synthetic_cell("INVx8_ASAP7_75t_R", related="Z"), tmp_path / "tt" / "INVx8_ASAP7_75t_R.lib", vs_card()
    )
    out_path = tmp_path / "quvana_asap7_R_tt.lib"
    print("merge: an arc related to a pin the cell lacks")
    with pytest.raises(LibertyError, match=r"(?s)quvana_asap7_R_tt.lib not written.*OpenSTA.*port Z not found"):
        merging.merge("R", "tt", [cell_path], out_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["tt"]


def test_garbled_cell_file_is_named_and_leaves_no_file(tmp_path):
    cell_path = tmp_path / "INVx8_ASAP7_75t_R.lib"
    cell_path.write_text(format_cell(synthetic_cell("INVx8_ASAP7_75t_R")).rstrip().rstrip("}"))
    out_path = tmp_path / "out" / "quvana_asap7_R_tt.lib"
    print("merge: cell file without its closing brace")
    with pytest.raises(LibertyError, match=re.escape(str(cell_path)) + ".*unclosed group cell"):
        merging.merge("R", "tt", [cell_path], out_path)
    assert not out_path.parent.exists() or not list(out_path.parent.iterdir())


@pytest.mark.parametrize("fault", ["garbled", "none"])
def test_failed_merge_removes_the_earlier_library(tmp_path, fault):
    out_path = tmp_path / "quvana_asap7_R_tt.lib"
    out_path.write_text("library (quvana_asap7_R_tt) {\n}\n")
    cell_path = tmp_path / "tt" / "INVx8_ASAP7_75t_R.lib"
    cell_path.parent.mkdir()
    cell_path.write_text("cell (INVx8_ASAP7_75t_R) {\n")
    print(f"merge: {fault} cell files over an earlier library")
    with pytest.raises(LibertyError):
        merging.merge("R", "tt", [cell_path] if fault == "garbled" else [], out_path, check=False)
    assert not out_path.exists()


def test_merge_refuses_another_flavour(tmp_path):
    cell_path = write_cell(synthetic_cell("INVx8_ASAP7_75t_SL"), tmp_path / "INVx8_ASAP7_75t_SL.lib", vs_card())
    print("merge: an SL cell into an R library")
    with pytest.raises(LibertyError, match="INVx8_ASAP7_75t_SL"):
        merging.merge("R", "tt", [cell_path], tmp_path / "quvana_asap7_R_tt.lib", check=False)


def test_missing_tool_fails_the_check(tmp_path, monkeypatch):
    library = tmp_path / "empty.lib"
    library.write_text("library (empty) {\n}\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    print("merge: PATH without sta")
    with pytest.raises(LibertyError, match="sta is not on PATH"):
        merging.check_library(library)


def test_cell_made_by_another_model_is_refused(tmp_path):
    header = asap7.library_header("R", "tt")
    cell = synthetic_cell("INVx8_ASAP7_75t_R")
    out_path = tmp_path / "quvana_asap7_R_tt.lib"
    cases = {
        "bsimcmg": asap7.card("R", "tt", "bsimcmg"),
        "vs_ss": vs_card("ss"),
    }
    for what, card in cases.items():
        cell_path = write_cell(cell, tmp_path / what / "INVx8_ASAP7_75t_R.lib", card, header)
        print(f"merge: a cell made with {what} into the tt library")
        with pytest.raises(LibertyError, match=re.escape(f"{cell_path}: {model_comment(card).strip('/* ')}")):
            merging.merge("R", "tt", [cell_path], out_path, check=False)
        assert not out_path.exists()


def test_cell_without_model_comment_is_refused(tmp_path):
    cell_path = tmp_path / "INVx8_ASAP7_75t_R.lib"
    cell_path.write_text(format_cell(synthetic_cell("INVx8_ASAP7_75t_R")))
    print("merge: a cell file that does not name its model")
    with pytest.raises(LibertyError, match=re.escape(str(cell_path)) + ": no model comment"):
        merging.merge("R", "tt", [cell_path], tmp_path / "quvana_asap7_R_tt.lib", check=False)


def test_cell_file_holding_another_cell_is_refused(tmp_path):
    cell_path = write_cell(synthetic_cell("INVx4_ASAP7_75t_R"), tmp_path / "INVx8_ASAP7_75t_R.lib", vs_card())
    print("merge: INVx8_ASAP7_75t_R.lib holding INVx4_ASAP7_75t_R")
    with pytest.raises(LibertyError, match="holds cell INVx4_ASAP7_75t_R, not INVx8_ASAP7_75t_R"):
        merging.merge("R", "tt", [cell_path], tmp_path / "quvana_asap7_R_tt.lib", check=False)


# Merge command line

def build_cells(folder, names, corner="tt"):
    header = asap7.library_header("R", corner)
    return [write_cell(synthetic_cell(name), folder / "lib" / corner / f"{name}.lib", vs_card(corner), header)
            for name in names]


def test_command_line_merges_only_the_configured_cells(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "BUILD", tmp_path)
    build_cells(tmp_path, ["INVx8_ASAP7_75t_R", "INVx4_ASAP7_75t_R"])
    write_cell(synthetic_cell("INVx8_ASAP7_75t_SL"), tmp_path / "lib" / "tt" / "INVx8_ASAP7_75t_SL.lib", vs_card())
    print("merge: --cell INVx8_ASAP7_75t_R with a stale INVx4_ASAP7_75t_R beside it")
    assert merging.main(["--kit", "asap7", "--flavour", "R", "--corner", "tt", "--cell", "INVx8_ASAP7_75t_R"]) == 0
    text = (tmp_path / "lib" / "quvana_asap7_R_tt.lib").read_text()
    assert "cell (INVx8_ASAP7_75t_R)" in text
    assert "INVx4_ASAP7_75t_R" not in text and "INVx8_ASAP7_75t_SL" not in text


def test_command_line_names_a_missing_cell_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(paths, "BUILD", tmp_path)
    build_cells(tmp_path, ["INVx8_ASAP7_75t_R"])
    missing = tmp_path / "lib" / "tt" / "NAND2xp33_ASAP7_75t_R.lib"
    print(f"merge: configured NAND2xp33_ASAP7_75t_R without {missing}")
    arguments = ["--flavour", "R", "--corner", "tt", "--cell", "INVx8_ASAP7_75t_R", "--cell", "NAND2xp33_ASAP7_75t_R"]
    assert merging.main(arguments) == 1
    assert f"{missing}: no such cell file" in capsys.readouterr().err
    assert not (tmp_path / "lib" / "quvana_asap7_R_tt.lib").exists()


def test_command_line_refuses_an_unknown_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(paths, "BUILD", tmp_path)
    build_cells(tmp_path, ["INVx8_ASAP7_75t_R"])
    print("merge: --kit nokit")
    assert merging.main(["--kit", "nokit", "--flavour", "R", "--corner", "tt", "--cell", "INVx8_ASAP7_75t_R"]) == 1
    error = capsys.readouterr().err
    assert "nokit" in error and len(error.splitlines()) == 1
    assert [path.name for path in (tmp_path / "lib").iterdir()] == ["tt"]
    assert [path.name for path in (tmp_path / "lib" / "tt").iterdir()] == ["INVx8_ASAP7_75t_R.lib"]


@pytest.mark.parametrize("umask, mode", [(0o022, 0o644), (0o077, 0o600)], ids=["umask022", "umask077"])
def test_written_files_take_the_umask(tmp_path, monkeypatch, umask, mode):
    monkeypatch.setattr(paths, "BUILD", tmp_path)
    out_path = tmp_path / "lib" / "quvana_asap7_R_tt.lib"
    previous = os.umask(umask)
    try:
        print(f"writer: cell file under umask {umask:03o}")
        cell_path = build_cells(tmp_path, ["INVx8_ASAP7_75t_R"])[0]
        print(f"cell file mode {cell_path.stat().st_mode & 0o777:03o}")
        assert cell_path.stat().st_mode & 0o777 == mode

        print(f"merge: library under umask {umask:03o}")
        assert merging.main(["--flavour", "R", "--corner", "tt", "--cell", "INVx8_ASAP7_75t_R"]) == 0
        print(f"library mode {out_path.stat().st_mode & 0o777:03o}")
        assert out_path.stat().st_mode & 0o777 == mode
    finally:
        os.umask(previous)
    assert sorted(path.name for path in (tmp_path / "lib").iterdir()) == ["quvana_asap7_R_tt.lib", "tt"]


def test_unwritable_build_folder_gives_one_line(tmp_path, monkeypatch):
    build = tmp_path / "build"
    monkeypatch.setattr(paths, "BUILD", build)
    build_cells(build, ["INVx8_ASAP7_75t_R"])
    blocked = tmp_path / "blocked"
    blocked.write_text("a plain file where the library folder should be\n")
    out_path = blocked / "lib" / "quvana_asap7_R_tt.lib"
    print(f"merge: --out {out_path} under a plain file")
    result = subprocess.run(
        [sys.executable, "-m", "quvana.liberty.merge", "--flavour", "R", "--corner", "tt",
         "--cell", "INVx8_ASAP7_75t_R", "--out", str(out_path)],
        capture_output=True, text=True, cwd=paths.ROOT,
        env={**os.environ, "QUVANA_BUILD": str(build), "PYTHONPATH": str(paths.ROOT)},
    )
    print(result.stderr.strip())
    assert result.returncode == 1
    assert result.stderr.splitlines() == [f"merge: failed: {blocked / 'lib'}: Not a directory"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["blocked", "build"]
