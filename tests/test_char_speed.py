"""Arc decks for the speed comparison"""

import os
import re

from quvana import paths
from quvana.char import speed
from tests.test_kit import garbled_run


def test_the_two_decks_differ_only_in_card_and_module(tmp_path):
    print("speed: INVx8 arc decks at tt with the VS module and with BSIM-CMG")
    written = speed.write_decks("INVx8_ASAP7_75t_R", "tt", "A", "Y", tmp_path / "speed")
    vs_lines = written["vs"].read_text().splitlines()
    kit_lines = written["bsimcmg"].read_text().splitlines()
    assert len(vs_lines) == len(kit_lines)
    differing = [(first, second) for first, second in zip(vs_lines, kit_lines) if first != second]
    print(f"  {len(differing)} lines differ")
    assert [first.split()[0] for first, _ in differing] == [".include", "pre_osdi"]
    assert "quvana_vs.osdi" in differing[1][0] and "bsimcmg.osdi" in differing[1][1]
    assert (tmp_path / "speed" / ".spiceinit").read_text() == "set num_threads=1\n"

    print("speed: the deck runs the kit's largest entry")
    assert "CLOAD Y 0 368.64f" in vs_lines and "at 320.0 ps and 368.64 fF" in vs_lines[0]


def test_the_timing_line_runs_twenty_pairs_on_a_core_of_this_process(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(paths, "BUILD", tmp_path)
    monkeypatch.setattr(speed, "write_decks", lambda *arguments: {})
    for cores in ({0, 1}, {3, 6}, {5}):
        monkeypatch.setattr(os, "sched_getaffinity", lambda pid, cores=cores: set(cores))
        assert speed.main(["INVx8_ASAP7_75t_R", "--corner", "tt"]) == 0
        line = capsys.readouterr().out.splitlines()[-1]
        print(f"speed: cores {sorted(cores)}: {line}")
        folder = tmp_path / "speed" / "tt" / "INVx8_ASAP7_75t_R"
        assert line == (f"speed: time the pair, VS over BSIM-CMG, with: cd {folder} && farm-bench -n 20"
                        f" --pin {max(cores)} --timeout 600 --vs 'ngspice -b bsimcmg.sp' -- ngspice -b vs.sp")


def test_a_garbled_kit_card_stops_the_decks(tmp_path, monkeypatch, capsys):
    fault = garbled_run(tmp_path, monkeypatch, "pmos_rvt")
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    print("speed: INVx8 arc decks at tt with a garbled kit card")
    assert speed.main(["INVx8_ASAP7_75t_R", "--corner", "tt"]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert re.fullmatch(f"speed: {fault}\n", error)
    assert not (tmp_path / "build" / "speed" / "tt" / "INVx8_ASAP7_75t_R" / "vs.sp").exists()
