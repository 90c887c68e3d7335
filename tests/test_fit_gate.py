"""Device gate, and the fit and report it holds"""

import json
import re
from concurrent.futures import Future
from pathlib import Path

import numpy as np
import pytest

from quvana.char import ring
from quvana.fit import __main__ as fit_command
from quvana.fit import benchmark, gate, identify, sensitivity, split, stages
from quvana.kit import asap7
from quvana.model import cards
from quvana.report import device_fit
from tests.model_sweep import model_sweep

# Just past and just under the 5% limit
PAST = 1.0505
UNDER = 1.0495


def scaled(factors: dict):
    """A model channel current that is the sweep's own times a factor for each set, 1 elsewhere."""
    def channel_current(values, sweep):
        masks = gate.set_masks(sweep, "scaled")
        result = np.array(sweep["ids"], dtype=float)
        for name, factor in factors.items():
            result[masks[name]] *= factor
        return result
    return channel_current


def everywhere(factor: float) -> dict:
    return {name: factor for name in ("between", "curves", "reversed", "temperature")}


def uniform(factor: float):
    """A model channel current that is the sweep's own times one factor at every point, so that its slopes keep their signs."""
    return lambda values, sweep: factor * np.asarray(sweep["ids"], dtype=float)


@pytest.fixture(scope="module")
def hot_sweep(truth):
    print("gate: sweeping the VS model over the bias table at 25 and 75 C")
    return model_sweep(truth, temperatures=(25.0, 75.0))


# Gate figures
def test_the_model_against_itself_passes_and_names_the_missing_75_C(truth, sweep):
    print("gate: exact card at 25 C")
    results = gate.evaluate(sweep, truth, "nmos_rvt")
    held = {result.name: result for result in results if result.held}
    assert set(held) == {"between", "curves", "reversed"}
    assert all(result.median == 0.0 and result.points > 0 for result in held.values())
    (absent,) = [result for result in results if not result.held]
    assert absent.name == "temperature"
    assert "swept at 25 C only, so there is no 75 C point" in absent.line("TT/nmos_rvt")
    assert gate.passes(results)


def test_a_card_just_past_the_limit_fails_and_one_just_under_passes(monkeypatch, truth, sweep):
    print("gate: channel current 5.05% and 4.95% high on every set")
    monkeypatch.setattr(gate, "channel_current", scaled(everywhere(PAST)))
    results = gate.evaluate(sweep, truth, "nmos_rvt")
    assert all(result.median == pytest.approx(0.0505, abs=1e-12) for result in results if result.held)
    assert not gate.passes(results)
    assert "MISS" in results[0].line("TT/nmos_rvt")

    print("gate: 4.95% high")
    monkeypatch.setattr(gate, "channel_current", scaled(everywhere(UNDER)))
    results = gate.evaluate(sweep, truth, "nmos_rvt")
    assert gate.passes(results)
    assert results[0].line("TT/nmos_rvt").endswith(": pass")


def test_the_worst_set_decides_in_either_order(monkeypatch, truth, sweep):
    print("gate: reversed past the limit, between within it, and the other way round")
    for missing, within in (("reversed", "between"), ("between", "reversed")):
        monkeypatch.setattr(gate, "channel_current", scaled({missing: PAST, within: 1.01}))
        results = gate.evaluate(sweep, truth, "nmos_rvt")
        assert not gate.passes(results)
        assert gate.worst(results).name == missing

    print("gate: the worst of listed sets, in both orders")
    low = gate.SetResult("between", 10, 0.03, 0.04)
    high = gate.SetResult("reversed", 10, 0.0501, 0.06)
    absent = gate.SetResult("temperature", reason="no 75 C point")
    for results in ([low, high, absent], [absent, high, low]):
        assert gate.worst(results) is high
        assert not gate.passes(results)
    assert gate.passes([low, gate.SetResult("reversed", 10, 0.049, 0.06)])
    assert gate.passes([gate.SetResult("reversed", 10, 0.049, 0.06), low])


def test_the_half_supply_curves_count_on_their_own(monkeypatch, truth, sweep):
    print("gate: the half-supply curves alone past the limit")
    monkeypatch.setattr(gate, "channel_current", scaled({"curves": PAST}))
    results = gate.evaluate(sweep, truth, "nmos_rvt")
    assert gate.worst(results).name == "curves"
    assert not gate.passes(results)
    masks = gate.set_masks(sweep, "nmos_rvt")
    assert set(np.unique(sweep["sweep"][masks["curves"]])) == {"idvg_half", "idvd_half"}


def test_the_sets_hold_points_inside_the_full_weight_reach_only(monkeypatch, truth, sweep):
    print("gate: points past 0.8 V on either bias 20% high, the rest exact")
    inside = split.within_full_weight(sweep["vgs"], sweep["vds"])
    monkeypatch.setattr(gate, "channel_current", lambda values, data: np.where(inside, 1.0, 1.2) * data["ids"])
    results = gate.evaluate(sweep, truth, "nmos_rvt")
    assert all(result.median == 0.0 for result in results if result.held)
    masks = gate.set_masks(sweep, "nmos_rvt")
    for name, mask in masks.items():
        assert np.all(sweep["vgs"][mask] - np.minimum(sweep["vds"][mask], 0.0) <= 0.8 + 1e-6), name

    print("gate: the reach's edge, 0.8 V on the gate kept and 0.81 V left out")
    assert split.within_full_weight([0.8, 0.81, 0.7, 0.5], [0.7, 0.7, 0.81, -0.31]).tolist() == [True, False, False, False]
    assert split.within_full_weight([0.45], [-0.35]).tolist() == [True]


def test_the_75_C_set_counts_when_it_is_swept(monkeypatch, truth, hot_sweep):
    print("gate: 75 C points alone past the limit")
    monkeypatch.setattr(gate, "channel_current", scaled({"temperature": PAST}))
    results = gate.evaluate(hot_sweep, truth, "nmos_rvt")
    assert all(result.held for result in results)
    assert gate.worst(results).name == "temperature"
    assert not gate.passes(results)


def test_a_set_without_strong_inversion_points_fails(truth, sweep):
    print("gate: reversed currents all below the floor")
    faint = dict(sweep)
    faint["ids"] = np.where(sweep["sweep"] == split.REVERSED_SWEEP, 0.1 * split.CHANNEL_FLOOR, sweep["ids"])
    with pytest.raises(gate.GateError, match="nmos_rvt: reversed set: strong inversion"):
        gate.evaluate(faint, truth, "nmos_rvt")


def test_a_sweep_without_reversed_points_fails(truth, sweep):
    print("gate: sweep without the reversed rows")
    kept = sweep["sweep"] != split.REVERSED_SWEEP
    forward = {key: (value[kept] if value.shape == kept.shape else value) for key, value in sweep.items()}
    with pytest.raises(gate.GateError, match="no reversed points"):
        gate.evaluate(forward, truth, "nmos_rvt")


def test_a_non_finite_model_value_fails(monkeypatch, truth, sweep):
    print("gate: one NaN among the between points")
    def channel_current(values, data):
        result = np.array(data["ids"], dtype=float)
        result[np.nonzero(gate.set_masks(data, "nan")["between"])[0][-1]] = np.nan
        return result
    monkeypatch.setattr(gate, "channel_current", channel_current)
    with pytest.raises(gate.GateError, match="non-finite"):
        gate.evaluate(sweep, truth, "nmos_rvt")


# Gate command
CASES = Path(__file__).parent / "cases" / "gate"
PENDING = CASES / "pending"
RVT_TT = CASES / "rvt_tt.toml"
RVT_TT_FF = CASES / "rvt_tt_ff.toml"
RVT_CARDS = ("nmos_rvt", "pmos_rvt")


def write_card(models, values: dict, temperatures=(25.0,), card: str = "nmos_rvt"):
    meta = {"generator": fit_command.GENERATOR, "process": "TT", "card": card, "polarity": cards.polarity(card),
            "temperatures": list(temperatures), "vdd": 0.7}
    return cards.write_fitted(models / "TT" / f"{card}.json", values, meta)


def write_cards(models, values: dict):
    """Both TT rvt cards, the two that the pending case leaves out."""
    for card in RVT_CARDS:
        write_card(models, values, card=card)


@pytest.fixture
def sweep_folder(monkeypatch, tmp_path):
    folder = tmp_path / "sweeps"
    monkeypatch.setattr(gate, "sweep_path", lambda process, card, variant="kit": folder / process / f"{card}.{variant}.npz")
    return folder


def save_sweep(monkeypatch, folder, truth: dict, data: dict, names=("nmos_rvt",)):
    """Stand the model's own sweeps in for the BSIM-CMG sweeps of each card and its intrinsic copy.

    A pmos card takes the nmos values, since a sweep holds them in the device's own terms.
    """
    paths = {}
    for card in names:
        for variant in ("kit", "intrinsic"):
            values = dict(data if variant == "kit" else model_sweep(truth, variant="intrinsic"))
            values.update(model_name=np.array(card), polarity=np.array(cards.polarity(card)))
            paths[card, variant] = folder / "TT" / f"{card}.{variant}.npz"
            paths[card, variant].parent.mkdir(parents=True, exist_ok=True)
            np.savez(paths[card, variant], **values)
    monkeypatch.setattr(gate, "sweep_card",
                        lambda process, card, temperatures, vdd, jobs, variant="kit": paths[card, variant])
    return {variant: paths[names[0], variant] for variant in ("kit", "intrinsic")}


@pytest.fixture(autouse=True)
def kit_sweeps(monkeypatch):
    """Stand a count in for the BSIM-CMG sweeps of the kit cards that have no fitted file."""
    swept = []
    monkeypatch.setattr(gate, "sweep_kit_card", lambda card, jobs: swept.append(card) or 11658)
    return swept


def run_gate(models, pending=PENDING, configuration=RVT_TT) -> int:
    return gate.main(["--models", str(models), "--pending", str(pending), "--config", str(configuration), "-j", "1"])


def card_lines(shown: str) -> dict[str, str]:
    """The verdict line of each card, by card."""
    lines = [line for line in shown.splitlines() if line.endswith((": pass", ": FAIL")) and " " not in line.split(":")[0]]
    return {line.split(":")[0]: line for line in lines}


def pending_copy(tmp_path, dropped=(), added=()) -> Path:
    """The pending case with some rows left out and others added."""
    lines = [line for line in PENDING.read_text().splitlines() if line.split(None, 1)[0] not in dropped]
    path = tmp_path / "pending"
    path.write_text("\n".join(lines + list(added)) + "\n")
    return path


def test_the_gate_command_passes_under_and_fails_past_the_limit(monkeypatch, tmp_path, capsys, truth, sweep, sweep_folder):
    print("gate command: both TT rvt cards 4.95% and 5.05% high, the other 16 pending")
    write_cards(tmp_path / "models", truth)
    save_sweep(monkeypatch, sweep_folder, truth, sweep, RVT_CARDS)
    monkeypatch.setattr(gate, "channel_current", uniform(UNDER))
    assert run_gate(tmp_path / "models") == 0
    shown = capsys.readouterr().out
    assert "TT/nmos_rvt between:" in shown and "median 4.95%" in shown and ": pass" in shown
    assert "TT/nmos_rvt temperature: no points: the card was swept at 25 C only" in shown
    lines = card_lines(shown)
    assert list(lines) == asap7.kit_cards()
    assert re.fullmatch(r"TT/pmos_rvt: committed and within the gate, worst median 4\.95% on the \w+ set: pass",
                        lines["TT/pmos_rvt"])
    assert "gate: 18 of 18 cards pass: 2 committed" in shown and "16 pending with no cell" in shown

    monkeypatch.setattr(gate, "channel_current", uniform(PAST))
    assert run_gate(tmp_path / "models") == 1
    shown = capsys.readouterr().out
    assert "median 5.05%" in shown and "MISS" in shown and "failed: TT/nmos_rvt, TT/pmos_rvt" in shown
    assert card_lines(shown)["TT/nmos_rvt"].startswith("TT/nmos_rvt: committed, misses the gate with medians between 5.05%")


def test_a_card_neither_committed_nor_pending_fails(monkeypatch, tmp_path, capsys, truth, sweep, sweep_folder):
    print("gate command: FF/nmos_lvt left out of the pending list")
    write_cards(tmp_path / "models", truth)
    save_sweep(monkeypatch, sweep_folder, truth, sweep, RVT_CARDS)
    monkeypatch.setattr(gate, "channel_current", uniform(UNDER))
    pending = pending_copy(tmp_path, dropped=("quvana:card:FF/nmos_lvt",))
    assert run_gate(tmp_path / "models", pending) == 1
    shown = capsys.readouterr().out
    lines = card_lines(shown)
    assert lines["FF/nmos_lvt"] == (f"FF/nmos_lvt: neither committed under {tmp_path / 'models'} nor listed in {pending}"
                                    " as quvana:card:FF/nmos_lvt: FAIL")
    assert sum(line.endswith(": pass") for line in lines.values()) == 17
    assert "gate: 17 of 18 cards pass" in shown and shown.rstrip().endswith("failed: FF/nmos_lvt")

    print("gate command: TT/pmos_rvt neither committed nor listed")
    (tmp_path / "models" / "TT" / "pmos_rvt.json").unlink()
    assert run_gate(tmp_path / "models") == 1
    assert "TT/pmos_rvt: neither committed" in card_lines(capsys.readouterr().out)["TT/pmos_rvt"]


def test_every_card_without_a_fitted_file_is_swept(monkeypatch, tmp_path, capsys, truth, sweep, sweep_folder, kit_sweeps):
    print("gate command: the TT rvt cards committed, the other 16 swept")
    write_cards(tmp_path / "models", truth)
    save_sweep(monkeypatch, sweep_folder, truth, sweep, RVT_CARDS)
    monkeypatch.setattr(gate, "channel_current", uniform(UNDER))
    assert run_gate(tmp_path / "models") == 0
    assert kit_sweeps == [card for card in asap7.kit_cards() if card not in ("TT/nmos_rvt", "TT/pmos_rvt")]
    assert "FF/nmos_rvt: swept 11658 current points of the kit card" in capsys.readouterr().out

    print("gate command: the kit card FF/nmos_rvt cannot be swept")
    def refuse(card, jobs):
        if card == "FF/nmos_rvt":
            raise gate.GateError("FF/nmos_rvt: no sweep of the kit card at -40, 0, 25, 75, 100, 125 C can be made")
        return 11658
    monkeypatch.setattr(gate, "sweep_kit_card", refuse)
    assert run_gate(tmp_path / "models") == 1
    line = card_lines(capsys.readouterr().out)["FF/nmos_rvt"]
    assert line.startswith("FF/nmos_rvt: not committed, and the kit card cannot be swept: ") and line.endswith(": FAIL")


def test_a_pending_card_passes_only_without_a_configured_cell(monkeypatch, tmp_path, capsys, truth, sweep, sweep_folder):
    print("gate command: the pending FF rvt cards with INVx8_ASAP7_75t_R built at tt only")
    write_cards(tmp_path / "models", truth)
    save_sweep(monkeypatch, sweep_folder, truth, sweep, RVT_CARDS)
    monkeypatch.setattr(gate, "channel_current", uniform(UNDER))
    assert run_gate(tmp_path / "models", configuration=RVT_TT) == 0
    assert card_lines(capsys.readouterr().out)["FF/nmos_rvt"] == (
        f"FF/nmos_rvt: not committed, pending, and no cell of {RVT_TT} uses it: pass")

    print("gate command: the same cards with INVx8_ASAP7_75t_R built at tt and ff, ss without a lib")
    assert run_gate(tmp_path / "models", configuration=RVT_TT_FF) == 1
    shown = capsys.readouterr().out
    lines = card_lines(shown)
    for card in ("FF/nmos_rvt", "FF/pmos_rvt"):
        assert lines[card] == (f"{card}: not committed and pending, but {RVT_TT_FF} configures"
                               " INVx8_ASAP7_75t_R at ff on it: FAIL")
    for card in ("SS/nmos_rvt", "FF/nmos_lvt", "FF/pmos_slvt"):
        assert lines[card].endswith(": pass")
    assert shown.rstrip().endswith("failed: FF/nmos_rvt, FF/pmos_rvt")

    print("gate command: INVx8_ASAP7_75t_SL configured, but no lib of tt holds the SL library")
    assert run_gate(tmp_path / "models", configuration=CASES / "rvt_tt_sl_tt_unbuilt.toml") == 0
    lines = card_lines(capsys.readouterr().out)
    for card in ("TT/nmos_slvt", "TT/pmos_slvt"):
        assert lines[card].endswith(": pass")


def test_a_committed_card_that_misses_fails_even_when_listed(monkeypatch, tmp_path, capsys, truth, sweep, sweep_folder):
    print("gate command: TT/nmos_rvt 5.05% high and listed by name")
    write_cards(tmp_path / "models", truth)
    save_sweep(monkeypatch, sweep_folder, truth, sweep, RVT_CARDS)
    monkeypatch.setattr(gate, "channel_current", uniform(PAST))
    pending = pending_copy(tmp_path, added=["quvana:card:TT/nmos_rvt  not met: median 5.05% on the between set"])
    assert run_gate(tmp_path / "models", pending) == 1
    line = card_lines(capsys.readouterr().out)["TT/nmos_rvt"]
    assert "misses the gate with medians between 5.05%" in line
    assert line.endswith("the pending row quvana:card:TT/nmos_rvt cannot excuse it: FAIL")

    print("gate command: TT/nmos_rvt 4.95% high and still listed by name")
    monkeypatch.setattr(gate, "channel_current", uniform(UNDER))
    assert run_gate(tmp_path / "models", pending) == 1
    line = card_lines(capsys.readouterr().out)["TT/nmos_rvt"]
    assert line.endswith(f"but {pending} still lists quvana:card:TT/nmos_rvt; remove the row: FAIL")


def test_a_committed_file_of_no_kit_card_fails(monkeypatch, tmp_path, capsys, truth, sweep, sweep_folder):
    print("gate command: TT/nmos_nokit.json beside the two rvt cards")
    write_cards(tmp_path / "models", truth)
    save_sweep(monkeypatch, sweep_folder, truth, sweep, RVT_CARDS)
    monkeypatch.setattr(gate, "channel_current", uniform(UNDER))
    write_card(tmp_path / "models", truth, card="nmos_nokit")
    assert run_gate(tmp_path / "models") == 1
    shown = capsys.readouterr().out
    assert card_lines(shown)["TT/nmos_nokit"].endswith("nmos_nokit.json is not a card of the kit: FAIL")
    assert "gate: 18 of 19 cards pass" in shown


@pytest.mark.parametrize("row, fault", [
    ("quvana:card:TT/nmos_nokit  not built yet: not fitted", "names no kit card"),
    ("quvana:card:nokit/nmos_lvt  not built yet: not fitted", "names no kit card"),
    ("quvana:card:TT  not built yet: not fitted", "names no kit card"),
    ("quvana:card:TT/nmos_lvt/  not built yet: not fitted", "names no kit card"),
    ("quvana:card:TT/nmos_lvt/temperature/low  not built yet: not fitted", "names no kit card"),
    ("quvana:card:TT/nmos_lvt:temperature  not built yet: not fitted", "names no kit card"),
    ("quvana:card:SS/pmos_slvt  not fitted", "needs its reason, in 3 words or more"),
    ("quvana:card:SS/pmos_slvt", "needs its reason, in 3 words or more"),
    ("quvana:card:TT/nmos_rvt/temperature  fitted once", "needs its reason, in 3 words or more"),
    ("quvana:card:SS/pmos_slvt  not built yet: listed again", "is listed twice"),
])
def test_a_garbled_pending_row_fails(tmp_path, capsys, row, fault):
    print(f"gate command: pending row {row!r}")
    pending = pending_copy(tmp_path, added=[row])
    models = tmp_path / "models"
    write_card(models, {})
    assert run_gate(models, pending) == 1
    message = capsys.readouterr().err.strip()
    assert message.startswith(f"gate: failed: {pending} line 20: {row.split()[0]} ") and fault in message
    assert "\n" not in message


def test_a_reason_of_three_words_passes(tmp_path):
    print("pending: a reason of three words and one of two")
    assert gate.read_pending(pending_copy(tmp_path, dropped=("quvana:card:SS/pmos_slvt",),
                                          added=["quvana:card:SS/pmos_slvt  not fitted yet"]))["SS/pmos_slvt"] == "not fitted yet"
    with pytest.raises(gate.GateError, match="line 19: quvana:card:SS/pmos_slvt needs its reason"):
        gate.read_pending(pending_copy(tmp_path, dropped=("quvana:card:SS/pmos_slvt",),
                                       added=["quvana:card:SS/pmos_slvt  not fitted"]))


def test_the_pending_case_lists_the_sixteen_cards_and_no_figure_row():
    print("pending: the case's card rows")
    listed = gate.read_pending(PENDING)
    assert sorted(listed) == sorted(card for card in asap7.kit_cards() if card not in ("TT/nmos_rvt", "TT/pmos_rvt"))


def test_a_missing_or_garbled_pending_list_or_configuration_fails(tmp_path, capsys):
    models = tmp_path / "models"
    write_card(models, {})
    print("gate command: missing pending list")
    assert run_gate(models, tmp_path / "nokit") == 1
    assert capsys.readouterr().err.strip() == f"gate: failed: pending list {tmp_path / 'nokit'}: No such file or directory"

    print("gate command: pending list that is not UTF-8")
    garbled = tmp_path / "garbled"
    garbled.write_bytes(b"quvana:card:TT/nmos_lvt  not fitted \xff\xfe yet\n")
    assert run_gate(models, garbled) == 1
    assert f"gate: failed: pending list {garbled}: not UTF-8 text" in capsys.readouterr().err

    print("gate command: garbled configuration")
    configuration = Path(__file__).parent / "cases" / "config" / "garbled.toml"
    assert run_gate(models, configuration=configuration) == 1
    assert f"gate: failed: {configuration}:" in capsys.readouterr().err

    print("gate command: configuration with a corner that the kit lacks")
    unknown = tmp_path / "nokit.toml"
    unknown.write_text(RVT_TT.read_text().replace('name = "tt"', 'name = "nokit"\nprocess = "tt"\nvdd = 0.7\ntemp = 25')
                       .replace("quvana_asap7_R_tt.lib", "quvana_asap7_R_nokit.lib"))
    assert run_gate(models, configuration=unknown) == 1
    assert f"gate: failed: {unknown}: unknown corner 'nokit'" in capsys.readouterr().err


def test_a_missing_sweep_fails(monkeypatch, tmp_path, capsys, truth, sweep_folder):
    print("gate command: no sweep file and no kit to make one")
    write_card(tmp_path / "models", truth)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert run_gate(tmp_path / "models") == 1
    captured = capsys.readouterr()
    assert "TT/nmos_rvt: FAIL" in captured.err and "no sweep of the kit card at 25 C can be made" in captured.err
    assert "nokit" in captured.err
    assert card_lines(captured.out)["TT/nmos_rvt"].startswith("TT/nmos_rvt: committed, cannot be judged:")


def test_a_sweep_of_other_temperatures_fails(monkeypatch, tmp_path, capsys, truth, sweep, sweep_folder):
    print("gate command: card fitted at 25 and 75 C, sweep at 25 C only")
    write_card(tmp_path / "models", truth, temperatures=(25.0, 75.0))
    save_sweep(monkeypatch, sweep_folder, truth, sweep)
    assert run_gate(tmp_path / "models") == 1
    assert "is not of the kit card at 25, 75 C" in capsys.readouterr().err


def test_a_missing_or_empty_models_folder_fails(tmp_path, capsys):
    print("gate command: missing models folder")
    assert run_gate(tmp_path / "missing") == 1
    assert "missing not found" in capsys.readouterr().err

    print("gate command: empty models folder")
    (tmp_path / "empty" / "TT").mkdir(parents=True)
    assert run_gate(tmp_path / "empty") == 1
    assert "no PROCESS/CARD.json" in capsys.readouterr().err


def test_a_garbled_card_file_fails(monkeypatch, tmp_path, capsys, truth, sweep, sweep_folder):
    print("gate command: garbled card beside a good one")
    models = tmp_path / "models"
    write_card(models, truth)
    save_sweep(monkeypatch, sweep_folder, truth, sweep)
    garbled = models / "TT" / "pmos_rvt.json"
    garbled.write_text('{"generator": "make fit / quvana.fit", "parameters": {')
    assert run_gate(models) == 1
    captured = capsys.readouterr()
    assert f"{garbled}: not readable as JSON" in captured.err
    assert "TT/nmos_rvt between:" in captured.out and "failed: TT/pmos_rvt" in captured.out

    print("gate command: card without its temperatures")
    path = write_card(models, truth)
    garbled.unlink()
    path.write_text(path.read_text().replace('"temperatures"', '"temperature_list"'))
    assert run_gate(models) == 1
    assert "meta records no temperatures" in capsys.readouterr().err


# Fit and report
class InlineExecutor:
    """Runs each submitted job at once in this process, so that the test's fakes apply."""

    def __init__(self, max_workers):
        self.max_workers = max_workers

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def submit(self, function, *arguments):
        future = Future()
        try:
            future.set_result(function(*arguments))
        except Exception as error:
            future.set_exception(error)
        return future


def fake_fit(monkeypatch, tmp_path, truth, sweep_files, factor: float, seconds: float, date: str):
    """Fakes for one fit of nmos_rvt: sweeps, series resistance, timings, date, stages, what-if runs and the gate's model current."""
    def fit_card(sweeps, card, resistance, geometry, log=print):
        record = stages.StageRecord("joint", ["vt0"], 589, 3200, 40, 1.0, 0.01, "converged")
        skipped = stages.StageRecord("temperature", ["dvtt"], 0, 1200, message="skipped", skipped=True)
        identified = identify.Identified(("vt0",), {"vt0": 1e-4}, {"vt0": ("", 0.0)}, ())
        return stages.FitResult(dict(truth), [skipped, record], (), identified)

    figures = {"fit_set": {"points": 569, "seconds": seconds}, "joint": {"points": 589, "seconds": seconds}}
    monkeypatch.setattr(fit_command, "ProcessPoolExecutor", InlineExecutor)
    monkeypatch.setattr(fit_command, "sweep_card", lambda *arguments: sweep_files[arguments[-1]])
    monkeypatch.setattr(fit_command.variants, "intrinsic_model", lambda process, card: None)
    monkeypatch.setattr(fit_command, "utc_date", lambda: date)
    monkeypatch.setattr(fit_command, "RUN_LOGS", tmp_path / "logs")
    monkeypatch.setattr(benchmark, "measure", lambda sweeps, card: figures)
    monkeypatch.setattr(stages, "fit_card", fit_card)
    monkeypatch.setattr(gate, "channel_current", uniform(factor))
    monkeypatch.setattr(sensitivity, "on_current_changes", lambda *arguments: [
        {"title": "series resistance removed", "model_terms": "rs = rd = 0", "kit_terms": "rdsw = 0",
         "model": 0.4, "kit": 0.5}])
    monkeypatch.setattr(sensitivity, "mobility", lambda *arguments: {"model": 0.025, "kit": 0.0252})
    monkeypatch.setattr(sensitivity, "kit_gate_current", lambda *arguments, **options: -2e-5)


def fit(out) -> int:
    return fit_command.main(["--process", "TT", "--card", "nmos_rvt", "--out", str(out), "-j", "1"])


def test_the_fit_writes_no_card_that_misses_the_gate(monkeypatch, tmp_path, capsys, truth, sweep):
    print("fit: card 5.05% high")
    sweep_files = save_sweep(monkeypatch, tmp_path / "sweeps", truth, sweep)
    fake_fit(monkeypatch, tmp_path, truth, sweep_files, PAST, 0.05, "Mon Jan  5 10:00:00 UTC 2026")
    assert fit(tmp_path / "out") == 1
    assert not (tmp_path / "out").exists() and not (tmp_path / "logs").exists()
    shown = capsys.readouterr().err
    assert "nmos_rvt: not written" in shown and "between 5.05%" in shown and "reversed 5.05%" in shown

    print("fit: card 4.95% high")
    fake_fit(monkeypatch, tmp_path, truth, sweep_files, UNDER, 0.05, "Mon Jan  5 10:00:00 UTC 2026")
    assert fit(tmp_path / "out") == 0
    assert sorted(path.name for path in (tmp_path / "out").rglob("*")) == ["TT", "nmos_rvt.json"]
    assert cards.read_fitted(tmp_path / "out" / "TT" / "nmos_rvt.json") == pytest.approx(truth)


def test_a_card_that_fails_leaves_the_others_written(monkeypatch, tmp_path, capsys, truth, sweep):
    print("fit: nmos_rvt within the gate, nmos_lvt handed a sweep of nmos_rvt")
    sweep_files = save_sweep(monkeypatch, tmp_path / "sweeps", truth, sweep)
    fake_fit(monkeypatch, tmp_path, truth, sweep_files, UNDER, 0.05, "Mon Jan  5 10:00:00 UTC 2026")
    out = tmp_path / "out"
    assert fit_command.main(["--process", "TT", "--card", "nmos_rvt", "--card", "nmos_lvt", "--out", str(out),
                             "-j", "1"]) == 1
    assert sorted(path.name for path in out.rglob("*")) == ["TT", "nmos_rvt.json"]
    shown = capsys.readouterr().err
    assert "fit failed: nmos_lvt:" in shown and "holds nmos_rvt, not nmos_lvt" in shown
    assert "1 of 2 cards not written" in shown


def test_the_fit_writes_no_card_whose_conductance_signs_differ(monkeypatch, tmp_path, capsys, truth, sweep):
    print("fit: exact inside the full-weight reach, falling with V_gs past 1 V where BSIM-CMG rises")
    sweep_files = save_sweep(monkeypatch, tmp_path / "sweeps", truth, sweep)
    fake_fit(monkeypatch, tmp_path, truth, sweep_files, 1.0, 0.05, "Mon Jan  5 10:00:00 UTC 2026")
    monkeypatch.setattr(gate, "channel_current", lambda values, data: data["ids"] * np.where(
        data["vgs"] > 1.0, 1.0 - 2.0 * (data["vgs"] - 1.0), 1.0))
    assert fit(tmp_path / "out") == 1
    assert not (tmp_path / "out").exists()
    shown = capsys.readouterr()
    assert "nmos_rvt between: " in shown.out and ": pass" in shown.out
    assert "nmos_rvt: not written" in shown.err and "differ in sign from BSIM-CMG" in shown.err and "g_m from V_gs = 1" in shown.err


def test_a_rewritten_card_holds_no_date_or_timing_and_the_report_names_its_run_log(monkeypatch, tmp_path, truth, sweep,
                                                                                   build_folder):
    print("fit and report: two runs at other dates, speeds and core counts")
    sweep_files = save_sweep(monkeypatch, tmp_path / "sweeps", truth, sweep)
    monkeypatch.setattr(gate, "sweep_path", lambda process, card, variant="kit": sweep_files[variant])
    models = tmp_path / "models"
    runs = []
    monkeypatch.setenv("QUVANA_JOBS", "2")

    # List the other cards and give the page a ring result at each corner
    pending = tmp_path / "pending"
    pending.write_text("".join(f"quvana:card:{card}  not fitted in this test\n"
                               for card in asap7.kit_cards() if card != "TT/nmos_rvt"))
    monkeypatch.setattr(device_fit, "PENDING", pending)
    ring_case = json.loads((Path(__file__).parent / "cases" / "report" / "ring_tt.json").read_text())
    for corner in device_fit.RING_CORNERS:
        (tmp_path / f"ring_{corner}.json").write_text(json.dumps(dict(ring_case, corner=corner)))
    monkeypatch.setattr(ring, "result_path", lambda corner: tmp_path / f"ring_{corner}.json")
    settings = ((0.05, "Mon Jan  5 10:00:00 UTC 2026", []), (0.09, "Tue Jan  6 11:30:00 UTC 2026", ["-j", "3"]))
    for seconds, date, options in settings:
        fake_fit(monkeypatch, tmp_path, truth, sweep_files, 1.0, seconds, date)
        assert fit_command.main(["--process", "TT", "--card", "nmos_rvt", "--temperature", "25", "--out", str(models),
                                 *options]) == 0
        card = (models / "TT" / "nmos_rvt.json").read_text()
        log = (tmp_path / "logs" / "TT" / "nmos_rvt.run.json").read_text()
        report = tmp_path / "device_fit.rst"
        assert device_fit.main(["--card", "TT/nmos_rvt", "--models", str(models), "--out", str(report), "-j", "1"]) == 0
        details = device_fit.tables_folder(report.stem) / device_fit.DETAILS
        runs.append((card, log, report.read_text(), details.read_text()))

    print("fit and report: compare the two runs")
    (card, log, text, details), (card_again, log_again, text_again, details_again) = runs
    assert text == text_again
    assert card == card_again
    assert '"cores": 2' in log and '"date": "Tue Jan  6 11:30:00 UTC 2026"' in log_again and '"cores": 3' in log_again
    assert f'"command": "python -m quvana.fit --process TT --card nmos_rvt --out {models} --temperature 25"' in card
    for shown in (card, text, text_again):
        assert "UTC" not in shown and "Jan" not in shown
    for key in ('"date"', '"cores"', '"fit_seconds"', '"seconds"', '"worst_case_seconds"'):
        assert key not in card

    print("fit and report: the details page takes each run's timing from its run log")
    assert "50.0" in details and "90.0" in details_again
    assert str(tmp_path / "logs" / "TT" / "nmos_rvt.run.json") in details