"""Arc decks for the speed comparison"""

from quvana.char import speed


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
