"""Kit facts tests"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from quvana import kit, paths, spice
from quvana.kit import KitError, asap7
from quvana.model import cards
from tests.made_up_kit import made_up_kit

CASES = Path(__file__).parent / "cases"
CASE_PDK = CASES / "kit_pdk"
CASE_FLOW = CASES / "kit_flow"
INVERTER = "INVx8_ASAP7_75t_R"


# Registry

def test_unknown_kit_names_itself_and_the_known_kits():
    print("load: nokit")
    with pytest.raises(KitError, match=r"nokit.*asap7"):
        kit.load("nokit")


def test_known_kit_loads():
    print("load: asap7")
    assert kit.load("asap7") is asap7


# Corners, flavours and cards

def test_corners_follow_the_locked_specification():
    found = asap7.corners()
    print("corners:", found)
    assert [(corner.name, corner.process, corner.vdd, corner.temp) for corner in found.values()] == [
        ("tt", "TT", 0.7, 25.0),
        ("ff", "FF", 0.77, 0.0),
        ("ss", "SS", 0.63, 100.0),
    ]


def test_missing_corner_file_is_named(tmp_path):
    missing = tmp_path / "absent.limits.toml"
    print("corners:", missing)
    with pytest.raises(KitError, match=re.escape(str(missing))):
        asap7.corners(missing)


def test_garbled_corner_file_is_named(tmp_path):
    garbled = tmp_path / "garbled.limits.toml"
    garbled.write_text('[[corner]]\nname = "tt"\nvdd = 0.7\n')
    print("corners:", garbled)
    with pytest.raises(KitError, match=re.escape(str(garbled))):
        asap7.corners(garbled)


@pytest.mark.parametrize("suffix", ["R", "L", "SL"])
def test_flavour_from_suffix(suffix):
    print("flavour:", suffix)
    assert asap7.flavour(f"NAND2xp33_ASAP7_75t_{suffix}") == suffix


@pytest.mark.parametrize("cell", ["INVx8_ASAP7_75t_Q", "INVx8"])
def test_unknown_suffix_is_named(cell):
    print("flavour:", cell)
    with pytest.raises(KitError, match=cell):
        asap7.flavour(cell)


@pytest.mark.parametrize("flavour, threshold", [("R", "rvt"), ("L", "lvt"), ("SL", "slvt")])
def test_card_model_names(flavour, threshold):
    for kind in ("vs", "bsimcmg"):
        card = asap7.card(flavour, "ss", kind)
        print("card:", card)
        assert (card.nmos, card.pmos, card.kind) == (f"nmos_{threshold}", f"pmos_{threshold}", kind)


def test_card_files():
    bsimcmg = asap7.card("R", "ff", "bsimcmg")
    vs = asap7.card("R", "ff", "vs")
    print("cards:", bsimcmg, vs)
    assert bsimcmg.path.name == "7nm_FF.pm" and bsimcmg.osdi.name == "bsimcmg.osdi"
    assert vs.path.parts[-3:] == ("models", "asap7", "7nm_FF_vs.pm")
    assert vs.osdi.parts[-2:] == ("osdi", "quvana_vs.osdi")
    asap7.require(bsimcmg.path)
    asap7.require(bsimcmg.osdi)


def test_card_rejects_unknown_names():
    print("card: unknown flavour, corner and kind")
    with pytest.raises(KitError, match="XL"):
        asap7.card("XL", "tt")
    with pytest.raises(KitError, match="hot"):
        asap7.card("R", "hot")
    with pytest.raises(KitError, match="spectre"):
        asap7.card("R", "tt", "spectre")


def test_card_files_of_each_process_and_kind():
    print("card_file: TT, FF and SS, both kinds, against card()")
    for corner in asap7.corners().values():
        for kind in asap7.CARD_KINDS:
            path, osdi = asap7.card_file(corner.process, kind)
            assert (path, osdi) == (asap7.card("SL", corner.name, kind).path, asap7.card("SL", corner.name, kind).osdi)
    assert {corner.process for corner in asap7.corners().values()} == set(asap7.PROCESSES)

    print("card_file: process nokit and kind spectre")
    with pytest.raises(KitError, match="unknown process 'nokit'; the kit has TT, FF, SS"):
        asap7.card_file("nokit")
    with pytest.raises(KitError, match="spectre"):
        asap7.card_file("TT", "spectre")


def test_the_kit_has_eighteen_logic_cards():
    names = asap7.model_names()
    print("model names:", names)
    assert names == ("nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt")
    cards = asap7.kit_cards()
    assert len(cards) == len(set(cards)) == 18
    assert cards[:2] == ["TT/nmos_rvt", "TT/pmos_rvt"] and cards[-1] == "SS/pmos_slvt"
    for flavour in asap7.FLAVOURS:
        card = asap7.card(flavour, "tt")
        assert asap7.check_model(card.nmos) == card.nmos and asap7.check_model(card.pmos) == card.pmos

    print("check_model: nmos_nokit, nmos_sram and NMOS_RVT")
    for name in ("nmos_nokit", "nmos_sram", "NMOS_RVT"):
        with pytest.raises(KitError, match=f"card '{name}' is not a logic card of the kit"):
            asap7.check_model(name)


# Card values read before a run

# One phig a card of 7nm_TT.pm written so that ngspice reads a shorter number and says nothing
GARBLED = {
    "nmos_rvt": ("phig    = 4.372", "phig    = 4.3x2", 108),
    "pmos_rvt": ("phig    = 4.8108", "phig    = 4.8x08", 364),
}


def garbled_kit(folder, card, old, new):
    """A kit folder whose TT model file has one value of card changed, with the kit's netlists and BSIM-CMG module."""
    netlists = asap7.pdk_root() / "netlist"
    model_file = made_up_kit(folder)
    text = model_file.read_text(encoding="latin-1")
    position = text.index(old, text.index(f".model {card} "))
    model_file.write_text(text[:position] + new + text[position + len(old):], encoding="latin-1")
    (folder / "asap7" / "netlist").symlink_to(netlists)
    return model_file


def refuse_ngspice(monkeypatch):
    """Fail the test at any deck that reaches ngspice, one run or many."""
    monkeypatch.setattr(spice, "run", lambda deck, name, **options: pytest.fail(f"deck {name} reached ngspice"))


def garbled_run(tmp_path, monkeypatch, card):
    """PDK_ROOT on a kit copy with card's phig garbled and every ngspice run refused; the fault as a pattern."""
    old, new, line = GARBLED[card]
    path = garbled_kit(tmp_path / "kit", card, old, new)
    print(f"kit copy {path} with {old!r} of {card} written as {new!r}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    refuse_ngspice(monkeypatch)
    value = new.split("=")[1].strip()
    return re.escape(f"{path} line {line}: value '{value}' of phig in card {card} is not a number")


def fitted_cards(build, models=None):
    """VS card files of the committed cards, or of models, under build, beside an empty module file no run loads."""
    written = cards.write_kit_cards(models or paths.MODELS / "asap7", build / "models" / "asap7")
    module = build / "osdi" / "quvana_vs.osdi"
    module.parent.mkdir(parents=True, exist_ok=True)
    module.write_bytes(b"")
    return written


@pytest.mark.parametrize("card", list(GARBLED))
def test_a_garbled_kit_card_fails_naming_its_line(tmp_path, monkeypatch, card):
    fault = garbled_run(tmp_path, monkeypatch, card)
    print(f"card: R at tt, bsimcmg, with {card} garbled")
    with pytest.raises(KitError, match=fault):
        asap7.card("R", "tt", "bsimcmg")

    print("card: the lvt cards of the same file read in full, and the VS card file is not read")
    assert asap7.card("L", "tt", "bsimcmg").nmos == "nmos_lvt"
    assert asap7.card("R", "tt", "vs").kind == "vs"


def test_a_missing_kit_file_fails(tmp_path, monkeypatch):
    print("card: R at tt, bsimcmg, with PDK_ROOT at an empty folder")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=re.escape(f"missing file {tmp_path / 'asap7' / 'models'}")):
        asap7.card("R", "tt", "bsimcmg")


@pytest.mark.parametrize(
    "defined, fault",
    [
        (["pmos_lvt", "pmos_slvt"], "FF/nmos_rvt and FF/pmos_rvt are not fitted"),
        (["nmos_rvt"], "FF/pmos_rvt is not fitted"),
        (["pmos_rvt"], "FF/nmos_rvt is not fitted"),
    ],
)
def test_a_card_that_the_vs_file_lacks_is_not_fitted(tmp_path, defined, fault):
    path = tmp_path / "7nm_FF_vs.pm"
    path.write_text("".join(f".model {name} quvana_vs type=1\n+ vt0=0.2 n0=1.1\n\n" for name in defined))
    print(f"read_cards: R at ff from a VS file of {', '.join(defined)}")
    found = asap7.Card(path, None, "nmos_rvt", "pmos_rvt", "vs")
    with pytest.raises(KitError, match=re.escape(f"{path}: {fault}")):
        asap7.read_cards(found, "FF")


def test_the_vs_files_of_the_committed_cards_read(tmp_path):
    written = fitted_cards(tmp_path)
    print(f"read_cards: every card of {len(written)} VS files written from the committed cards")
    for path in written:
        process = path.name.split("_")[1]
        for name in re.findall(r"^\.model (\S+)", path.read_text(), re.M):
            asap7.read_cards(asap7.Card(path, None, name, name, "vs"), process)

    print("read_cards: a VS value that is not a number")
    path = tmp_path / "models" / "asap7" / "7nm_TT_vs.pm"
    text = path.read_text()
    path.write_text(text.replace("vt0=", "vt0=x", 1))
    with pytest.raises(KitError, match=r"7nm_TT_vs\.pm line \d+: value 'x[^']*' of vt0 in card nmos_rvt is not a number"):
        asap7.read_cards(asap7.Card(path, None, "nmos_rvt", "pmos_rvt", "vs"), "TT")


def test_require_names_a_missing_file(tmp_path):
    missing = tmp_path / "7nm_TT_vs.pm"
    print("require:", missing)
    with pytest.raises(KitError, match=re.escape(str(missing))):
        asap7.require(missing)


# Netlists

def test_netlist_case_is_prepared_for_ngspice(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASE_PDK))
    netlist = asap7.cell_netlist("TESTINVx1_ASAP7_75t_R")
    print(netlist.text)
    assert netlist.ports == ["VSS", "VDD", "A", "Y"]
    assert netlist.source == CASE_PDK / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
    lines = netlist.text.splitlines()
    assert "$" not in netlist.text
    assert not any(line.startswith("+") for line in lines)
    assert "N0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3" in lines
    assert "N1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3" in lines
    assert "r1 5 3 14.6" in lines
    assert ".subckt PM_TESTINVx1_ASAP7_75t_R%A vss 5 3 4" in lines
    assert "x_PM_TESTINVx1_ASAP7_75t_R%A vss A N_M0_g N_M1_g PM_TESTINVx1_ASAP7_75t_R%A" in lines


def test_the_card_function_binds_every_device(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASE_PDK))
    netlist = asap7.cell_netlist("TESTINVx1_ASAP7_75t_R")

    print("netlist: TESTINVx1 bound to the slvt cards")
    card = asap7.Card(Path("cards.pm"), None, "nmos_slvt", "pmos_slvt", "vs")
    lines = asap7.bind_cards(netlist, card).text.splitlines()
    assert "N0 Y N_M0_g VSS VSS nmos_slvt L=2e-08 nfin=3" in lines
    assert "N1 Y N_M1_g VDD VDD pmos_slvt L=2e-08 nfin=3" in lines
    assert "r1 5 3 14.6" in lines

    print("netlist: a device on a model that is no logic card of the kit")
    odd = asap7.CellNetlist(netlist.name, netlist.ports, netlist.text.replace("pmos_rvt", "pmos_sram"), netlist.source)
    with pytest.raises(KitError, match="device N1 of TESTINVx1_ASAP7_75t_R uses pmos_sram, which is no logic card"):
        asap7.bind_cards(odd, card)


def test_netlist_missing_parasitic_subcircuit_is_named(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASE_PDK))
    print("netlist: TESTOPENx1 calls an undefined subcircuit")
    with pytest.raises(KitError, match="PM_TESTOPENx1_ASAP7_75t_R%A"):
        asap7.cell_netlist("TESTOPENx1_ASAP7_75t_R")


def test_netlist_unknown_cell_names_cell_and_file():
    print("netlist: NOCELLx1_ASAP7_75t_R")
    with pytest.raises(KitError, match=r"NOCELLx1_ASAP7_75t_R.*asap7sc7p5t_28_R\.sp"):
        asap7.cell_netlist("NOCELLx1_ASAP7_75t_R")


def test_netlist_missing_file_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print("netlist: PDK_ROOT", tmp_path)
    with pytest.raises(KitError, match=re.escape(str(tmp_path / "asap7" / "netlist" / "asap7sc7p5t_28_SL.sp"))):
        asap7.cell_netlist("INVx8_ASAP7_75t_SL")


def test_kit_netlist_devices():
    netlist = asap7.cell_netlist(INVERTER)
    devices = [line for line in netlist.text.splitlines() if line[:1] in ("M", "m", "N", "n")]
    print(f"netlist: {INVERTER} has {len(devices)} devices from {netlist.source}")
    assert netlist.ports == ["VSS", "VDD", "A", "Y"]
    assert netlist.source.name == "asap7sc7p5t_28_R.sp"
    assert len(devices) == 16 and all(line.startswith("N") for line in devices)
    assert not re.search(r"\bW=", netlist.text, re.I)
    assert "$" not in netlist.text
    assert ".subckt PM_INVx8_ASAP7_75t_R%A" in netlist.text


def test_kit_netlist_switches_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    netlist = asap7.cell_netlist(INVERTER)
    card = asap7.card("R", "tt", "bsimcmg")
    (tmp_path / "cell.sp").write_text(netlist.text)
    results = {}
    for level, volts in (("low", 0.0), ("high", 0.7)):
        deck = tmp_path / f"{level}.sp"
        deck.write_text(
            f"* {INVERTER} with its input {level}\n"
            f".include {card.path}\n"
            ".include cell.sp\n"
            f"X1 0 supply input output {INVERTER}\n"
            "V1 supply 0 0.7\n"
            f"V2 input 0 {volts}\n"
            ".control\n"
            f"pre_osdi {card.osdi}\n"
            "set num_threads=1\n"
            "op\n"
            "print v(output)\n"
            ".endc\n"
            ".end\n"
        )
        result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        match = re.search(r"^v\(output\) = (\S+)", result.stdout, re.M)
        assert match, result.stdout + result.stderr
        results[level] = float(match.group(1))
        print(f"ngspice: input {level}, output {results[level]:.4f} V")
    assert results["low"] > 0.69 and results["high"] < 0.01


# Kit Liberty

def test_newest_of_two_dated_files(tmp_path, monkeypatch):
    folder = tmp_path / "platforms" / "asap7" / "lib" / "NLDM"
    folder.mkdir(parents=True)
    case = CASE_FLOW / "platforms" / "asap7" / "lib" / "NLDM" / "asap7sc7p5t_INVBUF_RVT_TT_nldm_case.lib"
    for date in ("211120", "250407"):
        shutil.copy(case, folder / f"asap7sc7p5t_SIMPLE_RVT_TT_nldm_{date}.lib")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    chosen = asap7.liberty_path("R", "tt", "SIMPLE")
    print("liberty:", chosen)
    assert chosen.name == "asap7sc7p5t_SIMPLE_RVT_TT_nldm_250407.lib"


def test_kit_simple_rvt_ff_takes_the_linked_file():
    chosen = asap7.liberty_path("R", "ff", "SIMPLE")
    print("liberty:", chosen)
    assert chosen.name == "asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz"


def test_missing_kit_liberty_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    print("liberty: FLOW_HOME", tmp_path)
    with pytest.raises(KitError, match=re.escape(str(tmp_path))):
        asap7.library_header("R", "tt")


@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_kit_headers_agree_with_the_corners(flavour):
    for corner in asap7.corners().values():
        header = asap7.library_header(flavour, corner.name)
        conditions = header.default_conditions()
        print(f"header: {flavour} {corner.name} from {header.source.name}: {conditions}")
        assert header.nom_voltage == corner.vdd and header.nom_temperature == corner.temp
        assert (conditions.voltage, conditions.temperature) == (corner.vdd, corner.temp)
        assert header.voltage_map["VDD"] == corner.vdd
        assert header.driver_waveform(None).values


def test_kit_header_of_a_cell_group():
    header = asap7.library_header("R", "tt", "NAND2xp33_ASAP7_75t_R")
    print("header:", header.source)
    assert "_SIMPLE_RVT_TT_" in header.source.name
    with pytest.raises(KitError, match="INVx8_ASAP7_75t_SL"):
        asap7.library_header("R", "tt", "INVx8_ASAP7_75t_SL")


def test_kit_cell_holds_indices_only():
    found = asap7.kit_cell(INVERTER, "tt")
    output = found.pin("Y")
    arc = output.timing[0]
    print("kit cell:", found.source.name, [(pin.name, pin.direction) for pin in found.pins])
    assert [(pin.name, pin.direction) for pin in found.pins] == [("Y", "output"), ("A", "input")]
    assert (arc.related_pin, arc.timing_sense) == ("A", "negative_unate")
    assert set(arc.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    table = arc.tables["cell_rise"]
    assert not hasattr(table, "values")
    assert output.max_capacitance == table.index_2[-1]
    assert found.pin("A").max_transition == table.index_1[-1]


def test_kit_cell_limits_take_the_largest_last_index(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(CASE_FLOW))
    first = asap7.kit_cell("TESTMAXx1_ASAP7_75t_R", "tt")
    second = asap7.kit_cell("TESTMAXx2_ASAP7_75t_R", "tt")
    for found in (first, second):
        print("kit cell:", found.name, [(pin.name, pin.max_capacitance, pin.max_transition) for pin in found.pins])
    assert first.pin("Y").max_capacitance == second.pin("Y").max_capacitance == 80
    assert (first.pin("A").max_transition, first.pin("B").max_transition) == (160, 320)
    assert (second.pin("A").max_transition, second.pin("B").max_transition) == (320, 160)
    swapped = second.pin("Y").timing[1].tables["cell_rise"]
    assert (swapped.index_1, swapped.index_2) == ([5, 20, 160], [1, 40])


def test_kit_cell_unknown_name_is_named():
    print("kit cell: NOCELLx1_ASAP7_75t_R")
    with pytest.raises(KitError, match="NOCELLx1_ASAP7_75t_R"):
        asap7.kit_cell("NOCELLx1_ASAP7_75t_R", "tt")


# Layout and Verilog

def test_cell_area_from_the_lef():
    area = asap7.cell_area(INVERTER)
    print("area:", area)
    # LEF SIZE 0.54 BY 0.27
    assert area == pytest.approx(0.54 * 0.27, rel=1e-12)


def test_cell_area_unknown_cell_names_cell_and_file():
    print("area: NOCELLx1_ASAP7_75t_SL")
    with pytest.raises(KitError, match=r"NOCELLx1_ASAP7_75t_SL.*asap7sc7p5t_28_SL_1x"):
        asap7.cell_area("NOCELLx1_ASAP7_75t_SL")


def test_verilog_model_of_each_flavour():
    for suffix in ("R", "SL"):
        path = asap7.verilog_model(f"INVx8_ASAP7_75t_{suffix}")
        print("verilog:", suffix, path)
        assert "module INVx8_ASAP7_75t_R " in path.read_text()
    with pytest.raises(KitError, match="NOCELLx1_ASAP7_75t_R"):
        asap7.verilog_model("NOCELLx1_ASAP7_75t_R")


def test_supply_of_each_process_and_of_one_that_no_corner_runs():
    print("kit: VDD of TT, FF and SS from the locked corners, then of nokit")
    assert [asap7.supply(process) for process in asap7.PROCESSES] == [0.7, 0.77, 0.63]
    with pytest.raises(KitError, match="no corner of asap7.limits.toml runs process nokit"):
        asap7.supply("nokit")
