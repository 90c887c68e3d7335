"""Cell playback against BSIM-CMG."""

import pytest

from quvana import config, paths
from quvana.char import playback
from quvana.char.grid import Table

ROW = playback.Row("INVx8_ASAP7_75t_SL", "tt", "A", "Y", "cell_fall", (240.0, 320.0))

ROW_TEXT = """
[[row]]
cell = "INVx8_ASAP7_75t_SL"
corner = "tt"
arc = ["A", "Y"]
table = "cell_fall"
slews = [240.0, 320.0]
"""

# A table whose four corners in each interval all differ
TABLE = Table([160.0, 240.0, 320.0], [5.0, 10.0, 30.0],
              [[10.0, 14.0, 30.0],
               [13.0, 18.0, 35.0],
               [17.0, 23.0, 41.0]])

LIBERTY = """library (sample) {
  cell (INVx8_ASAP7_75t_SL) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_fall (delay_template) {
          index_1 ("160, 240, 320");
          index_2 ("5, 10, 30");
          values ("10, 14, 30", "13, 18, 35", "17, 23, 41");
        }
      }
    }
  }
}
"""


@pytest.fixture(autouse=True)
def build_folder(tmp_path_factory, monkeypatch):
    folder = tmp_path_factory.getbasetemp() / "playback-build"
    monkeypatch.setattr(paths, "BUILD", folder)
    return folder


def write_rows(tmp_path, text):
    path = tmp_path / "playback.toml"
    path.write_text(text)
    return path


# Rows

def test_rows_are_read(tmp_path):
    rows = playback.read_rows(write_rows(tmp_path, ROW_TEXT))
    print(rows)
    assert rows == [ROW]


def test_the_committed_rows_name_the_sl_fall_delay_at_tt_and_ss():
    rows = playback.read_rows(playback.ROWS)
    print(rows)
    assert {(row.cell, row.corner, row.table) for row in rows} >= {
        ("INVx8_ASAP7_75t_SL", "tt", "cell_fall"), ("INVx8_ASAP7_75t_SL", "ss", "cell_fall")}


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[row\\]\\] tables"),
    ("[[row]\ncell = 1", "playback.toml"),
    (ROW_TEXT.replace('table = "cell_fall"\n', ""), "has keys"),
    (ROW_TEXT.replace('"cell_fall"', '"fall_power"'), "not a delay or transition table"),
    (ROW_TEXT.replace('["A", "Y"]', '["A"]'), "arc is not"),
    (ROW_TEXT.replace("[240.0, 320.0]", "[320.0, 240.0]"), "do not rise"),
    (ROW_TEXT.replace("[240.0, 320.0]", "[0.0, 320.0]"), "not a positive number"),
    (ROW_TEXT.replace("[240.0, 320.0]", "[]"), "not a list of numbers"),
    (ROW_TEXT.replace('"tt"', "3"), "corner is not a name"),
])
def test_a_garbled_row_fails_naming_it(tmp_path, text, message):
    print(f"rows: {text!r}")
    with pytest.raises(playback.PlaybackError, match=message):
        playback.read_rows(write_rows(tmp_path, text))


def test_a_missing_row_file_fails(tmp_path):
    with pytest.raises(playback.PlaybackError, match="no such playback file"):
        playback.read_rows(tmp_path / "absent.toml")


# Points

def test_entries_hold_the_rows_their_midpoints_and_the_load_midpoints():
    entries = playback.playback_entries(ROW, TABLE.index_1, TABLE.index_2)
    print(entries)
    slews = sorted({slew for slew, _ in entries})
    loads = sorted({load for _, load in entries})
    assert slews == [240.0, 280.0, 320.0]
    assert loads == [5.0, 7.5, 10.0, 20.0, 30.0]
    assert len(entries) == 15


@pytest.mark.parametrize("slews, message", [((200.0, 320.0), "not a row"), ((160.0, 320.0), "not neighbouring")])
def test_slews_off_the_written_rows_fail(slews, message):
    row = playback.Row("INVx8_ASAP7_75t_SL", "tt", "A", "Y", "cell_fall", slews)
    with pytest.raises(playback.PlaybackError, match=message):
        playback.playback_entries(row, TABLE.index_1, TABLE.index_2)


# Bound

@pytest.mark.parametrize("written, reference, passed", [
    (105.0 - 1e-6, 100.0, True), (105.0 + 1e-6, 100.0, False),
    (95.0 + 1e-6, 100.0, True), (95.0 - 1e-6, 100.0, False),
    (12.0 - 1e-6, 10.0, True), (12.0 + 1e-6, 10.0, False),
    (8.0 + 1e-6, 10.0, True), (8.0 - 1e-6, 10.0, False),
])
def test_bound_is_five_percent_or_two_ps(written, reference, passed):
    point = playback.Point(320.0, 34.56, written, reference)
    print(point.line())
    assert point.passed is passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_point_furthest_past_its_bound(order):
    # 2.5 ps on 34.8 ps is 1.25 of the 2 ps floor, and 6 ps on 100 ps is 1.2 of 5 ps
    points = [playback.Point(320.0, 34.56, 37.3, 34.8), playback.Point(40.0, 368.64, 106.0, 100.0)]
    ordered = [points[index] for index in order]
    found = playback.worst(ordered)
    print(found.line())
    assert found is points[0]
    assert found.share == pytest.approx(1.25)


def test_worst_of_no_points_fails():
    with pytest.raises(playback.PlaybackError, match="no playback points"):
        playback.worst([])


# Comparison

def reference_of(entries, value=20.0):
    return {entry: {"cell_fall": value} for entry in entries}


def test_the_written_value_is_interpolated_in_the_last_interval_of_both_axes():
    entries = playback.playback_entries(ROW, TABLE.index_1, TABLE.index_2)
    points = {(point.slew, point.load): point for point in playback.compare(ROW, TABLE, reference_of(entries))}

    # Work the corner at 280 ps, 20 fF out by hand: halfway between 18, 35, 23 and 41
    expected = (18.0 + 35.0 + 23.0 + 41.0) / 4
    found = points[(280.0, 20.0)]
    print(found.line())
    assert found.written == pytest.approx(expected)
    assert points[(320.0, 30.0)].written == pytest.approx(41.0)
    assert points[(240.0, 7.5)].written == pytest.approx(15.5)


def test_a_missing_reference_entry_fails():
    entries = playback.playback_entries(ROW, TABLE.index_1, TABLE.index_2)
    reference = reference_of(entries[1:])
    with pytest.raises(playback.PlaybackError, match="no BSIM-CMG cell_fall at 240 ps, 5 fF"):
        playback.compare(ROW, TABLE, reference)


def test_a_garbled_reference_figure_fails():
    entries = playback.playback_entries(ROW, TABLE.index_1, TABLE.index_2)
    reference = reference_of(entries)
    reference[entries[3]] = {"cell_fall": float("nan")}
    with pytest.raises(playback.PlaybackError, match="is nan"):
        playback.compare(ROW, TABLE, reference)


# Written library

def test_the_table_is_read_from_the_merged_library(build_folder):
    path = build_folder / "lib" / "quvana_asap7_SL_tt.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(LIBERTY)
    found_path, table = playback.written_table(ROW, "asap7")
    print(found_path, table)
    assert found_path == path
    assert table.values == TABLE.values


def test_a_missing_library_fails(build_folder):
    with pytest.raises(playback.whatif.WhatIfError, match="no such Liberty file"):
        playback.written_table(playback.Row("INVx8_ASAP7_75t_SL", "ss", "A", "Y", "cell_fall", (240.0,)), "asap7")


def test_a_library_without_the_arc_fails(build_folder):
    path = build_folder / "lib" / "quvana_asap7_SL_tt.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(LIBERTY.replace('related_pin : "A"', 'related_pin : "B"'))
    with pytest.raises(playback.PlaybackError, match="no plain timing group of Y from A"):
        playback.written_table(ROW, "asap7")


# Command line

def test_garbled_rows_exit_one(tmp_path, capsys):
    status = playback.main(["--rows", str(write_rows(tmp_path, "[[row]]\n"))])
    printed = capsys.readouterr()
    print(printed.err)
    assert status == 1
    assert "has keys" in printed.err


def test_an_unknown_kit_exits_one(capsys):
    status = playback.main(["--kit", "nokit"])
    printed = capsys.readouterr()
    print(printed.err)
    assert status == 1
    assert "unknown kit 'nokit'" in printed.err


def test_every_committed_row_is_built_by_the_ci_configuration():
    builds = set(config.build_facts(paths.ROOT / "signoff" / "asap7_ci.toml")["builds"])
    rows = playback.read_rows(playback.ROWS)
    print(sorted(builds))
    for row in rows:
        assert (row.corner, row.cell) in builds, row.label()


def test_a_row_outside_the_run_s_builds_fails(tmp_path, capsys):
    status = playback.main(["--rows", str(write_rows(tmp_path, ROW_TEXT)), "--build", "tt:INVx8_ASAP7_75t_R"])
    printed = capsys.readouterr()
    print(printed.err)
    assert status == 1
    assert "INVx8_ASAP7_75t_SL is not built at tt in this run (built: tt:INVx8_ASAP7_75t_R)" in printed.err


def test_a_row_that_cannot_run_stops_with_one_line(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "empty-build"
    monkeypatch.setattr(paths, "BUILD", empty)
    status = playback.main(["--rows", str(write_rows(tmp_path, ROW_TEXT)), "--build", "tt:INVx8_ASAP7_75t_SL"])
    printed = capsys.readouterr()
    print(printed.err)
    assert status == 1
    assert printed.err.splitlines() == [
        f"playback: failed: {empty}/lib/quvana_asap7_SL_tt.lib: no such Liberty file ({ROW.label()})"]
