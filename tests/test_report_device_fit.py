"""Device fit report"""

import json
import re
from pathlib import Path

import numpy as np
import pytest

from quvana import paths
from quvana.fit import errors, gate, sensitivity, stages, threshold_voltage
from quvana.fit.sweeps import INTRINSIC, KIT
from quvana.model import cards
from quvana.report import device_fit, plots
from tests.model_sweep import model_sweep

CASES = Path(__file__).parent / "cases" / "report"

FIT_COMMAND = "python -m quvana.fit --process TT --card nmos_rvt --out nokit-models"


@pytest.fixture(scope="module")
def sweeps(truth, sweep):
    print("report: intrinsic copy of the VS model sweep")
    return {KIT: sweep, INTRINSIC: model_sweep(truth, variant=INTRINSIC)}


def identified(name: str, share: float, partner: str, correlation: float) -> dict:
    """An identified record as the fit writes it, its standard error on a range of 1."""
    return {"variable": name, "standard_error": share, "share_of_range": share, "partner": partner,
            "correlation": correlation}


def fitted_card(models: Path, truth: dict, points: int = 569, **changes) -> Path:
    """A fitted file of TT/nmos_rvt with the fit record that the page reads; a change to None drops its key."""
    record = stages.StageRecord("joint", ["vt0"], 589, 3200, 40, 1.0, 0.01, "converged")
    meta = {
        "generator": "tests", "process": "TT", "card": "nmos_rvt", "polarity": 1, "temperatures": [25.0], "vdd": 0.7,
        "stages": [record.as_dict()], "near_bounds": [],
        "resistance": {"card": 1200.0, "fitted": 1000.0},
        "benchmark": {"figures": {"fit_set": {"points": points}}, "allotment_seconds": 360.0},
        "run": {"command": FIT_COMMAND},
        "fixed": {"multipliers": [], "silenced": []},
        "identified": {"vt0": identified("vt0", 4e-4, "n0", 0.42), "n0": identified("n0", 2e-3, "vt0", 0.42)},
    }
    meta.update(changes)
    meta = {key: value for key, value in meta.items() if value is not None}
    return cards.write_fitted(models / "TT" / "nmos_rvt.json", truth, meta)


def run_log(path: Path, points: int = 569, seconds: float = 0.0421, worst: float = 123.4) -> Path:
    figures = {"fit_set": {"points": points, "seconds": seconds}}
    log = {"command": f"{FIT_COMMAND} -j 1", "benchmark": {"figures": figures, "worst_case_seconds": worst}}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(log))
    return path


def fake_runs(monkeypatch, tmp_path, sweeps, factor: float = 1.0):
    """Fakes for the sweeps, the ngspice what-if runs and the run logs; the model's channel current is the sweep's times factor."""
    monkeypatch.setattr(gate, "sweep_of", lambda process, card, temperatures, vdd, jobs, variant=KIT: sweeps[variant])
    monkeypatch.setattr(gate, "channel_current", lambda values, sweep: factor * np.asarray(sweep["ids"], dtype=float))
    monkeypatch.setattr(sensitivity, "on_current_changes", lambda *arguments: [
        {"title": "series resistance removed", "model_terms": "rs = rd = 0", "kit_terms": "rdsw = 0",
         "model": 0.4, "kit": 0.5}])
    monkeypatch.setattr(sensitivity, "mobility", lambda *arguments: {"model": 0.025, "kit": 0.0252})
    monkeypatch.setattr(sensitivity, "kit_gate_current", lambda *arguments, **options: -2e-5)
    monkeypatch.setattr(device_fit, "run_log_path", lambda process, card: tmp_path / "logs" / f"{card}.run.json")


# Histograms and percentiles
def test_histogram_counts_match_a_hand_count():
    print("report: seven errors in four bins from -10% to +10%")
    # Bins [-10, -5) [-5, 0) [0, 5) [5, 10]; -30% and +20% count in the end bins
    values = [-0.30, -0.07, -0.02, 0.0, 0.049, 0.051, 0.20]
    for ordered in (values, values[::-1]):
        assert plots.counts(ordered, 0.1, bins=4).tolist() == [2, 1, 2, 2]
    assert plots.beyond(values, 0.1) == 2

    print("report: a non-finite error fails")
    with pytest.raises(plots.PlotError, match="non-finite"):
        plots.counts([0.01, float("nan")], 0.1)


def test_regions_split_at_threshold_and_at_strong_inversion():
    print("report: V_gs - V_T at and just past 0 and 0.1 V")
    found = device_fit.regions([-0.01, 0.0, 0.0001, 0.1, 0.1001])
    assert found["below threshold"].tolist() == [True, True, False, False, False]
    assert found["moderate inversion"].tolist() == [False, False, True, True, False]
    assert found["strong inversion"].tolist() == [False, False, False, False, True]


def test_region_percentiles_match_a_hand_calculation_in_both_orders():
    print("report: median and 95th percentile of five strong-inversion errors")
    # |e| sorted is 1, 2, 3, 5, 10%; the 95th percentile sits at rank 3.8, 5 + 0.8 * 5 = 9%
    values = np.array([0.01, -0.03, 0.02, 0.05, -0.10])
    for ordered in (values, values[::-1]):
        entry = {"name": "TT/nmos_rvt", "regions": {
            "below threshold": np.zeros(0), "moderate inversion": np.array([0.2]), "strong inversion": ordered}}
        rows = device_fit.region_rows(entry)
        assert rows[0] == ["TT/nmos_rvt", "below threshold", "0", "-", "-"]
        assert rows[1] == ["TT/nmos_rvt", "moderate inversion", "1", "20.00%", "20.00%"]
        assert rows[2] == ["TT/nmos_rvt", "strong inversion", "5", "3.00%", "9.00%"]


def test_the_region_table_counts_a_point_of_two_sets_once(monkeypatch, truth):
    print("report: sweep at 25 and 75 C, card 2% high, strong inversion by set and together")
    hot = model_sweep(truth, temperatures=(25.0, 75.0))
    monkeypatch.setattr(gate, "channel_current", lambda values, sweep: 1.02 * np.asarray(sweep["ids"], dtype=float))
    sets, together = device_fit.channel_errors(hot, truth, "nokit")
    strong = [found["strong inversion"].size for found in sets.values()]
    assert strong == [result.points for result in gate.evaluate(hot, truth, "nokit")]

    # The curves and temperature sets share the half-supply curves at 75 C
    overall = errors.unseen_errors(hot, truth, "nokit")["strong_inversion"][0]["points"]
    assert together["strong inversion"].size == overall < sum(strong)
    assert np.allclose(np.abs(together["strong inversion"]), 0.02, rtol=0, atol=1e-12)


def test_a_png_written_twice_is_byte_identical(tmp_path):
    print("report: the same histograms written twice, then with one error moved")
    panels = [{"title": "strong inversion", "span": 0.1,
               "sets": {"between": np.linspace(-0.05, 0.05, 101), "curves": np.array([0.2]),
                        "temperature": np.zeros(0)}}]
    notes = [f"fit: {FIT_COMMAND}", "page: python -m quvana.report.device_fit --models nokit-models"]
    first = plots.error_histograms(tmp_path / "first.png", "TT/nmos_rvt at 25 C", panels, notes).read_bytes()
    second = plots.error_histograms(tmp_path / "second.png", "TT/nmos_rvt at 25 C", panels, notes).read_bytes()
    assert first == second
    assert first.startswith(b"\x89PNG") and b"Matplotlib" not in first
    assert 10_000 < len(first) < 100_000
    panels[0]["sets"]["between"] = np.linspace(-0.05, 0.06, 101)
    moved = plots.error_histograms(tmp_path / "moved.png", "TT/nmos_rvt at 25 C", panels, notes).read_bytes()
    assert moved != first


# Ring oscillators
def test_ring_periods_match_the_result_file():
    print("report: ring result at tt, 101.23 ps against 100.00 ps")
    text = "\n".join(device_fit.section_ring({"tt": CASES / "ring_tt.json"}))
    assert "   * - tt\n     - INVx1_ASAP7_75t_R\n     - TT nmos_rvt, pmos_rvt in ``" in text
    assert "7nm_TT_vs.pm``\n     - 17\n     - 3\n     - 0.7\n     - 25\n" in text
    assert "     - 101.23\n     - 100.00\n     - +1.23%\n     - 5.00%\n     - pass" in text
    assert "``python -m quvana.char.ring --kit asap7 --corner tt``" in text


def test_a_corner_without_fitted_ring_cards_says_so_and_needs_no_result(tmp_path):
    print("report: FF nmos_rvt not fitted, no ring result at ff")
    fitted = ["TT/nmos_rvt", "TT/pmos_rvt", "FF/pmos_rvt"]
    assert device_fit.ring_cards_missing("tt", fitted) == []
    assert device_fit.ring_cards_missing("ff", fitted) == ["FF/nmos_rvt"]
    assert device_fit.ring_cards_missing("ss", fitted) == ["SS/nmos_rvt", "SS/pmos_rvt"]
    text = "\n".join(device_fit.section_ring({"tt": CASES / "ring_tt.json", "ff": tmp_path / "ff.json"},
                                             {"tt": [], "ff": ["FF/nmos_rvt"]}))
    assert "   * - ff\n     - INVx1_ASAP7_75t_R\n     - not run: FF/nmos_rvt not fitted\n" in text
    assert "     - 101.23\n" in text


def test_a_missing_garbled_or_misnamed_ring_result_fails_naming_the_file(tmp_path):
    print("report: ring result missing at ff")
    missing = tmp_path / "ring" / "ff.json"
    with pytest.raises(device_fit.ReportError, match=f"ring oscillator at ff: {missing}: no such ring result"):
        device_fit.section_ring({"tt": CASES / "ring_tt.json", "ff": missing})

    print("report: ring result cut short")
    with pytest.raises(device_fit.ReportError, match="ring_garbled.json"):
        device_fit.section_ring({"tt": CASES / "ring_garbled.json"})

    print("report: tt result given for ff")
    with pytest.raises(device_fit.ReportError, match="ring_tt.json: result of corner tt, not ff"):
        device_fit.section_ring({"ff": CASES / "ring_tt.json"})


# Cards, pending rows, sweeps and run logs
def test_an_unfitted_card_without_a_pending_row_fails_naming_the_list():
    print("report: 17 unfitted cards, with and without the FF/pmos_slvt row")
    unfitted = [card for card in device_fit.asap7.kit_cards() if card != "TT/nmos_rvt"]
    rows = device_fit.pending_rows(CASES / "pending", unfitted)
    assert [row[0] for row in rows] == unfitted
    assert rows[0][1:] == ["``quvana:card:TT/pmos_rvt``",
                           "not built yet: not fitted; its cells stay out of every library"]
    with pytest.raises(device_fit.ReportError, match="without_ff_pmos_slvt: no row names quvana:card:FF/pmos_slvt"):
        device_fit.pending_rows(CASES / "pending_without_ff_pmos_slvt", unfitted)


def test_a_missing_sweep_or_run_log_fails_naming_the_file(monkeypatch, tmp_path, truth):
    print("report: run log missing")
    models = tmp_path / "models"
    fitted_card(models, truth)
    monkeypatch.setattr(device_fit, "run_log_path", lambda process, card: tmp_path / "logs" / f"{card}.run.json")
    with pytest.raises(device_fit.ReportError, match=f"run log {tmp_path / 'logs' / 'nmos_rvt.run.json'} not found"):
        device_fit.read_card(models, "TT", "nmos_rvt", 1)

    print("report: run log of a fit over other points")
    run_log(tmp_path / "logs" / "nmos_rvt.run.json", points=570)
    with pytest.raises(device_fit.ReportError, match="timed 570 fit points, but .*nmos_rvt.json records 569"):
        device_fit.read_card(models, "TT", "nmos_rvt", 1)

    print("report: sweep file missing")
    run_log(tmp_path / "logs" / "nmos_rvt.run.json")
    missing = tmp_path / "sweeps" / "nokit.npz"
    monkeypatch.setattr(gate, "sweep_card", lambda *arguments: missing)
    with pytest.raises(device_fit.ReportError, match=f"sweep file {missing} not found"):
        device_fit.read_card(models, "TT", "nmos_rvt", 1)


def write_page(monkeypatch, tmp_path, truth, sweeps, factor: float = 1.02, seconds: float = 0.0421,
               worst: float = 123.4) -> tuple[str, str]:
    """The committed page and the details page of one fitted card, with the run log's timings given."""
    models = tmp_path / "models"
    fitted_card(models, truth)
    run_log(tmp_path / "logs" / "nmos_rvt.run.json", seconds=seconds, worst=worst)
    fake_runs(monkeypatch, tmp_path, sweeps, factor=factor)
    monkeypatch.setattr(device_fit, "PENDING", CASES / "pending")
    monkeypatch.setattr(device_fit, "RING_CORNERS", ("tt",))
    monkeypatch.setattr(device_fit.ring, "result_path", lambda corner: CASES / f"ring_{corner}.json")
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    out = tmp_path / "doc" / "device_fit.rst"
    assert device_fit.main(["--models", str(models), "--out", str(out), "-j", "1"]) == 0
    return out.read_text(), (tmp_path / "build" / "reports" / "device_fit" / device_fit.DETAILS).read_text()


# A measured time, a date or a time of day, a core count
TIMES = (r"\d\s*(ms|s|seconds?|minutes?|hours?)\b", r"\((ms|s)\)", r"\d{4}-\d{2}-\d{2}", r"\b\d{1,2}:\d{2}\b",
         r"\bUTC\b", r"\b(Mon|Tue|Wed|Thu|Fri|Sat|Sun|Jan|Feb|Mar|Apr|Jun|Jul|Aug|Sep|Oct|Nov|Dec)\b",
         r"\d\s+cores\b")


def timed(text: str) -> list[str]:
    return [found.group(0) for pattern in TIMES for found in re.finditer(pattern, text)]


def test_the_page_gives_figures_plots_and_unfitted_cards(monkeypatch, tmp_path, capsys, truth, sweeps):
    print("report: one card 2% high on every unseen point, written twice")
    images, pages = [], []
    for _ in range(2):
        pages.append(write_page(monkeypatch, tmp_path, truth, sweeps))
        images.append((tmp_path / "doc" / "device_fit" / "TT_nmos_rvt.png").read_bytes())
    assert images[0] == images[1] and pages[0] == pages[1]
    text, details = pages[0]
    for page in (text, details):
        assert page.startswith(".. Generated file") and device_fit.GENERATOR in page.splitlines()[0]

    print("report: histogram, summary row by hand, scope of each table")
    assert ".. image:: device_fit/TT_nmos_rvt.png" in text
    # Every set is 2% high, so any of the four may come out worst
    assert re.search(r"   \* - TT/nmos_rvt\n     - 2.00% \((between|curves|temperature|reversed)\)\n     - 2.00%\n"
                     r"     - \+2.00% at 25 C\n", text)
    assert "     - 2 / 38\n     - n0 0.2%\n" in text
    for page in (text, details):
        titles = [line for line in page.splitlines() if line.startswith(".. list-table::")]
        for title in titles:
            assert ("TT/nmos_rvt" in title and "25 C" in title) or "at tt" in title or "unseen at 75 C" in title \
                or "no fitted file under" in title, title

    print("report: the unfitted cards and the runs on the page")
    assert f"``{FIT_COMMAND}``" in text
    assert text.count("``quvana:card:") == 17
    assert "FF/pmos_slvt" in text and "quvana:card:TT/nmos_rvt" not in text
    assert f"``{tmp_path / 'build' / 'reports' / 'device_fit'}/``, which is not committed" in text

    print("report: regions, floors, band tail and timing in the details")
    assert "   * - TT/nmos_rvt\n     - strong inversion\n" in details
    assert "     - 2.00%\n     - 2.00%\n" in details
    assert "channel current from 1e-14 A" in details and "at least 1e-15 A" in details
    assert "phitail = 0" in details and "from -40 to 125 C" in details
    assert "     - 42.1\n" in details and "     - 123\n" in details
    assert f"``{FIT_COMMAND} -j 1``" in details

    print("report: geometry row after the resistance section, and the card's fit variables in the build")
    assert details.index("Series resistance\n") < details.index("Card geometry and fitted parameters\n") \
        < details.index("I_eff bias points\n")
    assert "   * - TT/nmos_rvt\n     - 32\n     - 6.5\n     - 1\n     - 0.03453\n     - 25\n     - 21\n" \
           "     - 2\n     - none\n     - 0\n     - n0 0.2%\n     - 0\n     - vt0 and n0 at +0.420\n" in details
    tables = tmp_path / "build" / "reports" / "device_fit"
    assert f"``{tables}/PROCESS_CARD.rst``" in details
    variables = (tables / "TT_nmos_rvt.rst").read_text()
    assert variables.startswith(".. Generated file") and device_fit.GENERATOR in variables.splitlines()[0]
    assert "   * - vt0\n     - 0.0004 V\n     - 0.04%\n     - n0\n     - +0.420\n" in variables
    assert "   * - n0\n     - 0.002\n     - 0.2%\n     - vt0\n     - +0.420\n" in variables


def test_the_committed_page_holds_no_time_or_date(monkeypatch, tmp_path, truth, sweeps):
    print("report: two run logs of the same fit, 42.1 ms and 97.3 ms an evaluation")
    text, details = write_page(monkeypatch, tmp_path, truth, sweeps)
    text_again, details_again = write_page(monkeypatch, tmp_path, truth, sweeps, seconds=0.0973, worst=251.7)
    assert text == text_again
    assert "     - 42.1\n" in details and "     - 97.3\n" in details_again

    print("report: no time, date or core count on the written page, and one in the details")
    assert timed(text) == []
    assert timed(details)

    print(f"report: no time, date or core count on {paths.shown(device_fit.OUTPUT)}")
    committed = device_fit.OUTPUT.read_text()
    assert committed.startswith(".. Generated file")
    assert timed(committed) == []


def summary_entry(sets: list) -> dict:
    """A card's figures as read_card gives them, with unequal errors at two temperatures."""
    line = threshold_voltage.ThresholdLine
    off = [{"temperature": 25.0, "vgs": vgs, "unseen": vgs != 0.0, "reference": 1e-11, "error": error,
            "gidl_share": 0.1} for vgs, error in ((-0.01, 0.5), (0.0, -0.04), (0.01, 0.3))]
    off.append({"temperature": 75.0, "vgs": 0.0, "unseen": True, "reference": 3e-11, "error": 0.06, "gidl_share": 0.2})
    spread = {"median": 0.01, "p95": 0.02}
    capacitance = [{"vds": -0.0, "points": 50, "cgg": spread, "cgd": {"median": 0.031, "p95": 0.05}, "cdg": spread,
                    "cdd": spread},
                   {"vds": 0.7, "points": 50, "cgg": spread, "cgd": spread, "cdg": spread,
                    "cdd": {"median": 0.025, "p95": 0.08}}]
    return {
        "name": "TT/nmos_rvt", "gate": sets,
        "on": [{"temperature": 25.0, "unseen": False, "reference": 4e-5, "error": 0.01},
               {"temperature": 75.0, "unseen": True, "reference": 3.5e-5, "error": -0.03}],
        "figures": {"off": off, "capacitance": capacitance},
        "thresholds": {"kit": {25.0: line(0.25, -0.030, ()), 75.0: line(0.23, -0.035, ())},
                       "model": {25.0: line(0.252, -0.031, ()), 75.0: line(0.226, -0.035, ())}},
        "values": {"rs": 1103.2},
        "meta": {"resistance": {"card": 1478.9},
                 "identified": {"vt0": identified("vt0", 4e-4, "n0", 0.42), "n0": identified("n0", 2e-3, "vt0", 0.42)}},
    }


def test_the_summary_gives_the_largest_of_the_four_set_medians_in_either_order():
    print("report: four unseen sets with unequal medians, curves the largest")
    sets = [gate.SetResult("between", 400, 0.021, 0.05), gate.SetResult("curves", 80, 0.034, 0.09),
            gate.SetResult("temperature", 600, 0.027, 0.06), gate.SetResult("reversed", 20, 0.012, 0.03)]
    for ordered in (sets, sets[::-1]):
        row = device_fit.summary_row(summary_entry(ordered))
        assert row == ["TT/nmos_rvt", "3.40% (curves)", "9.00%", "-3.00% at 75 C", "+6.00% at 75 C",
                       "0.2260 / 0.2300 at 75 C", "31.0 / 30.0 at 25 C", "C_gd 3.10% at V_ds = 0 V", "1103 / 1479",
                       "2 / 38", "n0 0.2%"]

    print("report: the largest set first and last, past the gate's 5%, and a set with no points")
    sets = [gate.SetResult("between", 400, 0.061, 0.12), gate.SetResult("curves", 80, 0.034, 0.09),
            gate.SetResult("temperature", reason="swept at 25 C only"), gate.SetResult("reversed", 20, 0.012, 0.03)]
    for ordered in (sets, sets[::-1]):
        assert device_fit.summary_row(summary_entry(ordered))[1:3] == ["6.10% (between) MISS", "12.00%"]

    print("report: no set with points fails naming the card")
    with pytest.raises(device_fit.ReportError, match="TT/nmos_rvt: no unseen set holds a point"):
        device_fit.summary_row(summary_entry([gate.SetResult("curves", reason="none")]))


# Geometry and fitted parameters
def test_the_geometry_row_picks_the_widest_error_and_strongest_correlation_in_either_order(truth):
    print("report: ud and ptwg at zero, four free variables with unequal errors and correlations")
    # C_ins = 3.9 * 8.8541878128e-12 / 1.2e-9 = 0.028776; I-V length 20 + 1 + 4 = 25 nm, C-V length 20 + 1 - 3 = 18 nm
    values = dict(truth, hfin=30e-9, tfin=7e-9, eot=1.2e-9, xl=1e-9, lint=-2e-9, dlc=1.5e-9, ud=0.0, ptwg=0.0)
    records = {"vt0": identified("vt0", 0.004, "n0", 0.95), "n0": identified("n0", 0.03, "vt0", 0.95),
               "lambda": identified("lambda", 0.012, "vth", -0.995), "vth": identified("vth", 0.002, "lambda", -0.995)}
    fixed = {"multipliers": ["ud", "ptwg"], "silenced": ["ucs", "ptwgt"]}
    for names in (list(records), list(records)[::-1]):
        meta = {"fixed": fixed, "identified": {name: records[name] for name in names}}
        device_fit.check_fixed(meta, values, Path("TT/nmos_rvt.json"))
        device_fit.check_identified(meta, Path("TT/nmos_rvt.json"))
        row = device_fit.identified_row({"name": "TT/nmos_rvt", "values": values, "meta": meta})
        assert row == ["TT/nmos_rvt", "30", "7", "1.2", "0.02878", "25", "18", "4", "ud (ucs), ptwg (ptwgt)", "2",
                       "n0 3%", "2", "lambda and vth at -0.995"]

    print("report: no multiplier fixed, and the strongest correlation positive")
    meta = {"fixed": {"multipliers": [], "silenced": []},
            "identified": {"vt0": identified("vt0", 0.004, "n0", 0.5), "n0": identified("n0", 0.009, "vt0", 0.5)}}
    row = device_fit.identified_row({"name": "TT/nmos_rvt", "values": values, "meta": meta})
    assert row[8:] == ["none", "0", "n0 0.9%", "0", "vt0 and n0 at +0.500"]


def test_a_card_without_or_with_a_garbled_fit_variable_record_fails_naming_the_file(monkeypatch, tmp_path, capsys,
                                                                                     truth, sweeps):
    models = tmp_path / "models"
    path = models / "TT" / "nmos_rvt.json"
    run_log(tmp_path / "logs" / "nmos_rvt.run.json")
    fake_runs(monkeypatch, tmp_path, sweeps)

    print("report: meta without identified")
    fitted_card(models, truth, identified=None)
    with pytest.raises(device_fit.ReportError, match=re.escape(f"{path}: meta records no identified")):
        device_fit.read_card(models, "TT", "nmos_rvt", 1)

    print("report: meta without fixed")
    fitted_card(models, truth, fixed=None)
    with pytest.raises(device_fit.ReportError, match=re.escape(f"{path}: meta records no fixed")):
        device_fit.read_card(models, "TT", "nmos_rvt", 1)

    print("report: a standard error that is text")
    garbled = {"vt0": dict(identified("vt0", 4e-4, "n0", 0.42), standard_error="wide"),
               "n0": identified("n0", 2e-3, "vt0", 0.42)}
    fitted_card(models, truth, identified=garbled)
    with pytest.raises(device_fit.ReportError,
                       match=re.escape(f"{path}: meta 'identified' of vt0: standard_error is 'wide', not a finite")):
        device_fit.read_card(models, "TT", "nmos_rvt", 1)

    print("report: an entry without its partner")
    garbled = {"vt0": identified("vt0", 4e-4, "n0", 0.42), "n0": identified("n0", 2e-3, "vt0", 0.42)}
    del garbled["n0"]["partner"]
    fitted_card(models, truth, identified=garbled)
    with pytest.raises(device_fit.ReportError, match=re.escape(f"{path}: meta 'identified' of n0: no partner")):
        device_fit.read_card(models, "TT", "nmos_rvt", 1)

    print("report: ud held at zero by the record but not on the card")
    fitted_card(models, truth, fixed={"multipliers": ["ud"], "silenced": ["ucs"]})
    with pytest.raises(device_fit.ReportError, match=re.escape(f"{path}: meta 'fixed' holds ud = 0.1 at zero")):
        device_fit.read_card(models, "TT", "nmos_rvt", 1)

    print("report: the page fails and names the file")
    fitted_card(models, truth, identified=None)
    monkeypatch.setattr(device_fit, "PENDING", CASES / "pending")
    monkeypatch.setattr(device_fit, "RING_CORNERS", ("tt",))
    monkeypatch.setattr(device_fit.ring, "result_path", lambda corner: CASES / f"ring_{corner}.json")
    monkeypatch.setattr(paths, "BUILD", tmp_path / "build")
    out = tmp_path / "doc" / "device_fit.rst"
    assert device_fit.main(["--models", str(models), "--out", str(out), "-j", "1"]) == 1
    assert f"device_fit: {path}: meta records no identified" in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "build" / "reports").exists()


def test_a_card_without_its_kit_resistance_fails_naming_the_file():
    print("report: meta resistance without the kit card's value, and with a negative one")
    for resistance in ({"fitted": 1000.0}, {"card": -5.0, "fitted": 1000.0}, {"card": "wide"}, []):
        with pytest.raises(device_fit.ReportError, match=r"TT/nmos_rvt.json: meta 'resistance' holds no kit card"):
            device_fit.check_resistance({"resistance": resistance}, Path("TT/nmos_rvt.json"))
    device_fit.check_resistance({"resistance": {"card": 1478.9, "fitted": 1100.0}}, Path("TT/nmos_rvt.json"))
