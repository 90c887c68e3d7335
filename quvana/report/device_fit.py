"""Device fit report"""

import argparse
import json
import math
import shlex
import sys
from pathlib import Path

import numpy as np

from quvana import cli, files, paths, spice
from quvana.char import ring
from quvana.fit import benchmark, errors, gate, identify, safe, sensitivity, split, stages, threshold_voltage
from quvana.fit.__main__ import run_log_path
from quvana.fit.sweeps import (DRAWN_LENGTH, GATE_REACH, INTRINSIC, KIT, KIT_INSTANCE, LEVEL_MATCH, TEMPERATURES,
                               TOLERANCES, FigureError, SweepError, bias_table)
from quvana.kit import KitError, asap7
from quvana.model import parameters
from quvana.report import plots

GENERATOR = "python -m quvana.report.device_fit"
OUTPUT = paths.ROOT / "doc" / "device_fit.rst"
PENDING = paths.SIGNOFF / "pending"

# Page of the tables by temperature, region, stage and parameter, beside the per-card pages under the build
DETAILS = "details.rst"

# I_on is the channel current at V_gs = V_ds = VDD on this sweep
ON_SWEEP = "idvg_high"

CAPACITANCE_LABELS = {"cgg": "C_gg", "cgd": "C_gd", "cdg": "C_dg", "cdd": "C_dd"}

# Ring oscillators, in table order
RING_CORNERS = ("tt", "ff", "ss")

# Histogram regions by V_gs - V_T, with the half-width of each panel's error axis
REGIONS = ("below threshold", "moderate inversion", "strong inversion")
SPANS = {"below threshold": 0.5, "moderate inversion": 0.2, "strong inversion": 0.1}

# Fit record that the page reads from a card's meta
META_KEYS = ("stages", "benchmark", "resistance", "near_bounds", "run", "fixed", "identified")

# Record of each free fit variable of the final joint refinement
IDENTIFIED_KEYS = ("variable", "standard_error", "share_of_range", "partner", "correlation")


class ReportError(RuntimeError):
    """A card, run log, pending row or ring result that cannot be read."""


# RST pieces
def table(header: list[str], rows: list[list[str]], title: str = "") -> list[str]:
    lines = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def heading(text: str, mark: str) -> list[str]:
    return [text, mark * len(text), ""]


def percent(value: float) -> str:
    return f"{value * 100:.2f}%"


def signed(value: float) -> str:
    return f"{value * 100:+.2f}%"


def listing(words) -> str:
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def degrees(values) -> str:
    return listing(f"{value:g}" for value in sorted(values))


def scope(entries: list[dict]) -> str:
    """The cards, processes and temperatures that a table or figure covers."""
    groups = {}
    for entry in entries:
        temperatures = tuple(sorted(entry["meta"]["temperatures"]))
        groups.setdefault(temperatures, {}).setdefault(entry["process"], []).append(entry["card"])
    parts = []
    for temperatures, processes in groups.items():
        whole = [process for process, names in processes.items() if names == list(asap7.model_names())]
        named = [f"every card of {listing(whole)}"] if whole else []
        named += [f"{process}/{name}" for process, names in processes.items() if process not in whole for name in names]
        parts.append(f"{listing(named)} at {degrees(temperatures)} C")
    return "; ".join(parts)


def image_name(entry: dict) -> str:
    return f"{entry['process']}_{entry['card']}.png"


def variables_name(entry: dict) -> str:
    return f"{entry['process']}_{entry['card']}.rst"


def tables_folder(folder: str) -> Path:
    """Folder of the page's per-card tables under the build."""
    return paths.BUILD / "reports" / folder


# Channel current by region
def regions(drive) -> dict[str, np.ndarray]:
    """Masks of the regions by V_gs - V_T: at most 0, above 0 up to STRONG_INVERSION, and above it."""
    drive = np.asarray(drive, dtype=float)
    return {
        "below threshold": drive <= 0.0,
        "moderate inversion": (drive > 0.0) & (drive <= errors.STRONG_INVERSION),
        "strong inversion": drive > errors.STRONG_INVERSION,
    }


def channel_errors(sweep: dict, values: dict, source: str) -> tuple[dict, dict]:
    """Relative channel-current errors by region above the channel floor, on each unseen set and on their union.

    The curves and temperature sets share the half-supply curves at 75 C, so the union counts those points once.
    """
    try:
        lines = threshold_voltage.threshold_lines(sweep, source)
        masks = gate.set_masks(sweep, source)
        drive = threshold_voltage.overdrive(lines, sweep["temperature"], sweep["vgs"], sweep["vds"])
    except (FigureError, split.SplitError) as error:
        raise ReportError(str(error)) from error
    counted = split.above_floor(sweep["ids"], "ids")
    relative = np.full(len(counted), np.nan)
    relative[counted] = errors.relative(gate.channel_current(values, sweep)[counted], sweep["ids"][counted])
    by_region = regions(drive)
    sets = {name: {region: relative[mask & counted & by_region[region]] for region in REGIONS}
            for name, mask in masks.items()}
    union = np.logical_or.reduce(list(masks.values()))
    return sets, {region: relative[union & counted & by_region[region]] for region in REGIONS}


def model_figures(sweep: dict, values: dict, source: str) -> tuple[dict, list[dict]]:
    """Threshold lines of BSIM-CMG and of the VS card at each temperature, and the I_on error at each."""
    model_ids = gate.channel_current(values, sweep)
    vdd = float(sweep["vdd"])
    try:
        lines = {"kit": threshold_voltage.threshold_lines(sweep, source),
                 "model": threshold_voltage.threshold_lines(dict(sweep, ids=model_ids), f"{source} VS card")}
        _, unseen = split.current_masks(sweep, source)
    except (FigureError, split.SplitError) as error:
        raise ReportError(str(error)) from error
    on = []
    for temperature in lines["kit"]:
        chosen = ((sweep["sweep"] == ON_SWEEP) & (np.abs(sweep["vgs"] - vdd) < LEVEL_MATCH)
                  & (np.abs(sweep["vds"] - vdd) < LEVEL_MATCH) & (sweep["temperature"] == temperature))
        found = np.nonzero(chosen)[0]
        if len(found) != 1:
            raise ReportError(f"{source}: {len(found)} {ON_SWEEP} points at V_gs = V_ds = {vdd:g} V and"
                              f" {temperature:g} C, where I_on needs one")
        index = found[0]
        on.append({"temperature": temperature, "unseen": bool(unseen[index]), "reference": float(sweep["ids"][index]),
                   "error": float(errors.relative(model_ids[index], sweep["ids"][index]))})
    return lines, on


def region_rows(entry: dict) -> list[list[str]]:
    """Points, median and 95th percentile of |error| in each region, each unseen point once."""
    rows = []
    for region in REGIONS:
        found = entry["regions"][region]
        if found.size == 0:
            rows.append([entry["name"], region, "0", "-", "-"])
            continue
        median, p95 = errors.spread(found, f"{entry['name']}: {region}")
        rows.append([entry["name"], region, str(found.size), percent(median), percent(p95)])
    return rows


def figure_of(entry: dict, report_run: dict) -> tuple[str, list[dict], list[str]]:
    """Heading, panels and run notes of a card's histograms."""
    rules = {"below threshold": "V_gs - V_T <= 0",
             "moderate inversion": f"0 < V_gs - V_T <= {errors.STRONG_INVERSION:g} V",
             "strong inversion": f"V_gs - V_T > {errors.STRONG_INVERSION:g} V"}
    meta = entry["meta"]
    heading_text = (f"{entry['name']} at {degrees(meta['temperatures'])} C, VDD {float(meta['vdd']):g} V:"
                    " channel-current error on the unseen sets of the device gate")
    panels = [{"title": f"{region}, {rules[region]}", "span": SPANS[region],
               "sets": {name: sets[region] for name, sets in entry["histogram"].items()}} for region in REGIONS]
    notes = [f"fit: {meta['run']['command']}", f"page: {report_run['command']}",
             "An error past the axis counts in the end bin."]
    return heading_text, panels, notes


# Records of a card
def read_run_log(path: Path, meta: dict, card_path: Path) -> dict:
    """Benchmark of a fit's run log, which must have timed the fit set that the card records."""
    if not path.is_file():
        raise ReportError(f"run log {path} not found; the fit that writes {card_path} writes it")
    try:
        log = json.loads(path.read_text())
        figure = log["benchmark"]["figures"]["fit_set"]
        found = {"path": path, "command": str(log["command"]), "points": int(figure["points"]),
                 "seconds": float(figure["seconds"]), "worst": float(log["benchmark"]["worst_case_seconds"])}
    except json.JSONDecodeError as error:
        raise ReportError(f"run log {path} is not JSON: {error}") from error
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"run log {path} holds no benchmark of the fit set: {error!r}") from error
    try:
        recorded = meta["benchmark"]["figures"]["fit_set"]["points"]
    except (KeyError, TypeError) as error:
        raise ReportError(f"{card_path}: meta records no benchmark of the fit set: {error!r}") from error
    if found["points"] != recorded:
        raise ReportError(f"run log {path} timed {found['points']} fit points, but {card_path} records {recorded};"
                          " the log is of another fit")
    return found


def finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_fixed(meta: dict, values: dict, path: Path) -> None:
    """Multipliers fixed at zero, with the parameters they silence as the table gives them."""
    fixed = meta["fixed"]
    if not isinstance(fixed, dict) or not all(isinstance(fixed.get(key), list) for key in ("multipliers", "silenced")):
        raise ReportError(f"{path}: meta 'fixed' holds no lists of multipliers and silenced parameters")
    multipliers = fixed["multipliers"]
    unknown = [str(name) for name in multipliers if name not in parameters.vanishable()]
    if unknown:
        raise ReportError(f"{path}: meta 'fixed' names {', '.join(unknown)}, and the fit fixes only"
                          f" {listing(parameters.vanishable())} at zero")
    expected = list(parameters.silenced(multipliers))
    if fixed["silenced"] != expected:
        raise ReportError(f"{path}: meta 'fixed' silences {fixed['silenced']}, and {multipliers} at zero silence"
                          f" {expected}")
    moved = [f"{name} = {values[name]:g}" for name in multipliers if values[name] != 0.0]
    if moved:
        raise ReportError(f"{path}: meta 'fixed' holds {', '.join(moved)} at zero")


def check_resistance(meta: dict, path: Path) -> None:
    """The kit card's own series resistance a side, a positive number of ohms."""
    resistance = meta["resistance"]
    card = resistance.get("card") if isinstance(resistance, dict) else None
    if not finite(card) or card <= 0.0:
        raise ReportError(f"{path}: meta 'resistance' holds no kit card resistance a side, found {resistance!r}")


def check_identified(meta: dict, path: Path) -> None:
    """Standard error, share of range and strongest correlation of every free fit variable."""
    identified = meta["identified"]
    if not isinstance(identified, dict) or not identified:
        raise ReportError(f"{path}: meta 'identified' names no free fit variable")
    for name, record in identified.items():
        where = f"{path}: meta 'identified' of {name}"
        if name not in parameters.fitted_names():
            raise ReportError(f"{where}: not a fitted parameter of the table")
        if not isinstance(record, dict):
            raise ReportError(f"{where}: not an object")
        missing = [key for key in IDENTIFIED_KEYS if key not in record]
        if missing:
            raise ReportError(f"{where}: no {', '.join(missing)}")
        if not isinstance(record["variable"], str) or not record["variable"]:
            raise ReportError(f"{where}: variable is {record['variable']!r}, not a name")
        for key in ("standard_error", "share_of_range"):
            if not finite(record[key]) or record[key] < 0.0:
                raise ReportError(f"{where}: {key} is {record[key]!r}, not a finite number of at least 0")

        # Allow no partner only to a single free variable
        partner, correlation = record["partner"], record["correlation"]
        alone = partner == "" and len(identified) == 1
        if not alone and (partner not in identified or partner == name):
            raise ReportError(f"{where}: partner is {partner!r}, not another free fit variable")
        if not finite(correlation) or abs(correlation) > 1.0:
            raise ReportError(f"{where}: correlation is {correlation!r}, not a number from -1 to 1")


def read_card(models: Path, process: str, card: str, jobs: int) -> dict:
    """Fitted values, fit record, run log, unseen errors, device gate and what-if figures of one card."""
    fitted_path = models / process / f"{card}.json"
    name = f"{process}/{card}"
    try:
        values, meta = gate.read_card(fitted_path)
        missing = [key for key in META_KEYS if key not in meta]
        if missing:
            raise ReportError(f"{fitted_path}: meta records no {', '.join(missing)}")
        check_fixed(meta, values, fitted_path)
        check_resistance(meta, fitted_path)
        check_identified(meta, fitted_path)
        if values["phitail"] != 0.0:
            raise ReportError(f"{fitted_path}: phitail is {values['phitail']:g} V, and the details page states"
                              " that it is held at 0")
        timing = read_run_log(run_log_path(process, card), meta, fitted_path)
        temperatures, vdd = meta["temperatures"], float(meta["vdd"])
        kit = gate.sweep_of(process, card, temperatures, vdd, jobs)
        intrinsic = gate.sweep_of(process, card, temperatures, vdd, jobs, INTRINSIC)
        print(f"{name}: errors on the unseen points of its sweeps", flush=True)
        figures = errors.unseen_errors(kit, values, name)
        thresholds, on = model_figures(kit, values, name)
        histogram, by_region = channel_errors(kit, values, name)
        sets = {KIT: gate.evaluate(kit, values, name),
                INTRINSIC: gate.evaluate(intrinsic, stages.model_values_of(values, INTRINSIC), f"{name} {INTRINSIC}")}
        comparison = gate.safe_operation(kit, values, name)
        print(f"{name}: I_on response and gate current at V_gs = {sensitivity.REACH_GATE:g} V", flush=True)
        polarity = int(kit["polarity"])
        changes = sensitivity.on_current_changes(process, card, values, vdd, jobs)
        mobility = sensitivity.mobility(process, card, values)
        reach = {"model": sensitivity.model_gate_current(values, polarity),
                 "kit": sensitivity.kit_gate_current(process, card, jobs=jobs)}
    except (gate.GateError, SweepError) as error:
        raise ReportError(str(error)) from error
    return {"name": name, "process": process, "card": card, "path": fitted_path, "values": values, "meta": meta,
            "timing": timing, "figures": figures, "thresholds": thresholds, "on": on, "histogram": histogram,
            "regions": by_region, "gate": sets[KIT],
            "sets": sets, "safe": comparison, "changes": changes, "mobility": mobility, "reach": reach}


# Cards on the page and cards not fitted
def fitted_cards(models: Path) -> list[str]:
    """PROCESS/CARD of every fitted file under models, in the kit's order; a file of no kit card fails."""
    try:
        located = {f"{path.parent.name}/{path.stem}": path for path in gate.find_cards(models)}
    except gate.GateError as error:
        raise ReportError(str(error)) from error
    known = asap7.kit_cards()
    for card, path in located.items():
        if card not in known:
            raise ReportError(f"{path}: not a card of the kit; the kit's cards are {', '.join(known)}")
    return [card for card in known if card in located]


def pending_rows(path: Path, unfitted: list[str]) -> list[list[str]]:
    """The pending row of each card not fitted; a card that no row names fails."""
    try:
        listed = gate.read_pending(path)
    except gate.GateError as error:
        raise ReportError(str(error)) from error
    missing = [card for card in unfitted if card not in listed]
    if missing:
        raise ReportError(f"{path}: no row names {', '.join(gate.CARD_ROW + card for card in missing)},"
                          " which have no fitted file")
    return [[card, f"``{gate.CARD_ROW}{card}``", listed[card]] for card in unfitted]


# Sections
def section_runs(entries: list[dict], others: list[str], report_run: dict) -> list[str]:
    lines = heading("What was run", "-")
    swept = {t for entry in entries for t in entry["meta"]["temperatures"]}
    processes = {entry["process"] for entry in entries}
    lines.append(
        f"This page covers {scope(entries)}. Each card was swept with BSIM-CMG as the kit gives it and as an"
        " intrinsic copy with ``rdsw``, ``rdswmin`` and ``lrdsw`` at zero, at the temperatures its fit records,"
        f" by ``quvana.fit.sweeps`` ({', '.join(f'{name} {value:g}' for name, value in TOLERANCES.items())},"
        f" instance {KIT_INSTANCE}), with the supply of its process's corner."
    )
    unswept = [t for t in TEMPERATURES if t not in swept]
    absent = [process for process in asap7.PROCESSES if process not in processes]
    if unswept or absent:
        left = ([f"the temperatures {degrees(unswept)} C"] if unswept else []) + \
               ([f"the process{'es' if len(absent) > 1 else ''} {listing(absent)}"] if absent else [])
        lines.append("")
        lines.append(f"The release sweeps {degrees(TEMPERATURES)} C at {listing(asap7.PROCESSES)}, and this page does not"
                     f" cover {listing(left)}.")
    if others:
        lines.append("")
        lines.append(f"The fitted card {others[0]} lies in the same folder and is not on this page." if len(others) == 1
                     else f"The fitted cards {listing(others)} lie in the same folder and are not on this page.")
    lines.append("")

    # Group the cards by the fit run that wrote them
    runs = {}
    for entry in entries:
        runs.setdefault(entry["meta"]["run"]["command"], []).append(entry["name"])
    rows = [[f"fit of {listing(names)}", f"``{command}``"] for command, names in runs.items()]
    rows.append(["this page", f"``{report_run['command']}``"])
    lines += table(["run", "command"], rows, f"Runs, {scope(entries)}")
    lines.append(
        "Each fit prints its date, the cores it used and its timings as it runs and writes them to"
        " ``build/fit/PROCESS/CARD.run.json``. This page reads each card's log to check that it comes from the fit"
        " that wrote the card, and leaves those figures out, so that it changes only when a result does."
    )
    lines.append("")
    return lines


def section_unfitted(rows: list[list[str]], models: Path) -> list[str]:
    lines = heading("Cards not fitted", "-")
    if not rows:
        return lines + [f"Every card of the kit has a fitted file under ``{paths.shown(models)}``.", ""]
    lines.append(
        f"These cards have no fitted file under ``{paths.shown(models)}``, so no library uses them. Each stands"
        " in ``signoff/pending`` by name, with the rows given here."
    )
    lines.append("")
    return lines + table(["card", "pending row", "reason"], rows,
                         f"Kit cards with no fitted file under {paths.shown(models)}")


def section_split() -> list[str]:
    lines = heading("Split", "-")
    lines.append("The split is fixed in ``quvana/fit/split.py``. Every figure below is taken on the unseen set.")
    lines.append("")
    # Keep the rules' bars as text, which RST would read as substitutions
    rows = [[name, rule.replace("|", "\\|")] for name, rule in split.describe()]
    return lines + table(["set", "rule"], rows,
                         f"Split of every card, fitted at {degrees(split.FIT_TEMPERATURES)} C"
                         f" and unseen at {split.UNSEEN_TEMPERATURE:g} C")


def held_parameters(entry: dict) -> list[str]:
    """Fitted parameters of the table that the final joint refinement held, leaving out those that follow another."""
    identified = entry["meta"]["identified"]
    return [name for name in parameters.fitted_names() if name not in identified and name not in stages.FOLLOWERS]


def summary_row(entry: dict) -> list[str]:
    """A card's worst unseen set, I_on and I_off errors, V_T and DIBL, C-V error, rs and fit variables."""
    try:
        worst = gate.worst(entry["gate"])
    except gate.GateError as error:
        raise ReportError(f"{entry['name']}: {error}") from error
    on = max(entry["on"], key=lambda row: abs(row["error"]))
    off = max((row for row in entry["figures"]["off"] if row["vgs"] == 0.0), key=lambda row: abs(row["error"]))

    # Take V_T and DIBL where VS and BSIM-CMG differ most
    kit, model = entry["thresholds"]["kit"], entry["thresholds"]["model"]
    threshold = max(kit, key=lambda t: abs(model[t].intercept - kit[t].intercept))
    dibl = max(kit, key=lambda t: abs(model[t].slope - kit[t].slope))

    median, name, vds = max((row[name]["median"], name, row["vds"]) for row in entry["figures"]["capacitance"]
                            for name in errors.CAPACITANCES)
    identified = entry["meta"]["identified"]
    return [
        entry["name"],
        f"{percent(worst.median)} ({worst.name})" + ("" if worst.passed else " MISS"),
        percent(worst.p95),
        f"{signed(on['error'])} at {on['temperature']:g} C",
        f"{signed(off['error'])} at {off['temperature']:g} C",
        f"{model[threshold].intercept:.4f} / {kit[threshold].intercept:.4f} at {threshold:g} C",
        f"{-model[dibl].slope * 1e3:.1f} / {-kit[dibl].slope * 1e3:.1f} at {dibl:g} C",
        # Show a drain bias of -0.0 as 0
        f"{CAPACITANCE_LABELS[name]} {percent(median)} at V_ds = {vds + 0.0:g} V",
        f"{entry['values']['rs']:.0f} / {entry['meta']['resistance']['card']:.0f}",
        f"{len(identified)} / {len(held_parameters(entry))}",
        widest_cell(identified),
    ]


def section_summary(entries: list[dict]) -> list[str]:
    lines = heading("Results by card", "-")
    lower, upper = parameters.bounds("rs")
    lines.append(
        "Each row gives a card's worst figures. The median is that of the channel-current error"
        " (VS - BSIM-CMG)/\\|BSIM-CMG\\| in strong inversion on the worst of the four unseen sets of the device"
        f" gate, ``python -m quvana.fit.gate``, which fails a card above {gate.MEDIAN_LIMIT:.0%}."
        " I_on is the channel current at V_gs = V_ds = VDD and I_off the channel and GIDL current at V_gs = 0 and"
        " V_ds = VDD, each at the swept temperature where its error is largest. V_T at V_ds = 0 and DIBL come from"
        f" the gate voltage at which each Id-Vg curve reaches {threshold_voltage.CRITICAL_CURRENT * 1e9:g} nA·W/L, on"
        " BSIM-CMG's curves and the VS card's alike, at the temperature where the two differ most. The C-V column"
        " gives the largest median error of C_gg, C_gd, C_dg and C_dd over the C-V drain biases. The fit starts rs"
        f" at the kit card's own resistance a side and bounds it from {lower:g} to {upper:g} ohm. The free"
        " parameters are those of the final joint refinement, the fixed ones the table's other fitted parameters,"
        " and rd, which follows rs, is in neither. A standard error wider than"
        f" {identify.STANDARD_ERROR_SHARE:.0%} of its range does not fail a card."
    )
    lines.append("")
    return lines + table(["card", "worst unseen median (set)", "its 95th percentile", "I_on error", "I_off error",
                          "V_T at V_ds = 0, VS / BSIM-CMG (V)", "DIBL, VS / BSIM-CMG (mV/V)", "worst C-V median",
                          "rs, fitted / kit card (ohm)", "free / fixed parameters",
                          "widest standard error (share of range)"],
                         [summary_row(entry) for entry in entries], f"Results by card, {scope(entries)}")


def bound_cells(entry: dict) -> list[str]:
    """Fit variables near a bound, split by whether the bound holds the fit back."""
    held, free = [], []
    for near in entry["meta"]["near_bounds"]:
        where = near["side"] if near["on_bound"] else f"{share(near['share'])} inside {near['side']}"
        (held if stages.holds_back(near) else free).append(f"{near['variable']} ({where})")
    return [", ".join(held) or "none", ", ".join(free) or "none"]


def held_cell(entry: dict) -> str:
    """Multipliers fixed at zero and the other held parameters, at their table defaults."""
    multipliers = entry["meta"]["fixed"]["multipliers"]
    others = [name for name in held_parameters(entry) if name not in multipliers]
    cells = ([f"{listing(multipliers)} at 0"] if multipliers else []) + \
            ([f"{listing(others)} at their defaults"] if others else [])
    return ", ".join(cells) or "none"


def section_bounds(entries: list[dict]) -> list[str]:
    lines = heading("Parameters fixed or near a bound", "-")
    lines.append(
        f"A multiplier or lone term ({', '.join(parameters.vanishable())}) that ends within {stages.VANISHING_SHARE:.0%} of its"
        " range from zero is fixed there, and the parameters that act only through it stay at their table defaults."
        f" {listing(sorted(stages.VANISHING_SHARES))} is fixed only when it ends on zero, because its term reaches"
        " 13% of the current of the n cards at 0.6% of its range."
        f" A fit variable within {stages.NEAR_BOUND:.0%} of its range from a bound is stepped inward, and the"
        " change of the joint cost says whether the bound holds the fit back. A side alone means that the variable"
        " lies on that bound. The details page gives each step's cost and the parameters that every fit holds"
        " or ties."
    )
    lines.append("")
    rows = [[entry["name"], held_cell(entry), *bound_cells(entry)] for entry in entries]
    return lines + table(["card", "fixed", "held back by a bound", "near a bound, not held back"], rows,
                         f"Parameters fixed or near a bound, {scope(entries)}")


def section_threshold(entries: list[dict]) -> list[str]:
    lines = heading("Threshold voltage", "-")
    width = parameters.fin_width(parameters.defaults(), 1)
    lines.append(
        f"You find V_T on the BSIM-CMG curves themselves: on each Id-Vg curve (V_ds = 0.05, 0.63, 0.7"
        f" and 0.77 V) V_T is the gate voltage at which the channel current reaches"
        f" {threshold_voltage.CRITICAL_CURRENT * 1e9:g} nA times W/L, interpolated in log current. The criterion's width is TT's"
        f" fin for every card, whatever the card's own fin. With W = 2·hfin + tfin = {width * 1e9:g} nm and"
        f" L = {DRAWN_LENGTH * 1e9:g} nm it is {threshold_voltage.critical_current() * 1e9:.1f} nA for one fin. A straight"
        f" line through those four values gives V_T at any V_ds. Strong inversion means V_gs - V_T above"
        f" {errors.STRONG_INVERSION:g} V at the point's own V_ds; on a reversed point both are taken from the"
        " lower-potential terminal, which is the source the device sees. The fit sorts its own points by"
        " lines built the same way from its fit points alone, so that no unseen point moves a fitted parameter."
        " The VS columns take the same criterion on the VS card's channel current at the same biases."
    )
    lines.append("")
    rows = []
    for entry in entries:
        kit, model = entry["thresholds"]["kit"], entry["thresholds"]["model"]
        for temperature in kit:
            rows.append([entry["name"], f"{temperature:g}", f"{kit[temperature].intercept:.4f}",
                         f"{model[temperature].intercept:.4f}", f"{-kit[temperature].slope * 1e3:.1f}",
                         f"{-model[temperature].slope * 1e3:.1f}"])
    return lines + table(["card", "temperature (C)", "V_T at V_ds = 0, BSIM-CMG (V)", "V_T at V_ds = 0, VS (V)",
                          "DIBL, BSIM-CMG (mV/V)", "DIBL, VS (mV/V)"], rows, f"Threshold lines, {scope(entries)}")


def section_histograms(entries: list[dict], folder: str) -> list[str]:
    lines = heading("Channel current by region", "-")
    lines.append(
        "The histograms give the channel-current error (VS - BSIM-CMG)/\\|BSIM-CMG\\| of each card on the four"
        " unseen sets of the device gate, one panel a region and one line a set. The regions follow V_gs - V_T"
        f" from the kit card's V_T lines: below threshold up to 0, moderate inversion up to"
        f" {errors.STRONG_INVERSION:g} V and strong inversion above it. A set holds the unseen points inside"
        f" the full-weight reach whose BSIM-CMG channel current is at least {split.CHANNEL_FLOOR:g} A."
        " An error past a panel's axis counts in its end bin, and the legend gives how many did."
        " Each figure names the fit that made the card and the command of this page under its panels."
    )
    lines.append("")
    for entry in entries:
        lines += [f".. image:: {folder}/{image_name(entry)}",
                  f"   :alt: channel-current error histograms of {entry['name']}", ""]
    return lines


def section_regions(entries: list[dict]) -> list[str]:
    lines = heading("Channel current by region", "-")
    lines.append(
        "The regions and sets are those of the histograms on the Device fit page. The curves and temperature sets"
        f" share the half-supply curves at {split.UNSEEN_TEMPERATURE:g} C, and this table counts those points once."
    )
    lines.append("")
    rows = [row for entry in entries for row in region_rows(entry)]
    return lines + table(["card", "region", "points", "median", "95th percentile"], rows,
                         f"Unseen points by region, {scope(entries)}")


def reversed_reach() -> float:
    """Highest gate voltage above the lower terminal on a reversed point."""
    reverse = next(sweep for sweep in bias_table(0.7) if sweep.name == split.REVERSED_SWEEP)
    return reverse.grid.stop - min(reverse.fixed)


def gate_rows(entry: dict) -> list[list[str]]:
    """One row an unseen set of the device gate."""
    rows = []
    for found in entry["gate"]:
        if not found.held:
            rows.append([entry["name"], found.name, "0", "-", "-", f"no points: {found.reason}"])
            continue
        verdict = "pass" if found.passed else "MISS"
        rows.append([entry["name"], found.name, str(found.points), percent(found.median), percent(found.p95), verdict])
    return rows


def section_strong(entries: list[dict]) -> list[str]:
    lines = heading("Channel current in strong inversion", "-")
    lines.append(
        "The error is (VS - BSIM-CMG)/\\|BSIM-CMG\\| of the channel current alone (``ids``), GIDL and gate current"
        f" left out. The reversed points take the gate up to {reversed_reach():.2f} V above the lower terminal,"
        f" and the fitted curves reach VDD + {GATE_REACH:g} V. The device gate, ``python -m quvana.fit.gate``,"
        f" holds each card to a median of at most {gate.MEDIAN_LIMIT:.0%} on each unseen set of the kit card's"
        " sweep: between (odd grid indices of the fitted curves), curves (Id-Vg at V_ds = VDD/2 and Id-Vd at"
        f" V_gs = VDD/2), reversed (every reversed point) and temperature (every point at"
        f" {split.UNSEEN_TEMPERATURE:g} C), each counting the points with the gate at most"
        f" {split.FULL_WEIGHT_REACH:g} V above the lower terminal and \\|V_ds\\| at most {split.FULL_WEIGHT_REACH:g} V,"
        " where the fit weighs them fully. The fit writes no card that misses it. The row past the reach gives the"
        " error there."
    )
    lines.append("")
    rows = []
    for entry in entries:
        figures = entry["figures"]["strong_inversion"]

        # Drop the per-temperature row that repeats the overall one
        if len(figures) == 2:
            figures = figures[:1]
        for row in figures:
            name = "every unseen point inside the reach" if row["temperature"] is None else f"unseen at {row['temperature']:g} C"
            rows.append([entry["name"], name, str(row["points"]), percent(row["median"]), percent(row["p95"]), "-"])
        past = entry["figures"]["past_supply"]
        rows.append([entry["name"], "unseen past the full-weight reach", str(past["points"]), percent(past["median"]),
                     percent(past["p95"]), "not gated"])
        rows += gate_rows(entry)
    lines += table(["card", "set", "points", "median", "95th percentile", "gate"], rows,
                   f"Strong inversion on the kit card's sweep, {scope(entries)}")

    lines.append(
        "The intrinsic copy's sweep is met by the same card with rs = rd = 0. Its errors say how well the"
        " intrinsic parameters describe BSIM-CMG without its series resistance. They are reported, and the"
        " device gate does not apply to them."
    )
    lines.append("")
    rows = []
    for entry in entries:
        for found in entry["sets"][INTRINSIC]:
            if found.held:
                rows.append([entry["name"], found.name, str(found.points), percent(found.median), percent(found.p95)])
    return lines + table(["card", "set of the intrinsic sweep", "points", "median", "95th percentile"], rows,
                         f"Strong inversion on the intrinsic copy's sweep, {scope(entries)}")


def section_resistance(entries: list[dict]) -> list[str]:
    lines = heading("Series resistance", "-")
    lines.append(
        "The kit cards hold their series resistance inside BSIM-CMG (``rdsmod = 0``), which divides the channel"
        " current by 1 + G_ch·R_ds, with G_ch its channel conductance in the card's own charge terms. The VS card"
        " does the same with its own charges and rs + rd, and rd follows rs. The card's value a side is"
        " (rdswmin + rdsw + lrdsw·1e-6/L_eff)·1.0025/W_eff in µm, halved, where 1.0025 is BSIM-CMG's smoothing"
        " of its gate-voltage term at prwgs = 0. The fit starts rs there and bounds it by the parameter table."
        " I_on is the channel current at V_gs = V_ds = VDD, and the share lost is 1 - I_on/I_on without the"
        " resistance, on the VS card with rs = rd = 0 and on BSIM-CMG's intrinsic copy."
    )
    lines.append("")
    rows = []
    for entry in entries:
        card = entry["meta"]["resistance"]["card"]
        removed = next(row for row in entry["changes"] if row["title"] == "series resistance removed")
        rows.append([
            entry["name"],
            f"{card:.0f}",
            f"{entry['values']['rs']:.0f}",
            f"{entry['values']['rs'] / card:.2f}",
            percent(removed["model"] / (1.0 + removed["model"])),
            percent(removed["kit"] / (1.0 + removed["kit"])),
        ])
    return lines + table(["card", "kit card a side (ohm)", "fitted rs (ohm)", "fitted over kit", "I_on lost, VS",
                          "I_on lost, BSIM-CMG"], rows, f"Series resistance, {scope(entries)}")


def fixed_cell(fixed: dict) -> str:
    """Each multiplier fixed at zero, with the parameters it silences in brackets."""
    cells = []
    for multiplier in fixed["multipliers"]:
        silenced = [name for name in fixed["silenced"] if multiplier in parameters.parameter(name).through]
        cells.append(f"{multiplier} ({', '.join(silenced)})" if silenced else multiplier)
    return ", ".join(cells) or "none"


def share(value: float) -> str:
    return f"{value * 100:.3g}%"


def widest_cell(identified: dict) -> str:
    """The free variable with the widest standard error, with its share of range."""
    widest = max(identified, key=lambda name: identified[name]["share_of_range"])
    return f"{widest} {share(identified[widest]['share_of_range'])}"


def identified_row(entry: dict) -> list[str]:
    """Geometry, C_ins, lengths, free variables, fixed multipliers, widest standard error and strongest correlation."""
    values, meta = entry["values"], entry["meta"]
    identified = meta["identified"]
    wide = [name for name, record in identified.items()
            if record["share_of_range"] > identify.STANDARD_ERROR_SHARE]
    correlated = [name for name, record in identified.items()
                  if abs(record["correlation"]) > identify.CORRELATION_LIMIT]
    strongest = max(identified, key=lambda name: abs(identified[name]["correlation"]))
    partner, correlation = identified[strongest]["partner"], identified[strongest]["correlation"]
    pair = sorted((strongest, partner), key=parameters.fitted_names().index) if partner else []
    return [
        entry["name"],
        f"{values['hfin'] * 1e9:.4g}",
        f"{values['tfin'] * 1e9:.4g}",
        f"{values['eot'] * 1e9:.4g}",
        f"{parameters.insulator_capacitance(values):.4g}",
        f"{parameters.transport_length(values, DRAWN_LENGTH) * 1e9:.4g}",
        f"{parameters.charge_length(values, DRAWN_LENGTH) * 1e9:.4g}",
        str(len(identified)),
        fixed_cell(meta["fixed"]),
        str(len(wide)),
        widest_cell(identified),
        str(len(correlated)),
        f"{listing(pair)} at {correlation:+.3f}" if pair else "none",
    ]


def section_identified(entries: list[dict], folder: str) -> list[str]:
    lines = heading("Card geometry and fitted parameters", "-")
    logarithmic = [entry.name for entry in parameters.PARAMETERS if entry.logarithmic]
    multipliers = parameters.vanishable()
    alternatives = ", ".join(multipliers[:-1]) + " or " + multipliers[-1]
    lines.append(
        "Each card holds the fin, oxide and length offsets of the kit card it fits. C_ins is"
        f" {parameters.OXIDE_PERMITTIVITY / parameters.VACUUM_PERMITTIVITY:g}·ε0/eot, the I-V length is"
        " L + xl - 2·lint and the C-V length is L + xl - 2·dlc, both at the drawn length L that every kit device"
        f" shares. When {alternatives} ends within {stages.VANISHING_SHARE:.0%} of its range"
        " from zero, the fit fixes it at zero, holds the parameters that act only through it at their table"
        " defaults and runs the joint refinement again. The table gives those parameters in brackets."
    )
    lines.append("")
    lines.append(
        "You judge how firmly the sweeps fix each free variable of the final joint refinement by its standard"
        " error, the square root of the diagonal of s²·(JᵀJ)⁻¹. J is the Jacobian of the weighted residual"
        " vector at the fitted point and s² is the residual sum of squares over the degrees of freedom. The"
        " variable of ute is mu0's temperature exponent vtht + ute - 1, and the variables of"
        f" {listing(logarithmic)} are their natural logarithms. The fit holds each standard error to"
        f" {identify.STANDARD_ERROR_SHARE:.0%} of the variable's bound range and each correlation between two"
        f" variables within ±{identify.CORRELATION_LIMIT:g}. A variable without effect or a singular Jacobian"
        " fails the card in the fit. A wider standard error or a stronger correlation does not, and"
        " ``signoff/pending`` lists each card that has one."
        f" ``{paths.shown(tables_folder(folder))}/PROCESS_CARD.rst`` gives every variable of a card with its"
        " standard error, share of range, strongest partner and correlation."
    )
    lines.append("")
    return lines + table(["card", "hfin (nm)", "tfin (nm)", "eot (nm)", "C_ins (F/m^2)", "I-V length (nm)",
                          "C-V length (nm)", "free variables", "fixed at zero (silenced)",
                          "standard errors above the limit", "widest standard error (share of range)",
                          "variables correlated past the limit", "strongest correlation"],
                         [identified_row(entry) for entry in entries],
                         f"Card geometry and fitted parameters, {scope(entries)}")


def variables_page(entry: dict) -> str:
    """Every free fit variable of a card with its standard error, share of range and strongest correlation."""
    lines = [f".. Generated file: written by {GENERATOR}. Do not edit.", ""]
    lines += heading(f"Fit variables of {entry['name']}", "=")
    lines.append(
        f"Each standard error is in the units of its fit variable. ``{DETAILS}`` in this folder says how it is found"
        " and what limits apply, under Card geometry and fitted parameters."
    )
    lines.append("")
    rows = []
    for name, record in entry["meta"]["identified"].items():
        unit = "" if stages.logarithmic(name) or name == "ute" else parameters.parameter(name).unit
        rows.append([record["variable"], f"{record['standard_error']:.3g} {unit}".rstrip(), share(record["share_of_range"]),
                     record["partner"] or "none", f"{record['correlation']:+.3f}"])
    lines += table(["variable", "standard error", "share of range", "strongest partner", "correlation"], rows,
                   f"Free variables of the joint refinement, {scope([entry])}")
    return "\n".join(lines).rstrip() + "\n"


def section_on(entries: list[dict]) -> list[str]:
    lines = heading("On current", "-")
    lines.append(
        "I_on is the channel current at V_gs = V_ds = VDD on the kit card's Id-Vg curve at V_ds = VDD. The unseen"
        " column says whether the fit saw the point."
    )
    lines.append("")
    rows = []
    for entry in entries:
        for row in entry["on"]:
            rows.append([entry["name"], f"{row['temperature']:g}", "yes" if row["unseen"] else "no",
                         f"{row['reference'] * 1e6:.2f}", signed(row["error"])])
    return lines + table(["card", "temperature (C)", "unseen", "BSIM-CMG (uA)", "error"], rows,
                         f"I_on errors, {scope(entries)}")


def section_effective(entries: list[dict]) -> list[str]:
    lines = heading("I_eff bias points", "-")
    lines.append(
        "I_H is the channel current at V_gs = VDD, V_ds = VDD/2, I_L at V_gs = VDD/2, V_ds = VDD, and"
        " I_eff = (I_H + I_L)/2. Both points lie on the half-supply curves, which the fit never sees."
    )
    lines.append("")
    rows = []
    for entry in entries:
        for row in entry["figures"]["effective"]:
            rows.append([entry["name"], f"{row['temperature']:g}", "yes" if row["unseen"] else "no",
                         signed(row["high"]), signed(row["low"]), signed(row["effective"])])
    return lines + table(["card", "temperature (C)", "unseen", "I_H", "I_L", "I_eff"], rows,
                         f"I_eff errors, {scope(entries)}")


def section_leakage(entries: list[dict]) -> list[str]:
    lines = heading("GIDL, gate current and off current", "-")
    lines.append(
        "Leakage errors are relative, on the unseen points with V_ds >= 0 whose BSIM-CMG value is at least"
        f" {split.CURRENT_FLOOR:g} A. The leakage currents count from that floor and the channel current from"
        f" {split.CHANNEL_FLOOR:g} A. A dash means that no such point exists."
    )
    lines.append("")
    rows = []
    for entry in entries:
        for name in errors.CURRENT_NAMES:
            figure = entry["figures"]["leakage"][name]
            if figure is None:
                rows.append([entry["name"], name, "0", "-", "-"])
            else:
                rows.append([entry["name"], name, str(figure["points"]), percent(figure["median"]),
                             percent(figure["p95"])])
    lines += table(["card", "current", "points", "median", "95th percentile"], rows,
                   f"Leakage currents, {scope(entries)}")

    lines.append(
        "The off current is channel plus GIDL at V_ds = VDD, counted here whatever its size. V_gs = 0 lies on an"
        " even index and is a fit point at the fit temperatures; its unseen neighbours at V_gs = -10 and +10 mV"
        " are listed with it."
    )
    lines.append("")
    rows = []
    for entry in entries:
        for row in entry["figures"]["off"]:
            rows.append([entry["name"], f"{row['temperature']:g}", f"{row['vgs'] * 1e3:+.0f}",
                         "yes" if row["unseen"] else "no", f"{row['reference'] * 1e12:.2f}",
                         f"{row['gidl_share']:.0%}", signed(row["error"])])
    return lines + table(["card", "temperature (C)", "V_gs (mV)", "unseen", "BSIM-CMG (pA)", "GIDL share", "error"],
                         rows, f"Off current at V_ds = VDD, {scope(entries)}")


def section_capacitance(entries: list[dict]) -> list[str]:
    lines = heading("C-V", "-")
    lines.append(
        "C-V errors are relative, on the unseen C-V points at each V_ds, as median / 95th percentile."
        " C_gd and C_dg carry the gate-drain charge of every switching edge."
    )
    lines.append("")
    rows = []
    for entry in entries:
        for row in entry["figures"]["capacitance"]:
            cells = [f"{percent(row[name]['median'])} / {percent(row[name]['p95'])}" for name in errors.CAPACITANCES]
            # Show a drain bias of -0.0 as 0
            rows.append([entry["name"], f"{row['vds'] + 0.0:g}", str(row["points"]), *cells])
    return lines + table(["card", "V_ds (V)", "points", "C_gg", "C_gd", "C_dg", "C_dd"], rows,
                         f"C-V errors, {scope(entries)}")


def section_reach(entries: list[dict]) -> list[str]:
    lines = heading("Gate current far from the supply", "-")
    lines.append(
        f"Gate current of one fin at V_gs = {sensitivity.REACH_GATE:g} V in the device's own terms, drain, source"
        f" and body at 0 and {sensitivity.ON_TEMPERATURE:g} C, the sum of the channel and edge tunnelling currents"
        " (``igcs``, ``igcd``, ``igs`` and ``igd``). The tunnelling exponents of the VS model continue linearly"
        " past a fixed bias, so that no current can overflow."
    )
    lines.append("")
    rows = [[entry["name"], f"{entry['reach']['model'] * 1e6:.3g}", f"{entry['reach']['kit'] * 1e6:.3g}"]
            for entry in entries]
    return lines + table(["card", "VS (uA)", "BSIM-CMG (uA)"], rows,
                         f"Gate current at {sensitivity.ON_TEMPERATURE:g} C, {listing(e['name'] for e in entries)}")


def section_safe(entries: list[dict]) -> list[str]:
    lines = heading("Safe operation", "-")
    lines.append(
        "On every forward curve of the kit card's sweep, up to V_gs = VDD + 0.45 V and V_ds = VDD + 0.1 V,"
        " ``quvana.fit.safe`` compares the sign of g_m and of g_ds between neighbouring grid points with"
        " BSIM-CMG's, wherever BSIM-CMG's conductance exceeds 1% of the largest on that curve. BSIM-CMG itself"
        " has negative g_m in places, so the rule is a comparison. A card that breaks it fails its fit and the"
        " device gate."
    )
    lines.append("")
    rows = []
    for entry in entries:
        comparison = entry["safe"]
        first = "-" if comparison.passed else safe.describe(comparison.mismatches[0])
        rows.append([entry["name"], str(comparison.compared), str(len(comparison.mismatches)), first])
    return lines + table(["card", "intervals compared", "sign differs", "first difference"], rows,
                         f"Signs of g_m and g_ds, {scope(entries)}")


def section_whatif(entries: list[dict]) -> list[str]:
    lines = heading("What-if response", "-")
    lines.append(
        "A fitted parameter must mean what its name says, because you change it to ask what a cell does. Each"
        " column changes the VS card and BSIM-CMG's card alike, as its heading gives for each, and each cell gives"
        f" the relative change of I_on (V_gs = V_ds = VDD, {sensitivity.ON_TEMPERATURE:g} C), VS first. The VS"
        " thermal velocity also sets the low-field mobility through eq. 12c, so its counterpart is BSIM-CMG's"
        " ``u0`` and ``vsat`` together. These are figures, not a gate."
    )
    lines.append("")
    changes = entries[0]["changes"]
    titles = [change["title"] for change in changes]
    rows = []
    for entry in entries:
        found = {row["title"]: row for row in entry["changes"]}
        if list(found) != titles:
            raise ReportError(f"{entry['name']}: I_on changes {', '.join(found)}, where {entries[0]['name']} has"
                              f" {', '.join(titles)}")
        rows.append([entry["name"], *(f"{signed(found[title]['model'])} / {signed(found[title]['kit'])}"
                                      for title in titles)])
    header = ["card", *(f"{change['title']}: {change['model_terms']} / {change['kit_terms']}" for change in changes)]
    return lines + table(header, rows, f"I_on changes at {sensitivity.ON_TEMPERATURE:g} C, VS / BSIM-CMG,"
                                       f" {listing(entry['name'] for entry in entries)}")


def section_mobility(entries: list[dict]) -> list[str]:
    lines = heading("Low-field mobility", "-")
    lines.append(
        f"Low-field mobility at {sensitivity.ON_TEMPERATURE:g} C, from eq. 12c of the VS card and ``u0`` of the kit card."
    )
    lines.append("")
    rows = [[entry["name"], f"{entry['mobility']['model'] * 1e4:.0f}", f"{entry['mobility']['kit'] * 1e4:.0f}"]
            for entry in entries]
    return lines + table(["card", "VS mu_0 (cm^2/Vs)", "BSIM-CMG u0 (cm^2/Vs)"], rows,
                         f"Mobility at {sensitivity.ON_TEMPERATURE:g} C, {listing(entry['name'] for entry in entries)}")


def ring_cards_missing(corner: str, fitted: list[str]) -> list[str]:
    """The cards of the ring's cell at a corner that have no fitted file, as PROCESS/CARD."""
    card = asap7.card(asap7.flavour(ring.CELL), corner)
    process = asap7.corner_of(corner).process
    return [f"{process}/{name}" for name in (card.nmos, card.pmos) if f"{process}/{name}" not in fitted]


def section_ring(results: dict[str, Path], unfitted: dict[str, list[str]] | None = None) -> list[str]:
    """Ring oscillator periods with VS cards and with BSIM-CMG, one row a corner; a missing result fails naming it.

    A corner whose cards are not fitted has no VS ring; its row names those cards.
    """
    unfitted = unfitted or {}
    lines = heading("Ring oscillators", "-")
    lines.append(
        "``quvana.char.ring`` runs one ring oscillator of kit cells at each corner, once with the VS cards and"
        " once with BSIM-CMG, and compares the periods. The cards column names the cards that the cell's"
        " flavour selects at that corner and the card file that the ring ran, which ``make cards`` writes from the"
        " committed cards."
    )
    lines.append("")
    rows, commands = [], []
    for corner, path in results.items():
        if unfitted.get(corner):
            rows.append([corner, ring.CELL, f"not run: {listing(unfitted[corner])} not fitted"] + ["-"] * 9)
            continue
        try:
            found = ring.read_result(path)
            card = asap7.card(asap7.flavour(found["cell"]), corner)
            process = asap7.corner_of(corner).process
        except (ring.RingError, KitError) as error:
            raise ReportError(f"ring oscillator at {corner}: {error}") from error
        if found["corner"] != corner:
            raise ReportError(f"{path}: result of corner {found['corner']}, not {corner}")
        rows.append([corner, found["cell"], f"{process} {card.nmos}, {card.pmos} in ``{paths.shown(card.path)}``",
                     str(found["stages"]),
                     str(found["fanout"]), f"{found['vdd']:g}", f"{found['temperature']:g}",
                     f"{found['period_vs'] * 1e12:.2f}", f"{found['period_bsimcmg'] * 1e12:.2f}",
                     signed(found["error"]), percent(found["limit"]), "pass" if found["passed"] else "MISS"])
        commands.append([corner, f"``{found['command']}``"])
    corners = listing(results)
    lines += table(["corner", "cell", "cards", "stages", "fanout", "VDD (V)", "temperature (C)", "VS period (ps)",
                    "BSIM-CMG period (ps)", "error", "limit", "verdict"], rows, f"Ring oscillator periods at {corners}")
    return lines + table(["corner", "command"], commands, f"Ring oscillator runs at {corners}")


def section_fit(entries: list[dict]) -> list[str]:
    lines = heading("Stages, budgets and benchmark", "-")
    lines.append(
        "Each stage is an lmfit ``Minimizer`` with the trust-region method ``least_squares`` and an"
        " evaluation budget by count (``max_nfev``); a stage that ends without converging within its budget"
        " fails the card. Stages before the joint refinement see every fourth fit point of each current group;"
        " C-V groups keep every fit point. Channel current residuals are relative above V_T and log ratios"
        f" below it; leakage residuals are differences of asinh(I/{stages.SIGNED_SCALE:g} A), which equal log"
        " ratios above the current floor and keep a slope where the model's sign differs from BSIM-CMG's."
        " Every fit starts from the table's defaults."
    )
    lines.append("")
    for entry in entries:
        rows = []
        for record in entry["meta"]["stages"]:
            if record["skipped"]:
                rows.append([record["name"], ", ".join(record["parameters"]), "-", str(record["budget"]),
                             "not run: one temperature swept, parameters held at the table's defaults", "-"])
                continue
            rows.append([record["name"], ", ".join(record["parameters"]), str(record["points"]), str(record["budget"]),
                         str(record["evaluations"]), f"{record['cost_start']:.3g} to {record['cost_end']:.3g}"])
        lines += table(["stage", "free parameters", "points", "budget", "evaluations", "cost"], rows,
                       f"Stages of {entry['name']}, fitted at"
                       f" {degrees(t for t in entry['meta']['temperatures'] if t in split.FIT_TEMPERATURES)} C")

    # Name the stages that took more than half their budget
    tight = [f"{record['name']} of {entry['name']} ({record['evaluations']} of {record['budget']})"
             for entry in entries for record in entry["meta"]["stages"]
             if not record["skipped"] and 2 * record["evaluations"] > record["budget"]]
    lines.append(
        ("The budgets are counts, and every stage run took at most half its budget. " if not tight else
         f"The budgets are counts. More than half the budget was used by {listing(tight)}. ")
        + "The fit times one model"
        " evaluation (the median of five, after one untimed call) over each stage's points at the table's"
        " defaults, as ``python -m quvana.fit.benchmark`` does. It writes the time over the whole fit set and the"
        " worst case, the time a card would take if every stage spent its whole budget at the measured speed, to"
        " its run log, and this table takes them from there. A refit of two cards is allotted"
        f" {2 * benchmark.ALLOTMENT / 60:.0f} minutes of CPU time in CI, one process a card, so each card's worst case is"
        f" set against {benchmark.ALLOTMENT:.0f} s;"
        " ``python -m quvana.fit.benchmark`` exits 1 past it. An evaluation costs mostly its fixed per-call time,"
        " so every fourth point saves less than its share. The times change from run to run and machine to"
        " machine, and the budgets and evaluations used do not."
    )
    lines.append("")
    rows = []
    for entry in entries:
        timing = entry["timing"]
        run = [record for record in entry["meta"]["stages"] if not record["skipped"]]
        rows.append([entry["name"], str(timing["points"]), f"{timing['seconds'] * 1e3:.1f}",
                     str(sum(record["budget"] for record in run)), str(sum(record["evaluations"] for record in run)),
                     f"{timing['worst']:.0f}", f"{entry['meta']['benchmark']['allotment_seconds']:.0f}"])
    lines += table(["card", "fit points", "one evaluation over the fit set (ms)",
                    "budget of the stages run (evaluations)", "evaluations used", "worst case (s)", "allotment (s)"],
                   rows, f"Budgets and timings, {scope(entries)}")

    # Name the run that timed each card
    logs = {}
    for entry in entries:
        logs.setdefault(entry["timing"]["command"], []).append(
            f"{entry['name']} (``{paths.shown(entry['timing']['path'])}``)")
    rows = [[listing(names), f"``{command}``"] for command, names in logs.items()]
    return lines + table(["run log", "command that timed it"], rows, f"Timing runs, {scope(entries)}")


def section_held(entries: list[dict]) -> list[str]:
    lines = heading("Parameters held or tied", "-")
    single = [entry["name"] for entry in entries if len(entry["meta"]["temperatures"]) == 1]
    lines += [
        "- The length terms of eqs. 3 and 4 of the reference paper (dvt0, dn0, deta, dnd) stay at zero, their"
        " long-channel values, because every kit device has L = 20 nm: V_T0, n0, eta0 and nd carry the one"
        " length.",
        "- The band-tail term of eq. 2c is held at phitail = 0 on every card of this page, and it stays inactive"
        " from -40 to 125 C.",
        "- The temperature laws of eq. 12 (dvtt, vtht, ute, vsatt, beta2t) and the leakage temperature"
        " terms (tgidl, igt) stay at their table defaults when a single temperature is swept"
        + (f", as on {listing(single)}." if single else "; every card of this page was swept at several."),
        "- rd follows rs, because the kit cards' series resistance is symmetric (rdsmod = 0).",
        "- A multiplier (ua, ud, ptwg) that ends within 1% of its range from zero is fixed there, and the parameters"
        " that act only through it at their table defaults.",
        "- Every stage before the resistance stage fits the intrinsic sweep with rs = rd = 0; the resistance stage"
        " fits rs alone on the kit card's sweep, and the joint refinement fits both sweeps with every intrinsic"
        " parameter shared.",
        "- GISL shares agidl, bgidl and egidl with GIDL, and is fitted through GIDL only: BSIM-CMG's igisl is"
        " zero at every V_ds >= 0 point.",
        "",
    ]
    lines.append(
        f"Every fit variable within {stages.NEAR_BOUND:.0%} of its range from a bound, in the variable the fit varies:"
        " the natural logarithm of agidl, aigc and aigsd and mu0's exponent vtht + ute - 1 for ute. A variable on"
        " its bound is stepped 1% of its range inward and one inside it is moved halfway to the bound; the change"
        " of the joint cost says whether the bound holds the data back."
    )
    lines.append("")
    rows = []
    for entry in entries:
        for near in entry["meta"]["near_bounds"]:
            if near["on_bound"]:
                verdict = "holds it back" if stages.holds_back(near) else "holds nothing back"
                where = "on"
            else:
                verdict = "pulls it toward the bound" if stages.holds_back(near) else "minimum inside"
                where = percent(near["share"])
            rows.append([entry["name"], near["variable"], f"{near['value']:.4g}", f"{near['side']} {near['bound']:.4g}",
                         where, f"{near['cost']:.6g} to {near['cost_trial']:.6g}", verdict])
    if not rows:
        return lines + [f"No fitted parameter of {listing(entry['name'] for entry in entries)} lies within 1% of"
                        " its range from a bound.", ""]
    return lines + table(["card", "variable", "value", "bound", "distance", "joint cost", "verdict"], rows,
                         f"Parameters near a bound, {scope(entries)}")


def render(entries: list[dict], unfitted: list[list[str]], ring_lines: list[str], others: list[str],
           models: Path, folder: str, report_run: dict) -> str:
    lines = [f".. Generated file: written by {GENERATOR} (make fit). Do not edit.", ""]
    lines += heading("Device fit", "=")
    lines.append(
        "This page gives the errors of the fitted VS cards on bias points that the fit did not see, against"
        f" the kit's BSIM-CMG cards. You regenerate it, with its figures in ``{folder}/``, by the command of this"
        " page under What was run, after the fit and the ring oscillator runs. The same command writes the tables"
        " by temperature, region, stage and parameter, with the measured evaluation times, to"
        f" ``{paths.shown(tables_folder(folder))}/``, which is not committed."
    )
    lines.append("")
    for section in (section_runs(entries, others, report_run), section_unfitted(unfitted, models), section_split(),
                    section_summary(entries), section_histograms(entries, folder), section_whatif(entries),
                    ring_lines, section_bounds(entries)):
        lines += section
    return "\n".join(lines).rstrip() + "\n"


def render_details(entries: list[dict], page: Path, folder: str, report_run: dict) -> str:
    lines = [f".. Generated file: written by {GENERATOR} (make fit). Do not edit.", ""]
    lines += heading("Device fit details", "=")
    lines.append(
        f"This page gives the tables behind ``{paths.shown(page)}`` for {scope(entries)}. The command of that page,"
        f" ``{report_run['command']}``, writes it to the build and nothing commits it, because it holds the"
        " measured time of a model evaluation, which changes from run to run. Every error is taken on the unseen"
        " set of the split that the Device fit page gives."
    )
    lines.append("")
    for section in (section_threshold(entries), section_regions(entries), section_strong(entries),
                    section_resistance(entries), section_identified(entries, folder), section_on(entries),
                    section_effective(entries), section_leakage(entries), section_reach(entries),
                    section_capacitance(entries), section_safe(entries), section_mobility(entries),
                    section_fit(entries), section_held(entries)):
        lines += section
    return "\n".join(lines).rstrip() + "\n"


def card_name(text: str) -> str:
    """An argparse type for PROCESS/CARD."""
    if text not in asap7.kit_cards():
        raise argparse.ArgumentTypeError(f"{text} is not a card of the kit; the kit's cards are"
                                         f" {', '.join(asap7.kit_cards())}")
    return text


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the device fit report.")
    parser.add_argument("--models", type=Path, default=paths.MODELS / "asap7", help="folder of PROCESS/CARD.json")
    parser.add_argument("--card", type=card_name, action="append",
                        help="PROCESS/CARD, repeatable; default every card under --models")
    parser.add_argument("--out", type=Path, default=OUTPUT, help="page; its figures go to the folder of its name")
    parser.add_argument("-j", "--jobs", type=cli.positive_count,
                        help="ngspice workers for the sweeps; default QUVANA_JOBS or the usable cores")
    arguments = parser.parse_args(argv)

    # Name the command without -j, which sets only how fast the sweeps run
    words = ["--models", str(paths.shown(arguments.models))]
    for card in arguments.card or ():
        words += ["--card", card]
    words += ["--out", str(paths.shown(arguments.out))]
    report_run = {"command": f"{GENERATOR} " + " ".join(shlex.quote(word) for word in words)}
    folder = arguments.out.parent / arguments.out.stem
    try:
        jobs = spice.default_jobs() if arguments.jobs is None else arguments.jobs

        # Choose the cards and list the kit's cards that are not fitted
        fitted = fitted_cards(arguments.models)
        chosen = fitted if arguments.card is None else [card for card in asap7.kit_cards() if card in arguments.card]
        unfitted = [card for card in asap7.kit_cards() if card not in fitted]
        others = [card for card in fitted if card not in chosen]
        pending = pending_rows(PENDING, unfitted)
        ring_lines = section_ring({corner: ring.result_path(corner) for corner in RING_CORNERS},
                                  {corner: ring_cards_missing(corner, fitted) for corner in RING_CORNERS})

        entries = [read_card(arguments.models, *card.split("/"), jobs) for card in chosen]
        text = render(entries, pending, ring_lines, others, arguments.models, folder.name, report_run)
        details = render_details(entries, arguments.out, folder.name, report_run)

        # Write the figures, the tables of fit variables and the details, then the page that shows them
        for entry in entries:
            written = plots.error_histograms(folder / image_name(entry), *figure_of(entry, report_run))
            print(f"{entry['name']}: wrote {written}", flush=True)
            written = files.write_text(tables_folder(folder.name) / variables_name(entry), variables_page(entry))
            print(f"{entry['name']}: wrote {written}", flush=True)
        written = files.write_text(tables_folder(folder.name) / DETAILS, details)
        print(f"wrote {written}", flush=True)
    except (ReportError, spice.SpiceError, SweepError, FigureError, split.SplitError, stages.StageError,
            plots.PlotError, KitError) as error:
        print(f"device_fit: {error}", file=sys.stderr)
        return 1

    files.write_text(arguments.out, text)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(cli.run("device_fit", main))
